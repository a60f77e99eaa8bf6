// Square-pulse parameter text for tests
#pragma once

#include <map>
#include <sstream>
#include <string>

// A 300 mV pulse from 100 to 600 ps after its select edge on a -150 mV baseline, so that the line
// swings between -150 and +150 mV with no intersymbol interference, and no kick. Linear pi, trim, level and
// data clock offset curves.
// Keys in `replace` take the given text instead; an empty text drops the key.
inline std::string square_params(const std::map<std::string, std::string>& replace = {}) {
    std::map<std::string, std::string> keys;
    auto series = [](int count, double start, double step) {
        std::ostringstream text;
        for (int k = 0; k < count; ++k) text << (k ? " " : "") << start + step * k;
        return text.str();
    };
    std::ostringstream pulse;
    for (int k = 0; k < 12000; ++k) pulse << (k ? " " : "") << (k >= 100 && k < 600 ? 300 : 0);
    keys["source"] = "synthetic";
    keys["corner"] = "test";
    keys["vdd_v"] = "1.2";
    keys["ui_ps"] = "500";
    keys["pulse_dt_ps"] = "1";
    keys["pulse_mv"] = pulse.str();
    keys["baseline_mv"] = series(1000, -150, 0);
    keys["kick_mv"] = series(500, 0, 0);
    keys["clock_edge_ps"] = "100 600 110 590";
    keys["decision_lag_ps"] = "20";
    keys["pi_phase_ps"] = series(64, 0, 15.625);
    keys["threshold_mv"] = series(32, -41.6, 2.6);
    keys["level_mv"] = series(64, 0, 8);
    keys["noise_mv_rms"] = "0.5";
    keys["bias_settle_ns"] = "60";
    keys["data_offset_ps"] = series(128, -320, 5);
    for (const auto& [key, text] : replace) keys[key] = text;
    std::ostringstream out;
    out << "# square pulse for tests\n";
    for (const auto& [key, text] : keys)
        if (!text.empty()) out << key << " " << text << "\n";
    return out.str();
}
