#pragma once

#include "../tools/lanemeas/table.hpp"

#include <array>
#include <map>
#include <string>
#include <vector>

// line timing, 16 Gb/s unless set_line_rate is called before the parameters are read
inline double unit_interval = 62.5e-12;
inline double clock_period = 125e-12;
inline double clock_period_ps = 125.0;
inline double supply_period = 2e-9;

struct Figures {
    double t_step;
    double step_delta;
    double vdd;
    double input_noise_ua;
    double zt_ohm;
    double la_level_per_mv;
    double clk_delay_ps_per_mv;
    double clock_jitter_ps;
    double aperture_ps;
    double edge_shift_ps;
    std::string corner;
};

struct Parameters {
    std::string folder;
    Figures figures;
    Table frontend_step;
    Table la_ramp;
    Table la_step;
    Table supply;
    Table slicer_input;
    std::array<std::array<double, 64>, 4> instant_ps;
    std::array<std::array<double, 63>, 4> threshold_mv;
};

// a pair folder's tables of one lane's pads and of a current into either pad
struct PairParameters {
    Table pad_step;
    Table shielded;
    Table illuminated;
    double pad_coupling_f;
    double coupling_step_a;
};

enum Slicer { d0 = 0, d1 = 1, e0 = 2, e1 = 3 };

// model's time margin less the transistors', in ps, for d0 and d1
struct MarginGaps {
    std::array<double, 2> early;
    std::array<double, 2> late;
};

std::map<std::string, std::string> read_keys(const std::string& path);
Figures read_figures(const std::string& path);
Parameters load_parameters(const std::string& folder, bool with_slicer_input = true);
PairParameters load_pair(const std::string& folder, const Figures& figures);
MarginGaps read_margin_gaps(const std::string& path, const std::string& corner);
