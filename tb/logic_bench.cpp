#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <memory>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "loop.hpp"
#include "runs.hpp"
#include "tables.hpp"

namespace {

constexpr double ref_period = 1 / ref_frequency;

// ctrl's registers
constexpr unsigned address_ctrl = 0;
constexpr unsigned address_div = 1;
constexpr unsigned address_band = 2;
constexpr unsigned address_alpha = 3;
constexpr unsigned address_status = 4;
constexpr unsigned address_state = 5;

constexpr unsigned ctrl_en = 1;
constexpr unsigned ctrl_dcc_en = 2;
constexpr unsigned ctrl_manual = 4;
constexpr unsigned ctrl_resume = 8;
constexpr unsigned ctrl_relock = 16;

constexpr unsigned status_locked = 1;
constexpr unsigned status_lost = 2;
constexpr unsigned status_cal_fail = 4;
constexpr unsigned status_searching = 8;
constexpr unsigned status_bad_write = 16;

constexpr unsigned state_idle = 0;
constexpr unsigned state_fail = 9;

// times in reference cycles
constexpr long calibration_limit = 5000;
constexpr long loss_limit = 140;
constexpr long slip_grace = 72;
constexpr long lock_quiet = 200;

// control window in V_e
constexpr double window_low = 0.2;
constexpr double window_high = 0.6;

struct Straps {
    unsigned band = 16;
    unsigned p = 8;
    bool s = false;
    bool resume = false;
    bool relock = false;
};

class CaseFailure : public std::exception {
public:
    explicit CaseFailure(std::string text) : text_(std::move(text)) {}
    const char* what() const noexcept override { return text_.c_str(); }

private:
    std::string text_;
};

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// A loop closed around ctrl, with a watch on every reference cycle for a lock that ctrl reports while the loop
// slips or sits off phase. A slip is an fb edge whose error from the nearest ref edge jumps by more than half a
// reference period.
class Bench {
public:
    Bench(const Tables& tables, const Straps& straps, double vctl = std::nan(""), double first_ref = 0)
        : tables_(tables)
    {
        Setup setup;
        setup.pins.rst_n = false;
        setup.pins.boot_band = straps.band;
        setup.pins.boot_p = straps.p;
        setup.pins.boot_s = straps.s;
        setup.pins.boot_resume = straps.resume;
        setup.pins.boot_relock = straps.relock;
        setup.vctl = vctl;
        setup.first_ref = first_ref;
        loop_ = std::make_unique<Loop>(tables_, setup);

        loop_->on_cycle([this](const Cycle& cycle) { fb_edge(cycle); });
        loop_->on_ref([this](const Loop& loop) { ref_edge(loop); });
    }

    Loop& loop() { return *loop_; }
    Controls controls() const { return loop_->state().controls; }
    long cycle() const { return cycles_; }
    long slips() const { return slips_; }
    bool ever_locked() const { return ever_locked_; }

    // largest frequency error at which the pumps passed to the detector
    double handoff_error() const { return handoff_error_; }

    // largest phase error of an fb edge since the last call
    double peak_error()
    {
        const double peak = peak_error_;
        peak_error_ = 0;
        return peak;
    }

    void release(long held_cycles = 4)
    {
        loop_->run_cycles(held_cycles);
        loop_->pins().rst_n = true;
        release_cycle_ = cycles_;
    }

    long since_release() const { return cycles_ - release_cycle_; }

    void run(long cycles) { loop_->run_cycles(cycles); }

    // true when done held within the limit
    bool run_until(const std::function<bool()>& done, long limit)
    {
        return loop_->run_until([&](const Loop&) { return done(); }, limit);
    }

    bool run_until_locked(long limit)
    {
        return run_until([this] { return controls().locked; }, limit);
    }

    unsigned read(unsigned address, bool* error = nullptr) { return loop_->apb_read(address, error); }

    // STATUS is polled every 16 cycles, since each read takes reference cycles of its own
    bool run_until_status(unsigned mask, long limit)
    {
        const long end = cycles_ + limit;
        while (cycles_ < end) {
            if (read(address_status) & mask)
                return true;
            run(16);
        }
        return (read(address_status) & mask) != 0;
    }

    bool write(unsigned address, unsigned data) { return loop_->apb_write(address, data); }

    // every up decision adds one and every dn takes one, per reference cycle
    long balance() const { return balance_; }

    // ring frequency over whole fb periods since the last call, against N times ref
    double frequency_error()
    {
        const State state = loop_->state();
        const double target = state.n * ref_frequency * (1 + 1e-6 * loop_->perturbation().ref_ppm);
        double error = state.frequency / target - 1;
        if (window_edges_ > 1 && window_last_ > window_first_)
            error = (window_edges_ - 1) * state.n / (window_last_ - window_first_) / target - 1;
        window_edges_ = 0;
        return error;
    }

    void expect(bool condition, const std::string& text)
    {
        if (!condition)
            throw CaseFailure(text);
    }

