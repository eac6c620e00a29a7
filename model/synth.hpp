#pragma once

#include <map>
#include <string>

std::map<std::string, double> synth_defaults();
void write_synthetic(const std::string& folder, const std::map<std::string, double>& overrides);
