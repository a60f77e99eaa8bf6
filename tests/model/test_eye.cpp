// Eye measurement tests

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <regex>
#include <string>
#include <vector>

#include "../../model/eye.hpp"
#include "../../model/prbs.hpp"
#include "../../model/waveform.hpp"
#include "check.hpp"

using namespace lastrack;

namespace {

const double ui = 500e-12;

// NRZ of the bits at +/-amplitude plus offset, with linear edges centred on the bit boundaries
struct Nrz {
    std::vector<int> bits;
    double lag = 0;
    double rise = 100e-12;
    double fall = 100e-12;
    double amplitude = 0.1;
    double offset = 0;

    double level(long k) const {
        bool one = k >= 0 && k < static_cast<long>(bits.size()) && bits[k];
        return one ? amplitude : -amplitude;
    }
    double at(double t) const {
        double position = (t - lag) / ui;
        long bit = static_cast<long>(std::floor(position));
        double into = (position - bit) * ui;
        double before = level(bit - 1), now = level(bit), after = level(bit + 1);
        double value = now;
        double entry = now > before ? rise : fall, exit = after > now ? rise : fall;
        if (before != now && into < entry / 2) value = before + (0.5 + into / entry) * (now - before);
        if (after != now && into > ui - exit / 2) value = now + (into - (ui - exit / 2)) / exit * (after - now);
        return value + offset;
    }
};

struct Signal {
    std::vector<double> time, value;
};

// Sample on a 1 ps grid, adding extra(t) where given
Signal sample(const Nrz& nrz, const std::function<double(double)>& extra = nullptr) {
    Signal signal;
    long end = std::lround((nrz.lag + nrz.bits.size() * ui) / 1e-12);
    for (long step = 0; step <= end; ++step) {
        double t = step * 1e-12;
        signal.time.push_back(t);
        signal.value.push_back(nrz.at(t) + (extra ? extra(t) : 0.0));
    }
    return signal;
}

// Time into the bit after the signal's lag, in ps, rounded clear of the grid's rounding
double into_bit(double t, double lag) { return std::round(std::fmod(t - lag + 100 * ui, ui) * 1e15) / 1e3; }

EyeSpec window(int first, int last, double max_lag) {
    EyeSpec spec;
    spec.ui = ui;
    spec.max_lag = max_lag;
    spec.first = first;
    spec.last = last;
    return spec;
}

// Square clock with rising edges at lag + (2m + at) UI, high for `high`
std::vector<double> clock_at(const std::vector<double>& time, double lag, double at, double high) {
    std::vector<double> clock;
    for (double t : time) {
        double phase = std::fmod(t - lag - at * ui + 100 * 2 * ui, 2 * ui);
        clock.push_back(phase < high ? 1.2 : 0.0);
    }
    return clock;
}

std::string scratch(const std::string& name, const std::string& text) {
    std::string path = "build/tests/" + name;
    std::ofstream(path) << text;
    return path;
}

// Write the signal as a wrdata table of two inputs about 0.6 V and a clock
std::string write_table(const std::string& name, const Signal& signal, const std::vector<double>& clock) {
    std::string text = " time v(dp) v(dn) v(ck)\n";
    char row[160];
    for (size_t k = 0; k < signal.time.size(); ++k) {
        std::snprintf(row, sizeof row, " %.9e %.9e %.9e %.9e\n", signal.time[k], 0.6 + signal.value[k] / 2,
                      0.6 - signal.value[k] / 2, clock[k]);
        text += row;
    }
    return scratch(name, text);
}

struct Run {
    int status = -1;
    std::map<std::string, double> values;
};

// Run lane_tools and read its "name = value" lines
Run lane_tools(const std::vector<std::string>& arguments) {
    std::string command = "build/bin/lane_tools";
    for (const auto& argument : arguments) command += " '" + argument + "'";
    command += " 2>/dev/null";
    Run run;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot start lane_tools");
    std::string output;
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe)) output += buffer;
    int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::regex line(R"((\w+) = (\S+))");
    for (std::sregex_iterator found(output.begin(), output.end(), line), end; found != end; ++found)
        run.values[(*found)[1]] = std::stod((*found)[2]);
    return run;
}

