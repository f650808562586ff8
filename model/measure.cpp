#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>
#include <string>

namespace {

std::string nanoseconds(double time)
{
    std::ostringstream text;
    text.precision(9);
    text << time * 1e9 << " ns";
    return text.str();
}

double interpolate(double t0, double v0, double t1, double v1, double at)
{
    if (t1 == t0)
        return v1;
    return v0 + (v1 - v0) * (at - t0) / (t1 - t0);
}

}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    if (time.empty() || at < time.front() || at > time.back())
        throw std::runtime_error("no sample around " + nanoseconds(at));
    const auto upper = std::upper_bound(time.begin(), time.end(), at);
    if (upper == time.end())
        return value.back();
    const auto i = static_cast<std::size_t>(upper - time.begin());
    return interpolate(time[i - 1], value[i - 1], time[i], value[i], at);
}

Range value_range(const std::vector<double>& time, const std::vector<double>& value, const Window& window)
{
    double low = std::numeric_limits<double>::infinity();
    double high = -low;
    auto take = [&](double v) {
        low = std::min(low, v);
        high = std::max(high, v);
    };

    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] >= window.from && time[i] <= window.to)
            take(value[i]);

    // values at the window's ends, which may fall between samples
    if (window.from >= time.front() && window.from <= time.back())
        take(value_at(time, value, window.from));
    if (window.to >= time.front() && window.to <= time.back())
        take(value_at(time, value, window.to));

    if (low > high)
        throw std::runtime_error("window holds no samples");
    return {low, high};
}

double time_mean(const std::vector<double>& time, const std::vector<double>& value, const Window& window)
{
    const double from = std::max(window.from, time.front());
    const double to = std::min(window.to, time.back());
    if (!(to > from))
        throw std::runtime_error("window spans no time");

    double area = 0.0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double a = std::max(time[i - 1], from);
        const double b = std::min(time[i], to);
        if (!(b > a))
            continue;
        const double va = interpolate(time[i - 1], value[i - 1], time[i], value[i], a);
        const double vb = interpolate(time[i - 1], value[i - 1], time[i], value[i], b);
        area += 0.5 * (va + vb) * (b - a);
    }
    return area / (to - from);
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                              Edge edge, const Window& window)
{
    // a sample equal to the level counts as above it, so a touch gives one rising and one falling crossing
    std::vector<double> edges;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double v0 = value[i - 1];
        const double v1 = value[i];
        const bool hit = edge == Edge::rising ? (v0 < level && v1 >= level) : (v0 >= level && v1 < level);
        if (!hit)
            continue;
        const double at = time[i - 1] + (time[i] - time[i - 1]) * (level - v0) / (v1 - v0);
        if (at >= window.from && at <= window.to)
            edges.push_back(at);
    }
    return edges;
}

