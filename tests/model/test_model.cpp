#include "../../model/bench.hpp"
#include "../../model/clocking.hpp"
#include "../../model/frontend.hpp"
#include "../../model/lane.hpp"
#include "../../model/metrics.hpp"
#include "../../model/mismatch.hpp"
#include "../../model/params.hpp"
#include "../../model/synth.hpp"
#include "../../model/waveform.hpp"
#include "../../tools/lanemeas/measure.hpp"
#include "../../tools/lanemeas/options.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <optional>
#include <sstream>
#include <string>
#include <tuple>
#include <sys/stat.h>
#include <vector>

namespace {

int passed = 0;
int failed = 0;

void check(const std::string& name, bool good, const std::string& detail = "")
{
    if (good) {
        std::printf("pass  %s\n", name.c_str());
        ++passed;
    } else {
        std::printf("FAIL  %s %s\n", name.c_str(), detail.c_str());
        ++failed;
    }
}

std::string show(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

void near(const std::string& name, double value, double expected, double tolerance)
{
    check(name, std::fabs(value - expected) <= tolerance, "got " + show(value) + ", expected " + show(expected) + " +- " + show(tolerance));
}

void must_fail(const std::string& name, const std::function<void()>& action)
{
    try {
        action();
    } catch (const MeasureError&) {
        check(name, true);
        return;
    }
    check(name, false, "did not fail");
}

// case runner: an unexpected exception is a failure of that case, not of the program
void guarded(const std::string& name, const std::function<void()>& body)
{
    try {
        body();
    } catch (const std::exception& error) {
        check(name, false, std::string("threw: ") + error.what());
    }
}

// eye of an ideal trapezoid: ones at +a, zeros at -b, linear edges of width r around each boundary
std::vector<std::vector<double>> trapezoid(const std::vector<int>& bits, double a, double b, double rise, int phases, double step)
{
    std::vector<std::vector<double>> samples(phases, std::vector<double>(bits.size()));
    for (int p = 0; p < phases; ++p) {
        double t = p * step;
        for (std::size_t k = 0; k < bits.size(); ++k) {
            int here = bits[k];
            auto level = [&](int bit) { return bit ? a : -b; };
            int before = k > 0 ? bits[k - 1] : here;
            int after = k + 1 < bits.size() ? bits[k + 1] : here;
            double v = level(here);
            if (t < rise / 2)
                v = level(before) + (level(here) - level(before)) * (0.5 + t / rise);
            else if (t > 1.0 - rise / 2)
                v = level(here) + (level(after) - level(here)) * (t - (1.0 - rise / 2)) / rise;
            samples[p][k] = v;
        }
    }
    return samples;
}

void test_eye()
{
    std::vector<int> bits = {1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0};
    const int phases = 65;
    const double step = 1.0 / 64;

    // unequal levels, so height and the zero crossings are not symmetric
    Eye eye = fold_eye(trapezoid(bits, 0.3, 0.1, 0.2, phases, step), bits, 0.0, step);
    near("eye_height_unequal_levels", eye.height, 0.4, 1e-9);
    // ones at 0.3 and zeros at -0.1: the falling edge crosses zero 0.05 after the boundary,
    // and the rising edge 0.05 before the next one
    near("eye_early_edge", eye.early, 0.05, 1e-6);
    near("eye_late_edge", eye.late, 0.95, 1e-6);
    near("eye_width_unequal_levels", eye.width, 0.9, 1e-6);
    check("eye_edges_ordered", eye.early < eye.center && eye.center < eye.late);

    Eye flipped = fold_eye(trapezoid(bits, 0.1, 0.3, 0.2, phases, step), bits, 0.0, step);
    near("eye_height_other_order", flipped.height, 0.4, 1e-9);
    near("eye_early_edge_other_order", flipped.early, 0.05, 1e-6);
    near("eye_late_edge_other_order", flipped.late, 0.95, 1e-6);
    near("eye_center_flat_top", eye.center, 0.5, 1e-9);

    // inverted data closes the eye
    std::vector<int> inverted;
    for (int bit : bits)
        inverted.push_back(1 - bit);
    Eye closed = fold_eye(trapezoid(bits, 0.3, 0.1, 0.2, phases, step), inverted, 0.0, step);
    check("eye_swapped_polarity_closed", closed.height < 0.0 && closed.width == 0.0);

    // origin and step scale the edges
    Eye scaled = fold_eye(trapezoid(bits, 0.3, 0.1, 0.2, phases, step), bits, 10.0, 2 * step);
    near("eye_origin_and_step", scaled.early, 10.0 + 2 * eye.early, 1e-9);

    must_fail("eye_without_zeros", [] { fold_eye({{1}, {1}, {1}}, {1}, 0.0, 1.0); });
}

void test_margins()
{
    Eye eye{0.2, 40.0, 105.0, 80.0, 120.0};
    Margins inside = eye_margins(eye, 90.0, 62.5);
    near("margin_early_inside", inside.early, 10.0, 1e-9);
    near("margin_late_inside", inside.late, 30.0, 1e-9);
    near("margins_add_to_width", inside.early + inside.late, 120.0 - 80.0, 1e-9);

    Margins wrapped = eye_margins(eye, 90.0 - 4 * 62.5, 62.5);
    near("margin_early_from_other_period", wrapped.early, 10.0, 1e-9);
    near("margin_late_from_other_period", wrapped.late, 30.0, 1e-9);

    Margins late_side = eye_margins(eye, 115.0 + 62.5, 62.5);
    near("margin_early_late_side", late_side.early, 35.0, 1e-9);
    near("margin_late_late_side", late_side.late, 5.0, 1e-9);

    // outside the open run one margin turns negative
    Eye narrow{0.2, 10.0, 100.0, 95.0, 105.0};
    Margins outside = eye_margins(narrow, 130.0, 62.5);
    check("margin_outside_negative", outside.early > 0.0 && outside.late < 0.0,
          "got " + show(outside.early) + " " + show(outside.late));
}

void test_tails_and_rates()
{
    near("gaussian_tail_at_7", gaussian_tail(7.0), 1.279812543885835e-12, 1e-20);
    near("log_tail_matches_far_out", log10_gaussian_tail(29.9), std::log10(gaussian_tail(29.9)), 1e-6);
    // phi(x) / x with its first correction, worked by hand at x = 40
    near("log_tail_asymptote", log10_gaussian_tail(40.0), -349.4367, 0.005);
    check("log_tail_continuous", std::fabs(log10_gaussian_tail(30.0) - std::log10(0.5 * std::erfc(30.0 / std::sqrt(2.0)))) < 0.01);

    std::vector<SampleMargin> margins = {{7e-12, 14e-12, false}, {14e-12, 7e-12, false}};
    double expected = std::log10((gaussian_tail(7) + gaussian_tail(14)) * 2 / 2);
    near("error_rate_both_orders", log10_error_rate(margins, 1e-12), expected, 1e-9);
    std::vector<SampleMargin> one = {{7e-12, 100e-12, false}};
    near("error_rate_one_sample", log10_error_rate(one, 1e-12), std::log10(gaussian_tail(7)), 1e-9);
    std::vector<SampleMargin> doubled = {{7e-12, 100e-12, false}};
    near("error_rate_sigma_scales", log10_error_rate(doubled, 2e-12), std::log10(gaussian_tail(3.5)), 1e-9);
    std::vector<SampleMargin> wrong = {{7e-12, 7e-12, true}, {50e-12, 50e-12, false}};
    near("error_rate_wrong_counts_whole", log10_error_rate(wrong, 1e-12), std::log10(0.5), 1e-6);
    must_fail("error_rate_no_samples", [] { log10_error_rate({}, 1e-12); });

    Eye eye{0.2, 40.0, 100.0, 80.0, 120.0};
    std::vector<double> rate = bathtub(eye, 2.0, {80.0, 100.0, 114.0});
    near("bathtub_at_edge", rate[0], 0.5, 1e-9);
    near("bathtub_middle", rate[1], 2 * gaussian_tail(10.0), 1e-30);
    near("bathtub_near_late_edge", rate[2], gaussian_tail(3.0) + gaussian_tail(17.0), 1e-12);

    std::vector<SampleMargin> spread = {{9e-12, 4e-12, false}, {3e-12, 8e-12, false}};
    near("closest_margin", closest_margin(spread), 3e-12, 1e-18);
    std::vector<SampleMargin> reversed = {{3e-12, 8e-12, false}, {9e-12, 4e-12, false}};
    near("closest_margin_other_order", closest_margin(reversed), 3e-12, 1e-18);
    reversed.push_back({20e-12, 20e-12, true});
    near("closest_margin_wrong_decision", closest_margin(reversed), 0.0, 0.0);

    Tracking first{-20, 12, 4.0, 0.1, 5.0, 0.6, 10, 0, 100};
    Tracking second{-30, 9, 5.5, -0.2, 4.8, 0.7, 12, 1, 50};
    for (const auto& runs : {std::vector<Tracking>{first, second}, std::vector<Tracking>{second, first}}) {
        Tracking worst = worst_tracking(runs);
        check("worst_run_each_figure",
              worst.log10_rate == -20 && worst.sigma == 9 && worst.peak == 5.5 && worst.lock_us == 5.0 &&
                  worst.rj_ps == 0.7 && worst.ripple_mv == 12 && worst.wrong == 1 && worst.samples == 150);
    }
    must_fail("worst_run_none", [] { worst_tracking({}); });

    near("random_jitter", random_jitter_ps(3.0, 1.0, 4.0), 5.0, 1e-12);
    near("random_jitter_slope", random_jitter_ps(2.6, 3.6, 0.0), 2.6 / 3.6, 1e-12);
    must_fail("random_jitter_zero_slope", [] { random_jitter_ps(1.0, 0.0, 1.0); });

    near("lock_time", lock_time({0, 0, 0, 0, 0, 1, 1}, 2, 0.5), 1.5, 1e-12);
    must_fail("lock_time_never", [] { lock_time({0, 0, 0}, 0, 1.0); });
}

void test_sample_margin()
{
    // triangle: rises through 0 at index 20, falls through 0 at index 60
    std::vector<double> wave(100);
    for (int n = 0; n < 100; ++n)
        wave[n] = n < 40 ? (n - 20) * 0.01 : (60 - n) * 0.01;
    SampleMargin inside = sample_margin(wave, 1.0, 30.0, 0.0, 1, 50.0);
    near("sample_margin_early", inside.early, 10.0, 1e-9);
    near("sample_margin_late", inside.late, 30.0, 1e-9);
    check("sample_margin_right_decision", !inside.error);

    SampleMargin threshold = sample_margin(wave, 1.0, 30.0, 0.05, 1, 50.0);
    near("sample_margin_threshold_early", threshold.early, 5.0, 1e-9);
    near("sample_margin_threshold_late", threshold.late, 25.0, 1e-9);

    SampleMargin wrong = sample_margin(wave, 1.0, 30.0, 0.0, 0, 50.0);
    check("sample_margin_wrong_decision", wrong.error);

    SampleMargin reach = sample_margin(wave, 2.0, 60.0, -0.5, 1, 10.0);
    near("sample_margin_capped", reach.early, 10.0, 1e-9);
    must_fail("sample_margin_outside", [&] { sample_margin(wave, 1.0, 500.0, 0.0, 1, 5.0); });
}

void test_clocking(const std::string& folder)
{
    bool round_trip = true;
    for (int code = 0; code < 64; ++code)
        round_trip = round_trip && code_of(selects_of(code)) == code;
    check("select_round_trip", round_trip);
    check("select_code_0_all_on_i", selects_of(0) == 0u);
    check("select_code_16_all_on_q", selects_of(16) == 0x55555555u);
    check("select_code_1_cell_0_on_q", selects_of(1) == 1u);
    bool one_bit = true;
    for (int code = 0; code < 64; ++code)
        one_bit = one_bit && __builtin_popcount(selects_of(code) ^ selects_of((code + 1) % 64)) == 1;
    check("select_one_bit_a_step", one_bit);
    must_fail("select_invalid_split", [] { code_of(0x0000aaaau); });
    must_fail("select_invalid_order", [] { code_of(0x00000004u); });

    check("trim_positive", trim_of(0x05) == 5 && trim_bits(5) == 0x05);
    check("trim_negative", trim_of(0x25) == -5 && trim_bits(-5) == 0x25);
    check("trim_extremes", trim_of(0x3f) == -31 && trim_of(0x1f) == 31);
    must_fail("trim_out_of_range", [] { trim_bits(32); });

    Parameters parameters = load_parameters(folder);
    Clocking clocking(parameters);
    clocking.follow(63, 15);
    double before = clocking.instants(10)[d0];
    clocking.follow(0, 16);
    double after = clocking.instants(10)[d0];
    near("instant_steps_forward_over_wrap", after - before, 125.0 / 64, 1e-9);
    clocking.follow(63, 15);
    near("instant_steps_back_over_wrap", clocking.instants(10)[d0], before, 1e-9);
    std::array<double, 4> instants = clocking.instants(0);
    near("d1_half_a_period_after_d0", instants[d1] - instants[d0], 62.5, 1e-9);
    near("e0_quarter_after_d0", instants[e0] - instants[d0], 31.25, 1e-9);
    near("e1_three_quarters_after_d0", instants[e1] - instants[d0], 93.75, 1e-9);

    // the edge slicers' crossing shift moves e0 and e1 only, in its own sign
    Parameters shifted = parameters;
    shifted.figures.edge_shift_ps = 2.5;
    Clocking moved(shifted);
    moved.follow(0, 16);
    std::array<double, 4> late = moved.instants(0);
    near("edge_shift_moves_e0", late[e0] - late[d0], 31.25 + 2.5, 1e-9);
    near("edge_shift_moves_e1", late[e1] - late[d0], 93.75 + 2.5, 1e-9);
    near("edge_shift_keeps_d1", late[d1] - late[d0], 62.5, 1e-9);
    shifted.figures.edge_shift_ps = -2.5;
    Clocking early(shifted);
    early.follow(0, 16);
    near("edge_shift_early_e0", early.instants(0)[e0] - early.instants(0)[d0], 31.25 - 2.5, 1e-9);
}

// edge delays found from the lane's slicer input, planted in a synthetic set of their own
void test_edge_delays(const std::string& folder, const std::string& work)
{
    Model plain(folder);
    near("edge_delays_none_rise", plain.front_end.rise_delay, 0.0, 0.02e-12);
    near("edge_delays_none_fall", plain.front_end.fall_delay, 0.0, 0.02e-12);

    std::string planted = work + "/synth_edges";
    write_synthetic(planted, {{"rise_delay_ps", 1.5}, {"fall_delay_ps", -0.8}});
    Model delayed(planted);
    near("edge_delay_rise_found", delayed.front_end.rise_delay, 1.5e-12, 0.05e-12);
    near("edge_delay_fall_found", delayed.front_end.fall_delay, -0.8e-12, 0.05e-12);

    // a rising transition moves by the rise delay alone
    Supply supply(delayed.parameters, true);
    FrontEnd moved = plain.front_end;
    moved.rise_delay = 2e-12;
    Waveform base(plain.front_end, supply, Source{});
    Waveform late(moved, supply, Source{});
    double from = pattern_start + 0.5e-9, to = pattern_start + 3e-9;
    std::vector<double> before, after;
    for (double t = from; t <= to; t += 0.05e-12) {
        double a0 = base.at(t), a1 = base.at(t + 0.05e-12), b0 = late.at(t), b1 = late.at(t + 0.05e-12);
        if (a0 < 0.0 && a1 >= 0.0)
            before.push_back(t);
        if (b0 < 0.0 && b1 >= 0.0)
            after.push_back(t);
    }
    check("edge_delay_rise_count", !before.empty() && before.size() == after.size(), show(before.size()) + " " + show(after.size()));
    double worst = 0.0;
    for (std::size_t k = 0; k < std::min(before.size(), after.size()); ++k)
        worst = std::max(worst, std::fabs(after[k] - before[k] - 2e-12));
    check("edge_delay_moves_rising_crossings", worst < 0.15e-12, show(worst));

    // a slicer input that does not cross in its window stops the model
    Parameters flat = load_parameters(folder);
    for (double& v : flat.slicer_input.columns[flat.slicer_input.column("v(slp)")])
        v = 0.6;
    must_fail("edge_delays_without_crossings", [&] { Model stuck(flat); });
}

void test_front_end(const std::string& folder)
{
    // known tanh and first-order stages from the synthetic set
    Parameters parameters = load_parameters(folder);
    FrontEnd front_end = build_front_end(parameters);
    near("tanh_swing_stage_1", front_end.stages[0].swing, 0.150, 0.0015);
    near("tanh_scale_stage_1", front_end.stages[0].scale, 0.040, 0.0004);
    near("tanh_swing_stage_3", front_end.stages[2].swing, 0.160, 0.0016);
    near("tanh_scale_stage_2", front_end.stages[1].scale, 0.050, 0.0005);
    near("stage_delay_first_order", front_end.stages[1].delay, 11e-12, 0.3e-12);
    near("tia_final_per_unit", front_end.tia_final, 120e-6 * 600, 1e-6);
    near("tia_half_point", front_end.tia_at(15e-12 + 16e-12 * std::log(2.0)), 0.036, 0.003);
    near("tia_zero_before_step", front_end.tia_at(-10e-12), 0.0, 1e-9);

    // the LA input offset gives the slicer input's level at the PRBS7 mean
    near("la_offset_centred", front_end.la_offset, 0.0, 1e-4);
    Parameters shifted = parameters;
    for (double& v : shifted.frontend_step.columns[shifted.frontend_step.column("v(slp)")])
        v += 0.02;
    FrontEnd offset = build_front_end(shifted);
    near("la_offset_gives_level", chain_level(offset.stages, offset.la_offset), 0.02, 1e-6);
    check("la_offset_sign", offset.la_offset > 0.0, show(offset.la_offset));
    for (double& v : shifted.frontend_step.columns[shifted.frontend_step.column("v(slp)")])
        v += 0.2;
    must_fail("la_offset_beyond_limit", [&] { build_front_end(shifted); });

    // the chain reproduces the measured slicer-input step, and a doubled step_delta does not
    check("chain_matches_measured_step", step_error_pct(front_end, parameters) < 3.0, show(step_error_pct(front_end, parameters)));
    FrontEnd weak = front_end;
    weak.stages[2].swing *= 0.5;
    check("chain_catches_halved_swing", step_error_pct(weak, parameters) > 20.0, show(step_error_pct(weak, parameters)));
    FrontEnd late = front_end;
    late.stages[1].response.insert(late.stages[1].response.begin(), 10, 0.0);
    check("chain_catches_late_stage", step_error_pct(late, parameters) > 5.0, show(step_error_pct(late, parameters)));

    std::vector<double> input, output;
    for (int n = -50; n <= 50; ++n) {
        double x = n * 0.004;
        input.push_back(x);
        output.push_back(0.25 * std::tanh(x / 0.03) + 0.01);
    }
    TanhFit fit = fit_tanh(input, output);
    near("fit_tanh_swing", fit.swing, 0.25, 1e-6);
    near("fit_tanh_scale", fit.scale, 0.03, 1e-7);
    near("fit_tanh_offset", fit.offset, 0.01, 1e-7);
    for (double& y : output)
        y = -y;
    must_fail("fit_tanh_inverted", [&] { fit_tanh(input, output); });

    // deconvolution of a known three-tap response
    std::vector<double> x(60, 0.0), y(60, 0.0);
    for (int n = 5; n < 60; ++n)
        x[n] = 1.0 - std::exp(-(n - 5) / 3.0);
    std::vector<double> taps = {0.0, 0.5, 0.3, 0.2};
    for (int n = 0; n < 60; ++n)
        for (int m = 0; m < 4; ++m)
            if (n - m >= 0)
                y[n] += taps[m] * x[n - m];
    std::vector<double> found = deconvolve(x, y, 8);
    near("deconvolve_tap_1", found[1], 0.5, 1e-3);
    near("deconvolve_tap_3", found[3], 0.2, 1e-3);
    near("deconvolve_tap_5", found[5], 0.0, 1e-3);

    Supply supply(parameters, true);
    near("supply_repeats_last_period", supply.at(50e-9 + 0.3e-9), supply.at(10e-9 + 0.3e-9), 1e-9);
    near("supply_at_start", supply.at(0.0), 0.7, 1e-6);
    Supply quiet(parameters, false);
    near("supply_quiet", quiet.at(3.3e-9), 0.7, 1e-12);
}

void test_waveform(const std::string& folder)
{
    Parameters parameters = load_parameters(folder);
    FrontEnd front_end = build_front_end(parameters);
    Supply supply(parameters, false);
    Waveform waveform(front_end, supply, Source{});

    std::string first;
    for (long k = 0; k < 16; ++k)
        first += std::to_string(waveform.pattern.bit(k));
    check("pattern_first_bits", first == "1111111000000100", first);
    near("pattern_bit_time", waveform.pattern.time(10), 1e-9 + 10 * 62.5e-12, 1e-18);

    // seven ones settle the chain near the saturated ones level
    double settled = 0.0;
    {
        double x = (1.0 - 64.0 / 127.0) * front_end.tia_final;
        for (const Stage& stage : front_end.stages)
            x = stage.swing * std::tanh(x / stage.scale);
        settled = x;
    }
    near("waveform_before_pattern", waveform.at(0.5e-9), 0.0, 1e-9);
    near("waveform_settled_ones", waveform.at(1e-9 + 6.5 * 62.5e-12), settled, 0.01 * settled);
    check("waveform_zeros_negative", waveform.at(1e-9 + 12 * 62.5e-12) < -0.1);

    Source offset;
    offset.ppm = 100.0;
    Waveform slow(front_end, supply, offset);
    near("pattern_ppm_stretch", slow.pattern.time(10000) - 1e-9, 10000 * 62.5e-12 * 1.0001, 1e-18);
    Source jittered;
    jittered.jitter_ui_pp = 0.4;
    jittered.jitter_hz = 4e6;
    jittered.jitter_phase = std::acos(-1.0) / 2;
    Waveform moved(front_end, supply, jittered);
    near("pattern_jitter_peak", moved.pattern.time(0) - 1e-9, 0.2 * 62.5e-12 * std::cos(2 * std::acos(-1.0) * 4e6 * 1e-9), 1e-16);
    near("pattern_nearest", static_cast<double>(moved.pattern.nearest(moved.pattern.time(500) + 40e-12, 40e-12)), 500, 0);

    // level scales with droop
    Parameters droopy = parameters;
    std::vector<double>& die = droopy.supply.columns[droopy.supply.column("v(vdie)")];
    for (double& v : die)
        v = 0.69;
    Supply low(droopy, true);
    Waveform scaled(front_end, low, Source{});
    near("waveform_level_per_mv", scaled.at(1e-9 + 6.5 * 62.5e-12) / waveform.at(1e-9 + 6.5 * 62.5e-12),
         1.0 + parameters.figures.la_level_per_mv * -10.0, 1e-9);
}

void copy_folder(const std::string& from, const std::string& to)
{
    mkdir(to.c_str(), 0777);
    for (const char* name : {"figures.txt", "frontend_step.txt", "la_ramp.txt", "la_step.txt", "supply.txt", "slicer_input.txt", "clock.txt", "trim.txt",
                             "clock_mismatch.txt", "clock_mismatch_figures.txt"}) {
        std::ifstream in(from + "/" + name);
        std::ofstream out(to + "/" + name);
        out << in.rdbuf();
    }
}

void edit_file(const std::string& path, const std::function<std::string(std::string)>& change)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    in.close();
    std::ofstream out(path);
    out << change(text.str());
}

std::string replace_first(std::string text, const std::string& from, const std::string& to)
{
    std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' to replace");
    return text.replace(at, from.size(), to);
}

void test_parameters(const std::string& good, const std::string& work)
{
    guarded("parameters_good", [&] {
        Parameters parameters = load_parameters(good);
        check("parameters_good", parameters.figures.corner == "synth" && parameters.threshold_mv[d0][31] == 0.0);
        near("parameters_trim_code_minus_31", parameters.threshold_mv[d1][0], -46.5, 1e-9);
    });

    struct Broken {
        std::string name;
        std::string file;
        std::function<std::string(std::string)> change;
    };
    std::vector<Broken> broken = {
        {"missing_key", "figures.txt", [](std::string t) { return replace_first(t, "zt_ohm", "zt_kohm"); }},
        {"missing_edge_shift", "figures.txt", [](std::string t) { return replace_first(t, "edge_shift_ps", "edge_offset_ps"); }},
        {"edge_shift_out_of_range", "figures.txt", [](std::string t) { return replace_first(t, "edge_shift_ps = 0", "edge_shift_ps = 70"); }},
        {"garbled_key", "figures.txt", [](std::string t) { return replace_first(t, "vdd = 0.7", "vdd = 0.7x"); }},
        {"key_without_value", "figures.txt", [](std::string t) { return replace_first(t, "vdd = 0.7", "vdd ="); }},
        {"missing_column", "la_step.txt", [](std::string t) { return replace_first(t, "v(la2p)", "v(la2x)"); }},
        {"garbled_number", "frontend_step.txt", [](std::string t) { return replace_first(t, "3.500000000e-01", "3.5O0000000e-01"); }},
        {"short_row", "supply.txt", [](std::string t) { return replace_first(t, "\n1.000000000e-12 ", "\n "); }},
        {"slicer_input_column", "slicer_input.txt", [](std::string t) { return replace_first(t, "v(sln)", "v(slx)"); }},
        {"slicer_input_short", "slicer_input.txt", [](std::string t) { return t.substr(0, t.find("\n3.000000000e-09")) + "\n"; }},
        {"missing_clock_code", "clock.txt", [](std::string t) { return replace_first(t, "\n6.300000000e+01", "\n#6.3e+01"); }},
        {"clock_out_of_range", "clock.txt", [](std::string t) { return replace_first(t, "5.400000000e+01", "1.300000000e+02"); }},
        {"trim_code_skipped", "trim.txt", [](std::string t) { return replace_first(t, "\n0.000000000e+00", "\n1.000000000e+00"); }},
        {"non_finite", "trim.txt", [](std::string t) { return replace_first(t, "-4.650000000e+01", "nan"); }},
    };
    for (const Broken& b : broken) {
        std::string folder = work + "/" + b.name;
        copy_folder(good, folder);
        guarded(b.name, [&] {
            edit_file(folder + "/" + b.file, b.change);
            must_fail(b.name, [&] { load_parameters(folder); });
        });
    }
    std::string folder = work + "/missing_file";
    copy_folder(good, folder);
    std::remove((folder + "/la_ramp.txt").c_str());
    must_fail("missing_file", [&] { load_parameters(folder); });
    must_fail("unknown_synthetic_key", [&] { write_synthetic(work + "/unused", {{"no_such_key", 1.0}}); });
}

void write_mismatch(const std::string& folder, const std::string& rows, const std::string& keys = "seed = 3\nseeds = 8\nsigma_mv = 15\n")
{
    std::ofstream(folder + "/clock_mismatch.txt") << "code d0_ps d1_ps e0_ps e1_ps\n" << rows;
    std::ofstream(folder + "/clock_mismatch_figures.txt") << keys;
}

// changes of the clock table against the matched one
std::array<std::array<double, 64>, 4> moved(const std::string& folder)
{
    Parameters matched = load_parameters(folder);
    Parameters parameters = load_parameters(folder);
    apply_clock_mismatch(parameters, read_clock_mismatch(folder));
    std::array<std::array<double, 64>, 4> change{};
    for (int s = 0; s < 4; ++s)
        for (int n = 0; n < 64; ++n) {
            double d = parameters.instant_ps[s][n] - matched.instant_ps[s][n];
            change[s][n] = d - 125.0 * std::round(d / 125.0);
        }
    return change;
}

void test_clock_mismatch(const std::string& good, const std::string& work)
{
    guarded("mismatch_synthetic_zero", [&] {
        std::array<std::array<double, 64>, 4> change = moved(good);
        double largest = 0.0;
        for (const auto& column : change)
            for (double d : column)
                largest = std::max(largest, std::fabs(d));
        near("mismatch_synthetic_zero", largest, 0.0, 0.0);
    });

    // each slicer and code its own value, and the same values with d0 and d1, e0 and e1 swapped
    std::string folder = work + "/mismatch";
    copy_folder(good, folder);
    const std::string rows = "0 1.0 -2.0 0.5 -1.5\n16 3.0 -4.0 2.5 -3.5\n32 -1.0 2.0 -0.5 1.5\n48 -3.0 4.0 -2.5 3.5\n";
    const std::string swapped = "0 -2.0 1.0 -1.5 0.5\n16 -4.0 3.0 -3.5 2.5\n32 2.0 -1.0 1.5 -0.5\n48 4.0 -3.0 3.5 -2.5\n";
    for (int order = 0; order < 2; ++order) {
        guarded("mismatch_order_" + std::to_string(order), [&] {
            write_mismatch(folder, order == 0 ? rows : swapped);
            std::array<std::array<double, 64>, 4> change = moved(folder);
            int first = order == 0 ? d0 : d1, second = order == 0 ? d1 : d0;
            int edge_first = order == 0 ? e0 : e1, edge_second = order == 0 ? e1 : e0;
            std::string tag = order == 0 ? "" : "_swapped";
            near("mismatch_d_code_16" + tag, change[first][16], 3.0, 1e-9);
            near("mismatch_d_other_code_16" + tag, change[second][16], -4.0, 1e-9);
            near("mismatch_d_code_48" + tag, change[first][48], -3.0, 1e-9);
            // edge columns belong to the edge code, 16 past the data code of their row
            near("mismatch_e_edge_code_32" + tag, change[edge_first][32], 2.5, 1e-9);
            near("mismatch_e_other_edge_code_32" + tag, change[edge_second][32], -3.5, 1e-9);
            near("mismatch_e_edge_code_0" + tag, change[edge_first][0], -2.5, 1e-9);
            near("mismatch_between_codes" + tag, change[first][4], 0.75 * 1.0 + 0.25 * 3.0, 1e-9);
            near("mismatch_mid_codes" + tag, change[second][40], 0.5 * 2.0 + 0.5 * 4.0, 1e-9);
            near("mismatch_across_63_to_0" + tag, change[first][60], 0.25 * -3.0 + 0.75 * 1.0, 1e-9);
            near("mismatch_edge_across_63_to_0" + tag, change[edge_first][8], 0.5 * -2.5 + 0.5 * 0.5, 1e-9);
        });
    }

    // a later instant moves the sampling clocks later, seen through the clocking
    guarded("mismatch_clocking", [&] {
        write_mismatch(folder, rows);
        Parameters matched = load_parameters(folder);
        Parameters parameters = load_parameters(folder);
        apply_clock_mismatch(parameters, read_clock_mismatch(folder));
        Clocking before(matched), after(parameters);
        before.follow(16, 32);
        after.follow(16, 32);
        std::array<double, 4> a = before.instants(0), b = after.instants(0);
        near("mismatch_clocking_d0_later", b[d0] - a[d0], 3.0, 1e-9);
        near("mismatch_clocking_d1_spacing", (b[d1] - b[d0]) - (a[d1] - a[d0]), -4.0 - 3.0, 1e-9);
        near("mismatch_clocking_e0_spacing", (b[e0] - b[d0]) - (a[e0] - a[d0]), 2.5 - 3.0, 1e-9);
        near("mismatch_clocking_e1_spacing", (b[e1] - b[d0]) - (a[e1] - a[d0]), -3.5 - 3.0, 1e-9);
    });

    // uneven codes, and an instant carried across the end of the period
    guarded("mismatch_uneven_codes", [&] {
        write_mismatch(folder, "5 1.9 0 0 0\n20 0 0 0 0\n50 -1.9 0 0 0\n");
        std::array<std::array<double, 64>, 4> change = moved(folder);
        near("mismatch_uneven_wrap", change[d0][0], -1.9 + 3.8 * 14.0 / 19.0, 1e-9);
        near("mismatch_uneven_between", change[d0][35], -1.9 * 0.5, 1e-9);
        Parameters parameters = load_parameters(folder);
        apply_clock_mismatch(parameters, read_clock_mismatch(folder));
        bool inside = true;
        for (const auto& column : parameters.instant_ps)
            for (double t : column)
                inside = inside && t >= 0.0 && t < 125.0;
        check("mismatch_instants_within_period", inside);
    });

    struct Broken {
        std::string name;
        std::string rows;
        std::string keys;
    };
    const std::string keys = "seed = 3\nseeds = 8\nsigma_mv = 15\n";
    std::vector<Broken> broken = {
        {"mismatch_garbled_number", "0 1.0 -2.0 0.5 -1.5\n16 3.O -4.0 2.5 -3.5\n", keys},
        {"mismatch_short_row", "0 1.0 -2.0 0.5 -1.5\n16 3.0 -4.0 2.5\n", keys},
        {"mismatch_code_outside", "0 1.0 -2.0 0.5 -1.5\n64 3.0 -4.0 2.5 -3.5\n", keys},
        {"mismatch_code_fraction", "0 1.0 -2.0 0.5 -1.5\n8.5 3.0 -4.0 2.5 -3.5\n", keys},
        {"mismatch_code_repeated", "16 1.0 -2.0 0.5 -1.5\n16 3.0 -4.0 2.5 -3.5\n", keys},
        {"mismatch_change_too_large", "0 1.0 -2.0 0.5 -1.5\n16 3.0 -40.0 2.5 -3.5\n", keys},
        {"mismatch_one_row", "0 1.0 -2.0 0.5 -1.5\n", keys},
        {"mismatch_no_seed", "0 1.0 -2.0 0.5 -1.5\n16 3.0 -4.0 2.5 -3.5\n", "seeds = 8\nsigma_mv = 15\n"},
        {"mismatch_seed_beyond_seeds", "0 1.0 -2.0 0.5 -1.5\n16 3.0 -4.0 2.5 -3.5\n", "seed = 9\nseeds = 8\nsigma_mv = 15\n"},
        {"mismatch_garbled_sigma", "0 1.0 -2.0 0.5 -1.5\n16 3.0 -4.0 2.5 -3.5\n", "seed = 3\nseeds = 8\nsigma_mv = 15x\n"},
    };
    for (const Broken& b : broken) {
        guarded(b.name, [&] {
            write_mismatch(folder, b.rows, b.keys);
            must_fail(b.name, [&] { read_clock_mismatch(folder); });
        });
    }
    guarded("mismatch_renamed_column", [&] {
        write_mismatch(folder, rows);
        edit_file(folder + "/clock_mismatch.txt", [](std::string t) { return replace_first(t, "e1_ps", "e2_ps"); });
        must_fail("mismatch_renamed_column", [&] { read_clock_mismatch(folder); });
    });
    for (const char* name : {"clock_mismatch.txt", "clock_mismatch_figures.txt"}) {
        write_mismatch(folder, rows);
        std::remove((folder + "/" + name).c_str());
        must_fail(std::string("mismatch_missing_") + name, [&] { read_clock_mismatch(folder); });
    }
}

void test_margin_gaps(const std::string& work)
{
    std::string path = work + "/margin_gaps.txt";
    const std::string header = "# gaps\ncorner d0_early_ps d0_late_ps d1_early_ps d1_late_ps\n";
    std::ofstream(path) << header << "tt 1.5 -0.5 2 0.25\nss 8.3 -1 0 3  # slow\n";
    guarded("margin_gaps_read", [&] {
        MarginGaps gaps = read_margin_gaps(path, "ss");
        check("margin_gaps_read", gaps.early[0] == 8.3 && gaps.late[0] == -1 && gaps.early[1] == 0 && gaps.late[1] == 3);
    });
    must_fail("margin_gaps_missing_corner", [&] { read_margin_gaps(path, "ff"); });
    must_fail("margin_gaps_absent", [&] { read_margin_gaps(work + "/absent_gaps.txt", "tt"); });
    struct Bad {
        const char* name;
        std::string text;
    };
    const Bad bad[] = {
        {"margin_gaps_no_header", "tt 1 1 1 1\n"},
        {"margin_gaps_short_row", header + "tt 1 1 1\n"},
        {"margin_gaps_garbled", header + "tt 1 x 1 1\n"},
        {"margin_gaps_twice", header + "tt 1 1 1 1\ntt 1 1 1 1\n"},
        {"margin_gaps_beyond_ui", header + "tt 1 70 1 1\n"},
    };
    for (const Bad& b : bad) {
        std::ofstream(path) << b.text;
        must_fail(b.name, [&] { read_margin_gaps(path, "tt"); });
    }
}

void test_command_line(const std::string& binary, const std::string& work)
{
    auto status = [&](const std::string& arguments, const std::string& output) {
        std::string command = binary + " " + arguments + " > " + output + " 2>/dev/null";
        int code = std::system(command.c_str());
        return WIFEXITED(code) ? WEXITSTATUS(code) : -1;
    };
    auto empty = [](const std::string& path) {
        std::ifstream file(path);
        return file.peek() == std::ifstream::traits_type::eof();
    };
    std::string out = work + "/command.txt";
    std::string gaps = work + "/command_gaps.txt";
    std::ofstream(gaps) << "corner d0_early_ps d0_late_ps d1_early_ps d1_late_ps\nsynth 0 0 0 0\n";
    std::string with_gaps = " --margin-gaps " + gaps;
    check("train_missing_folder", status("train --params " + work + "/absent", out) == 1 && empty(out));
    check("jtol_garbled_folder", status("jtol --params " + work + "/garbled_key" + with_gaps, out) == 1 && empty(out));
    std::string bare = work + "/no_mismatch";
    copy_folder(work + "/synth", bare);
    std::remove((bare + "/clock_mismatch.txt").c_str());
    check("jtol_without_mismatch_table", status("jtol --params " + bare + with_gaps, out) == 1 && empty(out));
    std::string garbled = work + "/garbled_mismatch";
    copy_folder(work + "/synth", garbled);
    std::ofstream(garbled + "/clock_mismatch.txt") << "code d0_ps d1_ps e0_ps e1_ps\n0 0 0 0 0\n16 0 x 0 0\n";
    check("jtol_garbled_mismatch_table", status("jtol --params " + garbled + with_gaps, out) == 1 && empty(out));
    check("jtol_without_margin_gaps", status("jtol --params " + work + "/synth", out) == 1 && empty(out));
    std::string other = work + "/command_gaps_other.txt";
    std::ofstream(other) << "corner d0_early_ps d0_late_ps d1_early_ps d1_late_ps\ntt 0 0 0 0\n";
    check("jtol_margin_gaps_without_corner", status("jtol --params " + work + "/synth --margin-gaps " + other, out) == 1 && empty(out));
    check("train_unknown_option", status("train --params " + work + "/synth --speed 2", out) == 1 && empty(out));
    check("train_eye_window_short", status("train --params " + work + "/synth --eye-bits 100", out) == 1 && empty(out));
    check("train_eye_before_pattern", status("train --params " + work + "/synth --eye-from 0.5n", out) == 1 && empty(out));
    check("replay_missing_file", status("replay --file " + work + "/absent.txt --vth 0.35 --from 1n --to 9n --data-code 3 --trims 0,0,0,0", out) == 1 && empty(out));
    check("replay_bad_trims", status("replay --file " + work + "/absent.txt --vth 0.35 --from 1n --to 9n --data-code 3 --trims 0,0,0", out) == 1 && empty(out));
    check("synth_garbled_value", status("synth --out " + work + "/bad tia_tau_ps=1x", out) == 1 && empty(out));
}

}

