// Link model program

#include <algorithm>
#include <cmath>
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
    std::printf("pi_code = %d\ntrim_de = %d\ntrim_do = %d\ntrim_ee = %d\ntrim_eo = %d\nlevel_code = %d\n"
                "offset_de = %d\noffset_do = %d\n",
                result.codes.pi_code, result.codes.trim[0], result.codes.trim[1], result.codes.trim[2], result.codes.trim[3],
                result.codes.level, result.codes.data_offset[0], result.codes.data_offset[1]);
    std::printf("level_margin_codes = %d\n", 63 - result.codes.level);
    if (!result.ready) return;
    std::printf("model_eye_height_mv = %.2f\nmodel_eye_width_ui = %.4f\n", result.eye_height_mv, result.eye_width_ui);

    // A closed eye has no centre, so centre_distance_ps is left out and its row cannot pass
    if (!result.eye_open) {
        std::printf("model: the data slicers' eye is open at no phase at 1e-12, so no centre_distance_ps\n");
        return;
    }
    double distance = 0;
    for (int slicer : {data_even, data_odd}) {
        const Opening& opening = result.openings[slicer];
        std::printf("model: %s eye at 1e-12 from %.0f to %.0f ps of its sampling instant, centre %+.1f ps "
                    "(bathtub at the trained codes, voltage noise only)\n",
                    slicer == data_even ? "de" : "do", opening.early, opening.late, opening.centre());
        distance = std::max(distance, std::fabs(opening.centre()));
    }
    std::printf("centre_distance_ps = %.1f\n", distance);
}

