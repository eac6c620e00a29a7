#include "metrics.hpp"
#include "../tools/lanemeas/measure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

double gaussian_tail(double x)
{
    return 0.5 * std::erfc(x / std::sqrt(2.0));
}

// asymptotic form far out, where erfc underflows
double log10_gaussian_tail(double x)
{
    if (x < 30.0)
        return std::log10(gaussian_tail(x));
    return (-0.5 * x * x - std::log(x * std::sqrt(2.0 * std::acos(-1.0)))) / std::log(10.0);
}

// samples[p][k]: bit k at phase origin + p * step after its edge
Eye fold_eye(const std::vector<std::vector<double>>& samples, const std::vector<int>& bits, double origin, double step)
{
    std::size_t phases = samples.size();
    if (phases < 3)
        fail("eye needs at least three phases");
    bool ones = false, zeros = false;
    for (int bit : bits)
        (bit ? ones : zeros) = true;
    if (!ones || !zeros)
        fail("eye needs both ones and zeros");

    std::vector<double> opening(phases), margin(phases);
    for (std::size_t p = 0; p < phases; ++p) {
        if (samples[p].size() != bits.size())
            fail("eye samples and bits differ in length");
        double ones_min = std::numeric_limits<double>::infinity();
        double zeros_max = -std::numeric_limits<double>::infinity();
        for (std::size_t k = 0; k < bits.size(); ++k) {
            if (bits[k])
                ones_min = std::min(ones_min, samples[p][k]);
            else
                zeros_max = std::max(zeros_max, samples[p][k]);
        }
        opening[p] = ones_min - zeros_max;
        margin[p] = std::min(ones_min, -zeros_max);
    }

    // tallest phase, middle of a flat top
    std::size_t first = 0;
    for (std::size_t p = 1; p < phases; ++p)
        if (opening[p] > opening[first])
            first = p;
    std::size_t last = first;
    while (last + 1 < phases && opening[last + 1] == opening[first])
        ++last;
    double tallest = 0.5 * static_cast<double>(first + last);
    std::size_t middle = (first + last) / 2;

    // open run at zero differential, edges interpolated
    double early = tallest, late = tallest;
    if (margin[middle] > 0.0) {
        std::size_t left = middle, right = middle;
        while (left > 0 && margin[left - 1] > 0.0)
            --left;
        while (right + 1 < phases && margin[right + 1] > 0.0)
            ++right;
        early = left > 0 ? static_cast<double>(left) - margin[left] / (margin[left] - margin[left - 1]) : static_cast<double>(left);
        late = right + 1 < phases ? static_cast<double>(right) + margin[right] / (margin[right] - margin[right + 1]) : static_cast<double>(right);
    }
    return Eye{opening[middle], (late - early) * step, origin + tallest * step, origin + early * step, origin + late * step};
}

// margins of the eye copy, one period apart, that holds the instant
Margins eye_margins(const Eye& eye, double instant, double period)
{
    double shift = std::round((eye.center - instant) / period);
    double t = instant + shift * period;
    if (t < eye.early && t + period <= eye.late)
        t += period;
    else if (t > eye.late && t - period >= eye.early)
        t -= period;
    return Margins{t - eye.early, eye.late - t};
}

std::vector<double> bathtub(const Eye& eye, double sigma, const std::vector<double>& phases)
{
    if (!(sigma > 0.0))
        fail("bathtub needs a positive random jitter");
    std::vector<double> rate;
    for (double phase : phases)
        rate.push_back(std::min(1.0, gaussian_tail((phase - eye.early) / sigma) + gaussian_tail((eye.late - phase) / sigma)));
    return rate;
}