// a deck-like lane.txt from the model's own samples at a fixed code: ck2 rises
// every 500 ps, and the outputs of cycle c change on the fall after it
void write_lane_file(const std::string& folder, const std::string& path, int code, bool q3_first, long& votes)
{
    Parameters parameters = load_parameters(folder);
    FrontEnd front_end = build_front_end(parameters);
    Supply supply(parameters, false);
    Waveform waveform(front_end, supply, Source{});
    Clocking clocking(parameters);
    clocking.follow(code, (code + 16) % 64);

    const long cycles = 80;
    std::vector<std::array<int, 16>> outputs(cycles);
    std::vector<int> data, edges;
    for (long c = 0; c < cycles; ++c)
        for (int j = 0; j < 4; ++j) {
            std::array<double, 4> instants = clocking.instants(4 * c + j);
            std::array<int, 4> bit{};
            for (int s = 0; s < 4; ++s)
                bit[s] = waveform.at(instants[s] * 1e-12) - parameters.threshold_mv[s][31] * 1e-3 > 0.0;
            int slot = q3_first ? 3 - j : j;
            for (int s = 0; s < 4; ++s)
                outputs[c][4 * s + slot] = bit[s];
            if (c >= 8 && c < 72) {
                data.push_back(bit[d0]);
                edges.push_back(bit[e0]);
                data.push_back(bit[d1]);
                edges.push_back(bit[e1]);
            }
        }
    votes = 0;
    for (std::size_t i = 0; i + 1 < data.size(); ++i)
        if (data[i] != data[i + 1])
            votes += edges[i] == data[i] ? 1 : -1;

    std::ofstream file(path);
    file << "time v(ck2)";
    for (const char* stream : {"d0q", "d1q", "e0q", "e1q"})
        for (int j = 0; j < 4; ++j)
            file << " v(" << stream << j << ")";
    file << "\n";
    for (long n = 0; n <= cycles * 50; ++n) {
        double t = n * 10e-12;
        long c = n / 50;
        bool high = n % 50 < 25;
        long shown = high ? c - 1 : c;
        file << t << " " << (high ? 0.7 : 0.0);
        for (int k = 0; k < 16; ++k)
            file << " " << (shown >= 0 && shown < cycles && outputs[shown][k] ? 0.7 : 0.0);
        file << "\n";
    }
}

