#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>

namespace {

constexpr double never = std::numeric_limits<double>::infinity();

long cycles_in(double time)
{
    return std::lround(time * ref_frequency);
}

}

// lock from reset

LockCase lock_case(const Tables& tables, int n, int phase, double ref_delay, double vctl,
                   const std::function<void(Loop&)>& disturb)
{
    LockCase result{n, phase, false, 0, ""};
    Setup setup;
    setup.drive = Drive::ctrl;
    setup.pins.boot_band = 16;
    setup.pins.boot_p = static_cast<unsigned>(n / 2);
    setup.pins.boot_s = n % 2;
    setup.vctl = vctl;
    setup.first_ref = ref_delay;
    Loop loop(tables, setup);
    if (disturb)
        disturb(loop);

    loop.run_cycles(4);
    loop.pins().rst_n = true;
    const double release = loop.state().time;
    if (!loop.run_until([](const Loop& model) { return model.state().controls.locked; }, cycles_in(lock_timeout))) {
        result.failure = "locked never rose within " + std::to_string(std::lround(lock_timeout * 1e6)) + " us";
        return result;
    }
    result.time = loop.state().time - release;

    // locked must hold, at the right N and without a slip
    const State before = loop.state();
    if (loop.run_until([](const Loop& model) { return !model.state().controls.locked; }, cycles_in(lock_hold))) {
        result.failure = "locked fell " + std::to_string(1e6 * (loop.state().time - before.time)) +
                         " us after it rose";
        return result;
    }
    const State after = loop.state();
    const long slip = (after.fb_edges - before.fb_edges) - (after.ref_edges - before.ref_edges);
    if (std::abs(slip) > 1)
        result.failure = "fb slipped by " + std::to_string(slip) + " cycles while locked was high";
    else if (static_cast<int>(after.n) != n)
        result.failure = "locked with the divider at N = " + std::to_string(after.n);
    result.locked = result.failure.empty();
    return result;
}

std::vector<LockCase> lock_cases(const Tables& tables, std::uint64_t seed)
{
    // the filter starts discharged, and ref starts at a seeded point in each quarter of its period
    Random random(seed);
    std::vector<LockCase> cases;
    for (int n = 8; n <= 16; ++n)
        for (int phase = 0; phase < lock_phases; ++phase) {
            const double delay = (phase + random.uniform()) / lock_phases / ref_frequency;
            try {
                cases.push_back(lock_case(tables, n, phase, delay, 0.0));
            } catch (const std::exception& error) {
                cases.push_back({n, phase, false, 0, error.what(), true});
            }
        }
    return cases;
}

Worst worst(const std::vector<LockCase>& cases)
{
    Worst result{-never, nullptr};
    for (const auto& item : cases) {
        if (!item.locked && !result.failed)
            result.failed = &item;
        if (item.locked)
            result.value = std::max(result.value, item.time);
    }
    return result;
}

// step response

StepResponse step_response(const Tables& tables, const Start& start, long cycles, StepEntry entry)
{
    const bool held = entry == StepEntry::held;
    StepResponse response;
    response.ve = tables.ve_for(start.band, start.n * ref_frequency * (1 + start.freq_err));

    Setup setup;
    setup.drive = held ? Drive::held : Drive::ctrl;
    setup.pins.boot_band = static_cast<unsigned>(start.band);
    setup.pins.boot_p = static_cast<unsigned>(start.n / 2);
    setup.pins.boot_s = start.n % 2;
    setup.pins.boot_resume = entry != StepEntry::relock;
    setup.pins.boot_relock = entry == StepEntry::relock;
    setup.held.band = setup.pins.boot_band;
    setup.held.p = setup.pins.boot_p;
    setup.held.s = setup.pins.boot_s;
    setup.vctl = tables.vctl(response.ve);
    setup.first_ref = never;

    // the shifted ref follows the sixth fb edge of the free ring by the phase step
    constexpr int lead = 6;
    double lead_edge = never;
    {
        Loop free(tables, setup);
        int edges = 0;
        free.on_cycle([&](const Cycle& cycle) {
            if (++edges == lead)
                lead_edge = cycle.time;
        });
        free.run_to((lead + 0.5) / (ref_frequency * (1 + start.freq_err)));
    }
    if (!std::isfinite(lead_edge))
        throw std::runtime_error("the free ring gave no fb edge to place ref on");

    // ref runs on the shifted grid from the reset release on, so ctrl sees the same edges as in the bench
    response.first_ref = lead_edge + start.phase_step;
    response.release = response.first_ref + start.release;
    response.end = response.first_ref + (static_cast<double>(cycles) + 0.75) / ref_frequency;
    const double early = std::floor(std::max(0.0, -start.release) * ref_frequency);
    setup.first_ref = response.first_ref - early / ref_frequency;
    if (response.release < 0 || setup.first_ref < 0)
        throw std::runtime_error("a release " + std::to_string(-1e9 * start.release) +
                                 " ns before the step comes before the model starts");
    Loop loop(tables, setup);
    loop.record(&response.transitions);

    loop.run_to(response.release);
    if (held)
        loop.held().pump_en = true;
    else
        loop.pins().rst_n = true;
    loop.run_to(response.end);
    return response;
}

