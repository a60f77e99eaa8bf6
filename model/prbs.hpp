// PRBS sequences
#pragma once

#include <cstddef>
#include <cstdint>
#include <vector>

namespace lastrack {

// PRBS7 (x^7 + x^6 + 1) from an all-ones seed, as sent by the TX.
std::vector<int> prbs7(std::size_t count);

}  // namespace lastrack
