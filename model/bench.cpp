#include "bench.hpp"
#include "registers.hpp"
#include "../tools/lanemeas/measure.hpp"
#include "../tools/lanemeas/prbs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sys/wait.h>
#include <unistd.h>

constexpr int eye_phases = 4 * grid_per_ui;

Lock run_to_lock(Lane& lane, long word_limit)
{
    lane.reset();
    long release = lane.cycle_count();
    lane.write(reg::control, reg::run);
    std::vector<int> locked(static_cast<std::size_t>(lane.cycle_count() - release), 0);
    for (long word = 0; word < word_limit && !lane.locked() && !lane.failed(); ++word) {
        lane.words(1);
        locked.resize(static_cast<std::size_t>(lane.cycle_count() - release), 0);
    }
    Lock lock{lane.locked(), 0.0, (lane.cycle_count() - release) / 4};
    if (lock.locked) {
        locked.back() = 1;
        lock.lock_us = lock_time(locked, 0, 4 * clock_period) * 1e6;
    }
    return lock;
}

// eye of the slicer input in the data's own time base, edges and jitter included
Eye data_eye(Waveform& waveform, long first_bit, long bits)
{
    std::vector<std::vector<double>> samples(eye_phases, std::vector<double>(static_cast<std::size_t>(bits)));
    std::vector<int> values(static_cast<std::size_t>(bits));
    for (long k = 0; k < bits; ++k) {
        double edge = waveform.pattern.time(first_bit + k);
        values[static_cast<std::size_t>(k)] = waveform.pattern.bit(first_bit + k);
        for (int p = 0; p < eye_phases; ++p)
            samples[p][static_cast<std::size_t>(k)] = waveform.at(edge + p * grid_step);
    }
    return fold_eye(samples, values, 0.0, grid_step);
}

double lane_rj_ps(const Model& model, const Lane& lane)
{
    const Figures& figures = model.parameters.figures;
    return random_jitter_ps(figures.input_noise_ua, lane.waveform.tia_slope_ua_per_ps(), figures.clock_jitter_ps);
}

// Worst is the least eye height and best the greatest. Heights within 1e-6 mV tie, and a tie
// goes to the lesser margin for the worst and the greater for the best, then to the smaller offset
// and phase.
PairExtremes pair_extremes(const std::vector<PairPoint>& points)
{
    if (points.empty())
        fail("no alignments to pick from");
    auto earlier = [](const PairPoint& a, const PairPoint& b) {
        return a.offset != b.offset ? a.offset < b.offset : a.phase_eighths < b.phase_eighths;
    };
    auto worse = [&](const PairPoint& a, const PairPoint& b) {
        if (std::fabs(a.eye_height_mv - b.eye_height_mv) > 1e-6)
            return a.eye_height_mv < b.eye_height_mv;
        if (a.margin_ps != b.margin_ps)
            return a.margin_ps < b.margin_ps;
        return earlier(a, b);
    };
    auto better = [&](const PairPoint& a, const PairPoint& b) {
        if (std::fabs(a.eye_height_mv - b.eye_height_mv) > 1e-6)
            return a.eye_height_mv > b.eye_height_mv;
        if (a.margin_ps != b.margin_ps)
            return a.margin_ps > b.margin_ps;
        return earlier(a, b);
    };
    PairExtremes extremes{points.front(), points.front()};
    for (const PairPoint& point : points) {
        if (!std::isfinite(point.eye_height_mv) || !std::isfinite(point.margin_ps))
            fail("alignment " + std::to_string(point.offset) + " at " + std::to_string(point.phase_eighths) + "/8 UI has no finite figures");
        if (worse(point, extremes.worst))
            extremes.worst = point;
        if (better(point, extremes.best))
            extremes.best = point;
    }
    return extremes;
}

// the largest offset of one sign up to which every scanned offset of that sign locks
double acquisition_range(const std::vector<Acquisition>& scan, double sign)
{
    std::vector<Acquisition> side;
    for (const Acquisition& point : scan)
        if (point.ppm * sign > 0.0)
            side.push_back(point);
    std::sort(side.begin(), side.end(), [](const Acquisition& a, const Acquisition& b) { return std::fabs(a.ppm) < std::fabs(b.ppm); });
    double range = 0.0;
    for (const Acquisition& point : side) {
        if (!point.locked)
            break;
        range = std::fabs(point.ppm);
    }
    return range;
}

