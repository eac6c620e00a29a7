#include "commands.hpp"
#include "measure.hpp"
#include "table.hpp"

#include <algorithm>
#include <cmath>

namespace {

struct Span {
    double low;
    double high;
};

Span span(const Trace& trace, double t0, double t1)
{
    Span result{trace.at(t0), trace.at(t0)};
    for (std::size_t k = 0; k < trace.time.size(); ++k)
        if (trace.time[k] >= t0 && trace.time[k] <= t1) {
            result.low = std::min(result.low, trace.value[k]);
            result.high = std::max(result.high, trace.value[k]);
        }
    return result;
}

// largest |other - trace| at the samples of trace inside the window
double largest_difference(const Trace& trace, const Trace& other, double t0, double t1)
{
    double worst = 0.0;
    for (std::size_t k = 0; k < trace.time.size(); ++k)
        if (trace.time[k] >= t0 && trace.time[k] <= t1)
            worst = std::max(worst, std::fabs(other.at(trace.time[k]) - trace.value[k]));
    return worst;
}

}

std::string run_supply(Options& options)
{
    std::string path = options.text("file");
    std::string v_name = options.text("v");
    std::string model_path = options.text("model");
    std::string model_name = options.text("model-v");
    double t0 = options.number("from");
    double t1 = options.number("to");
    options.finish();

    Trace deck = read_table(path).trace(v_name);
    Trace model = read_table(model_path).trace(model_name);
    deck.check_window(t0, t1);
    model.check_window(t0, t1);

    Span deck_span = span(deck, t0, t1);
    Span model_span = span(model, t0, t1);
    double deck_pp = deck_span.high - deck_span.low;
    double model_pp = model_span.high - model_span.low;
    double worst = std::max(largest_difference(deck, model, t0, t1), largest_difference(model, deck, t0, t1));
    return format_figures({
        {"supply_deck_pp_mv", deck_pp * 1e3, false},
        {"supply_model_pp_mv", model_pp * 1e3, false},
        {"supply_pp_diff_mv", (model_pp - deck_pp) * 1e3, false},
        {"supply_max_diff_mv", worst * 1e3, false},
    });
}
