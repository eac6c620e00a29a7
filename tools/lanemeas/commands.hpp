#pragma once

#include "options.hpp"

#include <string>

std::string run_prbs(Options& options);
std::string run_bits(Options& options);
std::string run_eye(Options& options);
std::string run_energy(Options& options);
std::string run_drift(Options& options);
std::string run_detector(Options& options);
std::string run_mismatch(Options& options);
std::string run_noise(Options& options);
std::string run_clockpath(Options& options);
std::string run_slicers(Options& options);
std::string run_supply(Options& options);
std::string run_loop(Options& options);