double figure(const std::string& text, const std::string& name)
{
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(name + " = ", 0) == 0)
            return parse_number(line.substr(name.size() + 3));
    throw std::runtime_error("no figure " + name);
}

std::string run_output(const std::string& command)
{
    std::string text;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw std::runtime_error("cannot run " + command);
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        text += buffer;
    if (pclose(pipe) != 0)
        throw std::runtime_error(command + " failed: " + text);
    return text;
}

void test_replay(const std::string& folder, const std::string& binary, const std::string& work)
{
    long votes = 0;
    std::string good = work + "/lane_good.txt";
    write_lane_file(folder, good, 50, false, votes);
    std::string window = " --vth 0.35 --from 4.1n --to 36.1n --data-code 50 --trims 0,0,0,0";
    std::string text = run_output(binary + " replay --file " + good + window);
    near("replay_words", figure(text, "replay_words"), 16, 0);
    near("replay_bits", figure(text, "replay_bits"), 512, 0);
    near("replay_errors", figure(text, "replay_errors"), 0, 0);
    near("replay_locked", figure(text, "replay_locked"), 1, 0);
    check("replay_checked_bits", figure(text, "replay_checked_bits") >= 256, text);
    double early_late = figure(text, "replay_early_late");
    check("replay_early_late_agrees", votes != 0 && std::fabs(early_late - votes) <= 4,
          "logic " + show(early_late) + ", samples " + std::to_string(votes));

    std::string swapped = work + "/lane_q3_first.txt";
    write_lane_file(folder, swapped, 50, true, votes);
    text = run_output(binary + " replay --file " + swapped + window);
    check("replay_q3_first_caught", figure(text, "replay_errors") > 0 || figure(text, "replay_locked") == 0, text);
}

