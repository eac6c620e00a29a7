#include "waveform.hpp"
#include "../tools/lanemeas/measure.hpp"
#include "../tools/lanemeas/prbs.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <utility>

Pattern::Pattern(const Source& source) : source(source)
{
    if (source.offset < 0 || source.offset >= prbs7_period)
        fail("pattern offset " + std::to_string(source.offset) + " lies outside 0 to 126");
    if (!(source.phase >= 0.0 && source.phase < 1.0))
        fail("pattern phase " + std::to_string(source.phase) + " lies outside 0 to 1 UI");
    for (int k = 0; k < source.offset; ++k)
        shift();
}

int Pattern::shift()
{
    int out = (state >> 6) & 1;
    unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1;
    state = ((state << 1) | feedback) & 0x7f;
    return out;
}

void Pattern::extend(long k)
{
    while (static_cast<long>(bits.size()) <= k) {
        double index = static_cast<double>(bits.size());
        int out = shift();
        bits.push_back(source.still ? 1 : out);
        double nominal = pattern_start + (index + source.phase) * unit_interval * (1.0 + source.ppm * 1e-6);
        times.push_back(nominal + jitter(nominal));
    }
}

double Pattern::jitter(double t) const
{
    if (source.jitter_ui_pp == 0.0)
        return 0.0;
    const double two_pi = 2.0 * std::acos(-1.0);
    return 0.5 * source.jitter_ui_pp * unit_interval * std::sin(two_pi * source.jitter_hz * t + source.jitter_phase);
}

double Pattern::time(long k)
{
    if (k < 0)
        return pattern_start + (static_cast<double>(k) + source.phase) * unit_interval;
    extend(k);
    return times[static_cast<std::size_t>(k)];
}

double Pattern::level(long k)
{
    if (k < 0)
        return prbs7_mean;
    extend(k);
    return bits[static_cast<std::size_t>(k)];
}

int Pattern::bit(long k)
{
    if (k < 0)
        fail("no bit before the pattern starts");
    extend(k);
    return bits[static_cast<std::size_t>(k)];
}

// bit whose eye, delay after its edge, lies nearest t
long Pattern::nearest(double t, double delay)
{
    double period = unit_interval * (1.0 + source.ppm * 1e-6);
    double edge = t - delay;
    long k = std::lround((edge - pattern_start - jitter(edge)) / period - source.phase);
    for (int pass = 0; pass < 2; ++pass) {
        double error = edge - time(std::max(k, 0L));
        k += std::lround(error / period);
    }
    return k;
}

Waveform::Waveform(const FrontEnd& front_end, const Supply& supply, const Source& source, const Coupling* coupling,
                   const Source& neighbour_source)
    : pattern(source), front_end(front_end), supply(supply), coupling(coupling)
{
    if (coupling)
        neighbour.emplace(neighbour_source);
    for (const Stage& stage : front_end.stages) {
        double largest = 0.0;
        for (double h : stage.response)
            largest = std::max(largest, std::fabs(h));
        std::size_t first = 0;
        std::size_t last = stage.response.size();
        while (first < last && std::fabs(stage.response[first]) < 1e-5 * largest)
            ++first;
        while (last > first && std::fabs(stage.response[last - 1]) < 1e-5 * largest)
            --last;
        Filter filter;
        filter.taps.assign(stage.response.begin() + static_cast<long>(first), stage.response.begin() + static_cast<long>(last));
        filter.delay_taps = first;
        filter.history.assign(2 * (filter.taps.size() + first), 0.0);
        filters.push_back(filter);
    }
}

