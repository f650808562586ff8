#pragma once

#include <cstdint>
#include <vector>

#include "tables.hpp"

// xoshiro256** with a polar-method normal draw
class Random {
public:
    explicit Random(std::uint64_t seed);

    std::uint64_t next();
    double uniform();
    double normal();

private:
    std::uint64_t state_[4];
    double spare_ = 0;
    bool has_spare_ = false;
};

// period noise of the ring from the free-running phase noise of each source, white FM per ring period and
// flicker FM per reference cycle. Each source draws from its own stream, seeded by the seed and its name, so that a
// run which leaves one source out repeats the draws of the others.
class PeriodNoise {
public:
    PeriodNoise(const std::vector<NoiseSource>& sources, double ring_frequency, double update_rate,
                std::uint64_t seed);

    double white();
    double flicker() const { return flicker_; }
    void update();

    double white_sigma() const;
    double flicker_level() const;

private:
    struct Stream {
        Random random;
        double white_sigma;
        double flicker_level;
        std::vector<double> decay;
        std::vector<double> drive;
        std::vector<double> state;
    };

    std::vector<Stream> streams_;
    double flicker_ = 0;
};

// white period noise c (s^2/s) and flicker level A of S_y = A/f from L at 1 MHz and the 1/f^3 corner
double white_coefficient(double l1m_dbc, double frequency);

// rms of a uniformly sampled sequence between two offset frequencies, from a Welch spectrum with a Hann window
double integrated_rms(const std::vector<double>& samples, double sample_rate, double from, double to,
                      std::size_t segment);
