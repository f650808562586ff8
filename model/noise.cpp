#include "noise.hpp"

#include <cmath>
#include <complex>
#include <stdexcept>

namespace {

constexpr double pi = 3.14159265358979323846;

std::uint64_t splitmix(std::uint64_t& state)
{
    std::uint64_t z = (state += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

std::uint64_t rotate(std::uint64_t x, int k)
{
    return (x << k) | (x >> (64 - k));
}

void fft(std::vector<std::complex<double>>& data)
{
    const std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const std::complex<double> root = std::polar(1.0, -2 * pi / static_cast<double>(length));
        for (std::size_t start = 0; start < n; start += length) {
            std::complex<double> w = 1;
            for (std::size_t k = 0; k < length / 2; ++k) {
                const std::complex<double> a = data[start + k];
                const std::complex<double> b = data[start + k + length / 2] * w;
                data[start + k] = a + b;
                data[start + k + length / 2] = a - b;
                w *= root;
            }
        }
    }
}

}

Random::Random(std::uint64_t seed)
{
    for (auto& word : state_)
        word = splitmix(seed);
}

std::uint64_t Random::next()
{
    const std::uint64_t result = rotate(state_[1] * 5, 7) * 9;
    const std::uint64_t t = state_[1] << 17;
    state_[2] ^= state_[0];
    state_[3] ^= state_[1];
    state_[1] ^= state_[2];
    state_[0] ^= state_[3];
    state_[2] ^= t;
    state_[3] = rotate(state_[3], 45);
    return result;
}

double Random::uniform()
{
    return static_cast<double>(next() >> 11) * 0x1.0p-53;
}

double Random::normal()
{
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    double u = 0;
    double v = 0;
    double s = 0;
    do {
        u = 2 * uniform() - 1;
        v = 2 * uniform() - 1;
        s = u * u + v * v;
    } while (s >= 1 || s == 0);
    const double scale = std::sqrt(-2 * std::log(s) / s);
    spare_ = v * scale;
    has_spare_ = true;
    return u * scale;
}

double white_coefficient(double l1m_dbc, double frequency)
{
    // L(f) = f0^2 c / f^2 for a ring whose timing error grows with variance c t
    return std::pow(10.0, l1m_dbc / 10) * 1e12 / (frequency * frequency);
}

PeriodNoise::PeriodNoise(const std::vector<NoiseSource>& sources, double ring_frequency, double update_rate,
                         std::uint64_t seed)
{
    for (const auto& source : sources) {
        std::uint64_t name = 0xcbf29ce484222325ULL;
        for (char letter : source.name)
            name = (name ^ static_cast<unsigned char>(letter)) * 0x100000001b3ULL;
        const double c = white_coefficient(source.l1m, source.frequency);
        Stream stream{Random(seed ^ name), std::sqrt(c * ring_frequency), 2 * c * source.corner, {}, {}, {}};

        // flicker FM as a sum of first-order processes, three poles a decade, each of variance A/D for a pole
        // density D per unit of ln f, which gives S_y = A/f between the lowest and the highest pole
        if (stream.flicker_level > 0) {
            const double per_decade = 3;
            const double variance = stream.flicker_level * std::log(10.0) / per_decade;
            for (double pole = 100; pole <= update_rate / 2; pole *= std::pow(10.0, 1 / per_decade)) {
                const double decay = std::exp(-2 * pi * pole / update_rate);
                stream.decay.push_back(decay);
                stream.drive.push_back(std::sqrt(variance * (1 - decay * decay)));
                stream.state.push_back(std::sqrt(variance) * stream.random.normal());
                flicker_ += stream.state.back();
            }
        }
        streams_.push_back(std::move(stream));
    }
}

double PeriodNoise::white()
{
    double sum = 0;
    for (auto& stream : streams_)
        sum += stream.white_sigma * stream.random.normal();
    return sum;
}

void PeriodNoise::update()
{
    flicker_ = 0;
    for (auto& stream : streams_)
        for (std::size_t i = 0; i < stream.state.size(); ++i) {
            stream.state[i] = stream.decay[i] * stream.state[i] + stream.drive[i] * stream.random.normal();
            flicker_ += stream.state[i];
        }
}

double PeriodNoise::white_sigma() const
{
    double variance = 0;
    for (const auto& stream : streams_)
        variance += stream.white_sigma * stream.white_sigma;
    return std::sqrt(variance);
}

double PeriodNoise::flicker_level() const
{
    double level = 0;
    for (const auto& stream : streams_)
        level += stream.flicker_level;
    return level;
}

double integrated_rms(const std::vector<double>& samples, double sample_rate, double from, double to,
                      std::size_t segment)
{
    if (segment < 16 || (segment & (segment - 1)))
        throw std::runtime_error("the spectrum segment must be a power of 2 of 16 or more");
    if (samples.size() < segment)
        throw std::runtime_error("the phase record holds " + std::to_string(samples.size()) + " samples, " +
                                 std::to_string(segment) + " are needed");
    for (double value : samples)
        if (!std::isfinite(value))
            throw std::runtime_error("the phase record holds a value that is not finite");

    std::vector<double> window(segment);
    double power = 0;
    for (std::size_t i = 0; i < segment; ++i) {
        window[i] = 0.5 - 0.5 * std::cos(2 * pi * static_cast<double>(i) / static_cast<double>(segment));
        power += window[i] * window[i];
    }

    const double bin = sample_rate / static_cast<double>(segment);
    std::vector<double> spectrum(segment / 2 + 1, 0.0);
    std::vector<std::complex<double>> data(segment);
    std::size_t count = 0;
    for (std::size_t start = 0; start + segment <= samples.size(); start += segment / 2) {
        double mean = 0;
        for (std::size_t i = 0; i < segment; ++i)
            mean += samples[start + i];
        mean /= static_cast<double>(segment);
        for (std::size_t i = 0; i < segment; ++i)
            data[i] = (samples[start + i] - mean) * window[i];
        fft(data);
        for (std::size_t m = 0; m <= segment / 2; ++m)
            spectrum[m] += std::norm(data[m]);
        ++count;
    }

    // one-sided density, the bins at zero and at the Nyquist frequency taken once
    double total = 0;
    for (std::size_t m = 1; m <= segment / 2; ++m) {
        const double frequency = static_cast<double>(m) * bin;
        if (frequency < from || frequency > to)
            continue;
        const double fold = m == segment / 2 ? 1 : 2;
        total += fold * spectrum[m] / (static_cast<double>(count) * sample_rate * power) * bin;
    }
    return std::sqrt(total);
}
