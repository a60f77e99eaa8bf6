// Eye measurement

#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace lastrack {

namespace {

// Reject a signal, bit list or window the eye cannot be read from
void check_inputs(const std::vector<double>& time, const std::vector<double>& value, const std::vector<int>& sent,
                  const EyeSpec& spec) {
    if (time.size() < 2 || value.size() != time.size())
        throw std::runtime_error("the eye needs a signal with a value at each of two or more times");
    for (size_t k = 0; k < time.size(); ++k) {
        if (!std::isfinite(time[k]) || !std::isfinite(value[k]))
            throw std::runtime_error("the signal holds a value that is not a number");
        if (k > 0 && time[k] < time[k - 1]) throw std::runtime_error("the signal's time runs backwards");
    }
    if (!(spec.ui > 0) || !(spec.step > 0) || !(spec.max_lag > 0) || !std::isfinite(spec.ui) ||
        !std::isfinite(spec.step) || !std::isfinite(spec.max_lag) || !std::isfinite(spec.start))
        throw std::runtime_error("the eye needs a positive UI, step and lag range and a finite start");
    if (spec.step > spec.ui / 4) throw std::runtime_error("the eye's phase step is coarser than a quarter UI");
    if (spec.first < 0 || spec.last <= spec.first || static_cast<size_t>(spec.last) > sent.size())
        throw std::runtime_error("the eye's bits lie outside the bits sent");
    int ones = 0;
    for (int j = spec.first; j < spec.last; ++j) {
        if (sent[j] != 0 && sent[j] != 1) throw std::runtime_error("a sent bit is neither 0 nor 1");
        ones += sent[j];
    }
    if (ones == 0 || ones == spec.last - spec.first) throw std::runtime_error("the eye's bits hold only one value");
}

}  // namespace

double correlation_lag(const std::vector<double>& time, const std::vector<double>& value, const std::vector<int>& sent,
                       const EyeSpec& spec) {
    check_inputs(time, value, sent, spec);
    double lag = 0, best = -std::numeric_limits<double>::infinity();
    long count = static_cast<long>(std::ceil(spec.max_lag / spec.step));
    for (long k = 0; k < count; ++k) {
        double trial = k * spec.step, sum = 0;
        for (int j = spec.first; j < spec.last; ++j)
            for (int part = 0; part <= 10; ++part)
                sum += (sent[j] ? 1.0 : -1.0) * interpolate(time, value, spec.start + (j + part * 0.1) * spec.ui + trial);
        if (sum > best) {
            best = sum;
            lag = trial;
        }
    }
    return lag;
}

Eye measure_eye(const std::vector<double>& time, const std::vector<double>& value, const std::vector<int>& sent,
                const EyeSpec& spec) {
    Eye eye;
    eye.lag = correlation_lag(time, value, sent, spec);
    int steps = static_cast<int>(std::lround(spec.ui / spec.step));
    double base = spec.start + (spec.first + 0.5) * spec.ui + eye.lag;

    // Lowest one and highest zero at phase k steps from the bit centres
    auto extremes = [&](int k) {
        double ones = std::numeric_limits<double>::infinity(), zeros = -ones;
        for (int j = spec.first; j < spec.last; ++j) {
            double v = interpolate(time, value, base + (j - spec.first) * spec.ui + k * spec.step);
            if (sent[j]) ones = std::min(ones, v);
            else zeros = std::max(zeros, v);
        }
        return std::make_pair(ones, zeros);
    };

    // Scan the phase across two UI, the earliest phase of best height winning a tie
    std::vector<double> low_one, high_zero;
    int best = -steps;
    for (int k = -steps; k <= steps; ++k) {
        auto [ones, zeros] = extremes(k);
        low_one.push_back(ones);
        high_zero.push_back(zeros);
        if (ones - zeros > low_one[best + steps] - high_zero[best + steps]) best = k;
    }
    eye.height = low_one[best + steps] - high_zero[best + steps];
    eye.center = base + best * spec.step;

    // Opening at zero: positive while the ones lie above zero and the zeros below it
    auto opening = [&](int k) {
        if (k >= -steps && k <= steps) return std::min(low_one[k + steps], -high_zero[k + steps]);
        auto [ones, zeros] = extremes(k);
        return std::min(ones, -zeros);
    };

    // Walk out from the best phase to where the opening closes, interpolated between steps
    auto edge = [&](int direction) {
        int k = best;
        double inside = opening(k);
        for (int count = 0; count < steps; ++count) {
            double outside = opening(k + direction);
            if (outside <= 0) return k + direction * inside / (inside - outside);
            k += direction;
            inside = outside;
        }
        // Bits holding both values always close the eye within a UI
        throw std::logic_error("the eye stays open a whole UI from its best phase");
    };
    eye.left = eye.right = eye.center;
    if (opening(best) > 0) {
        eye.left = base + edge(-1) * spec.step;
        eye.right = base + edge(1) * spec.step;
    }
    eye.width_ui = (eye.right - eye.left) / spec.ui;

    // Average the ones at the best phase
    double sum = 0;
    int ones = 0;
    for (int j = spec.first; j < spec.last; ++j) {
        if (!sent[j]) continue;
        sum += interpolate(time, value, eye.center + (j - spec.first) * spec.ui);
        ++ones;
    }
    eye.mean_one = sum / ones;
    return eye;
}

EdgeEye measure_edge_eye(const std::vector<double>& time, const std::vector<double>& value,
                         const std::vector<double>& clock, double level, double sample_lag,
                         const std::vector<int>& sent, const EyeSpec& spec) {
    if (clock.size() != time.size()) throw std::runtime_error("the clock needs a value at each time of the signal");
    for (double v : clock)
        if (!std::isfinite(v)) throw std::runtime_error("the clock holds a value that is not a number");
    if (!std::isfinite(level) || !std::isfinite(sample_lag))
        throw std::runtime_error("the clock level and sample lag must be numbers");

    EdgeEye eye;
    eye.lag = correlation_lag(time, value, sent, spec);
    eye.low_one = std::numeric_limits<double>::infinity();
    eye.high_zero = -eye.low_one;
    double position = 0;

    // Sample at each clock edge and take the sent bit whose window holds the sample
    for (double edge : rising_crossings(time, clock, level)) {
        double instant = edge + sample_lag;
        double place = (instant - spec.start - eye.lag) / spec.ui;
        double bit = std::floor(place);
        if (bit < spec.first || bit >= spec.last) continue;
        double v = interpolate(time, value, instant);
        if (sent[static_cast<size_t>(bit)]) {
            eye.low_one = std::min(eye.low_one, v);
            ++eye.ones;
        } else {
            eye.high_zero = std::max(eye.high_zero, v);
            ++eye.zeros;
        }
        position += place - bit;
    }
    if (eye.ones == 0 || eye.zeros == 0)
        throw std::runtime_error("the clock's edges sample only ones or only zeros of the eye's bits");
    eye.height = eye.low_one - eye.high_zero;
    eye.position_ui = position / (eye.ones + eye.zeros);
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
