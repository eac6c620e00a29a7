#include "cases.hpp"
#include "bench.hpp"
#include "registers.hpp"
#include "synth.hpp"
#include "../tools/lanemeas/measure.hpp"
#include "../tools/lanemeas/options.hpp"
#include "../tools/lanemeas/prbs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <dirent.h>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <sys/stat.h>

namespace {

const std::vector<std::string> state_names = {
    "idle", "calibrate", "offset_wait", "sweep", "walk", "acquire", "prbs_check", "locked", "failed", "manual", "retry",
};

const std::vector<std::string> reason_names = {
    "none", "calibration_timeout", "calibration_range", "offset_wait_timeout", "sweep_timeout",
    "sweep_no_lock_point", "walk_timeout", "acquire_timeout", "prbs_timeout", "prbs_errors",
};

std::string name_of(const std::vector<std::string>& names, int value)
{
    return value >= 0 && value < static_cast<int>(names.size()) ? names[static_cast<std::size_t>(value)] : "code_" + std::to_string(value);
}

void write_manual(Lane& lane, int code, const std::array<int, 4>& trims)
{
    lane.write(reg::control, reg::run | reg::manual);
    lane.write(reg::data_code, code);
    for (int s = 0; s < 4; ++s)
        lane.write(reg::trim_d0 + s, trim_bits(trims[static_cast<std::size_t>(s)]));
}

long signed_word(int value)
{
    return value >= 0x8000 ? value - 0x10000 : value;
}

}

Status read_status(Lane& lane)
{
    int value = lane.read(reg::status);
    Status status;
    status.state = value & reg::state_mask;
    status.state_name = name_of(state_names, status.state);
    status.reason = name_of(reason_names, (value >> reg::reason_shift) & 0xf);
    status.range_flags = (value >> reg::range_shift) & 0xf;
    status.locked = value & reg::locked_bit;
    status.failed = value & reg::failed_bit;
    status.prbs_locked = value & reg::prbs_locked_bit;
    return status;
}

// manual mode at the applied code and trims, on the deck's own bits
Applied::Applied(const Model& model, const Conditions& conditions, int code, const std::array<int, 4>& trims, long words)
    : lane(std::make_unique<Lane>(model, conditions)), code(code)
{
    lane->reset();
    write_manual(*lane, code, trims);
    if (lane->data_code() != code || lane->trims() != trims)
        fail("manual mode did not apply code " + std::to_string(code) + " and the trims");
    lane->words(4);
    lane->write(reg::early_late, 0);
    lane->words(words);
    early_late = signed_word(lane->read(reg::early_late));
}

double Applied::sampling_instant(double t0, double t1) const
{
    const Figures& figures = lane->model.parameters.figures;
    double droop = 0.0;
    int count = 0;
    for (double t = t0; t <= t1; t += 1e-12, ++count)
        droop += lane->supply.at(t) - figures.vdd;
    droop /= count;
    return (lane->model.parameters.instant_ps[d0][code] + figures.clk_delay_ps_per_mv * droop * 1e3) * 1e-12;
}

std::vector<Bundle> deck_bundles(const Table& table, double vth, double t0, double t1)
{
    Trace clock = table.trace("v(ck2)");
    std::vector<double> rises = clock.rising_crossings(vth, t0, t1);
    if (rises.size() < 16)
        fail("fewer than 16 ck2 rises between --from and --to");
    std::array<std::array<Trace, 4>, 4> outputs;
    const char* streams[] = {"d0q", "d1q", "e0q", "e1q"};
    for (int s = 0; s < 4; ++s)
        for (int j = 0; j < 4; ++j)
            outputs[s][j] = table.trace("v(" + std::string(streams[s]) + std::to_string(j) + ")");
    std::vector<Bundle> bundles;
    for (double t : rises) {
        std::array<std::uint8_t, 4> values{};
        for (int s = 0; s < 4; ++s)
            for (int j = 0; j < 4; ++j)
                values[s] |= static_cast<std::uint8_t>((outputs[s][j].at(t) > vth) << j);
        bundles.push_back({values[0], values[1], values[2], values[3]});
    }
    return bundles;
}

