#include "commands.hpp"
#include "measure.hpp"
#include "table.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <fstream>

namespace {

const std::array<std::string, 4> clocks = {"clk_d", "clk_db", "clk_e", "clk_eb"};
constexpr double period = 125e-12;

// last two rises of every clock at every code, [code][clock][earlier, last], in s
using Rises = std::vector<std::array<std::array<double, 2>, 4>>;

struct Changes {
    std::vector<std::array<double, 4>> last;
    double settle = 0.0;
    double spacing = 0.0;
    double skew = 0.0;
    double duty = 0.0;
    double edge_duty = 0.0;
    double inl = 0.0;
};

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::size_t begin = 0;
    while (begin <= text.size()) {
        std::size_t comma = text.find(',', begin);
        if (comma == std::string::npos)
            comma = text.size();
        if (comma == begin)
            fail("empty item in list '" + text + "'");
        items.push_back(text.substr(begin, comma - begin));
        begin = comma + 1;
    }
    return items;
}

std::array<Trace, 4> read_clocks(const std::string& path)
{
    Table table = read_table(path);
    return {table.trace(clocks[0]), table.trace(clocks[1]), table.trace(clocks[2]), table.trace(clocks[3])};
}

// the last two rises before the end, the last within a period of it
Rises matched_rises(const std::vector<std::string>& paths, double end, double vth)
{
    Rises rises;
    for (const std::string& path : paths) {
        std::array<Trace, 4> traces = read_clocks(path);
        std::array<std::array<double, 2>, 4> at{};
        for (int clock = 0; clock < 4; ++clock) {
            std::vector<double> found = traces[clock].rising_crossings(vth, traces[clock].time.front(), end);
            if (found.size() < 2 || found.back() < end - period)
                fail(path + ": " + clocks[clock] + " has no two rises before " + std::to_string(end * 1e12) +
                     " ps with the last within a period of it");
            at[clock] = {found[found.size() - 2], found.back()};
        }
        rises.push_back(at);
    }
    return rises;
}

// the rise of a run nearest to a matched one, within a third of a period
double nearest_rise(const Trace& trace, double vth, double want, const std::string& path, const std::string& clock)
{
    double reach = period / 3;
    double begin = std::max(trace.time.front(), want - reach);
    double end = std::min(trace.time.back(), want + reach);
    if (!(begin < end))
        fail(path + ": no data near " + std::to_string(want * 1e12) + " ps");
    std::vector<double> found = trace.rising_crossings(vth, begin, end);
    if (found.empty())
        fail(path + ": " + clock + " has no rise within " + std::to_string(reach * 1e12) + " ps of " +
             std::to_string(want * 1e12) + " ps");
    double best = found.front();
    for (double t : found)
        if (std::fabs(t - want) < std::fabs(best - want))
            best = t;
    return best;
}

Changes changes_of(const Rises& matched, const std::vector<std::string>& paths, double vth)
{
    if (paths.size() != matched.size())
        fail("a seed needs one file for every code");
    Changes changes;
    for (std::size_t code = 0; code < paths.size(); ++code) {
        std::array<Trace, 4> traces = read_clocks(paths[code]);
        std::array<double, 4> last{};
        for (int clock = 0; clock < 4; ++clock) {
            const std::array<double, 2>& want = matched[code][clock];
            double earlier = nearest_rise(traces[clock], vth, want[0], paths[code], clocks[clock]) - want[0];
            double latest = nearest_rise(traces[clock], vth, want[1], paths[code], clocks[clock]) - want[1];
            last[clock] = latest * 1e12;
            changes.settle = std::max(changes.settle, std::fabs(latest - earlier) * 1e12);
        }
        changes.last.push_back(last);
    }

    std::array<double, 4> mean{};
    for (const auto& at : changes.last)
        for (int clock = 0; clock < 4; ++clock)
            mean[clock] += at[clock] / static_cast<double>(changes.last.size());
    for (const auto& at : changes.last) {
        auto [low, high] = std::minmax_element(at.begin(), at.end());
        changes.spacing = std::max(changes.spacing, *high - *low);
        changes.skew = std::max({changes.skew, std::fabs(at[2] - at[0]), std::fabs(at[3] - at[1])});
        changes.duty = std::max(changes.duty, std::fabs(at[1] - at[0]));
        changes.edge_duty = std::max(changes.edge_duty, std::fabs(at[3] - at[2]));
        for (int clock = 0; clock < 4; ++clock)
            changes.inl = std::max(changes.inl, std::fabs(at[clock] - mean[clock]));
    }
    return changes;
}

}

