#pragma once

#include "lane.hpp"

#include <array>
#include <memory>
#include <string>
#include <vector>

struct Status {
    int state;
    std::string state_name;
    std::string reason;
    int range_flags;
    bool locked;
    bool failed;
    bool prbs_locked;
};

Status read_status(Lane& lane);

class Applied {
public:
    Applied(const Model& model, const Conditions& conditions, int code, const std::array<int, 4>& trims, long words);
    Waveform& waveform() { return lane->waveform; }
    const Lane& applied_lane() const { return *lane; }
    double sampling_instant(double t0, double t1) const;
    long early_late;

private:
    std::unique_ptr<Lane> lane;
    int code;
};

struct Replay {
    long words;
    long bits;
    long checked_bits;
    long errors;
    long locked;
    long early_late;
};

std::vector<Bundle> deck_bundles(const Table& table, double vth, double t0, double t1);
Replay replay_logic(const std::vector<Bundle>& bundles, int code, const std::array<int, 4>& trims);
std::string run_cases(const std::string& folder, const std::string& work);
