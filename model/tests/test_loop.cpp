#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "loop.hpp"
#include "noise.hpp"
#include "runs.hpp"

namespace fs = std::filesystem;

namespace {

const std::string folder = FOLDER;
constexpr double k0 = 300e-6;
constexpr double r0 = 1.0 / 16;
constexpr double t_ref = 1 / ref_frequency;

std::string failure(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

bool contains(const std::string& text, const std::string& part)
{
    if (text.find(part) != std::string::npos)
        return true;
    std::printf("message '%s' lacks '%s'\n", text.c_str(), part.c_str());
    return false;
}

std::string fresh(const std::string& name)
{
    const std::string path = folder + "/" + name;
    fs::remove_all(path);
    Tables::nominal().save(path);
    return path;
}

std::string read(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

void write(const std::string& path, const std::string& text)
{
    std::ofstream(path) << text;
}

void replace(const std::string& path, const std::string& from, const std::string& to)
{
    std::string text = read(path);
    const std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error(path + " lacks " + from);
    write(path, text.replace(at, from.size(), to));
}

// controls held at b = 1 with the ring at an exact multiple of ref
Setup tracking(const Tables& tables, int n, double frequency, double first_ref)
{
    Setup setup;
    setup.drive = Drive::held;
    setup.held.band = static_cast<unsigned>(operating_band(tables, frequency));
    setup.held.p = static_cast<unsigned>(n / 2);
    setup.held.s = static_cast<unsigned>(n % 2);
    setup.held.pump_en = true;
    setup.vctl = tables.vctl(tables.ve_for(static_cast<int>(setup.held.band), frequency));
    setup.first_ref = first_ref;
    return setup;
}

std::vector<double> errors_of(Loop& loop, long cycles)
{
    std::vector<double> errors;
    loop.on_cycle([&](const Cycle& cycle) { errors.push_back(cycle.error); });
    loop.run_cycles(cycles);
    loop.on_cycle(nullptr);
    return errors;
}

void tables_files()
{
    const std::string path = fresh("round_trip");
    const Tables nominal = Tables::nominal();
    const Tables loaded = Tables::load(path);
    CHECK_NEAR(loaded.vc_top, nominal.vc_top, 1e-12);
    CHECK_NEAR(loaded.cf, 300e-12, 1e-18);
    CHECK_NEAR(loaded.frequency(0, 0.4), 256e6, 10);
    CHECK_NEAR(loaded.frequency(16, 0.4), 256e6 * (20 / 91.5) / (4 / 75.5), 10);
    CHECK_NEAR(loaded.frequency(31, 0.6), 1.5 * 256e6 * (35 / 106.5) / (4 / 75.5), 10);
    CHECK(loaded.step.size() == 2 && loaded.step.front().band == 2 && loaded.step.back().band == 10);
    CHECK_NEAR(loaded.charge(2, 0.4, true), r0 * k0 * 300e-12 * 0.4, 1e-21);
    CHECK_NEAR(loaded.charge(10, 0.6, false), r0 * k0 * 300e-12 * 0.6, 1e-21);
    CHECK_NEAR(loaded.proportional_step(800e6), k0, 1e-12);
    CHECK_NEAR(loaded.delay, 1e-9, 1e-18);

    const std::string missing = fresh("missing_table");
    fs::remove(missing + "/pump.txt");
    CHECK(contains(failure([&] { Tables::load(missing); }), "cannot open " + missing + "/pump.txt"));

    const std::string column = fresh("missing_column");
    replace(column + "/pump.txt", "band ve_v i_s_ua q_up_fc q_dn_fc", "band ve_v i_s_ua q_up_fc q_down_fc");
    CHECK(contains(failure([&] { Tables::load(column); }), "pump.txt: no column q_dn_fc"));

    const std::string garbled = fresh("garbled_number");
    replace(garbled + "/tuning.txt", "\n3 0.6 ", "\n3 0.6x ");
    CHECK(contains(failure([&] { Tables::load(garbled); }), "tuning.txt:9: '0.6x' in column ve_v is not a finite number"));

    const std::string short_row = fresh("short_row");
    replace(short_row + "/leak.txt", "\n5 0.4 0\n", "\n5 0.4\n");
    CHECK(contains(failure([&] { Tables::load(short_row); }), "leak.txt:18: expected 3 fields, found 2"));

    const std::string band = fresh("missing_band");
    std::string tuning = read(band + "/tuning.txt");
    tuning = tuning.substr(0, tuning.find("\n31 ") + 1);
    write(band + "/tuning.txt", tuning);
    CHECK(failure([&] { Tables::load(band); }).empty());
    CHECK(contains(failure([&] { Tables::load(band).frequency(31, 0.4); }), "tuning.txt has no band 31"));
    std::string leak = read(band + "/leak.txt");
    write(band + "/leak.txt", leak.substr(0, leak.find("\n31 ") + 1));
    const Tables partial = Tables::load(band);
    CHECK(contains(failure([&] { partial.leakage(31, 0.4); }), "leak.txt has no row for band 31"));
    Setup setup;
    setup.drive = Drive::held;
    setup.held.band = 31;
    CHECK(contains(failure([&] { Loop loop(partial, setup); }), "tuning.txt has no band 31"));
    write(band + "/tuning.txt", "band ve_v f_mhz\n");
    CHECK(contains(failure([&] { Tables::load(band); }), "tuning.txt has a header only"));

    const std::string falling = fresh("falling_band");
    replace(falling + "/tuning.txt", "\n3 0.6 ", "\n3 0.6 1");
    replace(falling + "/tuning.txt", "\n3 0.2 ", "\n3 0.2 9");
    CHECK(contains(failure([&] { Tables::load(falling); }), "tuning.txt: band 3 does not rise with V_e"));

    const std::string constant = fresh("missing_constant");
    write(constant + "/ring.txt", "vdd_v = 1.8\ntemp_c = 27\n");
    CHECK(contains(failure([&] { Tables::load(constant); }), "ring.txt: no constant vc_top_v"));

    const std::string value = fresh("garbled_constant");
    write(value + "/bbpd.txt", "offset_ps = 1..5\ndelay_ns = 1\n");
    CHECK(contains(failure([&] { Tables::load(value); }), "bbpd.txt:1: '1..5' for offset_ps is not a finite number"));

    const std::string noise = fresh("noise");
    write(noise + "/noise.txt", "f_mhz source l1m_dbc corner_hz\n800 ring -95 2e5\n800 pump nan 0\n");
    CHECK(contains(failure([&] { load_noise(noise, 800e6); }), "noise.txt:3: 'nan' in column l1m_dbc"));
    write(noise + "/noise.txt", "f_mhz source l1m_dbc corner_hz\n800 ring -95 2e5\n");
    CHECK(contains(failure([&] { load_noise(noise, 400e6); }), "noise.txt has no source at 400 MHz"));
    CHECK(contains(failure([&] { load_start(noise); }), "cannot open " + noise + "/start.txt"));
}

void interpolation()
{
    Tables tables = Tables::nominal();

    // band 20 made slower than its load units give, so the charge scales as I_S T and not as 1
    tables.tuning[20] = {{0.2, 300e6}, {0.6, 1200e6}};
    CHECK_NEAR(tables.frequency(20, 0.4), 750e6, 1);
    CHECK_NEAR(tables.frequency(20, 0.1), 75e6, 1);
    CHECK_NEAR(tables.frequency(20, -0.1), 0, 1e-9);
    CHECK_NEAR(tables.slope(20, 0.5), 2250e6, 1);
    CHECK_NEAR(tables.ve_for(20, 975e6), 0.5, 1e-12);

    // band 10 is the measured band nearest to band 20, with 14 load units against 24
    const double measured = tables.charge(10, 0.4, true);
    CHECK_NEAR(tables.charge(20, 0.4, true) / measured, (24.0 / 14) * tables.frequency(10, 0.4) / 750e6, 1e-12);
    CHECK_NEAR(tables.charge(16, 0.4, true) / measured, 91.5 / 85.5, 1e-12);
    CHECK_NEAR(tables.charge(16, 0.8, false) / tables.charge(16, 0.6, false), (0.8 / 0.6) * (0.8 / 0.6) * 0.6 / 0.8,
               1e-12);
    CHECK_NEAR(tables.charge(16, -0.05, true), 0, 0);

    for (auto& point : tables.pump)
        if (point.band == 10 && point.ve == 0.4)
            point.q_dn *= 1.1;
    CHECK_NEAR(tables.charge(16, 0.3, false) / tables.charge(16, 0.3, true), (1.125 + 2.475) / (1.125 + 2.25), 1e-12);

    tables.step[0].dtp = 200e-6;
    CHECK_NEAR(tables.proportional_step(600e6), 250e-6, 1e-15);
    CHECK_NEAR(tables.proportional_step(300e6), 200e-6, 1e-15);
    CHECK_NEAR(tables.proportional_step(900e6), 300e-6, 1e-15);

    // nominal cross-check and the band for 800 MHz at vc_mid
    const auto rows = cross_check(Tables::nominal());
    CHECK(rows.size() == 2);
    for (const auto& row : rows)
        CHECK_NEAR(row.dti_model, r0 * k0, 1e-12);
    CHECK(operating_band(Tables::nominal(), 800e6) == 10);
    CHECK(operating_band(Tables::nominal(), 400e6) == 2);
}

void divider()
{
    const Tables tables = Tables::nominal();
    for (int n = 8; n <= 16; ++n) {
        Setup setup = tracking(tables, n, n * ref_frequency, std::numeric_limits<double>::infinity());
        setup.held.pump_en = false;
        Loop loop(tables, setup);
        std::vector<Transition> trace;
        std::vector<long> counts;
        loop.record(&trace);
        loop.on_cycle([&](const Cycle&) { counts.push_back(loop.state().ring_edges); });
        loop.run_to(5.5 * t_ref);

        const double period = 1 / loop.state().frequency;
        CHECK(counts.size() == 5);
        for (std::size_t i = 1; i < counts.size(); ++i)
            CHECK(counts[i] - counts[i - 1] == n);

        std::vector<double> fb_rise, fb_fall, win_rise, win_fall;
        for (const auto& item : trace) {
            auto& list = item.signal == Signal::fb ? (item.level ? fb_rise : fb_fall)
                                                   : (item.level ? win_rise : win_fall);
            if (item.signal == Signal::fb || item.signal == Signal::win)
                list.push_back(item.time);
        }
        const int s = n % 2;
        const int p = n / 2;
        CHECK(win_rise.size() >= 4 && win_fall.size() >= 4 && fb_fall.size() >= 4);
        CHECK_NEAR((win_rise[1] - fb_rise[0]) / period, 4 + s, 1e-6);
        CHECK_NEAR((win_fall[1] - win_rise[1]) / period, 2, 1e-6);
        CHECK_NEAR((fb_fall[1] - fb_rise[0]) / period, 2 * (p / 2) + s + p % 2, 1e-6);
    }
}

void ctrl_straps()
{
    Setup setup;
    setup.pins.boot_band = 7;
    setup.pins.boot_p = 5;
    setup.pins.boot_s = true;
    Loop loop(Tables::nominal(), setup);
    loop.run_cycles(3);
    const State state = loop.state();
    CHECK(state.controls.band == 7);
    CHECK(state.controls.p == 5);
    CHECK(state.controls.s == 1);
    CHECK(state.controls.alpha == 8);
    CHECK(!state.controls.pump_en && !state.controls.preset && !state.controls.locked);
    CHECK(state.n == 11);
}

// a first-order bang-bang loop, without its integral path and with the ring at N f_ref, enters from a 100 ps step
// into a cycle whose error alternates across the detector's offset with a peak-to-peak of k0 (T_ref - 2 delay)
void limit_cycle()
{
    for (double delay : {1e-9, 0.2e-9})
        for (double offset : {3e-12, -3e-12}) {
            Tables tables = Tables::nominal();
            tables.delay = delay;
            tables.offset = offset;
            Loop loop(tables, tracking(tables, 16, 800e6, 100e-12));
            loop.scale_integral(0);
            loop.run_cycles(200);
            const auto errors = errors_of(loop, 40);
            const auto [low, high] = std::minmax_element(errors.begin(), errors.end());
            CHECK_NEAR(*high - *low, k0 * (t_ref - 2 * delay), 0.05e-12);
            CHECK(*low <= offset && offset < *high);
            for (std::size_t k = 1; k < errors.size(); ++k)
                CHECK((errors[k] > offset) != (errors[k - 1] > offset));
        }
}

// a 100 ps late ref slews fb at k0 T_ref a cycle, less the delay in the first cycle
void slew()
{
    const Tables tables = Tables::nominal();
    Loop loop(tables, tracking(tables, 16, 800e6, 100e-12));
    loop.scale_integral(0);
    const auto errors = errors_of(loop, 11);
    CHECK(errors.size() == 10);
    if (errors.size() < 10)
        return;
    CHECK_NEAR(errors[0], -100e-12 + k0 * (t_ref - tables.delay - 100e-12), 0.02e-12);
    CHECK_NEAR(errors[9] - errors[0], 9 * k0 * t_ref, 0.02e-12);
}

// integral, proportional, boost, alpha and fll steps of the ring frequency
void steps()
{
    const Tables tables = Tables::nominal();

    // ref 6 ns late holds dn, and each window moves V_e by r0 k0 of itself
    for (unsigned boost : {0u, 1u, 2u}) {
        Setup setup = tracking(tables, 16, 800e6, 6e-9);
        setup.held.boost = boost;
        Loop loop(tables, setup);
        loop.scale_proportional(0);
        loop.run_cycles(2);
        const double before = loop.state().frequency;
        loop.run_cycles(40);
        const int b = boost == 0 ? 1 : boost == 1 ? 4 : 16;
        const double expected = std::pow(1 - b * r0 * k0, 40);
        CHECK_NEAR(loop.state().frequency / before, expected, 1e-3 * (1 - expected));
    }

    // fll with fup drives the integral pump alone, upwards
    {
        Setup setup = tracking(tables, 16, 800e6, 2e-9);
        setup.held.pump_en = false;
        setup.held.fll = true;
        setup.held.fup = true;
        setup.held.boost = 2;
        Loop loop(tables, setup);
        loop.run_cycles(2);
        const double before = loop.state().frequency;
        loop.run_cycles(10);
        const double expected = std::pow(1 + 16 * r0 * k0, 10);
        CHECK_NEAR(loop.state().frequency / before, expected, 1e-3 * (expected - 1));
    }

    // proportional step against the sign, with alpha and b
    for (unsigned alpha : {0u, 8u, 15u})
        for (unsigned boost : {0u, 1u}) {
            Setup early = tracking(tables, 16, 800e6, 2e-9);
            early.held.alpha = alpha;
            early.held.boost = boost;
            Setup late = early;
            late.first_ref = t_ref - 2e-9;
            Loop dn(tables, early);
            Loop up(tables, late);
            dn.scale_integral(0);
            up.scale_integral(0);
            dn.run_cycles(2);
            up.run_cycles(2);
            CHECK(dn.state().decision == -1 && up.state().decision == 1);
            const double expected = k0 * (boost ? 4 : 1) * (16.0 + alpha) / 24;
            CHECK_NEAR(up.state().frequency / 800e6 - 1, expected, 1e-9);
            CHECK_NEAR(dn.state().frequency / 800e6 - 1, -expected, 1e-9);
            CHECK(up.state().vprop < up.state().vctl && dn.state().vprop > dn.state().vctl);
        }

    // each direction's own step where the table gives them
    {
        Tables uneven = tables;
        for (auto& point : uneven.step) {
            point.dtp_up = 360e-6;
            point.dtp_dn = 240e-6;
        }
        const std::string path = folder + "/uneven";
        fs::remove_all(path);
        uneven.save(path);
        const Tables loaded = Tables::load(path);
        CHECK_NEAR(loaded.proportional_step(800e6, 1), 360e-6, 1e-12);
        CHECK_NEAR(loaded.proportional_step(800e6, -1), 240e-6, 1e-12);
        CHECK_NEAR(loaded.proportional_step(800e6), k0, 1e-12);
        Setup early = tracking(loaded, 16, 800e6, 2e-9);
        Setup late = early;
        late.first_ref = t_ref - 2e-9;
        Loop dn(loaded, early);
        Loop up(loaded, late);
        dn.scale_integral(0);
        up.scale_integral(0);
        dn.run_cycles(2);
        up.run_cycles(2);
        CHECK_NEAR(up.state().frequency / 800e6 - 1, 360e-6, 1e-9);
        CHECK_NEAR(dn.state().frequency / 800e6 - 1, -240e-6, 1e-9);
    }
}

void filter()
{
    // preset slew of 300 uA into 300 pF from a discharged filter
    {
        const Tables tables = Tables::nominal();
        Setup setup;
        setup.drive = Drive::held;
        setup.held.preset = true;
        setup.vctl = 0;
        Loop loop(tables, setup);
        loop.run_to(0.5e-6);
        CHECK_NEAR(loop.state().vctl, 0.5, 1e-3);
        loop.run_to(1.0e-6);
        CHECK_NEAR(loop.state().vctl, tables.vctl(0.4), 1e-9);
    }

    // leakage with both pumps idle
    {
        Tables tables = Tables::nominal();
        const int tracked = operating_band(tables, 800e6);
        for (int band = 0; band < bands; ++band)
            for (auto& point : tables.leak[band])
                point.current = band == tracked ? 100e-9 : -50e-9;
        Setup setup = tracking(tables, 16, 800e6, 0);
        setup.held.pump_en = false;
        Loop loop(tables, setup);
        const double start = loop.state().vctl;
        loop.run_to(10e-6);
        CHECK_NEAR(loop.state().vctl - start, 100e-9 * 10e-6 / 300e-12, 0.01e-3);
    }
}

// the same step with both pumps of the wrong sign runs away and never locks
void pump_sign()
{
    const Tables tables = Tables::nominal();
    for (bool swapped : {false, true}) {
        Loop loop(tables, tracking(tables, 16, 800e6, 100e-12));
        loop.swap_pump_sign(swapped);
        loop.run_cycles(2000);
        const State before = loop.state();
        const auto errors = errors_of(loop, 100);
        const State after = loop.state();
        double largest = 0;
        for (double error : errors)
            largest = std::max(largest, std::abs(error));
        const long slip = (after.fb_edges - before.fb_edges) - (after.ref_edges - before.ref_edges);
        const bool slipped = std::abs(slip) > 1;
        if (swapped)
            CHECK(slipped || largest > 1e-9);
        else
            CHECK(!slipped && largest < 10e-12);
    }
}

// lock from reset through ctrl, and no lock with both pumps of the wrong sign
void ctrl_lock()
{
    const Tables tables = Tables::nominal();
    for (int n : {8, 16}) {
        const LockCase good = lock_case(tables, n, 0, 3e-9, 0.0);
        CHECK(good.locked);
        CHECK(good.time > 5e-6 && good.time < 50e-6);
        const LockCase swapped = lock_case(tables, n, 0, 3e-9, 0.0, [](Loop& loop) { loop.swap_pump_sign(true); });
        CHECK(!swapped.locked);
        std::printf("n = %d: lock in %.2f us, with the pump sign swapped: %s\n", n, 1e6 * good.time,
                    swapped.failure.c_str());
    }
}

void worst_case()
{
    const LockCase fast{8, 0, true, 3e-6, ""};
    const LockCase slow{8, 1, true, 5e-6, ""};
    const LockCase lost{8, 2, false, 0, "locked never rose"};
    CHECK_NEAR(worst({fast, slow}).value, 5e-6, 0);
    CHECK_NEAR(worst({slow, fast}).value, 5e-6, 0);
    CHECK(!worst({slow, fast}).failed);
    const std::vector<LockCase> first{lost, fast};
    const std::vector<LockCase> last{fast, lost};
    CHECK(worst(first).failed == &first[0]);
    CHECK(worst(last).failed == &last[1]);
}

void noise_generation()
{
    // -90 dBc/Hz at 1 MHz from 800 MHz is c = 1.5625e-15 s, a period jitter of 1.398 ps
    CHECK_NEAR(white_coefficient(-90, 800e6), 1.5625e-15, 1e-21);
    const NoiseSource ring{"ring", 800e6, -90, 0};
    PeriodNoise white({ring}, 800e6, ref_frequency, 1);
    CHECK_NEAR(white.white_sigma() * 1.25e-9, 1.3975e-12, 0.0005e-12);

    // a free ring accumulates N periods of it between fb edges
    {
        const Tables tables = Tables::nominal();
        Setup setup = tracking(tables, 16, 800e6, 0);
        setup.held.pump_en = false;
        Loop loop(tables, setup);
        loop.set_noise({ring}, 7);
        std::vector<double> edges;
        loop.on_cycle([&](const Cycle& cycle) { edges.push_back(cycle.time); });
        loop.run_cycles(20000);
        double sum = 0;
        double squares = 0;
        for (std::size_t k = 1; k < edges.size(); ++k) {
            const double step = edges[k] - edges[k - 1] - t_ref;
            sum += step;
            squares += step * step;
        }
        const double count = static_cast<double>(edges.size() - 1);
        const double variance = squares / count - (sum / count) * (sum / count);
        CHECK_NEAR(std::sqrt(variance) / (4 * 1.3975e-12), 1, 0.03);
    }

    // flicker FM of S_y = A/f gives A ln 10 in every decade
    {
        const NoiseSource flicker{"ring", 800e6, -90, 1e6};
        PeriodNoise generator({flicker}, 800e6, ref_frequency, 3);
        const double level = 2 * 1.5625e-15 * 1e6;
        CHECK_NEAR(generator.flicker_level(), level, 1e-12 * level);
        std::vector<double> y(1 << 18);
        for (double& value : y) {
            generator.update();
            value = generator.flicker();
        }
        for (double low : {1e4, 1e5}) {
            const double rms = integrated_rms(y, ref_frequency, low, 10 * low, 1 << 14);
            CHECK_NEAR(rms * rms / (level * std::log(10.0)), 1, 0.15);
        }
    }
}

void spectrum()
{
    // alternating, a 1 MHz sine and white noise
    const std::size_t length = 1 << 16;
    std::vector<double> alternating(length);
    std::vector<double> sine(length);
    std::vector<double> white(length);
    Random random(11);
    for (std::size_t k = 0; k < length; ++k) {
        alternating[k] = k % 2 ? 3e-12 : -3e-12;
        sine[k] = 5e-12 * std::sin(2 * 3.14159265358979 * 1e6 * static_cast<double>(k) / ref_frequency);
        white[k] = 2e-12 * random.normal();
    }
    CHECK_NEAR(integrated_rms(alternating, ref_frequency, 10e3, 25e6, 16384), 3e-12, 0.001e-12);
    CHECK_NEAR(integrated_rms(alternating, ref_frequency, 10e3, 20e6, 16384), 0, 0.01e-12);
    CHECK_NEAR(integrated_rms(sine, ref_frequency, 10e3, 25e6, 16384), 5e-12 / std::sqrt(2.0), 0.01e-12);
    CHECK_NEAR(integrated_rms(sine, ref_frequency, 2e6, 25e6, 16384), 0, 0.05e-12);
    CHECK_NEAR(integrated_rms(white, ref_frequency, 10e3, 25e6, 16384), 2e-12, 0.04e-12);
    CHECK_NEAR(integrated_rms(white, ref_frequency, 10e3, 12.5e6, 16384), 2e-12 / std::sqrt(2.0), 0.04e-12);
    CHECK(contains(failure([&] { integrated_rms(std::vector<double>(100), ref_frequency, 1, 2, 16384); }),
                   "100 samples, 16384 are needed"));

    // started with fb on ref and no integral path, the loop holds dn, up, up, dn, whose errors about their mean
    // are +-k0 (T_ref - delay) and +-k0 delay
    for (double delay : {1e-9, 0.2e-9}) {
        Tables tables = Tables::nominal();
        tables.delay = delay;
        for (auto& point : tables.pump)
            point.q_up = point.q_dn = 0;
        const double large = k0 * (t_ref - delay);
        const double small = k0 * delay;
        CHECK_NEAR(jitter(tables, {}, 800e6, 1, 1 << 15), std::sqrt((large * large + small * small) / 2), 0.02e-12);
    }
}

}

int main()
{
    fs::create_directories(folder);
    check::run("tables_files", tables_files);
    check::run("interpolation", interpolation);
    check::run("divider", divider);
    check::run("ctrl_straps", ctrl_straps);
    check::run("limit_cycle", limit_cycle);
    check::run("slew", slew);
    check::run("steps", steps);
    check::run("filter", filter);
    check::run("pump_sign", pump_sign);
    check::run("ctrl_lock", ctrl_lock);
    check::run("worst_case", worst_case);
    check::run("noise_generation", noise_generation);
    check::run("spectrum", spectrum);
    return check::summary();
}
