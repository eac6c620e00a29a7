#include "params.hpp"
#include "../tools/lanemeas/measure.hpp"
#include "../tools/lanemeas/options.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace {

const std::array<std::string, 4> slicer_names = {"d0", "d1", "e0", "e1"};

std::string trimmed(const std::string& text)
{
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

double key_number(const std::map<std::string, std::string>& keys, const std::string& path, const std::string& name)
{
    auto found = keys.find(name);
    if (found == keys.end())
        fail("no key " + name + " in " + path);
    try {
        return parse_number(found->second);
    } catch (const MeasureError& error) {
        fail(path + ": key " + name + ": " + error.what());
    }
}

void require_columns(const Table& table, const std::vector<std::string>& names)
{
    for (const std::string& name : names)
        table.column(name);
}

int whole_code(double value, const std::string& where)
{
    if (value != std::round(value))
        fail(where + ": code " + std::to_string(value) + " is not a whole number");
    return static_cast<int>(value);
}

}

std::map<std::string, std::string> read_keys(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        fail("cannot open " + path);
    std::map<std::string, std::string> keys;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::string text = trimmed(line);
        if (text.empty() || text[0] == '#')
            continue;
        std::size_t equals = text.find('=');
        std::string where = path + ":" + std::to_string(number);
        if (equals == std::string::npos)
            fail(where + ": expected key = value");
        std::string key = trimmed(text.substr(0, equals));
        std::string value = trimmed(text.substr(equals + 1));
        if (key.empty() || value.empty() || value.find_first_of(" \t") != std::string::npos)
            fail(where + ": expected key = value");
        if (keys.count(key))
            fail(where + ": key " + key + " given twice");
        keys[key] = value;
    }
    return keys;
}

Figures read_figures(const std::string& path)
{
    std::map<std::string, std::string> keys = read_keys(path);
    Figures figures;
    figures.t_step = key_number(keys, path, "t_step");
    figures.step_delta = key_number(keys, path, "step_delta");
    figures.vdd = key_number(keys, path, "vdd");
    figures.input_noise_ua = key_number(keys, path, "input_noise_ua");
    figures.zt_ohm = key_number(keys, path, "zt_ohm");
    figures.la_level_per_mv = key_number(keys, path, "la_level_per_mv");
    figures.clk_delay_ps_per_mv = key_number(keys, path, "clk_delay_ps_per_mv");
    figures.clock_jitter_ps = key_number(keys, path, "clock_jitter_ps");
    figures.aperture_ps = key_number(keys, path, "aperture_ps");
    figures.edge_shift_ps = key_number(keys, path, "edge_shift_ps");
    auto corner = keys.find("corner");
    if (corner == keys.end())
        fail("no key corner in " + path);
    figures.corner = corner->second;

    if (!(figures.step_delta > 0.0))
        fail(path + ": step_delta must be positive");
    if (!(figures.vdd > 0.0) || !(figures.zt_ohm > 0.0))
        fail(path + ": vdd and zt_ohm must be positive");
    if (figures.input_noise_ua < 0.0 || figures.clock_jitter_ps < 0.0)
        fail(path + ": noise and jitter must not be negative");
    if (!(std::fabs(figures.edge_shift_ps) < clock_period_ps / 2))
        fail(path + ": edge_shift_ps must lie within half a period of the clock table");
    return figures;
}

Parameters load_parameters(const std::string& folder, bool with_slicer_input)
{
    Parameters parameters;
    parameters.folder = folder;
    parameters.figures = read_figures(folder + "/figures.txt");

    parameters.frontend_step = read_table(folder + "/frontend_step.txt");
    require_columns(parameters.frontend_step, {"v(tiap)", "v(tian)", "v(la1p)", "v(la1n)", "v(la2p)", "v(la2n)", "v(slp)", "v(sln)"});
    parameters.la_ramp = read_table(folder + "/la_ramp.txt");
    parameters.la_step = read_table(folder + "/la_step.txt");
    for (const Table* table : {&parameters.la_ramp, &parameters.la_step})
        require_columns(*table, {"v(lainp)", "v(lainn)", "v(la1p)", "v(la1n)", "v(la2p)", "v(la2n)", "v(slp)", "v(sln)"});
    parameters.supply = read_table(folder + "/supply.txt");
    require_columns(parameters.supply, {"v(vdie)"});

    double t_step = parameters.figures.t_step;
    for (const Table* table : {&parameters.frontend_step, &parameters.la_step})
        if (!(table->columns.front().front() < t_step && t_step < table->columns.front().back()))
            fail(table->path + " does not hold t_step");
    if (parameters.supply.columns.front().front() > 0.0 || parameters.supply.columns.front().back() < 10e-9)
        fail(parameters.supply.path + " must run from 0 to at least 10 ns");

    // the lane's first words on transistors, for the edge delays
    if (with_slicer_input) {
        parameters.slicer_input = read_table(folder + "/slicer_input.txt");
        require_columns(parameters.slicer_input, {"v(slp)", "v(sln)"});
        const std::vector<double>& time = parameters.slicer_input.columns.front();
        if (time.front() > 0.0 || time.back() < 3.5e-9)
            fail(parameters.slicer_input.path + " must run from 0 to at least 3.5 ns");
    }

    // clock instants, one row a code
    Table clock = read_table(folder + "/clock.txt");
    if (clock.names.front() != "code")
        fail(clock.path + ": first column must be code");
    const std::vector<double>& codes = clock.columns.front();
    if (codes.size() != 64)
        fail(clock.path + ": expected 64 codes, found " + std::to_string(codes.size()));
    for (int slicer = 0; slicer < 4; ++slicer) {
        const std::vector<double>& column = clock.columns[clock.column(slicer_names[slicer] + "_ps")];
        for (std::size_t row = 0; row < 64; ++row) {
            int code = whole_code(codes[row], clock.path);
            if (code != static_cast<int>(row))
                fail(clock.path + ": row " + std::to_string(row) + " holds code " + std::to_string(code));
            if (column[row] < 0.0 || column[row] >= clock_period_ps)
                fail(clock.path + ": instant " + std::to_string(column[row]) + " ps lies outside 0 to " + std::to_string(clock_period_ps) + " ps");
            parameters.instant_ps[slicer][row] = column[row];
        }
    }

    // slicer thresholds, codes -31 to 31
    Table trim = read_table(folder + "/trim.txt");
    if (trim.names.front() != "code")
        fail(trim.path + ": first column must be code");
    const std::vector<double>& trims = trim.columns.front();
    if (trims.size() != 63)
        fail(trim.path + ": expected 63 trim codes, found " + std::to_string(trims.size()));
    for (int slicer = 0; slicer < 4; ++slicer) {
        const std::vector<double>& column = trim.columns[trim.column(slicer_names[slicer] + "_mv")];
        for (std::size_t row = 0; row < 63; ++row) {
            int code = whole_code(trims[row], trim.path);
            if (code != static_cast<int>(row) - 31)
                fail(trim.path + ": row " + std::to_string(row) + " holds code " + std::to_string(code));
            parameters.threshold_mv[slicer][row] = column[row];
        }
    }
    return parameters;
}