void print_grid(const JtolResult& result, const char* figure, const Conditions& conditions) {
    std::printf("model: %s over %zu runs of the %.2f UIpp grid; a run stops at its first failure\n", figure,
                result.runs.size(), conditions.grid_step_uipp);
    std::printf("%s = %.2f\n", figure, result.jtol_uipp);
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

double worst_distance(const std::array<Opening, 2>& openings) {
    return std::max(std::fabs(openings[data_even].centre()), std::fabs(openings[data_odd].centre()));
}

// Design studies: a part trained at one corner and run at another, and the ways of centring the data slicers
int study(const std::string& command, int argc, char** argv) {
    Options options = parse(argc, argv, {"params", "trained", "seed"});
    Params params = read_params(options.text("params"));
    Conditions conditions;
    if (options.has("seed")) conditions.seed = static_cast<unsigned>(options.whole("seed"));
    assumptions(params, conditions);

    if (command == "carry") {
        Params trained_on = read_params(options.text("trained"));
        std::printf("model: trained at %s with %.2f UIpp and drift, then brought up at %s with the trims and data offset held\n",
                    trained_on.corner.c_str(), conditions.sj_uipp, params.corner.c_str());
        CarryResult result = carry(trained_on, params, conditions);
        if (!result.trained.ready) throw std::runtime_error("the link did not reach READY where it was trained");
        const Codes& codes = result.trained.codes;
        std::printf("model: trained codes: trims %d %d %d %d, data offsets %d %d, %.1f ps from the eye centre there\n",
                    codes.trim[0], codes.trim[1], codes.trim[2], codes.trim[3], codes.data_offset[0], codes.data_offset[1],
                    result.trained.eye_open ? worst_distance(result.trained.openings) : -1.0);
        if (!result.ready) throw std::runtime_error("the link did not reach READY with the codes held");
        if (!result.eye_open) {
            std::printf("model: the data slicers' eye is open at no phase at 1e-12 with the codes held\n");
        } else {
            for (int slicer : {data_even, data_odd})
                std::printf("model: %s eye at 1e-12 from %.0f to %.0f ps of its sampling instant, centre %+.1f ps\n",
                            slicer == data_even ? "de" : "do", result.openings[slicer].early, result.openings[slicer].late,
                            result.openings[slicer].centre());
            std::printf("carry_distance_ps = %.1f\n", worst_distance(result.openings));
        }
        std::printf("model: %ld decisions at %.2f UIpp, %ld wrong\n", result.rate.decisions, conditions.sj_uipp, result.rate.wrong);
        std::printf("carry_error_rate = %.3g\n", result.rate.error_rate);
        return 0;
    }

    // Compare the loop's own lock, the trimmed delay and a second interpolator for the data slicers
    std::printf("model: data slicers at the loop's lock, on the trimmed delay and on a second interpolator, trained with "
                "%.2f UIpp and drift\n", conditions.sj_uipp);
    Conditions at_lock = conditions;
    at_lock.data_offset_override = {offset_zero_code, offset_zero_code};
    TrainResult lock = train(params, at_lock);
    TrainResult delay = train(params, conditions);
    if (!lock.ready || !delay.ready) throw std::runtime_error("the link did not reach READY");
    Params second = params;
    second.data_offset_ps = second_interpolator_offsets(params, delay.codes.pi_code);
    TrainResult interpolator = train(second, conditions);
    if (!interpolator.ready) throw std::runtime_error("the link did not reach READY on the second interpolator");

    // The second interpolator's offset moves as drift turns the loop's code round the circle
    int shift = interpolator.codes.data_offset[0] - offset_zero_code;
    double nominal = second.data_offset_ps[interpolator.codes.data_offset[0]], wander = 0;
    for (int code = 0; code < 64; ++code)
        wander = std::max(wander, std::fabs(second_interpolator_offsets(params, code)[offset_zero_code + shift] - nominal));

    struct Row {
        const char* name;
        const TrainResult* result;
        Params* params;
        Conditions conditions;
    };
    for (Row row : {Row{"lock", &lock, &params, at_lock}, Row{"delay", &delay, &params, conditions},
                    Row{"interpolator", &interpolator, &second, conditions}}) {
        double distance = row.result->eye_open ? worst_distance(row.result->openings) : -1;
        JtolResult jtol = jitter_tolerance(*row.params, row.conditions);
        std::printf("%s_distance_ps = %.1f\n%s_jtol_uipp = %.2f\n", row.name, distance, row.name, jtol.jtol_uipp);
    }
    std::printf("interpolator_offset_ps = %.1f\ninterpolator_wander_ps = %.1f\n", nominal, wander);
    return 0;
}

int run(int argc, char** argv) {
    if (argc < 2)
        throw std::runtime_error("usage: lastrack_model train|jtol|wake|track|all|eye|bathtub|carry|compare --params FILE "
                                 "[--seed N] ...");
    std::string command = argv[1];
    std::clock_t start = std::clock();

    if (command == "eye") {
        Options options = parse(argc, argv,
                                {"params", "sent", "first", "last", "pi-code", "trim-de", "trim-do", "offset-de", "offset-do"});
        Params params = read_params(options.text("params"));
        std::vector<int> sent = read_bits(options.text("sent"));

        // Place the clock's ripple and kicks at the codes the lane runs at
        Codes codes;
        codes.pi_code = options.has("pi-code") ? static_cast<int>(options.whole("pi-code")) : 0;
        codes.trim[data_even] = options.has("trim-de") ? static_cast<int>(options.whole("trim-de")) : 16;
        codes.trim[data_odd] = options.has("trim-do") ? static_cast<int>(options.whole("trim-do")) : 16;
        for (int slicer : {data_even, data_odd}) {
            const char* name = slicer == data_even ? "offset-de" : "offset-do";
            codes.data_offset[slicer] = options.has(name) ? static_cast<int>(options.whole(name)) : offset_zero_code;
            if (codes.data_offset[slicer] < 0 || codes.data_offset[slicer] >= offset_codes)
                throw std::runtime_error("--offset-de and --offset-do lie in 0..127");
        }
        if (codes.pi_code < 0 || codes.pi_code > 63 || codes.trim[data_even] < 0 || codes.trim[data_even] > 31 ||
            codes.trim[data_odd] < 0 || codes.trim[data_odd] > 31)
            throw std::runtime_error("--pi-code lies in 0..63 and the trims in 0..31");
        std::printf("model: eye with the slicer clock at pi code %d, data trims %d and %d, data offsets %d and %d%s\n",
                    codes.pi_code, codes.trim[data_even], codes.trim[data_odd], codes.data_offset[data_even],
                    codes.data_offset[data_odd], options.has("pi-code") ? "" : " (no --pi-code given: code 0 assumed)");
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
        Bathtub tub = bathtub_at_codes(params, result.codes, link_options(conditions).offset_mv, 5, data_even,
                                       result.held_phase_ps);
        std::printf("# bathtub of the de slicer at the loop's mean phase %.1f ps (pi code %d), trim_de %d, offset_de %d, "
                    "voltage noise only\noffset_ps,error_rate\n",
                    result.held_phase_ps, result.codes.pi_code, result.codes.trim[0], result.codes.data_offset[0]);
        for (size_t k = 0; k < tub.offset_ps.size(); ++k) std::printf("%.1f,%.6g\n", tub.offset_ps[k], tub.error_rate[k]);
        return 0;
    }

    if (command == "carry" || command == "compare") return study(command, argc, argv);

    Options options = parse(argc, argv, {"params", "seed", "trace", "loop-gains"});
    Params params = read_params(options.text("params"));
    Conditions conditions;
    if (options.has("seed")) conditions.seed = static_cast<unsigned>(options.whole("seed"));
    if (options.has("loop-gains")) {
        conditions.loop_gains = static_cast<int>(options.whole("loop-gains"));
        if (conditions.loop_gains < 0 || conditions.loop_gains > 0xFFFF) throw std::runtime_error("--loop-gains lies in 0..65535");
        std::printf("model: LOOP_GAINS written to %d after reset\n", conditions.loop_gains);
    }
    bool all = command == "all";
    if (!all && command != "train" && command != "jtol" && command != "wake" && command != "track")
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
        std::printf("model: jitter tolerance on the locked link: seeds");
        for (unsigned seed : conditions.grid_seeds) std::printf(" %u", seed);
        std::printf(", %d phases of the sinusoid, brought up at %.2f UIpp, then %ld words to settle and %ld words "
                    "(%.0f us) estimated at each amplitude\n",
                    conditions.grid_phases, conditions.grid_first_uipp, conditions.grid_settle_words,
                    conditions.grid_measure_words, conditions.grid_measure_words * 8e-3);
        std::printf("model: error rate estimated as the mean of Q(margin / sigma) over the decisions of each point, "
                    "sigma from noise and random jitter through the waveform's slope\n");
        print_grid(jitter_tolerance(params, conditions), "jtol_uipp", conditions);
        std::printf("model: bring-up tolerance: each seed brought up anew at each amplitude from %.2f UIpp\n",
                    conditions.bring_up_first_uipp);
        print_grid(bring_up_tolerance(params, conditions), "bringup_uipp", conditions);
    }
    if (command == "track") {
        // Drift stays off here, so the phase against the data shows the loop's own wander and tracking
        Conditions steady = conditions;
        steady.drift = false;
        Tracking quiet = tracking_error(params, steady, 0, conditions.measure_words);
        Tracking jitter = tracking_error(params, steady, conditions.sj_uipp, conditions.measure_words);
        std::printf("model: clock phase against the data over %ld words at READY, drift off\n", conditions.measure_words);
        std::printf("wander_ps_rms = %.2f\nwander_ps_pp = %.1f\n", quiet.rms_ps, quiet.peak_to_peak_ps);
        std::printf("tracking_ps_rms = %.2f\ntracking_ps_pp = %.1f\n", jitter.rms_ps, jitter.peak_to_peak_ps);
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
