#include "commands.hpp"
#include "measure.hpp"
#include "table.hpp"

#include <cctype>
#include <cmath>
#include <cstddef>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

namespace {

struct Group {
    std::string name;
    std::vector<std::string> patterns;
    double power = 0.0;
    std::size_t taken = 0;
};

bool matches(const char* pattern, const char* text)
{
    if (*pattern == '\0')
        return *text == '\0';
    if (*pattern == '*')
        return matches(pattern + 1, text) || (*text != '\0' && matches(pattern, text + 1));
    if (*text == '\0')
        return false;
    if (*pattern != '?' && std::tolower(static_cast<unsigned char>(*pattern)) !=
                               std::tolower(static_cast<unsigned char>(*text)))
        return false;
    return matches(pattern + 1, text + 1);
}

bool valid_name(const std::string& name)
{
    if (name.empty())
        return false;
    for (char c : name)
        if (!(std::islower(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return true;
}

Group parse_group(const std::string& word)
{
    std::size_t equals = word.find('=');
    if (equals == std::string::npos)
        fail("--group " + word + " is not NAME=PATTERN[,PATTERN...]");
    Group group;
    group.name = word.substr(0, equals);
    if (!valid_name(group.name))
        fail("group name '" + group.name + "' must be lower-case letters, digits and underscores");
    if (group.name == "rest" || group.name == "input_noise" || group.name == "output_noise")
        fail("group name '" + group.name + "' is taken by a figure");
    std::istringstream list(word.substr(equals + 1));
    std::string pattern;
    while (std::getline(list, pattern, ','))
        if (!pattern.empty())
            group.patterns.push_back(pattern);
    if (group.patterns.empty())
        fail("group " + group.name + " has no pattern");
    return group;
}

}

std::string run_noise(Options& options)
{
    std::string path = options.text("file");
    std::string gain_name = options.text("gain");
    double f1 = options.number("to");
    std::optional<double> f0_given = options.optional_number("from");
    std::optional<std::string> output_name = options.optional_text("output");
    std::vector<Group> groups;
    for (const std::string& word : options.texts("group")) {
        groups.push_back(parse_group(word));
        for (std::size_t k = 0; k + 1 < groups.size(); ++k)
            if (groups[k].name == groups.back().name)
                fail("group " + groups[k].name + " is given twice");
    }
    options.finish();

    Table table = read_table(path);
    const std::vector<double>& frequency = table.columns.front();
    for (std::size_t k = 0; k < frequency.size(); ++k)
        if (!(frequency[k] > 0.0) || (k > 0 && frequency[k] <= frequency[k - 1]))
            fail(path + ": frequencies must be positive and rising");
    double f0 = f0_given.value_or(frequency.front());

    std::size_t gain = table.column(gain_name);
    for (double value : table.columns[gain])
        if (!(value > 0.0))
            fail(path + ": gain " + table.names[gain] + " must be positive");

    std::size_t output = 0;
    if (output_name)
        output = table.column(*output_name);

    std::vector<std::size_t> generators;
    for (std::size_t k = 1; k < table.names.size(); ++k)
        if (k != gain && k != output)
            generators.push_back(k);
    if (generators.empty())
        fail(path + " holds no generator column");

    // output density squared, summed over the generators
    std::vector<double> summed(frequency.size(), 0.0);
    for (std::size_t k : generators)
        for (std::size_t row = 0; row < frequency.size(); ++row) {
            double density = table.columns[k][row];
            if (density < 0.0)
                fail(path + ": generator " + table.names[k] + " has a negative density");
            summed[row] += density * density;
        }
    if (output_name)
        for (std::size_t row = 0; row < frequency.size(); ++row) {
            double expected = table.columns[output][row] * table.columns[output][row];
            if (std::abs(summed[row] - expected) > 1e-3 * expected)
                fail("generators do not add up to " + table.names[output] + " at " +
                     std::to_string(frequency[row]) + " Hz");
        }

    Group rest;
    rest.name = "rest";
    double input_power = 0.0;
    for (std::size_t k : generators) {
        Trace referred{table.names[k], frequency, table.columns[k]};
        for (std::size_t row = 0; row < frequency.size(); ++row) {
            double ratio = referred.value[row] / table.columns[gain][row];
            referred.value[row] = ratio * ratio;
        }
        double power = referred.integral(f0, f1);
        input_power += power;

        Group* owner = &rest;
        for (Group& group : groups) {
            for (const std::string& pattern : group.patterns)
                if (matches(pattern.c_str(), table.names[k].c_str()))
                    owner = &group;
            if (owner != &rest)
                break;
        }
        owner->power += power;
        ++owner->taken;
    }

    for (const Group& group : groups)
        if (group.taken == 0)
            fail("group " + group.name + " takes no generator");

    Trace output_power{"output", frequency, summed};
    std::vector<Figure> figures = {
        {"generators", static_cast<double>(generators.size()), true},
        {"output_noise_mv", std::sqrt(output_power.integral(f0, f1)) * 1e3, false},
        {"input_noise_ua", std::sqrt(input_power) * 1e6, false},
    };
    for (const Group& group : groups)
        figures.push_back({group.name + "_ua", std::sqrt(group.power) * 1e6, false});
    figures.push_back({"rest_ua", std::sqrt(rest.power) * 1e6, false});
    return format_figures(figures);
}