// the logic in manual mode on the deck's outputs; padding after the data is
// needed because the counters trail the inputs by a few words
Replay replay_logic(const std::vector<Bundle>& bundles, int code, const std::array<int, 4>& trims)
{
    std::vector<int> bits;
    for (const Bundle& bundle : bundles)
        for (int j = 0; j < 4; ++j) {
            bits.push_back((bundle.d0q >> j) & 1);
            bits.push_back((bundle.d1q >> j) & 1);
        }
    Alignment alignment = align_prbs7(bits, false);
    const std::vector<int> sequence = prbs7(prbs7_period);
    const long padding = 32;

    // one pass a counter, each ended with padding that leaves the other counters alone
    auto pass = [&](bool continue_pattern, int address, std::vector<int>* locked_words) {
        Logic logic;
        Bundle idle;
        auto cycles = [&](int count, const Bundle& inputs) {
            for (int k = 0; k < count; ++k)
                logic.clock(inputs);
        };
        auto write = [&](int where, int value) {
            logic.bus(true, where, value);
            cycles(4, idle);
            logic.bus(false, where, 0);
            cycles(4, idle);
        };
        logic.hold_reset(true);
        cycles(8, idle);
        logic.hold_reset(false);
        cycles(16, idle);
        write(reg::control, reg::run | reg::manual);
        write(reg::data_code, code);
        for (int s = 0; s < 4; ++s)
            write(reg::trim_d0 + s, trim_bits(trims[static_cast<std::size_t>(s)]));
        write(reg::prbs_lock_run, 2);
        write(reg::prbs_errors, 0);
        write(reg::early_late, 0);
        if (code_of(logic.seld()) != code)
            fail("manual mode did not apply the data code");

        logic.bus(false, reg::status, 0);
        bool previous_clock = logic.word_clk();
        for (const Bundle& bundle : bundles) {
            logic.clock(bundle);
            if (locked_words && logic.word_clk() && !previous_clock)
                locked_words->push_back((logic.read_data() & reg::prbs_locked_bit) != 0);
            previous_clock = logic.word_clk();
        }

        long next = static_cast<long>(bits.size());
        int last = bits.back();
        for (long k = 0; k < padding; ++k) {
            Bundle bundle;
            for (int j = 0; j < 4; ++j) {
                auto bit_at = [&](long n) {
                    return continue_pattern ? sequence[static_cast<std::size_t>((n + alignment.shift) % prbs7_period)] : last;
                };
                int even = bit_at(next), odd = bit_at(next + 1), after = bit_at(next + 2);
                bundle.d0q |= static_cast<std::uint8_t>(even << j);
                bundle.d1q |= static_cast<std::uint8_t>(odd << j);
                bundle.e0q |= static_cast<std::uint8_t>(even << j);
                bundle.e1q |= static_cast<std::uint8_t>(after << j);
                next += 2;
            }
            if (k == padding - 12)
                logic.bus(false, address, 0);
            logic.clock(bundle);
        }
        return logic.read_data();
    };

    Replay replay{};
    std::vector<int> locked_words;
    replay.errors = pass(true, reg::prbs_errors, &locked_words);
    replay.words = static_cast<long>(bundles.size() / 4);
    replay.bits = static_cast<long>(bits.size());
    for (int locked : locked_words)
        replay.checked_bits += locked ? 32 : 0;
    replay.locked = locked_words.empty() ? 0 : locked_words.back();
    replay.early_late = signed_word(pass(false, reg::early_late, nullptr));
    return replay;
}

