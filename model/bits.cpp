// Bit recovery and comparison

#include "bits.hpp"

#include <limits>
#include <stdexcept>

namespace lastrack {

Recovered recover_bits(const Table& table, const std::string& clock, const std::vector<std::string>& outputs,
                       double level, double start) {
    Recovered found;
    std::vector<const std::vector<double>*> columns;
    for (const auto& name : outputs) columns.push_back(&table.column(name));

    // Sample every output at each rising clock edge
    for (double edge : rising_crossings(table.time, table.column(clock), level)) {
        if (edge < start) continue;
        for (const auto* column : columns) found.bits.push_back(interpolate(table.time, *column, edge) > level ? 1 : 0);
        found.edges.push_back(edge);
    }
    if (found.edges.empty()) throw std::runtime_error("clock " + clock + " has no rising edge after the start");
    return found;
}

Comparison align_and_compare(const std::vector<int>& received, const std::vector<int>& sent, int preamble, int window) {
    if (window < 8 || preamble < window) throw std::runtime_error("the alignment window must be 8 bits or more and lie in the preamble");
    if (static_cast<size_t>(preamble) > sent.size()) throw std::runtime_error("the preamble is longer than the bits sent");
    long count = static_cast<long>(received.size());
    if (count < window) throw std::runtime_error("fewer bits received than the alignment window");

    // Find the offset with the fewest mismatches over the window, the earliest received bits on a tie
    Comparison best;
    best.align_mismatches = std::numeric_limits<int>::max();
    for (long offset = preamble - count; offset <= preamble - window; ++offset) {
        int mismatches = 0;
        for (long j = preamble - window; j < preamble; ++j) mismatches += received[j - offset] != sent[j];
        if (mismatches <= best.align_mismatches) {
            best.align_mismatches = mismatches;
            best.offset = offset;
        }
    }

    // Compare every bit after the preamble
    for (long j = preamble; j < static_cast<long>(sent.size()); ++j) {
        long i = j - best.offset;
        if (i >= count) break;
        best.errors += received[i] != sent[j];
        ++best.compared;
    }
    return best;
}

}  // namespace lastrack