double value_of(const Run& run, const std::string& name) {
    auto found = run.values.find(name);
    if (found == run.values.end()) throw std::runtime_error("lane_tools printed no " + name);
    return found->second;
}

}  // namespace

// Eye at the best phase

TEST_CASE(eye_of_known_nrz) {
    // +/-100 mV, 100 ps edges, 50 mV offset: height 200 mV, open at 0 V from 25 to 475 ps into the bit
    Nrz nrz;
    nrz.bits = prbs7(160);
    nrz.lag = 1234e-12;
    nrz.offset = 0.05;
    Eye eye = measure_eye(sample(nrz).time, sample(nrz).value, nrz.bits, window(10, 150, 2e-9));
    double bit = nrz.lag + 10 * ui;
    expect_near(eye.lag, 1234e-12, 1.5e-12, "latency");
    expect_near(eye.height, 0.2, 0.002, "eye height");
    expect_near(eye.width_ui, 0.9, 0.004, "eye width at zero");
    expect_near(eye.left, bit + 25e-12, 2e-12, "opening edge");
    expect_near(eye.right, bit + 475e-12, 2e-12, "closing edge");
    expect(eye.center > eye.left && eye.center < eye.right, "the best phase lies inside the eye");
    expect_near(eye.mean_one, 0.15, 0.002, "mean of the ones");
}

TEST_CASE(eye_edges_follow_rise_fall_and_offset_sign) {
    // 100 ps rise, 200 ps fall: +50 mV opens from 50 to 475 ps, -50 mV from 25 to 450 ps, and the
    // edges swapped with +50 mV from 25 to 450 ps
    struct Known {
        double rise, fall, offset, left, right;
    };
    for (Known known : {Known{100e-12, 200e-12, 0.05, 50e-12, 475e-12}, Known{100e-12, 200e-12, -0.05, 25e-12, 450e-12},
                        Known{200e-12, 100e-12, 0.05, 25e-12, 450e-12}}) {
        Nrz nrz;
        nrz.bits = prbs7(160);
        nrz.lag = 700e-12;
        nrz.rise = known.rise;
        nrz.fall = known.fall;
        nrz.offset = known.offset;
        Signal signal = sample(nrz);
        Eye eye = measure_eye(signal.time, signal.value, nrz.bits, window(10, 150, 2e-9));
        double bit = eye.lag + 10 * ui;
        expect_near(eye.left, bit + known.left, 2e-12, "opening edge");
        expect_near(eye.right, bit + known.right, 2e-12, "closing edge");
        expect_near(eye.width_ui, 0.85, 0.004, "width");
    }
}

TEST_CASE(eye_width_is_taken_around_the_best_phase_in_both_orders) {
    // A narrow eye of 200 mV beside a wide one of 150 mV, split by a notch in the ones below zero;
    // the width is the narrow eye's, about 120 ps, on either side
    struct Case {
        double notch_from, notch_to, low_from, low_to, left, right;
    };
    for (Case shape : {Case{120, 150, 150, 500, 0, 119.7}, Case{350, 380, 0, 350, 379.3, 500}}) {
        Nrz nrz;
        nrz.bits = prbs7(160);
        nrz.lag = 900e-12;
        auto dent = [&](double t) {
            double into = into_bit(t, nrz.lag);
            long bit = static_cast<long>(std::floor((t - nrz.lag) / ui));
            if (nrz.level(bit) < 0) return 0.0;
            if (into >= shape.notch_from && into < shape.notch_to) return -0.15;
            if (into >= shape.low_from && into < shape.low_to) return -0.05;
            return 0.0;
        };
        Signal signal = sample(nrz, dent);
        Eye eye = measure_eye(signal.time, signal.value, nrz.bits, window(10, 150, 2e-9));
        double bit = nrz.lag + 10 * ui;
        expect_near(eye.lag, nrz.lag, 1.5e-12, "latency");
        expect_near(eye.height, 0.2, 0.002, "height of the narrow eye");
        expect_near(eye.left, bit + shape.left * 1e-12, 2e-12, "opening edge");
        expect_near(eye.right, bit + shape.right * 1e-12, 2e-12, "closing edge");
        expect_near(eye.width_ui, 0.24, 0.005, "width of the eye holding the best phase");
    }
}

