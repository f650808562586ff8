#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "runs.hpp"

namespace {

const char* usage =
    "usage: txloop lock --tables DIR --seed S\n"
    "       txloop step --tables DIR --wave FILE [--cycles K] [--held | --relock]\n"
    "       txloop jitter --tables DIR --freq MHZ --seed S [--cycles K]\n"
    "       txloop check --tables DIR\n"
    "       txloop nominal --out DIR\n";

struct Options {
    std::string command;
    std::map<std::string, std::string> values;
    bool held = false;
    bool relock = false;

    const std::string& get(const std::string& name) const
    {
        const auto found = values.find(name);
        if (found == values.end())
            throw std::invalid_argument(command + " needs " + name);
        return found->second;
    }

    long number(const std::string& name, long fallback = -1) const
    {
        if (!values.count(name) && fallback >= 0)
            return fallback;
        char* end = nullptr;
        const std::string& text = get(name);
        const long value = std::strtol(text.c_str(), &end, 10);
        if (text.empty() || *end != '\0' || value < 0)
            throw std::invalid_argument(name + " takes a whole number, not '" + text + "'");
        return value;
    }
};

Options parse(int argc, char** argv)
{
    static const std::map<std::string, std::vector<std::string>> allowed = {
        {"lock", {"--tables", "--seed"}},
        {"step", {"--tables", "--wave", "--cycles", "--held", "--relock"}},
        {"jitter", {"--tables", "--freq", "--seed", "--cycles"}},
        {"check", {"--tables"}},
        {"nominal", {"--out"}},
    };
    if (argc < 2 || !allowed.count(argv[1]))
        throw std::invalid_argument(argc < 2 ? "no command" : std::string("unknown command ") + argv[1]);

    Options options;
    options.command = argv[1];
    const auto& names = allowed.at(options.command);
    for (int i = 2; i < argc; ++i) {
        const std::string name = argv[i];
        if (std::find(names.begin(), names.end(), name) == names.end())
            throw std::invalid_argument(name + " does not apply to " + options.command);
        if (name == "--held" || name == "--relock") {
            (name == "--held" ? options.held : options.relock) = true;
            if (options.held && options.relock)
                throw std::invalid_argument("--held and --relock exclude each other");
            continue;
        }
        if (i + 1 >= argc)
            throw std::invalid_argument(name + " needs a value");
        options.values[name] = argv[++i];
    }
    return options;
}

void print(const std::string& name, double value, int digits = 6)
{
    std::printf("%s = %.*g\n", name.c_str(), digits, value);
}

int lock(const Options& options)
{
    // a case that never locks is a measured failure, printed as such; only a run that stopped ends in an error
    const Tables tables = Tables::load(options.get("--tables"));
    const auto seed = static_cast<std::uint64_t>(options.number("--seed"));
    std::vector<std::vector<LockCase>> sets;
    for (int set = 0; set < lock_sets; ++set)
        sets.push_back(lock_cases(tables, seed + static_cast<std::uint64_t>(set)));

    std::vector<std::string> unlocked, broken;
    for (int n = 8; n <= 16; ++n) {
        std::vector<LockCase> mine;
        for (int set = 0; set < lock_sets; ++set)
            for (const auto& item : sets[static_cast<std::size_t>(set)])
                if (item.n == n) {
                    mine.push_back(item);
                    const std::string name = "n" + std::to_string(n) + "_s" + std::to_string(seed + set) + "_p" +
                                             std::to_string(item.phase);
                    if (item.locked) {
                        print("lock_case_us_" + name, 1e6 * item.time);
                        continue;
                    }
                    std::printf("lock_case_us_%s = failed\n", name.c_str());
                    (item.broken ? broken : unlocked).push_back("lock case " + name + ": " + item.failure);
                }
        const Worst result = worst(mine);
        if (result.failed)
            std::printf("lock_us = failed\n");
        else
            print("lock_us", 1e6 * result.value);
    }
    std::fflush(stdout);
    for (const auto& failure : unlocked)
        std::fprintf(stderr, "txloop: %s\n", failure.c_str());
    for (const auto& failure : broken)
        std::fprintf(stderr, "txloop: %s\n", failure.c_str());
    return broken.empty() ? 0 : 1;
}

int step(const Options& options)
{
    const std::string folder = options.get("--tables");
    const Tables tables = Tables::load(folder);
    const Start start = load_start(folder);
    const long cycles = options.number("--cycles", 150);
    if (cycles < 10)
        throw std::invalid_argument("--cycles must be 10 or more");
    const StepEntry entry = options.held ? StepEntry::held : options.relock ? StepEntry::relock : StepEntry::resume;
    const StepResponse response = step_response(tables, start, cycles, entry);
    write_wave(options.get("--wave"), response, tables.vdd);
    print("first_ref_ns", 1e9 * response.first_ref, 12);
    print("release_ns", 1e9 * response.release, 12);
    for (const auto& item : response.transitions)
        if (item.signal == Signal::pump_en && item.level) {
            print("pump_en_ns", 1e9 * item.time, 12);
            break;
        }

    // a lock that falls again within the run is printed with the count of its falls
    int falls = 0;
    double locked = -1;
    for (const auto& item : response.transitions)
        if (item.signal == Signal::locked) {
            if (item.level && locked < 0)
                locked = item.time;
            else if (!item.level && locked >= 0)
                ++falls;
        }
    if (locked >= 0) {
        print("locked_ns", 1e9 * locked, 12);
        print("lock_falls", falls);
    }
    print("start_ve_v", response.ve);
    print("table_ve_v", start.ve);
    print("cycles", static_cast<double>(cycles));
    return 0;
}

int jitter_command(const Options& options)
{
    const std::string folder = options.get("--tables");
    const Tables tables = Tables::load(folder);
    const double mhz = static_cast<double>(options.number("--freq"));
    const auto seed = static_cast<std::uint64_t>(options.number("--seed"));
    const long cycles = options.number("--cycles", 1 << 17);
    const auto sources = load_noise(folder, 1e6 * mhz);
    const std::string suffix = std::to_string(std::lround(mhz));

    // each source's share is what leaving it out removes from the total, with the others' draws repeated
    const double total = jitter(tables, sources, 1e6 * mhz, seed, cycles);
    const double dither = jitter(tables, {}, 1e6 * mhz, seed, cycles);
    std::vector<double> shares;
    double sum = 0;
    for (std::size_t i = 0; i < sources.size(); ++i) {
        std::vector<NoiseSource> others = sources;
        others.erase(others.begin() + static_cast<long>(i));
        const double without = jitter(tables, others, 1e6 * mhz, seed, cycles);
        shares.push_back(total * total - without * without);
        sum += std::max(0.0, shares.back());
    }

    print("jitter_band_" + suffix, operating_band(tables, 1e6 * mhz));
    print("jitter_ps_" + suffix, 1e12 * total);
    print("dither_ps_" + suffix, 1e12 * dither);
    for (std::size_t i = 0; i < sources.size(); ++i) {
        print("source_ps_" + suffix + "_" + sources[i].name, 1e12 * std::sqrt(std::max(0.0, shares[i])));
        print("share_pct_" + suffix + "_" + sources[i].name, sum > 0 ? 100 * std::max(0.0, shares[i]) / sum : 0);
    }
    return 0;
}

int check(const Options& options)
{
    const Tables tables = Tables::load(options.get("--tables"));
    const auto rows = cross_check(tables);
    std::map<long, int> seen;
    for (const auto& row : rows)
        ++seen[std::lround(row.frequency / 1e6)];
    for (const auto& row : rows) {
        const long mhz = std::lround(row.frequency / 1e6);
        const std::string suffix =
            std::to_string(mhz) + (seen[mhz] > 1 ? "_b" + std::to_string(row.band) : std::string());
        print("dti_model_ppm_" + suffix, 1e6 * row.dti_model);
        print("dti_fit_ppm_" + suffix, 1e6 * row.dti_fit);
        print("drift_model_ppm_" + suffix, 1e6 * row.drift_model);
        print("drift_fit_ppm_" + suffix, 1e6 * row.drift_fit);
    }
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        const Options options = parse(argc, argv);
        if (options.command == "lock")
            return lock(options);
        if (options.command == "step")
            return step(options);
        if (options.command == "jitter")
            return jitter_command(options);
        if (options.command == "check")
            return check(options);
        // the design's constants, and the start of a 100 ps step at 800 MHz
        const Tables tables = Tables::nominal();
        const int band = operating_band(tables, 800e6);
        tables.save(options.get("--out"));
        save_start(options.get("--out"), {band, 16, tables.ve_for(band, 800e6), 0, 100e-12, -50e-9});
        return 0;
    } catch (const std::invalid_argument& error) {
        std::fprintf(stderr, "txloop: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "txloop: %s\n", error.what());
        return 1;
    }
}
