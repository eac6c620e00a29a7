#include "commands.hpp"
#include "measure.hpp"

#include <array>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <fstream>
#include <map>
#include <random>
#include <regex>
#include <set>
#include <sstream>

namespace {

struct Subcircuit {
    std::string header;
    std::vector<std::string> lines;
};

// continuation lines joined, comments dropped
std::vector<std::string> read_lines(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        fail("cannot read " + path);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(file, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*')
            continue;
        if (line[first] == '+') {
            if (lines.empty())
                fail("continuation with nothing before it in " + path);
            lines.back() += " " + line.substr(first + 1);
            continue;
        }
        lines.push_back(line.substr(first));
    }
    return lines;
}

std::map<std::string, Subcircuit> read_subcircuits(const std::string& path)
{
    std::map<std::string, Subcircuit> cells;
    Subcircuit* open = nullptr;
    for (const std::string& line : read_lines(path)) {
        std::vector<std::string> words = split(line);
        std::string keyword = lower(words.front());
        if (keyword == ".subckt") {
            if (open)
                fail("nested .subckt in " + path);
            if (words.size() < 2)
                fail(".subckt without a name in " + path);
            std::string name = lower(words[1]);
            if (cells.count(name))
                fail("subcircuit " + name + " defined twice in " + path);
            open = &cells[name];
            open->header = line;
        } else if (keyword == ".ends") {
            if (!open)
                fail(".ends without .subckt in " + path);
            open = nullptr;
        } else if (open) {
            open->lines.push_back(line);
        }
    }
    if (open)
        fail("subcircuit not closed in " + path);
    return cells;
}

// the line less its trailing $ comment
std::string code_of(const std::string& line)
{
    size_t mark = line.find(" $");
    std::string code = mark == std::string::npos ? line : line.substr(0, mark);
    return code.substr(0, code.find_last_not_of(" \t") + 1);
}

std::string comment_of(const std::string& line, const std::string& code)
{
    std::string rest = line.substr(code.size());
    return rest.find('$') == std::string::npos ? "" : rest;
}

class Draw {
public:
    explicit Draw(uint64_t seed) : engine(seed) {}

    // Box-Muller on the engine's own output, so that the draws do not depend on
    // the library's normal_distribution
    double normal()
    {
        double u1 = 1.0 - static_cast<double>(engine() >> 11) * 0x1.0p-53;
        double u2 = static_cast<double>(engine() >> 11) * 0x1.0p-53;
        return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
    }

private:
    std::mt19937_64 engine;
};

struct Copier {
    const std::map<std::string, Subcircuit>& cells;
    Draw draw;
    double sigma;
    std::regex only;
    std::ostringstream text;
    std::vector<std::string> summary;
    std::set<std::string> written;

    void copy(const std::string& cell, const std::string& name, const std::string& path)
    {
        const Subcircuit& source = cells.at(cell);
        if (!written.insert(name).second)
            fail("copy name " + name + " is not unique");

        std::vector<std::string> header = split(source.header);
        header[1] = name;
        std::ostringstream out;
        for (size_t k = 0; k < header.size(); k++)
            out << (k ? " " : "") << header[k];
        out << "\n";

        std::vector<std::array<std::string, 3>> children;
        for (const std::string& line : source.lines) {
            std::vector<std::string> words = split(code_of(line));
            char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words.front()[0])));
            if (kind == 'n')
                out << transistor(line, words, path) << "\n";
            else if (kind == 'x')
                out << instance(line, words, name, children) << "\n";
            else
                out << line << "\n";
        }
        out << ".ends\n";

        for (const auto& [child_cell, child_name, instance_name] : children)
            copy(child_cell, child_name, path + instance_name + ".");
        text << out.str();
    }

    std::string transistor(const std::string& line, const std::vector<std::string>& words, const std::string& path)
    {
        std::string device = lower(words.front());
        double fins = 0;
        for (const std::string& word : words) {
            std::string key = lower(word);
            if (key.rfind("delvtrand=", 0) == 0)
                fail("device " + path + device + " already has delvtrand");
            if (key.rfind("nfin=", 0) == 0)
                fins = parse_number(key.substr(5));
        }
        if (!(fins >= 1))
            fail("device " + path + device + " has no nfin of at least 1");
        if (!std::regex_search(device, only))
            return line;

        double shift = sigma / std::sqrt(fins) * draw.normal();
        std::ostringstream value;
        value.precision(6);
        value << " delvtrand=" << shift;
        std::string code = code_of(line);
        summary.push_back(path + device + " nfin=" + number_text(fins) + " delvtrand=" + value.str().substr(11));
        return code + value.str() + comment_of(line, code);
    }

    std::string instance(const std::string& line, const std::vector<std::string>& words, const std::string& name,
        std::vector<std::array<std::string, 3>>& children)
    {
        size_t model = words.size() - 1;
        while (model > 0 && words[model].find('=') != std::string::npos)
            model--;
        std::string cell = lower(words[model]);
        if (!cells.count(cell))
            return line;
        std::string child = name + "_" + lower(words.front());
        children.push_back({cell, child, lower(words.front())});

        std::string code = code_of(line);
        std::vector<std::string> out_words = words;
        out_words[model] = child;
        std::ostringstream out;
        for (size_t k = 0; k < out_words.size(); k++)
            out << (k ? " " : "") << out_words[k];
        return out.str() + comment_of(line, code);
    }

    static std::string number_text(double value)
    {
        std::ostringstream out;
        out << value;
        return out.str();
    }
};

}

std::string run_mismatch(Options& options)
{
    std::string path = options.text("netlist");
    std::string cell = lower(options.text("cell"));
    std::string name = lower(options.text("name"));
    double seed = options.number("seed");
    double sigma = options.number("sigma");
    std::string only = options.optional_text("only").value_or("");
    options.finish();

    if (!(seed >= 0) || seed != std::floor(seed) || seed > 9e15)
        fail("--seed must be a whole number from 0");
    if (!(sigma > 0) || sigma > 0.2)
        fail("--sigma must lie above 0 and at most 0.2 V");
    if (name == cell)
        fail("--name must differ from --cell");

    std::regex pattern;
    try {
        pattern = std::regex(only, std::regex::icase);
    } catch (const std::regex_error&) {
        fail("--only is not a regular expression");
    }

    std::map<std::string, Subcircuit> cells = read_subcircuits(path);
    if (!cells.count(cell))
        fail("no subcircuit " + cell + " in " + path);
    for (const auto& entry : cells)
        if (entry.first.rfind(name, 0) == 0)
            fail("a subcircuit of " + path + " already begins with " + name);

    Copier copier{cells, Draw(static_cast<uint64_t>(seed)), sigma, pattern, {}, {}, {}};
    copier.copy(cell, name, "");
    if (copier.summary.empty())
        fail("no transistor of " + cell + " matches --only");

    std::ostringstream out;
    out << "* " << cell << " as " << name << ", threshold mismatch from seed " << static_cast<uint64_t>(seed)
        << ", " << sigma * 1e3 << " mV for one fin over the square root of nfin\n";
    out << copier.text.str();
    for (const std::string& line : copier.summary)
        out << "* " << line << "\n";
    return out.str();
}