namespace {

struct Expectation {
    std::string name;
    std::string comparison;
    std::string value;
    int line;
};

struct Case {
    std::string name;
    std::map<std::string, double> synthetic;
    Conditions conditions;
    long words = 640;
    bool hold = false;
    long blank_sweep = 0;
    long corrupt_check = 0;
    long corrupt_every_check = 0;
    std::vector<std::pair<int, int>> writes;
    std::vector<Expectation> expectations;
    std::vector<std::string> shown;
};

Case read_case(const std::string& path, const std::string& name)
{
    std::ifstream file(path);
    if (!file)
        fail("cannot open " + path);
    Case c;
    c.name = name;
    std::string text;
    int number = 0;
    const double pi = std::acos(-1.0);
    while (std::getline(file, text)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        std::size_t hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream stream(text);
        std::vector<std::string> words;
        std::string word;
        while (stream >> word)
            words.push_back(word);
        if (words.empty())
            continue;
        if (words[0] == "expect") {
            if (words.size() != 4)
                fail(where + ": expected 'expect NAME OP VALUE'");
            static const std::vector<std::string> comparisons = {"=", "<=", ">=", "<", ">", "in"};
            if (std::find(comparisons.begin(), comparisons.end(), words[2]) == comparisons.end())
                fail(where + ": unknown comparison " + words[2]);
            c.expectations.push_back({words[1], words[2], words[3], number});
            continue;
        }
        if (words[0] == "show") {
            if (words.size() != 2)
                fail(where + ": expected 'show NAME'");
            c.shown.push_back(words[1]);
            continue;
        }
        if (words.size() != 4 || words[2] != "=")
            fail(where + ": expected 'set|source|reg|run KEY = VALUE'");
        double value;
        try {
            value = parse_number(words[3]);
        } catch (const MeasureError& error) {
            fail(where + ": " + error.what());
        }
        const std::string& key = words[1];
        if (words[0] == "set") {
            if (!synth_defaults().count(key))
                fail(where + ": unknown synthetic parameter " + key);
            c.synthetic[key] = value;
        } else if (words[0] == "source" && key == "ppm") {
            c.conditions.source.ppm = value;
        } else if (words[0] == "source" && key == "jitter_ui_pp") {
            c.conditions.source.jitter_ui_pp = value;
        } else if (words[0] == "source" && key == "jitter_mhz") {
            c.conditions.source.jitter_hz = value * 1e6;
        } else if (words[0] == "source" && key == "jitter_phase_deg") {
            c.conditions.source.jitter_phase = value * pi / 180.0;
        } else if (words[0] == "source" && key == "transitions") {
            c.conditions.source.still = value == 0.0;
        } else if (words[0] == "source" && key == "aggressor") {
            c.conditions.aggressor = value != 0.0;
        } else if (words[0] == "reg") {
            static const std::map<std::string, int> addresses = {
                {"kp", reg::kp}, {"ki", reg::ki}, {"calibration_dwell", reg::calibration_dwell},
                {"offset_wait", reg::offset_wait}, {"sweep_dwell", reg::sweep_dwell}, {"cdr_settle", reg::cdr_settle},
                {"timeout_calibration", reg::timeout_calibration}, {"timeout_offset_wait", reg::timeout_offset_wait},
                {"timeout_sweep", reg::timeout_sweep}, {"timeout_walk", reg::timeout_walk},
                {"timeout_acquire", reg::timeout_acquire}, {"timeout_prbs", reg::timeout_prbs},
                {"retry_limit", reg::retry_limit}, {"track_limit", reg::track_limit}, {"sweep_score", reg::sweep_score},
            };
            auto address = addresses.find(key);
            if (address == addresses.end())
                fail(where + ": unknown register " + key);
            if (value != std::round(value) || value < 0 || value > 65535)
                fail(where + ": register value must be a whole number from 0 to 65535");
            c.writes.push_back({address->second, static_cast<int>(value)});
        } else if (words[0] == "run" && key == "words") {
            c.words = std::lround(value);
        } else if (words[0] == "run" && key == "hold") {
            c.hold = value != 0.0;
        } else if (words[0] == "run" && key == "blank_sweep") {
            c.blank_sweep = std::lround(value);
        } else if (words[0] == "run" && key == "corrupt_check") {
            c.corrupt_check = std::lround(value);
        } else if (words[0] == "run" && key == "corrupt_every_check") {
            c.corrupt_every_check = std::lround(value);
        } else {
            fail(where + ": unknown setting " + words[0] + " " + key);
        }
    }
    if (c.expectations.empty())
        fail(path + " expects nothing");
    return c;
}

using Results = std::map<std::string, std::string>;

std::string number_text(double value)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

Results run_case(const Case& c, const std::string& work)
{
    std::string folder = work + "/" + c.name;
    write_synthetic(folder, c.synthetic);
    Model model(folder);
    Lane lane(model, c.conditions);
    Results results;

    // from reset to locked or failed, watching cal_en and the codes
    lane.reset();
    long release = lane.cycle_count();
    for (const auto& [address, value] : c.writes)
        lane.write(address, value);
    long cal_fall = -1, first_move = -1;
    bool was_calibrating = false;
    int reset_code = lane.data_code();
    std::array<int, 4> calibrated{};
    const long limit = 20000;
    int previous_state = lane.state();
    long sweeps = 0, checks = 0;
    for (long word = 0; word < limit && !lane.locked() && !lane.failed(); ++word) {
        lane.words(1);

        // disturbances from an entry into the sweep or the check
        int state = lane.state();
        if (state != previous_state && state == reg::sweep_state && sweeps++ == 0)
            lane.blanked_words = c.blank_sweep;
        if (state != previous_state && state == reg::prbs_check_state)
            lane.flipped_words = checks++ == 0 ? std::max(c.corrupt_check, c.corrupt_every_check) : c.corrupt_every_check;
        previous_state = state;
        if (was_calibrating && !lane.cal_en()) {
            cal_fall = lane.cycle_count();
            calibrated = lane.trims();
        }
        was_calibrating = lane.cal_en();
        if (cal_fall >= 0 && first_move < 0 && lane.data_code() != reset_code)
            first_move = lane.cycle_count();
    }
    results["locked"] = lane.locked() ? "1" : "0";
    results["failed"] = lane.failed() ? "1" : "0";
    if (lane.locked())
        results["lock_us"] = number_text((lane.cycle_count() - release) * 4 * clock_period * 1e6);
    if (cal_fall >= 0 && first_move >= 0)
        results["offset_wait_ns"] = number_text((first_move - cal_fall) * 4 * clock_period * 1e9);

    // the calibration input is zero, so the threshold at the trim found is the trimmed offset
    if (cal_fall >= 0) {
        const char* names[] = {"d0", "d1", "e0", "e1"};
        for (int s = 0; s < 4; ++s) {
            int trim = calibrated[static_cast<std::size_t>(s)];
            results[std::string("trim_") + names[s]] = std::to_string(trim);
            results[std::string("trimmed_") + names[s] + "_mv"] =
                number_text(model.parameters.threshold_mv[static_cast<std::size_t>(s)][static_cast<std::size_t>(trim + 31)]);
        }
    }

    if (lane.locked()) {
        if (c.hold)
            lane.write(reg::control, reg::run | reg::hold);
        int data_before = lane.data_code(), edge_before = lane.edge_code();
        std::array<int, 4> trims_before = lane.trims();
        lane.write(reg::prbs_errors, 0);
        lane.record = true;
        long moves = 0;
        int previous = lane.data_code();
        for (long word = 0; word < c.words; ++word) {
            lane.words(1);
            moves += lane.data_code() != previous;
            previous = lane.data_code();
        }
        lane.record = false;
        results["code_moves"] = std::to_string(moves);
        results["data_code_change"] = std::to_string(((lane.data_code() - data_before) % 64 + 64) % 64);
        results["edge_code_change"] = std::to_string(((lane.edge_code() - edge_before) % 64 + 64) % 64);
        results["edge_minus_data"] = std::to_string(((lane.edge_code() - lane.data_code()) % 64 + 64) % 64);
        results["trims_changed_in_run"] = lane.trims() != trims_before ? "1" : "0";
        results["trims_changed_since_calibration"] = lane.trims() != calibrated ? "1" : "0";
        if (!c.hold) {
            Analysis analysis = analyse(lane, lane_rj_ps(model, lane), MarginGaps{});
            results["peak_phase_error_ps"] = number_text(analysis.peak_phase_error_ps);
            results["decision_errors"] = std::to_string(analysis.wrong);
        }
        results["prbs_errors"] = std::to_string(lane.read(reg::prbs_errors));
    }
    results["retries"] = std::to_string(lane.read(reg::training) & 0xf);
    results["offset_wait_register_ns"] = number_text(lane.read(reg::offset_wait) * 16 * clock_period * 1e9);
    Status status = read_status(lane);
    results["state"] = status.state_name;
    results["fail_reason"] = status.reason;
    results["range_flags"] = std::to_string(status.range_flags);
    results["prbs_locked"] = status.prbs_locked ? "1" : "0";
    return results;
}

bool meets(const Expectation& expectation, const std::string& found)
{
    if (expectation.comparison == "in") {
        std::string list = "," + expectation.value + ",";
        return list.find("," + found + ",") != std::string::npos;
    }
    if (expectation.comparison == "=" && found == expectation.value)
        return true;
    double have, want;
    try {
        have = parse_number(found);
        want = parse_number(expectation.value);
    } catch (const MeasureError&) {
        return false;
    }
    if (expectation.comparison == "=")
        return have == want;
    if (expectation.comparison == "<=")
        return have <= want;
    if (expectation.comparison == ">=")
        return have >= want;
    if (expectation.comparison == "<")
        return have < want;
    return have > want;
}

}

