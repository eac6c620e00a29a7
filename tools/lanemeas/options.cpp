#include "options.hpp"
#include "measure.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>

Options::Options(const std::vector<std::string>& words)
{
    for (std::size_t k = 0; k < words.size(); k += 2) {
        const std::string& word = words[k];
        if (word.size() < 3 || word.compare(0, 2, "--") != 0)
            fail("expected an option, got '" + word + "'");
        if (k + 1 >= words.size())
            fail("option " + word + " has no value");
        values[word.substr(2)].push_back(words[k + 1]);
    }
}

std::vector<std::string> Options::take(const std::string& name)
{
    auto found = values.find(name);
    if (found == values.end())
        return {};
    std::vector<std::string> taken = found->second;
    values.erase(found);
    return taken;
}

std::optional<std::string> Options::optional_text(const std::string& name)
{
    std::vector<std::string> taken = take(name);
    if (taken.empty())
        return std::nullopt;
    if (taken.size() > 1)
        fail("option --" + name + " given more than once");
    return taken.front();
}

std::string Options::text(const std::string& name)
{
    std::optional<std::string> value = optional_text(name);
    if (!value)
        fail("option --" + name + " is required");
    return *value;
}

std::optional<double> Options::optional_number(const std::string& name)
{
    std::optional<std::string> value = optional_text(name);
    if (!value)
        return std::nullopt;
    return parse_spice_number(*value);
}

double Options::number(const std::string& name)
{
    return parse_spice_number(text(name));
}

std::vector<double> Options::numbers(const std::string& name)
{
    std::vector<double> result;
    for (const std::string& word : take(name))
        result.push_back(parse_spice_number(word));
    return result;
}

std::vector<std::string> Options::texts(const std::string& name)
{
    return take(name);
}

void Options::finish() const
{
    if (!values.empty())
        fail("unknown option --" + values.begin()->first);
}

double parse_number(const std::string& word)
{
    const char* begin = word.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0')
        fail("cannot read number '" + word + "'");
    if (!std::isfinite(value))
        fail("non-finite number '" + word + "'");
    return value;
}

double parse_spice_number(const std::string& word)
{
    const char* begin = word.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin)
        fail("cannot read number '" + word + "'");

    std::string suffix(end);
    for (char& c : suffix)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));

    static const std::map<std::string, double> scales = {
        {"", 1.0},    {"t", 1e12},  {"g", 1e9},   {"meg", 1e6}, {"k", 1e3},
        {"m", 1e-3},  {"u", 1e-6},  {"n", 1e-9},  {"p", 1e-12}, {"f", 1e-15},
    };
    auto scale = scales.find(suffix);
    if (scale == scales.end())
        fail("cannot read number '" + word + "'");
    value *= scale->second;
    if (!std::isfinite(value))
        fail("non-finite number '" + word + "'");
    return value;
}
