#include "commands.hpp"
#include "measure.hpp"
#include "prbs.hpp"
#include "table.hpp"

#include <algorithm>
#include <cctype>
#include <string>
#include <vector>

namespace {

struct Lane {
    std::string name;
    int offset;
};

Lane parse_lane(const std::string& word)
{
    std::size_t sign = word.find_last_of("+-");
    if (sign != std::string::npos && sign > 0 && sign + 1 < word.size()) {
        std::string digits = word.substr(sign + 1);
        if (std::all_of(digits.begin(), digits.end(), [](unsigned char c) { return std::isdigit(c); })) {
            int offset = std::stoi(digits);
            return Lane{word.substr(0, sign), word[sign] == '-' ? -offset : offset};
        }
    }
    return Lane{word, 0};
}

std::vector<Lane> parse_lanes(const std::string& list)
{
    std::vector<Lane> lanes;
    std::size_t begin = 0;
    while (begin <= list.size()) {
        std::size_t comma = list.find(',', begin);
        if (comma == std::string::npos)
            comma = list.size();
        std::string word = list.substr(begin, comma - begin);
        if (word.empty())
            fail("empty name in --columns " + list);
        lanes.push_back(parse_lane(word));
        begin = comma + 1;
    }
    return lanes;
}

}

std::string run_bits(Options& options)
{
    std::string path = options.text("file");
    std::string clock_name = options.text("clock");
    double vth = options.number("vth");
    double t0 = options.number("from");
    double t1 = options.number("to");
    std::vector<Lane> lanes = parse_lanes(options.text("columns"));
    options.finish();

    Table table = read_table(path);
    Trace clock = table.trace(clock_name);
    std::vector<Trace> columns;
    for (const Lane& lane : lanes)
        columns.push_back(table.trace(lane.name));

    std::vector<double> edges = clock.rising_crossings(vth, t0, t1);
    int earliest = 0;
    int latest = 0;
    for (const Lane& lane : lanes) {
        earliest = std::min(earliest, lane.offset);
        latest = std::max(latest, lane.offset);
    }

    std::vector<int> stream;
    int edge_count = static_cast<int>(edges.size());
    for (int word = -earliest; word + latest < edge_count; ++word)
        for (std::size_t c = 0; c < lanes.size(); ++c) {
            double t = edges[static_cast<std::size_t>(word + lanes[c].offset)];
            stream.push_back(columns[c].at(t) > vth ? 1 : 0);
        }

    if (stream.size() < static_cast<std::size_t>(prbs7_period))
        fail("only " + std::to_string(stream.size()) + " bits in the window, fewer than one PRBS7 period");

    Alignment direct = align_prbs7(stream, false);
    Alignment inverted = align_prbs7(stream, true);
    return format_figures({
        {"bits", static_cast<double>(stream.size()), true},
        {"errors", static_cast<double>(direct.errors), true},
        {"shift", static_cast<double>(direct.shift), true},
        {"inverted_errors", static_cast<double>(inverted.errors), true},
    });
}
