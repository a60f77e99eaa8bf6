// Model runs: training, jitter tolerance, wake, eye
#pragma once

#include <array>
#include <limits>
#include <cstdio>
#include <string>
#include <vector>

#include "link.hpp"
#include "margin.hpp"
#include "params.hpp"

namespace lastrack {

// Conditions of the model's figures
struct Conditions {
    unsigned seed = 1;
    double sj_uipp = 0.3;
    double rj_ui_rms = 0.01;
    bool drift = true;
    double offset_sigma_mv = 8;
    long bring_up_limit_words = 40000;
    long measure_words = 12500;           // 100 us, 200,000 bits
    double target_error_rate = 1e-12;

    // Tolerance grids: seeds, phases of the sinusoid, amplitudes from first in steps up to top
    std::vector<unsigned> grid_seeds{1, 2, 3, 4};
    int grid_phases = 4;
    double grid_first_uipp = 0.01;
    double grid_step_uipp = 0.01;
    double grid_top_uipp = 0.55;
    long grid_settle_words = 32;
    long grid_measure_words = 625;        // 5 us, 10 periods of the sinusoid
    double bring_up_first_uipp = 0.25;
    double bring_up_top_uipp = 0.5;
    int loop_gains = -1;                  // LOOP_GAINS for every link, or -1 for its reset value
    std::array<int, 2> data_offset_override{-1, -1};   // de and do offsets held for every link, or -1 for CENTRE
    std::array<int, 4> trim_override{-1, -1, -1, -1};
};

// Conditions of the transistor lane, which has no mismatch, no sinusoidal jitter and no drift, so that the
// codes trained here are those that the lane runs at
Conditions lane_conditions(const Conditions& conditions);

LinkOptions link_options(const Conditions& conditions);

// Step the link until tx_ready rises; returns the word clocks taken. Throws past the limit.
long bring_up(Link& link, long limit_words, std::FILE* trace = nullptr);

// Codes at tx_ready; pi_code is the code nearest the phase that the loop held over its last 256 words,
// referred to zero sinusoidal jitter and drift, and code_at_ready the code itself
struct TrainResult {
    bool ready = false;
    long ready_words = 0;
    Codes codes;
    int code_at_ready = 0;
    double held_phase_ps = 0;
    double eye_height_mv = 0;
    double eye_width_ui = 0;
    bool eye_open = false;
    std::array<Opening, 2> openings;      // de and do eyes at the target rate, from each one's sampling instant
};

// The data slicers' clock at fixed codes without jitter: the de edge and the edges whose data decision,
// taken on the kick-free waveform, was 1 (in rising order)
struct FixedClock {
    double de_edge_ps = 0;
    std::vector<double> kicks;
};
FixedClock fixed_clock(const Params& params, const Channel& channel, const Codes& codes,
                       const std::array<double, 4>& offset_mv, double end_ps);

// Eye at the slicers' own sampling instants for the codes found, against each data slicer's threshold, on the
// waveform at the slicer inputs (ripple and kicks included)
struct SlicerEye {
    double height_mv = 0;
    double width_ui = 0;
};
SlicerEye eye_at_codes(const Params& params, const Codes& codes, const std::array<double, 4>& offset_mv);

TrainResult train(const Params& params, const Conditions& conditions, std::FILE* trace = nullptr);

// Interpolator code nearest the circular mean of clock phases sampled once a word (Link::clock_phase_ps less the
// de clock edge), which takes out the sinusoidal jitter and drift that the phases carry; the mean in mean_ps
int code_at_mean_phase(const Params& params, const std::vector<double>& phases, double* mean_ps = nullptr);

struct RateResult {
    bool locked = false;
    double error_rate = 1;
    long decisions = 0;
    long wrong = 0;
};

// Error-rate estimate over the next words of a link at READY, with user words sent
RateResult measure_rate(Link& link, long words, unsigned seed);

// Jitter tolerance on the locked link: each seed and phase of the sinusoid brings the link up at the grid's
// first amplitude, then steps the amplitude on the locked link and estimates the error rate at each point.
// A run stops at its first failure and at the lowest failure found so far, which bounds the figure.
struct JtolResult {
    double jtol_uipp = 0;
    std::vector<GridRun> runs;
};
JtolResult jitter_tolerance(const Params& params, const Conditions& conditions);

// Bring-up tolerance: the largest amplitude of the grid from bring_up_first_uipp below which every seed reaches
// READY, each amplitude a new bring-up
JtolResult bring_up_tolerance(const Params& params, const Conditions& conditions);

// Phase of the sampling clock against the data on the locked link, its mean taken out
struct Tracking {
    double rms_ps = 0;
    double peak_to_peak_ps = 0;
};
Tracking tracking_error(const Params& params, const Conditions& conditions, double sj_uipp, long words);

// A part trained under one set of parameters, then brought up under another with its trims and data offset
// held: the data slicers' distance from their eye centres and the error-rate estimate there
struct CarryResult {
    TrainResult trained;
    bool ready = false;
    int pi_code = 0;
    bool eye_open = false;
    std::array<Opening, 2> openings;
    RateResult rate;
};
CarryResult carry(const Params& trained_on, const Params& run_on, const Conditions& conditions);

// Data offset curve of a second interpolator for the data slicers, one interpolator code an offset code and
// offset code 64 at the loop's code
std::vector<double> second_interpolator_offsets(const Params& params, int loop_code);

struct WakeCase {
    int slip = 0;
    double sj_phase_ns = 0;
    long words = -1;                      // -1 when no error-free word came
};
struct WakeResult {
    long worst_words = -1;
    std::vector<WakeCase> cases;
};
WakeResult wake(const Params& params, const Conditions& conditions, int instants, double idle_us);

// Eye of the model over sent bits [first, last), bit 0 launched at time zero, on the waveform at the slicer
// inputs with the ripple and kicks of the clock at the given codes
struct ModelEye {
    double height_mv = 0;
    double width_ui = 0;
    double lag_ps = 0;
};
ModelEye model_eye(const Params& params, const std::vector<int>& sent, int first, int last, const Codes& codes);

// Error rate against a data slicer's sampling phase at the codes found, voltage noise only; loop_phase_ps, where
// given, is the loop's mean phase (as Link::clock_phase_ps less the de clock edge) in place of the code's own
struct Bathtub {
    std::vector<double> offset_ps;
    std::vector<double> error_rate;
};
Bathtub bathtub_at_codes(const Params& params, const Codes& codes, const std::array<double, 4>& offset_mv,
                         double step_ps = 5, int slicer = data_even,
                         double loop_phase_ps = std::numeric_limits<double>::quiet_NaN());

}  // namespace lastrack
