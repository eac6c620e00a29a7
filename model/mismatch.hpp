#pragma once

#include "params.hpp"

#include <array>
#include <string>
#include <vector>

// changes of the four sampling instants at the measured data codes, in ps; the edge
// columns belong to the edge interpolator's code, the data code plus 16
struct ClockMismatch {
    std::vector<int> codes;
    std::array<std::vector<double>, 4> change_ps;
    long seed;
    long seeds;
    double sigma_mv;
};

ClockMismatch read_clock_mismatch(const std::string& folder);
double mismatch_at(const ClockMismatch& mismatch, int slicer, int code);
double largest_change_ps(const ClockMismatch& mismatch);
void apply_clock_mismatch(Parameters& parameters, const ClockMismatch& mismatch);
