#include "bench.hpp"
#include "cases.hpp"
#include "mismatch.hpp"
#include "registers.hpp"
#include "synth.hpp"
#include "../tools/lanemeas/measure.hpp"
#include "../tools/lanemeas/options.hpp"
#include "../tools/lanemeas/prbs.hpp"
#include "../tools/lanemeas/slicer_eye.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

namespace {

const char* usage = R"(usage: lanemodel SUBCOMMAND OPTIONS

  train --params DIR [--rate R] [--eye-from T] [--eye-bits N] [--eye-file F]
        [--trace-file F] [--bathtub-file F] [--apply-code C --apply-trims a,b,c,d]
        [--pattern-offset N] [--pattern-phase F]
        [--neighbour-offset N --neighbour-phase F --neighbour-pad shielded|illuminated]
        (the eye and margins come from a run at the trained code and trims, or at
        those given, as when a deck ran at the codes of another model; an offset
        N starts the PRBS7 at its bit N and a phase F delays it by F of a UI;
        a neighbour needs DIR to be a pair folder, whose pad next to this lane's
        named pad couples in)
  pair-sweep --params DIR --apply-code C --apply-trims a,b,c,d [--eye-from T]
        [--eye-bits N] [--sweep-file F]
        (lane A's eye height and least data-slicer margin at the given code and
        trims, for lane B at every offset 0 to 126 and phase k/8 of a UI)
  jtol --params DIR --margin-gaps F [--phases N]
        (with DIR/clock_mismatch.txt and clock_mismatch_figures.txt; F holds the
        model's margin less the transistors' at the corner of DIR, and each
        positive gap is taken off every data sample's margin; the jitter starts
        at N phases, 8 unless given, at +100 and at -100 ppm, and the
        acquisition range is scanned without jitter in 50 ppm steps to 300)
  replay --file lane.txt --vth V --from T0 --to T1 --data-code C --trims a,b,c,d
  logic --cases DIR [--work DIR]
  synth --out DIR [key=value ...]

The rate is 16e9 b/s unless --rate gives another.

Prints one "name = value" line a figure. Any missing or garbled input stops
with a message on stderr and exit status 1.
)";

constexpr long lock_word_limit = 20000;
constexpr long average_words = 64;
constexpr long tracking_words = 640;
constexpr long early_late_words = 64;

std::string line(const std::string& name, double value, bool count = false)
{
    return format_figures({{name, value, count}});
}

std::string state_lines(Lane& lane)
{
    Status status = read_status(lane);
    return line("state", status.state, true) + "fail_reason = " + status.reason + "\n";
}

// mean of the unwrapped data code over the given words
int average_code(Lane& lane, long words)
{
    double sum = 0.0;
    for (long word = 0; word < words; ++word) {
        lane.words(1);
        sum += lane.clocking.unwrapped_code();
    }
    long mean = std::lround(sum / static_cast<double>(words));
    return static_cast<int>(((mean % 64) + 64) % 64);
}

void write_eye_file(const std::string& path, Waveform& waveform, const Supply& supply, double t0, double t1)
{
    std::ofstream file(path);
    if (!file)
        fail("cannot write " + path);
    file << "time v(slp) v(sln) v(vdie)\n";
    // two extra points each side, so that the window survives rounding
    long steps = std::lround((t1 - t0) / 1e-12);
    char text[128];
    for (long n = -2; n <= steps + 2; ++n) {
        double t = t0 + static_cast<double>(n) * 1e-12;
        double v = waveform.at(t);
        std::snprintf(text, sizeof text, "%.9e %.9e %.9e %.9e\n", t, 0.5 * v, -0.5 * v, supply.at(t));
        file << text;
    }
    if (!file)
        fail("cannot write " + path);
}

std::vector<int> parse_trims(const std::string& text)
{
    std::vector<int> trims;
    std::size_t begin = 0;
    while (begin <= text.size()) {
        std::size_t comma = text.find(',', begin);
        if (comma == std::string::npos)
            comma = text.size();
        double value = parse_number(text.substr(begin, comma - begin));
        if (value != std::round(value) || value < -31 || value > 31)
            fail("trim '" + text.substr(begin, comma - begin) + "' is not a whole number from -31 to 31");
        trims.push_back(static_cast<int>(value));
        begin = comma + 1;
    }
    if (trims.size() != 4)
        fail("--trims needs four values");
    return trims;
}