TEST_CASE(eye_of_swapped_inputs_is_closed) {
    Nrz nrz;
    nrz.bits = prbs7(160);
    nrz.lag = 1000e-12;
    Signal signal = sample(nrz);
    Eye straight = measure_eye(signal.time, signal.value, nrz.bits, window(10, 150, 2e-9));
    expect(straight.height > 0.19 && straight.width_ui > 0.9, "the straight eye is open");
    for (auto& value : signal.value) value = -value;
    Eye swapped = measure_eye(signal.time, signal.value, nrz.bits, window(10, 150, 2e-9));
    expect(swapped.height < 0, "the swapped eye reads as closed");
    expect(swapped.width_ui == 0, "the swapped eye has no width");
}

TEST_CASE(eye_takes_the_worst_one_and_zero_in_both_orders) {
    // Isolated ones and zeros early and late in the window, dipped towards zero by 30 and 10 mV
    auto sent = prbs7(160);
    int first = 10, last = 150;
    auto isolated = [&](int value, bool earliest) {
        int found = -1;
        for (int j = first + 1; j < last - 1; ++j)
            if (sent[j] == value && sent[j - 1] == value && sent[j + 1] == value && (found < 0 || !earliest)) found = j;
        return found;
    };
    for (bool early : {true, false}) {
        int one = isolated(1, early), zero = isolated(0, !early);
        expect(one >= 0 && zero >= 0, "a one and a zero inside runs");
        for (auto [one_dip, zero_dip] : {std::pair{0.03, 0.01}, std::pair{0.01, 0.03}, std::pair{0.0, 0.03}}) {
            Nrz nrz;
            nrz.bits = sent;
            nrz.lag = 800e-12;
            auto dip = [&](double t) {
                double centre_one = nrz.lag + (one + 0.5) * ui, centre_zero = nrz.lag + (zero + 0.5) * ui;
                if (std::fabs(t - centre_one) < 300e-12) return -one_dip;
                if (std::fabs(t - centre_zero) < 300e-12) return zero_dip;
                return 0.0;
            };
            Signal signal = sample(nrz, dip);
            Eye eye = measure_eye(signal.time, signal.value, sent, window(first, last, 2e-9));
            expect_near(eye.height, 0.2 - one_dip - zero_dip, 0.002, "the dipped one and zero set the height");
        }
    }
}

TEST_CASE(eye_rejects_bad_arguments) {
    Nrz nrz;
    nrz.bits = prbs7(50);
    Signal signal = sample(nrz);
    EyeSpec spec = window(10, 80, 1e-9);
    expect_throws([&] { measure_eye(signal.time, signal.value, nrz.bits, spec); }, "bits past the ones sent");
    spec = window(10, 49, 2e-9);
    expect_throws([&] { measure_eye(signal.time, signal.value, nrz.bits, spec); }, "a window past the waveform");
    spec = window(10, 40, 1e-9);
    measure_eye(signal.time, signal.value, nrz.bits, spec);
    expect_throws([&] { measure_eye({}, {}, nrz.bits, spec); }, "an empty signal");
    expect_throws([&] { measure_eye(signal.time, std::vector<double>(10, 0.0), nrz.bits, spec); }, "values missing");
    auto holed = signal.value;
    holed[3000] = std::nan("");
    expect_throws([&] { measure_eye(signal.time, holed, nrz.bits, spec); }, "a value that is not a number");
    auto garbled = nrz.bits;
    garbled[20] = 2;
    expect_throws([&] { measure_eye(signal.time, signal.value, garbled, spec); }, "a bit that is neither 0 nor 1");
    std::vector<int> ones(50, 1);
    expect_throws([&] { measure_eye(signal.time, signal.value, ones, spec); }, "bits of one value");
    EyeSpec bad = spec;
    bad.ui = std::nan("");
    expect_throws([&] { measure_eye(signal.time, signal.value, nrz.bits, bad); }, "a UI that is not a number");
    bad = spec;
    bad.max_lag = 0;
    expect_throws([&] { measure_eye(signal.time, signal.value, nrz.bits, bad); }, "no lag range");
    bad = spec;
    bad.step = 200e-12;
    expect_throws([&] { measure_eye(signal.time, signal.value, nrz.bits, bad); }, "a step coarser than a quarter UI");
}

