#include <algorithm>
#include <cmath>
#include <cstdio>

#include "check.hpp"
#include "measure.hpp"
#include "synth.hpp"

namespace {

struct StepResult {
    double dtp_ppm;
    double dti_ppm;
    double ratio_pct;
    double drift_ppm;
    double rms_ppm;
};

StepResult measure_step(const Waveform& wave, const std::string& sign)
{
    const Window all;
    const auto clk = crossings(wave.time(), wave.column("clk"), 0.9, Edge::rising, all);
    const auto ref = crossings(wave.time(), wave.column("ref"), 0.9, Edge::rising, all);
    const StepFit fit = fit_step(step_cycles(ref, clk, wave.time(), wave.column(sign), 0.9));
    return {1e6 * fit.dtp / fit.t0, 1e6 * fit.dti / fit.t0, 100 * fit.dti / fit.dtp, 1e6 * fit.drift / fit.t0,
            1e6 * fit.rms / fit.t0};
}

Ring nominal_ring(const std::string& pattern)
{
    Ring ring;
    ring.period = 1.2493e-9;
    ring.kp = 300e-6;
    ring.ki = 18.75e-6;
    ring.signs = signs_from(pattern);
    return ring;
}

const std::string pattern = "+-+-+-++++++-+-+-+------+-+-++--+-+-+++-+-+---";

void test_crossings()
{
    const std::vector<double> t{0, 1, 2, 3, 4, 5};
    const std::vector<double> v{0, 2, 0, 2, 0, 4};
    const Window all;

    const auto rising = crossings(t, v, 1.0, Edge::rising, all);
    CHECK(rising.size() == 3);
    CHECK_NEAR(rising[0], 0.5, 1e-15);
    CHECK_NEAR(rising[1], 2.5, 1e-15);
    CHECK_NEAR(rising[2], 4.25, 1e-15);

    const auto falling = crossings(t, v, 1.0, Edge::falling, all);
    CHECK(falling.size() == 2);
    CHECK_NEAR(falling[0], 1.5, 1e-15);
    CHECK_NEAR(falling[1], 3.5, 1e-15);

    // level off the midpoint
    const auto low = crossings(t, v, 0.5, Edge::rising, all);
    CHECK_NEAR(low[0], 0.25, 1e-15);
    CHECK_NEAR(low[2], 4.125, 1e-15);

    // window
    const auto inside = crossings(t, v, 1.0, Edge::rising, Window{1.0, 4.25});
    CHECK(inside.size() == 2);
    CHECK_NEAR(inside.front(), 2.5, 1e-15);

    // a sample on the level gives one edge of each kind
    const std::vector<double> touch{0, 1, 0};
    CHECK(crossings({0, 1, 2}, touch, 1.0, Edge::rising, all).size() == 1);
    CHECK(crossings({0, 1, 2}, touch, 1.0, Edge::falling, all).size() == 1);
    CHECK(crossings({0, 1, 2, 3}, {0, 1, 1, 2}, 1.0, Edge::rising, all).size() == 1);

    CHECK_NEAR(mean_period({0.5e-9, 1.75e-9, 3.0e-9, 4.25e-9}), 1.25e-9, 1e-21);
    CHECK_THROWS(mean_period({1e-9}));
    CHECK_THROWS(mean_period({}));
}

void test_samples()
{
    const std::vector<double> t{0, 1, 1.1, 4};
    const std::vector<double> v{0, 0, 2, 2};

    CHECK_NEAR(value_at(t, v, 1.05), 1.0, 1e-12);
    CHECK_NEAR(value_at(t, v, 4.0), 2.0, 0.0);
    CHECK_THROWS(value_at(t, v, 4.5));

    const Range range = value_range(t, v, Window{});
    CHECK_NEAR(range.low, 0.0, 0.0);
    CHECK_NEAR(range.high, 2.0, 0.0);
    const Range part = value_range(t, v, Window{0.0, 1.05});
    CHECK_NEAR(part.high, 1.0, 1e-12);

    // time weighted, where the plain sample average would give 1
    CHECK_NEAR(time_mean(t, v, Window{}), 5.9 / 4, 1e-12);
    CHECK_NEAR(time_mean(t, v, Window{0.5, 2.0}), 1.9 / 1.5, 1e-12);
    CHECK_NEAR(time_mean(t, v, Window{1.05, 1.1}), 1.5, 1e-12);
    CHECK_THROWS(time_mean(t, v, Window{2.0, 2.0}));
}

std::vector<double> ref_times(int count)
{
    std::vector<double> edges;
    for (int k = 0; k < count; ++k)
        edges.push_back(2e-9 + k * 20e-9);
    return edges;
}

LockError lock_with(const std::vector<double>& offsets_ps, int cycles)
{
    const auto ref = ref_times(static_cast<int>(offsets_ps.size()));
    std::vector<double> fb;
    for (std::size_t k = 0; k < ref.size(); ++k)
        fb.push_back(ref[k] + offsets_ps[k] * 1e-12);
    return lock_error(ref, fb, cycles);
}

void test_lock()
{
    // largest error first, then last, negative and positive
    const LockError first = lock_with({500, -17, 4, -9, 2, 6}, 5);
    CHECK_NEAR(first.max_abs, 17e-12, 1e-18);
    CHECK_NEAR(first.mean, -2.8e-12, 1e-18);
    CHECK(first.cycles == 5);

    const LockError last = lock_with({500, 6, 2, -9, 4, -17}, 5);
    CHECK_NEAR(last.max_abs, 17e-12, 1e-18);
    CHECK_NEAR(last.mean, -2.8e-12, 1e-18);

    const LockError positive_first = lock_with({-500, 11, 3, -1, 2, 5}, 5);
    CHECK_NEAR(positive_first.max_abs, 11e-12, 1e-18);
    CHECK_NEAR(positive_first.mean, 4e-12, 1e-18);
    const LockError positive_last = lock_with({-500, 5, 2, -1, 3, 11}, 5);
    CHECK_NEAR(positive_last.max_abs, 11e-12, 1e-18);
    CHECK_NEAR(positive_last.mean, 4e-12, 1e-18);

    // every edge counts when asked for
    CHECK_NEAR(lock_with({500, 6, 2, -9, 4, -17}, 6).max_abs, 500e-12, 1e-18);

    // the nearer of two fb edges is taken
    const auto ref = ref_times(4);
    std::vector<double> fb{ref[0] + 9e-9, ref[1] - 3e-12, ref[2] - 3e-12, ref[3] - 3e-12, ref[3] + 9e-9};
    CHECK_NEAR(lock_error(ref, fb, 3).max_abs, 3e-12, 1e-18);
    CHECK_NEAR(lock_error(ref, fb, 3).mean, -3e-12, 1e-18);

    // missing fb edges
    CHECK_THROWS(lock_error(ref, {ref[1], ref[2]}, 3));
    CHECK_THROWS(lock_error(ref, {}, 3));
    CHECK_THROWS(lock_error(ref, {ref[1] + 10.5e-9, ref[2], ref[3]}, 3));

    // too few ref edges
    CHECK_THROWS(lock_error(ref, ref, 5));
    CHECK_THROWS(lock_error(ref, ref, 1));
}

void test_slope()
{
    CHECK_NEAR(least_squares_slope({2.0, 3.5, 5.0, 6.5}), 1.5, 1e-12);
    CHECK_NEAR(least_squares_slope({6.5, 5.0, 3.5, 2.0}), -1.5, 1e-12);
    CHECK_NEAR(least_squares_slope({4.0, -4.0, 4.0, -4.0, 4.0}), 0.0, 1e-12);
    CHECK_THROWS(least_squares_slope({1.0}));

    // a ramp of 1 ps a cycle under dither of +-3 ps, whose own slope over ten cycles is -2/11 ps
    std::vector<double> offsets{300};
    for (int k = 0; k < 10; ++k)
        offsets.push_back(k + (k % 2 ? -3.0 : 3.0) - 4.0);
    const LockError ramp = lock_with(offsets, 10);
    CHECK_NEAR(ramp.slope, (1.0 - 2.0 / 11.0) * 1e-12, 1e-18);
    CHECK_NEAR(ramp.mean, 0.5e-12, 1e-18);

    std::reverse(offsets.begin() + 1, offsets.end());
    CHECK_NEAR(lock_with(offsets, 10).slope, -(1.0 - 2.0 / 11.0) * 1e-12, 1e-18);
}

std::vector<double> edges_every(double period, std::size_t count)
{
    std::vector<double> edges;
    for (std::size_t k = 0; k < count; ++k)
        edges.push_back(2e-9 + static_cast<double>(k) * period);
    return edges;
}

std::vector<double> picoseconds(const std::vector<double>& values)
{
    std::vector<double> seconds;
    for (double value : values)
        seconds.push_back(value * 1e-12);
    return seconds;
}

void test_settling()
{
    // 60 ps early, closing 8 ps a cycle, then +-4 ps about zero: e_7 = -4 and e_8 = +4 put the crossing half way
    std::vector<double> errors{-60, -52, -44, -36, -28, -20, -12, -4};
    for (int k = 8; k < 24; ++k)
        errors.push_back(k % 2 ? -4.0 : 4.0);

    // the balance falls to -8, climbs to -2 and ends between -3 and -2, so it is within 1.375 of -2.5 from edge 12
    const auto signs = signs_from("--------++++++-+-+-+-+-+");
    const auto ref = edges_every(20e-9, errors.size());
    const Settling early = settling(ref, picoseconds(errors), signs);
    CHECK_NEAR(early.t_cross, 7.5 * 20e-9, 1e-18);
    CHECK_NEAR(early.t_rec, 12 * 20e-9, 1e-18);
    CHECK(early.balance_peak == -8);
    CHECK(early.balance_last10 == 0);
    CHECK_NEAR(early.balance_end, -2.5, 1e-12);
    CHECK_NEAR(early.lock_point, 0.0, 1e-18);
    CHECK(early.cycles == 24);

    // the other polarity gives the same times
    std::vector<double> late;
    for (double error : errors)
        late.push_back(-error);
    std::vector<int> flipped;
    for (int sign : signs)
        flipped.push_back(-sign);
    const Settling opposite = settling(ref, picoseconds(late), flipped);
    CHECK_NEAR(opposite.t_cross, 7.5 * 20e-9, 1e-18);
    CHECK_NEAR(opposite.t_rec, 12 * 20e-9, 1e-18);
    CHECK(opposite.balance_peak == 8);
    CHECK_NEAR(opposite.balance_end, 2.5, 1e-12);

    // a balance that stays at its peak
    CHECK_THROWS(settling(ref, picoseconds(errors), signs_from("--------+-+-+-+-+-+-+-+-")));

    // a lock point of -6 ps, which the error reaches 3/4 of the way from edge 6 to 7 without crossing zero, and a
    // balance that ends at -1.5 after a peak of -7
    std::vector<double> below(errors.begin(), errors.begin() + 8);
    for (int k = 8; k < 24; ++k)
        below.push_back(k % 2 ? -9.0 : -3.0);
    const Settling offset = settling(ref, picoseconds(below), signs_from("-------++++++-+-+-+-+-+-"));
    CHECK_NEAR(offset.lock_point, -6e-12, 1e-18);
    CHECK_NEAR(offset.t_cross, 6.75 * 20e-9, 1e-18);
    CHECK_NEAR(offset.balance_end, -1.5, 1e-12);
    CHECK_NEAR(offset.t_rec, 11 * 20e-9, 1e-18);
    CHECK(offset.balance_last10 == 0);

    // the larger peak wins, before or after a smaller one of the other sign
    std::vector<double> crossing{-30, -20, -10, 10};
    for (int k = 4; k < 24; ++k)
        crossing.push_back(k % 2 ? -5.0 : 5.0);
    crossing = picoseconds(crossing);
    const Settling negative_last = settling(ref, crossing, signs_from("++-------+++++-+-+-+-+-+"));
    CHECK(negative_last.balance_peak == -5);
    CHECK_NEAR(negative_last.t_rec, 12 * 20e-9, 1e-18);
    const Settling positive_last = settling(ref, crossing, signs_from("--+++++++-----+-+-+-+-+-"));
    CHECK(positive_last.balance_peak == 5);
    CHECK_NEAR(positive_last.t_rec, 12 * 20e-9, 1e-18);
    const Settling negative_first = settling(ref, crossing, signs_from("-------+++++++++-+-+-+-+"));
    CHECK(negative_first.balance_peak == -7);
    CHECK_NEAR(negative_first.t_rec, 13 * 20e-9, 1e-18);
    const Settling positive_first = settling(ref, crossing, signs_from("+++++++---------+-+-+-+-"));
    CHECK(positive_first.balance_peak == 7);
    CHECK_NEAR(positive_first.t_rec, 13 * 20e-9, 1e-18);

    // a crossing exactly on an edge, and a start already on lock
    const auto sixteen = edges_every(20e-9, 16);
    const auto dither = signs_from("---+++-+-+-+-+-+");
    const Settling on_edge
        = settling(sixteen, picoseconds({-30, -20, -10, 0, 5, -5, 5, -5, 5, -5, 5, -5, 5, -5, 5, -5}), dither);
    CHECK_NEAR(on_edge.t_cross, 3 * 20e-9, 1e-18);
    CHECK_NEAR(on_edge.t_rec, 4 * 20e-9, 1e-18);
    const Settling locked
        = settling(sixteen, picoseconds({0, -5, 5, -5, 5, -5, 5, -5, 5, -5, 5, -5, 5, -5, 5, -5}), dither);
    CHECK_NEAR(locked.t_cross, 0.0, 0.0);

    // inputs that do not fit
    CHECK_THROWS(settling(ref, crossing, signs_from("---+++-+-+-+-+-+-+-+-+-")));
    CHECK_THROWS(settling(edges_every(20e-9, 9), std::vector<double>(crossing.begin(), crossing.begin() + 9),
                          signs_from("---+++---")));
}

void test_tracking()
{
    // fb late, closing into a dither inside the margin
    const auto late = picoseconds({45, 35, 25, 15, 5, -5, 5, -5, 5, -5});
    const auto right = signs_from("+++++-+-+-");
    const Tracking closing = tracking(late, right, 20e-12);
    CHECK(closing.cycles == 10);
    CHECK(closing.sign_errors == 0);
    CHECK_NEAR(closing.start_err, 45e-12, 1e-18);
    CHECK_NEAR(closing.end_err, -5e-12, 1e-18);
    CHECK_NEAR(closing.correction, 50e-12, 1e-18);

    // the mirror image, fb early
    std::vector<double> early;
    for (double error : late)
        early.push_back(-error);
    std::vector<int> flipped;
    for (int sign : right)
        flipped.push_back(-sign);
    const Tracking mirrored = tracking(early, flipped, 20e-12);
    CHECK(mirrored.sign_errors == 0);
    CHECK_NEAR(mirrored.start_err, -45e-12, 1e-18);
    CHECK_NEAR(mirrored.correction, 50e-12, 1e-18);

    // decisions against the error count only outside the margin
    CHECK(tracking(late, flipped, 20e-12).sign_errors == 3);
    CHECK(tracking(late, flipped, 0.0).sign_errors == 10);
    CHECK(tracking(early, right, 30e-12).sign_errors == 2);

    // a loop that runs away, in both directions
    const auto growing = picoseconds({30, 35, 40, 45, 50, 55, 60, 65, 70, 75});
    const Tracking away = tracking(growing, signs_from("----------"), 20e-12);
    CHECK(away.sign_errors == 10);
    CHECK_NEAR(away.correction, -45e-12, 1e-18);
    std::vector<double> falling;
    for (double error : growing)
        falling.push_back(-error);
    CHECK_NEAR(tracking(falling, signs_from("++++++++++"), 20e-12).correction, -45e-12, 1e-18);

    // mixed errors, with the larger disagreement first and then last
    const auto mixed = signs_from("++++++");
    CHECK(tracking(picoseconds({60, -50, 25, 10, -30, 45}), mixed, 20e-12).sign_errors == 2);
    CHECK(tracking(picoseconds({60, -50, 25, 10, -30, 45}), mixed, 40e-12).sign_errors == 1);
    CHECK(tracking(picoseconds({60, -30, 25, 10, -50, 45}), mixed, 40e-12).sign_errors == 1);

    // inputs that do not fit
    CHECK_THROWS(tracking(late, right, 45e-12));
    CHECK_THROWS(tracking(std::vector<double>(late.begin(), late.begin() + 4), signs_from("++++"), 20e-12));
    CHECK_THROWS(tracking(late, signs_from("+++++-+-+"), 20e-12));
}

DividerCount count_with(const std::vector<double>& fb_at, double win_from)
{
    // a clk edge every unit of time, fb 0.3 after its edge and high for 7, win high for 2
    std::vector<double> clk;
    for (int n = 0; n <= fb_at.back() + 10; ++n)
        clk.push_back(n);
    std::vector<double> fb_rises;
    std::vector<double> fb_falls;
    std::vector<double> win_rises;
    std::vector<double> win_falls;
    for (double at : fb_at) {
        fb_rises.push_back(at + 0.3);
        fb_falls.push_back(at + 7.3);
        win_rises.push_back(at + win_from + 0.3);
        win_falls.push_back(at + win_from + 2.3);
    }
    return divider_count(fb_rises, fb_falls, win_rises, win_falls, clk);
}

void test_divider()
{
    const DividerCount normal = count_with({0, 16, 32, 49, 65}, 4);
    CHECK(normal.count_min == 16);
    CHECK(normal.count_max == 17);
    CHECK(normal.periods == 4);
    CHECK_NEAR(normal.clk_period, 1.0, 1e-12);
    CHECK_NEAR(normal.fb_high, 7.0, 1e-12);
    CHECK_NEAR(normal.win_from, 4.0, 1e-12);
    CHECK_NEAR(normal.win_length, 2.0, 1e-12);
    CHECK_NEAR(count_with({0, 16, 32, 49, 65}, 5).win_from, 5.0, 1e-12);

    // a short and a long count in both orders
    for (const auto& fb_at : {std::vector<double>{0, 16, 31, 48}, std::vector<double>{0, 17, 32, 48}}) {
        const DividerCount mixed = count_with(fb_at, 4);
        CHECK(mixed.count_min == 15);
        CHECK(mixed.count_max == 17);
    }

    // a clk edge exactly on an fb edge belongs to the period that it starts
    std::vector<double> clk;
    for (int n = 0; n <= 40; ++n)
        clk.push_back(n);
    const DividerCount on_edge = divider_count({0, 16, 32}, {7, 23}, {4, 20}, {6, 22}, clk);
    CHECK(on_edge.count_min == 16 && on_edge.count_max == 16);
    CHECK_NEAR(on_edge.win_from, 4.0, 1e-12);

    // a period without win, one period only, a win that never ends, no clk
    CHECK_THROWS(divider_count({0, 16, 32}, {7, 23}, {4}, {6}, clk));
    CHECK_THROWS(divider_count({0, 16}, {7}, {4}, {6}, clk));
    CHECK_THROWS(divider_count({0, 16, 32}, {7, 23}, {4, 20}, {6}, clk));
    CHECK_THROWS(divider_count({0, 16, 32}, {7, 23}, {4, 20}, {6, 22}, {}));
}

// bang-bang loop at N = 16 started 100 ps early, one decision a ref cycle, no offset and no latency
Settling recurrence(double dtp_ppm, double ratio)
{
    const double step = 20e-9 * dtp_ppm * 1e-6;
    const auto ref = edges_every(20e-9, 400);
    std::vector<double> errors;
    std::vector<int> signs;
    double error = -100e-12;
    int balance = 0;
    for (std::size_t k = 0; k < ref.size(); ++k) {
        const int sign = error > 0.0 ? 1 : -1;
        errors.push_back(error);
        signs.push_back(sign);
        balance += sign;
        error -= step * (sign + ratio * balance);
    }
    return settling(ref, errors, signs);
}

double settle_error_pct(const Settling& model, const Settling& reference)
{
    return 100.0 * std::max(std::abs(model.t_cross - reference.t_cross) / reference.t_cross,
                            std::abs(model.t_rec - reference.t_rec) / reference.t_rec);
}

void test_sensitivity()
{
    // a factor of 2 in either loop constant of the tt loop moves the figure well past 20 %
    const Settling typical = recurrence(261.6, 0.0709);
    CHECK_NEAR(typical.t_cross, 257.46e-9, 0.01e-9);
    CHECK_NEAR(typical.t_rec, 600e-9, 1e-18);
    CHECK_NEAR(settle_error_pct(recurrence(523.2, 0.0709), typical), 43.4, 0.1);
    CHECK_NEAR(settle_error_pct(recurrence(130.8, 0.0709), typical), 66.1, 0.1);
    CHECK_NEAR(settle_error_pct(recurrence(261.6, 0.1418), typical), 36.7, 0.1);
    CHECK_NEAR(settle_error_pct(recurrence(261.6, 0.03545), typical), 73.3, 0.1);
}

// the same loop with a dn window of weight times an up window's charge, started 100 ps off on either side
double unequal_recovery(double start, double dtp_ppm, double ratio, double weight)
{
    const double step = 20e-9 * dtp_ppm * 1e-6;
    const auto ref = edges_every(20e-9, 400);
    std::vector<int> signs;
    double error = start;
    double integral = 0.0;
    for (std::size_t k = 0; k < ref.size(); ++k) {
        const int sign = error > 0.0 ? 1 : -1;
        signs.push_back(sign);
        integral += sign > 0 ? 1.0 : -weight;
        error -= step * (sign + ratio * integral);
    }
    return recovery_constant(ref, signs, weight);
}

void test_recovery()
{
    // unequal windows make the plain count drift in lock; weighted, both signs give one time constant
    const double early = unequal_recovery(-100e-12, 261.6, 0.0709, 0.9);
    const double late = unequal_recovery(100e-12, 261.6, 0.0709, 0.9);
    CHECK(std::abs(early / late - 1.0) < 0.05);

    // a factor of 2 in the proportional step alone (the ratio goes the other way) or in the integral step alone
    // moves it by more than a third
    for (const double factor : {2.0, 0.5}) {
        CHECK(std::abs(unequal_recovery(-100e-12, 261.6 * factor, 0.0709 / factor, 0.9) / early - 1.0) > 1.0 / 3.0);
        CHECK(std::abs(unequal_recovery(-100e-12, 261.6, 0.0709 * factor, 0.9) / early - 1.0) > 1.0 / 3.0);
    }

    // too short, a weight of zero, and a balance that never leaves its end value
    CHECK_THROWS(recovery_constant(edges_every(20e-9, 19), std::vector<int>(19, 1), 1.0));
    CHECK_THROWS(unequal_recovery(-100e-12, 261.6, 0.0709, 0.0));
    std::vector<int> dither;
    for (int k = 0; k < 40; ++k)
        dither.push_back(k % 2 ? 1 : -1);
    CHECK_THROWS(recovery_constant(edges_every(20e-9, 40), dither, 1.0));
}

void test_fit()
{
    // exact data
    const double t0 = 2.5e-9;
    std::vector<StepCycle> cycles;
    int integral = 0;
    for (std::size_t k = 0; k < pattern.size(); ++k) {
        const int sign = pattern[k] == '+' ? 1 : -1;
        integral += sign;
        cycles.push_back({t0 + 1e-15 * k - 0.75e-12 * sign - 0.05e-12 * integral, sign});
    }
    const StepFit fit = fit_step(cycles);
    CHECK_NEAR(fit.t0, t0, 1e-21);
    CHECK_NEAR(fit.drift, 1e-15, 1e-21);
    CHECK_NEAR(fit.dtp, 0.75e-12, 1e-21);
    CHECK_NEAR(fit.dti, 0.05e-12, 1e-21);
    CHECK_NEAR(fit.rms, 0.0, 1e-21);
    CHECK_NEAR(fit.dti_sigma, 0.0, 1e-21);
    CHECK(fit.cycles == static_cast<int>(pattern.size()));

    // patterns that cannot be fitted
    auto cycles_of = [&](const std::string& signs) {
        std::vector<StepCycle> list;
        for (char c : signs)
            list.push_back({t0, c == '+' ? 1 : -1});
        return list;
    };
    CHECK_THROWS(fit_step(cycles_of("+-+-+-+-+-+-+-+-")));
    CHECK_THROWS(fit_step(cycles_of("-+-+-+-+-+-+-+-+-")));
    CHECK_THROWS(fit_step(cycles_of("++++++++++++")));
    CHECK_THROWS(fit_step(cycles_of("------------")));
    CHECK_THROWS(fit_step(cycles_of("+-++--+")));
    CHECK_THROWS(fit_step({}));
}

void test_step()
{
    // 800 MHz ring with trapezoid edges
    const Waveform wave = ring_case(nominal_ring(pattern), false);
    const StepResult up = measure_step(wave, "up");
    CHECK_NEAR(up.dtp_ppm, 300.0, 3.0);
    CHECK_NEAR(up.ratio_pct, 6.25, 0.1);
    CHECK_NEAR(up.dti_ppm, 18.75, 0.3);
    CHECK_NEAR(up.rms_ppm, 0.0, 0.01);

    // inverted sign column
    const StepResult down = measure_step(wave, "upb");
    CHECK_NEAR(down.dtp_ppm, -300.0, 3.0);
    CHECK_NEAR(down.ratio_pct, 6.25, 0.1);

    // a ring whose integral step has the wrong sign
    Ring wrong = nominal_ring(pattern);
    wrong.ki = -wrong.ki;
    const StepResult opposite = measure_step(ring_case(wrong, false), "up");
    CHECK_NEAR(opposite.dtp_ppm, 300.0, 3.0);
    CHECK_NEAR(opposite.ratio_pct, -6.25, 0.1);

    // slow drift of the free-running period
    Ring drifting = nominal_ring(pattern);
    drifting.drift = 4e-6;
    const StepResult drifted = measure_step(ring_case(drifting, false), "up");
    CHECK_NEAR(drifted.dtp_ppm, 300.0, 3.0);
    CHECK_NEAR(drifted.ratio_pct, 6.25, 0.1);
    CHECK_NEAR(drifted.drift_ppm, 4.0, 0.1);

    // seeded edge jitter of 0.1 ps rms, where the fit's own standard errors must cover the scatter
    Ring noisy = nominal_ring(pattern + pattern);
    noisy.jitter = 0.1e-12;
    noisy.seed = 7;
    const Waveform noisy_wave = ring_case(noisy, false);
    const Window all;
    const auto clk = crossings(noisy_wave.time(), noisy_wave.column("clk"), 0.9, Edge::rising, all);
    const auto ref = crossings(noisy_wave.time(), noisy_wave.column("ref"), 0.9, Edge::rising, all);
    const StepFit fit = fit_step(step_cycles(ref, clk, noisy_wave.time(), noisy_wave.column("up"), 0.9));
    CHECK_NEAR(1e6 * fit.dtp_sigma / fit.t0, 1.9, 0.6);
    CHECK_NEAR(1e6 * fit.dti_sigma / fit.t0, 1.0, 0.3);
    CHECK_NEAR(fit.dtp, 300e-6 * fit.t0, 3 * fit.dtp_sigma);
    CHECK_NEAR(fit.dti, 18.75e-6 * fit.t0, 3 * fit.dti_sigma);
    CHECK(1e6 * fit.rms / fit.t0 > 10.0 && 1e6 * fit.rms / fit.t0 < 100.0);

    // written at ngspice's precision and read back
    write(wave, "gen_step_wrdata.txt", 8, 8);
    const StepResult reread = measure_step(Waveform::load("gen_step_wrdata.txt"), "up");
    CHECK_NEAR(reread.dtp_ppm, 300.0, 3.0);
    CHECK_NEAR(reread.ratio_pct, 6.25, 0.1);
}

void test_second_half()
{
    // the first half of every cycle is warped, so only the second halves carry the steps
    Ring ring = nominal_ring(pattern);
    const auto ref = ref_edges(ring);
    const auto model = ring_edges(ring, 0.7e-9, ref.back() + 2e-9);
    std::vector<double> clk;
    for (double edge : model) {
        const double phase = std::fmod(edge - ring.ref_start, ring.ref_period);
        const double half = 0.5 * ring.ref_period;
        clk.push_back(edge >= ring.ref_start && phase < half ? edge + 0.2 * phase * (half - phase) / half : edge);
    }
    std::vector<double> changes;
    for (std::size_t k = 0; k < ring.signs.size(); ++k)
        changes.push_back(ref[k] + 1e-9);
    Pwl up = sign_wave(changes, ring.signs, 100e-12, 0.0, 1.8);
    up.add(ref.back(), up.value.back());

    const StepFit fit = fit_step(step_cycles(ref, clk, up.time, up.value, 0.9));
    CHECK_NEAR(1e6 * fit.dtp / fit.t0, 300.0, 3.0);
    CHECK_NEAR(100 * fit.dti / fit.dtp, 6.25, 0.1);

    // a cycle with one clk edge in its second half
    std::vector<double> sparse = clk;
    sparse.erase(std::remove_if(sparse.begin(), sparse.end(),
                                [&](double t) { return t > ref[3] + 10.5e-9 && t < ref[4]; }),
                 sparse.end());
    CHECK_THROWS(step_cycles(ref, sparse, up.time, up.value, 0.9));
}

}

int main()
{
    check::run("crossings", test_crossings);
    check::run("samples", test_samples);
    check::run("lock", test_lock);
    check::run("slope", test_slope);
    check::run("settling", test_settling);
    check::run("recovery", test_recovery);
    check::run("tracking", test_tracking);
    check::run("divider", test_divider);
    check::run("sensitivity", test_sensitivity);
    check::run("fit", test_fit);
    check::run("step", test_step);
    check::run("second half", test_second_half);
    return check::summary();
}
