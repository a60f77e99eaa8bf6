// Parameter file tests

#include <algorithm>
#include <sstream>
#include <string>

#include "check.hpp"
#include "params.hpp"
#include "square_params.hpp"

using namespace lastrack;

namespace {

std::string case_file = "tests/cases/model_synthetic.params";

std::string samples(int count, const std::string& value) {
    std::string text;
    for (int k = 0; k < count; ++k) text += " " + value;
    return text;
}

Params parse(const std::string& text) {
    std::istringstream input(text);
    return parse_params(input, "test.params");
}

}  // namespace

TEST_CASE(square_file_reads_every_key) {
    Params params = parse(square_params());
    expect(params.source == "synthetic" && params.corner == "test", "source and corner");
    expect(params.pulse_mv.size() == 12000 && params.baseline_mv.size() == 1000, "pulse and baseline lengths");
    expect(params.kick_mv.size() == 500, "kick length");
    expect_near(params.pulse_mv[100], 300, 1e-9, "pulse inside the bit");
    expect_near(params.pulse_mv[600], 0, 1e-9, "pulse after the bit");
    expect_near(params.pi_phase_ps[63], 984.375, 1e-9, "last interpolator phase");
    expect_near(params.clock_edge_ps[data_odd], 600, 1e-9, "do clock edge is the second value");
    expect_near(params.clock_edge_ps[error_even], 110, 1e-9, "ee clock edge is the third value");
    expect_near(params.threshold_mv[16], 0, 1e-9, "trim code 16 threshold");
    expect_near(params.bias_settle_ns, 60, 1e-9, "bias settling");
    expect_near(params.data_offset_ps[64], 0, 1e-9, "no data clock offset at code 64");
    expect_near(params.data_offset_ps[0], -320, 1e-9, "data clock offset at code 0");
    expect_near(params.data_offset_ps[127], 315, 1e-9, "data clock offset at code 127");
}

TEST_CASE(synthetic_case_reads) {
    Params params = read_params(case_file);
    expect(params.source == "synthetic", "the case file says it is synthetic");
    expect_near(params.pi_phase_ps[1], 15.625, 1e-6, "15.625 ps a code");
    expect_near(params.level_mv[1] - params.level_mv[0], 8, 1e-6, "8 mV a level code");
    double peak = 0;
    for (double value : params.pulse_mv) peak = std::max(peak, value);
    expect_near(peak, 300, 1, "main cursor");
    double deepest = 0;
    for (double value : params.kick_mv) deepest = std::min(deepest, value);
    expect(params.kick_mv.size() == 500 && deepest < -10, "a kick of 500 samples with its dip");
}

TEST_CASE(missing_key_fails) {
    expect_throws([] { parse(square_params({{"noise_mv_rms", ""}})); }, "a file without noise_mv_rms");
    expect_throws([] { parse(square_params({{"pulse_mv", ""}})); }, "a file without pulse_mv");
    expect_throws([] { parse(square_params({{"kick_mv", ""}})); }, "a file without kick_mv");
    expect_throws([] { parse(square_params({{"baseline_mv", ""}})); }, "a file without baseline_mv");
    expect_throws([] { parse(square_params({{"data_offset_ps", ""}})); }, "a file without data_offset_ps");
}

TEST_CASE(repeated_key_fails) {
    expect_throws([] { parse(square_params() + "vdd_v 1.2\n"); }, "a second vdd_v");
    expect_throws([] { parse(square_params() + "kick_mv" + samples(500, "0") + "\n"); }, "a second kick_mv");
}

TEST_CASE(unknown_key_fails) {
    expect_throws([] { parse(square_params() + "jitter_ui 0.1\n"); }, "an unknown key");
    expect_throws([] { parse(square_params() + "kickback_mv 1\n"); }, "a key near a known one");
}

TEST_CASE(unparsable_value_fails) {
    expect_throws([] { parse(square_params({{"vdd_v", "1.2V"}})); }, "a unit glued to a number");
    expect_throws([] { parse(square_params({{"decision_lag_ps", "nan"}})); }, "a value that is not a number");
    expect_throws([] { parse(square_params({{"kick_mv", samples(499, "0") + " -3mV"}})); }, "a kick sample with a unit");
    expect_throws([] { parse(square_params({{"source", "guessed"}})); }, "a source neither measured nor synthetic");
}

TEST_CASE(wrong_length_fails) {
    expect_throws([] { parse(square_params({{"clock_edge_ps", "100 600 110"}})); }, "three clock edges");
    expect_throws([] { parse(square_params({{"threshold_mv", "1 2 3"}})); }, "three trim thresholds");
    std::ostringstream short_pulse;
    for (int k = 0; k < 11999; ++k) short_pulse << "0 ";
    expect_throws([&] { parse(square_params({{"pulse_mv", short_pulse.str()}})); }, "a pulse under 12000 ps");
    std::ostringstream long_phase;
    for (int k = 0; k < 65; ++k) long_phase << k * 15.0 << " ";
    expect_throws([&] { parse(square_params({{"pi_phase_ps", long_phase.str()}})); }, "65 interpolator phases");
    for (int count : {499, 501})
        expect_throws([&] { parse(square_params({{"kick_mv", samples(count, "-1")}})); }, std::to_string(count) + " kick samples");
    expect_throws([] { parse(square_params({{"baseline_mv", samples(999, "-150")}})); }, "999 baseline samples");
    std::ostringstream short_offset;
    for (int k = 0; k < 127; ++k) short_offset << (k - 64) * 5.0 << " ";
    expect_throws([&] { parse(square_params({{"data_offset_ps", short_offset.str()}})); }, "127 data clock offsets");
}

TEST_CASE(out_of_range_values_fail) {
    expect_throws([] { parse(square_params({{"ui_ps", "400"}})); }, "a UI other than 500 ps");
    expect_throws([] { parse(square_params({{"clock_edge_ps", "100 1000 110 590"}})); }, "a clock edge of 1000 ps");
    expect_throws([] { parse(square_params({{"noise_mv_rms", "-1"}})); }, "negative noise");

    // The data clock offset is zero at code 64 and rises with every code
    auto offsets = [](int code, double value) {
        std::ostringstream text;
        for (int k = 0; k < 128; ++k) text << (k == code ? value : (k - 64) * 5.0) << " ";
        return text.str();
    };
    expect_throws([&] { parse(square_params({{"data_offset_ps", offsets(64, 1)}})); }, "an offset of 1 ps at code 64");
    expect_throws([&] { parse(square_params({{"data_offset_ps", offsets(80, 85)}})); }, "an offset that falls at code 81");
    expect_throws([&] { parse(square_params({{"data_offset_ps", offsets(10, -265)}})); }, "an offset that stays at code 11");
    expect(parse(square_params({{"data_offset_ps", offsets(10, -268)}})).data_offset_ps[10] == -268,
           "an unequal step that still rises");
}

TEST_CASE(missing_file_fails) {
    expect_throws([] { read_params("tests/cases/no_such.params"); }, "a missing file");
}

int main(int argc, char** argv) {
    if (argc > 1) case_file = argv[1];
    return run_cases("model_params");
}
