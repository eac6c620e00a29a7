#pragma once

#include "lane.hpp"
#include "metrics.hpp"

#include <functional>
#include <string>
#include <vector>

struct Lock {
    bool locked;
    double lock_us;
    long words;
};

struct Analysis {
    Eye eye;
    double rj_ps;
    double log10_error_rate;
    double margin_sigma;
    double peak_phase_error_ps;
    double mean_phase_error_ps;
    long samples;
    long wrong;
};

// lane A's figures at one alignment of lane B
struct PairPoint {
    int offset;
    int phase_eighths;
    double eye_height_mv;
    double margin_ps;
};

struct PairExtremes {
    PairPoint worst;
    PairPoint best;
};

Lock run_to_lock(Lane& lane, long word_limit);
Eye data_eye(Waveform& waveform, long first_bit, long bits);
Analysis analyse(Lane& lane, double rj_ps, const MarginGaps& gaps);
double lane_rj_ps(const Model& model, const Lane& lane);
PairExtremes pair_extremes(const std::vector<PairPoint>& points);

struct Acquisition {
    double ppm;
    bool locked;
    double lock_us;
    int retries;
};

double acquisition_range(const std::vector<Acquisition>& scan, double sign);

std::vector<std::string> run_forked(int tasks, const std::function<std::string(int)>& task);
