#pragma once

#include <array>
#include <cstddef>
#include <map>
#include <string>
#include <vector>

constexpr int bands = 32;

// every band-scaled device (ring loads, square-law device, diode) has this base beside the band code's segments
constexpr double load_base_units = 4;

// units are SI throughout: V, Hz, A, C, F, s, and plain fractions for ppm figures
struct TuningPoint {
    double ve;
    double frequency;
};

struct PumpPoint {
    int band;
    double ve;
    double i_s;
    double q_up;
    double q_dn;
};

struct StepPoint {
    double frequency;
    int band;
    double ve;
    double dtp;
    double dti;
    double drift;
    double dtp_up;
    double dtp_dn;
};

struct LeakPoint {
    double ve;
    double current;
};

struct NoiseSource {
    std::string name;
    double frequency;
    double l1m;
    double corner;
};

struct Start {
    int band;
    int n;
    double ve;
    double freq_err;
    double phase_step;
    double release;
};

// whitespace-separated text with one header line of column names
class TextTable {
public:
    static TextTable read(const std::string& path, const std::vector<std::string>& columns);

    std::size_t rows() const { return cells_.size(); }
    bool has(const std::string& column) const;
    const std::string& text(std::size_t row, const std::string& column) const;
    double number(std::size_t row, const std::string& column) const;
    int integer(std::size_t row, const std::string& column) const;

private:
    std::string path_;
    std::vector<std::string> columns_;
    std::vector<std::vector<std::string>> cells_;
    std::vector<std::size_t> lines_;

    std::size_t index(const std::string& column) const;
};

// one 'name = value' line each
std::map<std::string, double> read_constants(const std::string& path, const std::vector<std::string>& names);

struct Tables {
    double vdd = 0;
    double temp = 0;
    double vc_top = 0;
    std::array<std::vector<TuningPoint>, bands> tuning;
    std::vector<PumpPoint> pump;
    double cf = 0;
    double vc_mid_ve = 0;
    double preset_current = 0;
    std::vector<StepPoint> step;
    double offset = 0;
    double delay = 0;
    std::array<std::vector<LeakPoint>, bands> leak;

    static Tables load(const std::string& folder);
    static Tables nominal();
    void save(const std::string& folder) const;

    double vctl(double ve) const { return vc_top - ve; }
    double ve(double vctl) const { return vc_top - vctl; }

    // ring frequency, linear in V_e between points and beyond the end points, never below zero
    bool has_band(int band) const { return band >= 0 && band < bands && !tuning[band].empty(); }
    const std::vector<TuningPoint>& points(int band) const;
    double frequency(int band, double ve) const;
    double slope(int band, double ve) const;
    double ve_for(int band, double frequency) const;

    // charge of one win at b = 1 with the ring at its table frequency, scaled from the nearest measured band
    double charge(int band, double ve, bool up) const;
    double leakage(int band, double ve) const;

    // proportional step dTp/T at b = 1 and the default alpha, interpolated in frequency, for up (sign +1), dn (-1)
    // or the fit's symmetric step (0)
    double proportional_step(double frequency, int sign = 0) const;
};

std::vector<NoiseSource> load_noise(const std::string& folder, double frequency);
Start load_start(const std::string& folder);
void save_start(const std::string& folder, const Start& start);