// recorded data samples against the data eye centre
Analysis analyse(Lane& lane, double rj_ps, const MarginGaps& gaps)
{
    if (lane.samples.size() < 2 * prbs7_period)
        fail("too few recorded samples to analyse");
    Waveform& waveform = lane.waveform;
    double first = lane.samples.front().time;
    double last = lane.samples.back().time;
    long first_bit = waveform.pattern.nearest(first, 0.0) + 4;
    long bits = static_cast<long>((last - first) / unit_interval) - 8;
    Analysis analysis{};
    analysis.eye = data_eye(waveform, first_bit, bits);
    waveform.extend(last + 4 * unit_interval);

    // the ideal phase is the middle of the open eye, where a bang-bang loop settles
    double ideal = 0.5 * (analysis.eye.early + analysis.eye.late);
    std::vector<SampleMargin> margins;
    double peak = 0.0, sum = 0.0;
    for (const DataSample& sample : lane.samples) {
        long k = waveform.pattern.nearest(sample.time, ideal);
        double error = sample.time - (waveform.pattern.time(k) + ideal);
        peak = std::max(peak, std::fabs(error));
        sum += error;
        SampleMargin margin = sample_margin(waveform.values(), grid_step, sample.time, sample.threshold, waveform.pattern.bit(k), 2 * unit_interval);
        if (margin.error != ((sample.decision != 0) != (waveform.pattern.bit(k) != 0)))
            fail("sample decision and margin disagree");
        analysis.wrong += margin.error;

        // no margin that the transistors do not show is credited
        std::size_t slicer = static_cast<std::size_t>(sample.slicer);
        if (slicer > 1)
            fail("a data sample from an edge slicer");
        margin.early -= std::max(0.0, gaps.early[slicer] * 1e-12);
        margin.late -= std::max(0.0, gaps.late[slicer] * 1e-12);
        margins.push_back(margin);
    }
    analysis.samples = static_cast<long>(margins.size());
    analysis.rj_ps = rj_ps;
    analysis.log10_error_rate = log10_error_rate(margins, rj_ps * 1e-12);
    analysis.margin_sigma = closest_margin(margins) / (rj_ps * 1e-12);
    analysis.peak_phase_error_ps = peak * 1e12;
    analysis.mean_phase_error_ps = sum / static_cast<double>(margins.size()) * 1e12;
    return analysis;
}

// runs tasks in two child processes at a time, each handing back its text;
// processes rather than threads because every Verilated model shares one context
std::vector<std::string> run_forked(int tasks, const std::function<std::string(int)>& task)
{
    const int workers = 2;
    std::vector<std::string> results(static_cast<std::size_t>(tasks));
    for (int first = 0; first < tasks; first += workers) {
        std::vector<std::pair<pid_t, int>> children;
        for (int k = first; k < std::min(tasks, first + workers); ++k) {
            int ends[2];
            if (pipe(ends) != 0)
                fail("cannot open a pipe");
            std::fflush(nullptr);
            pid_t child = fork();
            if (child < 0)
                fail("cannot fork");
            if (child == 0) {
                close(ends[0]);
                std::string text;
                int status = 0;
                try {
                    text = task(k);
                } catch (const std::exception& error) {
                    text = error.what();
                    status = 1;
                }
                std::size_t done = 0;
                while (done < text.size()) {
                    ssize_t written = write(ends[1], text.data() + done, text.size() - done);
                    if (written <= 0)
                        _exit(2);
                    done += static_cast<std::size_t>(written);
                }
                close(ends[1]);
                _exit(status);
            }
            close(ends[1]);
            children.push_back({child, ends[0]});
        }
        for (std::size_t c = 0; c < children.size(); ++c) {
            std::string text;
            char buffer[4096];
            ssize_t count;
            while ((count = read(children[c].second, buffer, sizeof buffer)) > 0)
                text.append(buffer, static_cast<std::size_t>(count));
            close(children[c].second);
            int status = 0;
            waitpid(children[c].first, &status, 0);
            if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
                fail(text.empty() ? "a worker process failed" : text);
            results[static_cast<std::size_t>(first) + c] = text;
        }
    }
    return results;
}
