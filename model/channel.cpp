// Slicer-input waveform from the pulse response

#include "channel.hpp"

#include <algorithm>
#include <cmath>

namespace lastrack {

Channel::Channel(const Params& params, double launch_ps)
    : pulse_(params.pulse_mv), baseline_(params.baseline_mv), kick_(params.kick_mv), dt_(params.pulse_dt_ps),
      ui_(params.ui_ps), launch_ps_(launch_ps) {
    span_ps_ = dt_ * (pulse_.size() - 1);
    size_t peak = 0;
    for (size_t i = 1; i < pulse_.size(); ++i)
        if (pulse_[i] > pulse_[peak]) peak = i;
    peak_ps_ = peak * dt_;
    for (double value : baseline_) baseline_mean_ += value;
    baseline_mean_ /= baseline_.size();
}

void Channel::launch(double level) { levels_.push_back(static_cast<float>(level)); }

double Channel::pulse(double t) const {
    if (t <= 0 || t >= span_ps_) return 0;
    double position = t / dt_;
    size_t i = static_cast<size_t>(position);
    double fraction = position - i;
    return pulse_[i] + fraction * (pulse_[i + 1] - pulse_[i]);
}

double Channel::baseline(double since_edge) const {
    double phase = std::fmod(since_edge, 1000.0);
    if (phase < 0) phase += 1000.0;
    size_t i = static_cast<size_t>(phase);
    double fraction = phase - i;
    return baseline_[i] + fraction * (baseline_[(i + 1) % 1000] - baseline_[i]);
}

double Channel::kick(double since_edge) const {
    if (kick_.size() < 2) return 0;
    double last = static_cast<double>(kick_.size() - 1);
    if (since_edge < 0 || since_edge >= last) return 0;
    size_t i = static_cast<size_t>(since_edge);
    double fraction = since_edge - i;
    return kick_[i] + fraction * (kick_[i + 1] - kick_[i]);
}

double Channel::voltage(double t) const {
    double v = baseline_mean_;
    long newest = static_cast<long>(std::floor((t - launch_ps_) / ui_));
    long oldest = static_cast<long>(std::floor((t - launch_ps_ - span_ps_) / ui_));
    if (newest >= bits()) newest = bits() - 1;
    if (oldest < 0) oldest = 0;
    for (long j = oldest; j <= newest; ++j)
        if (levels_[j] != 0) v += levels_[j] * pulse(t - launch_time(j));
    return v;
}

// Add the ripple and the kicks of the decisions of 1; kicks holds their clock edges in rising order
double Channel::slicer_input(double t, double de_edge_ps, const std::vector<double>& kicks) const {
    double v = voltage(t) + baseline(t - de_edge_ps) - baseline_mean_;
    auto first = std::lower_bound(kicks.begin(), kicks.end(), t - static_cast<double>(kick_.size()));
    for (auto edge = first; edge != kicks.end() && *edge <= t; ++edge) v += kick(t - *edge);
    return v;
}

double Channel::slope(double t) const { return voltage(t + 0.5) - voltage(t - 0.5); }

long Channel::bit_at(double t) const { return std::lround((t - launch_ps_ - peak_ps_) / ui_); }

}  // namespace lastrack
