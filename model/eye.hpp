// Eye measurement
#pragma once

#include <vector>

#include "waveform.hpp"

namespace lastrack {

// Sent bit j occupies [start + j * ui + lag, start + (j + 1) * ui + lag) on the signal, where lag is the
// latency of the best correlation between the signal and the bits sent, searched over [0, max_lag).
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
    double width_ui = 0;     // horizontal opening at zero of the eye holding the best phase (0 when closed there)
    double center = 0;       // time of the best phase of bit `first`
    double left = 0;         // where that eye opens at zero, in bit `first` (center when closed)
    double right = 0;        // where it closes again
    double mean_one = 0;     // mean of the ones at the best phase
};

// Eye at the instants of a slicer's clock rather than at the best phase.
struct EdgeEye {
    double lag = 0;          // latency of the best correlation
    double height = 0;       // lowest one minus highest zero (negative when closed)
    double low_one = 0;      // lowest one
    double high_zero = 0;    // highest zero
    double position_ui = 0;  // mean sampling instant after the start of its bit
    int ones = 0;            // samples of ones
    int zeros = 0;           // samples of zeros
};

// Latency of the best correlation of a differential signal with the bits sent, each bit sampled
// across its whole window so that the peak is sharp.
double correlation_lag(const std::vector<double>& time, const std::vector<double>& value, const std::vector<int>& sent,
                       const EyeSpec& spec);

// Measure the eye of a differential signal against the bits sent. The height is the lowest one minus
// the highest zero at the best phase within +/-1 UI of the bit centres; the width runs from that phase
// outwards on both sides for as long as the ones stay above zero and the zeros below it.
Eye measure_eye(const std::vector<double>& time, const std::vector<double>& value, const std::vector<int>& sent,
                const EyeSpec& spec);

// Measure the eye at each rising crossing of `level` by the clock plus sample_lag. Each sample is
// taken as the sent bit whose window holds it; samples outside bits [first, last) are left out. The
// clock shares the signal's time axis.
EdgeEye measure_edge_eye(const std::vector<double>& time, const std::vector<double>& value,
                         const std::vector<double>& clock, double level, double sample_lag,
                         const std::vector<int>& sent, const EyeSpec& spec);

// Mean phase of the rising crossings in [from, to], taken modulo period.
double edge_phase(const std::vector<double>& time, const std::vector<double>& value, double level, double period,
                  double from, double to);

}  // namespace lastrack
