// Bit recovery and comparison
#pragma once

#include <string>
#include <vector>

#include "waveform.hpp"

namespace lastrack {

// Bits read from the deserialiser outputs at each rising edge of their word clock.
struct Recovered {
    std::vector<int> bits;
    std::vector<double> edges;
};

// Sample the named outputs, in time order, at every rising clock edge after start.
Recovered recover_bits(const Table& table, const std::string& clock, const std::vector<std::string>& outputs,
                       double level, double start);

struct Comparison {
    long offset = 0;          // sent index minus received index
    int align_mismatches = 0; // mismatches inside the alignment window
    int errors = 0;
    int compared = 0;
};

// Align the received stream on the last `window` bits of the preamble, then compare every later bit.
Comparison align_and_compare(const std::vector<int>& received, const std::vector<int>& sent, int preamble, int window);

}  // namespace lastrack
