#include "commands.hpp"
#include "fft.hpp"
#include "measure.hpp"
#include "table.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>
#include <vector>

namespace {

const double pi = std::acos(-1.0);

double sinc(double x)
{
    return x == 0.0 ? 1.0 : std::sin(pi * x) / (pi * x);
}

struct Response {
    std::vector<double> frequency;
    std::vector<double> magnitude;
    std::vector<double> phase;

    std::complex<double> at(double f) const
    {
        if (f > frequency.back())
            return 0.0;
        if (f <= frequency.front())
            return std::polar(magnitude.front(), phase.front() * f / frequency.front());
        std::size_t k = static_cast<std::size_t>(
            std::upper_bound(frequency.begin(), frequency.end(), f) - frequency.begin());
        if (k == frequency.size())
            return std::polar(magnitude.back(), phase.back());
        double fraction = (f - frequency[k - 1]) / (frequency[k] - frequency[k - 1]);
        double m = magnitude[k - 1] + fraction * (magnitude[k] - magnitude[k - 1]);
        double p = phase[k - 1] + fraction * (phase[k] - phase[k - 1]);
        return std::polar(m, p);
    }
};

Response read_response(const std::string& path)
{
    Table table = read_table(path);
    if (table.names.size() != 3)
        fail(path + " must hold frequency, real and imaginary columns only");
    Response response;
    response.frequency = table.columns[0];
    for (std::size_t k = 0; k < response.frequency.size(); ++k) {
        if (!(response.frequency[k] > 0.0) || (k > 0 && response.frequency[k] <= response.frequency[k - 1]))
            fail(path + ": frequencies must be positive and rising");
        std::complex<double> h(table.columns[1][k], table.columns[2][k]);
        double p = std::arg(h);
        if (k > 0)
            p += 2.0 * pi * std::round((response.phase.back() - p) / (2.0 * pi));
        response.magnitude.push_back(std::abs(h));
        response.phase.push_back(p);
    }
    return response;
}

std::size_t power_of_two_above(double count)
{
    std::size_t n = 1;
    while (static_cast<double>(n) < count)
        n <<= 1;
    return n;
}

}

std::string run_detector(Options& options)
{
    std::string ac_path = options.text("ac");
    std::string pulse_path = options.text("pulse");
    double ui = options.number("ui");
    double rise = options.number("rise");
    double f_at = options.number("at");
    double start = options.optional_number("start").value_or(0.0);
    options.finish();

    if (!(ui > 0.0 && rise > 0.0 && rise < ui))
        fail("--ui must be positive and --rise between 0 and one UI");

    // loss against the lowest frequency
    Response response = read_response(ac_path);
    if (f_at < response.frequency.front() || f_at > response.frequency.back())
        fail("--at lies outside the ac sweep");
    double loss_db = 20.0 * std::log10(response.magnitude.front() / std::abs(response.at(f_at)));

    // measured pulse less its baseline
    Table pulse_table = read_table(pulse_path);
    if (pulse_table.names.size() != 2)
        fail(pulse_path + " must hold time and one current column only");
    Trace pulse = pulse_table.trace(1);
    double t_end = pulse.time.back();
    pulse.check_window(start, t_end);
    double baseline = pulse.at(start);

    // time record long enough for the tail to die
    double step = std::min({rise / 8.0, ui / 32.0, 0.25 / response.frequency.back()});
    double record = std::max(16.0 * (t_end - start), 128.0 * ui);
    std::size_t n = power_of_two_above(record / step);
    record = static_cast<double>(n) * step;
    double df = 1.0 / record;

    // y(t) = df sum of H(f) P(f) exp(j 2 pi f t), P of the trapezoid centred at (ui + rise) / 2
    double center = 0.5 * (ui + rise);
    std::vector<std::complex<double>> y(n);
    for (std::size_t k = 0; k <= n / 2; ++k) {
        double f = static_cast<double>(k) * df;
        std::complex<double> P = ui * sinc(f * ui) * sinc(f * rise) * std::polar(1.0, -2.0 * pi * f * center);
        std::complex<double> Y = response.at(f) * P;
        if (k == 0 || k == n / 2)
            Y = Y.real();
        y[k] = Y;
        if (k > 0 && k < n / 2)
            y[n - k] = std::conj(Y);
    }
    fft(y, true);

    double peak = 0.0;
    double worst = 0.0;
    for (std::size_t k = 0; k < pulse.time.size(); ++k) {
        double t = pulse.time[k] - start;
        if (t < 0.0)
            continue;
        double position = t / step;
        std::size_t j = static_cast<std::size_t>(position);
        double fraction = position - static_cast<double>(j);
        double predicted = df * ((1.0 - fraction) * y[j % n].real() + fraction * y[(j + 1) % n].real());
        double measured = pulse.value[k] - baseline;
        peak = std::max(peak, std::abs(measured));
        worst = std::max(worst, std::abs(measured - predicted));
    }
    if (!(peak > 0.0))
        fail(pulse_path + " holds no pulse");

    return format_figures({
        {"loss_db", loss_db, false},
        {"pulse_error_pct", 100.0 * worst / peak, false},
    });
}
