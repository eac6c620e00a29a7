#include "frontend.hpp"
#include "../tools/lanemeas/measure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace {

constexpr double pre_step = 20e-12;
constexpr double settle_window = 20e-12;
constexpr std::size_t stage_taps = 160;
constexpr double stage_window = 400e-12;

std::vector<double> resample(const Trace& signal, double t0, std::size_t count)
{
    std::vector<double> values(count);
    for (std::size_t n = 0; n < count; ++n)
        values[n] = signal.at(t0 + static_cast<double>(n) * grid_step);
    return values;
}

double baseline(const Trace& signal, double t_step)
{
    double t0 = std::max(signal.time.front(), t_step - pre_step - settle_window);
    double t1 = t_step - pre_step;
    if (!(t1 > t0))
        fail(signal.name + " has no settled time before the step");
    return signal.mean(t0, t1);
}

// symmetric positive definite solve, small systems only
std::vector<double> cholesky_solve(std::vector<std::vector<double>> matrix, std::vector<double> right)
{
    std::size_t size = right.size();
    for (std::size_t j = 0; j < size; ++j) {
        double diagonal = matrix[j][j];
        for (std::size_t k = 0; k < j; ++k)
            diagonal -= matrix[j][k] * matrix[j][k];
        if (!(diagonal > 0.0))
            fail("step response deconvolution is singular");
        matrix[j][j] = std::sqrt(diagonal);
        for (std::size_t i = j + 1; i < size; ++i) {
            double sum = matrix[i][j];
            for (std::size_t k = 0; k < j; ++k)
                sum -= matrix[i][k] * matrix[j][k];
            matrix[i][j] = sum / matrix[j][j];
        }
    }
    for (std::size_t i = 0; i < size; ++i) {
        for (std::size_t k = 0; k < i; ++k)
            right[i] -= matrix[i][k] * right[k];
        right[i] /= matrix[i][i];
    }
    for (std::size_t i = size; i-- > 0;) {
        for (std::size_t k = i + 1; k < size; ++k)
            right[i] -= matrix[k][i] * right[k];
        right[i] /= matrix[i][i];
    }
    return right;
}

Trace differential(const Table& table, const std::string& plus, const std::string& minus)
{
    return difference(table.trace(plus), table.trace(minus));
}

}

TanhFit fit_tanh(const std::vector<double>& input, const std::vector<double>& output)
{
    std::size_t count = input.size();
    if (count < 10 || output.size() != count)
        fail("too few points for the tanh fit");
    double reach = 0.0;
    for (double x : input)
        reach = std::max(reach, std::fabs(x));
    if (!(reach > 0.0))
        fail("the stage input does not move in the ramp");

    auto solve = [&](double scale, TanhFit& fit) {
        double s_pp = 0, s_p = 0, s_py = 0, s_y = 0;
        for (std::size_t n = 0; n < count; ++n) {
            double p = std::tanh(input[n] / scale);
            s_pp += p * p;
            s_p += p;
            s_py += p * output[n];
            s_y += output[n];
        }
        double determinant = s_pp * count - s_p * s_p;
        fit.scale = scale;
        fit.swing = (s_py * count - s_p * s_y) / determinant;
        fit.offset = (s_pp * s_y - s_p * s_py) / determinant;
        double residual = 0.0;
        for (std::size_t n = 0; n < count; ++n) {
            double e = output[n] - fit.swing * std::tanh(input[n] / scale) - fit.offset;
            residual += e * e;
        }
        return residual;
    };

    // coarse log sweep, then golden section between the neighbours
    const int points = 200;
    double low = reach * 1e-3;
    double high = reach * 100.0;
    double ratio = std::pow(high / low, 1.0 / (points - 1));
    TanhFit fit{};
    int best = 0;
    double best_residual = std::numeric_limits<double>::infinity();
    for (int k = 0; k < points; ++k) {
        double residual = solve(low * std::pow(ratio, k), fit);
        if (residual < best_residual) {
            best_residual = residual;
            best = k;
        }
    }
    double a = std::log(low * std::pow(ratio, std::max(best - 1, 0)));
    double b = std::log(low * std::pow(ratio, std::min(best + 1, points - 1)));
    const double golden = 0.5 * (std::sqrt(5.0) - 1.0);
    for (int iteration = 0; iteration < 60; ++iteration) {
        double c = b - golden * (b - a);
        double d = a + golden * (b - a);
        if (solve(std::exp(c), fit) < solve(std::exp(d), fit))
            b = d;
        else
            a = c;
    }
    solve(std::exp(0.5 * (a + b)), fit);
    if (!(fit.swing > 0.0) || !std::isfinite(fit.swing))
        fail("the stage transfer does not rise with its input");
    return fit;
}

