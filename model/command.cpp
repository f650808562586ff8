#include "command.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <stdexcept>

#include "measure.hpp"
#include "waveform.hpp"

namespace {

const char* usage =
    "usage: txmeas freq FILE COL [--level V] [--from T] [--to T] [--falling]\n"
    "       txmeas lock FILE REF FB [--level V] [--from T] [--to T] [--cycles N]\n"
    "       txmeas step FILE CLK REF SIGN [--level V] [--from T] [--to T]\n"
    "       txmeas settle FILE REF FB SIGN [--level V] [--from T] [--to T] [--dn-weight W]\n"
    "       txmeas track FILE REF FB SIGN [--level V] [--from T] [--to T] [--margin PS]\n"
    "       txmeas divider FILE FB WIN CLK [--level V] [--clk-level V] [--from T] [--to T]\n"
    "       txmeas mean FILE COL [--from T] [--to T]\n"
    "       txmeas edges FILE COL [--level V] [--from T] [--to T] [--falling]\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Command {
    std::string name;
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
    bool falling = false;
};

struct Spec {
    std::size_t positional;
    std::string form;
    std::set<std::string> options;
};

const std::map<std::string, Spec> specs = {
    {"freq", {2, "FILE COL", {"--level", "--from", "--to", "--falling"}}},
    {"lock", {3, "FILE REF FB", {"--level", "--from", "--to", "--cycles"}}},
    {"step", {4, "FILE CLK REF SIGN", {"--level", "--from", "--to"}}},
    {"settle", {4, "FILE REF FB SIGN", {"--level", "--from", "--to", "--dn-weight"}}},
    {"track", {4, "FILE REF FB SIGN", {"--level", "--from", "--to", "--margin"}}},
    {"divider", {4, "FILE FB WIN CLK", {"--level", "--clk-level", "--from", "--to"}}},
    {"mean", {2, "FILE COL", {"--from", "--to"}}},
    {"edges", {2, "FILE COL", {"--level", "--from", "--to", "--falling"}}},
};

Command parse_args(const std::vector<std::string>& args)
{
    if (args.empty())
        throw UsageError("no sub-command");

    Command command;
    command.name = args.front();
    const auto spec = specs.find(command.name);
    if (spec == specs.end())
        throw UsageError("unknown sub-command " + command.name);

    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (arg.rfind("--", 0) != 0) {
            command.positional.push_back(arg);
            continue;
        }
        if (!spec->second.options.count(arg))
            throw UsageError("option " + arg + " does not apply to " + command.name);
        if (arg == "--falling") {
            command.falling = true;
            continue;
        }
        if (i + 1 == args.size())
            throw UsageError("option " + arg + " needs a value");
        command.options[arg] = args[++i];
    }

    if (command.positional.size() != spec->second.positional)
        throw UsageError(command.name + " expects " + spec->second.form);
    return command;
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

double option_number(const Command& command, const std::string& name)
{
    const std::string& text = command.options.at(name);
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw UsageError("option " + name + " needs a number, not '" + text + "'");
    return value;
}

Window window_of(const Command& command, const Waveform& wave)
{
    Window window;
    const double first = wave.time().front();
    const double last = wave.time().back();
    for (const char* name : {"--from", "--to"}) {
        if (!command.options.count(name))
            continue;
        const double value = option_number(command, name);
        if (value < first || value > last)
            throw std::runtime_error(std::string(name) + " " + command.options.at(name)
                                     + " lies outside the data (" + number(first) + " to " + number(last) + ")");
        (std::string(name) == "--from" ? window.from : window.to) = value;
    }
    if (!(window.from < window.to))
        throw std::runtime_error("--from must lie before --to");
    return window;
}

Range swing_of(const Waveform& wave, const std::string& column, const Window& window)
{
    const Range range = value_range(wave.time(), wave.column(column), window);
    if (range.low == range.high)
        throw std::runtime_error("column " + column + " is flat in the window");
    return range;
}

double level_of(const Command& command, const Waveform& wave, const std::string& column, const Window& window,
                const std::string& option = "--level")
{
    if (command.options.count(option))
        return option_number(command, option);
    const Range range = swing_of(wave, column, window);
    return 0.5 * (range.low + range.high);
}

std::vector<double> edges_of(const Command& command, const Waveform& wave, const std::string& column,
                             const Window& window, Edge edge = Edge::rising)
{
    const double level = level_of(command, wave, column, window);
    return crossings(wave.time(), wave.column(column), level, edge, window);
}

void print(std::ostream& out, const char* name, double value)
{
    out << name << " = " << number(value) << '\n';
}

void print(std::ostream& out, const char* name, int value)
{
    out << name << " = " << value << '\n';
}

void run_freq(const Command& command, const Waveform& wave, std::ostream& out)
{
    const std::string& column = command.positional[1];
    const Window window = window_of(command, wave);
    const auto edges = edges_of(command, wave, column, window, command.falling ? Edge::falling : Edge::rising);
    if (edges.size() < 2)
        throw std::runtime_error("column " + column + " has " + std::to_string(edges.size())
                                 + " crossings in the window, freq needs 2");

    const double period = mean_period(edges);
    print(out, "freq_mhz", 1e-6 / period);
    print(out, "period_ps", 1e12 * period);
    print(out, "edges", static_cast<int>(edges.size()));
}

