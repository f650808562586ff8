#pragma once

#include <random>
#include <string>
#include <vector>

#include "waveform.hpp"

struct Pwl {
    std::vector<double> time;
    std::vector<double> value;

    void add(double t, double v);
    double at(double t) const;
};

// trapezoid with rising edges centered on edges[n] and falling edges at the duty point of each period
Pwl clock_wave(const std::vector<double>& edges, double duty, double rise, double low, double high);

// two vertices a period, rising through the middle level exactly at each edge
Pwl triangle_wave(const std::vector<double>& edges, double half_width, double low, double high);

// high for sign +1 from changes[k] on, with linear transitions
Pwl sign_wave(const std::vector<double>& changes, const std::vector<int>& signs, double rise, double low,
              double high);

// high from each start for width, with linear transitions centered on both ends
Pwl pulse_wave(const std::vector<double>& starts, double width, double rise, double low, double high);

Pwl invert(const Pwl& wave, double low, double high);

Waveform sample(const std::vector<std::string>& names, const std::vector<Pwl>& signals);

void write(const Waveform& wave, const std::string& path, int time_digits = 12, int value_digits = 9);

struct Ring {
    double period;
    double kp;
    double ki;
    double drift = 0.0;
    double ref_period = 20e-9;
    double ref_start = 2e-9;
    std::vector<int> signs;
    double jitter = 0.0;
    unsigned seed = 1;
};

std::vector<double> ref_edges(const Ring& ring);
std::vector<double> ring_edges(const Ring& ring, double start, double stop);

// time, clk, ref, up and its complement upb for a ring driven by ring.signs
Waveform ring_case(const Ring& ring, bool triangle);

std::vector<int> signs_from(const std::string& pattern);

// ref every 20 ns from 2 ns, fb at ref plus errors_ps, and up high for sign +1 from 1 ns after each ref edge
Waveform settle_wave(const std::vector<double>& errors_ps, const std::vector<int>& signs);

// ring edges every 1.25 ns from 1 ns, and fb and win pulses 0.3 ns after the ring edges of the given indices,
// high for 7 and 2 ring periods, in the columns v(fb), v(win), ring (differential) and ck (single ended)
Waveform divider_wave(const std::vector<int>& fb_at, const std::vector<int>& win_at);

// case files of tests/cases
Waveform clock_case();
Waveform lock_case(bool largest_first);
Waveform step_case();
Waveform settle_case(bool fb_late);
Waveform settle_stalled_case();
Waveform settle_no_recovery_case();
Waveform divider_case(int win_from);
Waveform track_case(bool fb_late);
Waveform track_opposed_case();
