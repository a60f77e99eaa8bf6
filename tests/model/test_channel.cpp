// Slicer-input waveform tests

#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "channel.hpp"
#include "link.hpp"
#include "check.hpp"
#include "params.hpp"
#include "scenarios.hpp"
#include "square_params.hpp"

using namespace lastrack;

namespace {

std::string case_file = "tests/cases/model_synthetic.params";

Params square() {
    std::istringstream input(square_params());
    return parse_params(input, "square.params");
}

}  // namespace

TEST_CASE(one_bit_gives_the_pulse_on_the_baseline) {
    Channel channel(square(), 1000);
    for (int bit : {0, 1, 0, 0}) channel.launch(bit);
    expect_near(channel.voltage(1500 + 50), -150, 1e-9, "before the pulse arrives");
    expect_near(channel.voltage(1500 + 350), 150, 1e-9, "inside the bit");
    expect_near(channel.voltage(1500 + 650), -150, 1e-9, "after the bit");
}

TEST_CASE(bits_superpose_and_a_half_gives_half) {
    Channel channel(square(), 0);
    for (double level : {1.0, 1.0, 0.5, 0.0}) channel.launch(level);
    expect_near(channel.voltage(350), 150, 1e-9, "first one");
    expect_near(channel.voltage(850), 150, 1e-9, "second one");
    expect_near(channel.voltage(1350), 0, 1e-9, "a line at zero differential sits midway");
    expect_near(channel.voltage(590), 150, 1e-9, "two ones overlap without a dip");
}

TEST_CASE(slope_has_the_sign_of_the_edge) {
    Params params = square();
    for (int k = 0; k < 12000; ++k) params.pulse_mv[k] = k < 100 ? 0 : k < 400 ? (k - 100) : k < 600 ? 300 : 0;
    Channel channel(params, 0);
    channel.launch(1);
    expect_near(channel.slope(250), 1.0, 1e-9, "rising at 1 mV/ps");
    expect_near(channel.slope(500), 0.0, 1e-9, "flat top");
}

TEST_CASE(bit_at_takes_the_bit_of_the_main_cursor) {
    Params params = square();
    for (int k = 0; k < 12000; ++k) params.pulse_mv[k] = k == 350 ? 301 : (k >= 100 && k < 600 ? 300 : 0);
    Channel channel(params, 2000);
    expect_near(channel.peak_ps(), 350, 1e-9, "peak of the pulse");
    expect(channel.bit_at(2000 + 350) == 0, "bit 0 at its peak");
    expect(channel.bit_at(2000 + 3 * 500 + 300) == 3, "bit 3 near its peak");
    expect(channel.bit_at(2000 + 3 * 500 + 600) == 4, "past half a UI belongs to the next bit");
}

TEST_CASE(baseline_wraps_every_nanosecond) {
    Params params = square();
    for (int k = 0; k < 1000; ++k) params.baseline_mv[k] = k;
    Channel channel(params, 0);
    expect_near(channel.baseline(250), 250, 1e-9, "inside the first period");
    expect_near(channel.baseline(3250), 250, 1e-9, "three periods later");
    expect_near(channel.baseline(-750), 250, 1e-9, "before time zero");
}

TEST_CASE(ripple_rides_on_the_de_edge_and_decisions_see_the_mean) {
    // A 20 mV step of ripple over the first 100 ps after the de edge, mean -148 mV
    Params params = square();
    for (int k = 0; k < 1000; ++k) params.baseline_mv[k] = k < 100 ? -130 : -150;
    Channel channel(params, 0);
    channel.launch(0);
    expect_near(channel.voltage(1050), -148, 1e-9, "decisions see the mean");
    expect_near(channel.slicer_input(1050, 100, {}), -150, 1e-9, "before the edge at 100 ps");
    expect_near(channel.slicer_input(1150, 100, {}), -130, 1e-9, "50 ps after the edge at 100 ps");
    expect_near(channel.slicer_input(1150, 225, {}), -150, 1e-9, "the edge at 225 ps has not come");
    expect_near(channel.slicer_input(1275, 225, {}), -130, 1e-9, "50 ps after the edge at 225 ps");
}