void write_wave(const std::string& path, const StepResponse& response, double vdd)
{
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out)
        throw std::runtime_error("cannot write " + path);

    // each edge is drawn 1 ps wide around its time, narrower where edges crowd
    bool ref = false;
    bool fb = true;
    bool up = false;
    auto row = [&](double time) {
        std::fprintf(out, "%.15g %g %g %g\n", time, ref ? vdd : 0.0, fb ? vdd : 0.0, up ? vdd : 0.0);
    };
    std::fprintf(out, "time v(ref) v(fb) v(up)\n");
    row(0);

    const auto& all = response.transitions;
    std::vector<std::size_t> groups;
    for (std::size_t i = 0; i < all.size(); ++i)
        if ((all[i].signal == Signal::ref || all[i].signal == Signal::fb || all[i].signal == Signal::up) &&
            (groups.empty() || all[i].time > all[groups.back()].time))
            groups.push_back(i);

    double last = 0;
    for (std::size_t g = 0; g < groups.size(); ++g) {
        const double time = all[groups[g]].time;
        const double next = g + 1 < groups.size() ? all[groups[g + 1]].time : response.end;
        const double half = std::min({0.5e-12, (time - last) / 3, (next - time) / 3});
        if (time - half > last)
            row(time - half);
        for (std::size_t i = groups[g]; i < all.size() && all[i].time == time; ++i) {
            if (all[i].signal == Signal::ref)
                ref = all[i].level;
            else if (all[i].signal == Signal::fb)
                fb = all[i].level;
            else if (all[i].signal == Signal::up)
                up = all[i].level;
        }
        row(time + half);
        last = time + half;
    }
    if (response.end > last)
        row(response.end);
    if (std::fclose(out) != 0)
        throw std::runtime_error("cannot write " + path);
}

// jitter

int operating_band(const Tables& tables, double frequency)
{
    // ctrl's band search at the preset level: a trial band is kept unless it runs faster than the target, and the
    // search ends on the nearer of the last kept band and the band above it
    const auto at_preset = [&](int band) {
        if (!tables.has_band(band))
            throw std::runtime_error("the band search needs the tuning of band " + std::to_string(band));
        return tables.frequency(band, tables.vc_mid_ve);
    };
    std::map<int, double> found;
    int band = 0;
    for (int bit = bands / 2; bit >= 1; bit /= 2) {
        const int trial = band | bit;
        found[trial] = at_preset(trial);
        if (found[trial] <= frequency)
            band = trial;
    }
    const int above = band + 1;
    if (!found.count(band) || !found.count(above))
        return band;
    return found[above] - frequency < frequency - found[band] ? above : band;
}

double jitter(const Tables& tables, const std::vector<NoiseSource>& sources, double frequency, std::uint64_t seed,
              long cycles)
{
    const int n = static_cast<int>(std::lround(frequency / ref_frequency));
    if (n < 8 || n > 16 || std::abs(n * ref_frequency - frequency) > 1)
        throw std::runtime_error("jitter runs at N x 50 MHz with N = 8 to 16, not at " +
                                 std::to_string(frequency / 1e6) + " MHz");
    const int band = operating_band(tables, frequency);

    Setup setup;
    setup.drive = Drive::held;
    setup.held.band = static_cast<unsigned>(band);
    setup.held.p = static_cast<unsigned>(n / 2);
    setup.held.s = static_cast<unsigned>(n % 2);
    setup.held.pump_en = true;
    setup.vctl = tables.vctl(tables.ve_for(band, frequency));
    Loop loop(tables, setup);
    loop.set_noise(sources, seed);

    // the integral path settles on the leakage first
    loop.run_cycles(4000);
    std::vector<double> errors;
    errors.reserve(static_cast<std::size_t>(cycles));
    loop.on_cycle([&](const Cycle& cycle) { errors.push_back(cycle.error); });
    loop.run_cycles(cycles);
    return integrated_rms(errors, ref_frequency, jitter_from, jitter_to, jitter_segment);
}

// tables against each other

double integral_step(const Tables& tables, int band, double ve)
{
    const double charge = 0.5 * (tables.charge(band, ve, true) + tables.charge(band, ve, false));
    return tables.slope(band, ve) * charge / tables.cf / tables.frequency(band, ve);
}

std::vector<CrossCheck> cross_check(const Tables& tables)
{
    std::vector<CrossCheck> rows;
    for (const auto& point : tables.step) {
        const double frequency = tables.frequency(point.band, point.ve);
        const double leak = tables.leakage(point.band, point.ve);
        const double drift = tables.slope(point.band, point.ve) * leak / (tables.cf * ref_frequency) / frequency;
        rows.push_back({point.frequency, point.band, point.ve, integral_step(tables, point.band, point.ve), point.dti,
                        drift, point.drift});
    }
    return rows;
}