std::string run_clockpath(Options& options)
{
    std::vector<std::string> matched_paths = split_list(options.text("matched"));
    std::vector<std::string> seed_lists = options.texts("seed");
    std::vector<double> codes = options.numbers("code");
    double end = options.number("end");
    double vth = options.number("vth");
    double settle_limit = options.number("settle-limit");
    std::string table_path = options.text("table");
    options.finish();

    if (codes.empty() || codes.size() != matched_paths.size())
        fail("give one matched file for every --code");
    for (std::size_t k = 0; k < codes.size(); ++k)
        if (codes[k] != std::round(codes[k]) || codes[k] < 0 || codes[k] > 63 || (k > 0 && !(codes[k] > codes[k - 1])))
            fail("--code must be whole numbers from 0 to 63, rising");
    if (seed_lists.empty())
        fail("option --seed is required");
    if (!(end > 2 * period))
        fail("--end must lie more than two periods from the start");
    if (!(settle_limit > 0.0))
        fail("--settle-limit must be positive");

    Rises matched = matched_rises(matched_paths, end, vth);
    std::vector<Changes> seeds;
    for (const std::string& list : seed_lists)
        seeds.push_back(changes_of(matched, split_list(list), vth));

    // the worst seed moves the four clocks apart the most at one code; a shift common to
    // all four is tracked by the clock recovery loop
    std::size_t worst = 0;
    double sum = 0.0, squares = 0.0, settle = 0.0;
    Changes largest;
    for (std::size_t s = 0; s < seeds.size(); ++s) {
        const Changes& c = seeds[s];
        if (c.spacing > seeds[worst].spacing)
            worst = s;
        sum += c.spacing;
        squares += c.spacing * c.spacing;
        settle = std::max(settle, c.settle);
        largest.skew = std::max(largest.skew, c.skew);
        largest.duty = std::max(largest.duty, c.duty);
        largest.edge_duty = std::max(largest.edge_duty, c.edge_duty);
        largest.inl = std::max(largest.inl, c.inl);
    }
    double count = static_cast<double>(seeds.size());
    double mean = sum / count;
    double spread = seeds.size() > 1 ? std::sqrt(std::max(0.0, (squares - count * mean * mean) / (count - 1))) : 0.0;
    if (settle * 1e-12 > settle_limit)
        fail("the changes had not settled: the last two rises moved " + std::to_string(settle) +
             " ps apart, over " + std::to_string(settle_limit * 1e12) + " ps");

    std::ofstream table(table_path);
    if (!table)
        fail("cannot write " + table_path);
    table << "code d0_ps d1_ps e0_ps e1_ps\n";
    char row[160];
    for (std::size_t k = 0; k < codes.size(); ++k) {
        const std::array<double, 4>& at = seeds[worst].last[k];
        std::snprintf(row, sizeof row, "%.0f %.4f %.4f %.4f %.4f\n", codes[k], at[0], at[1], at[2], at[3]);
        table << row;
    }
    table.close();
    if (!table)
        fail("cannot write " + table_path);

    const Changes& w = seeds[worst];
    std::vector<Figure> figures = {
        {"clock_mismatch_seeds", count, true},
        {"clock_mismatch_codes", static_cast<double>(codes.size()), true},
        {"clock_mismatch_worst_seed", static_cast<double>(worst + 1), true},
        {"clock_mismatch_spacing_ps", w.spacing, false},
        {"clock_mismatch_skew_ps", w.skew, false},
        {"clock_mismatch_duty_ps", w.duty, false},
        {"clock_mismatch_edge_duty_ps", w.edge_duty, false},
        {"clock_mismatch_inl_ps", w.inl, false},
        {"clock_mismatch_largest_skew_ps", largest.skew, false},
        {"clock_mismatch_largest_duty_ps", largest.duty, false},
        {"clock_mismatch_largest_edge_duty_ps", largest.edge_duty, false},
        {"clock_mismatch_largest_inl_ps", largest.inl, false},
        {"clock_mismatch_spacing_mean_ps", mean, false},
        {"clock_mismatch_spacing_sd_ps", spread, false},
        {"clock_mismatch_settle_ps", settle, false},
    };
    for (std::size_t s = 0; s < seeds.size(); ++s)
        figures.push_back({"clock_mismatch_seed" + std::to_string(s + 1) + "_spacing_ps", seeds[s].spacing, false});
    return format_figures(figures);
}
