// Decision margins and error rates
#pragma once

#include <functional>
#include <vector>

#include "eye.hpp"

namespace lastrack {

// Upper tail of the unit normal, Q(x) = P(Z > x); throws for a value that is not a number.
double q_function(double x);

// Mean of Q(margin / sigma) over decisions. A margin is signed (negative when the noiseless decision
// is wrong) and in the same unit as its sigma. Throws on unequal or empty lists or a sigma not above 0.
double mean_error_rate(const std::vector<double>& margins, const std::vector<double>& sigmas);

// Largest value in [low, high], within tolerance, at which passes holds, for a test that holds below
// some value and fails above it. Returns high when passes(high) holds; throws when passes(low) fails.
double bisect_largest(const std::function<bool(double)>& passes, double low, double high, double tolerance);

// Error rate per bit against the sampling phase, for a bathtub plot. For each offset, bit j of
// [spec.first, spec.last) is decided at center + (j - spec.first) * spec.ui + offset against threshold,
// and the result is the mean over those bits of Q(signed margin / noise_rms), margin = v - threshold for
// a one and threshold - v for a zero. center is the sampling instant of bit spec.first at zero offset
// (Eye::center of measure_eye). Voltage noise only: timing jitter is not folded in.
std::vector<double> bathtub(const std::vector<double>& time, const std::vector<double>& value, const std::vector<int>& sent,
                            const EyeSpec& spec, double center, const std::vector<double>& offsets, double threshold,
                            double noise_rms);

}  // namespace lastrack
