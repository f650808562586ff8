#pragma once

#include <limits>
#include <vector>

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
};

enum class Edge { rising, falling };

// samples
double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);
struct Range {
    double low;
    double high;
};

Range value_range(const std::vector<double>& time, const std::vector<double>& value, const Window& window);
double time_mean(const std::vector<double>& time, const std::vector<double>& value, const Window& window);

// crossings
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                              Edge edge, const Window& window);
double mean_period(const std::vector<double>& edges);

// phase error at each ref edge, from fb's nearest rising edge
std::vector<double> phase_errors(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges);
double least_squares_slope(const std::vector<double>& values);

// lock
struct LockError {
    double max_abs;
    double mean;
    double slope;
    int cycles;
};

LockError lock_error(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges, int cycles);

// settling of a reference phase step
std::vector<int> signs_at(const std::vector<double>& time, const std::vector<double>& sign,
                          const std::vector<double>& at, double level);

struct Settling {
    double t_cross;
    double t_rec;
    int balance_peak;
    int balance_last10;
    double balance_end;
    double lock_point;
    int cycles;
};

Settling settling(const std::vector<double>& ref_edges, const std::vector<double>& errors,
                  const std::vector<int>& signs);

// time constant of the balance's return, with each dn decision weighted by a dn window's charge over an up one's
double recovery_constant(const std::vector<double>& ref_edges, const std::vector<int>& signs, double dn_weight);

// tracking from lock
struct Tracking {
    int cycles;
    int sign_errors;
    double start_err;
    double end_err;
    double correction;
};

Tracking tracking(const std::vector<double>& errors, const std::vector<int>& signs, double margin);

// divider count
struct DividerCount {
    int count_min;
    int count_max;
    int periods;
    double clk_period;
    double fb_high;
    double win_from;
    double win_length;
};

DividerCount divider_count(const std::vector<double>& fb_rises, const std::vector<double>& fb_falls,
                           const std::vector<double>& win_rises, const std::vector<double>& win_falls,
                           const std::vector<double>& clk_edges);

// step response
struct StepCycle {
    double period;
    int sign;
};

struct StepFit {
    double t0;
    double drift;
    double dtp;
    double dti;
    double rms;
    double dtp_sigma;
    double dti_sigma;
    int cycles;
};

std::vector<StepCycle> step_cycles(const std::vector<double>& ref_edges, const std::vector<double>& clk_edges,
                                   const std::vector<double>& time, const std::vector<double>& sign,
                                   double sign_level);
StepFit fit_step(const std::vector<StepCycle>& cycles);