std::vector<double> deconvolve(const std::vector<double>& input, const std::vector<double>& output, std::size_t taps)
{
    std::size_t count = input.size();
    std::vector<std::vector<double>> matrix(taps, std::vector<double>(taps, 0.0));
    std::vector<double> right(taps, 0.0);
    for (std::size_t a = 0; a < taps; ++a) {
        for (std::size_t n = a; n < count; ++n)
            right[a] += input[n - a] * output[n];
        for (std::size_t b = 0; b <= a; ++b) {
            double sum = 0.0;
            for (std::size_t n = a; n < count; ++n)
                sum += input[n - a] * input[n - b];
            matrix[a][b] = sum;
            matrix[b][a] = sum;
        }
    }

    // light ridge, so that a smooth input does not make the taps ring
    double trace = 0.0;
    for (std::size_t a = 0; a < taps; ++a)
        trace += matrix[a][a];
    for (std::size_t a = 0; a < taps; ++a)
        matrix[a][a] += 1e-7 * trace / static_cast<double>(taps);
    return cholesky_solve(matrix, right);
}

double FrontEnd::tia_at(double tau) const
{
    double position = (tau - step_start) / grid_step;
    if (position <= 0.0)
        return 0.0;
    std::size_t index = static_cast<std::size_t>(position);
    if (index + 1 >= tia_step.size())
        return tia_final;
    double fraction = position - static_cast<double>(index);
    return tia_step[index] + fraction * (tia_step[index + 1] - tia_step[index]);
}

double Coupling::at(double tau) const
{
    double position = (tau - start) / grid_step;
    if (position <= 0.0)
        return 0.0;
    std::size_t index = static_cast<std::size_t>(position);
    if (index + 1 >= response.size())
        return 0.0;
    double fraction = position - static_cast<double>(index);
    return response[index] + fraction * (response[index + 1] - response[index]);
}

double Coupling::end() const
{
    return start + static_cast<double>(response.size()) * grid_step;
}

double Coupling::peak() const
{
    double largest = 0.0;
    for (double y : response)
        largest = std::max(largest, std::fabs(y));
    return largest;
}

Pad pad_named(const std::string& name)
{
    if (name == "shielded")
        return Pad::shielded;
    if (name == "illuminated")
        return Pad::illuminated;
    fail("pad '" + name + "' is neither shielded nor illuminated");
}

// i = C dv/dt of the neighbour's pad, through the impulse response of the victim's
// step per ampere; pad and step share the grid and their time origin
std::vector<double> coupled_response(const std::vector<double>& pad, const std::vector<double>& step, double farads)
{
    std::size_t count = std::min(pad.size(), step.size());
    std::vector<double> current(count), impulse(count);
    for (std::size_t m = 0; m < count; ++m) {
        current[m] = farads * (pad[m] - (m ? pad[m - 1] : 0.0)) / grid_step;
        impulse[m] = step[m] - (m ? step[m - 1] : 0.0);
    }
    std::vector<double> response(count, 0.0);
    for (std::size_t n = 0; n < count; ++n)
        for (std::size_t m = 0; m <= n; ++m)
            response[n] += current[m] * impulse[n - m];
    return response;
}

// The victim's own pad motion across the coupling capacitance loads its pad by 0.45%
// and is left out. The current step's 10 ps ramp is taken as a step at its middle.
Coupling build_coupling(const PairParameters& pair, const Figures& figures, Pad pad)
{
    Trace neighbour = pair.pad_step.trace(pad == Pad::shielded ? "v(inp)" : "v(inn)");
    const Table& table = pad == Pad::shielded ? pair.shielded : pair.illuminated;
    Trace tia = differential(table, "v(tiap)", "v(tian)");
    Trace slicer = differential(table, "v(slp)", "v(sln)");

    // both referred to the middle of their ramps, as the pattern centres its edges
    double origin = figures.t_step + 0.5 * pattern_rise;
    double start = origin - pre_step;
    double stop = std::min(neighbour.time.back(), tia.time.back());
    std::size_t count = static_cast<std::size_t>((stop - start) / grid_step);
    std::vector<double> pad_voltage = resample(neighbour, start, count);
    std::vector<double> step = resample(tia, start, count);
    double pad_before = baseline(neighbour, origin);
    double tia_before = baseline(tia, origin);
    double pad_reach = 0.0;
    for (double& v : pad_voltage) {
        v = (v - pad_before) / figures.step_delta;
        pad_reach = std::max(pad_reach, std::fabs(v));
    }
    if (!(pad_reach > 1e-9))
        fail(pair.pad_step.path + ": the neighbour's pad does not move with the step");
    for (double& v : step)
        v = (v - tia_before) / pair.coupling_step_a;

    // a product of the differences at m and n - m belongs one grid step before n
    Coupling coupling;
    coupling.start = -2.0 * pre_step - grid_step;
    coupling.response = coupled_response(pad_voltage, step, pair.pad_coupling_f);
    double slicer_before = baseline(slicer, origin);
    coupling.tia_step_peak_ohm = 0.0;
    coupling.slicer_step_peak_ohm = 0.0;
    for (double v : step)
        coupling.tia_step_peak_ohm = std::max(coupling.tia_step_peak_ohm, std::fabs(v));
    for (std::size_t n = 0; n < slicer.time.size(); ++n)
        if (slicer.time[n] >= start)
            coupling.slicer_step_peak_ohm = std::max(coupling.slicer_step_peak_ohm, std::fabs(slicer.value[n] - slicer_before) / pair.coupling_step_a);
    if (!(coupling.tia_step_peak_ohm > 0.0))
        fail(table.path + ": the TIA output does not move with the current step");

    // the settled tail adds nothing but time
    double largest = coupling.peak();
    std::size_t end = coupling.response.size();
    while (end > 1 && std::fabs(coupling.response[end - 1]) < 1e-5 * largest)
        --end;
    coupling.response.resize(std::min(end + 1, coupling.response.size()));
    return coupling;
}

