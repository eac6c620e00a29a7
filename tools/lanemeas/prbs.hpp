#pragma once

#include <cstddef>
#include <vector>

constexpr int prbs7_period = 127;

std::vector<int> prbs7(std::size_t count);

struct Alignment {
    int shift;
    std::size_t errors;
};

Alignment align_prbs7(const std::vector<int>& bits, bool inverted);
