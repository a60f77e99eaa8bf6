// Model runs: training, jitter tolerance, wake, eye
#pragma once

#include <array>
#include <cstdio>
#include <string>
#include <vector>

#include "link.hpp"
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

struct RateResult {
    bool locked = false;
    double error_rate = 1;
    long decisions = 0;
    long wrong = 0;
};

// Bring the link up with the given sinusoidal amplitude and estimate the error rate over the measured words
RateResult error_rate_at(const Params& params, const Conditions& conditions, double sj_uipp);

struct JtolResult {
    double jtol_uipp = 0;
    std::vector<std::pair<double, RateResult>> steps;
};
JtolResult jitter_tolerance(const Params& params, const Conditions& conditions, double upper_uipp, double tolerance);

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

// Error rate against the data slicers' sampling phase at the codes found, voltage noise only
struct Bathtub {
    std::vector<double> offset_ps;
    std::vector<double> error_rate;
};
Bathtub bathtub_at_codes(const Params& params, const Codes& codes, const std::array<double, 4>& offset_mv);

}  // namespace lastrack