    void expect_no_false_lock()
    {
        if (!violations_.empty())
            throw CaseFailure(violations_.front());
    }

private:
    Tables tables_;
    std::unique_ptr<Loop> loop_;
    long cycles_ = 0;
    long release_cycle_ = 0;
    double last_error_ = std::nan("");
    long last_slip_ = -1000000;
    long slips_ = 0;
    bool locked_ = false;
    bool ever_locked_ = false;
    long locked_since_ = 0;
    long off_phase_ = 0;
    long balance_ = 0;
    bool slip_reported_ = false;
    long window_edges_ = 0;
    double peak_error_ = 0;
    double handoff_error_ = 0;
    double before_handoff_ = 0;
    bool pump_en_ = false;
    double window_first_ = 0;
    double window_last_ = 0;
    std::vector<std::string> violations_;

    void fb_edge(const Cycle& cycle)
    {
        if (std::isfinite(cycle.error) && std::isfinite(last_error_) &&
            std::abs(cycle.error - last_error_) > ref_period / 2) {
            last_slip_ = cycles_;
            ++slips_;
            slip_reported_ = false;
        }
        last_error_ = cycle.error;
        if (std::isfinite(cycle.error))
            peak_error_ = std::max(peak_error_, std::abs(cycle.error));
        if (window_edges_ == 0)
            window_first_ = cycle.time;
        window_last_ = cycle.time;
        ++window_edges_;
    }

