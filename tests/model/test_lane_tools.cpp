// Lane tool tests

#include <cstdio>
#include <fstream>
#include <string>

#include "../../model/bits.hpp"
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

int main() { return run_cases("lane_tools"); }
