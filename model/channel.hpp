// Slicer-input waveform from the pulse response
#pragma once

#include <vector>

#include "params.hpp"

namespace lastrack {

// The decisions see d(t) = mean(baseline) + sum_j b_j q(t - t_j), with b_j in {0, 1/2, 1}, t_j = launch + j UI
// and q the pulse response with the slicers unclocked. A half is a line held at zero differential (sst_mid or
// park). The slicer inputs also carry what rides on the slicer clock: the baseline's ripple, referred to the de
// clock edge t_de, and the kick of each decision of 1 at its pair's clock edge t_k:
// v(t) = d(t) + baseline(t - t_de) - mean(baseline) + sum_k kick(t - t_k). Times in ps, voltages in mV.
class Channel {
public:
    Channel(const Params& params, double launch_ps);

    void launch(double level);
    long bits() const { return static_cast<long>(levels_.size()); }
    double level(long bit) const { return levels_[bit]; }
    double launch_time(long bit) const { return launch_ps_ + bit * ui_; }

    double pulse(double t) const;
    double baseline(double since_edge) const;
    double baseline_mean() const { return baseline_mean_; }
    double kick(double since_edge) const;
    double voltage(double t) const;
    double slicer_input(double t, double de_edge_ps, const std::vector<double>& kicks) const;
    double slope(double t) const;
    long bit_at(double t) const;
    double peak_ps() const { return peak_ps_; }
    double span_ps() const { return span_ps_; }

private:
    std::vector<double> pulse_, baseline_, kick_;
    std::vector<float> levels_;
    double dt_, ui_, launch_ps_, span_ps_, peak_ps_ = 0, baseline_mean_ = 0;
};

}  // namespace lastrack