// a case that fails and one that cannot be read both stay in the count
void test_logic_bench(const std::string& binary, const std::string& work)
{
    std::string folder = work + "/cases";
    mkdir(folder.c_str(), 0777);
    std::ofstream(folder + "/met.txt") << "reg timeout_calibration = 100\nexpect fail_reason = calibration_timeout\n";
    std::ofstream(folder + "/missed.txt") << "reg timeout_calibration = 100\nexpect fail_reason = calibration_range\n";
    std::ofstream(folder + "/garbled.txt") << "reg timeout_calibration = 1x00\nexpect failed = 1\n";
    std::ofstream(folder + "/unknown.txt") << "set no_such_key = 1\nexpect failed = 1\n";
    std::string text = run_output(binary + " logic --cases " + folder + " --work " + work + "/cases_work");
    near("logic_bench_cases", figure(text, "cases"), 4, 0);
    near("logic_bench_failures", figure(text, "failures"), 3, 0);
    check("logic_bench_met_case", text.find("case met = pass") != std::string::npos, text);
    check("logic_bench_missed_case", text.find("case missed = FAIL") != std::string::npos, text);
}

// trims and trimmed offsets of a search on known offsets, 1.5 mV a step: the search
// ends one step or less below zero, 3.2 - 3 * 1.5 and -2.1 + 1 * 1.5
void test_calibration_results(const std::string& binary, const std::string& work)
{
    std::string folder = work + "/trim_cases";
    mkdir(folder.c_str(), 0777);
    std::ofstream(folder + "/known.txt") << "set offset_d0_mv = 3.2\nset offset_d1_mv = -2.1\n"
                                            "show trim_d0\nshow trimmed_d0_mv\nshow trim_d1\nshow trimmed_d1_mv\n"
                                            "expect locked = 1\n";
    std::ofstream(folder + "/unshown.txt") << "show no_such_result\nexpect locked = 1\n";
    std::ofstream(folder + "/bare.txt") << "show\nexpect locked = 1\n";
    std::string text = run_output(binary + " logic --cases " + folder + " --work " + work + "/trim_work");
    auto shown = [&](const std::string& name) {
        std::size_t at = text.find(" " + name + "=");
        return at == std::string::npos ? std::nan("") : std::atof(text.c_str() + at + name.size() + 2);
    };
    check("calibration_known_pass", text.find("case known = pass") != std::string::npos, text);
    near("calibration_trim_d0", shown("trim_d0"), -3, 0);
    near("calibration_trimmed_d0", shown("trimmed_d0_mv"), -1.3, 1e-6);
    near("calibration_trim_d1", shown("trim_d1"), 1, 0);
    near("calibration_trimmed_d1", shown("trimmed_d1_mv"), -0.6, 1e-6);
    check("calibration_missing_shown", text.find("case unshown = FAIL") != std::string::npos, text);
    check("calibration_bare_show", text.find("case bare = FAIL") != std::string::npos, text);
}