// Eye at the clock edges

TEST_CASE(edge_eye_of_known_nrz) {
    // Edges a whole UI long: the opening is 4 A min(x, 1 - x) at x UI into the bit, 100 mV at x = 0.25
    Nrz nrz;
    nrz.bits = prbs7(160);
    nrz.lag = 1100e-12;
    nrz.rise = nrz.fall = ui;
    Signal signal = sample(nrz);
    auto clock = clock_at(signal.time, nrz.lag, 0.25, ui);
    EdgeEye eye = measure_edge_eye(signal.time, signal.value, clock, 0.6, 0, nrz.bits, window(10, 150, 1.5e-9));
    expect_near(eye.lag, nrz.lag, 1.5e-12, "latency");
    expect_near(eye.height, 0.1, 0.002, "height a quarter UI into the bit");
    expect_near(eye.low_one, 0.05, 0.001, "lowest one");
    expect_near(eye.high_zero, -0.05, 0.001, "highest zero");
    expect_near(eye.position_ui, 0.25, 0.004, "sampling instant in the bit");
    expect(eye.ones + eye.zeros == 70, "one sample on every even bit");
    EdgeEye later = measure_edge_eye(signal.time, signal.value, clock, 0.6, 125e-12, nrz.bits, window(10, 150, 1.5e-9));
    expect_near(later.height, 0.2, 0.002, "height at the bit centre");
    expect_near(later.position_ui, 0.5, 0.004, "sampling instant at the centre");
    EdgeEye late = measure_edge_eye(signal.time, signal.value, clock, 0.6, 250e-12, nrz.bits, window(10, 150, 1.5e-9));
    expect_near(late.height, 0.1, 0.002, "height three quarters into the bit");
}

TEST_CASE(edge_eye_samples_the_rising_edge) {
    // Rising at 0.25 UI of even bits and falling at 0.5 UI of odd bits: only the rising edge gives 100 mV
    Nrz nrz;
    nrz.bits = prbs7(160);
    nrz.lag = 1100e-12;
    nrz.rise = nrz.fall = ui;
    Signal signal = sample(nrz);
    auto clock = clock_at(signal.time, nrz.lag, 0.25, 1.25 * ui);
    EdgeEye rising = measure_edge_eye(signal.time, signal.value, clock, 0.6, 0, nrz.bits, window(10, 150, 1.5e-9));
    expect_near(rising.height, 0.1, 0.002, "height at the rising edge");
    for (auto& level : clock) level = 1.2 - level;
    EdgeEye falling = measure_edge_eye(signal.time, signal.value, clock, 0.6, 0, nrz.bits, window(10, 150, 1.5e-9));
    expect_near(falling.height, 0.2, 0.002, "the inverted clock samples the other instant");
}

TEST_CASE(edge_eye_takes_the_worst_sample_in_both_orders) {
    // An even one or zero dipped by 30 mV early or late in the window closes the even eye by 30 mV;
    // an odd one dipped leaves it alone
    auto sent = prbs7(160);
    int first = 10, last = 150;
    for (int value : {1, 0})
        for (bool early : {true, false}) {
            int chosen = -1, odd = -1;
            for (int j = first; j < last; ++j) {
                if (sent[j] != value) continue;
                if (j % 2 == 0 && (chosen < 0 || !early)) chosen = j;
                if (j % 2 == 1 && (odd < 0 || !early)) odd = j;
            }
            for (int dipped : {chosen, odd}) {
                Nrz nrz;
                nrz.bits = sent;
                nrz.lag = 600e-12;
                nrz.rise = nrz.fall = ui;
                auto dip = [&](double t) {
                    double centre = nrz.lag + (dipped + 0.5) * ui;
                    if (std::fabs(t - centre) < 200e-12) return value ? -0.03 : 0.03;
                    return 0.0;
                };
                Signal signal = sample(nrz, dip);
                auto clock = clock_at(signal.time, nrz.lag, 0.5, ui);
                EdgeEye eye = measure_edge_eye(signal.time, signal.value, clock, 0.6, 0, sent, window(first, last, 1.5e-9));
                double wanted = dipped == chosen ? 0.17 : 0.2;
                expect_near(eye.height, wanted, 0.002, dipped == chosen ? "a sampled bit dipped" : "an unsampled bit dipped");
            }
        }
}

