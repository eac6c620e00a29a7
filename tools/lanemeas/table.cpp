#include "table.hpp"
#include "measure.hpp"
#include "options.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

namespace {

std::string describe(double t)
{
    std::ostringstream text;
    text << t;
    return text.str();
}

}

Table read_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        fail("cannot open " + path);

    Table table;
    table.path = path;
    std::string line;
    std::size_t line_number = 0;
    while (table.names.empty() && std::getline(file, line)) {
        ++line_number;
        table.names = split(line);
    }
    bool numeric_header = false;
    try {
        parse_number(table.names.front());
        numeric_header = true;
    } catch (const MeasureError&) {
    }
    if (table.names.size() < 2 || numeric_header)
        fail(path + " has no header of vector names");
    table.columns.resize(table.names.size());

    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> words = split(line);
        if (words.empty())
            continue;
        std::string where = path + ":" + std::to_string(line_number);
        if (words.size() != table.names.size())
            fail(where + ": " + std::to_string(words.size()) + " fields, header has " +
                 std::to_string(table.names.size()));
        for (std::size_t k = 0; k < words.size(); ++k) {
            double value;
            try {
                value = parse_number(words[k]);
            } catch (const MeasureError& error) {
                fail(where + ": " + error.what());
            }
            table.columns[k].push_back(value);
        }
        const std::vector<double>& scale = table.columns.front();
        if (scale.size() > 1 && scale.back() < scale[scale.size() - 2])
            fail(where + ": " + table.names.front() + " runs backwards");
    }
    if (table.columns.front().size() < 2)
        fail(path + " has fewer than two rows");
    return table;
}

std::size_t Table::column(const std::string& name) const
{
    std::vector<std::string> forms = {name};
    if (name.find('(') == std::string::npos)
        forms.insert(forms.end(), {"v(" + name + ")", "i(" + name + ")", name + "#branch"});

    for (const std::string& form : forms) {
        std::vector<std::size_t> matches;
        for (std::size_t k = 1; k < names.size(); ++k)
            if (lower(names[k]) == lower(form))
                matches.push_back(k);
        if (matches.size() > 1)
            fail("column " + form + " appears more than once in " + path);
        if (matches.size() == 1)
            return matches.front();
    }
    fail("no column " + name + " in " + path);
}

Trace Table::trace(std::size_t index) const
{
    return Trace{names[index], columns.front(), columns[index]};
}

Trace Table::trace(const std::string& name) const
{
    return trace(column(name));
}

void Trace::check_window(double t0, double t1) const
{
    if (!(t0 < t1))
        fail("empty window from " + describe(t0) + " to " + describe(t1));
    if (t0 < time.front() || t1 > time.back())
        fail("window " + describe(t0) + " to " + describe(t1) + " lies outside the data, " +
             describe(time.front()) + " to " + describe(time.back()));
}

double Trace::at(double t) const
{
    if (t < time.front() || t > time.back())
        fail(name + " has no data at " + describe(t));
    auto after = std::upper_bound(time.begin(), time.end(), t);
    if (after == time.end())
        return value.back();
    std::size_t k = static_cast<std::size_t>(after - time.begin());
    double t_left = time[k - 1];
    double t_right = time[k];
    double fraction = (t - t_left) / (t_right - t_left);
    return value[k - 1] + fraction * (value[k] - value[k - 1]);
}

double Trace::integral(double t0, double t1) const
{
    check_window(t0, t1);
    std::size_t first = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), t0) - time.begin());
    std::size_t last = static_cast<std::size_t>(std::lower_bound(time.begin(), time.end(), t1) - time.begin());

    double sum = 0.0;
    double t_previous = t0;
    double v_previous = at(t0);
    for (std::size_t k = first; k < last; ++k) {
        sum += 0.5 * (v_previous + value[k]) * (time[k] - t_previous);
        t_previous = time[k];
        v_previous = value[k];
    }
    sum += 0.5 * (v_previous + at(t1)) * (t1 - t_previous);
    return sum;
}

double Trace::mean(double t0, double t1) const
{
    return integral(t0, t1) / (t1 - t0);
}

std::vector<double> Trace::rising_crossings(double level, double t0, double t1) const
{
    check_window(t0, t1);
    std::vector<double> crossings;
    for (std::size_t k = 1; k < time.size(); ++k) {
        double v_left = value[k - 1];
        double v_right = value[k];
        if (!(v_left < level && v_right >= level))
            continue;
        double t = time[k - 1] + (level - v_left) / (v_right - v_left) * (time[k] - time[k - 1]);
        if (t >= t0 && t <= t1)
            crossings.push_back(t);
    }
    return crossings;
}

Trace difference(const Trace& plus, const Trace& minus)
{
    Trace result{plus.name + "-" + minus.name, plus.time, plus.value};
    for (std::size_t k = 0; k < result.value.size(); ++k)
        result.value[k] -= minus.value[k];
    return result;
}

Trace product(const Trace& first, const Trace& second)
{
    Trace result{first.name + "*" + second.name, first.time, first.value};
    for (std::size_t k = 0; k < result.value.size(); ++k)
        result.value[k] *= second.value[k];
    return result;
}
