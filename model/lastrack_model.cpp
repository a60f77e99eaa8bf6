// Link model program

#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "params.hpp"
#include "scenarios.hpp"

using namespace lastrack;

namespace {

constexpr int wake_instants = 8;
constexpr double wake_idle_us = 40;       // past one 32 us tracking burst
constexpr double jtol_upper_uipp = 1.28;
constexpr double jtol_tolerance_uipp = 0.01;

struct Options {
    std::map<std::string, std::string> values;

    bool has(const std::string& name) const { return values.count(name) > 0; }
    const std::string& text(const std::string& name) const {
        auto found = values.find(name);
        if (found == values.end()) throw std::runtime_error("missing option --" + name);
        return found->second;
    }
    long whole(const std::string& name) const {
        const std::string& word = text(name);
        char* end = nullptr;
        long value = std::strtol(word.c_str(), &end, 10);
        if (end == word.c_str() || *end != '\0') throw std::runtime_error("option --" + name + " is not a whole number: " + word);
        return value;
    }
};

Options parse(int argc, char** argv, const std::vector<std::string>& known) {
    Options options;
    for (int k = 2; k < argc; k += 2) {
        std::string name = argv[k];
        if (name.rfind("--", 0) != 0 || k + 1 >= argc) throw std::runtime_error("options come as --name value");
        name = name.substr(2);
        bool listed = false;
        for (const auto& entry : known) listed |= entry == name;
        if (!listed) throw std::runtime_error("unknown option --" + name);
        if (options.has(name)) throw std::runtime_error("repeated option --" + name);
        options.values[name] = argv[k + 1];
    }
    return options;
}

void assumptions(const Params& params, const Conditions& conditions) {
    std::printf("model: parameters from %s (%s, corner %s)\n", params.source == "measured" ? "ngspice" : "a synthetic file",
                params.source.c_str(), params.corner.c_str());
    std::printf("model: assumes responses superpose: v(t) = baseline + sum of bits times one pulse response\n");
    std::printf("model: decisions see the baseline's mean and the clean pulses; the eye adds the baseline's ripple and "
                "the kick of each decision of 1 at its own clock edge\n");
    std::printf("model: assumes %.3f UI rms random jitter on every clock edge, %.2f mV rms noise at every decision\n",
                conditions.rj_ui_rms, params.noise_mv_rms);
    std::printf("model: assumes a data-to-clock drift of %.1f UI per 100 us, continuing through idle\n",
                conditions.drift ? 0.2 : 0.0);
    std::printf("model: assumes random slicer offsets drawn with %.1f mV sigma from seed %u\n", conditions.offset_sigma_mv,
                conditions.seed);
    std::printf("model: assumes the receiver decides at random until %.0f ns after bias_en rises and park falls\n",
                params.bias_settle_ns);
    std::printf("model: assumes the clock path delay is the measured edge time modulo 1 ns, no settling after restart\n");
    std::printf("model: assumes a 4 ns TX latency from clk_250 to the first select edge, the same for data and clock\n");
}

void print_train(const TrainResult& result) {
    if (result.ready)
        std::printf("model: tx_ready after %ld word clocks at pi code %d; held phase %.1f ps, without jitter and drift\n",
                    result.ready_words, result.code_at_ready, result.held_phase_ps);
    else
        std::printf("model: no tx_ready after %ld word clocks; the codes below are those the logic held then\n",
                    result.ready_words);
    std::printf("pi_code = %d\ntrim_de = %d\ntrim_do = %d\ntrim_ee = %d\ntrim_eo = %d\nlevel_code = %d\n", result.codes.pi_code,
                result.codes.trim[0], result.codes.trim[1], result.codes.trim[2], result.codes.trim[3], result.codes.level);
    std::printf("level_margin_codes = %d\n", 63 - result.codes.level);
    if (result.ready)
        std::printf("model_eye_height_mv = %.2f\nmodel_eye_width_ui = %.4f\n", result.eye_height_mv, result.eye_width_ui);
}

void print_jtol(const JtolResult& result, const Conditions& conditions) {
    std::printf("model: error rate estimated as the mean of Q(margin / sigma) over %ld word clocks after tx_ready, "
                "sigma from noise and random jitter through the waveform's slope\n",
                conditions.measure_words);
    std::printf("jtol_uipp = %.4f\n", result.jtol_uipp);
}

// A wake with no error-free word has no figure, so wake_words is left out and its row cannot pass
void print_wake(const WakeResult& result) {
    std::printf("model: %zu wakes, %d instants over the 2 MHz period, divider slips of 0, +1 and -1 edge\n",
                result.cases.size(), wake_instants);
    if (result.cases.empty() || result.worst_words < 0) {
        std::printf("model: no wake_words, because %s\n",
                    result.cases.empty() ? "the link never reached READY" : "a wake gave no error-free word");
        return;
    }
    std::printf("wake_words = %ld\n", result.worst_words);
}

std::vector<int> read_bits(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open bit file " + path);
    std::string line;
    std::getline(file, line);
    std::vector<int> bits;
    for (char c : line) {
        if (c == '0' || c == '1') bits.push_back(c - '0');
        else if (c != '\r' && c != ' ') throw std::runtime_error(path + ": a bit is neither 0 nor 1");
    }
    if (bits.empty()) throw std::runtime_error(path + ": no bits");
    return bits;
}

int run(int argc, char** argv) {
    if (argc < 2) throw std::runtime_error("usage: lastrack_model train|jtol|wake|all|eye|bathtub --params FILE [--seed N] ...");
    std::string command = argv[1];
    std::clock_t start = std::clock();

    if (command == "eye") {
        Options options = parse(argc, argv, {"params", "sent", "first", "last", "pi-code", "trim-de", "trim-do"});
        Params params = read_params(options.text("params"));
        std::vector<int> sent = read_bits(options.text("sent"));

        // Place the clock's ripple and kicks at the codes the lane runs at
        Codes codes;
        codes.pi_code = options.has("pi-code") ? static_cast<int>(options.whole("pi-code")) : 0;
        codes.trim[data_even] = options.has("trim-de") ? static_cast<int>(options.whole("trim-de")) : 16;
        codes.trim[data_odd] = options.has("trim-do") ? static_cast<int>(options.whole("trim-do")) : 16;
        if (codes.pi_code < 0 || codes.pi_code > 63 || codes.trim[data_even] < 0 || codes.trim[data_even] > 31 ||
            codes.trim[data_odd] < 0 || codes.trim[data_odd] > 31)
            throw std::runtime_error("--pi-code lies in 0..63 and the trims in 0..31");
        std::printf("model: eye with the slicer clock at pi code %d, data trims %d and %d%s\n", codes.pi_code,
                    codes.trim[data_even], codes.trim[data_odd],
                    options.has("pi-code") ? "" : " (no --pi-code given: code 0 assumed)");
        ModelEye eye = model_eye(params, sent, static_cast<int>(options.whole("first")), static_cast<int>(options.whole("last")),
                                 codes);
        std::printf("eye_height_mv = %.2f\neye_width_ui = %.4f\neye_lag_ns = %.4f\n", eye.height_mv, eye.width_ui,
                    eye.lag_ps * 1e-3);
        return 0;
    }

    if (command == "bathtub") {
        Options options = parse(argc, argv, {"params", "seed"});
        Params params = read_params(options.text("params"));
        Conditions conditions;
        if (options.has("seed")) conditions.seed = static_cast<unsigned>(options.whole("seed"));
        TrainResult result = train(params, conditions);
        Bathtub tub = bathtub_at_codes(params, result.codes, link_options(conditions).offset_mv);
        std::printf("# bathtub of the data slicers at pi code %d, trim_de %d, voltage noise only\noffset_ps,error_rate\n",
                    result.codes.pi_code, result.codes.trim[0]);
        for (size_t k = 0; k < tub.offset_ps.size(); ++k) std::printf("%.1f,%.6g\n", tub.offset_ps[k], tub.error_rate[k]);
        return 0;
    }

    Options options = parse(argc, argv, {"params", "seed", "trace"});
    Params params = read_params(options.text("params"));
    Conditions conditions;
    if (options.has("seed")) conditions.seed = static_cast<unsigned>(options.whole("seed"));
    bool all = command == "all";
    if (!all && command != "train" && command != "jtol" && command != "wake")
        throw std::runtime_error("unknown command " + command);
    assumptions(params, conditions);

    // Train for the transistor lane under its own conditions; the model bench trains under jitter and drift
    if (all || command == "train") {
        Conditions training = all ? conditions : lane_conditions(conditions);
        std::printf("model: training with %.2f UIpp sinusoidal jitter at 2 MHz, drift %s, slicer offsets of %.1f mV sigma\n",
                    training.sj_uipp, training.drift ? "on" : "off", training.offset_sigma_mv);
        std::FILE* trace = nullptr;
        if (options.has("trace")) {
            trace = std::fopen(options.text("trace").c_str(), "w");
            if (!trace) throw std::runtime_error("cannot write " + options.text("trace"));
        }
        TrainResult result = train(params, training, trace);
        if (trace) std::fclose(trace);
        print_train(result);
        if (!result.ready && !all) throw std::runtime_error("the link did not reach READY, so the lane has no trained codes");
    }
    if (all || command == "jtol") {
        std::printf("model: bisection of the 2 MHz amplitude over [0, %.2f] UIpp to %.2f UIpp\n", jtol_upper_uipp,
                    jtol_tolerance_uipp);
        print_jtol(jitter_tolerance(params, conditions, jtol_upper_uipp, jtol_tolerance_uipp), conditions);
    }
    if (all || command == "wake") {
        std::printf("model: wake with %.2f UIpp sinusoidal jitter at 2 MHz after %.0f us of idle\n", conditions.sj_uipp,
                    wake_idle_us);
        print_wake(wake(params, conditions, wake_instants, wake_idle_us));
    }
    std::printf("model: %.1f CPU seconds\n", double(std::clock() - start) / CLOCKS_PER_SEC);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lastrack_model: %s\n", error.what());
        return 1;
    }
}