TEST_CASE(edge_eye_of_swapped_inputs_is_closed) {
    Nrz nrz;
    nrz.bits = prbs7(160);
    nrz.lag = 1100e-12;
    Signal signal = sample(nrz);
    for (auto& value : signal.value) value = -value;
    auto clock = clock_at(signal.time, nrz.lag, 0.5, ui);
    bool closed = false;
    try {
        closed = measure_edge_eye(signal.time, signal.value, clock, 0.6, 0, nrz.bits, window(10, 150, 1.5e-9)).height < 0;
    } catch (const std::exception&) {
        closed = true;
    }
    expect(closed, "the swapped eye reads as closed or fails");
}

TEST_CASE(edge_eye_rejects_bad_arguments) {
    Nrz nrz;
    nrz.bits = prbs7(60);
    Signal signal = sample(nrz);
    auto clock = clock_at(signal.time, 0, 0.5, ui);
    EyeSpec spec = window(10, 50, 1e-9);
    measure_edge_eye(signal.time, signal.value, clock, 0.6, 0, nrz.bits, spec);
    expect_throws([&] { measure_edge_eye(signal.time, signal.value, std::vector<double>(5, 0.0), 0.6, 0, nrz.bits, spec); },
                  "a clock of another length");
    expect_throws([&] { measure_edge_eye(signal.time, signal.value, clock, 2.0, 0, nrz.bits, spec); },
                  "a level the clock never crosses");
    expect_throws([&] { measure_edge_eye(signal.time, signal.value, clock, std::nan(""), 0, nrz.bits, spec); },
                  "a level that is not a number");
    expect_throws([&] { measure_edge_eye(signal.time, signal.value, clock, 0.6, 1e-6, nrz.bits, spec); },
                  "instants past the waveform");
    auto holed = clock;
    holed[100] = std::nan("");
    expect_throws([&] { measure_edge_eye(signal.time, signal.value, holed, 0.6, 0, nrz.bits, spec); },
                  "a clock value that is not a number");
    auto idle = clock;
    for (size_t k = 0; k < idle.size(); ++k)
        if (signal.time[k] < 25.2e-9) idle[k] = 0;
    expect_throws([&] { measure_edge_eye(signal.time, signal.value, idle, 0.6, 0, nrz.bits, spec); },
                  "no edge inside the eye's bits");
    expect_throws([&] { measure_edge_eye(signal.time, signal.value, clock, 0.6, 0, nrz.bits, window(10, 70, 1e-9)); },
                  "bits past the ones sent");
}

// Clock phase

TEST_CASE(edge_phase_of_known_clock) {
    std::vector<double> time, value;
    for (int step = 0; step < 20000; ++step) {
        double t = step * 1e-12;
        double phase = std::fmod(t - 123e-12 + 10e-9, 1e-9);
        time.push_back(t);
        value.push_back(phase < 500e-12 ? 1.2 : 0.0);
    }
    expect_near(edge_phase(time, value, 0.6, 1e-9, 2e-9, 19e-9), 123e-12, 1.1e-12, "rising edge phase");
    expect_throws([&] { edge_phase(time, value, 2.0, 1e-9, 0, 19e-9); }, "a level the clock never crosses");
}

// The lane_tools commands

