#include "synth.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

void Pwl::add(double t, double v)
{
    time.push_back(t);
    value.push_back(v);
}

double Pwl::at(double t) const
{
    if (t <= time.front())
        return value.front();
    if (t >= time.back())
        return value.back();
    const auto i = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), t) - time.begin());
    return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1]);
}

Pwl clock_wave(const std::vector<double>& edges, double duty, double rise, double low, double high)
{
    Pwl wave;
    for (std::size_t n = 0; n < edges.size(); ++n) {
        wave.add(edges[n] - 0.5 * rise, low);
        wave.add(edges[n] + 0.5 * rise, high);
        if (n + 1 == edges.size())
            break;
        const double fall = edges[n] + duty * (edges[n + 1] - edges[n]);
        wave.add(fall - 0.5 * rise, high);
        wave.add(fall + 0.5 * rise, low);
    }
    return wave;
}

Pwl triangle_wave(const std::vector<double>& edges, double half_width, double low, double high)
{
    Pwl wave;
    for (double edge : edges) {
        wave.add(edge - half_width, low);
        wave.add(edge + half_width, high);
    }
    return wave;
}

Pwl sign_wave(const std::vector<double>& changes, const std::vector<int>& signs, double rise, double low,
              double high)
{
    auto level = [&](int sign) { return sign > 0 ? high : low; };
    Pwl wave;
    wave.add(0.0, level(signs.front()));
    for (std::size_t k = 1; k < signs.size(); ++k) {
        if (signs[k] == signs[k - 1])
            continue;
        wave.add(changes[k] - 0.5 * rise, level(signs[k - 1]));
        wave.add(changes[k] + 0.5 * rise, level(signs[k]));
    }
    return wave;
}

Pwl pulse_wave(const std::vector<double>& starts, double width, double rise, double low, double high)
{
    Pwl wave;
    for (double start : starts) {
        wave.add(start - 0.5 * rise, low);
        wave.add(start + 0.5 * rise, high);
        wave.add(start + width - 0.5 * rise, high);
        wave.add(start + width + 0.5 * rise, low);
    }
    return wave;
}

Pwl invert(const Pwl& wave, double low, double high)
{
    Pwl inverted = wave;
    for (double& v : inverted.value)
        v = low + high - v;
    return inverted;
}

Waveform sample(const std::vector<std::string>& names, const std::vector<Pwl>& signals)
{
    std::vector<double> time;
    for (const auto& signal : signals)
        time.insert(time.end(), signal.time.begin(), signal.time.end());
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end()), time.end());
    time.erase(time.begin(), std::lower_bound(time.begin(), time.end(), 0.0));

    std::vector<std::vector<double>> columns{time};
    for (const auto& signal : signals) {
        std::vector<double> column;
        for (double t : time)
            column.push_back(signal.at(t));
        columns.push_back(column);
    }
    return Waveform(names, columns);
}