// each data slicer folded on its own instants in the window, as the deck's slicers sample;
// the window holds the clock crossings, and the instants lie the aperture after them
std::vector<SlicerEye> data_slicer_eyes(const Model& model, const Lane& lane, Waveform& waveform, double window_start,
                                        double window_stop)
{
    double aperture = model.parameters.figures.aperture_ps * 1e-12;
    std::vector<std::vector<double>> instants(2);
    long first_edge = static_cast<long>(std::floor(window_start / clock_period));
    long last_edge = static_cast<long>(std::ceil(window_stop / clock_period));
    for (long edge = first_edge - 8; edge <= last_edge + 8; ++edge) {
        std::array<double, 4> nominal = lane.clocking.instants(edge);
        for (int s : {d0, d1}) {
            if (nominal[s] * 1e-12 < window_start - 1e-9 || nominal[s] * 1e-12 > window_stop + 1e-9)
                continue;
            double t = lane.sampling_time(nominal[s]);
            if (t - aperture >= window_start && t - aperture <= window_stop)
                instants[static_cast<std::size_t>(s)].push_back(t);
        }
    }
    return slicer_eyes([&](double t) { return waveform.at(t); }, instants, unit_interval, 0.25e-12);
}

int whole_in(double value, int low, int high, const std::string& option)
{
    if (value != std::round(value) || value < low || value > high)
        fail(option + " must be a whole number from " + std::to_string(low) + " to " + std::to_string(high));
    return static_cast<int>(value);
}

Source pattern_source(std::optional<double> offset, std::optional<double> phase, const std::string& prefix)
{
    Source source;
    source.offset = whole_in(offset.value_or(0.0), 0, prbs7_period - 1, "--" + prefix + "-offset");
    source.phase = phase.value_or(0.0);
    if (!(source.phase >= 0.0 && source.phase < 1.0))
        fail("--" + prefix + "-phase must lie from 0 up to 1");
    return source;
}

void check_window(double window_start, double window_bits)
{
    if (!(window_start >= pattern_start) || window_bits != std::round(window_bits) || window_bits < prbs7_period)
        fail("--eye-from must lie after the pattern start and --eye-bits must hold a whole PRBS7 period");
}

