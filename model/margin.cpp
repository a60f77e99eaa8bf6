// Decision margins and error rates

#include "margin.hpp"

#include <cmath>
#include <stdexcept>

namespace lastrack {

double q_function(double x) {
    if (std::isnan(x)) throw std::runtime_error("Q of a value that is not a number");
    return 0.5 * std::erfc(x / std::sqrt(2.0));
}

double mean_error_rate(const std::vector<double>& margins, const std::vector<double>& sigmas) {
    if (margins.empty() || margins.size() != sigmas.size())
        throw std::runtime_error("the error rate needs one sigma for each of one or more margins");
    double sum = 0;
    for (size_t k = 0; k < margins.size(); ++k) {
        if (!(sigmas[k] > 0) || !std::isfinite(sigmas[k])) throw std::runtime_error("a sigma is not a positive number");
        if (std::isnan(margins[k])) throw std::runtime_error("a margin is not a number");
        sum += q_function(margins[k] / sigmas[k]);
    }
    return sum / margins.size();
}

double bisect_largest(const std::function<bool(double)>& passes, double low, double high, double tolerance) {
    if (!std::isfinite(low) || !std::isfinite(high) || !(low <= high))
        throw std::runtime_error("the bisection needs a finite range, low first");
    if (!(tolerance > 0)) throw std::runtime_error("the bisection needs a positive tolerance");
    if (!passes(low)) throw std::runtime_error("the bisection's lowest value already fails");
    if (passes(high)) return high;

    // Keep a passing value below and a failing one above
    while (high - low > tolerance) {
        double middle = low + (high - low) / 2;
        if (middle <= low || middle >= high) break;
        if (passes(middle)) low = middle;
        else high = middle;
    }
    return low;
}

std::vector<double> bathtub(const std::vector<double>& time, const std::vector<double>& value, const std::vector<int>& sent,
                            const EyeSpec& spec, double center, const std::vector<double>& offsets, double threshold,
                            double noise_rms) {
    if (time.size() < 2 || value.size() != time.size())
        throw std::runtime_error("the bathtub needs a signal with a value at each of two or more times");
    for (size_t k = 0; k < time.size(); ++k)
        if (!std::isfinite(time[k]) || !std::isfinite(value[k]))
            throw std::runtime_error("the signal holds a value that is not a number");
    if (!(spec.ui > 0) || !std::isfinite(spec.ui)) throw std::runtime_error("the bathtub needs a positive UI");
    if (spec.first < 0 || spec.last <= spec.first || static_cast<size_t>(spec.last) > sent.size())
        throw std::runtime_error("the bathtub's bits lie outside the bits sent");
    if (offsets.empty()) throw std::runtime_error("the bathtub needs one or more phase offsets");
    if (!std::isfinite(center) || !std::isfinite(threshold))
        throw std::runtime_error("the bathtub's centre and threshold must be numbers");
    if (!(noise_rms > 0) || !std::isfinite(noise_rms)) throw std::runtime_error("the bathtub needs a positive noise");
    for (int j = spec.first; j < spec.last; ++j)
        if (sent[j] != 0 && sent[j] != 1) throw std::runtime_error("a sent bit is neither 0 nor 1");

    // Average Q over the bits at each offset
    std::vector<double> rates;
    std::vector<double> margins, sigmas(spec.last - spec.first, noise_rms);
    for (double offset : offsets) {
        if (!std::isfinite(offset)) throw std::runtime_error("a phase offset is not a number");
        margins.clear();
        for (int j = spec.first; j < spec.last; ++j) {
            double v = interpolate(time, value, center + (j - spec.first) * spec.ui + offset);
            margins.push_back(sent[j] ? v - threshold : threshold - v);
        }
        rates.push_back(mean_error_rate(margins, sigmas));
    }
    return rates;
}

}  // namespace lastrack