// A TIA that ramps linearly over rise_steps grid steps, centred on each bit
// boundary, into LA stages a thousand times below their limit, so that the
// slicer input is the TIA output. A rising run starts mean * rise into the
// ramp and a falling one (1 - mean) * rise into it, so every crossing lies
// rise / 254 after its boundary when rising and as far before it when falling.
FrontEnd ramp_front_end(double swing_ua, double zt_ohm, int rise_steps)
{
    FrontEnd front_end;
    front_end.step_start = -0.5 * rise_steps * grid_step;
    front_end.tia_final = swing_ua * 1e-6 * zt_ohm;
    for (int n = 0; n <= rise_steps + 2; ++n)
        front_end.tia_step.push_back(front_end.tia_final * std::min(1.0, static_cast<double>(n) / rise_steps));
    for (Stage& stage : front_end.stages)
        stage = Stage{1e3, 1e3, {1.0}, 0.0};
    front_end.level_per_mv = 0.0;
    front_end.vdd = 0.7;
    front_end.zt_ohm = zt_ohm;
    return front_end;
}

// every code at the same instants, d0 in the middle of a bit, d1 a bit later
// and the edge slicers between them
Parameters flat_clock(Parameters parameters)
{
    for (int code = 0; code < 64; ++code) {
        parameters.instant_ps[d0][code] = 31.25;
        parameters.instant_ps[d1][code] = 93.75;
        parameters.instant_ps[e0][code] = 62.5;
        parameters.instant_ps[e1][code] = 0.0;
    }
    return parameters;
}

