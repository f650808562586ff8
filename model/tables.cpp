#include "tables.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream in(line);
    std::string field;
    while (in >> field)
        fields.push_back(field);
    return fields;
}

bool to_number(const std::string& text, double& value)
{
    const char* begin = text.data();
    const char* end = begin + text.size();
    if (begin != end && *begin == '+')
        ++begin;
    const auto [stop, error] = std::from_chars(begin, end, value);
    if (begin == end || stop != end || error != std::errc())
        return false;
    return std::isfinite(value);
}

std::string file(const std::string& folder, const std::string& name)
{
    return folder.empty() || folder.back() == '/' ? folder + name : folder + "/" + name;
}

std::string base(const std::string& path)
{
    const std::size_t slash = path.find_last_of('/');
    return slash == std::string::npos ? path : path.substr(slash + 1);
}

double interpolate(double x, double x0, double y0, double x1, double y1)
{
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
}

// the two points around x, or the end pair beyond either end
template <typename Point, typename Key>
std::pair<const Point*, const Point*> bracket(const std::vector<Point>& points, double x, Key key)
{
    std::size_t upper = 1;
    while (upper + 1 < points.size() && key(points[upper]) < x)
        ++upper;
    return {&points[upper - 1], &points[upper]};
}

void check_band(int band, const std::string& path, std::size_t row)
{
    if (band < 0 || band >= bands)
        throw std::runtime_error(base(path) + ": row " + std::to_string(row + 1) + " names band " +
                                 std::to_string(band) + ", outside 0 to " + std::to_string(bands - 1));
}

}

TextTable TextTable::read(const std::string& path, const std::vector<std::string>& columns)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);

    TextTable table;
    table.path_ = path;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;
        if (table.columns_.empty()) {
            table.columns_ = fields;
            continue;
        }
        if (fields.size() != table.columns_.size())
            throw std::runtime_error(base(path) + ":" + std::to_string(number) + ": expected " +
                                     std::to_string(table.columns_.size()) + " fields, found " +
                                     std::to_string(fields.size()));
        table.cells_.push_back(std::move(fields));
        table.lines_.push_back(number);
    }

    if (table.columns_.empty())
        throw std::runtime_error(base(path) + " is empty");
    for (const std::string& column : columns)
        table.index(column);
    if (table.cells_.empty())
        throw std::runtime_error(base(path) + " has a header only");
    return table;
}

bool TextTable::has(const std::string& column) const
{
    return std::find(columns_.begin(), columns_.end(), column) != columns_.end();
}

std::size_t TextTable::index(const std::string& column) const
{
    const auto found = std::find(columns_.begin(), columns_.end(), column);
    if (found == columns_.end()) {
        std::string present;
        for (const std::string& name : columns_)
            present += (present.empty() ? "" : " ") + name;
        throw std::runtime_error(base(path_) + ": no column " + column + " (columns: " + present + ")");
    }
    return static_cast<std::size_t>(found - columns_.begin());
}

const std::string& TextTable::text(std::size_t row, const std::string& column) const
{
    return cells_.at(row)[index(column)];
}

double TextTable::number(std::size_t row, const std::string& column) const
{
    double value = 0;
    if (!to_number(text(row, column), value))
        throw std::runtime_error(base(path_) + ":" + std::to_string(lines_[row]) + ": '" + text(row, column) +
                                 "' in column " + column + " is not a finite number");
    return value;
}

int TextTable::integer(std::size_t row, const std::string& column) const
{
    const double value = number(row, column);
    if (value != std::floor(value) || std::abs(value) > 1e6)
        throw std::runtime_error(base(path_) + ":" + std::to_string(lines_[row]) + ": '" + text(row, column) +
                                 "' in column " + column + " is not an integer");
    return static_cast<int>(value);
}

std::map<std::string, double> read_constants(const std::string& path, const std::vector<std::string>& names)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);

    std::map<std::string, double> values;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;
        const std::string where = base(path) + ":" + std::to_string(number) + ": ";
        if (fields.size() != 3 || fields[1] != "=")
            throw std::runtime_error(where + "expected 'name = value', found '" + line + "'");
        double value = 0;
        if (!to_number(fields[2], value))
            throw std::runtime_error(where + "'" + fields[2] + "' for " + fields[0] + " is not a finite number");
        if (!values.emplace(fields[0], value).second)
            throw std::runtime_error(where + fields[0] + " is given twice");
    }
    for (const std::string& name : names)
        if (!values.count(name))
            throw std::runtime_error(base(path) + ": no constant " + name);
    return values;
}

