// Eye measurement
#pragma once

#include <vector>

#include "waveform.hpp"

namespace lastrack {

struct EyeSpec {
    double ui = 500e-12;     // unit interval
    double start = 0;        // time at which sent bit 0 leaves the transmitter
    double max_lag = 0;      // latency searched, from start
    int first = 0;           // first sent bit in the eye
    int last = 0;            // one past the last sent bit in the eye
    double step = 1e-12;     // phase resolution
};

struct Eye {
    double lag = 0;          // latency of the best correlation
    double height = 0;       // vertical opening at the best phase (negative when closed)
    double width_ui = 0;     // horizontal opening at zero
    double center = 0;       // time of the best phase of bit `first`
    double mean_one = 0;     // mean of the ones at the best phase
};

// Measure the eye of a differential signal against the bits sent.
Eye measure_eye(const std::vector<double>& time, const std::vector<double>& value, const std::vector<int>& sent,
                const EyeSpec& spec);

// Mean phase of the rising crossings in [from, to], taken modulo period.
double edge_phase(const std::vector<double>& time, const std::vector<double>& value, double level, double period,
                  double from, double to);

}  // namespace lastrack
