#pragma once

#include "params.hpp"

#include <array>
#include <vector>

constexpr int grid_per_ui = 64;
inline double grid_step = 62.5e-12 / grid_per_ui;
constexpr double prbs7_mean = 64.0 / 127.0;
constexpr double pattern_rise = 10e-12;

// the bit time, clock period and the word clock's supply period all follow the rate
void set_line_rate(double rate);

struct Stage {
    double swing;
    double scale;
    std::vector<double> response;
    double delay;
};

struct FrontEnd {
    double step_start;
    std::vector<double> tia_step;
    double tia_final;
    std::array<Stage, 3> stages;
    double la_offset = 0.0;
    double rise_delay = 0.0;
    double fall_delay = 0.0;
    double level_per_mv;
    double vdd;
    double zt_ohm;

    double tia_at(double tau) const;
};

// the pad of this lane that lies next to the neighbour's
enum class Pad { shielded, illuminated };

// this lane's TIA output per unit transition of the neighbour's pattern
struct Coupling {
    double start;
    std::vector<double> response;
    double tia_step_peak_ohm;
    double slicer_step_peak_ohm;

    double at(double tau) const;
    double end() const;
    double peak() const;
};

struct TanhFit {
    double swing;
    double scale;
    double offset;
};

TanhFit fit_tanh(const std::vector<double>& input, const std::vector<double>& output);
std::vector<double> deconvolve(const std::vector<double>& input, const std::vector<double>& output, std::size_t taps);
double chain_level(const std::array<Stage, 3>& stages, double input);
FrontEnd build_front_end(const Parameters& parameters);
Pad pad_named(const std::string& name);
std::vector<double> coupled_response(const std::vector<double>& pad, const std::vector<double>& step, double farads);
Coupling build_coupling(const PairParameters& pair, const Figures& figures, Pad pad);
double step_error_pct(const FrontEnd& front_end, const Parameters& parameters);

class Supply {
public:
    Supply(const Parameters& parameters, bool aggressor);
    double at(double t) const;

private:
    std::vector<double> die;
    double period_start;
    double vdd;
    bool quiet;
};

