// Lane bench tools

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bits.hpp"
#include "eye.hpp"
#include "prbs.hpp"
#include "waveform.hpp"

using namespace lastrack;

namespace {

struct Options {
    std::map<std::string, std::string> values;

    const std::string& text(const std::string& name) const {
        auto found = values.find(name);
        if (found == values.end()) throw std::runtime_error("missing option --" + name);
        return found->second;
    }
    double number(const std::string& name) const {
        const std::string& word = text(name);
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0') throw std::runtime_error("option --" + name + " is not a number: " + word);
        return value;
    }
    int whole(const std::string& name) const {
        double value = number(name);
        if (value != static_cast<int>(value)) throw std::runtime_error("option --" + name + " is not a whole number");
        return static_cast<int>(value);
    }
};

Options parse(int argc, char** argv) {
    Options options;
    for (int k = 2; k < argc; k += 2) {
        std::string name = argv[k];
        if (name.rfind("--", 0) != 0 || k + 1 >= argc) throw std::runtime_error("options come as --name value");
        options.values[name.substr(2)] = argv[k + 1];
    }
    return options;
}

std::vector<std::string> split(const std::string& text) {
    std::vector<std::string> parts;
    std::stringstream stream(text);
    std::string part;
    while (std::getline(stream, part, ',')) parts.push_back(part);
    return parts;
}

std::vector<int> read_bits(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open bit file " + path);
    std::string line;
    std::getline(file, line);
    std::vector<int> bits;
    for (char c : line) {
        if (c != '0' && c != '1') throw std::runtime_error(path + ": a bit file holds only 0 and 1");
        bits.push_back(c - '0');
    }
    if (bits.empty()) throw std::runtime_error(path + ": no bits");
    return bits;
}

// Write PWL sources for the TX flops' D inputs and the bits they carry.
void stimulus(const Options& options) {
    int words = options.whole("words");
    double start = options.number("start"), vdd = options.number("vdd"), edge = options.number("edge");
    const double word_time = 4e-9;
    std::vector<int> bits = prbs7(8 * words);

    std::ofstream deck(options.text("out"));
    deck << "* TX flop inputs, written by lane_tools stimulus\n";
    for (int lane = 0; lane < 8; ++lane) {
        // Even lanes carry bits 0, 2, 4, 6 of each word, odd lanes 1, 3, 5, 7
        std::string name = (lane % 2 ? "stim_o" : "stim_e") + std::to_string(lane / 2);
        deck << "v" << name << " " << name << " 0 pwl(0 " << bits[lane] * vdd;
        int held = bits[lane];
        for (int word = 1; word < words; ++word) {
            int bit = bits[8 * word + 2 * (lane / 2) + lane % 2];
            if (bit == held) continue;
            double change = start + word * word_time - word_time / 2;
            deck << "\n+ " << change << " " << held * vdd << " " << change + edge << " " << bit * vdd;
            held = bit;
        }
        deck << ")\n";
    }

    std::ofstream sent(options.text("sent"));
    for (int bit : bits) sent << bit;
    sent << "\n";
}

void bits(const Options& options) {
    Table table = read_table(options.text("waves"));
    std::vector<int> sent = read_bits(options.text("sent"));
    Recovered found = recover_bits(table, options.text("clock"), split(options.text("outputs")), options.number("level"),
                                   options.number("start"));
    Comparison result = align_and_compare(found.bits, sent, options.whole("preamble"), options.whole("window"));
    std::printf("prbs7_errors = %d\nprbs7_bits = %d\nalign_mismatches = %d\nalign_offset = %ld\n", result.errors,
                result.compared, result.align_mismatches, result.offset);
}

// Refuse an option the command does not read, so that a misspelt one is not passed over
void only(const Options& options, const std::vector<std::string>& known) {
    for (const auto& [name, value] : options.values)
        if (std::find(known.begin(), known.end(), name) == known.end()) throw std::runtime_error("unknown option --" + name);
}

// Differential of the named columns, positive minus negative
std::vector<double> differential(const Table& table, const Options& options) {
    const auto& positive = table.column(options.text("pos"));
    const auto& negative = table.column(options.text("neg"));
    std::vector<double> difference(positive.size());
    for (size_t k = 0; k < positive.size(); ++k) difference[k] = positive[k] - negative[k];
    return difference;
}

EyeSpec eye_spec(const Options& options) {
    EyeSpec spec;
    spec.ui = options.number("ui");
    spec.start = options.number("start");
    spec.max_lag = options.number("max-lag");
    spec.first = options.whole("first");
    spec.last = options.whole("last");
    return spec;
}

void eye(const Options& options) {
    only(options, {"waves", "sent", "pos", "neg", "ui", "start", "max-lag", "first", "last"});
    Table table = read_table(options.text("waves"));
    std::vector<int> sent = read_bits(options.text("sent"));
    Eye result = measure_eye(table.time, differential(table, options), sent, eye_spec(options));
    std::printf("eye_height_mv = %.2f\neye_width_ui = %.4f\neye_center_ns = %.4f\neye_left_ns = %.4f\n"
                "eye_right_ns = %.4f\neye_lag_ns = %.4f\neye_one_mv = %.2f\n",
                result.height * 1e3, result.width_ui, result.center * 1e9, result.left * 1e9, result.right * 1e9,
                result.lag * 1e9, result.mean_one * 1e3);
}

// Eye at the rising edges of a slicer's clock
void eye_edges(const Options& options) {
    only(options, {"waves", "sent", "pos", "neg", "clock", "level", "lag-ps", "ui", "start", "max-lag", "first", "last"});
    Table table = read_table(options.text("waves"));
    std::vector<int> sent = read_bits(options.text("sent"));
    double lag = options.values.count("lag-ps") ? options.number("lag-ps") * 1e-12 : 0.0;
    EdgeEye result = measure_edge_eye(table.time, differential(table, options), table.column(options.text("clock")),
                                      options.number("level"), lag, sent, eye_spec(options));
    std::printf("eye_edge_height_mv = %.2f\neye_edge_one_mv = %.2f\neye_edge_zero_mv = %.2f\n"
                "eye_edge_position_ui = %.4f\neye_edge_samples = %d\neye_edge_lag_ns = %.4f\n",
                result.height * 1e3, result.low_one * 1e3, result.high_zero * 1e3, result.position_ui,
                result.ones + result.zeros, result.lag * 1e9);
}

void edge(const Options& options) {
    Table table = read_table(options.text("waves"));
    double phase = edge_phase(table.time, table.column(options.text("signal")), options.number("level"),
                              options.number("period"), options.number("from"), options.number("to"));
    std::printf("edge_phase_ps = %.2f\n", phase * 1e12);
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc < 2) throw std::runtime_error("usage: lane_tools stimulus|bits|eye|eye-edges|edge --name value ...");
        std::string command = argv[1];
        Options options = parse(argc, argv);
        if (command == "stimulus") stimulus(options);
        else if (command == "bits") bits(options);
        else if (command == "eye") eye(options);
        else if (command == "eye-edges") eye_edges(options);
        else if (command == "edge") edge(options);
        else throw std::runtime_error("unknown command " + command);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_tools: %s\n", error.what());
        return 1;
    }
    return 0;
}
