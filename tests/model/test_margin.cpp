// Margin and error-rate tests

#include <algorithm>
#include <cmath>
#include <limits>
#include <vector>

#include "../../model/eye.hpp"
#include "../../model/margin.hpp"
#include "../../model/prbs.hpp"
#include "check.hpp"

using namespace lastrack;

namespace {

const double ui = 500e-12;

// Tail values of the unit normal, from published tables
const double q1 = 0.158655253931457;
const double q2 = 0.0227501319481792;
const double q3 = 1.34989803163009e-3;

// Asymptotic series of Q for large x, five terms
double q_series(double x) {
    double density = std::exp(-x * x / 2) / std::sqrt(2 * M_PI);
    double inverse = 1 / (x * x);
    return density / x * (1 - inverse + 3 * inverse * inverse - 15 * std::pow(inverse, 3) + 105 * std::pow(inverse, 4));
}

void expect_relative(double value, double wanted, double tolerance, const std::string& what) {
    expect_near(value / wanted, 1, tolerance, what);
}

struct Signal {
    std::vector<double> time, value;
};

// NRZ at +/-amplitude with 2 ps edges on the bit boundaries, plus extra(t); 1 ps grid
Signal sharp_nrz(const std::vector<int>& bits, double lag, double amplitude, const std::function<double(double)>& extra) {
    Signal signal;
    long end = std::lround((lag + bits.size() * ui) / 1e-12);
    for (long step = 0; step <= end; ++step) {
        double t = step * 1e-12;
        double position = (t - lag) / ui;
        long bit = static_cast<long>(std::floor(position));
        double into = (position - bit) * ui;
        auto level = [&](long k) { return k >= 0 && k < static_cast<long>(bits.size()) && bits[k] ? amplitude : -amplitude; };
        double value = level(bit);
        if (into < 1e-12) value = (level(bit - 1) + level(bit)) / 2;
        signal.time.push_back(t);
        signal.value.push_back(value + (extra ? extra(t) : 0.0));
    }
    return signal;
}

EyeSpec window(int first, int last) {
    EyeSpec spec;
    spec.ui = ui;
    spec.max_lag = 3e-9;
    spec.first = first;
    spec.last = last;
    return spec;
}

}  // namespace

// Tail of the normal

TEST_CASE(q_function_known_values) {
    expect(q_function(0) == 0.5, "Q(0) is one half");
    expect_relative(q_function(1), q1, 1e-9, "Q(1)");
    expect_relative(q_function(2), q2, 1e-9, "Q(2)");
    expect_relative(q_function(3), q3, 1e-9, "Q(3)");
    expect_relative(q_function(-1), 1 - q1, 1e-12, "Q(-1)");
    expect_relative(q_function(-2), 1 - q2, 1e-12, "Q(-2)");
    expect_relative(q_function(7.034), 1e-12, 0.01, "Q(7.034) near 1e-12");
    expect(q_function(std::numeric_limits<double>::infinity()) == 0, "Q(inf)");
    expect(q_function(-std::numeric_limits<double>::infinity()) == 1, "Q(-inf)");
    expect_throws([] { q_function(std::nan("")); }, "Q of a value that is not a number");
}

TEST_CASE(q_function_deep_tail) {
    // Down to 1e-20 against the asymptotic series, which is good to 1e-4 above x = 5
    for (double x : {5.0, 6.0, 7.0, 8.0, 9.0, 9.2623}) {
        std::printf("  Q(%.4f) = %.6e\n", x, q_function(x));
        expect_relative(q_function(x), q_series(x), 1e-3, "Q in the deep tail");
    }
    expect(q_function(9.2623) < 1.001e-20 && q_function(9.2623) > 0.999e-20, "Q(9.2623) near 1e-20");
}

// Error rate over decisions

TEST_CASE(mean_error_rate_known_values) {
    expect_relative(mean_error_rate({0.1}, {0.05}), q2, 1e-9, "margin of two sigma");
    expect_relative(mean_error_rate({0.1}, {0.1}), q1, 1e-9, "sigma doubled");
    expect_relative(mean_error_rate({-0.1}, {0.05}), 1 - q2, 1e-9, "a wrong decision");
    expect(mean_error_rate({0.0, 0.0}, {1.0, 2.0}) == 0.5, "zero margins");
}