std::string run_train(Options& options)
{
    std::string folder = options.text("params");
    std::optional<std::string> eye_path = options.optional_text("eye-file");
    std::optional<std::string> trace_path = options.optional_text("trace-file");
    std::optional<std::string> bathtub_path = options.optional_text("bathtub-file");
    double window_start = options.optional_number("eye-from").value_or(4e-9);
    double window_bits = options.optional_number("eye-bits").value_or(256);
    std::optional<double> rate = options.optional_number("rate");
    std::optional<double> apply_code = options.optional_number("apply-code");
    std::optional<std::string> apply_trims = options.optional_text("apply-trims");
    std::optional<double> pattern_offset = options.optional_number("pattern-offset");
    std::optional<double> pattern_phase = options.optional_number("pattern-phase");
    std::optional<double> neighbour_offset = options.optional_number("neighbour-offset");
    std::optional<double> neighbour_phase = options.optional_number("neighbour-phase");
    std::optional<std::string> neighbour_pad = options.optional_text("neighbour-pad");
    options.finish();
    if (rate)
        set_line_rate(*rate);
    if (apply_code.has_value() != apply_trims.has_value())
        fail("--apply-code and --apply-trims go together");
    if (apply_code)
        whole_in(*apply_code, 0, 63, "--apply-code");
    check_window(window_start, window_bits);
    int neighbour_options = neighbour_offset.has_value() + neighbour_phase.has_value() + neighbour_pad.has_value();
    if (neighbour_options != 0 && neighbour_options != 3)
        fail("--neighbour-offset, --neighbour-phase and --neighbour-pad go together");

    Conditions deck;
    deck.source = pattern_source(pattern_offset, pattern_phase, "pattern");
    if (neighbour_pad)
        deck.neighbour = Neighbour{pattern_source(neighbour_offset, neighbour_phase, "neighbour"), pad_named(*neighbour_pad)};
    Model model(folder);
    if (deck.neighbour)
        model.add_pair(load_pair(folder, model.parameters.figures));
    Lane lane(model, deck);
    lane.record = trace_path.has_value();
    Lock lock = run_to_lock(lane, lock_word_limit);
    if (!lock.locked)
        fail("the lane did not lock within " + std::to_string(lock_word_limit) + " words: " + state_lines(lane));

    int code = average_code(lane, average_words);
    lane.write(reg::control, reg::run | reg::hold);
    std::array<int, 4> trims = lane.trims();
    std::string state = state_lines(lane);

    if (trace_path) {
        std::ofstream file(*trace_path);
        if (!file)
            fail("cannot write " + *trace_path);
        file << "time_ns unwrapped_code\n";
        for (std::size_t k = 0; k < lane.unwrapped_codes.size(); ++k)
            file << static_cast<double>(k) * 4 * clock_period * 1e9 << " " << lane.unwrapped_codes[k] << "\n";
    }

    // applied-code run on the deck's bits and time base
    int applied_code = code;
    std::array<int, 4> applied_trims = trims;
    if (apply_code) {
        applied_code = static_cast<int>(*apply_code);
        std::vector<int> given = parse_trims(*apply_trims);
        std::copy(given.begin(), given.end(), applied_trims.begin());
    }
    Applied applied(model, deck, applied_code, applied_trims, early_late_words);
    const double window_stop = window_start + window_bits * unit_interval;
    long first_bit = std::lround((window_start - pattern_start) / unit_interval);
    Eye eye = data_eye(applied.waveform(), first_bit, static_cast<long>(window_bits));
    double instant = applied.sampling_instant(window_start, window_stop) - pattern_start - deck.source.phase * unit_interval;
    Margins margins = eye_margins(eye, instant, unit_interval);

    // the deck measures from the data clock's crossing, the aperture ahead of the instant
    Margins clock_margins = eye_margins(eye, instant - model.parameters.figures.aperture_ps * 1e-12, unit_interval);
    if (eye_path)
        write_eye_file(*eye_path, applied.waveform(), applied.applied_lane().supply, window_start, window_stop);
    std::vector<SlicerEye> slicers = data_slicer_eyes(model, applied.applied_lane(), applied.waveform(), window_start, window_stop);

    // bathtub at the derived random jitter, open where the error rate is under 1e-12
    double rj_ps = lane_rj_ps(model, applied.applied_lane());
    std::vector<double> phases;
    for (double phase = eye.early - 20e-12; phase <= eye.late + 20e-12; phase += 0.05e-12)
        phases.push_back(phase);
    std::vector<double> rates = bathtub(eye, rj_ps * 1e-12, phases);
    double open = 0.0;
    for (double rate : rates)
        open += rate < 1e-12 ? 0.05e-12 : 0.0;
    if (bathtub_path) {
        std::ofstream file(*bathtub_path);
        if (!file)
            fail("cannot write " + *bathtub_path);
        file << "phase_from_centre_ps error_rate\n";
        for (std::size_t k = 0; k < phases.size(); ++k)
            file << (phases[k] - 0.5 * (eye.early + eye.late)) * 1e12 << " " << rates[k] << "\n";
        if (!file)
            fail("cannot write " + *bathtub_path);
    }

    std::string text = line("data_code", code, true);
    const char* names[] = {"trim_d0", "trim_d1", "trim_e0", "trim_e1"};
    for (int s = 0; s < 4; ++s)
        text += line(names[s], trims[s], true);
    if (apply_code) {
        text += line("applied_code", applied_code, true);
        for (int s = 0; s < 4; ++s)
            text += line(std::string("applied_") + names[s], applied_trims[s], true);
    }
    text += line("lock_us", lock.lock_us);
    text += line("model_eye_height_mv", eye.height * 1e3);
    text += line("model_eye_width_ui", eye.width / unit_interval);
    text += line("model_margin_early_ps", margins.early * 1e12);
    text += line("model_margin_late_ps", margins.late * 1e12);
    text += line("model_clock_margin_early_ps", clock_margins.early * 1e12);
    text += line("model_clock_margin_late_ps", clock_margins.late * 1e12);
    const char* slicer_names[] = {"model_d0", "model_d1"};
    for (int s = 0; s < 2; ++s) {
        std::string name = slicer_names[s];
        text += line(name + "_eye_width_ps", slicers[s].width * 1e12);
        text += line(name + "_margin_early_ps", slicers[s].early * 1e12);
        text += line(name + "_margin_late_ps", slicers[s].late * 1e12);
        text += line(name + "_height_mv", slicers[s].height * 1e3);
        text += line(name + "_errors", static_cast<double>(slicers[s].errors), true);
    }
    text += line("model_early_late", applied.early_late, true);
    text += line("model_bathtub_width_ui", open / unit_interval);
    text += line("rj_ps", rj_ps);
    text += line("ripple_mv", applied.applied_lane().ripple_mv());
    text += line("model_step_error_pct", step_error_pct(model.front_end, model.parameters));
    text += line("model_rise_delay_ps", model.front_end.rise_delay * 1e12);
    text += line("model_fall_delay_ps", model.front_end.fall_delay * 1e12);
    if (deck.neighbour) {
        const Coupling& coupling = model.coupling(deck.neighbour->pad);
        text += line("coupling_tia_peak_mv", coupling.peak() * 1e3);
        text += line("coupling_slicer_step_peak_ohm", coupling.slicer_step_peak_ohm);
        text += line("coupling_tia_step_peak_ohm", coupling.tia_step_peak_ohm);
    }
    text += state;
    return text;
}

