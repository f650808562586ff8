#pragma once

#include <cstdint>
#include <functional>
#include <string>
#include <vector>

#include "loop.hpp"

// lock from reset through ctrl, band search included
struct LockCase {
    int n;
    int phase;
    bool locked;
    double time;
    std::string failure;
    bool broken = false;   // the run itself stopped, for example on a table it could not use
};

constexpr int lock_phases = 4;
constexpr int lock_sets = 3;
constexpr double lock_timeout = 100e-6;
constexpr double lock_hold = 10e-6;

LockCase lock_case(const Tables& tables, int n, int phase, double ref_delay, double vctl,
                   const std::function<void(Loop&)>& disturb = {});
std::vector<LockCase> lock_cases(const Tables& tables, std::uint64_t seed);

// largest value, and the first failed case when there is one
struct Worst {
    double value;
    const LockCase* failed;
};

Worst worst(const std::vector<LockCase>& cases);

// response to a reference phase step from the start of the transistor loop bench
struct StepResponse {
    std::vector<Transition> transitions;
    double first_ref;
    double release;
    double ve;
    double end;
};

// ctrl leaves reset in RESUME or at the hand-off of a relock, or pump_en is held high at b = 1 instead
enum class StepEntry { resume, relock, held };

StepResponse step_response(const Tables& tables, const Start& start, long cycles, StepEntry entry);
void write_wave(const std::string& path, const StepResponse& response, double vdd);

// the band that ctrl's search picks for a frequency, and the closed loop there with the controls held at b = 1
int operating_band(const Tables& tables, double frequency);
double jitter(const Tables& tables, const std::vector<NoiseSource>& sources, double frequency, std::uint64_t seed,
              long cycles);

constexpr double jitter_from = 10e3;
constexpr double jitter_to = 25e6;
constexpr std::size_t jitter_segment = 16384;

// the model's own integral step and drift beside the step fit
struct CrossCheck {
    double frequency;
    int band;
    double ve;
    double dti_model;
    double dti_fit;
    double drift_model;
    double drift_fit;
};

std::vector<CrossCheck> cross_check(const Tables& tables);
double integral_step(const Tables& tables, int band, double ve);
