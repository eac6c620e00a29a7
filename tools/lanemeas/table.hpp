#pragma once

#include <string>
#include <vector>

struct Trace {
    std::string name;
    std::vector<double> time;
    std::vector<double> value;

    double at(double t) const;
    double integral(double t0, double t1) const;
    double mean(double t0, double t1) const;
    std::vector<double> rising_crossings(double level, double t0, double t1) const;
    void check_window(double t0, double t1) const;
};

struct Table {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    std::size_t column(const std::string& name) const;
    Trace trace(const std::string& name) const;
    Trace trace(std::size_t index) const;
};

Table read_table(const std::string& path);
Trace difference(const Trace& plus, const Trace& minus);
Trace product(const Trace& first, const Trace& second);