// Lane A at the applied code for every alignment of lane B. The codes are fixed, so the
// clocks come from one applied run and only the waveform is rebuilt for each alignment.
std::string run_pair_sweep(Options& options)
{
    std::string folder = options.text("params");
    int code = whole_in(options.number("apply-code"), 0, 63, "--apply-code");
    std::vector<int> given = parse_trims(options.text("apply-trims"));
    double window_start = options.optional_number("eye-from").value_or(4e-9);
    double window_bits = options.optional_number("eye-bits").value_or(256);
    std::optional<std::string> sweep_path = options.optional_text("sweep-file");
    options.finish();
    check_window(window_start, window_bits);

    Model model(folder);
    model.add_pair(load_pair(folder, model.parameters.figures));
    Conditions victim;
    victim.neighbour = Neighbour{Source{}, Pad::shielded};
    std::array<int, 4> trims{};
    std::copy(given.begin(), given.end(), trims.begin());
    Applied applied(model, victim, code, trims, early_late_words);
    const Lane& lane = applied.applied_lane();
    const double window_stop = window_start + window_bits * unit_interval;
    long first_bit = std::lround((window_start - pattern_start) / unit_interval);

    std::vector<PairPoint> points;
    for (int offset = 0; offset < prbs7_period; ++offset)
        for (int eighths = 0; eighths < 8; ++eighths) {
            Source neighbour;
            neighbour.offset = offset;
            neighbour.phase = eighths / 8.0;
            Waveform waveform(model.front_end, lane.supply, victim.source, &model.coupling(Pad::shielded), neighbour);
            Eye eye = data_eye(waveform, first_bit, static_cast<long>(window_bits));
            std::vector<SlicerEye> slicers = data_slicer_eyes(model, lane, waveform, window_start, window_stop);
            double margin = std::min({slicers[d0].early, slicers[d0].late, slicers[d1].early, slicers[d1].late});
            points.push_back({offset, eighths, eye.height * 1e3, margin * 1e12});
        }

    if (sweep_path) {
        std::ofstream file(*sweep_path);
        if (!file)
            fail("cannot write " + *sweep_path);
        file << "offset phase_eighths eye_height_mv margin_ps\n";
        char text[96];
        for (const PairPoint& point : points) {
            std::snprintf(text, sizeof text, "%d %d %.6f %.6f\n", point.offset, point.phase_eighths, point.eye_height_mv, point.margin_ps);
            file << text;
        }
        if (!file)
            fail("cannot write " + *sweep_path);
    }

    PairExtremes extremes = pair_extremes(points);
    std::string text = line("sweep_alignments", static_cast<double>(points.size()), true);
    auto extreme = [&](const std::string& name, const PairPoint& point) {
        text += line(name + "_offset", point.offset, true);
        text += line(name + "_phase_eighths", point.phase_eighths, true);
        text += line(name + "_eye_height_mv", point.eye_height_mv);
        text += line(name + "_margin_ps", point.margin_ps);
    };
    extreme("worst", extremes.worst);
    extreme("best", extremes.best);
    text += line("eye_spread_mv", extremes.best.eye_height_mv - extremes.worst.eye_height_mv);
    text += line("margin_spread_ps", extremes.best.margin_ps - extremes.worst.margin_ps);
    return text;
}