TEST_CASE(kick_moves_with_the_code_and_decisions_do_not_see_it) {
    // A -50 mV kick from 30 to 80 ps after the clock edge of a decision of 1
    Params params = square();
    for (int k = 0; k < 500; ++k) params.kick_mv[k] = k >= 30 && k < 80 ? -50 : 0;
    Channel channel(params, 0);
    for (int bit : {1, 0, 0, 1, 1, 0, 0, 0}) channel.launch(bit);
    Codes codes;
    codes.trim = {16, 16, 16, 16};

    // At code 0 de decides bits 0, 2, 4 at 100, 1100, 2100 ps and do bits 1, 3 at 600, 1600 ps
    FixedClock early = fixed_clock(params, channel, codes, {0, 0, 0, 0}, 4000);
    expect(early.kicks == std::vector<double>({100, 1600, 2100}), "kicks at the edges that decided 1");
    expect_near(channel.slicer_input(150, early.de_edge_ps, early.kicks), 100, 1e-9, "bit 0 dips 50 ps after its edge");
    expect_near(channel.slicer_input(1150, early.de_edge_ps, early.kicks), -150, 1e-9, "no kick after a 0");
    expect_near(channel.slicer_input(1650, early.de_edge_ps, early.kicks), 100, 1e-9, "bit 3 dips on the do edge");

    // Eight codes later the edges and their kicks are 125 ps later, and the decisions are the same
    codes.pi_code = 8;
    FixedClock late = fixed_clock(params, channel, codes, {0, 0, 0, 0}, 4000);
    expect(late.kicks == std::vector<double>({225, 1725, 2225}), "kicks move with the code");
    expect_near(channel.slicer_input(150, late.de_edge_ps, late.kicks), 150, 1e-9, "no dip where code 0 put it");
    expect_near(channel.slicer_input(275, late.de_edge_ps, late.kicks), 100, 1e-9, "the dip 50 ps after the new edge");
    expect_near(channel.voltage(150), 150, 1e-9, "decisions see no kick");
    expect_near(channel.voltage(275), 150, 1e-9, "decisions see no kick at the new edge either");
}

TEST_CASE(eye_at_codes_takes_the_kick_at_the_sampling_instant) {
    // Sampling 20 ps after the edge: a kick from 10 to 40 ps takes 50 mV off the ones, one from 30 to 80 ps none
    Params params = square();
    Codes codes;
    codes.trim = {16, 16, 16, 16};
    for (int k = 0; k < 500; ++k) params.kick_mv[k] = k >= 10 && k < 40 ? -50 : 0;
    expect_near(eye_at_codes(params, codes, {0, 0, 0, 0}).height_mv, 250, 1e-6, "kick over the instant");
    for (int k = 0; k < 500; ++k) params.kick_mv[k] = k >= 30 && k < 80 ? -50 : 0;
    expect_near(eye_at_codes(params, codes, {0, 0, 0, 0}).height_mv, 300, 1e-6, "kick after the instant");
}

TEST_CASE(link_decisions_do_not_see_the_kick) {
    // Two links differ only in a kick of -400 mV at every decision of 1; the logic's codes must not differ
    Params params = read_params(case_file);
    Params kicked = params;
    for (double& value : kicked.kick_mv) value = -400;
    LinkOptions options;
    options.seed = 3;
    Link plain(params, options), with_kick(kicked, options);
    for (int word = 0; word < 3000; ++word) {
        plain.step();
        with_kick.step();
        Codes a = plain.codes(), b = with_kick.codes();
        if (a.pi_code != b.pi_code || a.trim != b.trim || a.level != b.level) {
            expect(false, "codes part at word " + std::to_string(word));
            return;
        }
    }
    expect(plain.codes().pi_code == with_kick.codes().pi_code, "same codes after 3000 words");
}

TEST_CASE(model_eye_of_the_square_pulse) {
    Params params = square();
    std::vector<int> sent;
    for (int k = 0; k < 160; ++k) sent.push_back((k * 37 / 7 + k / 3) % 2);
    Codes codes;
    codes.trim = {16, 16, 16, 16};
    ModelEye eye = model_eye(params, sent, 10, 137, codes);
    expect_near(eye.height_mv, 300, 1, "eye height is the full 300 mV swing");
    expect_near(eye.width_ui, 1.0, 0.01, "eye width is a whole UI");
    expect_near(eye.lag_ps, 100, 2, "latency of the pulse");
}

TEST_CASE(eye_at_codes_follows_the_code) {
    // Rise from 100 to 350 ps, fall until 1100 ps, so that each bit leaves a post-cursor on the next
    Params params = square();
    for (int k = 0; k < 12000; ++k)
        params.pulse_mv[k] = k < 100 || k > 1100 ? 0 : k < 350 ? 300 * (k - 100) / 250.0 : 300 * (1100 - k) / 750.0;
    Codes codes;
    codes.trim = {16, 16, 16, 16};

    // Put the even slicer at 100 + 20 + 15.625 c ps: 4.4 ps past the peak for c = 15
    codes.pi_code = 15;
    SlicerEye peak = eye_at_codes(params, codes, {0, 0, 0, 0});
    double cursor = 300 * (1100 - 354.375) / 750, post = 300 * (1100 - 854.375) / 750;
    expect_near(peak.height_mv, cursor - post, 0.1, "main cursor less the post-cursor");
    expect(peak.width_ui > 0.2, "open at the peak");

    // Past the bit's middle the sample belongs to the next bit, whose pulse has hardly begun
    codes.pi_code = 31;
    SlicerEye late = eye_at_codes(params, codes, {0, 0, 0, 0});
    expect(late.height_mv < -150 && late.width_ui == 0, "closed half a UI late");
}

int main(int argc, char** argv) {
    if (argc > 1) case_file = argv[1];
    return run_cases("model_channel");
}