constexpr double ramp_swing_ua = 125.0;
constexpr double ramp_zt_ohm = 600.0;
constexpr int ramp_steps = 16;

// 125 uA over 16 grid steps (15.625 ps) is 8 uA/ps at every crossing. The
// first rise, from the mean level, starts before the pattern and is not
// counted, because the ramp is centred on its boundary.
void test_crossing_slope(const std::string& folder)
{
    Parameters parameters = load_parameters(folder);
    FrontEnd front_end = ramp_front_end(ramp_swing_ua, ramp_zt_ohm, ramp_steps);
    Supply supply(parameters, false);
    Waveform waveform(front_end, supply, Source{});
    waveform.at(200e-9);
    near("slope_of_known_ramp", waveform.tia_slope_ua_per_ps(), 8.0, 1e-9);

    FrontEnd slower = ramp_front_end(ramp_swing_ua, ramp_zt_ohm, 2 * ramp_steps);
    Waveform slow(slower, supply, Source{});
    slow.at(200e-9);
    near("slope_of_ramp_twice_as_long", slow.tia_slope_ua_per_ps(), 4.0, 1e-9);

    // 3.2 uA over 8 uA/ps is 0.4 ps, with 0.3 ps of clock jitter 0.5 ps rms
    parameters.figures.input_noise_ua = 3.2;
    parameters.figures.clock_jitter_ps = 0.3;
    Model model(parameters);
    model.front_end = front_end;
    Conditions quiet;
    quiet.aggressor = false;
    Lane lane(model, quiet);
    lane.cycles(400);
    near("lane_random_jitter_from_slope", lane_rj_ps(model, lane), 0.5, 1e-9);
}

// -0.03 ps/mV of the synthetic set on a die held 20 mV below vdd samples 0.6 ps later
void test_clock_shift(const std::string& folder)
{
    Parameters parameters = flat_clock(load_parameters(folder));
    near("clock_shift_figure", parameters.figures.clk_delay_ps_per_mv, -0.03, 0.0);
    for (double& v : parameters.supply.columns[parameters.supply.column("v(vdie)")])
        v = parameters.figures.vdd - 0.020;
    Model model(parameters);
    model.front_end = ramp_front_end(ramp_swing_ua, ramp_zt_ohm, ramp_steps);

    auto sample_times = [&](bool aggressor) {
        Conditions conditions;
        conditions.aggressor = aggressor;
        Lane lane(model, conditions);
        lane.record = true;
        lane.cycles(16);
        std::vector<double> times;
        for (const DataSample& sample : lane.samples)
            times.push_back(sample.time);
        return times;
    };
    std::vector<double> nominal = sample_times(false);
    std::vector<double> drooped = sample_times(true);
    check("clock_shift_samples", nominal.size() == 128 && drooped.size() == nominal.size(),
          std::to_string(nominal.size()) + " and " + std::to_string(drooped.size()) + " samples");
    double least = 1.0, greatest = -1.0;
    for (std::size_t k = 0; k < std::min(nominal.size(), drooped.size()); ++k) {
        least = std::min(least, drooped[k] - nominal[k]);
        greatest = std::max(greatest, drooped[k] - nominal[k]);
    }
    near("clock_shift_least", least * 1e12, 0.6, 1e-6);
    near("clock_shift_greatest", greatest * 1e12, 0.6, 1e-6);
    if (!nominal.empty())
        near("clock_shift_none_at_vdd", nominal[0], 31.25e-12, 1e-18);
}

// d0 on clock edge n samples the middle of bit 2n - 16 (the pattern starts at
// edge 8) and d1 the bit after it, and edge j of a cycle fills slot j. The
// edge slicers' thresholds lie beyond the swing, so e0 always reads 0 and e1
// always 1.
void test_stream_map(const std::string& folder)
{
    Parameters parameters = flat_clock(load_parameters(folder));
    for (double& mv : parameters.threshold_mv[e0])
        mv = 500.0;
    for (double& mv : parameters.threshold_mv[e1])
        mv = -500.0;
    Model model(parameters);
    model.front_end = ramp_front_end(ramp_swing_ua, ramp_zt_ohm, ramp_steps);
    Conditions quiet;
    quiet.aggressor = false;
    Lane lane(model, quiet);
    Pattern pattern{Source{}};

    bool d0_right = true, d1_right = true, e0_right = true, e1_right = true;
    std::string first;
    for (long cycle = 0; cycle < 40; ++cycle) {
        Bundle bundle = lane.sample_cycle();
        for (int j = 0; j < 4; ++j) {
            long bit = 2 * (4 * cycle + j) - 16;
            int d0_bit = bit >= 0 ? pattern.bit(bit) : 0;
            int d1_bit = bit + 1 >= 0 ? pattern.bit(bit + 1) : 0;
            d0_right = d0_right && ((bundle.d0q >> j) & 1) == d0_bit;
            d1_right = d1_right && ((bundle.d1q >> j) & 1) == d1_bit;
            if (cycle == 2)
                first += std::to_string((bundle.d0q >> j) & 1) + std::to_string((bundle.d1q >> j) & 1);
        }
        e0_right = e0_right && bundle.e0q == 0x0;
        e1_right = e1_right && bundle.e1q == 0xf;
        lane.cycle();
    }
    check("stream_first_word", first == "11111110", first);
    check("stream_d0_even_bits", d0_right);
    check("stream_d1_odd_bits", d1_right);
    check("stream_e0_own_slots", e0_right);
    check("stream_e1_own_slots", e1_right);
}

// Samples in the middle of every bit of eight PRBS7 periods, at 4 ps rms. The
// eye is open from rise / 254 to UI - rise / 254. A run of ones has both its
// margins UI / 2 - rise / 254 and a run of zeros UI / 2 + rise / 254, and the
// next crossing out lies a UI further, past 23 sigma. A period holds 32 runs
// of each over 127 bits.
void test_analysis(const std::string& folder)
{
    Parameters parameters = flat_clock(load_parameters(folder));
    Model model(parameters);
    model.front_end = ramp_front_end(ramp_swing_ua, ramp_zt_ohm, ramp_steps);
    Conditions quiet;
    quiet.aggressor = false;
    Lane lane(model, quiet);
    lane.cycles(3);
    lane.record = true;
    lane.cycles(127);
    check("analysis_samples", lane.samples.size() == 8 * 127, std::to_string(lane.samples.size()));

    const double sigma = 4e-12;
    Analysis analysis = analyse(lane, sigma * 1e12, MarginGaps{});
    const double ui = 62.5e-12, rise = ramp_steps * ui / 64;
    const double closest = ui / 2 - rise / 254, farther = ui / 2 + rise / 254;
    auto tail = [](double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); };
    near("analysis_eye_height", analysis.eye.height, ramp_swing_ua * 1e-6 * ramp_zt_ohm, 1e-9);
    near("analysis_eye_early", analysis.eye.early * 1e12, rise / 254 * 1e12, 1e-6);
    near("analysis_eye_late", analysis.eye.late * 1e12, (ui - rise / 254) * 1e12, 1e-6);
    near("analysis_eye_width", analysis.eye.width * 1e12, (ui - rise / 127) * 1e12, 1e-6);
    Margins margins = eye_margins(analysis.eye, ui / 2, ui);
    near("analysis_eye_margin_early", margins.early * 1e12, closest * 1e12, 1e-6);
    near("analysis_eye_margin_late", margins.late * 1e12, closest * 1e12, 1e-6);
    near("analysis_margin_sigma", analysis.margin_sigma, closest / sigma, 1e-6);
    near("analysis_error_rate", analysis.log10_error_rate, std::log10(64.0 / 127.0 * (tail(closest / sigma) + tail(farther / sigma))), 1e-6);
    near("analysis_phase_error", analysis.peak_phase_error_ps, 0.0, 1e-6);
    near("analysis_wrong", static_cast<double>(analysis.wrong), 0.0, 0.0);
}

// a neighbour pad ramp of P over T into a victim step of R ohms: C R P / T while it
// ramps and nothing after
void test_coupled_ramp()
{
    const double farads = 2e-15, ohms = -600.0, height = 0.012;
    const int ramp_steps = 10, step_at = 30;
    std::vector<double> pad(120), step(120);
    for (int m = 0; m < 120; ++m) {
        pad[m] = height * std::clamp((m - 10.0) / ramp_steps, 0.0, 1.0);
        step[m] = m >= step_at ? ohms : 0.0;
    }
    std::vector<double> y = coupled_response(pad, step, farads);
    double expected = farads * ohms * height / (ramp_steps * grid_step);
    near("coupled_ramp_during", y[step_at + 15] * 1e3, expected * 1e3, 1e-9);
    near("coupled_ramp_last_step", y[step_at + 20] * 1e3, expected * 1e3, 1e-9);
    near("coupled_ramp_before", y[step_at + 10] * 1e3, 0.0, 1e-12);
    near("coupled_ramp_after", y[step_at + 21] * 1e3, 0.0, 1e-12);
    double area = 0.0;
    for (double v : y)
        area += v * grid_step;
    near("coupled_ramp_area", area, farads * ohms * height, 1e-6 * std::fabs(farads * ohms * height));
}

Table pair_table(const std::vector<std::string>& names, const std::function<std::vector<double>(double)>& row)
{
    Table table;
    table.path = "pair table";
    table.names = names;
    table.columns.assign(names.size(), {});
    for (long n = 0; n <= 2600; ++n) {
        double t = n * 1e-12;
        std::vector<double> values = row(t);
        table.columns[0].push_back(t);
        for (std::size_t c = 1; c < names.size(); ++c)
            table.columns[c].push_back(values[c - 1]);
    }
    return table;
}

