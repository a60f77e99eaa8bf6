// Lane tool tests

#include <cstdio>
#include <fstream>
#include <string>

#include "../../model/bits.hpp"
#include "../../model/eye.hpp"
#include "../../model/prbs.hpp"
#include "../../model/waveform.hpp"
#include "check.hpp"

using namespace lastrack;

namespace {

std::string scratch(const std::string& name, const std::string& text) {
    std::string path = "build/tests/" + name;
    std::ofstream(path) << text;
    return path;
}

// NRZ of the bits with linear edges, centred on the bit boundaries.
double nrz(const std::vector<int>& bits, double t, double ui, double lag, double rise, double amplitude, double offset) {
    double position = (t - lag) / ui;
    long bit = static_cast<long>(std::floor(position));
    auto level = [&](long k) { return (k < 0 || k >= static_cast<long>(bits.size())) ? -amplitude : (bits[k] ? amplitude : -amplitude); };
    double into = (position - bit) * ui;
    double value = level(bit);
    if (into < rise / 2) {
        double share = 0.5 + into / rise;
        value = level(bit - 1) + share * (level(bit) - level(bit - 1));
    } else if (into > ui - rise / 2) {
        double share = (into - (ui - rise / 2)) / rise;
        value = level(bit) + share * (level(bit + 1) - level(bit));
    }
    return value + offset;
}

struct Signal {
    std::vector<double> time, value;
};

Signal sampled_nrz(const std::vector<int>& bits, double ui, double lag, double rise, double amplitude, double offset) {
    Signal signal;
    double end = lag + bits.size() * ui;
    for (double t = 0; t <= end; t += 1e-12) {
        signal.time.push_back(t);
        signal.value.push_back(nrz(bits, t, ui, lag, rise, amplitude, offset));
    }
    return signal;
}

}  // namespace

TEST_CASE(prbs7_has_period_127_and_balance) {
    auto bits = prbs7(254);
    int ones = 0;
    for (int k = 0; k < 127; ++k) {
        expect(bits[k] == bits[k + 127], "PRBS7 repeats after 127 bits");
        ones += bits[k];
    }
    expect(ones == 64, "PRBS7 has 64 ones in a period");
    for (int period = 1; period < 127; ++period) {
        bool repeats = true;
        for (int k = 0; k < 127 && repeats; ++k) repeats = bits[k] == bits[k + period];
        expect(!repeats, "PRBS7 has no shorter period");
    }
}

TEST_CASE(prbs7_follows_its_polynomial) {
    auto bits = prbs7(200);
    for (int k = 7; k < 200; ++k) expect(bits[k] == (bits[k - 6] ^ bits[k - 7]), "bit k is bit k-6 xor bit k-7");
    for (int k = 0; k < 6; ++k) expect(bits[k] == 0, "the all-ones seed gives six zeros first");
    expect(bits[6] == 1, "then a one");
}

TEST_CASE(table_reads_wrdata) {
    auto path = scratch("table.txt", " time v(a) v(b)\n 0 0 1\n 1e-9 1 3\n 2e-9 2 5\n");
    Table table = read_table(path);
    expect(table.names.size() == 2 && table.names[1] == "v(b)", "names read");
    expect_near(table.at("v(b)", 1.5e-9), 4, 1e-12, "interpolated value");
    expect_near(table.at("v(a)", 0.25e-9), 0.25, 1e-12, "interpolated value");
    expect_throws([&] { table.column("v(c)"); }, "an unknown vector");
    expect_throws([&] { table.at("v(a)", 3e-9); }, "a time outside the table");
}

TEST_CASE(table_rejects_garbled_input) {
    expect_throws([] { read_table("build/tests/no_such_file.txt"); }, "a missing file");
    expect_throws([] { read_table(scratch("bad1.txt", " time v(a)\n 0 0\n 1e-9 x\n")); }, "a word among numbers");
    expect_throws([] { read_table(scratch("bad2.txt", " time v(a) v(b)\n 0 0 1\n 1e-9 1\n")); }, "a short row");
    expect_throws([] { read_table(scratch("bad3.txt", " v(a) v(b)\n 0 0 1\n")); }, "a table without time");
    expect_throws([] { read_table(scratch("bad4.txt", " time v(a)\n 1e-9 0\n 0 1\n")); }, "time running backwards");
    expect_throws([] { read_table(scratch("bad5.txt", "")); }, "an empty file");
}

TEST_CASE(bits_are_sampled_on_rising_clock_in_order) {
    // Outputs change on falling clock, so only rising samples read the words
    std::vector<int> words = {1, 0, 1, 1, 0, 0, 1, 0};
    std::string text = " time clk q0 q1\n";
    for (int step = 0; step <= 800; ++step) {
        double t = step * 10e-12;
        double phase = std::fmod(t, 2e-9);
        double clock = phase < 1e-9 ? 0.0 : 1.2;
        int word = static_cast<int>(std::floor(t / 2e-9));
        int q0 = words[(2 * word) % 8], q1 = words[(2 * word + 1) % 8];
        char row[128];
        std::snprintf(row, sizeof row, " %.6e %.3f %.3f %.3f\n", t, clock, q0 * 1.2, q1 * 1.2);
        text += row;
    }
    Table table = read_table(scratch("deser.txt", text));
    Recovered found = recover_bits(table, "clk", {"q0", "q1"}, 0.6, 0);
    expect(found.edges.size() == 4, "four rising edges in 8 ns");
    std::vector<int> wanted = {1, 0, 1, 1, 0, 0, 1, 0};
    expect(found.bits == wanted, "bits in time order");
    Recovered swapped = recover_bits(table, "clk", {"q1", "q0"}, 0.6, 0);
    expect(swapped.bits != wanted, "swapped outputs change the stream");
}

