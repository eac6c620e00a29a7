#include "lane.hpp"
#include "../tools/lanemeas/measure.hpp"

#include <algorithm>
#include <cmath>
#include <utility>

Model::Model(const std::string& folder)
    : parameters(load_parameters(folder)), front_end(build_front_end(parameters))
{
    calibrate_edges(front_end, parameters);
}

Model::Model(Parameters measured) : parameters(std::move(measured)), front_end(build_front_end(parameters))
{
    calibrate_edges(front_end, parameters);
}

void Model::add_pair(const PairParameters& pair)
{
    couplings = {build_coupling(pair, parameters.figures, Pad::shielded), build_coupling(pair, parameters.figures, Pad::illuminated)};
}

const Coupling& Model::coupling(Pad pad) const
{
    if (!couplings)
        fail("the model holds no pair parameters for a neighbour");
    return (*couplings)[pad == Pad::shielded ? 0 : 1];
}

Lane::Lane(const Model& model, const Conditions& conditions)
    : model(model),
      supply(model.parameters, conditions.aggressor),
      waveform(model.front_end, supply, conditions.source,
               conditions.neighbour ? &model.coupling(conditions.neighbour->pad) : nullptr,
               conditions.neighbour ? conditions.neighbour->source : Source{}),
      clocking(model.parameters)
{
    read_outputs();
}

// bench clock instant plus the buffer's delay per mV of droop
double Lane::sampling_time(double nominal_ps) const
{
    double t = nominal_ps * 1e-12;
    double die = supply.at(t);
    return t + model.parameters.figures.clk_delay_ps_per_mv * (die - model.parameters.figures.vdd) * 1e3 * 1e-12;
}

Bundle Lane::sample_cycle()
{
    Bundle bundle;
    for (int j = 0; j < 4; ++j) {
        std::array<double, 4> instants = clocking.instants(4 * count + j);
        std::array<int, 4> bits{};
        for (int s = 0; s < 4; ++s) {
            double t = sampling_time(instants[s]);
            double threshold = model.parameters.threshold_mv[s][trim[s] + 31] * 1e-3;
            double input = calibrating ? 0.0 : waveform.at(t);
            bits[s] = input - threshold > 0.0;
            if (record && (s == d0 || s == d1) && !calibrating)
                samples.push_back({t, threshold, bits[s], s});
        }
        bundle.d0q |= static_cast<std::uint8_t>(bits[d0] << j);
        bundle.d1q |= static_cast<std::uint8_t>(bits[d1] << j);
        bundle.e0q |= static_cast<std::uint8_t>(bits[e0] << j);
        bundle.e1q |= static_cast<std::uint8_t>(bits[e1] << j);
    }
    return bundle;
}

void Lane::read_outputs()
{
    clocking.follow(code_of(logic.seld()), code_of(logic.sele()));
    for (int s = 0; s < 4; ++s)
        trim[s] = trim_of(logic.trim_bits(s));
    calibrating = logic.cal_en();
}

// A bench can blank the slicers' outputs (no transitions) or flip one data bit
// a word, for a number of words.
void Lane::cycle()
{
    Bundle fresh = sample_cycle();
    if (blanked_words > 0)
        fresh = Bundle{};
    else if (flipped_words > 0 && count % 4 == 0)
        fresh.d0q ^= 1;
    if (count % 4 == 3) {
        blanked_words = std::max(0L, blanked_words - 1);
        flipped_words = std::max(0L, flipped_words - 1);
    }
    logic.clock(pending);
    pending = fresh;
    read_outputs();
    if (record)
        unwrapped_codes.push_back(clocking.unwrapped_code());
    ++count;
}

void Lane::cycles(long number)
{
    for (long k = 0; k < number; ++k)
        cycle();
}

void Lane::reset()
{
    logic.hold_reset(true);
    read_outputs();
    cycles(8);
    logic.hold_reset(false);

    // the word logic leaves reset on the fifth word clock rise after rst_n
    cycles(16);
}

// the bus is sampled on a word_clk rise, and one falls in every four ck2 cycles
void Lane::write(int address, int value)
{
    logic.bus(true, address, value);
    cycles(4);
    logic.bus(false, address, 0);
    cycles(4);
}

// read data is registered one word_clk after the address
int Lane::read(int address)
{
    logic.bus(false, address, 0);
    cycles(12);
    return logic.read_data();
}
