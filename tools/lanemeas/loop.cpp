#include "commands.hpp"
#include "measure.hpp"
#include "table.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>
#include <vector>

namespace {

const double pi = std::acos(-1.0);

// into (-180, 180]
double wrap_degrees(double angle)
{
    double wrapped = std::fmod(angle, 360.0);
    if (wrapped <= -180.0)
        wrapped += 360.0;
    if (wrapped > 180.0)
        wrapped -= 360.0;
    return wrapped;
}

// cubic through four points, at x
double lagrange(const double (&xs)[4], const double (&ys)[4], double x)
{
    double sum = 0.0;
    for (int i = 0; i < 4; ++i) {
        double term = ys[i];
        for (int j = 0; j < 4; ++j)
            if (j != i)
                term *= (x - xs[j]) / (xs[i] - xs[j]);
        sum += term;
    }
    return sum;
}

struct Crossing {
    double frequency;
    double margin;
};

}

std::string run_loop(Options& options)
{
    std::string path = options.text("file");
    options.finish();

    Table table = read_table(path);
    if (table.names.size() != 3)
        fail(path + " must hold frequency, real and imaginary columns only");
    const std::vector<double>& frequency = table.columns[0];
    std::size_t count = frequency.size();
    if (count < 4)
        fail(path + " has fewer than four rows");

    std::vector<double> gain_db(count);
    std::vector<double> phase(count);
    for (std::size_t k = 0; k < count; ++k) {
        if (!(frequency[k] > 0.0) || (k > 0 && frequency[k] <= frequency[k - 1]))
            fail(path + ": frequencies must be positive and rising");
        std::complex<double> loop(table.columns[1][k], table.columns[2][k]);
        if (!(std::abs(loop) > 0.0))
            fail(path + ": zero loop gain at " + std::to_string(frequency[k]) + " Hz");
        gain_db[k] = 20.0 * std::log10(std::abs(loop));
        phase[k] = std::arg(loop) * 180.0 / pi;
    }
    // the reference is the dc phase, 0 or 180 by the loop's sign
    double reference = 180.0 * std::round(phase.front() / 180.0);
    if (std::fabs(phase.front() - reference) > 20.0)
        fail(path + ": the phase at the lowest frequency is " + std::to_string(phase.front()) +
             " degrees, more than 20 from 0 or 180, so the sweep starts too high to give the loop's sign");
    if (gain_db.back() >= 0.0)
        fail(path + ": the loop gain is not below 0 dB at the highest frequency, so a crossing may lie past the sweep");

    // crossings by cubics in log frequency through the four nearest samples, of dB and of
    // the phase unwrapped the shorter way from sample to sample; a resonance moves the
    // phase by tens of degrees a step of the grid, too much for a straight line
    std::vector<Crossing> crossings;
    for (std::size_t k = 0; k + 1 < count; ++k) {
        bool above = gain_db[k] > 0.0;
        if (above == (gain_db[k + 1] > 0.0))
            continue;
        std::size_t first = std::min(k > 0 ? k - 1 : 0, count - 4);
        double xs[4], dbs[4], phases[4];
        for (std::size_t i = 0; i < 4; ++i) {
            xs[i] = std::log(frequency[first + i]);
            dbs[i] = gain_db[first + i];
            phases[i] = i == 0 ? phase[first] : phases[i - 1] + wrap_degrees(phase[first + i] - phase[first + i - 1]);
        }
        double low = std::log(frequency[k]);
        double high = std::log(frequency[k + 1]);
        for (int step = 0; step < 60; ++step) {
            double middle = 0.5 * (low + high);
            if ((lagrange(xs, dbs, middle) > 0.0) == above)
                low = middle;
            else
                high = middle;
        }
        double log_f = 0.5 * (low + high);
        double margin = wrap_degrees(180.0 + lagrange(xs, phases, log_f) - reference);

        // a rising crossing in the upper half plane is a lead rather than a lag past -1,
        // so it counts by its angle from -1, and the falling crossing after it judges
        // whether the locus passes -1 outside the unit circle
        if (!above)
            margin = std::fabs(margin);
        if (!(margin > -180.0 && margin <= 180.0))
            fail(path + ": margin " + std::to_string(margin) + " lies outside -180 to 180 degrees");
        crossings.push_back({std::exp(log_f), margin});
    }

    // no crossing reads as a margin of 180 at 0 Hz
    Crossing least{0.0, 180.0};
    for (std::size_t k = 0; k < crossings.size(); ++k)
        if (k == 0 || crossings[k].margin < least.margin)
            least = crossings[k];
    return format_figures({
        {"pm_deg", least.margin, false},
        {"crossing_ghz", least.frequency / 1e9, false},
        {"crossings", static_cast<double>(crossings.size()), true},
        {"lf_phase_deg", phase.front(), false},
    });
}