// settled output of the stages for a constant input
double chain_level(const std::array<Stage, 3>& stages, double input)
{
    double x = input;
    for (const Stage& stage : stages)
        x = stage.swing * std::tanh(x / stage.scale);
    return x;
}

FrontEnd build_front_end(const Parameters& parameters)
{
    const Figures& figures = parameters.figures;
    FrontEnd front_end;
    front_end.level_per_mv = figures.la_level_per_mv;
    front_end.vdd = figures.vdd;
    front_end.zt_ohm = figures.zt_ohm;

    // TIA step per unit of pattern. The step's ramp starts at t_step, while the deck's
    // pattern centres every ramp on its bit boundary, so the step is referred to its middle.
    Trace tia = differential(parameters.frontend_step, "v(tiap)", "v(tian)");
    double t_step = figures.t_step + 0.5 * pattern_rise;
    double start = std::max(tia.time.front(), t_step - pre_step);
    double stop = tia.time.back();
    if (!(stop - t_step > 2 * settle_window))
        fail(parameters.frontend_step.path + " ends too soon after t_step");
    double before = baseline(tia, t_step);
    std::size_t count = static_cast<std::size_t>((stop - start) / grid_step);
    front_end.step_start = start - t_step;
    front_end.tia_step = resample(tia, start, count);
    for (double& v : front_end.tia_step)
        v = (v - before) / figures.step_delta;
    front_end.tia_final = (tia.mean(stop - settle_window, stop) - before) / figures.step_delta;
    if (!(std::fabs(front_end.tia_final) > 0.0))
        fail(parameters.frontend_step.path + ": the TIA output does not move with the step");

    // the settled tail adds nothing but time
    std::size_t end = front_end.tia_step.size();
    while (end > 1 && std::fabs(front_end.tia_step[end - 1] - front_end.tia_final) < 1e-4 * std::fabs(front_end.tia_final))
        --end;
    front_end.tia_step.resize(std::min(end + 1, front_end.tia_step.size()));

    // LA stages: own linear response, then DC transfer at that delay
    const std::array<std::array<std::string, 4>, 3> names = {{
        {"v(lainp)", "v(lainn)", "v(la1p)", "v(la1n)"},
        {"v(la1p)", "v(la1n)", "v(la2p)", "v(la2n)"},
        {"v(la2p)", "v(la2n)", "v(slp)", "v(sln)"},
    }};
    double la_step_time = figures.t_step;
    for (std::size_t j = 0; j < 3; ++j) {
        Trace step_in = differential(parameters.la_step, names[j][0], names[j][1]);
        Trace step_out = differential(parameters.la_step, names[j][2], names[j][3]);
        double from = std::max(step_in.time.front(), la_step_time - pre_step);
        double to = std::min(step_in.time.back(), la_step_time + stage_window);
        std::size_t points = static_cast<std::size_t>((to - from) / grid_step);
        if (points < 2 * stage_taps)
            fail(parameters.la_step.path + " holds too little after t_step");
        std::vector<double> x = resample(step_in, from, points);
        std::vector<double> y = resample(step_out, from, points);
        double x0 = baseline(step_in, la_step_time);
        double y0 = baseline(step_out, la_step_time);
        for (std::size_t n = 0; n < points; ++n) {
            x[n] -= x0;
            y[n] -= y0;
        }
        std::vector<double> response = deconvolve(x, y, stage_taps);
        double gain = 0.0;
        for (double h : response)
            gain += h;
        if (!(gain > 0.0))
            fail(parameters.la_step.path + ": stage " + std::to_string(j + 1) + " has no positive small-signal gain");
        double delay = 0.0;
        for (std::size_t m = 0; m < response.size(); ++m) {
            response[m] /= gain;
            delay += response[m] * static_cast<double>(m) * grid_step;
        }

        Trace ramp_in = differential(parameters.la_ramp, names[j][0], names[j][1]);
        Trace ramp_out = differential(parameters.la_ramp, names[j][2], names[j][3]);
        std::vector<double> inputs;
        std::vector<double> outputs;
        for (std::size_t n = 0; n < ramp_out.time.size(); ++n) {
            double t = ramp_out.time[n] - delay;
            if (t < ramp_in.time.front())
                continue;
            inputs.push_back(ramp_in.at(t));
            outputs.push_back(ramp_out.value[n]);
        }
        TanhFit fit = fit_tanh(inputs, outputs);
        front_end.stages[j] = Stage{fit.swing, fit.scale, response, delay};
    }

    // The offset loop settles at the PRBS7 mean with a residual, which the limiting
    // stages turn into rising and falling crossings of unequal delay. The LA input
    // therefore carries the offset that gives the slicer input's level there.
    Trace slicer = differential(parameters.frontend_step, "v(slp)", "v(sln)");
    double level = baseline(slicer, t_step);
    double reach = front_end.stages[0].scale * 10.0;
    if (!(std::fabs(level) < 0.9 * std::fabs(chain_level(front_end.stages, reach))))
        fail(parameters.frontend_step.path + ": the slicer input's level at the PRBS7 mean lies near the LA's limit");
    double low = -reach, high = reach;
    for (int iteration = 0; iteration < 100; ++iteration) {
        double middle = 0.5 * (low + high);
        (chain_level(front_end.stages, middle) < level ? low : high) = middle;
    }
    front_end.la_offset = 0.5 * (low + high);
    return front_end;
}