void run_lock(const Command& command, const Waveform& wave, std::ostream& out)
{
    const std::string& ref = command.positional[1];
    const std::string& fb = command.positional[2];
    int cycles = 10;
    if (command.options.count("--cycles")) {
        const double value = option_number(command, "--cycles");
        if (value != std::floor(value) || value < 2 || value > 1e6)
            throw UsageError("--cycles needs a whole number of 2 or more");
        cycles = static_cast<int>(value);
    }

    const Window window = window_of(command, wave);
    const auto ref_edges = edges_of(command, wave, ref, window);
    const auto fb_edges = edges_of(command, wave, fb, Window{});
    if (ref_edges.size() < static_cast<std::size_t>(cycles))
        throw std::runtime_error("column " + ref + " has " + std::to_string(ref_edges.size())
                                 + " rising crossings in the window, lock needs " + std::to_string(cycles));

    const LockError error = lock_error(ref_edges, fb_edges, cycles);
    print(out, "lock_err_ps", 1e12 * error.max_abs);
    print(out, "lock_mean_ps", 1e12 * error.mean);
    print(out, "lock_slope_ps", 1e12 * error.slope);
    print(out, "cycles", error.cycles);
}

void run_step(const Command& command, const Waveform& wave, std::ostream& out)
{
    const std::string& clk = command.positional[1];
    const std::string& ref = command.positional[2];
    const std::string& sign = command.positional[3];

    const Window window = window_of(command, wave);
    const auto clk_edges = edges_of(command, wave, clk, window);
    const auto ref_edges = edges_of(command, wave, ref, window);
    const double sign_level = level_of(command, wave, sign, window);
    if (ref_edges.size() < 9)
        throw std::runtime_error("column " + ref + " has " + std::to_string(ref_edges.size())
                                 + " rising crossings in the window, step needs 9 (8 cycles)");

    const auto cycles = step_cycles(ref_edges, clk_edges, wave.time(), wave.column(sign), sign_level);
    const StepFit fit = fit_step(cycles);
    if (fit.dtp == 0.0)
        throw std::runtime_error("the fitted proportional step is zero");

    print(out, "dtp_ppm", 1e6 * fit.dtp / fit.t0);
    print(out, "ratio_pct", 100.0 * fit.dti / fit.dtp);
    print(out, "dti_ppm", 1e6 * fit.dti / fit.t0);
    print(out, "t0_ps", 1e12 * fit.t0);
    print(out, "cycles", fit.cycles);
    print(out, "dtp_sign_ok", fit.dtp > 0 ? 1 : 0);
    print(out, "dti_sign_ok", fit.dti > 0 ? 1 : 0);
    print(out, "fit_rms_ppm", 1e6 * fit.rms / fit.t0);
    print(out, "drift_ppm", 1e6 * fit.drift / fit.t0);
    print(out, "dtp_sigma_ppm", 1e6 * fit.dtp_sigma / fit.t0);
    print(out, "dti_sigma_ppm", 1e6 * fit.dti_sigma / fit.t0);
}

struct Decisions {
    std::vector<double> ref_edges;
    std::vector<double> errors;
    std::vector<int> signs;
};

Decisions decisions_of(const Command& command, const Waveform& wave, std::size_t needed)
{
    const std::string& ref = command.positional[1];
    const std::string& fb = command.positional[2];
    const std::string& sign = command.positional[3];
    const std::string need = command.name + " needs " + std::to_string(needed);

    const Window window = window_of(command, wave);
    const auto ref_all = edges_of(command, wave, ref, window);
    const auto fb_edges = edges_of(command, wave, fb, Window{});
    const double sign_level = level_of(command, wave, sign, window);
    if (ref_all.size() < 2)
        throw std::runtime_error("column " + ref + " has " + std::to_string(ref_all.size())
                                 + " rising crossings in the window, " + need + " cycles");

    // each decision is read half a ref period after its edge, inside the window
    const double half = 0.5 * mean_period(ref_all);
    const double end = std::min(window.to, wave.time().back());
    Decisions decisions;
    std::vector<double> samples;
    for (double edge : ref_all)
        if (edge + half <= end) {
            decisions.ref_edges.push_back(edge);
            samples.push_back(edge + half);
        }
    if (decisions.ref_edges.size() < needed)
        throw std::runtime_error("column " + ref + " has " + std::to_string(decisions.ref_edges.size())
                                 + " ref cycles in the window, " + need);

    decisions.errors = phase_errors(decisions.ref_edges, fb_edges);
    decisions.signs = signs_at(wave.time(), wave.column(sign), samples, sign_level);
    return decisions;
}