Tables Tables::load(const std::string& folder)
{
    Tables tables;

    // ring
    const auto ring = read_constants(file(folder, "ring.txt"), {"vdd_v", "temp_c", "vc_top_v"});
    tables.vdd = ring.at("vdd_v");
    tables.temp = ring.at("temp_c");
    tables.vc_top = ring.at("vc_top_v");

    // tuning
    const std::string tuning_path = file(folder, "tuning.txt");
    const TextTable tuning = TextTable::read(tuning_path, {"band", "ve_v", "f_mhz"});
    for (std::size_t row = 0; row < tuning.rows(); ++row) {
        const int band = tuning.integer(row, "band");
        check_band(band, tuning_path, row);
        const double frequency = 1e6 * tuning.number(row, "f_mhz");
        if (frequency <= 0)
            throw std::runtime_error("tuning.txt: band " + std::to_string(band) + " has a frequency of " +
                                     tuning.text(row, "f_mhz") + " MHz");
        tables.tuning[band].push_back({tuning.number(row, "ve_v"), frequency});
    }
    for (int band = 0; band < bands; ++band) {
        auto& points = tables.tuning[band];
        std::sort(points.begin(), points.end(), [](const auto& a, const auto& b) { return a.ve < b.ve; });
        if (points.size() == 1)
            throw std::runtime_error("tuning.txt: band " + std::to_string(band) +
                                     " has 1 point, at least 2 are needed");
        for (std::size_t i = 1; i < points.size(); ++i) {
            if (points[i].ve == points[i - 1].ve)
                throw std::runtime_error("tuning.txt: band " + std::to_string(band) + " gives V_e = " +
                                         std::to_string(points[i].ve) + " V twice");
            if (points[i].frequency <= points[i - 1].frequency)
                throw std::runtime_error("tuning.txt: band " + std::to_string(band) + " does not rise with V_e from " +
                                         std::to_string(points[i - 1].ve) + " to " + std::to_string(points[i].ve) +
                                         " V");
        }
    }

    if (std::none_of(tables.tuning.begin(), tables.tuning.end(), [](const auto& points) { return !points.empty(); }))
        throw std::runtime_error("tuning.txt gives no band");

    // pumps
    const std::string pump_path = file(folder, "pump.txt");
    const TextTable pump = TextTable::read(pump_path, {"band", "ve_v", "i_s_ua", "q_up_fc", "q_dn_fc"});
    for (std::size_t row = 0; row < pump.rows(); ++row) {
        PumpPoint point{pump.integer(row, "band"), pump.number(row, "ve_v"), 1e-6 * pump.number(row, "i_s_ua"),
                        1e-15 * pump.number(row, "q_up_fc"), 1e-15 * pump.number(row, "q_dn_fc")};
        check_band(point.band, pump_path, row);
        if (point.q_up < 0 || point.q_dn < 0)
            throw std::runtime_error("pump.txt: row " + std::to_string(row + 1) +
                                     " gives a negative charge, where magnitudes are expected");
        tables.pump.push_back(point);
    }
    std::sort(tables.pump.begin(), tables.pump.end(),
              [](const auto& a, const auto& b) { return a.band != b.band ? a.band < b.band : a.ve < b.ve; });
    bool usable = false;
    for (std::size_t i = 1; i < tables.pump.size(); ++i) {
        if (tables.pump[i].band == tables.pump[i - 1].band && tables.pump[i].ve == tables.pump[i - 1].ve)
            throw std::runtime_error("pump.txt: band " + std::to_string(tables.pump[i].band) +
                                     " gives one V_e twice");
        usable = usable || tables.pump[i].band == tables.pump[i - 1].band;
    }
    if (!usable)
        throw std::runtime_error("pump.txt: no band has two V_e points");

    // filter
    const auto filter = read_constants(file(folder, "filter.txt"), {"cf_pf", "vc_mid_ve_v", "preset_ua"});
    tables.cf = 1e-12 * filter.at("cf_pf");
    tables.vc_mid_ve = filter.at("vc_mid_ve_v");
    tables.preset_current = 1e-6 * filter.at("preset_ua");
    if (tables.cf <= 0)
        throw std::runtime_error("filter.txt: cf_pf must be positive");
    if (tables.preset_current <= 0)
        throw std::runtime_error("filter.txt: preset_ua must be positive");

    // step fit
    const std::string step_path = file(folder, "step.txt");
    const TextTable step = TextTable::read(step_path, {"f_mhz", "band", "ve_v", "dtp_ppm", "dti_ppm", "drift_ppm"});
    const bool directions = step.has("dtp_up_ppm") && step.has("dtp_dn_ppm");
    for (std::size_t row = 0; row < step.rows(); ++row) {
        const double dtp = 1e-6 * step.number(row, "dtp_ppm");
        StepPoint point{1e6 * step.number(row, "f_mhz"), step.integer(row, "band"), step.number(row, "ve_v"), dtp,
                        1e-6 * step.number(row, "dti_ppm"), 1e-6 * step.number(row, "drift_ppm"),
                        directions ? 1e-6 * step.number(row, "dtp_up_ppm") : dtp,
                        directions ? 1e-6 * step.number(row, "dtp_dn_ppm") : dtp};
        check_band(point.band, step_path, row);
        tables.step.push_back(point);
    }
    std::sort(tables.step.begin(), tables.step.end(),
              [](const auto& a, const auto& b) { return a.frequency < b.frequency; });
    for (std::size_t i = 1; i < tables.step.size(); ++i)
        if (tables.step[i].frequency == tables.step[i - 1].frequency)
            throw std::runtime_error("step.txt gives " + std::to_string(std::lround(tables.step[i].frequency / 1e6)) +
                                     " MHz twice");

    // phase detector
    const auto bbpd = read_constants(file(folder, "bbpd.txt"), {"offset_ps", "delay_ns"});
    tables.offset = 1e-12 * bbpd.at("offset_ps");
    tables.delay = 1e-9 * bbpd.at("delay_ns");
    if (tables.delay <= 0 || tables.delay >= 10e-9 || tables.offset >= tables.delay || tables.offset <= -5e-9)
        throw std::runtime_error("bbpd.txt: a decision " + std::to_string(1e9 * tables.delay) +
                                 " ns after ref with an offset of " + std::to_string(1e12 * tables.offset) +
                                 " ps is outside the model's range (offset below the delay, delay below 10 ns)");

    // leakage
    const std::string leak_path = file(folder, "leak.txt");
    const TextTable leak = TextTable::read(leak_path, {"band", "ve_v", "leak_na"});
    for (std::size_t row = 0; row < leak.rows(); ++row) {
        const int band = leak.integer(row, "band");
        check_band(band, leak_path, row);
        tables.leak[band].push_back({leak.number(row, "ve_v"), 1e-9 * leak.number(row, "leak_na")});
    }
    for (int band = 0; band < bands; ++band) {
        auto& points = tables.leak[band];
        std::sort(points.begin(), points.end(), [](const auto& a, const auto& b) { return a.ve < b.ve; });
        for (std::size_t i = 1; i < points.size(); ++i)
            if (points[i].ve == points[i - 1].ve)
                throw std::runtime_error("leak.txt: band " + std::to_string(band) + " gives one V_e twice");
    }

    return tables;
}