// The same ramp from pair tables, through the loader's step and the waveform: the
// victim holds ones, and the neighbour's falls give -C R P / T at their boundaries.
void test_coupled_waveform(const std::string& folder)
{
    Parameters parameters = load_parameters(folder);
    const double t_step = parameters.figures.t_step, delta = parameters.figures.step_delta;
    const double farads = 2e-15, ohms = -600.0, pad_height = 0.012, current = 1e-6;
    PairParameters pair;
    pair.pad_coupling_f = farads;
    pair.coupling_step_a = current;
    pair.pad_step = pair_table({"time", "v(inp)", "v(inn)"}, [&](double t) {
        double ramp = std::clamp((t - t_step) / 10e-12, 0.0, 1.0);
        return std::vector<double>{0.35 + pad_height * delta * ramp, 0.35};
    });
    auto step_table = [&](double sign) {
        return pair_table({"time", "v(tiap)", "v(tian)", "v(slp)", "v(sln)"}, [&, sign](double t) {
            double v = t >= t_step + 5e-12 - 1e-15 ? sign * ohms * current : 0.0;
            return std::vector<double>{0.35 + v / 2, 0.35 - v / 2, 0.45 + 20 * v, 0.45 - 20 * v};
        });
    };
    pair.shielded = step_table(1.0);
    pair.illuminated = step_table(-1.0);
    Coupling coupling = build_coupling(pair, parameters.figures, Pad::shielded);
    near("coupling_tia_step_peak", coupling.tia_step_peak_ohm, 600.0, 1e-6);
    near("coupling_slicer_step_peak", coupling.slicer_step_peak_ohm, 24000.0, 1e-3);

    FrontEnd front_end = ramp_front_end(ramp_swing_ua, ramp_zt_ohm, ramp_steps);
    Supply supply(parameters, false);
    Source ones;
    ones.still = true;
    Waveform alone(front_end, supply, ones);
    Waveform coupled(front_end, supply, ones, &coupling, Source{});
    double expected = farads * ohms * pad_height / 10e-12;
    double boundary = 1e-9 + 7 * 62.5e-12;
    near("coupled_waveform_at_fall", (coupled.at(boundary) - alone.at(boundary)) * 1e3, -expected * 1e3, 0.01 * std::fabs(expected) * 1e3);
    near("coupled_waveform_at_rise", (coupled.at(boundary + 6 * 62.5e-12) - alone.at(boundary + 6 * 62.5e-12)) * 1e3, expected * 1e3,
         0.01 * std::fabs(expected) * 1e3);
    near("coupled_waveform_between", (coupled.at(boundary + 31.25e-12) - alone.at(boundary + 31.25e-12)) * 1e3, 0.0, 1e-6);

    must_fail("coupling_quiet_pad", [&] { build_coupling(pair, parameters.figures, Pad::illuminated); });
}

void test_pattern_offset(const std::string& folder)
{
    Pattern plain{Source{}};
    Source moved;
    moved.offset = 5;
    moved.phase = 0.375;
    Pattern shifted{moved};
    bool same = true;
    for (long k = 0; k < 300; ++k)
        same = same && shifted.bit(k) == plain.bit(k + 5);
    check("pattern_offset_bits", same);
    std::string first;
    for (long k = 0; k < 8; ++k)
        first += std::to_string(shifted.bit(k));
    check("pattern_offset_first_bits", first == "11000000", first);
    near("pattern_phase_time", shifted.time(10), 1e-9 + 10.375 * 62.5e-12, 1e-18);
    near("pattern_phase_before_start", shifted.time(-2), 1e-9 - 1.625 * 62.5e-12, 1e-18);
    near("pattern_offset_mean_before_start", shifted.level(-1), 64.0 / 127.0, 0.0);
    near("pattern_phase_nearest", static_cast<double>(shifted.nearest(shifted.time(500) + 40e-12, 40e-12)), 500, 0);
    near("pattern_phase_nearest_late", static_cast<double>(shifted.nearest(shifted.time(500) + 20e-12, 0.0)), 500, 0);
    Source stretched = moved;
    stretched.ppm = 100.0;
    near("pattern_phase_with_ppm", Pattern{stretched}.time(10000) - 1e-9, 10000.375 * 62.5e-12 * 1.0001, 1e-18);

    Source last;
    last.offset = 126;
    check("pattern_offset_126_wraps", Pattern{last}.bit(1) == plain.bit(0) && Pattern{last}.bit(0) == plain.bit(126));
    for (auto [offset, phase] : {std::pair<int, double>{127, 0.0}, {-1, 0.0}, {0, 1.0}, {0, -0.01}}) {
        Source bad;
        bad.offset = offset;
        bad.phase = phase;
        must_fail("pattern_rejects_" + std::to_string(offset) + "_" + show(phase), [bad] { Pattern{bad}; });
    }

    // no offset and no phase leave the waveform as it was
    Parameters parameters = load_parameters(folder);
    FrontEnd front_end = build_front_end(parameters);
    Supply supply(parameters, true);
    Waveform before(front_end, supply, Source{});
    Source zero;
    zero.offset = 0;
    zero.phase = 0.0;
    Waveform after(front_end, supply, zero);
    bool equal = true;
    for (double t = 0.0; t < 12e-9; t += 0.7e-12)
        equal = equal && before.at(t) == after.at(t);
    check("pattern_zero_offset_unchanged", equal);
}

void copy_pair_folder(const std::string& from, const std::string& to)
{
    copy_folder(from, to);
    for (const char* name : {"pad_step.txt", "coupling_shielded.txt", "coupling_illuminated.txt", "pair.txt"}) {
        std::ifstream in(from + "/" + name);
        std::ofstream out(to + "/" + name);
        out << in.rdbuf();
    }
}

void test_pair_files(const std::string& good, const std::string& work)
{
    Figures figures = read_figures(good + "/figures.txt");
    guarded("pair_good", [&] {
        PairParameters pair = load_pair(good, figures);
        near("pair_good", pair.pad_coupling_f, 1e-15, 1e-27);
    });
    auto broken = [&](const std::string& name, const std::function<void(const std::string&)>& change) {
        std::string folder = work + "/" + name;
        copy_pair_folder(good, folder);
        change(folder);
        must_fail(name, [&] { load_pair(folder, figures); });
    };
    for (const char* file : {"pad_step.txt", "coupling_shielded.txt", "coupling_illuminated.txt", "pair.txt"})
        broken(std::string("pair_without_") + file, [file](const std::string& folder) { std::remove((folder + "/" + file).c_str()); });
    broken("pair_without_capacitance", [](const std::string& folder) { std::ofstream(folder + "/pair.txt") << "coupling_step_a = 1e-6\n"; });
    broken("pair_garbled_step", [](const std::string& folder) {
        std::ofstream(folder + "/pair.txt") << "pad_coupling_f = 1e-15\ncoupling_step_a = 1u6\n";
    });
    broken("pair_negative_capacitance", [](const std::string& folder) {
        std::ofstream(folder + "/pair.txt") << "pad_coupling_f = -1e-15\ncoupling_step_a = 1e-6\n";
    });
    broken("pair_missing_column", [](const std::string& folder) {
        edit_file(folder + "/pad_step.txt", [](std::string text) { return replace_first(text, "v(inn)", "v(inx)"); });
    });
    broken("pair_garbled_row", [](const std::string& folder) {
        edit_file(folder + "/coupling_shielded.txt", [](std::string text) { return replace_first(text, "\n1.000000000e-12 ", "\n1.000000000e-12x "); });
    });
    broken("pair_short_table", [](const std::string& folder) {
        edit_file(folder + "/coupling_illuminated.txt", [](std::string text) {
            std::size_t at = 0;
            for (int row = 0; row < 1800; ++row)
                at = text.find('\n', at) + 1;
            return text.substr(0, at);
        });
    });
}

// A lane's eye on the ramp front end, its neighbour at the same alignment so that every
// edge meets one of the neighbour's. The neighbour's pad ramp of P over T into the TIA
// step's ramp of R over T gives a triangle of height h = C P R / T and half width T about
// the edge, so the crossing at t0 on the slope S moves to (S t0 - h) / (S - h / T).
void test_coupled_eye(const std::string& work)
{
    std::string folder = work + "/pair_ramps";
    write_synthetic(folder, {{"pad_tau_ps", 0.0}, {"coupling_tau_ps", 0.0}, {"pad_coupling_ff", 20.0}, {"pad_inn_mv", -6.0}});
    Parameters parameters = load_parameters(folder);
    Model model(parameters);
    model.front_end = ramp_front_end(ramp_swing_ua, ramp_zt_ohm, ramp_steps);
    model.add_pair(load_pair(folder, parameters.figures));

    const double ui = 62.5e-12, rise = ramp_steps * ui / 64, slope = ramp_swing_ua * 1e-6 * ramp_zt_ohm / rise;
    const double farads = 20e-15, ramp = 10e-12, coupling_ohm = 600.0;
    auto eye_with = [&](std::optional<Pad> pad) {
        Conditions conditions;
        conditions.aggressor = false;
        if (pad)
            conditions.neighbour = Neighbour{Source{}, *pad};
        Lane lane(model, conditions);
        return data_eye(lane.waveform, 64, 254);
    };
    Eye alone = eye_with(std::nullopt);
    near("coupled_eye_alone_early", alone.early * 1e12, rise / 254 * 1e12, 1e-6);

    for (auto [pad, name, pad_mv, sign] : {std::tuple<Pad, std::string, double, double>{Pad::shielded, "shielded", 12.0, -1.0},
                                           {Pad::illuminated, "illuminated", -6.0, 1.0}}) {
        double h = farads * pad_mv * 1e-3 * sign * coupling_ohm / ramp;
        double rising = (slope * rise / 254 - h) / (slope - h / ramp);
        double falling = (-slope * rise / 254 - h) / (slope - h / ramp);
        Eye eye = eye_with(pad);
        near("coupled_eye_" + name + "_early", eye.early * 1e12, rising * 1e12, 0.01);
        near("coupled_eye_" + name + "_late", eye.late * 1e12, (ui + falling) * 1e12, 0.01);
        near("coupled_eye_" + name + "_height", eye.height * 1e3, alone.height * 1e3, 1e-6);
    }
}

