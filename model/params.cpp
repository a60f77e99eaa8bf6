// Model parameter file

#include "params.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace lastrack {

namespace {

constexpr int pulse_minimum = 12000;
constexpr int kick_samples = 500;

struct Entry {
    std::vector<std::string> words;
    int line = 0;
};

double number(const std::string& word, const std::string& where) {
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(where + ": unreadable number '" + word + "'");
    return value;
}

}  // namespace

Params parse_params(std::istream& input, const std::string& name) {
    static const std::map<std::string, int> lengths = {
        {"source", 1},       {"corner", 1},          {"vdd_v", 1},           {"ui_ps", 1},
        {"pulse_dt_ps", 1},  {"pulse_mv", -1},       {"baseline_mv", 1000},  {"kick_mv", kick_samples},
        {"clock_edge_ps", 4},
        {"decision_lag_ps", 1}, {"pi_phase_ps", 64}, {"threshold_mv", 32},   {"level_mv", 64},
        {"noise_mv_rms", 1}, {"bias_settle_ns", 1}, {"data_offset_ps", offset_codes}};

    // Collect one entry per key
    std::map<std::string, Entry> entries;
    std::string line;
    int row = 0;
    while (std::getline(input, line)) {
        ++row;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream fields(line);
        std::string key;
        if (!(fields >> key)) continue;
        std::string where = name + ":" + std::to_string(row);
        if (!lengths.count(key)) throw std::runtime_error(where + ": unknown key " + key);
        if (entries.count(key)) throw std::runtime_error(where + ": repeated key " + key);
        Entry entry;
        entry.line = row;
        std::string word;
        while (fields >> word) entry.words.push_back(word);
        int wanted = lengths.at(key);
        if (wanted > 0 && static_cast<int>(entry.words.size()) != wanted)
            throw std::runtime_error(where + ": " + key + " has " + std::to_string(entry.words.size()) + " values, not " +
                                     std::to_string(wanted));
        if (entry.words.empty()) throw std::runtime_error(where + ": " + key + " has no value");
        entries[key] = entry;
    }
    for (const auto& [key, length] : lengths)
        if (!entries.count(key)) throw std::runtime_error(name + ": missing key " + key);

    // Convert the values
    auto where = [&](const std::string& key) { return name + ":" + std::to_string(entries[key].line); };
    auto scalar = [&](const std::string& key) { return number(entries[key].words[0], where(key)); };
    auto array = [&](const std::string& key) {
        std::vector<double> values;
        for (const auto& word : entries[key].words) values.push_back(number(word, where(key)));
        return values;
    };
    Params params;
    params.source = entries["source"].words[0];
    params.corner = entries["corner"].words[0];
    params.vdd_v = scalar("vdd_v");
    params.ui_ps = scalar("ui_ps");
    params.pulse_dt_ps = scalar("pulse_dt_ps");
    params.pulse_mv = array("pulse_mv");
    params.baseline_mv = array("baseline_mv");
    params.kick_mv = array("kick_mv");
    auto edges = array("clock_edge_ps");
    for (int k = 0; k < 4; ++k) params.clock_edge_ps[k] = edges[k];
    params.decision_lag_ps = scalar("decision_lag_ps");
    params.pi_phase_ps = array("pi_phase_ps");
    params.threshold_mv = array("threshold_mv");
    params.level_mv = array("level_mv");
    params.noise_mv_rms = scalar("noise_mv_rms");
    params.bias_settle_ns = scalar("bias_settle_ns");
    params.data_offset_ps = array("data_offset_ps");

    // Check what the model relies on
    if (params.source != "measured" && params.source != "synthetic")
        throw std::runtime_error(where("source") + ": source is neither measured nor synthetic");
    if (params.ui_ps != 500) throw std::runtime_error(where("ui_ps") + ": the model runs a 500 ps UI only");
    if (params.pulse_dt_ps <= 0) throw std::runtime_error(where("pulse_dt_ps") + ": pulse_dt_ps must be positive");
    if (params.pulse_mv.size() * params.pulse_dt_ps < pulse_minimum)
        throw std::runtime_error(where("pulse_mv") + ": pulse_mv covers less than 12000 ps");
    for (double edge : params.clock_edge_ps)
        if (edge < 0 || edge >= 1000) throw std::runtime_error(where("clock_edge_ps") + ": clock edges lie in [0, 1000) ps");
    if (params.decision_lag_ps < 0 || params.decision_lag_ps >= 500)
        throw std::runtime_error(where("decision_lag_ps") + ": decision_lag_ps lies in [0, 500)");
    if (params.pi_phase_ps[0] != 0) throw std::runtime_error(where("pi_phase_ps") + ": pi_phase_ps starts at 0");
    for (double phase : params.pi_phase_ps)
        if (phase < 0 || phase >= 1000) throw std::runtime_error(where("pi_phase_ps") + ": pi_phase_ps lies in [0, 1000) ps");
    if (params.noise_mv_rms < 0) throw std::runtime_error(where("noise_mv_rms") + ": negative noise");
    if (params.data_offset_ps[offset_zero_code] != 0)
        throw std::runtime_error(where("data_offset_ps") + ": data_offset_ps is 0 at code 64, where the clock edges are measured");
    for (size_t code = 1; code < params.data_offset_ps.size(); ++code)
        if (!(params.data_offset_ps[code] > params.data_offset_ps[code - 1]))
            throw std::runtime_error(where("data_offset_ps") + ": data_offset_ps does not rise with every code");
    if (params.bias_settle_ns < 0) throw std::runtime_error(where("bias_settle_ns") + ": negative settling time");
    return params;
}

Params read_params(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open parameter file " + path);
    return parse_params(file, path);
}

}  // namespace lastrack