Tables Tables::nominal()
{
    // the design's constants, k0 = 300 ppm, r0 = 1/16, C_f = 300 pF and vc_mid at V_e = 0.4 V, on a ring shaped
    // like the drawn one: proportional to V_e, 256 MHz in band 0 at vc_mid, and across bands as s/(71.5 + s) with
    // s = load_base_units + band, since its fixed capacitance is worth 71.5 load units
    constexpr double fixed_units = 71.5;
    constexpr double bottom = 256e6;
    const auto shape = [](int band) {
        const double units = load_base_units + band;
        return units / (fixed_units + units);
    };

    Tables tables;
    tables.vdd = 1.8;
    tables.temp = 27;
    tables.vc_top = 1.11;
    for (int band = 0; band < bands; ++band)
        for (double ve : {0.2, 0.6})
            tables.tuning[band].push_back({ve, bottom * (ve / 0.4) * shape(band) / shape(0)});

    // steps and pump charges in the band whose V_e for each target is nearest vc_mid
    const double k0 = 300e-6;
    const double r0 = 1.0 / 16;
    tables.cf = 300e-12;
    tables.vc_mid_ve = 0.4;
    tables.preset_current = 300e-6;
    for (double frequency : {400e6, 800e6}) {
        int band = 0;
        for (int candidate = 0; candidate < bands; ++candidate)
            if (std::abs(tables.ve_for(candidate, frequency) - 0.4) < std::abs(tables.ve_for(band, frequency) - 0.4))
                band = candidate;
        tables.step.push_back({frequency, band, tables.ve_for(band, frequency), k0, r0 * k0, 0, k0, k0});
        for (double ve : {0.2, 0.4, 0.6}) {
            const double charge = r0 * k0 * tables.cf * ve;
            const double period = 1 / tables.frequency(band, ve);
            tables.pump.push_back({band, ve, charge / (2 * period), charge, charge});
        }
    }

    tables.offset = 0;
    tables.delay = 1e-9;
    for (int band = 0; band < bands; ++band)
        for (double ve : {0.2, 0.4, 0.6})
            tables.leak[band].push_back({ve, 0});
    return tables;
}

