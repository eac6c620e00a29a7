#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

class Options {
public:
    Options(const std::vector<std::string>& words);

    std::string text(const std::string& name);
    std::optional<std::string> optional_text(const std::string& name);
    double number(const std::string& name);
    std::optional<double> optional_number(const std::string& name);
    std::vector<double> numbers(const std::string& name);
    std::vector<std::string> texts(const std::string& name);
    void finish() const;

private:
    std::vector<std::string> take(const std::string& name);
    std::map<std::string, std::vector<std::string>> values;
};

double parse_number(const std::string& word);
double parse_spice_number(const std::string& word);
