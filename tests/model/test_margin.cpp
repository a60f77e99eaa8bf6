// Margin and error-rate tests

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

// Bisection

TEST_CASE(bisect_finds_the_largest_passing_value_in_both_orders) {
    // Limits near either end of the range, inclusive and exclusive
    for (double limit : {0.3, 0.7, 0.0001, 0.9999}) {
        int calls = 0;
        auto inclusive = [&](double x) {
            ++calls;
            return x <= limit;
        };
        double found = bisect_largest(inclusive, 0, 1, 1e-6);
        expect(found <= limit && found > limit - 1e-6, "the largest passing value below the limit");
        expect(calls <= 24, "a bisection, not a scan");
        found = bisect_largest([&](double x) { return x < limit; }, 0, 1, 1e-6);
        expect(found < limit && found > limit - 1e-6, "the largest value below an exclusive limit");
    }
    expect(bisect_largest([](double x) { return x <= 3; }, -10, 10, 1e-3) > 2.998, "a range across zero");
}

TEST_CASE(bisect_handles_the_ends_of_the_range) {
    expect(bisect_largest([](double) { return true; }, 0, 2.5, 1e-6) == 2.5, "the whole range passes");
    expect(bisect_largest([](double x) { return x <= 0; }, 0, 1, 1e-6) < 1e-6, "only the lowest value passes");
    expect(bisect_largest([](double) { return true; }, 1, 1, 1e-6) == 1, "an empty range that passes");
    expect_throws([] { bisect_largest([](double) { return false; }, 0, 1, 1e-6); }, "the lowest value failing");
    expect_throws([] { bisect_largest([](double) { return true; }, 1, 0, 1e-6); }, "a range given high first");
    expect_throws([] { bisect_largest([](double) { return true; }, 0, 1, 0); }, "a zero tolerance");
    expect_throws([] { bisect_largest([](double) { return true; }, 0, std::nan(""), 1e-6); },
                  "a bound that is not a number");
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