void Tables::save(const std::string& folder) const
{
    std::error_code error;
    std::filesystem::create_directories(folder, error);
    auto open = [&](const std::string& name) {
        std::ofstream out(file(folder, name));
        if (!out)
            throw std::runtime_error("cannot write " + file(folder, name));
        out << std::setprecision(9);
        return out;
    };

    {
        auto out = open("ring.txt");
        out << "vdd_v = " << vdd << "\ntemp_c = " << temp << "\nvc_top_v = " << vc_top << "\n";
    }
    {
        auto out = open("tuning.txt");
        out << "band ve_v f_mhz\n";
        for (int band = 0; band < bands; ++band)
            for (const auto& point : tuning[band])
                out << band << " " << point.ve << " " << 1e-6 * point.frequency << "\n";
    }
    {
        auto out = open("pump.txt");
        out << "band ve_v i_s_ua q_up_fc q_dn_fc\n";
        for (const auto& point : pump)
            out << point.band << " " << point.ve << " " << 1e6 * point.i_s << " " << 1e15 * point.q_up << " "
                << 1e15 * point.q_dn << "\n";
    }
    {
        auto out = open("filter.txt");
        out << "cf_pf = " << 1e12 * cf << "\nvc_mid_ve_v = " << vc_mid_ve << "\npreset_ua = " << 1e6 * preset_current
            << "\n";
    }
    {
        const bool directions = std::any_of(step.begin(), step.end(), [](const StepPoint& point) {
            return point.dtp_up != point.dtp || point.dtp_dn != point.dtp;
        });
        auto out = open("step.txt");
        out << "f_mhz band ve_v dtp_ppm dti_ppm drift_ppm" << (directions ? " dtp_up_ppm dtp_dn_ppm" : "") << "\n";
        for (const auto& point : step) {
            out << 1e-6 * point.frequency << " " << point.band << " " << point.ve << " " << 1e6 * point.dtp << " "
                << 1e6 * point.dti << " " << 1e6 * point.drift;
            if (directions)
                out << " " << 1e6 * point.dtp_up << " " << 1e6 * point.dtp_dn;
            out << "\n";
        }
    }
    {
        auto out = open("bbpd.txt");
        out << "offset_ps = " << 1e12 * offset << "\ndelay_ns = " << 1e9 * delay << "\n";
    }
    {
        auto out = open("leak.txt");
        out << "band ve_v leak_na\n";
        for (int band = 0; band < bands; ++band)
            for (const auto& point : leak[band])
                out << band << " " << point.ve << " " << 1e9 * point.current << "\n";
    }
}

const std::vector<TuningPoint>& Tables::points(int band) const
{
    if (band < 0 || band >= bands || tuning[band].empty())
        throw std::runtime_error("tuning.txt has no band " + std::to_string(band));
    return tuning[band];
}

double Tables::frequency(int band, double ve) const
{
    const auto [low, high] = bracket(points(band), ve, [](const TuningPoint& point) { return point.ve; });
    return std::max(0.0, interpolate(ve, low->ve, low->frequency, high->ve, high->frequency));
}

double Tables::slope(int band, double ve) const
{
    const auto [low, high] = bracket(points(band), ve, [](const TuningPoint& point) { return point.ve; });
    return (high->frequency - low->frequency) / (high->ve - low->ve);
}

double Tables::ve_for(int band, double target) const
{
    const auto& line = points(band);
    std::size_t upper = 1;
    while (upper + 1 < line.size() && line[upper].frequency < target)
        ++upper;
    const auto& low = line[upper - 1];
    const auto& high = line[upper];
    return interpolate(target, low.frequency, low.ve, high.frequency, high.ve);
}

