#pragma once

#include <stdexcept>
#include <string>
#include <vector>

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

[[noreturn]] void fail(const std::string& message);

struct Figure {
    std::string name;
    double value;
    bool count;
};

std::string format_figures(const std::vector<Figure>& figures);

// lower case, and whitespace-separated words
std::string lower(std::string word);
std::vector<std::string> split(const std::string& line);
