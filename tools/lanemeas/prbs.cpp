#include "prbs.hpp"

std::vector<int> prbs7(std::size_t count)
{
    std::vector<int> bits;
    bits.reserve(count);
    unsigned state = 0x7f;
    for (std::size_t k = 0; k < count; ++k) {
        int out = (state >> 6) & 1;
        int feedback = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | static_cast<unsigned>(feedback)) & 0x7f;
        bits.push_back(out);
    }
    return bits;
}

Alignment align_prbs7(const std::vector<int>& bits, bool inverted)
{
    std::vector<int> sequence = prbs7(prbs7_period);
    int flip = inverted ? 1 : 0;
    Alignment best{0, bits.size() + 1};
    for (int shift = 0; shift < prbs7_period; ++shift) {
        std::size_t errors = 0;
        for (std::size_t i = 0; i < bits.size(); ++i)
            errors += (bits[i] ^ flip) != sequence[(i + static_cast<std::size_t>(shift)) % prbs7_period];
        if (errors < best.errors)
            best = Alignment{shift, errors};
    }
    return best;
}