double Tables::charge(int band, double ve, bool up) const
{
    if (ve <= 0)
        return 0;

    // nearest band with two or more points
    int measured = -1;
    for (std::size_t i = 0; i < pump.size(); ++i) {
        const int candidate = pump[i].band;
        const bool pair = (i > 0 && pump[i - 1].band == candidate) || (i + 1 < pump.size() && pump[i + 1].band == candidate);
        if (pair && (measured < 0 || std::abs(candidate - band) < std::abs(measured - band)))
            measured = candidate;
    }
    std::vector<const PumpPoint*> points;
    for (const auto& point : pump)
        if (point.band == measured)
            points.push_back(&point);

    // I_S goes as V_e^2 and the window as 1/f beyond the measured points
    auto q = [up](const PumpPoint* point) { return up ? point->q_up : point->q_dn; };
    double value = 0;
    if (ve < points.front()->ve || ve > points.back()->ve) {
        const PumpPoint* end = ve < points.front()->ve ? points.front() : points.back();
        const double ratio = ve / end->ve;
        const double f_end = frequency(measured, end->ve);
        const double f_here = frequency(measured, ve);
        value = f_here > 0 ? q(end) * ratio * ratio * f_end / f_here : 0;
    } else {
        std::size_t upper = 1;
        while (upper + 1 < points.size() && points[upper]->ve < ve)
            ++upper;
        value = interpolate(ve, points[upper - 1]->ve, q(points[upper - 1]), points[upper]->ve, q(points[upper]));
    }

    // other bands as I_S T, with I_S in load_base_units + band units
    if (band != measured) {
        const double f_measured = frequency(measured, ve);
        const double f_band = frequency(band, ve);
        if (f_band <= 0)
            return 0;
        value *= (load_base_units + band) / (load_base_units + measured) * f_measured / f_band;
    }
    return value;
}

double Tables::leakage(int band, double ve) const
{
    const auto& points = leak[band];
    if (points.empty())
        throw std::runtime_error("leak.txt has no row for band " + std::to_string(band));
    if (points.size() == 1 || ve <= points.front().ve)
        return points.front().current;
    if (ve >= points.back().ve)
        return points.back().current;
    const auto [low, high] = bracket(points, ve, [](const LeakPoint& point) { return point.ve; });
    return interpolate(ve, low->ve, low->current, high->ve, high->current);
}

double Tables::proportional_step(double f, int sign) const
{
    auto value = [sign](const StepPoint& point) { return sign > 0 ? point.dtp_up : sign < 0 ? point.dtp_dn : point.dtp; };
    if (step.size() == 1 || f <= step.front().frequency)
        return value(step.front());
    if (f >= step.back().frequency)
        return value(step.back());
    const auto [low, high] = bracket(step, f, [](const StepPoint& point) { return point.frequency; });
    return interpolate(f, low->frequency, value(*low), high->frequency, value(*high));
}

std::vector<NoiseSource> load_noise(const std::string& folder, double frequency)
{
    const std::string path = file(folder, "noise.txt");
    const TextTable table = TextTable::read(path, {"f_mhz", "source", "l1m_dbc", "corner_hz"});
    std::vector<NoiseSource> sources;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        NoiseSource source{table.text(row, "source"), 1e6 * table.number(row, "f_mhz"), table.number(row, "l1m_dbc"),
                           table.number(row, "corner_hz")};
        if (source.corner < 0)
            throw std::runtime_error("noise.txt: source " + source.name + " has a negative corner");
        if (std::abs(source.frequency - frequency) < 0.5e6)
            sources.push_back(source);
    }
    if (sources.empty())
        throw std::runtime_error("noise.txt has no source at " + std::to_string(std::lround(frequency / 1e6)) + " MHz");
    for (std::size_t i = 0; i < sources.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (sources[i].name == sources[j].name)
                throw std::runtime_error("noise.txt gives source " + sources[i].name + " twice at one frequency");
    return sources;
}

Start load_start(const std::string& folder)
{
    const std::string path = file(folder, "start.txt");
    const auto values = read_constants(path, {"band", "n", "ve_v", "freq_err_ppm", "phase_step_ps", "release_ns"});
    auto whole = [&](const std::string& name) {
        const double value = values.at(name);
        if (value != std::floor(value))
            throw std::runtime_error("start.txt: " + name + " = " + std::to_string(value) + " is not an integer");
        return static_cast<int>(value);
    };
    Start start{whole("band"), whole("n"), values.at("ve_v"), 1e-6 * values.at("freq_err_ppm"),
                1e-12 * values.at("phase_step_ps"), 1e-9 * values.at("release_ns")};
    if (start.band < 0 || start.band >= bands)
        throw std::runtime_error("start.txt: band " + std::to_string(start.band) + " is outside 0 to 31");
    if (start.n < 8 || start.n > 16)
        throw std::runtime_error("start.txt: n = " + std::to_string(start.n) + " is outside 8 to 16");
    return start;
}

void save_start(const std::string& folder, const Start& start)
{
    std::ofstream out(file(folder, "start.txt"));
    if (!out)
        throw std::runtime_error("cannot write " + file(folder, "start.txt"));
    out << std::setprecision(9) << "band = " << start.band << "\nn = " << start.n << "\nve_v = " << start.ve
        << "\nfreq_err_ppm = " << 1e6 * start.freq_err << "\nphase_step_ps = " << 1e12 * start.phase_step
        << "\nrelease_ns = " << 1e9 * start.release << "\n";
}
