#include "commands.hpp"
#include "measure.hpp"
#include "prbs.hpp"
#include "table.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <string>
#include <vector>

namespace {

constexpr int phases = 64;

struct Samples {
    std::vector<int> index;
    std::vector<double> value;
};

Samples sample(const Trace& signal, double t0, double t1, double ui, double phase)
{
    Samples samples;
    double offset = phase / phases * ui;
    for (long k = static_cast<long>(std::ceil(-offset / ui)); ; ++k) {
        double t = t0 + offset + static_cast<double>(k) * ui;
        if (t > t1)
            break;
        if (t < t0)
            continue;
        samples.index.push_back(static_cast<int>(k));
        samples.value.push_back(signal.at(t));
    }
    return samples;
}

struct Opening {
    double ones_min;
    double zeros_max;
    double height() const { return ones_min - zeros_max; }
    double margin() const { return std::min(ones_min, -zeros_max); }
};

int best_match_phase(const Trace& signal, double t0, double t1, double ui, int& shift)
{
    std::vector<double> error_rate(phases);
    std::vector<int> shifts(phases);
    for (int j = 0; j < phases; ++j) {
        Samples samples = sample(signal, t0, t1, ui, j);
        if (samples.value.size() < static_cast<std::size_t>(prbs7_period))
            fail("window holds fewer than one PRBS7 period of unit intervals");
        std::vector<int> bits;
        for (double v : samples.value)
            bits.push_back(v > 0.0 ? 1 : 0);
        Alignment alignment = align_prbs7(bits, false);
        error_rate[j] = static_cast<double>(alignment.errors) / static_cast<double>(bits.size());
        shifts[j] = (alignment.shift - samples.index.front() % prbs7_period + prbs7_period) % prbs7_period;
    }

    // middle of the longest run of best phases, taken around the circle
    double best = *std::min_element(error_rate.begin(), error_rate.end());
    int run_start = 0;
    int run_length = 0;
    for (int j = 0; j < phases; ++j) {
        int length = 0;
        while (length < phases && error_rate[(j + length) % phases] == best)
            ++length;
        if (length > run_length) {
            run_start = j;
            run_length = length;
        }
    }
    int middle = (run_start + run_length / 2) % phases;
    shift = shifts[middle];
    return middle;
}

Opening measure_opening(const Trace& signal, double t0, double t1, double ui, int phase, int shift)
{
    static const std::vector<int> sequence = prbs7(prbs7_period);
    Samples samples = sample(signal, t0, t1, ui, phase);
    Opening opening{std::numeric_limits<double>::infinity(), -std::numeric_limits<double>::infinity()};
    for (std::size_t k = 0; k < samples.value.size(); ++k) {
        int position = ((samples.index[k] + shift) % prbs7_period + prbs7_period) % prbs7_period;
        int bit = sequence[static_cast<std::size_t>(position)];
        if (bit)
            opening.ones_min = std::min(opening.ones_min, samples.value[k]);
        else
            opening.zeros_max = std::max(opening.zeros_max, samples.value[k]);
    }
    return opening;
}

double edge(const std::vector<Opening>& openings, int inside, int outside)
{
    double m_inside = openings[static_cast<std::size_t>(inside)].margin();
    double m_outside = openings[static_cast<std::size_t>(outside)].margin();
    return inside + (outside - inside) * m_inside / (m_inside - m_outside);
}

void write_fold(const std::string& path, const Trace& signal, double t0, double t1, double ui)
{
    std::ofstream file(path);
    if (!file)
        fail("cannot write " + path);
    file << "phase_ps value_mv\n";
    for (std::size_t k = 0; k < signal.time.size(); ++k) {
        double t = signal.time[k];
        if (t < t0 || t > t1)
            continue;
        file << std::fmod(t - t0, ui) * 1e12 << " " << signal.value[k] * 1e3 << "\n";
    }
    if (!file)
        fail("cannot write " + path);
}

}

std::string run_eye(Options& options)
{
    std::string path = options.text("file");
    std::string p_name = options.text("p");
    std::string n_name = options.text("n");
    double rate = options.number("rate");
    double t0 = options.number("from");
    double t1 = options.number("to");
    std::optional<double> sample_time = options.optional_number("sample");
    std::optional<std::string> fold_path = options.optional_text("fold");
    options.finish();

    if (!(rate > 0.0))
        fail("--rate must be positive");
    double ui = 1.0 / rate;
    Table table = read_table(path);
    Trace signal = difference(table.trace(p_name), table.trace(n_name));
    signal.check_window(t0, t1);

    // alignment from the best matching phase
    int shift = 0;
    int aligned_phase = best_match_phase(signal, t0, t1, ui, shift);

    // two unit intervals around it, so that the open run is whole
    std::vector<Opening> openings;
    for (int delta = -phases; delta < phases; ++delta)
        openings.push_back(measure_opening(signal, t0, t1, ui, aligned_phase + delta, shift));
    int count = static_cast<int>(openings.size());

    // tallest phase, middle of a flat top
    int first_tallest = 0;
    for (int k = 1; k < count; ++k)
        if (openings[k].height() > openings[first_tallest].height())
            first_tallest = k;
    int last_tallest = first_tallest;
    while (last_tallest + 1 < count && openings[last_tallest + 1].height() == openings[first_tallest].height())
        ++last_tallest;
    double tallest = 0.5 * (first_tallest + last_tallest);
    int tallest_index = (first_tallest + last_tallest) / 2;

    // open run around the tallest phase
    double early = tallest;
    double late = tallest;
    if (openings[tallest_index].margin() > 0.0) {
        int left = tallest_index;
        while (left > 0 && openings[left - 1].margin() > 0.0)
            --left;
        int right = tallest_index;
        while (right + 1 < count && openings[right + 1].margin() > 0.0)
            ++right;
        early = left > 0 ? edge(openings, left, left - 1) : left;
        late = right + 1 < count ? edge(openings, right, right + 1) : right;
    }

    double step = ui / phases;
    double origin = aligned_phase - phases;
    double center_time = std::fmod((origin + tallest) * step, ui);
    if (center_time < 0.0)
        center_time += ui;

    std::vector<Figure> figures = {
        {"eye_height_mv", openings[tallest_index].height() * 1e3, false},
        {"eye_width_ui", (late - early) / phases, false},
        {"eye_center_ps", center_time * 1e12, false},
    };
    if (sample_time) {
        // the copy of the sampling instant nearest the open run's centre, so
        // that a clock inside the eye has two positive margins
        double position = (*sample_time - t0) / step - origin;
        position -= phases * std::round((position - 0.5 * (early + late)) / phases);
        figures.push_back({"margin_early_ps", (position - early) * step * 1e12, false});
        figures.push_back({"margin_late_ps", (late - position) * step * 1e12, false});
    }
    std::string text = format_figures(figures);

    if (fold_path)
        write_fold(*fold_path, signal, t0, t1, ui);
    return text;
}