// distance in time from t to the threshold crossings on either side
SampleMargin sample_margin(const std::vector<double>& waveform, double step, double t, double threshold, int expected, double reach)
{
    double position = t / step;
    long index = static_cast<long>(position);
    long size = static_cast<long>(waveform.size());
    if (index < 1 || index + 1 >= size)
        fail("sample lies outside the waveform");
    double fraction = position - static_cast<double>(index);
    double here = waveform[index] + fraction * (waveform[index + 1] - waveform[index]) - threshold;
    bool error = (here > 0.0) != (expected != 0);
    long span = static_cast<long>(reach / step);

    double early = reach;
    double previous = here;
    double previous_time = t;
    for (long n = index; n >= std::max(0L, index - span); --n) {
        double value = waveform[n] - threshold;
        double time = static_cast<double>(n) * step;
        if ((value > 0.0) != (here > 0.0)) {
            double crossing = time + (previous_time - time) * value / (value - previous);
            early = t - crossing;
            break;
        }
        previous = value;
        previous_time = time;
    }

    double late = reach;
    previous = here;
    previous_time = t;
    for (long n = index + 1; n < std::min(size, index + 1 + span); ++n) {
        double value = waveform[n] - threshold;
        double time = static_cast<double>(n) * step;
        if ((value > 0.0) != (here > 0.0)) {
            double crossing = previous_time + (time - previous_time) * previous / (previous - value);
            late = crossing - t;
            break;
        }
        previous = value;
        previous_time = time;
    }
    return SampleMargin{early, late, error};
}

// a wrong decision counts whole, a right one by the Gaussian tails past either
// edge; summed in the log domain because the tails underflow a double
double log10_error_rate(const std::vector<SampleMargin>& margins, double sigma)
{
    if (margins.empty())
        fail("no samples for the error rate");
    if (!(sigma > 0.0))
        fail("error rate needs a positive random jitter");
    std::vector<double> terms;
    for (const SampleMargin& margin : margins) {
        if (margin.error) {
            terms.push_back(0.0);
            continue;
        }
        terms.push_back(log10_gaussian_tail(margin.early / sigma));
        terms.push_back(log10_gaussian_tail(margin.late / sigma));
    }
    double largest = *std::max_element(terms.begin(), terms.end());
    double sum = 0.0;
    for (double term : terms)
        sum += std::pow(10.0, term - largest);
    return std::min(0.0, largest + std::log10(sum / static_cast<double>(margins.size())));
}

// a wrong decision leaves no margin
double closest_margin(const std::vector<SampleMargin>& margins)
{
    if (margins.empty())
        fail("no samples for the closest margin");
    double closest = std::numeric_limits<double>::infinity();
    for (const SampleMargin& margin : margins)
        closest = std::min(closest, margin.error ? 0.0 : std::min(margin.early, margin.late));
    return closest;
}

// worst of every figure over the runs, errors and samples summed, mean of the first run
Tracking worst_tracking(const std::vector<Tracking>& runs)
{
    if (runs.empty())
        fail("no runs to take the worst of");
    Tracking worst = runs.front();
    worst.wrong = 0.0;
    worst.samples = 0.0;
    for (const Tracking& run : runs) {
        worst.log10_rate = std::max(worst.log10_rate, run.log10_rate);
        worst.sigma = std::min(worst.sigma, run.sigma);
        worst.peak = std::max(worst.peak, run.peak);
        worst.lock_us = std::max(worst.lock_us, run.lock_us);
        worst.retries = std::max(worst.retries, run.retries);
        worst.rj_ps = std::max(worst.rj_ps, run.rj_ps);
        worst.ripple_mv = std::max(worst.ripple_mv, run.ripple_mv);
        worst.wrong += run.wrong;
        worst.samples += run.samples;
    }
    return worst;
}

double random_jitter_ps(double noise_ua, double slope_ua_per_ps, double clock_jitter_ps)
{
    if (!(slope_ua_per_ps > 0.0))
        fail("crossing slope must be positive");
    double data = noise_ua / slope_ua_per_ps;
    return std::sqrt(data * data + clock_jitter_ps * clock_jitter_ps);
}

// first locked cycle after the reset release
double lock_time(const std::vector<int>& locked, long release, double cycle)
{
    for (std::size_t k = static_cast<std::size_t>(std::max(release, 0L)); k < locked.size(); ++k)
        if (locked[k])
            return static_cast<double>(static_cast<long>(k) - release) * cycle;
    fail("never locked");
}