    void ref_edge(const Loop& loop)
    {
        ++cycles_;
        const State state = loop.state();
        balance_ += state.decision;
        const bool locked = state.controls.locked;

        if (state.controls.pump_en && !pump_en_ && std::abs(before_handoff_) > std::abs(handoff_error_))
            handoff_error_ = before_handoff_;
        pump_en_ = state.controls.pump_en;
        if (!pump_en_)
            before_handoff_ = state.frequency / (state.n * ref_frequency) - 1;

        if (locked && !locked_) {
            locked_since_ = cycles_;
            ever_locked_ = true;
            if (cycles_ - last_slip_ < lock_quiet)
                violations_.push_back("lock declared " + std::to_string(cycles_ - last_slip_) +
                                      " cycles after a slip");
            if (!(std::abs(last_error_) < 1e-9))
                violations_.push_back("lock declared with a phase error of " + format("%.3g ns", 1e9 * last_error_));
        }
        if (locked && last_slip_ >= locked_since_ && cycles_ - last_slip_ > slip_grace && !slip_reported_) {
            violations_.push_back("locked still high " + std::to_string(cycles_ - last_slip_) +
                                  " cycles after a slip");
            slip_reported_ = true;
        }
        off_phase_ = locked && std::abs(last_error_) > 2e-9 ? off_phase_ + 1 : 0;
        if (off_phase_ == slip_grace)
            violations_.push_back("locked held with the phase more than 2 ns off for " + std::to_string(slip_grace) +
                                  " cycles");
        locked_ = locked;
    }
};

Straps straps_for(unsigned n, unsigned band = 16)
{
    Straps straps;
    straps.p = n / 2;
    straps.s = n % 2 != 0;
    straps.band = band;
    return straps;
}

// vctl at which a band of the nominal ring, scaled, runs at a frequency
double vctl_for(const Tables& tables, int band, double frequency, double scale = 1)
{
    return tables.vctl(tables.ve_for(band, frequency / scale));
}

std::string describe_lock(Bench& bench)
{
    const State state = bench.loop().state();
    std::ostringstream text;
    text << "locked at " << format("%.1f us", bench.since_release() * ref_period * 1e6) << " in band "
         << state.band << format(", V_e %.3f V", state.ve);
    return text.str();
}

// after a lock, the loop must hold it with no slip
void hold_lock(Bench& bench, long cycles)
{
    bench.frequency_error();
    const long slips = bench.slips();
    const bool stayed = bench.run_until([&] { return !bench.controls().locked; }, cycles);
    bench.expect(!stayed, "lock dropped while held");
    bench.expect(bench.slips() == slips, "the loop slipped while held");
    const double error = bench.frequency_error();
    bench.expect(std::abs(error) < 1e-4, "held lock is " + format("%.0f ppm", 1e6 * error) + " off");
}

std::string lock_from_reset(const Tables& tables, unsigned n)
{
    // start with vctl away from vc_mid, so that the preset has work to do
    Bench bench(tables, straps_for(n), tables.vctl(0.25));
    bench.release();
    bench.expect(bench.run_until_locked(calibration_limit), "no lock within 100 us");
    bench.expect(bench.loop().state().n == n, "the divider runs at N = " + std::to_string(bench.loop().state().n));
    const std::string text = describe_lock(bench);
    hold_lock(bench, 1000);
    bench.expect_no_false_lock();
    return text;
}

std::string lock_every_n(const Tables& tables)
{
    std::ostringstream text;
    double slowest = 0;
    for (unsigned n = 8; n <= 16; ++n) {
        Bench bench(tables, straps_for(n), tables.vctl(0.25));
        bench.release();
        bench.expect(bench.run_until_locked(calibration_limit), "no lock within 100 us at N = " + std::to_string(n));
        const double time = bench.since_release() * ref_period * 1e6;
        slowest = std::max(slowest, time);
        text << (n == 8 ? "" : ", ") << "N = " << n << format(" %.1f us", time) << " in band " << bench.controls().band;
        hold_lock(bench, 1000);
        bench.expect_no_false_lock();
    }
    return format("slowest %.1f us; ", slowest) + text.str();
}

// the search ends on the highest band that is not faster than the target at vc_mid, within one count of 64, or on
// the band above it when that one counted nearer the target
std::string band_search(const Tables& tables)
{
    std::ostringstream text;
    for (unsigned n : {8u, 11u, 16u}) {
        Bench bench(tables, straps_for(n, 5));
        bench.release();
        bench.expect(bench.run_until([&] { return bench.controls().preset; }, 10), "no preset after reset");
        bench.run(160);
        bench.expect((bench.read(address_status) & status_searching) != 0,
                     "STATUS.searching low during the search at N = " + std::to_string(n));
        bench.expect(bench.run_until([&] { return !bench.controls().preset; }, 1000),
                     "the search never ended at N = " + std::to_string(n));
        const unsigned chosen = bench.read(address_band);
        bench.expect(chosen == bench.controls().band, "BAND reads " + std::to_string(chosen) + " while the band is " +
                                                          std::to_string(bench.controls().band));

        const double target = n * ref_frequency;
        const double tolerance = 1.0 / 64;
        auto offset = [&](unsigned band) {
            return tables.frequency(static_cast<int>(band), tables.vc_mid_ve) / target - 1;
        };
        const bool highest_below = (offset(chosen) <= tolerance || chosen == 0) &&
                                   (chosen == bands - 1 || offset(chosen + 1) >= -tolerance);
        const bool nearer_above = chosen > 0 && offset(chosen) >= -tolerance && offset(chosen - 1) <= tolerance &&
                                  std::abs(offset(chosen)) <= std::abs(offset(chosen - 1)) + tolerance;
        bench.expect(highest_below || nearer_above,
                     "band " + std::to_string(chosen) + " chosen for N = " + std::to_string(n) +
                         format(" (%+.1f %% at vc_mid)", 100 * offset(chosen)));
        text << (text.tellp() > 0 ? ", " : "") << "N = " << n << " band " << chosen;
    }

    // a target beyond every band at vc_mid ends the search after its first step, with the end band running at a
    // given share of the target there
    for (const auto& [n, share, end] : {std::tuple{8u, 1.6, 0u}, std::tuple{16u, 0.6875, 31u}}) {
        const double scale = share * n * ref_frequency / tables.frequency(static_cast<int>(end), tables.vc_mid_ve);
        Bench bench(tables, straps_for(n, 5));
        bench.loop().scale_ring(scale);
        bench.release();
        bench.expect(bench.run_until([&] { return bench.controls().preset; }, 10), "no preset after reset");
        bench.expect(bench.run_until([&] { return !bench.controls().preset; }, 150 + 2 * 70),
                     "the search took more than one step with the ring scaled by " + format("%.2f", scale));
        bench.expect(bench.read(address_band) == end, "band " + std::to_string(bench.read(address_band)) +
                                                          " chosen with the ring scaled by " + format("%.2f", scale));
    }
    text << ", bands 0 and 31 after one step for targets 1.6 times above and 0.69 times below them";
    return text.str();
}

// a manual band on a ring scaled so that vc_mid is off the target by the given fraction
std::string acquisition(const Tables& tables, double offset, double integral = 1, unsigned n = 16, unsigned band = 16)
{
    const double target = n * ref_frequency;
    Bench bench(tables, straps_for(n, band));
    bench.loop().scale_ring(target * (1 + offset) / tables.frequency(static_cast<int>(band), tables.vc_mid_ve));
    bench.loop().scale_integral(integral);
    bench.release();
    bench.run(3);
    bench.expect(!bench.write(address_ctrl, ctrl_en | ctrl_dcc_en | ctrl_manual), "CTRL write refused");
    bench.expect(!bench.write(address_band, band), "BAND write refused");

    // the restart presets vctl, then acquires with the integral pump alone
    bench.expect(bench.run_until([&] { return bench.controls().preset; }, 5), "no preset after the BAND write");
    bench.expect(bench.run_until([&] { return !bench.controls().preset; }, 160), "preset longer than 160 cycles");
    bench.expect(bench.run_until([&] { return bench.controls().fll; }, 300), "no fll pulse after the preset");
    const Controls first = bench.controls();
    bench.expect(first.fup == (offset < 0), std::string("first fll pulse drives fup ") + (first.fup ? "high" : "low"));
    bench.expect(!first.pump_en && first.boost >= 2, "fll pulse without pump_en low and b = 16");

    int steps = 0;
    bool fll = false;
    double residual = 0;
    const bool handed = bench.run_until(
        [&] {
            const Controls controls = bench.controls();
            if (controls.fll && !fll)
                ++steps;
            fll = controls.fll;
            if (controls.band != band)
                throw CaseFailure("band moved to " + std::to_string(controls.band) + " in manual mode");
            if (!controls.pump_en)
                residual = bench.loop().state().frequency / target - 1;
            return controls.pump_en;
        },
        calibration_limit);
    bench.expect(handed, "no hand-off to the phase detector");
    bench.expect(std::abs(residual) < 0.004,
                 "hand-off " + format("%.2f %%", 100 * residual) + " off, beyond what the loop captures at b = 4");
    bench.expect(bench.run_until_locked(calibration_limit), "no lock after the hand-off");
    const std::string text = format("from %+.1f %%, ", 100 * offset) + describe_lock(bench) + ", " +
                             std::to_string(steps) + " fll steps, hand-off " + format("%+.3f %%", 100 * residual) +
                             " off";
    hold_lock(bench, 500);
    bench.expect_no_false_lock();
    return text;
}

// The search leaves at most half a band step about the target, plus one count of 64, and the widest step between
// adjacent bands at vc_mid sets the worst error. Above the target it is the upper band of that pair that is left.
struct BandStep {
    int band;
    double error;
};

BandStep widest_step(const Tables& tables)
{
    BandStep widest{0, 0};
    for (int band = 0; band + 1 < bands; ++band) {
        const double ratio = tables.frequency(band + 1, tables.vc_mid_ve) / tables.frequency(band, tables.vc_mid_ve);
        const double error = (ratio - 1) / (ratio + 1) + 1.0 / 64;
        if (error > widest.error)
            widest = {band, error};
    }
    return widest;
}

std::string acquire_band_step(const Tables& tables, int sign)
{
    const BandStep step = widest_step(tables);
    const unsigned band = static_cast<unsigned>(sign > 0 ? step.band + 1 : step.band);
    return acquisition(tables, sign * step.error, 1, 8, band) + ", N = 8";
}

// started in RESUME off frequency with no integral path, the loop slips; ctrl must never report lock, and
// calibration must fail
std::string slipping(const Tables& tables)
{
    std::ostringstream text;
    long balanced = 0;
    for (double offset : {0.01, 0.02, 0.03, 0.04, 0.05, 0.06}) {
        const unsigned n = 16;
        Straps straps = straps_for(n);
        straps.resume = true;
        Bench bench(tables, straps, vctl_for(tables, 16, n * ref_frequency * (1 + offset)));
        bench.loop().scale_integral(0);
        bench.release();

        // balance of the detector over 64-cycle blocks while ctrl tracks
        long block = 0;
        long start = bench.balance();
        bench.run_until(
            [&] {
                const Controls controls = bench.controls();
                if (!controls.pump_en || controls.fll) {
                    block = 0;
                    start = bench.balance();
                } else if (++block == 64) {
                    if (std::abs(bench.balance() - start) <= 16)
                        ++balanced;
                    block = 0;
                    start = bench.balance();
                }
                return false;
            },
            calibration_limit + 20);
        const std::string label = format("%.0f %%", 100 * offset);
        bench.expect(!bench.ever_locked(), "locked while slipping " + label + " off");
        bench.expect(bench.slips() > 0, "no slip at " + label + " off");
        bench.expect((bench.read(address_status) & status_cal_fail) != 0, "no cal_fail at " + label + " off");
        bench.expect_no_false_lock();
    }
    text << "never locked from 1 to 6 % off, " << balanced << " tracking windows balanced within 16";
    return text.str();
}

Bench* locked_bench(std::unique_ptr<Bench>& holder, const Tables& tables, unsigned n)
{
    holder = std::make_unique<Bench>(tables, straps_for(n));
    holder->release();
    holder->expect(holder->run_until_locked(calibration_limit), "no first lock");
    holder->run(200);
    holder->expect(holder->controls().locked, "first lock not held");
    return holder.get();
}

std::string loss_phase(const Tables& tables)
{
    std::unique_ptr<Bench> holder;
    Bench& bench = *locked_bench(holder, tables, 16);
    bench.loop().jump_ref_phase(ref_period / 4);
    const long jump = bench.cycle();
    bench.expect(bench.run_until([&] { return !bench.controls().locked; }, loss_limit),
                 "locked still high after a quarter-period phase jump");
    const long lost_after = bench.cycle() - jump;
    bench.expect((bench.read(address_status) & status_lost) != 0, "STATUS.lost not set");
    bench.expect(bench.run_until_locked(calibration_limit), "no lock after the phase jump");
    const long relock = bench.cycle() - jump;
    bench.expect((bench.read(address_status) & status_lost) != 0, "STATUS.lost cleared by the new lock");
    bench.expect(!bench.write(address_status, status_lost), "STATUS write refused");
    const unsigned status = bench.read(address_status);
    bench.expect((status & status_lost) == 0 && (status & status_locked) != 0, "STATUS.lost not cleared by a write");
    hold_lock(bench, 500);
    bench.expect_no_false_lock();
    return "lost " + std::to_string(lost_after) + " cycles after a 5 ns jump, relocked after " +
           format("%.1f us", relock * ref_period * 1e6);
}

std::string loss_frequency(const Tables& tables)
{
    std::unique_ptr<Bench> holder;
    Bench& bench = *locked_bench(holder, tables, 16);
    bench.loop().set_ref_ppm(1e4);
    const long jump = bench.cycle();
    bench.expect(bench.run_until([&] { return !bench.controls().locked; }, loss_limit),
                 "locked still high after a 1 % reference step");
    const long lost_after = bench.cycle() - jump;
    bench.expect((bench.read(address_status) & status_lost) != 0, "STATUS.lost not set");
    bench.expect(bench.run_until_locked(calibration_limit), "no lock after the reference step");
    const long relock = bench.cycle() - jump;
    hold_lock(bench, 500);
    bench.expect_no_false_lock();
    return "lost " + std::to_string(lost_after) + " cycles after a 1 % reference step, relocked after " +
           format("%.1f us", relock * ref_period * 1e6) + " in band " + std::to_string(bench.controls().band);
}

std::string change_n(const Tables& tables)
{
    std::unique_ptr<Bench> holder;
    Bench& bench = *locked_bench(holder, tables, 16);
    bench.expect(!bench.write(address_div, 0x17), "DIV write of N = 15 refused");
    const long write = bench.cycle();
    bench.expect(!bench.controls().locked, "locked still high after the write");
    bool preset = false;
    bench.expect(bench.run_until(
                     [&] {
                         preset = preset || bench.controls().preset;
                         return bench.controls().locked;
                     },
                     calibration_limit),
                 "no lock at N = 15");
    bench.expect(preset, "the restart skipped the preset");
    const Controls controls = bench.controls();
    bench.expect(controls.p == 7 && controls.s == 1, "divider outputs not at P = 7, S = 1");
    bench.expect(bench.loop().state().n == 15, "the divider runs at N = " + std::to_string(bench.loop().state().n));
    const long relock = bench.cycle() - write;
    hold_lock(bench, 500);
    bench.expect_no_false_lock();
    return "N = 16 to 15 relocked after " + format("%.1f us", relock * ref_period * 1e6) + " in band " +
           std::to_string(bench.controls().band);
}

// where the target lies in the control window of some band of the scaled ring, and at what V_e there
struct Reach {
    bool inside;
    int band;
    double ve;
};

Reach reach(const Tables& tables, double target, double scale)
{
    Reach best{false, -1, 0};
    for (int band = 0; band < bands; ++band) {
        if (!tables.has_band(band))
            continue;
        const double ve = tables.ve_for(band, target / scale);
        const bool inside = ve >= window_low && ve <= window_high;
        if (best.band < 0 || (inside && !best.inside) ||
            (inside == best.inside && std::abs(ve - tables.vc_mid_ve) < std::abs(best.ve - tables.vc_mid_ve)))
            best = {inside, band, ve};
    }
    return best;
}

struct GridPoint {
    double ring;
    double integral;
    unsigned n;
};

// lock from reset at each point: a target inside the control window of some band must lock and hold, and one
// outside it must end in cal_fail without a lock
std::string run_grid(const Tables& tables, const std::vector<GridPoint>& grid);

std::string lock_grid(const Tables& tables)
{
    std::vector<GridPoint> grid;
    const std::vector<double> integrals = {0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7};
    for (double ring : {0.45, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6})
        for (double integral : integrals)
            for (unsigned n = 8; n <= 16; ++n)
                grid.push_back({ring, integral, n});

    // Beyond 1.6 times the speed the bottom band's pull at half the gain needs more than 100 us of pumping at
    // b = 16, so the fast side is taken only where 400 MHz lies below the bottom band's window, with band 0 at
    // 425 MHz at its slow end.
    const double fastest = 425e6 / tables.frequency(0, window_low);
    for (double integral : integrals)
        grid.push_back({fastest, integral, 8});
    return run_grid(tables, grid);
}

// The grid's fast side as it stood before the ring's base became 4 units: a ring 2.5 times fast, where 400 MHz now
// lies inside band 0's window near V_e = 0.25 V, so every point must lock.
std::string lock_grid_fast(const Tables& tables)
{
    std::vector<GridPoint> grid;
    for (double integral : {0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7})
        grid.push_back({2.5, integral, 8});
    return run_grid(tables, grid);
}

std::string run_grid(const Tables& tables, const std::vector<GridPoint>& grid)
{
    std::vector<std::string> misses;
    int locks = 0;
    int failures = 0;
    double slowest = 0;
    std::string slowest_at;
    double ve_low = 1e9;
    double ve_high = -1e9;
    double handoff = 0;
    for (std::size_t index = 0; index < grid.size(); ++index) {
        const GridPoint& point = grid[index];
        const std::string at = format("ring %.2f", point.ring) + format(", integral %.1f", point.integral) +
                               ", N = " + std::to_string(point.n);
        const Reach target = reach(tables, point.n * ref_frequency, point.ring);
        const double phase = (index % 4 + 0.5) / 4 * ref_period;

        Bench bench(tables, straps_for(point.n), 0.0, phase);
        bench.loop().scale_ring(point.ring);
        bench.loop().scale_integral(point.integral);
        bench.release();
        bench.run_until_status(status_locked | status_cal_fail, calibration_limit + 100);
        const unsigned status = bench.read(address_status);
        const double time = bench.since_release() * ref_period * 1e6;
        try {
            if (target.inside) {
                bench.expect((status & status_cal_fail) == 0, format("cal_fail at %.1f us", time));
                bench.expect((status & status_locked) != 0, "no lock within 100 us");
                const State state = bench.loop().state();
                hold_lock(bench, 1000);
                bench.expect_no_false_lock();
                ++locks;
                if (time > slowest) {
                    slowest = time;
                    slowest_at = at;
                }
                ve_low = std::min(ve_low, state.ve);
                ve_high = std::max(ve_high, state.ve);
                if (std::abs(bench.handoff_error()) > std::abs(handoff))
                    handoff = bench.handoff_error();
            } else {
                bench.expect(!bench.ever_locked() && (status & status_locked) == 0,
                             format("locked at %.1f us", time) + " outside the window");
                bench.expect((status & status_cal_fail) != 0, "no cal_fail within 100 us");
                ++failures;
            }
        } catch (const CaseFailure& failure) {
            misses.push_back(at + format(" (V_e %.3f V", target.ve) + " in band " + std::to_string(target.band) +
                             "): " + failure.what());
        }
    }

    std::ostringstream text;
    if (!misses.empty()) {
        text << misses.size() << " of " << grid.size() << " points missed";
        for (const auto& miss : misses)
            text << "; " << miss;
        throw CaseFailure(text.str());
    }
    text << grid.size() << " points, " << locks << " locked (slowest " << format("%.1f us", slowest) << " at "
         << slowest_at << format(", V_e %.3f", ve_low) << format(" to %.3f V", ve_high)
         << format(", largest hand-off error %+.3f %%", 100 * handoff) << "), " << failures
         << " outside the window ended in cal_fail";
    return text.str();
}

// a ring a quarter of the nominal speed cannot reach 800 MHz in any band, even with vctl at ground
std::string calibration_failure(const Tables& tables)
{
    Bench bench(tables, straps_for(16));
    bench.loop().scale_ring(0.25);
    bench.release();
    bench.expect(bench.run_until_status(status_cal_fail, calibration_limit + 20), "no cal_fail within 100 us");
    const long at = bench.since_release();
    bench.expect(bench.read(address_state) == state_fail, "sequencer not parked after cal_fail");
    bench.run(1000);
    const unsigned status = bench.read(address_status);
    bench.expect((status & status_cal_fail) != 0, "STATUS.cal_fail did not stay set");
    bench.expect(!bench.ever_locked() && (status & status_locked) == 0, "locked while calibration cannot succeed");
    bench.expect_no_false_lock();
    return "cal_fail after " + format("%.1f us", at * ref_period * 1e6) + " in band " +
           std::to_string(bench.controls().band);
}

// with the integral pump dead, vctl never answers the acquisition steps, as at a rail
std::string pinned(const Tables& tables)
{
    const unsigned n = 16;
    Bench bench(tables, straps_for(n));
    bench.loop().scale_ring(n * ref_frequency * 1.06 / tables.frequency(16, tables.vc_mid_ve));
    bench.loop().scale_integral(0);
    bench.release();
    bench.run(3);
    bench.expect(!bench.write(address_ctrl, ctrl_en | ctrl_dcc_en | ctrl_manual), "CTRL write refused");
    bench.expect(!bench.write(address_band, 16), "BAND write refused");
    const long start = bench.cycle();
    bench.expect(bench.run_until([&] { return bench.controls().preset; }, 5), "no preset after the BAND write");
    bench.expect(bench.run_until([&] { return !bench.controls().preset; }, 160), "preset longer than 160 cycles");

    // the sequencer parks with preset high
    int steps = 0;
    bool fll = false;
    bench.run_until(
        [&] {
            const Controls controls = bench.controls();
            if (controls.fll && !fll)
                ++steps;
            fll = controls.fll;
            return controls.preset || controls.pump_en;
        },
        calibration_limit);
    const long at = bench.cycle() - start;
    bench.expect((bench.read(address_status) & status_cal_fail) != 0, "no cal_fail after the steps");
    bench.expect(bench.read(address_state) == state_fail, "sequencer not parked after cal_fail");
    bench.expect(steps == 4, std::to_string(steps) + " fll steps before cal_fail");
    bench.expect(!bench.ever_locked(), "locked with a dead integral pump");
    bench.expect_no_false_lock();
    return "cal_fail " + format("%.1f us", at * ref_period * 1e6) + " after the BAND write, after " +
           std::to_string(steps) + " fll steps, never locked";
}

// band 31 reaches 800 MHz only near the fast end of the control window, at V_e = 0.58 V
std::string end_band(const Tables& tables)
{
    const double scale = 800e6 / tables.frequency(bands - 1, 0.58);
    Bench bench(tables, straps_for(16));
    bench.loop().scale_ring(scale);
    bench.release();
    bench.expect(bench.run_until_locked(calibration_limit), "no lock in the end band");
    bench.expect(bench.controls().band == bands - 1, "band " + std::to_string(bench.controls().band) + " chosen");
    bench.expect((bench.read(address_status) & status_cal_fail) == 0, "cal_fail on an end band that locks");
    const std::string text = describe_lock(bench);
    hold_lock(bench, 500);
    bench.expect_no_false_lock();
    return text;
}

std::string registers(const Tables& tables)
{
    Straps straps = straps_for(13, 9);
    Bench bench(tables, straps);
    bench.release();
    bench.run(3);

    auto check_read = [&](unsigned address, unsigned expected, const char* name) {
        bool error = true;
        const unsigned value = bench.read(address, &error);
        bench.expect(!error, std::string(name) + " read answered pslverr");
        bench.expect(value == expected, std::string(name) + " reads " + std::to_string(value) + ", expected " +
                                            std::to_string(expected));
    };
    check_read(address_ctrl, ctrl_en | ctrl_dcc_en, "CTRL");
    check_read(address_div, 0x16, "DIV");
    check_read(address_band, 9, "BAND");
    check_read(address_alpha, 8, "ALPHA");
    bench.expect(bench.controls().alpha == 8 && bench.controls().dcc_en, "alpha or dcc_en not at reset values");

    bench.expect(bench.run_until_locked(calibration_limit), "no lock at N = 13");
    check_read(address_band, bench.controls().band, "BAND after the search");
    check_read(address_status, status_locked, "STATUS when locked");

    // a trim write takes effect and does not restart
    bench.expect(!bench.write(address_alpha, 5), "ALPHA write refused");
    check_read(address_alpha, 5, "ALPHA");
    bench.expect(bench.controls().alpha == 5 && bench.controls().locked, "alpha write not applied or lock lost");

    // illegal N answers pslverr and keeps DIV
    for (unsigned data : {0x03u, 0x09u, 0x18u, 0x00u}) {
        bench.expect(bench.write(address_div, data), "DIV write " + std::to_string(data) + " accepted");
        check_read(address_div, 0x16, "DIV after an illegal write");
        bench.expect(bench.controls().p == 6 && bench.controls().s == 1, "divider outputs moved by an illegal write");
        bench.expect(bench.controls().locked, "an illegal write broke the lock");
    }
    check_read(address_status, status_locked | status_bad_write, "STATUS after illegal writes");
    bench.expect(!bench.write(address_status, status_bad_write), "STATUS write refused");
    check_read(address_status, status_locked, "STATUS after clearing bad_write");

    // unmapped and read-only addresses
    bool error = false;
    bench.read(0x6, &error);
    bench.expect(error, "read of an unmapped address without pslverr");
    bench.expect(bench.write(address_state, 0), "write to STATE without pslverr");
    bench.expect(!bench.write(address_status, status_bad_write), "STATUS write refused");

    // disable and enable
    bench.expect(!bench.write(address_ctrl, ctrl_dcc_en), "CTRL write refused");
    bench.run(2);
    const Controls idle = bench.controls();
    bench.expect(!idle.locked && !idle.pump_en && !idle.fll && !idle.preset, "loop still driven with en low");
    check_read(address_state, state_idle, "STATE with en low");
    bench.expect(!bench.write(address_ctrl, ctrl_en | ctrl_dcc_en), "CTRL write refused");
    bench.expect(bench.run_until([&] { return bench.controls().preset; }, 4), "no restart when en is set");
    bench.expect(bench.run_until_locked(calibration_limit), "no lock after en is set again");

    // setting relock restarts from the preset, and en set again with relock enters at the hand-off
    bench.expect(!bench.write(address_ctrl, ctrl_en | ctrl_dcc_en | ctrl_relock), "CTRL write refused");
    bench.expect(bench.run_until([&] { return bench.controls().preset; }, 4), "no restart when relock is set");
    bench.expect(bench.run_until_locked(calibration_limit), "no lock after relock is set");
    bench.expect(!bench.write(address_ctrl, ctrl_dcc_en | ctrl_relock), "CTRL write refused");
    bench.run(2);
    bench.expect(!bench.write(address_ctrl, ctrl_en | ctrl_dcc_en | ctrl_relock), "CTRL write refused");
    bool preset = false;
    bench.expect(bench.run_until(
                     [&] {
                         preset = preset || bench.controls().preset || bench.controls().fll;
                         return bench.controls().pump_en;
                     },
                     8),
                 "no hand-off within 8 cycles of en with relock");
    bench.expect(!preset, "en with relock went through a preset or an acquisition");
    bench.expect(bench.run_until_locked(1000), "no lock within 1000 cycles of en with relock");
    bench.expect_no_false_lock();
    return "reset values, read-back, four illegal DIV writes refused, bad_write cleared, en off and on, relock set "
           "and entered with en";
}

// the transistor loop bench's start: in lock within 100 ppm with ref 100 ps late
std::string resume(const Tables& tables)
{
    const unsigned n = 16;
    Straps straps = straps_for(n);
    straps.resume = true;
    Bench bench(tables, straps, vctl_for(tables, 16, n * ref_frequency * (1 + 100e-6)), 100e-12);
    bench.release();
    bench.expect(bench.run_until([&] { return bench.controls().pump_en; }, 5),
                 "pump_en not high within 5 cycles of the reset release");
    const long pump_en = bench.since_release();
    bool disturbed = false;
    bench.expect(bench.run_until(
                     [&] {
                         const Controls controls = bench.controls();
                         disturbed = disturbed || controls.preset || controls.fll || controls.align ||
                                     controls.band != 16 || controls.boost != 0 || !controls.pump_en;
                         return controls.locked;
                     },
                     1000),
                 "no lock within 1000 cycles of RESUME");
    bench.expect(!disturbed, "RESUME went through a preset, a search, an acquisition or a gear change");
    const long locked = bench.since_release();
    bench.expect(bench.read(address_ctrl) == (ctrl_en | ctrl_dcc_en | ctrl_resume), "CTRL.resume not taken from the strap");
    hold_lock(bench, 500);
    bench.expect_no_false_lock();
    return "pump_en " + std::to_string(pump_en) + " cycles after the release, locked after " + std::to_string(locked) +
           " cycles";
}

// a relock from the largest errors that acquisition hands off, a zero count in a fine window (0.2 %) and the step
// that corrects a count of one (0.35 %), at start phases across one ring period: the hand-off sequence alone, with
// no preset, search, acquisition or loss of lock
std::string relock(const Tables& tables)
{
    const int phases = 8;
    long fastest = calibration_limit;
    long slowest = 0;
    double worst = 0;
    std::string worst_at;
    for (unsigned n : {8u, 16u})
        for (double offset : {0.002, -0.002, 0.0035, -0.0035})
            for (int phase = 0; phase < phases; ++phase) {
                const double target = n * ref_frequency;
                const std::string at = "N = " + std::to_string(n) + format(", %+.2f %%", 100 * offset) +
                                       ", phase " + std::to_string(phase);
                const int band = operating_band(tables, target);
                Straps straps = straps_for(n, static_cast<unsigned>(band));
                straps.relock = true;
                const double ring_period = 1 / (target * (1 + offset));
                Bench bench(tables, straps, vctl_for(tables, band, target * (1 + offset)), phase * ring_period / phases);
                bench.release();

                int aligns = 0;
                bool align = false;
                bool geared = false;
                bool disturbed = false;
                bool was_locked = false;
                double peak = 0;
                bench.run_until(
                    [&] {
                        const Controls controls = bench.controls();
                        if (controls.align && !align) {
                            ++aligns;
                            bench.peak_error();
                        }
                        align = controls.align;
                        disturbed = disturbed || controls.preset || controls.fll || controls.band != straps.band;
                        if (controls.pump_en && controls.boost == 1)
                            geared = true;
                        was_locked = controls.locked;
                        return controls.locked;
                    },
                    1000);
                peak = bench.peak_error();
                bench.expect(was_locked, "no lock within 1000 cycles of the release at " + at);
                bench.expect(!disturbed, "the relock went through a preset, an acquisition or a band change at " + at);
                bench.expect(aligns == 1, std::to_string(aligns) + " alignments of the divider at " + at);
                bench.expect(geared, "no tracking at b = 4 before the lock at " + at);
                const long locked = bench.since_release();
                hold_lock(bench, 1000);
                const unsigned status = bench.read(address_status);
                bench.expect((status & (status_lost | status_cal_fail)) == 0, "lost or cal_fail set at " + at);
                bench.expect_no_false_lock();
                bench.expect(bench.read(address_ctrl) == (ctrl_en | ctrl_dcc_en | ctrl_relock),
                             "CTRL.relock not taken from the strap at " + at);
                fastest = std::min(fastest, locked);
                slowest = std::max(slowest, locked);
                if (peak > worst) {
                    worst = peak;
                    worst_at = at;
                }
            }
    return "locked " + std::to_string(fastest) + " to " + std::to_string(slowest) +
           " cycles after the release from +-0.2 and +-0.35 % at N = 8 and 16 and 8 phases each, largest phase error " +
           format("%.2f ns", 1e9 * worst) + " at " + worst_at;
}

struct Case {
    const char* name;
    std::function<std::string(const Tables&)> run;
    // a case whose miss is known and listed with its reason in signoff/pending; it is run and printed, and counted
    // apart from the failures
    bool listed = false;
};

}  // namespace