std::string assumptions_line()
{
    return "assumptions = random jitter Gaussian and independent of the sinusoidal jitter, input noise referred "
           "through the mean TIA crossing slope, error rate the mean over data samples of both Gaussian tails past "
           "the waveform's own threshold crossings less the model's excess margin over the transistor lane's at the corner, "
           "a wrong decision counted whole, supply replayed from supply.txt\n";
}

// one run from reset, locked, then tracked with the data samples recorded
Tracking track(const Model& model, const Source& source, const MarginGaps& gaps)
{
    Conditions conditions;
    conditions.source = source;
    Lane lane(model, conditions);
    Lock lock = run_to_lock(lane, lock_word_limit);
    double retries = lane.read(reg::training) & 0xf;
    // a lane that never locks delivers no data, so every decision counts as a
    // coin toss, and the lock time is printed as the whole wait
    if (!lock.locked)
        return {std::log10(0.5), 0.0, 0.0, 0.0, lock_word_limit * 16 * clock_period * 1e6, 0.0, lane.ripple_mv(), 0.0,
                0.0, 1.0, retries};
    lane.record = true;
    lane.words(tracking_words);
    double rj_ps = lane_rj_ps(model, lane);
    Analysis analysis = analyse(lane, rj_ps, gaps);
    return {analysis.log10_error_rate, analysis.margin_sigma, analysis.peak_phase_error_ps, analysis.mean_phase_error_ps,
            lock.lock_us, rj_ps, lane.ripple_mv(), static_cast<double>(analysis.wrong), static_cast<double>(analysis.samples),
            0.0, retries};
}

// one run from reset to lock at a frequency offset, without jitter
Acquisition acquire(const Model& model, double ppm)
{
    Conditions conditions;
    conditions.source = Source{ppm, 0.0, 0.0, 0.0};
    Lane lane(model, conditions);
    Lock lock = run_to_lock(lane, lock_word_limit);
    return {ppm, lock.locked, lock.lock_us, lane.read(reg::training) & 0xf};
}

