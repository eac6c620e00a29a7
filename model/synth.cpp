#include "synth.hpp"
#include "frontend.hpp"
#include "params.hpp"
#include "waveform.hpp"
#include "../tools/lanemeas/measure.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <utility>
#include <sys/stat.h>
#include <vector>

namespace {

const double pi = std::acos(-1.0);

// first-order response to a linear ramp of the given rise, centred on zero, after a delay;
// no time constant leaves the ramp itself
double ramp_response(double t, double rise, double tau)
{
    if (tau <= 0.0)
        return std::clamp(t / rise + 0.5, 0.0, 1.0);
    auto integral = [tau](double x) { return x <= 0.0 ? 0.0 : x - tau * (1.0 - std::exp(-x / tau)); };
    double a = t + 0.5 * rise;
    return (integral(a) - integral(a - rise)) / rise;
}

class Writer {
public:
    Writer(const std::string& path, const std::string& header) : path(path), file(path)
    {
        if (!file)
            fail("cannot write " + path);
        file << header << "\n";
    }
    void row(const std::vector<double>& values)
    {
        char text[32];
        for (std::size_t k = 0; k < values.size(); ++k) {
            std::snprintf(text, sizeof text, "%.9e", values[k]);
            file << (k ? " " : "") << text;
        }
        file << "\n";
    }
    ~Writer() noexcept(false)
    {
        file.close();
        if (!file)
            fail("cannot write " + path);
    }

private:
    std::string path;
    std::ofstream file;
};

}

std::map<std::string, double> synth_defaults()
{
    return {
        {"t_step", 2e-9},         {"step_delta", 0.1},       {"vdd", 0.7},
        {"input_noise_ua", 2.0},  {"zt_ohm", 600.0},         {"la_level_per_mv", 1e-3},
        {"clk_delay_ps_per_mv", -0.03}, {"clock_jitter_ps", 0.3}, {"aperture_ps", 4.0}, {"edge_shift_ps", 0.0},
        {"swing_ua", 120.0},      {"tia_delay_ps", 15.0},    {"tia_tau_ps", 16.0},
        {"la_swing1_mv", 150.0},  {"la_swing2_mv", 200.0},   {"la_swing3_mv", 160.0},
        {"la_scale1_mv", 40.0},   {"la_scale2_mv", 50.0},    {"la_scale3_mv", 60.0},
        {"la_tau_ps", 6.0},       {"la_delay_ps", 5.0},
        {"ripple_mv", 10.0},      {"clock_offset_ps", 50.0}, {"edge_skew_ps", 0.0},
        {"trim_step_mv", 1.5},    {"offset_d0_mv", 0.0},     {"offset_d1_mv", 0.0},
        {"offset_e0_mv", 0.0},    {"offset_e1_mv", 0.0},
        {"rise_delay_ps", 0.0},   {"fall_delay_ps", 0.0},
        {"pad_coupling_ff", 1.0}, {"coupling_step_ua", 1.0}, {"pad_inp_mv", 12.0},
        {"pad_inn_mv", -2.0},     {"pad_tau_ps", 16.0},      {"coupling_zt_ohm", 600.0},
        {"coupling_tau_ps", 16.0}, {"coupling_la_gain", 40.0},
    };
}

