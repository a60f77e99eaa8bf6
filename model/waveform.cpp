// Waveform tables

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace lastrack {

const std::vector<double>& Table::column(const std::string& name) const {
    for (size_t k = 0; k < names.size(); ++k)
        if (names[k] == name) return columns[k];
    throw std::runtime_error("waveform table has no vector " + name);
}

double Table::at(const std::string& name, double t) const { return interpolate(time, column(name), t); }

Table read_table(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open waveform table " + path);

    // Read the header of vector names
    Table table;
    std::string line;
    if (!std::getline(file, line)) throw std::runtime_error(path + ": empty waveform table");
    std::istringstream header(line);
    std::string word;
    header >> word;
    if (word != "time") throw std::runtime_error(path + ": first column is not time");
    while (header >> word) table.names.push_back(word);
    if (table.names.empty()) throw std::runtime_error(path + ": no vectors after time");
    table.columns.resize(table.names.size());

    // Read the rows, each with a value for every vector
    size_t row = 1;
    while (std::getline(file, line)) {
        ++row;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        std::vector<double> values;
        std::string field;
        while (fields >> field) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(row) + ": unreadable value '" + field + "'");
            values.push_back(value);
        }
        if (values.size() != table.names.size() + 1)
            throw std::runtime_error(path + ":" + std::to_string(row) + ": expected " + std::to_string(table.names.size() + 1) +
                                     " values, found " + std::to_string(values.size()));
        if (!table.time.empty() && values[0] < table.time.back())
            throw std::runtime_error(path + ":" + std::to_string(row) + ": time runs backwards");
        table.time.push_back(values[0]);
        for (size_t k = 0; k < table.names.size(); ++k) table.columns[k].push_back(values[k + 1]);
    }
    if (table.time.size() < 2) throw std::runtime_error(path + ": fewer than two rows");
    return table;
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double t) {
    if (t < time.front() || t > time.back()) {
        char text[96];
        std::snprintf(text, sizeof text, "time %.6g s lies outside the waveform (%.6g to %.6g s)", t, time.front(), time.back());
        throw std::runtime_error(text);
    }
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end()) return value.back();
    size_t k = upper - time.begin();
    if (k == 0) return value.front();
    double span = time[k] - time[k - 1];
    if (span <= 0) return value[k];
    double share = (t - time[k - 1]) / span;
    return value[k - 1] + share * (value[k] - value[k - 1]);
}

std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& value, double level) {
    std::vector<double> found;
    for (size_t k = 1; k < time.size(); ++k) {
        if (value[k - 1] < level && value[k] >= level) {
            double share = (level - value[k - 1]) / (value[k] - value[k - 1]);
            found.push_back(time[k - 1] + share * (time[k] - time[k - 1]));
        }
    }
    return found;
}

}  // namespace lastrack
