#pragma once

#include "frontend.hpp"

#include <cstddef>
#include <optional>
#include <vector>

struct Source {
    double ppm = 0.0;
    double jitter_ui_pp = 0.0;
    double jitter_hz = 0.0;
    double jitter_phase = 0.0;
    bool still = false;
    int offset = 0;
    double phase = 0.0;
};

constexpr double pattern_start = 1e-9;

class Pattern {
public:
    explicit Pattern(const Source& source);
    double time(long k);
    double level(long k);
    int bit(long k);
    double jitter(double t) const;
    long nearest(double t, double delay);

private:
    void extend(long k);
    int shift();
    Source source;
    std::vector<int> bits;
    std::vector<double> times;
    unsigned state = 0x7f;
};

class Waveform {
public:
    Waveform(const FrontEnd& front_end, const Supply& supply, const Source& source, const Coupling* coupling = nullptr,
             const Source& neighbour = Source{});
    double at(double t);
    double tia_slope_ua_per_ps() const;
    double ripple_mv() const { return (die_high - die_low) * 1e3; }
    void extend(double t);
    const std::vector<double>& values() const { return output; }
    Pattern pattern;

private:
    struct Transition {
        double time;
        double change;
    };

    struct Filter {
        std::vector<double> taps;
        std::size_t delay_taps;
        std::vector<double> history;
        std::size_t head = 0;
    };

    const FrontEnd& front_end;
    const Supply& supply;
    std::vector<double> output;
    std::vector<Filter> filters;
    std::vector<Transition> transitions;
    std::size_t first_active = 0;
    long next_bit = 0;
    double settled_level = 0.0;
    double previous_tia = 0.0;
    double die_low = 1e9;
    double die_high = -1e9;
    double slope_sum = 0.0;
    long slope_count = 0;
    const Coupling* coupling;
    std::optional<Pattern> neighbour;
    std::vector<Transition> neighbour_transitions;
    std::size_t first_coupled = 0;
    long next_neighbour_bit = 0;
};

void calibrate_edges(FrontEnd& front_end, const Parameters& parameters);
