#include "fft.hpp"
#include "measure.hpp"

#include <cmath>
#include <utility>

void fft(std::vector<std::complex<double>>& data, bool inverse)
{
    std::size_t n = data.size();
    if (n == 0 || (n & (n - 1)) != 0)
        fail("fft length must be a power of two");

    // bit reversal
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }

    // butterflies
    const double pi = std::acos(-1.0);
    for (std::size_t length = 2; length <= n; length <<= 1) {
        double angle = (inverse ? 2.0 : -2.0) * pi / static_cast<double>(length);
        std::complex<double> step(std::cos(angle), std::sin(angle));
        for (std::size_t block = 0; block < n; block += length) {
            std::complex<double> w(1.0, 0.0);
            for (std::size_t k = 0; k < length / 2; ++k) {
                std::complex<double> even = data[block + k];
                std::complex<double> odd = data[block + k + length / 2] * w;
                data[block + k] = even + odd;
                data[block + k + length / 2] = even - odd;
                w *= step;
            }
        }
    }
}