void run_settle(const Command& command, const Waveform& wave, std::ostream& out)
{
    double weight = 1.0;
    if (command.options.count("--dn-weight")) {
        weight = option_number(command, "--dn-weight");
        if (!(weight > 0.0))
            throw UsageError("--dn-weight needs a positive ratio of dn to up charge");
    }
    const Decisions decisions = decisions_of(command, wave, 10);
    const Settling result = settling(decisions.ref_edges, decisions.errors, decisions.signs);
    const double tau_rec = recovery_constant(decisions.ref_edges, decisions.signs, weight);

    print(out, "t_cross_ns", 1e9 * result.t_cross);
    print(out, "t_rec_ns", 1e9 * result.t_rec);
    print(out, "balance_peak", result.balance_peak);
    print(out, "balance_last10", result.balance_last10);
    print(out, "balance_end", result.balance_end);
    print(out, "start_err_ps", 1e12 * decisions.errors.front());
    print(out, "lock_point_ps", 1e12 * result.lock_point);
    print(out, "cycles", result.cycles);
    print(out, "tau_rec_ns", 1e9 * tau_rec);
}

void run_track(const Command& command, const Waveform& wave, std::ostream& out)
{
    double margin = 20.0;
    if (command.options.count("--margin")) {
        margin = option_number(command, "--margin");
        if (margin < 0.0)
            throw UsageError("--margin needs a number of picoseconds, 0 or more");
    }

    const Decisions decisions = decisions_of(command, wave, 5);
    const Tracking result = tracking(decisions.errors, decisions.signs, 1e-12 * margin);

    print(out, "cycles", result.cycles);
    print(out, "sign_errors", result.sign_errors);
    print(out, "start_err_ps", 1e12 * result.start_err);
    print(out, "end_err_ps", 1e12 * result.end_err);
    print(out, "correction_ps", 1e12 * result.correction);
}

void run_divider(const Command& command, const Waveform& wave, std::ostream& out)
{
    const std::string& fb = command.positional[1];
    const std::string& win = command.positional[2];
    const std::string& clk = command.positional[3];

    const Window window = window_of(command, wave);
    for (const std::string& column : {fb, win, clk})
        swing_of(wave, column, window);

    const double fb_level = level_of(command, wave, fb, window);
    const double win_level = level_of(command, wave, win, window);
    const double clk_level = level_of(command, wave, clk, window, "--clk-level");
    auto edges = [&](const std::string& column, double level, Edge edge, const Window& span) {
        return crossings(wave.time(), wave.column(column), level, edge, span);
    };
    const auto fb_rises = edges(fb, fb_level, Edge::rising, window);
    const auto clk_edges = edges(clk, clk_level, Edge::rising, window);
    if (fb_rises.size() < 3)
        throw std::runtime_error("column " + fb + " has " + std::to_string(fb_rises.size())
                                 + " rising crossings in the window, divider needs 3 (two fb periods)");
    if (clk_edges.size() < 2)
        throw std::runtime_error("column " + clk + " has " + std::to_string(clk_edges.size())
                                 + " rising crossings in the window, divider needs 2");

    // falls and win edges are taken from the whole run, since the last win may end after the window
    const DividerCount result = divider_count(fb_rises, edges(fb, fb_level, Edge::falling, Window{}),
                                              edges(win, win_level, Edge::rising, Window{}),
                                              edges(win, win_level, Edge::falling, Window{}), clk_edges);

    print(out, "count_min", result.count_min);
    print(out, "count_max", result.count_max);
    print(out, "fb_periods", result.periods);
    print(out, "clk_period_ps", 1e12 * result.clk_period);
    print(out, "fb_high_cycles", result.fb_high);
    print(out, "win_from_cycles", result.win_from);
    print(out, "win_len_cycles", result.win_length);
}

void run_edges(const Command& command, const Waveform& wave, std::ostream& out)
{
    const std::string& column = command.positional[1];
    const Window window = window_of(command, wave);
    const auto edges = edges_of(command, wave, column, window, command.falling ? Edge::falling : Edge::rising);
    if (edges.empty())
        throw std::runtime_error("column " + column + " has no crossing in the window");

    print(out, "first_s", edges.front());
    print(out, "last_s", edges.back());
    print(out, "edges", static_cast<int>(edges.size()));
}

void run_mean(const Command& command, const Waveform& wave, std::ostream& out)
{
    const std::string& column = command.positional[1];
    const Window window = window_of(command, wave);
    print(out, "mean", time_mean(wave.time(), wave.column(column), window));
}

}

int run_txmeas(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.size() == 1 && (args[0] == "--help" || args[0] == "-h")) {
        out << usage;
        return 0;
    }

    try {
        const Command command = parse_args(args);
        const Waveform wave = Waveform::load(command.positional[0]);
        if (command.name == "freq")
            run_freq(command, wave, out);
        else if (command.name == "lock")
            run_lock(command, wave, out);
        else if (command.name == "step")
            run_step(command, wave, out);
        else if (command.name == "settle")
            run_settle(command, wave, out);
        else if (command.name == "track")
            run_track(command, wave, out);
        else if (command.name == "divider")
            run_divider(command, wave, out);
        else if (command.name == "edges")
            run_edges(command, wave, out);
        else
            run_mean(command, wave, out);
    } catch (const UsageError& error) {
        err << "txmeas: " << error.what() << '\n' << usage;
        return 2;
    } catch (const std::exception& error) {
        err << "txmeas: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