void write_synthetic(const std::string& folder, const std::map<std::string, double>& overrides)
{
    std::map<std::string, double> p = synth_defaults();
    for (const auto& [key, value] : overrides) {
        if (!p.count(key))
            fail("unknown synthetic parameter " + key);
        p[key] = value;
    }
    mkdir(folder.c_str(), 0777);
    double t_step = p["t_step"];
    double ps = 1e-12;

    // figures
    {
        std::ofstream file(folder + "/figures.txt");
        if (!file)
            fail("cannot write " + folder + "/figures.txt");
        for (const char* key : {"t_step", "step_delta", "vdd", "input_noise_ua", "zt_ohm", "la_level_per_mv",
                                "clk_delay_ps_per_mv", "clock_jitter_ps", "aperture_ps", "edge_shift_ps"})
            file << key << " = " << p[key] << "\n";
        file << "corner = synth\n";
    }

    // LA stages: tanh transfer, then first order with a delay
    std::array<double, 3> swing = {p["la_swing1_mv"] * 1e-3, p["la_swing2_mv"] * 1e-3, p["la_swing3_mv"] * 1e-3};
    std::array<double, 3> scale = {p["la_scale1_mv"] * 1e-3, p["la_scale2_mv"] * 1e-3, p["la_scale3_mv"] * 1e-3};
    double la_tau = p["la_tau_ps"] * ps;
    double la_delay = p["la_delay_ps"] * ps;
    const std::string la_header = "time v(lainp) v(lainn) v(la1p) v(la1n) v(la2p) v(la2n) v(slp) v(sln)";
    const double common = 0.45;

    // small step: each stage linear with gain swing / scale, cascaded first orders
    auto la_small = [&](double x_step, double t, int stages) {
        double gain = 1.0;
        for (int j = 0; j < stages; ++j)
            gain *= swing[j] / scale[j];
        double delay = stages * la_delay;
        // cascade of n equal first orders: gamma step response
        double x = (t - delay) / la_tau;
        if (x <= 0.0)
            return 0.0;
        double sum = 0.0, term = 1.0;
        for (int k = 0; k < stages; ++k) {
            sum += term;
            term *= x / (k + 1);
        }
        return x_step * gain * (1.0 - std::exp(-x) * sum);
    };

    {
        Writer step(folder + "/la_step.txt", la_header);
        double x_step = 5e-3;
        for (double t = 0.0; t <= t_step + 1e-9 + 0.5 * ps; t += ps) {
            double u = t >= t_step ? x_step : 0.0;
            std::array<double, 3> y = {la_small(x_step, t - t_step, 1), la_small(x_step, t - t_step, 2), la_small(x_step, t - t_step, 3)};
            step.row({t, common + u / 2, common - u / 2, common + y[0] / 2, common - y[0] / 2,
                      common + y[1] / 2, common - y[1] / 2, common + y[2] / 2, common - y[2] / 2});
        }
    }
    {
        Writer ramp(folder + "/la_ramp.txt", la_header);
        for (double t = 0.0; t <= 3e-9 + 0.5 * ps; t += ps) {
            auto input = [&](double time) { return std::clamp((time - 0.5e-9) / 2e-9, 0.0, 1.0) * 0.5 - 0.25; };
            double x = input(t);
            std::array<double, 3> y;
            double chain = 0.0;
            for (int j = 0; j < 3; ++j) {
                double in = input(t - (j + 1) * (la_delay + la_tau));
                for (int k = 0; k < j; ++k)
                    in = swing[k] * std::tanh(in / scale[k]);
                chain = swing[j] * std::tanh(in / scale[j]);
                y[j] = chain;
            }
            ramp.row({t, common + x / 2, common - x / 2, common + y[0] / 2, common - y[0] / 2,
                      common + y[1] / 2, common - y[1] / 2, common + y[2] / 2, common - y[2] / 2});
        }
    }

    // front end step: TIA first order on a 10 ps ramp starting at t_step, as the block bench
    {
        Writer step(folder + "/frontend_step.txt", "time v(tiap) v(tian) v(la1p) v(la1n) v(la2p) v(la2n) v(slp) v(sln)");
        double size = p["swing_ua"] * 1e-6 * p["zt_ohm"] * p["step_delta"];
        std::size_t count = static_cast<std::size_t>(std::lround((t_step + 3e-9) / ps)) + 1;
        std::vector<std::vector<double>> node(4, std::vector<double>(count, 0.0));
        for (std::size_t n = 0; n < count; ++n)
            node[0][n] = size * ramp_response(n * ps - t_step - 5 * ps - p["tia_delay_ps"] * ps, 10 * ps, p["tia_tau_ps"] * ps);

        // each stage: tanh, delay, then a first order stepped exactly for a linear input
        long delay = std::lround(la_delay / ps);
        double decay = std::exp(-ps / la_tau);
        double ramp_weight = 1.0 - la_tau / ps * (1.0 - decay);
        for (int j = 0; j < 3; ++j)
            for (std::size_t n = 1; n < count; ++n) {
                auto u = [&](long k) { return k < 0 ? 0.0 : swing[j] * std::tanh(node[j][static_cast<std::size_t>(k)] / scale[j]); };
                double now = u(static_cast<long>(n) - delay), then = u(static_cast<long>(n) - 1 - delay);
                node[j + 1][n] = decay * node[j + 1][n - 1] + (1.0 - decay) * then + ramp_weight * (now - then);
            }
        for (std::size_t n = 0; n < count; ++n) {
            double v = node[0][n], y1 = node[1][n], y2 = node[2][n], y3 = node[3][n];
            step.row({n * ps, 0.35 + v / 2, 0.35 - v / 2, common + y1 / 2, common - y1 / 2,
                      common + y2 / 2, common - y2 / 2, common + y3 / 2, common - y3 / 2});
        }
    }

    // die supply: aggressor ripple at 500 MHz and a decaying ring
    {
        Writer supply(folder + "/supply.txt", "time v(vdie)");
        double amplitude = 0.5 * p["ripple_mv"] * 1e-3;
        for (double t = 0.0; t <= 12e-9 + 0.5 * ps; t += ps) {
            double ring = 0.6 * amplitude * std::exp(-t / 5e-9) * std::sin(2 * pi * 225e6 * t);
            supply.row({t, p["vdd"] - amplitude * std::sin(2 * pi * 500e6 * t) - ring});
        }
    }

    {
        Writer clock(folder + "/clock.txt", "code d0_ps d1_ps e0_ps e1_ps");
        for (int code = 0; code < 64; ++code) {
            double phase = p["clock_offset_ps"] + p["aperture_ps"] + code * 125.0 / 64;
            double edge = phase + p["edge_skew_ps"];
            auto wrap = [](double x) { return std::fmod(std::fmod(x, 125.0) + 125.0, 125.0); };
            clock.row({static_cast<double>(code), wrap(phase), wrap(phase + 62.5), wrap(edge), wrap(edge + 62.5)});
        }
    }

    // matched clock path: no change at any code
    {
        Writer mismatch(folder + "/clock_mismatch.txt", "code d0_ps d1_ps e0_ps e1_ps");
        for (int code = 0; code < 64; code += 16)
            mismatch.row({static_cast<double>(code), 0.0, 0.0, 0.0, 0.0});
        std::ofstream file(folder + "/clock_mismatch_figures.txt");
        file << "seed = 0\nseeds = 0\nsigma_mv = 0\n";
        if (!file)
            fail("cannot write " + folder + "/clock_mismatch_figures.txt");
    }

    {
        Writer trim(folder + "/trim.txt", "code d0_mv d1_mv e0_mv e1_mv");
        for (int code = -31; code <= 31; ++code) {
            double step = p["trim_step_mv"] * code;
            trim.row({static_cast<double>(code), p["offset_d0_mv"] + step, p["offset_d1_mv"] + step,
                      p["offset_e0_mv"] + step, p["offset_e1_mv"] + step});
        }
    }

    // pair: the pads on the pattern step, and the TIA and LA on a current into either pad,
    // all on a 10 ps ramp from t_step
    {
        std::ofstream file(folder + "/pair.txt");
        file << "pad_coupling_f = " << p["pad_coupling_ff"] * 1e-15 << "\ncoupling_step_a = " << p["coupling_step_ua"] * 1e-6 << "\n";
        if (!file)
            fail("cannot write " + folder + "/pair.txt");
        double stop = t_step + 0.6e-9 + 0.5 * ps;
        Writer pads(folder + "/pad_step.txt", "time v(inp) v(inn)");
        for (double t = 0.0; t <= stop; t += ps) {
            double rise = p["step_delta"] * ramp_response(t - t_step - 5 * ps, 10 * ps, p["pad_tau_ps"] * ps);
            pads.row({t, 0.35 + p["pad_inp_mv"] * 1e-3 * rise, 0.35 + p["pad_inn_mv"] * 1e-3 * rise});
        }
        for (const auto& [name, sign] : {std::pair<std::string, double>{"shielded", -1.0}, {"illuminated", 1.0}}) {
            Writer step(folder + "/coupling_" + name + ".txt", "time v(tiap) v(tian) v(slp) v(sln)");
            for (double t = 0.0; t <= stop; t += ps) {
                double v = sign * p["coupling_step_ua"] * 1e-6 * p["coupling_zt_ohm"] * ramp_response(t - t_step - 5 * ps, 10 * ps, p["coupling_tau_ps"] * ps);
                double y = p["coupling_la_gain"] * sign * p["coupling_step_ua"] * 1e-6 * p["coupling_zt_ohm"]
                           * ramp_response(t - t_step - 5 * ps - 3 * la_delay, 10 * ps, p["coupling_tau_ps"] * ps + 3 * la_tau);
                step.row({t, 0.35 + v / 2, 0.35 - v / 2, common + y / 2, common - y / 2});
            }
        }
    }

    // slicer input of the lane's first words: the model's own, its edges delayed as given
    {
        Parameters parameters = load_parameters(folder, false);
        FrontEnd front_end = build_front_end(parameters);
        front_end.rise_delay = p["rise_delay_ps"] * ps;
        front_end.fall_delay = p["fall_delay_ps"] * ps;
        Supply supply(parameters, true);
        Waveform waveform(front_end, supply, Source{});
        Writer input(folder + "/slicer_input.txt", "time v(slp) v(sln)");
        for (long n = 0; n <= 4500; ++n) {
            double v = waveform.at(static_cast<double>(n) * ps);
            input.row({static_cast<double>(n) * ps, common + v / 2, common - v / 2});
        }
    }
}
