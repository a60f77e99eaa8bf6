// Slicer-input waveform from the pulse response
#pragma once

#include <vector>

#include "params.hpp"

namespace lastrack {

// v(t) = baseline(t mod 1 ns) + sum_j b_j q(t - t_j), with b_j in {0, 1/2, 1} and t_j = launch + j UI.
// A half is a line held at zero differential (sst_mid or park). Times in ps, voltages in mV.
class Channel {
public:
    Channel(const Params& params, double launch_ps);

    void launch(double level);
    long bits() const { return static_cast<long>(levels_.size()); }
    double level(long bit) const { return levels_[bit]; }
    double launch_time(long bit) const { return launch_ps_ + bit * ui_; }

    double pulse(double t) const;
    double baseline(double t) const;
    double voltage(double t) const;
    double slope(double t) const;
    long bit_at(double t) const;
    double peak_ps() const { return peak_ps_; }
    double span_ps() const { return span_ps_; }

private:
    std::vector<double> pulse_, baseline_;
    std::vector<float> levels_;
    double dt_, ui_, launch_ps_, span_ps_, peak_ps_ = 0;
};

}  // namespace lastrack