std::string run_cases(const std::string& folder, const std::string& work)
{
    std::vector<std::string> names;
    DIR* directory = opendir(folder.c_str());
    if (!directory)
        fail("cannot open " + folder);
    while (dirent* entry = readdir(directory)) {
        std::string name = entry->d_name;
        if (name.size() > 4 && name.compare(name.size() - 4, 4, ".txt") == 0)
            names.push_back(name.substr(0, name.size() - 4));
    }
    closedir(directory);
    std::sort(names.begin(), names.end());
    if (names.empty())
        fail("no cases in " + folder);
    mkdir(work.c_str(), 0777);

    // A missed expectation listed in misses.list (case, expectation, reason) is
    // reported as a miss and not counted as a failure.
    std::map<std::string, std::string> listed;
    std::ifstream misses(folder + "/misses.list");
    std::string entry;
    while (std::getline(misses, entry)) {
        std::istringstream stream(entry.substr(0, entry.find('#')));
        std::string case_name, expectation, reason;
        if (!(stream >> case_name))
            continue;
        if (!(stream >> expectation) || !std::getline(stream >> std::ws, reason) || reason.empty())
            fail(folder + "/misses.list: expected 'CASE EXPECTATION REASON'");
        listed[case_name + " " + expectation] = reason;
    }

    // a case that cannot run counts as failed and stays in the count
    std::vector<std::string> lines = run_forked(static_cast<int>(names.size()), [&](int index) {
        const std::string& name = names[static_cast<std::size_t>(index)];
        std::string verdict;
        std::string missed;
        std::string shown;
        try {
            Case c = read_case(folder + "/" + name + ".txt", name);
            Results results = run_case(c, work);
            for (const Expectation& expectation : c.expectations) {
                auto found = results.find(expectation.name);
                std::string value = found == results.end() ? "missing" : found->second;
                shown += " " + expectation.name + "=" + value;
                auto miss = listed.find(name + " " + expectation.name);
                if (found != results.end() && !meets(expectation, value) && miss != listed.end())
                    missed += " " + expectation.name + " " + expectation.comparison + " " + expectation.value + " missed (" + miss->second + ");";
                else if (found == results.end() || !meets(expectation, value))
                    verdict += " " + expectation.name + " " + expectation.comparison + " " + expectation.value + " not met;";
            }
            for (const std::string& name : c.shown) {
                auto found = results.find(name);
                shown += " " + name + "=" + (found == results.end() ? "missing" : found->second);
                if (found == results.end())
                    verdict += " " + name + " missing;";
            }
            for (const char* extra : {"lock_us", "peak_phase_error_ps", "state", "fail_reason"})
                if (results.count(extra) && shown.find(std::string(" ") + extra + "=") == std::string::npos)
                    shown += std::string(" ") + extra + "=" + results[extra];
        } catch (const std::exception& error) {
            verdict = std::string(" ") + error.what();
        }
        std::string outcome = !verdict.empty() ? "FAIL" : !missed.empty() ? "MISS" : "pass";
        return "case " + name + " = " + outcome + shown + (verdict.empty() ? "" : " |" + verdict) + (missed.empty() ? "" : " |" + missed) + "\n";
    });
    std::string text;
    int failures = 0, missed = 0;
    for (const std::string& line : lines) {
        failures += line.find(" = FAIL") != std::string::npos;
        missed += line.find(" = MISS") != std::string::npos;
        text += line;
    }
    text += "cases = " + std::to_string(names.size()) + "\n";
    text += "failures = " + std::to_string(failures) + "\n";
    text += "listed_misses = " + std::to_string(missed) + "\n";
    return text;
}
