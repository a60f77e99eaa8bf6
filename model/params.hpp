// Model parameter file
#pragma once

#include <array>
#include <istream>
#include <string>
#include <vector>

namespace lastrack {

enum Slicer { data_even = 0, data_odd = 1, error_even = 2, error_odd = 3 };

// Data slicers' clock offset code at which they sample with the error slicers, and every clock edge is measured
constexpr int offset_codes = 128;
constexpr int offset_zero_code = 64;

struct Params {
    std::string source;                 // measured or synthetic
    std::string corner;
    double vdd_v = 0;
    double ui_ps = 0;
    double pulse_dt_ps = 0;
    std::vector<double> pulse_mv;       // q(t) at t = i * pulse_dt_ps after the bit's select edge, slicers unclocked
    std::vector<double> baseline_mv;    // v(all zeros) at t = i ps after a de clock edge, modulo 1 ns
    std::vector<double> kick_mv;        // kick of a 0 to 1 decision at t = i ps after its pair's clock edge
    std::array<double, 4> clock_edge_ps{};  // de do ee eo at code 0, modulo 1 ns
    double decision_lag_ps = 0;
    std::vector<double> pi_phase_ps;    // 64 codes, unwrapped
    std::vector<double> threshold_mv;   // 32 trim codes
    std::vector<double> level_mv;       // 64 level codes
    double noise_mv_rms = 0;
    double bias_settle_ns = 0;
    std::vector<double> data_offset_ps; // data slicers' clock against the error slicers', 128 codes, 0 at code 64
};

// Read a parameter file. Throws on a missing, repeated, unknown or unparsable key or a wrong length.
Params read_params(const std::string& path);
Params parse_params(std::istream& input, const std::string& name);

}  // namespace lastrack