// the clock table carries the worst seed of the clock-path mismatch run
std::string run_jtol(Options& options)
{
    std::string folder = options.text("params");
    std::string gaps_path = options.text("margin-gaps");
    double phase_value = options.optional_number("phases").value_or(8.0);
    options.finish();
    if (phase_value != std::round(phase_value) || phase_value < 1 || phase_value > 360)
        fail("--phases must be a whole number from 1 to 360");
    const int phases = static_cast<int>(phase_value);
    Parameters parameters = load_parameters(folder);
    MarginGaps gaps = read_margin_gaps(gaps_path, parameters.figures.corner);
    ClockMismatch mismatch = read_clock_mismatch(folder);
    apply_clock_mismatch(parameters, mismatch);
    Model model(std::move(parameters));

    // jitter start phases at +100 and -100 ppm, then 100 ppm alone, then the
    // acquisition scan from the smallest offset out, each sign in turn
    const double pi = std::acos(-1.0);
    const double offsets[] = {100.0, -100.0};
    const int jittered_runs = 2 * phases;
    const int range_steps = 6;
    const double range_step_ppm = 50.0;
    std::vector<double> scan_ppm;
    for (int k = 1; k <= range_steps; ++k)
        for (double sign : {1.0, -1.0})
            scan_ppm.push_back(sign * k * range_step_ppm);
    const int tasks = jittered_runs + 1 + static_cast<int>(scan_ppm.size());
    std::vector<std::string> texts = run_forked(tasks, [&](int k) {
        char text[480];
        if (k > jittered_runs) {
            Acquisition a = acquire(model, scan_ppm[static_cast<std::size_t>(k - jittered_runs - 1)]);
            std::snprintf(text, sizeof text, "%.17g %d %.17g %d", a.ppm, a.locked ? 1 : 0, a.lock_us, a.retries);
            return std::string(text);
        }
        Source source{100.0, 0.0, 4e6, 0.0};
        if (k < jittered_runs)
            source = Source{offsets[k / phases], 0.4, 4e6, 2.0 * pi * (k % phases) / phases};
        Tracking t = track(model, source, gaps);
        std::snprintf(text, sizeof text, "%.17g %.17g %.17g %.17g %.17g %.17g %.17g %.17g %.17g %.17g %.17g", t.log10_rate,
                      t.sigma, t.peak, t.mean, t.lock_us, t.rj_ps, t.ripple_mv, t.wrong, t.samples, t.unlocked, t.retries);
        return std::string(text);
    });
    std::vector<Tracking> runs;
    std::vector<Acquisition> scan;
    for (int k = 0; k < tasks; ++k) {
        const std::string& text = texts[static_cast<std::size_t>(k)];
        if (k > jittered_runs) {
            Acquisition a{};
            int locked = 0;
            if (std::sscanf(text.c_str(), "%lf %d %lf %d", &a.ppm, &locked, &a.lock_us, &a.retries) != 4)
                fail("garbled result from a worker: " + text);
            a.locked = locked != 0;
            scan.push_back(a);
            continue;
        }
        Tracking t{};
        if (std::sscanf(text.c_str(), "%lf %lf %lf %lf %lf %lf %lf %lf %lf %lf %lf", &t.log10_rate, &t.sigma, &t.peak,
                        &t.mean, &t.lock_us, &t.rj_ps, &t.ripple_mv, &t.wrong, &t.samples, &t.unlocked, &t.retries) != 11)
            fail("garbled result from a worker: " + text);
        runs.push_back(t);
    }

    std::vector<Tracking> jittered(runs.begin(), runs.begin() + jittered_runs);
    Tracking worst = worst_tracking(jittered);
    const Tracking& quiet = runs.back();
    std::string per_phase;
    for (int k = 0; k < jittered_runs; ++k) {
        const Tracking& t = runs[static_cast<std::size_t>(k)];
        char text[240];
        std::snprintf(text, sizeof text,
                      "phase_%+.0f_%g = log10 ber %.1f, peak %.2f ps, mean %.2f ps, lock %.3f us, %.0f retries, %.0f samples\n",
                      offsets[k / phases], 360.0 * (k % phases) / phases, t.log10_rate, t.peak, t.mean, t.lock_us, t.retries,
                      t.samples);
        per_phase += text;
    }
    double unlocked = 0.0, lock_us = quiet.lock_us, retries = quiet.retries;
    for (const Tracking& t : runs) {
        unlocked += t.unlocked;
        lock_us = std::max(lock_us, t.lock_us);
        retries = std::max(retries, t.retries);
    }
    std::string per_offset;
    double scan_lock_us = 0.0, scan_retries = 0.0;
    for (const Acquisition& a : scan) {
        char text[160];
        std::snprintf(text, sizeof text, "acquisition_%+.0f = %s, lock %.3f us, %d retries\n", a.ppm,
                      a.locked ? "locked" : "not locked", a.lock_us, a.retries);
        per_offset += text;
        scan_lock_us = std::max(scan_lock_us, a.lock_us);
        scan_retries = std::max(scan_retries, static_cast<double>(a.retries));
    }
    double range_up = acquisition_range(scan, 1.0), range_down = acquisition_range(scan, -1.0);

    std::string text = line("jtol_ber", std::pow(10.0, worst.log10_rate));
    text += line("jtol_log10_ber", worst.log10_rate);
    text += line("jtol_margin_sigma", worst.sigma);
    text += line("rj_ps", worst.rj_ps);
    text += line("ripple_mv", worst.ripple_mv);
    text += line("lock_us", lock_us);
    text += line("retries", retries, true);
    text += line("jitter_phases", phases, true);
    text += line("peak_phase_error_ps", worst.peak);
    text += line("peak_phase_error_no_jitter_ps", quiet.peak);
    text += line("mean_phase_error_no_jitter_ps", quiet.mean);
    text += line("decision_errors", worst.wrong, true);
    text += line("unlocked_runs", unlocked, true);
    text += line("acquisition_range_ppm", std::min(range_up, range_down));
    text += line("acquisition_range_up_ppm", range_up);
    text += line("acquisition_range_down_ppm", range_down);
    text += line("acquisition_lock_us", scan_lock_us);
    text += line("acquisition_retries", scan_retries, true);
    const char* gap_names[] = {"d0", "d1"};
    for (std::size_t s = 0; s < 2; ++s) {
        text += line(std::string("jtol_gap_") + gap_names[s] + "_early_ps", std::max(0.0, gaps.early[s]));
        text += line(std::string("jtol_gap_") + gap_names[s] + "_late_ps", std::max(0.0, gaps.late[s]));
    }
    text += line("jtol_mismatch_seed", static_cast<double>(mismatch.seed), true);
    text += line("jtol_mismatch_sigma_mv", mismatch.sigma_mv);
    text += line("jtol_mismatch_largest_ps", largest_change_ps(mismatch));
    text += per_phase;
    text += per_offset;
    text += assumptions_line();
    return text;
}