TEST_CASE(mean_error_rate_pairs_margins_with_their_sigmas_in_both_orders) {
    double wanted = (q1 + q2) / 2;
    expect_relative(mean_error_rate({0.1, 0.05}, {0.05, 0.05}), wanted, 1e-12, "larger margin first");
    expect_relative(mean_error_rate({0.05, 0.1}, {0.05, 0.05}), wanted, 1e-12, "smaller margin first");
    expect_relative(mean_error_rate({0.1, 0.2}, {0.05, 0.2}), wanted, 1e-12, "each margin with its sigma");
    expect_relative(mean_error_rate({0.2, 0.1}, {0.2, 0.05}), wanted, 1e-12, "the same pairs reversed");
    expect_relative(mean_error_rate({0.3, 0.1, 0.2}, {0.1, 0.1, 0.1}), (q1 + q2 + q3) / 3, 1e-12, "three decisions");
}

TEST_CASE(mean_error_rate_rejects_bad_inputs) {
    expect_throws([] { mean_error_rate({}, {}); }, "no decisions");
    expect_throws([] { mean_error_rate({0.1, 0.2}, {0.1}); }, "a sigma missing");
    expect_throws([] { mean_error_rate({0.1}, {0.1, 0.2}); }, "a margin missing");
    expect_throws([] { mean_error_rate({0.1}, {0.0}); }, "a zero sigma");
    expect_throws([] { mean_error_rate({0.1}, {-0.1}); }, "a negative sigma");
    expect_throws([] { mean_error_rate({0.1}, {std::nan("")}); }, "a sigma that is not a number");
    expect_throws([] { mean_error_rate({std::nan("")}, {0.1}); }, "a margin that is not a number");
}

// Tolerance grid

GridRun run_of(double first, const std::vector<bool>& passed) {
    GridRun run;
    for (size_t k = 0; k < passed.size(); ++k) run.amplitudes.push_back(first + 0.01 * k);
    run.passed = passed;
    return run;
}

TEST_CASE(grid_stops_at_the_lowest_first_failure_in_both_orders) {
    GridRun early = run_of(0.01, {true, true, true, false});
    GridRun late = run_of(0.01, {true, true, true, true, true, false});
    expect_near(grid_tolerance({early, late}, 0.01), 0.03, 1e-12, "the lower first failure, less a step");
    expect_near(grid_tolerance({late, early}, 0.01), 0.03, 1e-12, "the same in the other order");
    expect_near(grid_tolerance({late}, 0.01), 0.05, 1e-12, "one run alone");
}

TEST_CASE(grid_ignores_passes_above_a_failure) {
    // 0.30 passes, 0.31 fails, 0.32 and 0.33 pass again: the figure stops at 0.30
    GridRun run = run_of(0.28, {true, true, true, false, true, true});
    expect_near(grid_tolerance({run}, 0.01), 0.30, 1e-12, "the first failure bounds the figure");
    GridRun other = run_of(0.28, {true, true, true, true, true, true});
    expect_near(grid_tolerance({other, run}, 0.01), 0.30, 1e-12, "a run that passes throughout does not lift it");
}

TEST_CASE(grid_without_failure_gives_the_lowest_top) {
    GridRun short_run = run_of(0.01, {true, true});
    GridRun long_run = run_of(0.01, {true, true, true, true});
    expect_near(grid_tolerance({long_run, short_run}, 0.01), 0.02, 1e-12, "the shortest run's top");
    expect_near(grid_tolerance({run_of(0.01, {false})}, 0.01), 0, 1e-12, "a failure at the first point gives 0");
    expect_near(grid_tolerance({run_of(0.25, {false})}, 0.01), 0.24, 1e-12, "a grid from 0.25 failing at once");
}

