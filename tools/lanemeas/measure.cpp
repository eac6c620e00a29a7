#include "measure.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <sstream>

void fail(const std::string& message)
{
    throw MeasureError(message);
}

std::string format_figures(const std::vector<Figure>& figures)
{
    std::string text;
    for (const Figure& figure : figures) {
        if (!std::isfinite(figure.value))
            fail(figure.name + " is not finite");
        char line[160];
        if (figure.count)
            std::snprintf(line, sizeof line, "%s = %.0f\n", figure.name.c_str(), figure.value);
        else
            std::snprintf(line, sizeof line, "%s = %.6g\n", figure.name.c_str(), figure.value);
        text += line;
    }
    return text;
}

std::string lower(std::string word)
{
    for (char& c : word)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return word;
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}