std::string run_replay(Options& options)
{
    std::string path = options.text("file");
    double vth = options.number("vth");
    double t0 = options.number("from");
    double t1 = options.number("to");
    double code_value = options.number("data-code");
    std::vector<int> trims = parse_trims(options.text("trims"));
    options.finish();
    if (code_value != std::round(code_value) || code_value < 0 || code_value > 63)
        fail("--data-code must be a whole number from 0 to 63");

    Table table = read_table(path);
    std::vector<Bundle> bundles = deck_bundles(table, vth, t0, t1);
    Replay replay = replay_logic(bundles, static_cast<int>(code_value), {trims[0], trims[1], trims[2], trims[3]});

    std::string text = line("replay_words", replay.words, true);
    text += line("replay_bits", replay.bits, true);
    text += line("replay_checked_bits", replay.checked_bits, true);
    text += line("replay_errors", replay.errors, true);
    text += line("replay_locked", replay.locked, true);
    text += line("replay_early_late", replay.early_late, true);
    return text;
}

std::string run_logic(Options& options)
{
    std::string folder = options.text("cases");
    std::string work = options.optional_text("work").value_or("build/model/logic");
    options.finish();
    return run_cases(folder, work);
}

std::string run_synth(const std::vector<std::string>& words)
{
    std::string folder;
    std::map<std::string, double> overrides;
    for (std::size_t k = 0; k < words.size(); ++k) {
        if (words[k] == "--out") {
            if (k + 1 >= words.size())
                fail("option --out has no value");
            folder = words[++k];
            continue;
        }
        std::size_t equals = words[k].find('=');
        if (equals == std::string::npos)
            fail("expected key=value, got '" + words[k] + "'");
        std::string key = words[k].substr(0, equals);
        if (overrides.count(key))
            fail("key " + key + " given twice");
        overrides[key] = parse_number(words[k].substr(equals + 1));
    }
    if (folder.empty())
        fail("option --out is required");
    write_synthetic(folder, overrides);
    return "";
}

}

int main(int argc, char** argv)
{
    std::vector<std::string> words(argv + 1, argv + argc);
    if (words.empty()) {
        std::cerr << usage;
        return 2;
    }
    if (words.front() == "help" || words.front() == "--help") {
        std::cout << usage;
        return 0;
    }
    const std::map<std::string, std::string (*)(Options&)> commands = {
        {"train", run_train}, {"jtol", run_jtol}, {"replay", run_replay}, {"logic", run_logic}, {"pair-sweep", run_pair_sweep},
    };
    std::vector<std::string> rest(words.begin() + 1, words.end());
    std::string output;
    try {
        if (words.front() == "synth") {
            output = run_synth(rest);
        } else {
            auto command = commands.find(words.front());
            if (command == commands.end()) {
                std::cerr << "lanemodel: unknown subcommand '" << words.front() << "'\n";
                return 2;
            }
            Options options(rest);
            output = command->second(options);
        }
    } catch (const std::exception& error) {
        std::cerr << "lanemodel " << words.front() << ": " << error.what() << "\n";
        return 1;
    }
    std::cout << output << std::flush;
    return std::cout ? 0 : 1;
}