TEST_CASE(lane_tools_eye_commands) {
    Nrz nrz;
    nrz.bits = prbs7(110);
    nrz.lag = 1100e-12;
    nrz.rise = nrz.fall = ui;
    Signal signal = sample(nrz);
    std::string waves = write_table("eye_waves.txt", signal, clock_at(signal.time, nrz.lag, 0.25, ui));
    std::string sent = "build/tests/eye_sent.txt";
    {
        std::ofstream file(sent);
        for (int bit : nrz.bits) file << bit;
        file << "\n";
    }
    std::vector<std::string> common = {"--waves", waves, "--sent", sent, "--ui", "5e-10", "--start", "0",
                                       "--max-lag", "1.5e-9", "--first", "10", "--last", "100"};
    auto with = [&](std::vector<std::string> extra) {
        auto all = common;
        all.insert(all.begin(), extra.begin(), extra.end());
        return all;
    };
    std::vector<std::string> straight = {"--pos", "v(dp)", "--neg", "v(dn)"};
    std::vector<std::string> swapped = {"--pos", "v(dn)", "--neg", "v(dp)"};
    std::vector<std::string> clock = {"--clock", "v(ck)", "--level", "0.6"};

    // Read the eye at the best phase
    auto eye_args = with({"eye"});
    eye_args.insert(eye_args.end(), straight.begin(), straight.end());
    Run eye = lane_tools(eye_args);
    expect(eye.status == 0, "eye runs");
    expect_near(value_of(eye, "eye_height_mv"), 200, 1, "eye height");
    expect_near(value_of(eye, "eye_width_ui"), 1.0, 0.01, "eye width");
    double centre = value_of(eye, "eye_center_ns");
    expect(value_of(eye, "eye_left_ns") < centre && centre < value_of(eye, "eye_right_ns"), "centre between the edges");

    // Read the eye at the clock edges, with and without a lag
    auto edges = with({"eye-edges"});
    edges.insert(edges.end(), straight.begin(), straight.end());
    edges.insert(edges.end(), clock.begin(), clock.end());
    Run at_edges = lane_tools(edges);
    expect(at_edges.status == 0, "eye-edges runs");
    expect_near(value_of(at_edges, "eye_edge_height_mv"), 100, 1, "height at the clock edges");
    expect_near(value_of(at_edges, "eye_edge_one_mv"), 50, 1, "lowest one");
    expect_near(value_of(at_edges, "eye_edge_zero_mv"), -50, 1, "highest zero");
    expect_near(value_of(at_edges, "eye_edge_position_ui"), 0.25, 0.005, "sampling instant");
    expect(value_of(at_edges, "eye_edge_samples") == 45, "one sample on each even bit");
    auto lagged = edges;
    lagged.insert(lagged.end(), {"--lag-ps", "125"});
    expect_near(value_of(lane_tools(lagged), "eye_edge_height_mv"), 200, 1, "height 125 ps later");

    // Swap the inputs
    auto reversed = with({"eye-edges"});
    reversed.insert(reversed.end(), swapped.begin(), swapped.end());
    reversed.insert(reversed.end(), clock.begin(), clock.end());
    Run swapped_run = lane_tools(reversed);
    expect(swapped_run.status != 0 || value_of(swapped_run, "eye_edge_height_mv") < 0, "swapped inputs read as closed or fail");
    auto reversed_eye = with({"eye"});
    reversed_eye.insert(reversed_eye.end(), swapped.begin(), swapped.end());
    Run swapped_eye = lane_tools(reversed_eye);
    expect(swapped_eye.status != 0 || (value_of(swapped_eye, "eye_height_mv") < 0 && value_of(swapped_eye, "eye_width_ui") == 0),
           "swapped inputs read as a closed eye or fail");

    // Refuse missing, unknown and garbled input
    auto no_clock = with({"eye-edges"});
    no_clock.insert(no_clock.end(), straight.begin(), straight.end());
    expect(lane_tools(no_clock).status != 0, "eye-edges without a clock fails");
    auto misspelt = edges;
    misspelt.insert(misspelt.end(), {"--lagps", "125"});
    expect(lane_tools(misspelt).status != 0, "an unknown option fails");
    auto wrong_column = edges;
    wrong_column[wrong_column.size() - 3] = "v(cx)";
    expect(lane_tools(wrong_column).status != 0, "an unknown clock column fails");
    auto bad_lag = edges;
    bad_lag.insert(bad_lag.end(), {"--lag-ps", "soon"});
    expect(lane_tools(bad_lag).status != 0, "a lag that is not a number fails");
    std::string garbled = scratch("eye_garbled.txt", " time v(dp) v(dn) v(ck)\n 0 0.6 0.6 0\n 1e-12 0.6 x 0\n");
    auto garbled_args = edges;
    garbled_args[2] = garbled;
    expect(lane_tools(garbled_args).status != 0, "a garbled table fails");
    auto no_sent = edges;
    no_sent[4] = "build/tests/no_such_bits.txt";
    expect(lane_tools(no_sent).status != 0, "a missing bit file fails");
}

int main() { return run_cases("eye"); }