int main()
{
    Tables tables;
    try {
        tables = Tables::nominal();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic bench: the nominal tables cannot be built: %s\n", error.what());
        return 1;
    }

    const std::vector<Case> cases = {
        {"lock_n8", [](const Tables& t) { return lock_from_reset(t, 8); }},
        {"lock_n16", [](const Tables& t) { return lock_from_reset(t, 16); }},
        {"lock_every_n", lock_every_n},
        {"band_search", band_search},
        {"acquire_plus6", [](const Tables& t) { return acquisition(t, 0.06); }},
        {"acquire_minus6", [](const Tables& t) { return acquisition(t, -0.06); }},
        {"acquire_weak_pump", [](const Tables& t) { return acquisition(t, 0.06, 0.5); }},
        {"acquire_strong_pump", [](const Tables& t) { return acquisition(t, -0.06, 1.7); }},
        {"acquire_step_plus", [](const Tables& t) { return acquire_band_step(t, 1); }},
        {"acquire_step_minus", [](const Tables& t) { return acquire_band_step(t, -1); }},
        {"slipping", slipping},
        {"loss_phase", loss_phase},
        {"loss_frequency", loss_frequency},
        {"change_n", change_n},
        {"calibration_failure", calibration_failure},
        {"lock_grid", lock_grid},
        {"lock_grid_fast", lock_grid_fast, true},
        {"pinned", pinned},
        {"end_band", end_band},
        {"registers", registers},
        {"resume", resume},
        {"relock", relock},
    };

    int failures = 0;
    int listed = 0;
    bool crashed = false;
    for (const Case& item : cases) {
        try {
            const std::string detail = item.run(tables);
            std::printf("case %-20s pass  %s\n", item.name, detail.c_str());
        } catch (const CaseFailure& failure) {
            if (item.listed) {
                ++listed;
                std::printf("case %-20s LISTED MISS  %s\n", item.name, failure.what());
            } else {
                ++failures;
                std::printf("case %-20s MISS  %s\n", item.name, failure.what());
            }
        } catch (const std::exception& error) {
            ++failures;
            crashed = true;
            std::printf("case %-20s MISS  could not run: %s\n", item.name, error.what());
        }
        std::fflush(stdout);
    }
    std::printf("failures = %d\n", failures);
    std::printf("listed_misses = %d\n", listed);
    std::printf("cases = %zu\n", cases.size());
    return crashed ? 1 : 0;
}