void write(const Waveform& wave, const std::string& path, int time_digits, int value_digits)
{
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error("cannot write " + path);
    std::fprintf(file, " %-*s", time_digits + 6, wave.names().front().c_str());
    for (std::size_t j = 1; j < wave.names().size(); ++j)
        std::fprintf(file, "  %-*s", value_digits + 7, wave.names()[j].c_str());
    std::fprintf(file, "\n");
    for (std::size_t i = 0; i < wave.rows(); ++i) {
        std::fprintf(file, " %.*e", time_digits, wave.time()[i]);
        for (std::size_t j = 1; j < wave.names().size(); ++j)
            std::fprintf(file, "  % .*e", value_digits, wave.column(wave.names()[j])[i]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

std::vector<double> ref_edges(const Ring& ring)
{
    std::vector<double> edges;
    for (std::size_t k = 0; k <= ring.signs.size(); ++k)
        edges.push_back(ring.ref_start + static_cast<double>(k) * ring.ref_period);
    return edges;
}

std::vector<double> ring_edges(const Ring& ring, double start, double stop)
{
    // the period of each clk cycle is set by the ref cycle it starts in
    std::vector<double> integral;
    double sum = 0.0;
    for (int sign : ring.signs)
        integral.push_back(sum += sign);

    std::mt19937 random(ring.seed);
    std::normal_distribution<double> noise(0.0, ring.jitter);
    const int last = static_cast<int>(ring.signs.size()) - 1;

    std::vector<double> edges;
    for (double t = start; t < stop;) {
        const int k = std::clamp(static_cast<int>(std::floor((t - ring.ref_start) / ring.ref_period)), 0, last);
        edges.push_back(ring.jitter > 0.0 ? t + noise(random) : t);
        t += ring.period * (1.0 - ring.kp * ring.signs[k] - ring.ki * integral[k] + ring.drift * k);
    }
    return edges;
}

Waveform ring_case(const Ring& ring, bool triangle)
{
    const auto ref = ref_edges(ring);
    const double stop = ref.back() + 2e-9;
    const auto clk = ring_edges(ring, 0.7e-9, stop);

    std::vector<double> changes;
    for (std::size_t k = 0; k < ring.signs.size(); ++k)
        changes.push_back(ref[k] + 1e-9);

    const Pwl clk_wave = triangle ? triangle_wave(clk, 0.2 * ring.period, 0.0, 1.8)
                                  : clock_wave(clk, 0.5, 80e-12, 0.0, 1.8);
    const Pwl up = sign_wave(changes, ring.signs, 100e-12, 0.0, 1.8);
    Waveform wave = sample({"time", "clk", "ref", "up", "upb"},
                           {clk_wave, clock_wave(ref, 0.5, 100e-12, 0.0, 1.8), up, invert(up, 0.0, 1.8)});

    // end on the last ref cycle
    std::vector<std::vector<double>> columns;
    for (const auto& name : wave.names()) {
        const auto& column = wave.column(name);
        std::vector<double> kept;
        for (std::size_t i = 0; i < wave.rows() && wave.time()[i] <= stop; ++i)
            kept.push_back(column[i]);
        columns.push_back(kept);
    }
    return Waveform(wave.names(), columns);
}

std::vector<int> signs_from(const std::string& pattern)
{
    std::vector<int> signs;
    for (char c : pattern)
        signs.push_back(c == '+' ? 1 : -1);
    return signs;
}

Waveform clock_case()
{
    // 800 MHz clock at 25 % duty, a 400 MHz differential sine and a quiet supply
    std::vector<double> edges;
    for (int n = 0; n <= 10; ++n)
        edges.push_back(0.5e-9 + n * 1.25e-9);
    const Pwl clk = clock_wave(edges, 0.25, 100e-12, 0.0, 1.8);

    Pwl vdiff;
    const double pi = std::acos(-1.0);
    for (int i = 0; i <= 6 * 32; ++i) {
        const double t = i * 2.5e-9 / 32;
        vdiff.add(t, 0.3 * std::sin(2 * pi * 400e6 * (t - 0.3e-9)));
    }
    Pwl vdd;
    vdd.add(0.0, 1.8);
    return sample({"time", "v(clk)", "vdiff", "vdd"}, {clk, vdiff, vdd});
}

Waveform lock_case(bool largest_first)
{
    // fb offsets in ps of the last ten ref edges, after two edges far off
    std::vector<double> offsets{-23, 5, -3, 8, 2, -6, 4, 1, -2, 3};
    if (!largest_first)
        std::reverse(offsets.begin(), offsets.end());
    offsets.insert(offsets.begin(), {400, -250});

    std::vector<double> ref;
    std::vector<double> fb;
    for (std::size_t k = 0; k < offsets.size(); ++k) {
        ref.push_back(2e-9 + k * 20e-9);
        fb.push_back(ref.back() + offsets[k] * 1e-12);
    }
    return sample({"time", "ref", "fb"},
                  {clock_wave(ref, 0.5, 100e-12, 0.0, 1.8), clock_wave(fb, 0.5, 150e-12, 0.0, 1.8)});
}

Waveform step_case()
{
    Ring ring;
    ring.period = 2.497e-9;
    ring.kp = 300e-6;
    ring.ki = 18.75e-6;
    ring.signs = signs_from("+-+-++++-+-+----+-+-++--");
    return ring_case(ring, true);
}

Waveform settle_wave(const std::vector<double>& errors_ps, const std::vector<int>& signs)
{
    std::vector<double> ref;
    std::vector<double> fb;
    std::vector<double> changes;
    for (std::size_t k = 0; k < errors_ps.size(); ++k) {
        ref.push_back(2e-9 + static_cast<double>(k) * 20e-9);
        fb.push_back(ref.back() + errors_ps[k] * 1e-12);
        changes.push_back(ref.back() + 1e-9);
    }

    // one more ref edge, so that the last decision is held for half a period
    ref.push_back(ref.back() + 20e-9);
    const Pwl up = sign_wave(changes, signs, 100e-12, 0.0, 1.8);
    return sample({"time", "v(ref)", "v(fb)", "v(up)"},
                  {clock_wave(ref, 0.5, 100e-12, 0.0, 1.8), clock_wave(fb, 0.5, 150e-12, 0.0, 1.8), up});
}

namespace {

// fb starts 100 ps early and closes 7 ps a cycle, then settles about a lock point of 1.5 ps, which it crosses
// half way from edge 14 to 15
std::vector<double> settle_errors(std::size_t cycles)
{
    std::vector<double> errors;
    for (std::size_t k = 0; k < cycles; ++k)
        errors.push_back(k < 15 ? -100.0 + 7.0 * static_cast<double>(k) : k % 2 ? 5.0 : -2.0);
    return errors;
}

std::vector<int> scaled(std::vector<int> signs, int polarity)
{
    for (int& sign : signs)
        sign *= polarity;
    return signs;
}

std::vector<double> scaled(std::vector<double> errors, int polarity)
{
    for (double& error : errors)
        error *= polarity;
    return errors;
}

std::string repeated(const std::string& pattern, int times)
{
    std::string text;
    for (int i = 0; i < times; ++i)
        text += pattern;
    return text;
}

}

Waveform settle_case(bool fb_late)
{
    // the balance peaks at -15 on edge 14, and each ++- then wins back one until it ends near -2.3
    const auto signs = signs_from(std::string(15, '-') + repeated("++-", 12) + "+-+-+-+-++");
    const int polarity = fb_late ? -1 : 1;
    return settle_wave(scaled(settle_errors(signs.size()), polarity), scaled(signs, polarity));
}

Waveform settle_stalled_case()
{
    std::vector<double> errors;
    for (int k = 0; k < 40; ++k)
        errors.push_back(k < 20 ? -100.0 + 4.0 * k : k % 2 ? -14.0 : -20.0);
    return settle_wave(errors, signs_from(std::string(40, '-')));
}

Waveform settle_no_recovery_case()
{
    const auto signs = signs_from(std::string(15, '-') + repeated("+-", 20));
    return settle_wave(settle_errors(signs.size()), signs);
}

Waveform divider_wave(const std::vector<int>& fb_at, const std::vector<int>& win_at)
{
    const double period = 1.25e-9;
    std::vector<double> ring;
    std::vector<double> ck;
    for (int n = 0; n <= fb_at.back() + 10; ++n) {
        ring.push_back(1e-9 + n * period);
        ck.push_back(ring.back() + 0.1e-9);
    }

    auto starts = [&](const std::vector<int>& indices) {
        std::vector<double> times;
        for (int n : indices)
            times.push_back(ring[static_cast<std::size_t>(n)] + 0.3e-9);
        return times;
    };
    return sample({"time", "v(fb)", "v(win)", "ring", "ck"},
                  {pulse_wave(starts(fb_at), 7 * period, 100e-12, 0.0, 1.8),
                   pulse_wave(starts(win_at), 2 * period, 100e-12, 0.0, 1.8),
                   triangle_wave(ring, 0.25 * period, -0.4, 0.4), clock_wave(ck, 0.5, 80e-12, 0.0, 1.8)});
}

Waveform divider_case(int win_from)
{
    // counts of 16, 16, 17, 16, 16 and 16
    const std::vector<int> fb_at{0, 16, 32, 49, 65, 81, 97};
    std::vector<int> win_at;
    for (int n : fb_at)
        win_at.push_back(n + win_from);
    return divider_wave(fb_at, win_at);
}

// fb late by 45 ps and closing 10 ps a cycle into a dither of +-5 ps, with every decision right
Waveform track_case(bool fb_late)
{
    const int polarity = fb_late ? 1 : -1;
    return settle_wave(scaled(std::vector<double>{45, 35, 25, 15, 5, -5, 5, -5, 5, -5}, polarity),
                       scaled(signs_from("+++++-+-+-"), polarity));
}

// fb late by 30 ps and drifting away 5 ps a cycle under dn decisions
Waveform track_opposed_case()
{
    std::vector<double> errors;
    for (int k = 0; k < 10; ++k)
        errors.push_back(30.0 + 5.0 * k);
    return settle_wave(errors, signs_from(std::string(10, '-')));
}