// unequal heights and margins, in both orders, and ties within 1e-6 mV
void test_pair_extremes()
{
    auto both_orders = [](const std::string& name, std::vector<PairPoint> points, std::pair<int, int> worst, std::pair<int, int> best) {
        for (int order = 0; order < 2; ++order) {
            PairExtremes extremes = pair_extremes(points);
            std::string label = name + (order ? "_reversed" : "");
            check(label + "_worst", extremes.worst.offset == worst.first && extremes.worst.phase_eighths == worst.second,
                  std::to_string(extremes.worst.offset) + "/" + std::to_string(extremes.worst.phase_eighths));
            check(label + "_best", extremes.best.offset == best.first && extremes.best.phase_eighths == best.second,
                  std::to_string(extremes.best.offset) + "/" + std::to_string(extremes.best.phase_eighths));
            std::reverse(points.begin(), points.end());
        }
    };
    both_orders("pair_pick_heights", {{3, 1, 300.0, 20.0}, {1, 2, 310.0, 15.0}, {2, 0, 290.0, 30.0}}, {2, 0}, {1, 2});
    both_orders("pair_pick_height_over_margin", {{4, 0, 300.0, 10.0}, {5, 0, 300.00001, 40.0}}, {4, 0}, {5, 0});
    both_orders("pair_pick_tied_heights", {{5, 0, 300.0, 20.0}, {6, 0, 300.0000005, 18.0}, {7, 0, 299.9999995, 25.0}}, {6, 0}, {7, 0});
    both_orders("pair_pick_tied_margins", {{7, 0, 300.0, 20.0}, {4, 3, 300.0, 20.0}, {4, 1, 300.0, 20.0}}, {4, 1}, {4, 1});
    must_fail("pair_pick_empty", [] { pair_extremes({}); });
    must_fail("pair_pick_not_finite", [] { pair_extremes({{0, 0, 300.0, 20.0}, {1, 0, std::nan(""), 20.0}}); });
}

// the range stops at the first offset of its sign that does not lock, in any scan order
void test_acquisition_range()
{
    std::vector<Acquisition> scan = {{50, true, 4.6, 0},    {-50, true, 4.6, 0},  {100, true, 4.6, 0},
                                     {-100, false, 40, 3},  {150, false, 40, 3},  {200, true, 4.6, 0}};
    for (int order = 0; order < 2; ++order) {
        std::string label = order ? "_reversed" : "";
        near("acquisition_range_up" + label, acquisition_range(scan, 1.0), 100.0, 0.0);
        near("acquisition_range_down" + label, acquisition_range(scan, -1.0), 50.0, 0.0);
        std::reverse(scan.begin(), scan.end());
    }
    near("acquisition_range_first_fails", acquisition_range({{50, false, 40, 3}, {100, true, 4.6, 0}}, 1.0), 0.0, 0.0);
    near("acquisition_range_no_side", acquisition_range({{50, true, 4.6, 0}}, -1.0), 0.0, 0.0);
}

// the sweep's row at an alignment against train at the same alignment and codes
void test_pair_command(const std::string& folder, const std::string& binary, const std::string& work)
{
    std::string codes = " --apply-code 50 --apply-trims -1,-1,-1,-1";
    std::string table = work + "/pair_sweep.txt";
    std::string text = run_output(binary + " pair-sweep --params " + folder + codes + " --sweep-file " + table);
    near("pair_sweep_alignments", figure(text, "sweep_alignments"), 1016, 0);
    Table rows = read_table(table);
    check("pair_sweep_rows", rows.columns.front().size() == 1016 && rows.names.size() == 4, std::to_string(rows.columns.front().size()));
    double least = 1e9, greatest = -1e9;
    std::size_t lowest = 0;
    for (std::size_t k = 0; k < rows.columns[2].size(); ++k) {
        double height = rows.columns[2][k];
        if (height < least)
            lowest = k;
        least = std::min(least, height);
        greatest = std::max(greatest, height);
    }
    near("pair_sweep_worst_height", figure(text, "worst_eye_height_mv"), least, 1e-3);
    check("pair_sweep_worst_row", figure(text, "worst_offset") == rows.columns[0][lowest] && figure(text, "worst_phase_eighths") == rows.columns[1][lowest],
          text);
    near("pair_sweep_spread", figure(text, "eye_spread_mv"), greatest - least, 1e-5);

    std::size_t row = 5 * 8 + 3;
    check("pair_sweep_row_order", rows.columns[0][row] == 5 && rows.columns[1][row] == 3);
    std::string trained = run_output(binary + " train --params " + folder + codes +
                                     " --neighbour-offset 5 --neighbour-phase 0.375 --neighbour-pad shielded");
    near("pair_sweep_height_as_train", rows.columns[2][row], figure(trained, "model_eye_height_mv"), 0.001);
    double margin = std::min({figure(trained, "model_d0_margin_early_ps"), figure(trained, "model_d0_margin_late_ps"),
                              figure(trained, "model_d1_margin_early_ps"), figure(trained, "model_d1_margin_late_ps")});
    near("pair_sweep_margin_as_train", rows.columns[3][row], margin, 1e-4);
    check("train_prints_coupling", figure(trained, "coupling_tia_peak_mv") > 0.0 && figure(trained, "coupling_tia_step_peak_ohm") > 0.0
                                       && figure(trained, "coupling_slicer_step_peak_ohm") > 0.0, trained);
}

void test_pair_command_line(const std::string& binary, const std::string& work)
{
    auto fails_quietly = [&](const std::string& arguments) {
        std::string out = work + "/pair_command.txt";
        std::string command = binary + " " + arguments + " > " + out + " 2>/dev/null";
        int code = std::system(command.c_str());
        std::ifstream file(out);
        return WIFEXITED(code) && WEXITSTATUS(code) == 1 && file.peek() == std::ifstream::traits_type::eof();
    };
    std::string lone = work + "/one_lane";
    copy_folder(work + "/synth", lone);
    std::string neighbour = " --neighbour-offset 3 --neighbour-phase 0.5 --neighbour-pad shielded";
    check("train_neighbour_without_pair_files", fails_quietly("train --params " + lone + neighbour));
    check("pair_sweep_without_pair_files", fails_quietly("pair-sweep --params " + lone + " --apply-code 50 --apply-trims 0,0,0,0"));
    std::string synth = " --params " + work + "/synth";
    check("train_neighbour_without_pad", fails_quietly("train" + synth + " --neighbour-offset 3 --neighbour-phase 0.5"));
    check("train_neighbour_pad_unknown", fails_quietly("train" + synth + " --neighbour-offset 3 --neighbour-phase 0.5 --neighbour-pad left"));
    check("train_pattern_offset_past_period", fails_quietly("train" + synth + " --pattern-offset 127"));
    check("train_pattern_offset_fraction", fails_quietly("train" + synth + " --pattern-offset 2.5"));
    check("train_pattern_phase_whole_ui", fails_quietly("train" + synth + " --pattern-phase 1"));
    check("pair_sweep_without_codes", fails_quietly("pair-sweep" + synth));
}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_model WORK_DIR LANEMODEL\n");
        return 2;
    }
    std::string work = argv[1];
    std::string binary = argv[2];
    mkdir(work.c_str(), 0777);
    std::string synth = work + "/synth";

    // synthetic set, written by the model's own generator at test time
    guarded("synthetic_set", [&] { write_synthetic(synth, {}); });

    guarded("eye", test_eye);
    guarded("margins", test_margins);
    guarded("rates", test_tails_and_rates);
    guarded("sample_margin", test_sample_margin);
    guarded("clocking", [&] { test_clocking(synth); });
    guarded("front_end", [&] { test_front_end(synth); });
    guarded("edge_delays", [&] { test_edge_delays(synth, work); });
    guarded("waveform", [&] { test_waveform(synth); });
    guarded("parameters", [&] { test_parameters(synth, work); });
    guarded("clock_mismatch", [&] { test_clock_mismatch(synth, work); });
    guarded("margin_gaps", [&] { test_margin_gaps(work); });
    guarded("command_line", [&] { test_command_line(binary, work); });
    guarded("replay", [&] { test_replay(synth, binary, work); });
    guarded("logic_bench", [&] { test_logic_bench(binary, work); });
    guarded("calibration_results", [&] { test_calibration_results(binary, work); });
    guarded("crossing_slope", [&] { test_crossing_slope(synth); });
    guarded("clock_shift", [&] { test_clock_shift(synth); });
    guarded("stream_map", [&] { test_stream_map(synth); });
    guarded("analysis", [&] { test_analysis(synth); });
    guarded("coupled_ramp", test_coupled_ramp);
    guarded("coupled_waveform", [&] { test_coupled_waveform(synth); });
    guarded("pattern_offset", [&] { test_pattern_offset(synth); });
    guarded("pair_files", [&] { test_pair_files(synth, work); });
    guarded("coupled_eye", [&] { test_coupled_eye(work); });
    guarded("pair_extremes", test_pair_extremes);
    guarded("acquisition_range", test_acquisition_range);
    guarded("pair_command", [&] { test_pair_command(synth, binary, work); });
    guarded("pair_command_line", [&] { test_pair_command_line(binary, work); });

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