TEST_CASE(grid_rejects_bad_inputs) {
    expect_throws([] { grid_tolerance({}, 0.01); }, "an empty grid");
    expect_throws([] { grid_tolerance({GridRun{}}, 0.01); }, "an empty run");
    expect_throws([] { grid_tolerance({run_of(0.01, {true})}, 0); }, "a zero step");
    GridRun uneven = run_of(0.01, {true, true, true});
    uneven.amplitudes[2] = 0.04;
    expect_throws([&] { grid_tolerance({uneven}, 0.01); }, "a missing grid point");
    GridRun unequal = run_of(0.01, {true, true});
    unequal.passed.push_back(true);
    expect_throws([&] { grid_tolerance({unequal}, 0.01); }, "more results than amplitudes");
    GridRun garbled = run_of(0.01, {true, true});
    garbled.amplitudes[1] = std::nan("");
    expect_throws([&] { grid_tolerance({garbled}, 0.01); }, "an amplitude that is not a number");
}

// Opening of a bathtub

TEST_CASE(opening_of_a_known_bathtub_in_both_orders) {
    std::vector<double> offsets, rates;
    for (int k = -10; k <= 10; ++k) {
        offsets.push_back(k * 10.0);
        rates.push_back(k >= -7 && k <= 4 ? 1e-15 : 1e-3);
    }
    Opening opening = bathtub_opening(offsets, rates, 1e-12);
    expect_near(opening.early, -70, 1e-12, "early edge");
    expect_near(opening.late, 40, 1e-12, "late edge");
    expect_near(opening.centre(), -15, 1e-12, "centre");

    // Mirror the curve: the edges swap sides
    std::reverse(rates.begin(), rates.end());
    opening = bathtub_opening(offsets, rates, 1e-12);
    expect_near(opening.early, -40, 1e-12, "mirrored early edge");
    expect_near(opening.late, 70, 1e-12, "mirrored late edge");
    expect_near(opening.centre(), 15, 1e-12, "mirrored centre");
}

TEST_CASE(opening_takes_the_widest_run) {
    std::vector<double> offsets{-30, -20, -10, 0, 10, 20, 30, 40};
    std::vector<double> narrow_first{1e-20, 1, 1e-20, 1e-20, 1e-20, 1, 1, 1};
    Opening opening = bathtub_opening(offsets, narrow_first, 1e-12);
    expect(opening.early == -10 && opening.late == 10, "the wider of two runs, the narrow one first");
    std::vector<double> narrow_last{1, 1e-20, 1e-20, 1e-20, 1, 1, 1e-20, 1};
    opening = bathtub_opening(offsets, narrow_last, 1e-12);
    expect(opening.early == -20 && opening.late == 0, "the wider of two runs, the narrow one last");
    std::vector<double> at_target{1, 1e-12, 1e-12, 1, 1, 1, 1, 1};
    opening = bathtub_opening(offsets, at_target, 1e-12);
    expect(opening.early == -20 && opening.late == -10, "a rate equal to the target is open");
}

TEST_CASE(opening_rejects_bad_inputs) {
    expect_throws([] { bathtub_opening({}, {}, 1e-12); }, "an empty bathtub");
    expect_throws([] { bathtub_opening({0, 1}, {1e-20}, 1e-12); }, "unequal lists");
    expect_throws([] { bathtub_opening({0, 1}, {1, 1}, 1e-12); }, "no open offset");
    expect_throws([] { bathtub_opening({1, 0}, {1e-20, 1e-20}, 1e-12); }, "falling offsets");
    expect_throws([] { bathtub_opening({0, 1}, {1e-20, std::nan("")}, 1e-12); }, "a rate that is not a number");
}

// Bathtub

