#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

namespace {

std::string directory;

std::vector<int> reference_prbs7(int count)
{
    std::vector<int> bits;
    for (int n = 0; n < count; ++n)
        bits.push_back(n < 7 ? 1 : bits[n - 6] ^ bits[n - 7]);
    return bits;
}

// levels with ramps centred on each boundary
struct Levels {
    std::vector<double> boundary;
    std::vector<double> level;
    double rise;

    double at(double t) const
    {
        double v = level.front();
        for (std::size_t k = 1; k < level.size(); ++k) {
            double t_begin = boundary[k] - rise / 2;
            if (t <= t_begin)
                break;
            double fraction = std::min(1.0, (t - t_begin) / rise);
            v = level[k - 1] + fraction * (level[k] - level[k - 1]);
        }
        return v;
    }
};

std::vector<double> uneven_grid(double t_end, double short_step, double long_step)
{
    std::vector<double> grid;
    double t = 0.0;
    for (int k = 0; t < t_end; ++k) {
        grid.push_back(t);
        t += (k % 2) ? long_step : short_step;
    }
    grid.push_back(t_end);
    return grid;
}

void write(const std::string& name, const std::vector<std::string>& header, const std::vector<double>& grid,
           const std::vector<std::function<double(double)>>& columns)
{
    std::string path = directory + "/" + name;
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) {
        std::perror(path.c_str());
        std::exit(1);
    }
    for (const std::string& word : header)
        std::fprintf(file, " %-15s", word.c_str());
    std::fprintf(file, "\n");
    for (double t : grid) {
        std::fprintf(file, " %.8e", t);
        for (const auto& column : columns)
            std::fprintf(file, " % .8e", column(t));
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

// four demultiplexer outputs at 2 GHz
void write_words(const std::string& name, int flipped_bit, int late_column, double skew)
{
    const double period = 500e-12;
    const double first_edge = 1e-9;
    const int words = 80;
    const double high = 0.7;
    std::vector<int> bits = reference_prbs7(5 + 4 * (words + 2));
    bits.erase(bits.begin(), bits.begin() + 5);
    if (flipped_bit >= 0)
        bits[static_cast<std::size_t>(flipped_bit)] ^= 1;

    Levels clock{{}, {}, 20e-12};
    for (int k = 0; k < 2 * (words + 4); ++k) {
        clock.boundary.push_back(first_edge - period + k * period / 2);
        clock.level.push_back(k % 2 ? 0.0 : high);
    }

    std::vector<Levels> data(4, Levels{{}, {}, 10e-12});
    std::vector<Levels> inverse(4, Levels{{}, {}, 10e-12});
    for (int column = 0; column < 4; ++column)
        for (int w = 0; w < words; ++w) {
            int word = column == late_column ? w - 1 : w;
            int bit = word < 0 ? 0 : bits[static_cast<std::size_t>(4 * word + column)];
            double boundary = first_edge + w * period + skew;
            data[column].boundary.push_back(boundary);
            data[column].level.push_back(bit ? high : 0.0);
            inverse[column].boundary.push_back(boundary);
            inverse[column].level.push_back(bit ? 0.0 : high);
        }

    std::vector<double> grid = uneven_grid(first_edge + words * period, 3e-12, 7e-12);
    std::vector<std::function<double(double)>> columns = {[&](double t) { return clock.at(t); }};
    for (int column = 0; column < 4; ++column)
        columns.push_back([&, column](double t) { return data[column].at(t); });
    for (int column = 0; column < 4; ++column)
        columns.push_back([&, column](double t) { return inverse[column].at(t); });
    write(name, {"time", "v(ck2)", "v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(qb0)", "v(qb1)", "v(qb2)", "v(qb3)"},
          grid, columns);
}

// differential eye at 16 Gb/s
struct EyeShape {
    double amplitude = 0.1;
    double post_cursor = 0.0;
    double rising_delay = 0.0;
    double falling_delay = 0.0;
    int weak_bit = -1;
    double weak_level = 0.0;
    // share of the level lost across each bit: positive falls from the
    // bit's start, negative rises toward its end
    double tilt = 0.0;
    bool clocks = false;
};

void write_eye(const std::string& name, const EyeShape& shape)
{
    const double ui = 62.5e-12;
    const double first_boundary = 1.01e-9;
    const int count = 420;
    std::vector<int> bits = reference_prbs7(37 + count);
    bits.erase(bits.begin(), bits.begin() + 37);

    int weak_bit = shape.weak_bit;
    if (weak_bit >= 0)
        while (bits[static_cast<std::size_t>(weak_bit)] != (shape.weak_level > 0.0 ? 1 : 0))
            ++weak_bit;

    Levels signal{{first_boundary - ui}, {0.0}, 10e-12};
    for (int k = 0; k < count; ++k) {
        double sign = bits[k] ? 1.0 : -1.0;
        double previous = k > 0 ? (bits[k - 1] ? 1.0 : -1.0) : 0.0;
        double level = shape.amplitude * sign + shape.post_cursor * previous;
        if (k == weak_bit)
            level = shape.weak_level;
        double boundary = first_boundary + k * ui;
        if (k > 0 && bits[k] > bits[k - 1])
            boundary += shape.rising_delay;
        if (k > 0 && bits[k] < bits[k - 1])
            boundary += shape.falling_delay;
        signal.boundary.push_back(boundary);
        signal.level.push_back(level);
    }

    auto tilted = [&](double t) {
        double x = std::fmod(t - first_boundary + 4 * ui, ui) / ui;
        double gain = shape.tilt >= 0.0 ? 1.0 - shape.tilt * x : 1.0 + shape.tilt * (1.0 - x);
        return signal.at(t) * gain;
    };
    std::vector<double> grid = uneven_grid(first_boundary + count * ui, 0.7e-12, 1.3e-12);
    auto plus = [&](double t) { return 0.45 + tilted(t) / 2; };
    auto minus = [&](double t) { return 0.45 - tilted(t) / 2; };
    if (!shape.clocks) {
        write(name, {"time", "v(slp)", "v(sln)"}, grid, {plus, minus});
        return;
    }

    // clk_d rises 25 ps into the even bits, clk_db 30 ps into the odd ones
    auto clock = [&](double first_rise) {
        Levels wave{{0.0}, {0.0}, 10e-12};
        for (int k = 0; k < count / 2; ++k) {
            wave.boundary.push_back(first_rise + 2 * k * ui);
            wave.level.push_back(0.7);
            wave.boundary.push_back(first_rise + (2 * k + 1) * ui);
            wave.level.push_back(0.0);
        }
        return wave;
    };
    Levels clk_d = clock(first_boundary + 25e-12);
    Levels clk_db = clock(first_boundary + ui + 30e-12);
    write(name, {"time", "v(slp)", "v(sln)", "v(clk_d)", "v(clk_db)"}, grid,
          {plus, minus, [&](double t) { return clk_d.at(t); }, [&](double t) { return clk_db.at(t); }});
}

// first-order low-pass response and pulse
const double pi = std::acos(-1.0);
const double gain = 120e-6;

void write_lowpass_ac(const std::string& name, double corner)
{
    std::vector<double> grid;
    for (int k = 0; k <= 100; ++k)
        grid.push_back(1e6 * std::pow(10.0, k / 20.0));
    auto response = [corner](double f) { return std::complex<double>(gain) / std::complex<double>(1.0, f / corner); };
    write(name, {"frequency", "i(vdiff)", "i(vdiff)"}, grid,
          {[&](double f) { return response(f).real(); }, [&](double f) { return response(f).imag(); }});
}

void write_lowpass_pulse(const std::string& name, double corner, double sign)
{
    const double ui = 62.5e-12;
    const double rise = 10e-12;
    const double baseline = 3e-6;
    double tau = 1.0 / (2.0 * pi * corner);
    auto ramp = [tau](double t) { return t <= 0.0 ? 0.0 : t - tau * (1.0 - std::exp(-t / tau)); };
    auto pulse = [&](double t) {
        return baseline + sign * gain * (ramp(t) - ramp(t - rise) - ramp(t - ui) + ramp(t - ui - rise)) / rise;
    };
    write(name, {"time", "i(vdiff)"}, uneven_grid(1e-9, 0.4e-12, 1.1e-12), {pulse});
}

// supply current ramp and offset step
void write_supply(const std::string& name, double sign)
{
    write(name, {"time", "v(vdd_die)", "i(vdd)"}, uneven_grid(10e-9, 2e-12, 9e-12),
          {[](double) { return 0.7; }, [sign](double t) { return sign * (5e-3 + 1e-3 * t / 1e-9); }});
}

// die supply of a deck, and a replay 1 mV above it with a flat 3 mV bump of 100 ps at 5 ns
void write_die_supply(const std::string& name, bool replay)
{
    write(name, {"time", "v(vdie)"}, uneven_grid(10e-9, 2e-12, 9e-12),
          {[replay](double t) {
              double ripple = 0.7 - 5e-3 * std::sin(2.0 * pi * 500e6 * t);
              if (!replay)
                  return ripple;
              double bump = 3e-3 * std::clamp((60e-12 - std::fabs(t - 5e-9)) / 10e-12, 0.0, 1.0);
              return ripple + 1e-3 + bump;
          }});
}

// four slicer clocks of one transient to 665 ps at one of three codes, each code with
// its own phase, the last pulse left high when it would not fall in time; every pulse
// moves by its change in ps, and an unsettled one moves its earlier pulses 0.3 ps less
// than its last
void write_clocks(const std::string& name, int code, const std::array<double, 4>& change, bool unsettled = false,
                  bool missing_pulse = false)
{
    const double ps = 1e-12;
    const std::array<double, 4> base = {20.0, 82.5, 51.25, 113.75};
    const std::array<double, 3> phase = {0.0, 50.0, 10.0};
    std::array<Levels, 4> clocks;
    for (int clock = 0; clock < 4; ++clock) {
        Levels& wave = clocks[clock];
        wave.boundary = {0.0};
        wave.level = {0.0};
        wave.rise = 10 * ps;
        std::vector<double> rises;
        for (double r = base[clock] + phase[code] - 125.0; r + 10.0 <= 665.0; r += 125.0)
            if (r >= 10.0)
                rises.push_back(r);
        for (std::size_t k = 0; k < rises.size(); ++k) {
            double shift = change[clock] - (unsettled && k + 1 < rises.size() ? 0.3 : 0.0);
            if (missing_pulse && clock == 1 && k + 1 == rises.size())
                continue;
            wave.boundary.push_back((rises[k] + shift) * ps);
            wave.level.push_back(0.7);
            if (rises[k] + 72.5 > 665.0)
                continue;
            wave.boundary.push_back((rises[k] + shift + 62.5) * ps);
            wave.level.push_back(0.0);
        }
    }
    std::vector<double> grid = uneven_grid(665 * ps, 0.4 * ps, 0.6 * ps);
    write(name, {"time", "v(clk_d)", "v(clk_db)", "v(clk_e)", "v(clk_eb)"}, grid,
          {[&](double t) { return clocks[0].at(t); }, [&](double t) { return clocks[1].at(t); },
           [&](double t) { return clocks[2].at(t); }, [&](double t) { return clocks[3].at(t); }});
}

// one run at the three codes, its files named NAME_0.txt to NAME_2.txt
void write_clock_run(const std::string& name, const std::array<std::array<double, 4>, 3>& change, int unsettled = -1,
                     int missing_pulse = -1)
{
    for (int code = 0; code < 3; ++code)
        write_clocks(name + "_" + std::to_string(code) + ".txt", code, change[code], code == unsettled, code == missing_pulse);
}

void write_step(const std::string& name)
{
    Levels offset{{0.0, 3e-9}, {5e-3, 7e-3}, 10e-12};
    write(name, {"time", "v(offp)", "v(offn)"}, uneven_grid(6e-9, 3e-12, 11e-12),
          {[&](double t) { return 0.5 + offset.at(t) / 2; }, [&](double t) { return 0.5 - offset.at(t) / 2; }});
}


// noise spectra on a grid of 50 points a decade from 120 kHz to 12 GHz
const double boltzmann = 1.380649e-23;

std::vector<double> noise_grid()
{
    std::vector<double> grid;
    for (int k = 0; k <= 250; ++k)
        grid.push_back(1.2e5 * std::pow(10.0, k / 50.0));
    return grid;
}

double lowpass(double f)
{
    return 1.0 / std::sqrt(1.0 + (f / 5e9) * (f / 5e9));
}

// 500 Ohm at 300 K from the input node to ground, read through a 5 GHz low-pass
void write_noise_resistor(const std::string& name)
{
    double density = std::sqrt(4.0 * boltzmann * 300.0 * 500.0);
    write(name, {"frequency", "gain", "onoise_spectrum", "onoise_r.xtest.rknown"}, noise_grid(),
          {[](double f) { return 500.0 * lowpass(f); }, [&](double f) { return density * lowpass(f); },
           [&](double f) { return density * lowpass(f); }});
}

// generators with flat input-referred densities behind a 1 kOhm, 5 GHz readout; the
// output column leaves out the last generator when told to
struct Generator {
    std::string name;
    double input_density;
};

void write_noise_groups(const std::string& name, bool output_short)
{
    const std::vector<Generator> generators = {
        {"onoise_n.xtia.nin_a", 3e-12},      {"onoise_n.xtia.nin_b", 4e-12},
        {"onoise_r.xtia.rfeedback_p", 2e-12}, {"onoise_r.xdet.rlit", 1e-12},
        {"onoise_n.xla.nin1", 6e-12},         {"onoise_n.xbias.nref", 0.5e-12},
    };
    std::vector<std::string> header = {"frequency", "gain", "onoise_spectrum"};
    std::vector<std::function<double(double)>> columns = {[](double f) { return 1e3 * lowpass(f); }};
    double power = 0.0;
    for (std::size_t k = 0; k < generators.size(); ++k)
        if (!output_short || k + 1 < generators.size())
            power += generators[k].input_density * generators[k].input_density;
    columns.push_back([power](double f) { return std::sqrt(power) * 1e3 * lowpass(f); });
    for (const Generator& generator : generators) {
        header.push_back(generator.name);
        double density = generator.input_density;
        columns.push_back([density](double f) { return density * 1e3 * lowpass(f); });
    }
    write(name, header, noise_grid(), columns);
}

// one broken value in an otherwise sound resistor table
void write_noise_broken(const std::string& name, int row, int column, double value)
{
    std::vector<double> grid = noise_grid();
    double density = std::sqrt(4.0 * boltzmann * 300.0 * 500.0);
    auto pick = [&](int c, double f, double sound) {
        if (c == column && std::abs(f - grid[static_cast<std::size_t>(row)]) < 1e-6 * f)
            return value;
        return sound;
    };
    if (column == 0)
        std::swap(grid[static_cast<std::size_t>(row)], grid[static_cast<std::size_t>(row) + 1]);
    write(name, {"frequency", "gain", "onoise_r.xtest.rknown"}, grid,
          {[&](double f) { return pick(1, f, 500.0 * lowpass(f)); },
           [&](double f) { return pick(2, f, density * lowpass(f)); }});
}


// loop gains on the tia_loop bench's grid, 50 points a decade from 1 MHz to 200 GHz;
// a pair is 1 - x^2 + j x / q with x = f / frequency
struct Pair {
    double frequency;
    double q;
};

struct LoopShape {
    double gain;
    std::vector<double> poles;
    std::vector<Pair> pole_pairs = {};
    std::vector<Pair> zero_pairs = {};
    double sign = 1.0;
};

std::complex<double> pair_value(const Pair& pair, double f)
{
    double x = f / pair.frequency;
    return {1.0 - x * x, x / pair.q};
}

std::complex<double> loop_gain(const LoopShape& shape, double f)
{
    std::complex<double> value = shape.sign * shape.gain;
    for (double pole : shape.poles)
        value /= std::complex<double>(1.0, f / pole);
    for (const Pair& pair : shape.pole_pairs)
        value /= pair_value(pair, f);
    for (const Pair& pair : shape.zero_pairs)
        value *= pair_value(pair, f);
    return value;
}

void write_loop(const std::string& name, const LoopShape& shape)
{
    std::vector<double> grid;
    for (int k = 0; k <= 265; ++k)
        grid.push_back(1e6 * std::pow(10.0, k / 50.0));
    write(name, {"frequency", "loop", "loop"}, grid,
          {[&](double f) { return loop_gain(shape, f).real(); }, [&](double f) { return loop_gain(shape, f).imag(); }});
}
}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: generate_cases DIRECTORY\n");
        return 2;
    }
    directory = argv[1];

    write_words("words_clean.txt", -1, -1, -250e-12);
    write_words("words_flip_early.txt", 9, -1, -250e-12);
    write_words("words_flip_late.txt", 301, -1, -250e-12);
    write_words("words_late_q3.txt", -1, 3, -250e-12);
    write_words("words_change_before_edge.txt", -1, -1, -15e-12);
    write_words("words_change_after_edge.txt", -1, -1, -485e-12);

    write_eye("eye_jitter.txt", EyeShape{0.1, 0.0, 6e-12, -2e-12, -1, 0.0});
    write_eye("eye_isi.txt", EyeShape{0.1, 0.02, 0.0, 0.0, -1, 0.0});
    write_eye("eye_weak_one_early.txt", EyeShape{0.1, 0.0, 0.0, 0.0, 24, 0.04});
    write_eye("eye_weak_one_late.txt", EyeShape{0.1, 0.0, 0.0, 0.0, 400, 0.04});
    write_eye("eye_weak_zero_early.txt", EyeShape{0.1, 0.0, 0.0, 0.0, 24, -0.04});
    write_eye("eye_weak_zero_late.txt", EyeShape{0.1, 0.0, 0.0, 0.0, 400, -0.04});
    write_eye("eye_tallest_early.txt", EyeShape{0.1, 0.0, 0.0, 0.0, -1, 0.0, 0.5});
    write_eye("eye_tallest_late.txt", EyeShape{0.1, 0.0, 0.0, 0.0, -1, 0.0, -0.5});
    write_eye("slicer_clocks.txt", EyeShape{0.1, 0.0, 6e-12, -2e-12, -1, 0.0, 0.0, true});

    write_supply("supply.txt", 1.0);
    write_supply("supply_reversed.txt", -1.0);
    write_die_supply("die_deck.txt", false);
    write_die_supply("die_replay.txt", true);
    write_step("offset_step.txt");

    // spacing 1.3 ps, 0.6 ps, and a common shift of 3 ps with no spacing
    const std::array<std::array<double, 4>, 3> matched{};
    const std::array<std::array<double, 4>, 3> wide = {{{0.8, -0.2, -0.4, 0.3}, {0.9, -0.3, -0.4, 0.2}, {0.7, -0.1, -0.5, 0.4}}};
    const std::array<std::array<double, 4>, 3> narrow = {{{0.1, 0.1, 0.1, 0.1}, {0.2, 0.2, -0.4, 0.2}, {0.1, 0.1, 0.1, 0.1}}};
    const std::array<std::array<double, 4>, 3> common = {{{3.0, 3.0, 3.0, 3.0}, {3.0, 3.0, 3.0, 3.0}, {3.0, 3.0, 3.0, 3.0}}};
    write_clock_run("clocks_matched", matched);
    write_clock_run("clocks_wide", wide);
    write_clock_run("clocks_narrow", narrow);
    write_clock_run("clocks_common", common);
    write_clock_run("clocks_unsettled", wide, 1);
    write_clock_run("clocks_missing_pulse", wide, -1, 2);

    write_lowpass_ac("lowpass_ac.txt", 10e9);
    write_lowpass_pulse("lowpass_pulse.txt", 10e9, 1.0);
    write_lowpass_pulse("lowpass_pulse_slow.txt", 5e9, 1.0);
    write_lowpass_pulse("lowpass_pulse_inverted.txt", 10e9, -1.0);

    // two sharp pole pairs share one step of the grid, so the sampled phase falls by
    // nearly 360 degrees there, and the zero pairs restore the gain above them
    const LoopShape three_pole{100.0, {10e6, 1.5e9, 20e9}};
    const LoopShape unstable{1000.0, {10e6, 100e6, 1e9}};
    LoopShape three_pole_inverted = three_pole;
    three_pole_inverted.sign = -1.0;
    LoopShape unstable_inverted = unstable;
    unstable_inverted.sign = -1.0;
    LoopShape phase_step = three_pole;
    phase_step.pole_pairs = {{70.0e6, 1000.0}, {70.5e6, 1000.0}};
    phase_step.zero_pairs = {{50.0e6, 0.7}, {98.7e6, 0.7}};
    write_loop("loop_three_pole.txt", three_pole);
    write_loop("loop_three_pole_inverted.txt", three_pole_inverted);
    write_loop("loop_unstable.txt", unstable);
    write_loop("loop_unstable_inverted.txt", unstable_inverted);
    write_loop("loop_phase_step.txt", phase_step);
    write_loop("loop_resonance.txt", LoopShape{100.0, {10e6}, {{4e9, 6.0}}});
    write_loop("loop_lead.txt", LoopShape{0.02, {5e9, 30e9}, {{15e9, 2.0}}, {{1e9, 0.5}}});
    write_loop("loop_below_0db.txt", LoopShape{0.5, {10e6}});
    write_loop("loop_above_0db_at_end.txt", LoopShape{1e5, {10e6}});

    write_noise_resistor("noise_resistor.txt");
    write_noise_groups("noise_groups.txt", false);
    write_noise_groups("noise_output_short.txt", true);
    write_noise_broken("noise_backwards.txt", 100, 0, 0.0);
    write_noise_broken("noise_negative.txt", 100, 2, -1e-9);
    write_noise_broken("noise_zero_gain.txt", 100, 1, 0.0);
    return 0;
}
