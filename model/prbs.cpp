// PRBS sequences

#include "prbs.hpp"

namespace lastrack {

std::vector<int> prbs7(std::size_t count) {
    std::vector<int> bits;
    bits.reserve(count);
    uint32_t state = 0x7f;
    for (size_t k = 0; k < count; ++k) {
        int bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        bits.push_back(bit);
    }
    return bits;
}

}  // namespace lastrack