void Waveform::extend(double t)
{
    std::size_t needed = static_cast<std::size_t>(std::ceil(t / grid_step)) + 2;
    double tail = front_end.step_start + static_cast<double>(front_end.tia_step.size()) * grid_step;
    while (output.size() < needed) {
        double now = static_cast<double>(output.size()) * grid_step;

        // TIA: settled transitions fold into one level
        while (true) {
            double change = pattern.level(next_bit) - pattern.level(next_bit - 1);
            double delay = change > 0.0 ? front_end.rise_delay : change < 0.0 ? front_end.fall_delay : 0.0;
            double edge = pattern.time(next_bit) + delay;
            if (!(edge < now - front_end.step_start))
                break;
            if (change != 0.0)
                transitions.push_back({edge, change});
            ++next_bit;
        }
        while (first_active < transitions.size() && now - transitions[first_active].time >= tail) {
            settled_level += transitions[first_active].change;
            ++first_active;
        }
        double tia = settled_level * front_end.tia_final;
        for (std::size_t k = first_active; k < transitions.size() && now - transitions[k].time > front_end.step_start; ++k)
            tia += transitions[k].change * front_end.tia_at(now - transitions[k].time);

        // pad coupling, on the neighbour's bit boundaries without the edge delays fitted to the slicer crossings
        if (coupling) {
            while (true) {
                double edge = neighbour->time(next_neighbour_bit);
                if (!(edge < now - coupling->start))
                    break;
                double change = neighbour->level(next_neighbour_bit) - neighbour->level(next_neighbour_bit - 1);
                if (change != 0.0)
                    neighbour_transitions.push_back({edge, change});
                ++next_neighbour_bit;
            }
            while (first_coupled < neighbour_transitions.size() && now - neighbour_transitions[first_coupled].time >= coupling->end())
                ++first_coupled;
            for (std::size_t k = first_coupled; k < neighbour_transitions.size(); ++k)
                tia += neighbour_transitions[k].change * coupling->at(now - neighbour_transitions[k].time);
        }
        if (now > pattern_start && (tia > 0.0) != (previous_tia > 0.0)) {
            slope_sum += std::fabs(tia - previous_tia) / (grid_step * 1e12);
            ++slope_count;
        }
        previous_tia = tia;

        // LA stages; each history is kept twice over so that the taps read it in one run
        double x = tia + front_end.la_offset;
        for (std::size_t j = 0; j < filters.size(); ++j) {
            const Stage& stage = front_end.stages[j];
            Filter& filter = filters[j];
            std::size_t length = filter.history.size() / 2;
            filter.head = filter.head + 1 == length ? 0 : filter.head + 1;
            double u = stage.swing * std::tanh(x / stage.scale);
            filter.history[filter.head] = u;
            filter.history[filter.head + length] = u;
            const double* newest = filter.history.data() + filter.head + length - filter.delay_taps;
            double y = 0.0;
            std::size_t count = filter.taps.size();
            for (std::size_t i = 0; i < count; ++i)
                y += filter.taps[i] * newest[-static_cast<long>(i)];
            x = y;
        }
        double die = supply.at(now);
        die_low = std::min(die_low, die);
        die_high = std::max(die_high, die);
        double level = 1.0 + front_end.level_per_mv * (die - front_end.vdd) * 1e3;
        output.push_back(x * level);
    }
}

double Waveform::at(double t)
{
    if (t < 0.0)
        fail("waveform asked before time zero");
    extend(t);
    double position = t / grid_step;
    std::size_t index = static_cast<std::size_t>(position);
    double fraction = position - static_cast<double>(index);
    return output[index] + fraction * (output[index + 1] - output[index]);
}

// mean TIA slope at its zero crossings, referred to the input through zt
double Waveform::tia_slope_ua_per_ps() const
{
    if (slope_count == 0)
        fail("the TIA output never crossed zero");
    return slope_sum / static_cast<double>(slope_count) / front_end.zt_ohm * 1e6;
}

namespace {

Trace sampled(Waveform& waveform, double from, double to)
{
    Trace trace;
    trace.name = "model slicer input";
    long count = std::lround((to - from) / grid_step) + 4;
    for (long n = 0; n <= count; ++n) {
        double t = from + static_cast<double>(n - 2) * grid_step;
        trace.time.push_back(t);
        trace.value.push_back(waveform.at(t));
    }
    return trace;
}

Trace negated(Trace trace)
{
    for (double& v : trace.value)
        v = -v;
    return trace;
}

// mean of the deck's crossing less the model's, each model crossing paired with the
// deck's nearest within a quarter bit
std::pair<double, std::size_t> crossing_lag(const std::vector<double>& model, const std::vector<double>& deck)
{
    double sum = 0.0;
    std::size_t count = 0;
    for (double t : model) {
        auto nearest = std::min_element(deck.begin(), deck.end(), [t](double a, double b) { return std::fabs(a - t) < std::fabs(b - t); });
        if (nearest != deck.end() && std::fabs(*nearest - t) < 0.25 * unit_interval) {
            sum += *nearest - t;
            ++count;
        }
    }
    return {count ? sum / static_cast<double>(count) : 0.0, count};
}

}

// The step decks hold the slicers with their clock low, and the lane's clocked slicers
// load the LA's output more. Rising and falling input transitions are therefore delayed
// until the model's slicer-input crossings meet those of the lane's first words on
// transistors, at code 0 under the same supply.
void calibrate_edges(FrontEnd& front_end, const Parameters& parameters)
{
    Trace deck = difference(parameters.slicer_input.trace("v(slp)"), parameters.slicer_input.trace("v(sln)"));
    double from = pattern_start + 0.5e-9;
    double to = deck.time.back() - 0.1e-9;
    std::vector<double> deck_rise = deck.rising_crossings(0.0, from, to);
    std::vector<double> deck_fall = negated(deck).rising_crossings(0.0, from, to);
    Supply supply(parameters, true);
    for (int pass = 0; pass < 3; ++pass) {
        Waveform waveform(front_end, supply, Source{});
        Trace model = sampled(waveform, from, to);
        auto rise = crossing_lag(model.rising_crossings(0.0, from, to), deck_rise);
        auto fall = crossing_lag(negated(model).rising_crossings(0.0, from, to), deck_fall);
        if (rise.second < 8 || fall.second < 8)
            fail(parameters.slicer_input.path + ": fewer than 8 rising or falling slicer-input crossings pair with the model's");
        front_end.rise_delay += rise.first;
        front_end.fall_delay += fall.first;
    }
    if (!(std::fabs(front_end.rise_delay) < 0.25 * unit_interval && std::fabs(front_end.fall_delay) < 0.25 * unit_interval))
        fail(parameters.slicer_input.path + ": the model's edges lie more than a quarter bit from the lane's");
}