PairParameters load_pair(const std::string& folder, const Figures& figures)
{
    PairParameters pair;
    std::string path = folder + "/pair.txt";
    std::map<std::string, std::string> keys = read_keys(path);
    pair.pad_coupling_f = key_number(keys, path, "pad_coupling_f");
    pair.coupling_step_a = key_number(keys, path, "coupling_step_a");
    if (!(pair.pad_coupling_f > 0.0 && pair.pad_coupling_f < 1e-12))
        fail(path + ": pad_coupling_f must lie between 0 and 1 pF");
    if (!(pair.coupling_step_a > 0.0 && pair.coupling_step_a < 1e-3))
        fail(path + ": coupling_step_a must lie between 0 and 1 mA");

    pair.pad_step = read_table(folder + "/pad_step.txt");
    require_columns(pair.pad_step, {"v(inp)", "v(inn)"});
    pair.shielded = read_table(folder + "/coupling_shielded.txt");
    pair.illuminated = read_table(folder + "/coupling_illuminated.txt");
    for (const Table* table : {&pair.shielded, &pair.illuminated})
        require_columns(*table, {"v(tiap)", "v(tian)", "v(slp)", "v(sln)"});

    // the settled tail must follow the step as well as the level before it
    for (const Table* table : {&pair.pad_step, &pair.shielded, &pair.illuminated}) {
        const std::vector<double>& time = table->columns.front();
        if (time.size() < 2000)
            fail(table->path + ": expected at least 2000 rows, found " + std::to_string(time.size()));
        if (!(time.front() <= figures.t_step - 40e-12 && time.back() >= figures.t_step + 0.5e-9))
            fail(table->path + " must run from 40 ps before t_step to 0.5 ns after it");
    }
    return pair;
}

// one row a corner under a header, lines from # on ignored
MarginGaps read_margin_gaps(const std::string& path, const std::string& corner)
{
    std::ifstream file(path);
    if (!file)
        fail("cannot open " + path);
    const std::vector<std::string> header = {"corner", "d0_early_ps", "d0_late_ps", "d1_early_ps", "d1_late_ps"};
    bool header_seen = false;
    bool found = false;
    MarginGaps gaps{};
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::string where = path + " line " + std::to_string(number);
        std::vector<std::string> words = split(line.substr(0, line.find('#')));
        if (words.empty())
            continue;
        if (!header_seen) {
            if (words != header)
                fail(where + ": expected the header corner d0_early_ps d0_late_ps d1_early_ps d1_late_ps");
            header_seen = true;
            continue;
        }
        if (words.size() != header.size())
            fail(where + ": expected a corner and four gaps");
        if (words[0] != corner)
            continue;
        if (found)
            fail(where + ": corner " + corner + " listed twice");
        std::array<double, 4> values{};
        for (std::size_t k = 0; k < 4; ++k) {
            try {
                values[k] = parse_number(words[k + 1]);
            } catch (const MeasureError& error) {
                fail(where + ": " + error.what());
            }
            if (!std::isfinite(values[k]) || std::fabs(values[k]) > 62.5)
                fail(where + ": gap " + words[k + 1] + " ps is not a time inside one unit interval");
        }
        gaps = MarginGaps{{values[0], values[2]}, {values[1], values[3]}};
        found = true;
    }
    if (!header_seen)
        fail(path + " holds no header");
    if (!found)
        fail(path + " has no row for corner " + corner);
    return gaps;
}