TEST_CASE(bathtub_of_known_nrz) {
    // +/-100 mV and 50 mV rms: Q(2) at every phase inside the bit, sigma doubled Q(1)
    auto sent = prbs7(160);
    double lag = 700e-12;
    Signal signal = sharp_nrz(sent, lag, 0.1, nullptr);
    EyeSpec spec = window(10, 150);
    double centre = lag + 10.5 * ui;
    auto rates = bathtub(signal.time, signal.value, sent, spec, centre, {-200e-12, 0, 200e-12}, 0, 0.05);
    expect(rates.size() == 3, "a rate for each offset");
    for (double rate : rates) expect_relative(rate, q2, 1e-9, "Q(2) inside the bit");
    expect_relative(bathtub(signal.time, signal.value, sent, spec, centre, {0}, 0, 0.1)[0], q1, 1e-9, "sigma doubled");

    // Count ones and zeros for the threshold cases
    int ones = 0;
    for (int j = spec.first; j < spec.last; ++j) ones += sent[j];
    int zeros = spec.last - spec.first - ones;
    double high = (ones * q1 + zeros * q3) / (ones + zeros), low = (ones * q3 + zeros * q1) / (ones + zeros);
    expect_relative(bathtub(signal.time, signal.value, sent, spec, centre, {0}, 0.05, 0.05)[0], high, 1e-9, "threshold above zero");
    expect_relative(bathtub(signal.time, signal.value, sent, spec, centre, {0}, -0.05, 0.05)[0], low, 1e-9, "threshold below zero");

    // Swap the inputs
    for (auto& value : signal.value) value = -value;
    expect_relative(bathtub(signal.time, signal.value, sent, spec, centre, {0}, 0, 0.05)[0], 1 - q2, 1e-9, "swapped inputs decide wrong");
}

TEST_CASE(bathtub_rises_on_the_side_of_a_notch_in_both_orders) {
    // One bit notched to 50 mV a quarter UI before or after its centre
    auto sent = prbs7(160);
    double lag = 700e-12;
    EyeSpec spec = window(10, 150);
    double centre = lag + 10.5 * ui;
    int notched = 77, count = spec.last - spec.first;
    double hit = ((count - 1) * q2 + q1) / count;
    for (double side : {-1.0, 1.0}) {
        auto notch = [&](double t) {
            double from_centre = t - (lag + (notched + 0.5) * ui);
            if (std::fabs(from_centre - side * 125e-12) < 25e-12) return sent[notched] ? -0.05 : 0.05;
            return 0.0;
        };
        Signal signal = sharp_nrz(sent, lag, 0.1, notch);
        auto rates = bathtub(signal.time, signal.value, sent, spec, centre, {-125e-12, 0, 125e-12}, 0, 0.05);
        expect_relative(rates[side < 0 ? 0 : 2], hit, 1e-9, "the notched side");
        expect_relative(rates[side < 0 ? 2 : 0], q2, 1e-9, "the clean side");
        expect_relative(rates[1], q2, 1e-9, "the centre");
    }
}

TEST_CASE(bathtub_rejects_bad_inputs) {
    auto sent = prbs7(60);
    Signal signal = sharp_nrz(sent, 0, 0.1, nullptr);
    EyeSpec spec = window(10, 50);
    double centre = 10.5 * ui;
    bathtub(signal.time, signal.value, sent, spec, centre, {0}, 0, 0.05);
    expect_throws([&] { bathtub(signal.time, signal.value, sent, spec, centre, {}, 0, 0.05); }, "no offsets");
    expect_throws([&] { bathtub(signal.time, signal.value, sent, spec, centre, {0}, 0, 0); }, "no noise");
    expect_throws([&] { bathtub(signal.time, signal.value, sent, spec, centre, {std::nan("")}, 0, 0.05); },
                  "an offset that is not a number");
    expect_throws([&] { bathtub(signal.time, signal.value, sent, spec, centre, {10e-9}, 0, 0.05); },
                  "an offset past the waveform");
    expect_throws([&] { bathtub(signal.time, signal.value, sent, spec, std::nan(""), {0}, 0, 0.05); },
                  "a centre that is not a number");
    expect_throws([&] { bathtub(signal.time, signal.value, sent, window(10, 70), centre, {0}, 0, 0.05); },
                  "bits past the ones sent");
    expect_throws([&] { bathtub({}, {}, sent, spec, centre, {0}, 0, 0.05); }, "an empty signal");
    auto holed = signal.value;
    holed[5500] = std::nan("");
    expect_throws([&] { bathtub(signal.time, holed, sent, spec, centre, {0}, 0, 0.05); }, "a value that is not a number");
    auto garbled = sent;
    garbled[12] = 3;
    expect_throws([&] { bathtub(signal.time, signal.value, garbled, spec, centre, {0}, 0, 0.05); },
                  "a bit that is neither 0 nor 1");
}

int main() { return run_cases("margin"); }
