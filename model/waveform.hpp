// Waveform tables
#pragma once

#include <string>
#include <vector>

namespace lastrack {

// One ngspice wrdata table with a single time column and named vectors.
struct Table {
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    double at(const std::string& name, double t) const;
    double end() const { return time.back(); }
};

// Read a table written with wr_singlescale and wr_vecnames. Throws on any unreadable line.
Table read_table(const std::string& path);

// Linear interpolation of a sampled signal at time t.
double interpolate(const std::vector<double>& time, const std::vector<double>& value, double t);

// Times where a signal rises through a level, interpolated between samples.
std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& value, double level);

}  // namespace lastrack
