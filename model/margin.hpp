// Decision margins and error rates
#pragma once

#include <vector>

#include "eye.hpp"

namespace lastrack {

// Upper tail of the unit normal, Q(x) = P(Z > x); throws for a value that is not a number.
double q_function(double x);

// Mean of Q(margin / sigma) over decisions. A margin is signed (negative when the noiseless decision
// is wrong) and in the same unit as its sigma. Throws on unequal or empty lists or a sigma not above 0.
double mean_error_rate(const std::vector<double>& margins, const std::vector<double>& sigmas);

// One run of a tolerance grid: amplitudes in rising order, a step apart, and whether each point passed
struct GridRun {
    std::vector<double> amplitudes;
    std::vector<bool> passed;
};

// Largest amplitude below which every point of the grid passes. Each run counts up to its first failure
// only, because a pass above a failure says nothing of the amplitudes between: the figure is the lowest
// first failure less one step, or, where no run fails, the lowest of the runs' highest amplitudes. Throws on
// an empty grid or run, unequal lists, or amplitudes that do not rise by the step.
double grid_tolerance(const std::vector<GridRun>& runs, double step);

// Open span of a bathtub: the widest run of offsets whose error rate is at most the target. Offsets must
// rise; throws where no offset is open or on unequal, empty or unordered lists.
struct Opening {
    double early = 0;
    double late = 0;
    double centre() const { return (early + late) / 2; }
};
Opening bathtub_opening(const std::vector<double>& offsets, const std::vector<double>& rates, double target);

// Error rate per bit against the sampling phase, for a bathtub plot. For each offset, bit j of
// [spec.first, spec.last) is decided at center + (j - spec.first) * spec.ui + offset against threshold,
// and the result is the mean over those bits of Q(signed margin / noise_rms), margin = v - threshold for
// a one and threshold - v for a zero. center is the sampling instant of bit spec.first at zero offset
// (Eye::center of measure_eye). Voltage noise only: timing jitter is not folded in.
std::vector<double> bathtub(const std::vector<double>& time, const std::vector<double>& value, const std::vector<int>& sent,
                            const EyeSpec& spec, double center, const std::vector<double>& offsets, double threshold,
                            double noise_rms);

}  // namespace lastrack