TEST_CASE(alignment_finds_offset_and_counts_errors) {
    auto sent = prbs7(400);
    std::vector<int> received(13, 1);
    for (int k = 30; k < 380; ++k) received.push_back(sent[k]);
    Comparison clean = align_and_compare(received, sent, 100, 32);
    expect(clean.offset == 30 - 13, "offset of the sent index over the received index");
    expect(clean.errors == 0 && clean.align_mismatches == 0, "no error in a clean stream");
    expect(clean.compared == 280, "bits compared after the preamble");

    received[13 + 150 - 30] ^= 1;
    received[13 + 300 - 30] ^= 1;
    Comparison dirty = align_and_compare(received, sent, 100, 32);
    expect(dirty.errors == 2 && dirty.offset == clean.offset, "two flipped bits after the preamble");
}

TEST_CASE(alignment_prefers_fewer_mismatches_in_both_orders) {
    // Streams too short for a whole-period alias: the true offset against wrong ones with more mismatches
    auto sent = prbs7(300);
    std::vector<int> late(sent.begin() + 5, sent.begin() + 155);
    late[95 - 5] ^= 1;
    Comparison first = align_and_compare(late, sent, 100, 32);
    expect(first.offset == 5 && first.align_mismatches == 1, "the true offset wins with one mismatch");
    std::vector<int> early(20, 0);
    early.insert(early.end(), sent.begin(), sent.begin() + 150);
    early[20 + 80] ^= 1;
    early[20 + 81] ^= 1;
    Comparison second = align_and_compare(early, sent, 100, 32);
    expect(second.offset == -20 && second.align_mismatches == 2, "the true offset wins with two mismatches");
}

TEST_CASE(alignment_rejects_bad_arguments) {
    auto sent = prbs7(100);
    expect_throws([&] { align_and_compare(sent, sent, 200, 32); }, "a preamble longer than the bits");
    expect_throws([&] { align_and_compare(sent, sent, 20, 32); }, "a window outside the preamble");
    expect_throws([&] { align_and_compare(std::vector<int>(4, 0), sent, 50, 32); }, "too few bits received");
}

TEST_CASE(eye_of_known_nrz) {
    // +/-100 mV, 100 ps edges, 50 mV offset: height 200 mV, open at 0 V over 450 ps
    auto sent = prbs7(160);
    Signal signal = sampled_nrz(sent, 500e-12, 1234e-12, 100e-12, 0.1, 0.05);
    EyeSpec spec;
    spec.start = 0;
    spec.max_lag = 5e-9;
    spec.first = 10;
    spec.last = 150;
    Eye eye = measure_eye(signal.time, signal.value, sent, spec);
    expect_near(eye.lag, 1234e-12, 1.5e-12, "latency");
    expect_near(eye.height, 0.2, 0.002, "eye height");
    expect_near(eye.width_ui, 0.9, 0.006, "eye width at zero");
    expect_near(eye.mean_one, 0.15, 0.002, "mean of the ones");
}

TEST_CASE(eye_of_inverted_signal_is_closed) {
    auto sent = prbs7(160);
    Signal signal = sampled_nrz(sent, 500e-12, 1000e-12, 100e-12, 0.1, 0);
    for (auto& value : signal.value) value = -value;
    EyeSpec spec;
    spec.max_lag = 5e-9;
    spec.first = 10;
    spec.last = 150;
    Eye eye = measure_eye(signal.time, signal.value, sent, spec);
    expect(eye.height < 0 || std::fabs(eye.lag - 1000e-12) > 100e-12, "an inverted lane is not read as open at its lag");
}

TEST_CASE(eye_takes_the_worst_bit_in_both_orders) {
    auto sent = prbs7(160);
    EyeSpec spec;
    spec.max_lag = 5e-9;
    spec.first = 10;
    spec.last = 150;
    int early = -1, late = -1;
    for (int j = spec.first; j < spec.last; ++j)
        if (sent[j] && sent[j - 1] && sent[j + 1]) {
            if (early < 0) early = j;
            late = j;
        }
    expect(early >= 0 && late > early, "two isolated runs of ones");
    for (int dip : {early, late}) {
        Signal signal = sampled_nrz(sent, 500e-12, 800e-12, 100e-12, 0.1, 0);
        for (size_t k = 0; k < signal.time.size(); ++k) {
            double centre = 800e-12 + (dip + 0.5) * 500e-12;
            if (std::fabs(signal.time[k] - centre) < 300e-12) signal.value[k] -= 0.03;
        }
        Eye eye = measure_eye(signal.time, signal.value, sent, spec);
        expect_near(eye.height, 0.17, 0.002, "the dipped one sets the height");
    }
}

TEST_CASE(eye_rejects_bad_arguments) {
    auto sent = prbs7(50);
    Signal signal = sampled_nrz(sent, 500e-12, 0, 100e-12, 0.1, 0);
    EyeSpec spec;
    spec.max_lag = 1e-9;
    spec.first = 10;
    spec.last = 80;
    expect_throws([&] { measure_eye(signal.time, signal.value, sent, spec); }, "bits past the ones sent");
    spec.last = 49;
    spec.max_lag = 5e-9;
    expect_throws([&] { measure_eye(signal.time, signal.value, sent, spec); }, "a window past the waveform");
}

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

int main() { return run_cases("lane_tools"); }
