#pragma once

#include <string>
#include <vector>

struct Eye {
    double height;
    double width;
    double center;
    double early;
    double late;
};

struct Margins {
    double early;
    double late;
};

struct SampleMargin {
    double early;
    double late;
    bool error;
};

double gaussian_tail(double x);
double log10_gaussian_tail(double x);

Eye fold_eye(const std::vector<std::vector<double>>& samples, const std::vector<int>& bits, double origin, double step);
Margins eye_margins(const Eye& eye, double instant, double period);
std::vector<double> bathtub(const Eye& eye, double sigma, const std::vector<double>& phases);
SampleMargin sample_margin(const std::vector<double>& waveform, double step, double t, double threshold, int expected, double reach);
double log10_error_rate(const std::vector<SampleMargin>& margins, double sigma);
double closest_margin(const std::vector<SampleMargin>& margins);

struct Tracking {
    double log10_rate, sigma, peak, mean, lock_us, rj_ps, ripple_mv, wrong, samples;
    double unlocked = 0.0;
    double retries = 0.0;
};

Tracking worst_tracking(const std::vector<Tracking>& runs);
double random_jitter_ps(double noise_ua, double slope_ua_per_ps, double clock_jitter_ps);
double lock_time(const std::vector<int>& locked, long release, double cycle);
