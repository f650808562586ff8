#pragma once

#include <cstdint>
#include <functional>
#include <limits>
#include <memory>
#include <vector>

#include "noise.hpp"
#include "tables.hpp"

constexpr double ref_frequency = 50e6;
constexpr double phi = 0.25;

// outputs of ctrl, or the values held in their place
struct Controls {
    unsigned band = 16;
    unsigned p = 8;
    unsigned s = 0;
    unsigned alpha = 8;
    unsigned boost = 0;
    bool preset = false;
    bool pump_en = false;
    bool dcc_en = false;
    bool fll = false;
    bool fup = false;
    bool align = false;
    bool locked = false;
};

// inputs of ctrl that a bench drives between events
struct Pins {
    bool rst_n = false;
    unsigned boot_band = 16;
    unsigned boot_p = 8;
    bool boot_s = false;
    bool boot_resume = false;
    bool boot_relock = false;
    bool psel = false;
    bool penable = false;
    bool pwrite = false;
    unsigned paddr = 0;
    unsigned pwdata = 0;
};

struct Apb {
    unsigned prdata = 0;
    bool pready = false;
    bool pslverr = false;
};

enum class Drive { ctrl, held };

struct Setup {
    Drive drive = Drive::ctrl;
    Pins pins;
    Controls held;
    double vctl = std::numeric_limits<double>::quiet_NaN();  // vc_mid when not given
    double first_ref = 0;
};

// disturbances and faults for test cases
struct Perturbation {
    double ref_ppm = 0;
    double ref_jitter = 0;
    double ring_scale = 1;
    double integral_scale = 1;
    double proportional_scale = 1;
    int pump_sign = 1;
};

// one fb rising edge with the nearest ref rising edge
struct Cycle {
    double time;
    double ref;
    double error;
    int decision;
    double vctl;
    double frequency;
};

struct State {
    double time;
    double vctl;
    double vprop;
    double ve;
    double frequency;
    unsigned band;
    unsigned n;
    double error;
    int decision;
    bool win;
    bool fb;
    long ring_edges;
    long ref_edges;
    long fb_edges;
    Controls controls;
    Apb apb;
};

enum class Signal { ref, fb, up, win, pump_en, locked };

struct Transition {
    double time;
    Signal signal;
    bool level;
};

class Loop {
public:
    Loop(const Tables& tables, const Setup& setup = {});
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // ctrl side, applied at the next event
    Pins& pins() { return pins_; }
    Controls& held() { return held_; }
    void set_drive(Drive drive);
    bool apb_write(unsigned address, unsigned data);
    unsigned apb_read(unsigned address, bool* error = nullptr);

    // running, each call returns right after a ref rising edge unless it stops on time
    void run_cycles(long cycles);
    bool run_until(const std::function<bool(const Loop&)>& done, long max_cycles);
    void run_to(double time);

    // disturbances
    void jump_ref_phase(double seconds);
    void set_ref_ppm(double ppm);
    void set_ref_jitter(double rms);
    void scale_ring(double factor);
    void scale_integral(double factor);
    void scale_proportional(double factor);
    void swap_pump_sign(bool swapped);
    void set_noise(const std::vector<NoiseSource>& sources, std::uint64_t seed);

    // observing
    State state() const;
    const Tables& tables() const { return tables_; }
    const Perturbation& perturbation() const { return perturbation_; }
    void on_cycle(std::function<void(const Cycle&)> callback) { on_cycle_ = std::move(callback); }
    void on_ref(std::function<void(const Loop&)> callback) { on_ref_ = std::move(callback); }
    void record(std::vector<Transition>* sink) { trace_ = sink; }

private:
    struct Ctrl;

    Tables tables_;
    Drive drive_;
    Pins pins_;
    Controls held_;
    Controls controls_;
    Apb apb_;
    Perturbation perturbation_;
    std::unique_ptr<Ctrl> ctrl_;
    std::unique_ptr<PeriodNoise> noise_;
    Random jitter_random_;

    double now_ = 0;

    // ring and filter
    double vctl_ = 0;
    double vctl_time_ = 0;
    double frequency_ = 0;
    double phase_ = 0;
    double phase_time_ = 0;
    double vprop_offset_ = 0;
    double period_noise_ = 0;
    double flicker_ = 0;
    double next_ring_ = 0;
    bool started_ = false;
    int ring_band_ = -1;
    double segment_low_ = 0;
    double segment_high_ = -1;
    double segment_offset_ = 0;
    double segment_slope_ = 0;

    // divider
    int count_ = 0;
    int length_ = 16;
    int fb_high_ = 8;
    int win_start_ = 4;
    unsigned p_latched_ = 8;
    unsigned s_latched_ = 0;
    bool hold_ = false;
    bool armed_ = false;
    bool fb_ = true;
    bool win_ = false;

    // reference
    double ref_period_ = 1 / ref_frequency;
    double ref_ideal_ = 0;
    double next_ref_rise_ = 0;
    double next_ref_fall_ = std::numeric_limits<double>::infinity();
    double last_ref_rise_ = -std::numeric_limits<double>::infinity();
    bool ref_ = false;

    // phase detector
    double next_sample_ = 0;
    double sample_edge_ = 0;
    double next_settle_ = std::numeric_limits<double>::infinity();
    int sampled_ = 0;
    int decision_ = 0;
    double error_ = std::numeric_limits<double>::quiet_NaN();

    long ring_edges_ = 0;
    long ref_edges_ = 0;
    long fb_edges_ = 0;

    std::function<void(const Cycle&)> on_cycle_;
    std::function<void(const Loop&)> on_ref_;
    std::vector<Transition>* trace_ = nullptr;

    bool step(double stop);
    void ring_edge();
    void ref_rise();
    void ref_fall();
    void sample();
    void settle();

    void prepare();
    void evaluate();
    void apply(const Controls& next);
    bool apb(unsigned address, unsigned data, bool write, unsigned* read);
    void integrate(double time);
    void deposit(double fraction);
    void update_proportional();
    void start_period();
    void retune();
    double ring_frequency();
    void load_divider(bool first);
    void fb_changed();
    void note(Signal signal, bool level);
    int boost_factor() const;
};

// proportional step of vprop in V for a ring at that band and V_e, at b = 1 and the default alpha
double vprop_step(const Tables& tables, int band, double ve, int sign = 0);