double mean_period(const std::vector<double>& edges)
{
    if (edges.size() < 2)
        throw std::runtime_error("a period needs two edges, found " + std::to_string(edges.size()));
    return (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
}

std::vector<double> phase_errors(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges)
{
    const double period = mean_period(ref_edges);
    std::vector<double> errors;
    for (double ref : ref_edges) {
        const auto upper = std::lower_bound(fb_edges.begin(), fb_edges.end(), ref);
        double nearest = std::numeric_limits<double>::infinity();
        if (upper != fb_edges.end())
            nearest = *upper - ref;
        if (upper != fb_edges.begin() && std::abs(*(upper - 1) - ref) < std::abs(nearest))
            nearest = *(upper - 1) - ref;
        if (!(std::abs(nearest) <= 0.5 * period))
            throw std::runtime_error("no fb edge within half a ref period of the ref edge at " + nanoseconds(ref));
        errors.push_back(nearest);
    }
    return errors;
}

double least_squares_slope(const std::vector<double>& values)
{
    const std::size_t n = values.size();
    if (n < 2)
        throw std::runtime_error("a slope needs two values, found " + std::to_string(n));

    const double middle = 0.5 * static_cast<double>(n - 1);
    double mean = 0.0;
    for (double value : values)
        mean += value / static_cast<double>(n);

    double product = 0.0;
    double squares = 0.0;
    for (std::size_t k = 0; k < n; ++k) {
        const double offset = static_cast<double>(k) - middle;
        product += offset * (values[k] - mean);
        squares += offset * offset;
    }
    return product / squares;
}

LockError lock_error(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges, int cycles)
{
    if (cycles < 2)
        throw std::runtime_error("lock needs at least 2 cycles");
    if (ref_edges.size() < static_cast<std::size_t>(cycles))
        throw std::runtime_error("lock needs " + std::to_string(cycles) + " ref edges, found "
                                 + std::to_string(ref_edges.size()));

    const std::vector<double> last(ref_edges.end() - cycles, ref_edges.end());
    const auto errors = phase_errors(last, fb_edges);

    LockError result{0.0, 0.0, least_squares_slope(errors), cycles};
    for (double error : errors) {
        result.max_abs = std::max(result.max_abs, std::abs(error));
        result.mean += error / cycles;
    }
    return result;
}

std::vector<int> signs_at(const std::vector<double>& time, const std::vector<double>& sign,
                          const std::vector<double>& at, double level)
{
    std::vector<int> signs;
    for (double t : at)
        signs.push_back(value_at(time, sign, t) > level ? 1 : -1);
    return signs;
}

double recovery_constant(const std::vector<double>& ref_edges, const std::vector<int>& signs, double dn_weight)
{
    const std::size_t n = signs.size();
    if (ref_edges.size() != n || n < 20)
        throw std::runtime_error("the recovery fit needs one sign for each ref edge and 20 cycles");
    if (!(dn_weight > 0.0))
        throw std::runtime_error("the dn weight must be positive");

    // The plain count of decisions drifts in lock when up and dn windows carry unequal charge, and a threshold
    // on it falls where it moves a count in several cycles. The charge-weighted balance holds still in lock, and
    // its return from the peak is fitted as one exponential towards its mean over the last ten cycles.
    std::vector<double> balance(n);
    double sum = 0.0;
    std::size_t peak = 0;
    double end = 0.0;
    for (std::size_t i = 0; i < n; ++i) {
        balance[i] = sum += signs[i] > 0 ? 1.0 : -dn_weight;
        if (std::abs(balance[i]) > std::abs(balance[peak]))
            peak = i;
        if (i + 10 >= n)
            end += balance[i] / 10.0;
    }
    if (peak + 10 >= n)
        throw std::runtime_error("the weighted balance peaks within the last ten cycles");
    const double excursion = balance[peak] - end;
    if (std::abs(excursion) < 1.0)
        throw std::runtime_error("the weighted balance moves less than one decision from its end value");

    auto misfit = [&](double tau) {
        double total = 0.0;
        for (std::size_t i = peak; i < n; ++i) {
            const double miss = (balance[i] - end) / excursion - std::exp(-(ref_edges[i] - ref_edges[peak]) / tau);
            total += miss * miss;
        }
        return total;
    };

    // a grid of 50 points a decade from a tenth of a cycle to ten times the run, then golden sections
    const double period = (ref_edges.back() - ref_edges.front()) / static_cast<double>(n - 1);
    const double low = 0.1 * period;
    const double high = 10.0 * (ref_edges.back() - ref_edges.front());
    const int points = static_cast<int>(std::ceil(50.0 * std::log10(high / low)));
    int best = 0;
    double best_misfit = misfit(low);
    for (int k = 1; k <= points; ++k) {
        const double value = misfit(low * std::pow(high / low, static_cast<double>(k) / points));
        if (value < best_misfit) {
            best_misfit = value;
            best = k;
        }
    }
    if (best == 0 || best == points)
        throw std::runtime_error("the recovery fit ends at the edge of its span of time constants");
    double a = std::log(low) + (best - 1) * std::log(high / low) / points;
    double b = std::log(low) + (best + 1) * std::log(high / low) / points;
    const double golden = 0.5 * (std::sqrt(5.0) - 1.0);
    for (int step = 0; step < 60; ++step) {
        const double c = b - golden * (b - a);
        const double d = a + golden * (b - a);
        if (misfit(std::exp(c)) < misfit(std::exp(d)))
            b = d;
        else
            a = c;
    }
    return std::exp(0.5 * (a + b));
}

Settling settling(const std::vector<double>& ref_edges, const std::vector<double>& errors,
                  const std::vector<int>& signs)
{
    const std::size_t n = errors.size();
    if (ref_edges.size() != n || signs.size() != n)
        throw std::runtime_error("settling needs one phase error and one sign for each ref edge");
    if (n < 10)
        throw std::runtime_error("settling needs 10 ref cycles, found " + std::to_string(n));

    // The detector's offset moves the lock point away from zero, so the crossing is taken of the error from
    // its mean over the last ten cycles.
    double lock_point = 0.0;
    for (std::size_t i = n - 10; i < n; ++i)
        lock_point += errors[i] / 10.0;
    std::vector<double> offsets;
    for (double error : errors)
        offsets.push_back(error - lock_point);

    // first sign change, between the two edges around it, which the last ten cycles always hold
    std::size_t k = 1;
    while (offsets[0] != 0.0 && offsets[k] * offsets[0] > 0.0)
        ++k;
    double t_cross = 0.0;
    if (offsets[0] != 0.0) {
        const double fraction = offsets[k - 1] / (offsets[k - 1] - offsets[k]);
        t_cross = ref_edges[k - 1] + fraction * (ref_edges[k] - ref_edges[k - 1]) - ref_edges[0];
    }

    // running balance of the decisions, its first largest magnitude and its value at the end
    std::vector<int> balance(n);
    int sum = 0;
    std::size_t peak = 0;
    double balance_end = 0.0;
    for (std::size_t i = 0; i < n; ++i) {
        balance[i] = sum += signs[i];
        if (std::abs(balance[i]) > std::abs(balance[peak]))
            peak = i;
        if (i + 10 >= n)
            balance_end += balance[i] / 10.0;
    }

    // Recovery is counted towards the end value, which unequal up and dn steps hold away from zero.
    const double excursion = std::abs(balance[peak] - balance_end);
    std::size_t recovered = peak + 1;
    while (recovered < n && 4.0 * std::abs(balance[recovered] - balance_end) > excursion)
        ++recovered;
    if (recovered == n) {
        char text[160];
        std::snprintf(text, sizeof text, "the balance never returns from its peak of %d towards its end value of %g",
                      balance[peak], balance_end);
        throw std::runtime_error(text);
    }

    int last10 = 0;
    for (std::size_t i = n - 10; i < n; ++i)
        last10 += signs[i];

    return {t_cross, ref_edges[recovered] - ref_edges[0], balance[peak], last10, balance_end, lock_point,
            static_cast<int>(n)};
}

Tracking tracking(const std::vector<double>& errors, const std::vector<int>& signs, double margin)
{
    const std::size_t n = errors.size();
    if (signs.size() != n)
        throw std::runtime_error("tracking needs one sign for each phase error");
    if (n < 5)
        throw std::runtime_error("tracking needs 5 ref cycles, found " + std::to_string(n));
    if (!(std::abs(errors.front()) > margin)) {
        char text[160];
        std::snprintf(text, sizeof text, "the first phase error of %g ps lies within the margin of %g ps",
                      1e12 * errors.front(), 1e12 * margin);
        throw std::runtime_error(text);
    }

    // a late fb (positive error) must be answered by up
    int sign_errors = 0;
    for (std::size_t k = 0; k < n; ++k)
        if (std::abs(errors[k]) > margin && signs[k] != (errors[k] > 0.0 ? 1 : -1))
            ++sign_errors;

    const double direction = errors.front() > 0.0 ? 1.0 : -1.0;
    return {static_cast<int>(n), sign_errors, errors.front(), errors.back(),
            direction * (errors.front() - errors.back())};
}

DividerCount divider_count(const std::vector<double>& fb_rises, const std::vector<double>& fb_falls,
                           const std::vector<double>& win_rises, const std::vector<double>& win_falls,
                           const std::vector<double>& clk_edges)
{
    const std::size_t n = fb_rises.size();
    if (n < 3)
        throw std::runtime_error("the divider count needs 3 rising fb edges, found " + std::to_string(n));
    const double clk_period = mean_period(clk_edges);

    // first edge at or after from, and before to
    auto first = [](const std::vector<double>& edges, double from, double to) {
        const auto found = std::lower_bound(edges.begin(), edges.end(), from);
        return found != edges.end() && *found < to ? *found : std::nan("");
    };

    DividerCount result{std::numeric_limits<int>::max(), 0, static_cast<int>(n - 1), clk_period, 0.0, 0.0, 0.0};
    for (std::size_t k = 0; k + 1 < n; ++k) {
        const double start = fb_rises[k];
        const double end = fb_rises[k + 1];
        const auto count = static_cast<int>(std::lower_bound(clk_edges.begin(), clk_edges.end(), end)
                                            - std::lower_bound(clk_edges.begin(), clk_edges.end(), start));
        result.count_min = std::min(result.count_min, count);
        result.count_max = std::max(result.count_max, count);

        const double fall = first(fb_falls, start, end);
        const double win = first(win_rises, start, end);
        if (std::isnan(fall) || std::isnan(win))
            throw std::runtime_error("the fb period from " + nanoseconds(start) + " holds no "
                                     + (std::isnan(fall) ? "fb fall" : "win rise"));
        const double win_end = first(win_falls, win, std::numeric_limits<double>::infinity());
        if (std::isnan(win_end))
            throw std::runtime_error("win never falls after its rise at " + nanoseconds(win));

        result.fb_high += fall - start;
        result.win_from += win - start;
        result.win_length += win_end - win;
    }

    const double scale = 1.0 / (static_cast<double>(n - 1) * clk_period);
    result.fb_high *= scale;
    result.win_from *= scale;
    result.win_length *= scale;
    return result;
}

std::vector<StepCycle> step_cycles(const std::vector<double>& ref_edges, const std::vector<double>& clk_edges,
                                   const std::vector<double>& time, const std::vector<double>& sign,
                                   double sign_level)
{
    std::vector<StepCycle> cycles;
    for (std::size_t k = 0; k + 1 < ref_edges.size(); ++k) {
        const double middle = 0.5 * (ref_edges[k] + ref_edges[k + 1]);
        const double end = ref_edges[k + 1];

        // clk edges of the second half
        const auto first = std::lower_bound(clk_edges.begin(), clk_edges.end(), middle);
        const auto last = std::upper_bound(first, clk_edges.end(), end);
        if (last - first < 2)
            throw std::runtime_error("the ref cycle at " + nanoseconds(ref_edges[k])
                                     + " holds fewer than two clk edges in its second half");
        const double period = (*(last - 1) - *first) / static_cast<double>(last - first - 1);

        const int s = value_at(time, sign, middle) > sign_level ? 1 : -1;
        cycles.push_back({period, s});
    }
    return cycles;
}

StepFit fit_step(const std::vector<StepCycle>& cycles)
{
    const std::size_t n = cycles.size();
    if (n < 8)
        throw std::runtime_error("the step fit needs 8 ref cycles, found " + std::to_string(n));

    // regressors of T_k = T0 + a*k - dTp*s_k - dTi*C_k
    std::vector<std::vector<double>> columns(4, std::vector<double>(n));
    std::vector<double> periods(n);
    int count_up = 0;
    double integral = 0.0;
    for (std::size_t k = 0; k < n; ++k) {
        integral += cycles[k].sign;
        count_up += cycles[k].sign > 0;
        columns[0][k] = 1.0;
        columns[1][k] = static_cast<double>(k);
        columns[2][k] = -cycles[k].sign;
        columns[3][k] = -integral;
        periods[k] = cycles[k].period;
    }
    if (count_up == 0 || count_up == static_cast<int>(n))
        throw std::runtime_error("the sign never changes over the " + std::to_string(n) + " ref cycles");

    auto dot = [n](const std::vector<double>& x, const std::vector<double>& y) {
        double sum = 0.0;
        for (std::size_t k = 0; k < n; ++k)
            sum += x[k] * y[k];
        return sum;
    };

    // least squares by modified Gram-Schmidt, run twice on each column to keep Q orthogonal
    std::vector<std::vector<double>> q;
    double r[4][4] = {};
    for (std::size_t j = 0; j < 4; ++j) {
        std::vector<double> v = columns[j];
        for (int pass = 0; pass < 2; ++pass)
            for (std::size_t i = 0; i < j; ++i) {
                const double projection = dot(q[i], v);
                r[i][j] += projection;
                for (std::size_t k = 0; k < n; ++k)
                    v[k] -= projection * q[i][k];
            }
        const double norm = std::sqrt(dot(v, v));
        if (norm <= 1e-9 * std::sqrt(dot(columns[j], columns[j])))
            throw std::runtime_error("the sign pattern cannot separate the proportional and integral steps"
                                     " (it needs both alternating and constant stretches)");
        r[j][j] = norm;
        for (double& x : v)
            x /= norm;
        q.push_back(v);
    }

    double c[4];
    for (int j = 3; j >= 0; --j) {
        double sum = dot(q[j], periods);
        for (int i = j + 1; i < 4; ++i)
            sum -= r[j][i] * c[i];
        c[j] = sum / r[j][j];
    }

    double squares = 0.0;
    for (std::size_t k = 0; k < n; ++k) {
        double model = 0.0;
        for (int j = 0; j < 4; ++j)
            model += c[j] * columns[j][k];
        squares += (periods[k] - model) * (periods[k] - model);
    }

    // standard errors from the diagonal of inv(R) * inv(R)^T
    double inverse[4][4] = {};
    for (int j = 0; j < 4; ++j) {
        inverse[j][j] = 1.0 / r[j][j];
        for (int i = j - 1; i >= 0; --i) {
            double sum = 0.0;
            for (int k = i + 1; k <= j; ++k)
                sum += r[i][k] * inverse[k][j];
            inverse[i][j] = -sum / r[i][i];
        }
    }
    auto sigma = [&](int j) {
        double sum = 0.0;
        for (int k = j; k < 4; ++k)
            sum += inverse[j][k] * inverse[j][k];
        return std::sqrt(squares / static_cast<double>(n - 4) * sum);
    };

    return {c[0], c[1], c[2], c[3], std::sqrt(squares / n), sigma(2), sigma(3), static_cast<int>(n)};
}
