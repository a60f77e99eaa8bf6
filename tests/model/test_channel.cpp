// Slicer-input waveform tests

#include <cmath>
#include <sstream>

#include "channel.hpp"
#include "check.hpp"
#include "params.hpp"
#include "scenarios.hpp"
#include "square_params.hpp"

using namespace lastrack;

namespace {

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

TEST_CASE(model_eye_of_the_square_pulse) {
    Params params = square();
    std::vector<int> sent;
    for (int k = 0; k < 160; ++k) sent.push_back((k * 37 / 7 + k / 3) % 2);
    ModelEye eye = model_eye(params, sent, 10, 137);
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

int main() { return run_cases("model_channel"); }
