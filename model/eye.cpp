// Eye measurement

#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace lastrack {

Eye measure_eye(const std::vector<double>& time, const std::vector<double>& value, const std::vector<int>& sent,
                const EyeSpec& spec) {
    if (spec.first < 0 || spec.last <= spec.first || static_cast<size_t>(spec.last) > sent.size())
        throw std::runtime_error("the eye's bits lie outside the bits sent");
    if (spec.ui <= 0 || spec.step <= 0 || spec.max_lag <= 0) throw std::runtime_error("the eye needs a positive UI, step and lag range");

    // Find the latency by correlation with the bits sent, sampled across the whole bit so that the peak is sharp
    Eye eye;
    double best = -std::numeric_limits<double>::infinity();
    for (double lag = 0; lag < spec.max_lag; lag += spec.step) {
        double sum = 0;
        for (int j = spec.first; j < spec.last; ++j)
            for (int part = 0; part <= 10; ++part)
                sum += (sent[j] ? 1.0 : -1.0) * interpolate(time, value, spec.start + (j + part * 0.1) * spec.ui + lag);
        if (sum > best) {
            best = sum;
            eye.lag = lag;
        }
    }

    // Scan the phase across two UI around each bit's centre
    int steps = static_cast<int>(std::lround(spec.ui / spec.step));
    std::vector<double> low_one, high_zero;
    for (int k = -steps; k <= steps; ++k) {
        double ones = std::numeric_limits<double>::infinity(), zeros = -ones;
        for (int j = spec.first; j < spec.last; ++j) {
            double v = interpolate(time, value, spec.start + (j + 0.5) * spec.ui + eye.lag + k * spec.step);
            if (sent[j]) ones = std::min(ones, v);
            else zeros = std::max(zeros, v);
        }
        if (!std::isfinite(ones) || !std::isfinite(zeros)) throw std::runtime_error("the eye's bits hold only one value");
        low_one.push_back(ones);
        high_zero.push_back(zeros);
    }

    // Take the height at the best phase and the widest run open at zero
    size_t best_phase = 0;
    int run = 0, widest = 0;
    for (size_t k = 0; k < low_one.size(); ++k) {
        if (low_one[k] - high_zero[k] > low_one[best_phase] - high_zero[best_phase]) best_phase = k;
        run = (low_one[k] > 0 && high_zero[k] < 0) ? run + 1 : 0;
        widest = std::max(widest, run);
    }
    eye.height = low_one[best_phase] - high_zero[best_phase];
    double sum = 0;
    int ones = 0;
    for (int j = spec.first; j < spec.last; ++j) {
        if (!sent[j]) continue;
        sum += interpolate(time, value, spec.start + (j + 0.5) * spec.ui + eye.lag + (static_cast<int>(best_phase) - steps) * spec.step);
        ++ones;
    }
    eye.mean_one = sum / ones;
    eye.width_ui = widest > 0 ? (widest - 1) * spec.step / spec.ui : 0;
    eye.center = spec.start + (spec.first + 0.5) * spec.ui + eye.lag + (static_cast<int>(best_phase) - steps) * spec.step;
    return eye;
}

double edge_phase(const std::vector<double>& time, const std::vector<double>& value, double level, double period,
                  double from, double to) {
    double sine = 0, cosine = 0;
    int count = 0;
    for (double edge : rising_crossings(time, value, level)) {
        if (edge < from || edge > to) continue;
        double angle = 2 * M_PI * std::fmod(edge, period) / period;
        sine += std::sin(angle);
        cosine += std::cos(angle);
        ++count;
    }
    if (count == 0) throw std::runtime_error("no rising edge in the window");
    double angle = std::atan2(sine, cosine);
    if (angle < 0) angle += 2 * M_PI;
    return angle / (2 * M_PI) * period;
}

}  // namespace lastrack
