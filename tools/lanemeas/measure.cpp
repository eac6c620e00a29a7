#include "measure.hpp"

#include <cmath>
#include <cstdio>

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
