#pragma once

#include "clocking.hpp"
#include "frontend.hpp"
#include "logic.hpp"
#include "waveform.hpp"

#include <array>
#include <cstdint>
#include <memory>
#include <optional>
#include <vector>

struct Model {
    explicit Model(const std::string& folder);
    explicit Model(Parameters measured);
    void add_pair(const PairParameters& pair);
    const Coupling& coupling(Pad pad) const;
    Parameters parameters;
    FrontEnd front_end;
    std::optional<std::array<Coupling, 2>> couplings;
};

struct Neighbour {
    Source source;
    Pad pad;
};

struct Conditions {
    Source source;
    bool aggressor = true;
    std::optional<Neighbour> neighbour;
};

struct DataSample {
    double time;
    double threshold;
    int decision;
    int slicer;
};

class Lane {
public:
    Lane(const Model& model, const Conditions& conditions);

    void cycle();
    void cycles(long count);
    void words(long count) { cycles(4 * count); }
    void reset();
    void write(int address, int value);
    int read(int address);

    int data_code() const { return clocking.data_code(); }
    int edge_code() const { return clocking.edge_code(); }
    std::array<int, 4> trims() const { return trim; }
    bool cal_en() const { return calibrating; }
    bool locked() const { return logic.locked(); }
    bool failed() const { return logic.failed(); }
    int state() const { return logic.state(); }
    long cycle_count() const { return count; }
    double ripple_mv() const { return waveform.ripple_mv(); }
    Bundle sample_cycle();
    double sampling_time(double nominal_ps) const;

    const Model& model;
    Supply supply;
    Waveform waveform;
    Clocking clocking;
    bool record = false;
    long blanked_words = 0;
    long flipped_words = 0;
    std::vector<DataSample> samples;
    std::vector<double> unwrapped_codes;

private:
    void read_outputs();

    Logic logic;
    Bundle pending;
    std::array<int, 4> trim{};
    bool calibrating = false;
    long count = 0;
};
