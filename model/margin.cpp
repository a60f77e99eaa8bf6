// Decision margins and error rates

#include "margin.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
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

double grid_tolerance(const std::vector<GridRun>& runs, double step) {
    if (runs.empty()) throw std::runtime_error("the grid has no run");
    if (!(step > 0) || !std::isfinite(step)) throw std::runtime_error("the grid needs a positive step");
    double figure = std::numeric_limits<double>::infinity();
    for (const auto& run : runs) {
        if (run.amplitudes.empty() || run.amplitudes.size() != run.passed.size())
            throw std::runtime_error("a grid run needs one pass or fail for each of one or more amplitudes");
        for (size_t k = 0; k < run.amplitudes.size(); ++k) {
            if (!std::isfinite(run.amplitudes[k])) throw std::runtime_error("a grid amplitude is not a number");
            if (k > 0 && std::fabs(run.amplitudes[k] - run.amplitudes[k - 1] - step) > 1e-9 * step)
                throw std::runtime_error("a grid run's amplitudes do not rise by the step");
        }

        // Stop at the run's first failure
        double reach = run.amplitudes.back();
        for (size_t k = 0; k < run.amplitudes.size(); ++k)
            if (!run.passed[k]) {
                reach = run.amplitudes[k] - step;
                break;
            }
        figure = std::min(figure, reach);
    }
    return std::max(figure, 0.0);
}

Opening bathtub_opening(const std::vector<double>& offsets, const std::vector<double>& rates, double target) {
    if (offsets.empty() || offsets.size() != rates.size())
        throw std::runtime_error("the opening needs one error rate for each of one or more offsets");
    for (size_t k = 0; k < offsets.size(); ++k) {
        if (!std::isfinite(offsets[k]) || std::isnan(rates[k])) throw std::runtime_error("a bathtub value is not a number");
        if (k > 0 && !(offsets[k] > offsets[k - 1])) throw std::runtime_error("the bathtub's offsets do not rise");
    }

    // Keep the widest run of open offsets
    Opening best;
    bool found = false;
    for (size_t k = 0; k < offsets.size();) {
        if (rates[k] > target) {
            ++k;
            continue;
        }
        size_t last = k;
        while (last + 1 < offsets.size() && rates[last + 1] <= target) ++last;
        if (!found || offsets[last] - offsets[k] > best.late - best.early) best = {offsets[k], offsets[last]};
        found = true;
        k = last + 1;
    }
    if (!found) throw std::runtime_error("the bathtub is open at no offset");
    return best;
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