// the whole chain against the measured slicer-input step of frontend_step
double step_error_pct(const FrontEnd& front_end, const Parameters& parameters)
{
    const Figures& figures = parameters.figures;
    Trace measured = differential(parameters.frontend_step, "v(slp)", "v(sln)");
    double origin = figures.t_step + 0.5 * pattern_rise;
    double before = baseline(measured, origin);
    double start = front_end.step_start;
    std::size_t count = static_cast<std::size_t>((measured.time.back() - origin - start) / grid_step);

    // the input before the window holds its first value
    std::vector<double> signal(count);
    for (std::size_t n = 0; n < count; ++n)
        signal[n] = front_end.la_offset + figures.step_delta * front_end.tia_at(start + static_cast<double>(n) * grid_step);
    for (const Stage& stage : front_end.stages) {
        std::vector<double> shaped(count, 0.0);
        for (std::size_t n = 0; n < count; ++n)
            for (std::size_t m = 0; m < stage.response.size(); ++m)
                shaped[n] += stage.response[m] * stage.swing * std::tanh(signal[m <= n ? n - m : 0] / stage.scale);
        signal = shaped;
    }
    double settled = chain_level(front_end.stages, front_end.la_offset);
    for (double& v : signal)
        v -= settled;

    double peak = 0.0, worst = 0.0;
    for (std::size_t n = 0; n < count; ++n) {
        double truth = measured.at(origin + start + static_cast<double>(n) * grid_step) - before;
        peak = std::max(peak, std::fabs(truth));
        worst = std::max(worst, std::fabs(signal[n] - truth));
    }
    if (!(peak > 0.0))
        fail(parameters.frontend_step.path + ": the slicer input does not move with the step");
    return 100.0 * worst / peak;
}

// die supply resampled onto the model grid, its last period repeated
Supply::Supply(const Parameters& parameters, bool aggressor) : vdd(parameters.figures.vdd), quiet(!aggressor)
{
    Trace trace = parameters.supply.trace("v(vdie)");
    period_start = trace.time.back() - supply_period;
    std::size_t count = static_cast<std::size_t>(trace.time.back() / grid_step);
    die = resample(trace, 0.0, count);
    period_start = std::floor(period_start / grid_step) * grid_step;
}

double Supply::at(double t) const
{
    if (quiet)
        return vdd;
    if (t < 0.0)
        t = 0.0;
    if (t > period_start)
        t = period_start + std::fmod(t - period_start, supply_period);
    double position = t / grid_step;
    std::size_t index = static_cast<std::size_t>(position);
    if (index + 1 >= die.size())
        return die.back();
    double fraction = position - static_cast<double>(index);
    return die[index] + fraction * (die[index + 1] - die[index]);
}

void set_line_rate(double rate)
{
    if (!(rate >= 1e9 && rate <= 40e9))
        fail("the line rate must lie between 1e9 and 40e9 b/s");
    unit_interval = 1.0 / rate;
    clock_period = 2.0 / rate;
    clock_period_ps = 2e12 / rate;
    grid_step = unit_interval / grid_per_ui;
    supply_period = 32.0 / rate;
}
