#include "commands.hpp"
#include "measure.hpp"
#include "prbs.hpp"

#include <cmath>
#include <cstdio>
#include <string>
#include <utility>
#include <vector>

namespace {

std::string format_point(double t, double v)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.10gp %.12g", t * 1e12, v);
    return text;
}

}

std::string run_prbs(Options& options)
{
    double rate = options.number("rate");
    double count = options.number("bits");
    double start = options.number("start");
    double rise = options.number("rise");
    std::string node = options.text("node");
    std::string name = options.optional_text("name").value_or("Vpat");
    double skip = options.optional_number("skip").value_or(0.0);
    options.finish();

    double ui = 1.0 / rate;
    if (!(rate > 0.0))
        fail("--rate must be positive");
    if (!(count >= 1.0) || count != static_cast<double>(static_cast<long>(count)))
        fail("--bits must be a whole number of at least 1");
    if (!(rise > 0.0 && rise < ui))
        fail("--rise must lie between 0 and one unit interval");
    if (!(start - rise / 2 > 0.0))
        fail("--start must leave room for half an edge after time 0");
    if (!(skip >= 0.0 && skip < prbs7_period) || skip != std::floor(skip))
        fail("--skip must be a whole number from 0 to 126");

    double mean = 64.0 / 127.0;
    std::vector<std::pair<double, double>> points = {{0.0, mean}};
    double level = mean;
    std::vector<int> sequence = prbs7(static_cast<std::size_t>(count + skip));
    std::vector<int> bits(sequence.begin() + static_cast<long>(skip), sequence.end());
    for (std::size_t k = 0; k < bits.size(); ++k) {
        double boundary = start + static_cast<double>(k) * ui;
        double next = bits[k];
        if (next == level)
            continue;
        points.emplace_back(boundary - rise / 2, level);
        points.emplace_back(boundary + rise / 2, next);
        level = next;
    }

    std::string text = name + " " + node + " 0 PWL(\n";
    const std::size_t per_line = 4;
    for (std::size_t k = 0; k < points.size(); k += per_line) {
        text += "+";
        for (std::size_t j = k; j < points.size() && j < k + per_line; ++j)
            text += " " + format_point(points[j].first, points[j].second);
        text += "\n";
    }
    text += "+ )\n";
    return text;
}
