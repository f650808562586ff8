#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

#include "Vctrl.h"
#include "verilated.h"

namespace {

constexpr double never = std::numeric_limits<double>::infinity();

}

struct Loop::Ctrl {
    VerilatedContext context;
    Vctrl model{&context};
};

double vprop_step(const Tables& tables, int band, double ve, int sign)
{
    const double frequency = tables.frequency(band, ve);
    const double slope = tables.slope(band, ve);
    if (frequency <= 0 || slope <= 0)
        return 0;
    return tables.proportional_step(frequency, sign) * frequency / (phi * slope);
}

Loop::Loop(const Tables& tables, const Setup& setup)
    : tables_(tables), drive_(setup.drive), pins_(setup.pins), held_(setup.held), ctrl_(std::make_unique<Ctrl>()),
      jitter_random_(0x7c1c)
{
    // Verilator resets on an edge of rst_n, so a bench that starts in reset gets one
    controls_ = held_;
    if (drive_ == Drive::ctrl && !pins_.rst_n) {
        pins_.rst_n = true;
        evaluate();
        pins_.rst_n = false;
    }
    evaluate();

    vctl_ = std::isnan(setup.vctl) ? tables_.vctl(tables_.vc_mid_ve) : setup.vctl;
    p_latched_ = controls_.p;
    s_latched_ = controls_.s;
    load_divider(false);

    ref_ideal_ = setup.first_ref;
    next_ref_rise_ = setup.first_ref;
    sample_edge_ = next_ref_rise_;
    next_sample_ = next_ref_rise_ + tables_.offset;

    update_proportional();
    start_period();
    started_ = true;
}

Loop::~Loop() = default;

// ctrl

void Loop::evaluate()
{
    if (drive_ != Drive::ctrl)
        return;
    Vctrl& model = ctrl_->model;
    model.ref = ref_;
    model.rst_n = pins_.rst_n;
    model.fb = fb_;
    model.pd_up = decision_ > 0;
    model.boot_band = pins_.boot_band & 31;
    model.boot_p = pins_.boot_p & 15;
    model.boot_s = pins_.boot_s;
    model.boot_resume = pins_.boot_resume;
    model.boot_relock = pins_.boot_relock;
    model.psel = pins_.psel;
    model.penable = pins_.penable;
    model.pwrite = pins_.pwrite;
    model.paddr = pins_.paddr & 15;
    model.pwdata = pins_.pwdata & 255;
    model.eval();

    apb_ = {model.prdata, model.pready != 0, model.pslverr != 0};
    Controls next;
    next.band = model.band;
    next.p = model.p;
    next.s = model.s;
    next.alpha = model.alpha;
    next.boost = model.boost;
    next.preset = model.preset;
    next.pump_en = model.pump_en;
    next.dcc_en = model.dcc_en;
    next.fll = model.fll;
    next.fup = model.fup;
    next.align = model.align;
    next.locked = model.locked;
    apply(next);
}

void Loop::apply(const Controls& next)
{
    // ctrl's outputs before the constructor has set vctl (the band it drives out of reset, for one) reach no
    // analog state; the constructor starts the ring once they have settled
    const bool analog = started_ && (next.band != controls_.band || next.boost != controls_.boost ||
                                     next.alpha != controls_.alpha || next.pump_en != controls_.pump_en ||
                                     next.preset != controls_.preset);
    if (analog)
        integrate(now_);
    if (next.pump_en != controls_.pump_en)
        note(Signal::pump_en, next.pump_en);
    if (next.locked != controls_.locked)
        note(Signal::locked, next.locked);
    controls_ = next;
    if (analog) {
        update_proportional();
        retune();
    }
}

void Loop::set_drive(Drive drive)
{
    drive_ = drive;
    prepare();
}

void Loop::prepare()
{
    if (drive_ == Drive::held)
        apply(held_);
    else
        evaluate();
    update_proportional();
    retune();
}

bool Loop::apb_write(unsigned address, unsigned data)
{
    return apb(address, data, true, nullptr);
}

unsigned Loop::apb_read(unsigned address, bool* error)
{
    unsigned data = 0;
    const bool failed = apb(address, 0, false, &data);
    if (error)
        *error = failed;
    return data;
}

bool Loop::apb(unsigned address, unsigned data, bool write, unsigned* read)
{
    if (drive_ != Drive::ctrl)
        throw std::runtime_error("an APB transfer needs ctrl to drive the loop");

    // setup phase, then access until pready
    pins_.psel = true;
    pins_.penable = false;
    pins_.pwrite = write;
    pins_.paddr = address;
    pins_.pwdata = data;
    run_cycles(1);
    pins_.penable = true;
    bool error = false;
    bool done = false;
    for (int cycle = 0; cycle < 16 && !done; ++cycle) {
        evaluate();
        done = apb_.pready;
        error = apb_.pslverr;
        if (read)
            *read = apb_.prdata;
        run_cycles(1);
    }
    pins_.psel = false;
    pins_.penable = false;
    pins_.pwrite = false;
    evaluate();
    if (!done)
        throw std::runtime_error("ctrl gave no pready within 16 reference cycles at address " +
                                 std::to_string(address));
    return error;
}

// running

void Loop::run_cycles(long cycles)
{
    prepare();
    const long target = ref_edges_ + cycles;
    while (ref_edges_ < target)
        step(never);
}

bool Loop::run_until(const std::function<bool(const Loop&)>& done, long max_cycles)
{
    prepare();
    for (long cycle = 0; cycle < max_cycles; ++cycle) {
        const long before = ref_edges_;
        while (ref_edges_ == before)
            step(never);
        if (done(*this))
            return true;
    }
    return false;
}

void Loop::run_to(double time)
{
    prepare();
    while (step(time)) {
    }
    now_ = std::max(now_, time);
}

bool Loop::step(double stop)
{
    const double next = std::min({next_ring_, next_sample_, next_settle_, next_ref_rise_, next_ref_fall_});
    if (next > stop)
        return false;
    if (next == never)
        throw std::runtime_error("the loop has no event left: the ring has stopped and ref has no edge");

    // ties go to the ring, so that an fb edge exactly at the sampling instant reads as early
    if (next_ring_ == next)
        ring_edge();
    else if (next_sample_ == next)
        sample();
    else if (next_settle_ == next)
        settle();
    else if (next_ref_rise_ == next)
        ref_rise();
    else
        ref_fall();
    return true;
}

// ring and divider

void Loop::ring_edge()
{
    now_ = next_ring_;
    ++ring_edges_;
    integrate(now_);

    const bool fb_before = fb_;
    const bool win_before = win_;
    if (controls_.align) {
        hold_ = true;
        armed_ = false;
        count_ = 0;
        fb_ = true;
        win_ = false;
        p_latched_ = controls_.p;
        s_latched_ = controls_.s;
    } else if (hold_) {
        p_latched_ = controls_.p;
        s_latched_ = controls_.s;
        if (armed_) {
            hold_ = false;
            armed_ = false;
            count_ = 0;
            load_divider(true);
        }
    } else {
        if (win_)
            deposit(0.5);
        ++count_;
        if (count_ == 3) {
            p_latched_ = controls_.p;
            s_latched_ = controls_.s;
        }
        if (count_ >= length_) {
            count_ = 0;
            load_divider(false);
            fb_ = true;
        } else if (count_ == fb_high_) {
            fb_ = false;
        }
        win_ = count_ >= win_start_ && count_ < win_start_ + 2;
    }

    start_period();
    if (win_ != win_before)
        note(Signal::win, win_);
    if (fb_ != fb_before)
        fb_changed();
}

void Loop::load_divider(bool first)
{
    const unsigned p = p_latched_;
    const unsigned s = first ? 0 : s_latched_;
    if (p < 4 || p > 8 || s > 1)
        throw std::runtime_error("the divider is given P = " + std::to_string(p) + " and S = " + std::to_string(s) +
                                 ", outside P = 4 to 8 and S = 0 or 1");
    length_ = static_cast<int>(2 * p + s);
    fb_high_ = static_cast<int>(2 * (p / 2) + s + p % 2);
    win_start_ = static_cast<int>(4 + s);
}

void Loop::fb_changed()
{
    note(Signal::fb, fb_);
    if (fb_) {
        ++fb_edges_;
        const double ref = std::abs(now_ - last_ref_rise_) <= std::abs(next_ref_rise_ - now_) ? last_ref_rise_
                                                                                               : next_ref_rise_;
        error_ = std::isfinite(ref) ? now_ - ref : std::numeric_limits<double>::quiet_NaN();
        if (on_cycle_)
            on_cycle_({now_, ref, error_, decision_, vctl_, frequency_});
    }
    evaluate();
}

void Loop::start_period()
{
    period_noise_ = noise_ ? noise_->white() : 0;
    frequency_ = ring_frequency();
    phase_ = 0;
    phase_time_ = now_;
    next_ring_ = frequency_ > 0 ? now_ + (1 + period_noise_) / frequency_ : never;
}

void Loop::retune()
{
    if (frequency_ > 0)
        phase_ += (now_ - phase_time_) * frequency_ / (1 + period_noise_);
    phase_time_ = now_;
    frequency_ = ring_frequency();
    if (frequency_ <= 0)
        next_ring_ = never;
    else
        next_ring_ = now_ + std::max(0.0, 1 - phase_) * (1 + period_noise_) / frequency_;
}

double Loop::ring_frequency()
{
    const int band = static_cast<int>(controls_.band);
    const double ve = tables_.ve(vctl_) + phi * vprop_offset_;
    if (band != ring_band_ || ve < segment_low_ || ve > segment_high_) {
        const auto& points = tables_.points(band);
        std::size_t upper = 1;
        while (upper + 1 < points.size() && points[upper].ve < ve)
            ++upper;
        const auto& low = points[upper - 1];
        const auto& high = points[upper];
        segment_slope_ = (high.frequency - low.frequency) / (high.ve - low.ve);
        segment_offset_ = low.frequency - segment_slope_ * low.ve;
        segment_low_ = upper == 1 ? -never : low.ve;
        segment_high_ = upper + 1 == points.size() ? never : high.ve;
        ring_band_ = band;
    }
    const double frequency = segment_offset_ + segment_slope_ * ve;
    return frequency > 0 ? frequency * perturbation_.ring_scale * (1 + flicker_) : 0;
}

// filter and pumps

void Loop::integrate(double time)
{
    const double dt = time - vctl_time_;
    vctl_time_ = time;
    if (dt <= 0)
        return;
    const int band = static_cast<int>(controls_.band);
    vctl_ += tables_.leakage(band, tables_.ve(vctl_)) * dt / tables_.cf;
    if (controls_.preset) {
        const double target = tables_.vctl(tables_.vc_mid_ve);
        const double slew = tables_.preset_current * dt / tables_.cf;
        vctl_ = vctl_ < target ? std::min(target, vctl_ + slew) : std::max(target, vctl_ - slew);
    }
    vctl_ = std::clamp(vctl_, 0.0, tables_.vdd);
}

void Loop::deposit(double fraction)
{
    int sign = 0;
    if (controls_.fll)
        sign = controls_.fup ? 1 : -1;
    else if (controls_.pump_en)
        sign = decision_;
    sign *= perturbation_.pump_sign;
    if (sign == 0)
        return;

    // up discharges vctl, and the window lasts two periods of the ring as it runs
    const double charge = tables_.charge(static_cast<int>(controls_.band), tables_.ve(vctl_), sign > 0) *
                          boost_factor() * perturbation_.integral_scale * fraction / perturbation_.ring_scale;
    vctl_ = std::clamp(vctl_ - sign * charge / tables_.cf, 0.0, tables_.vdd);
}

void Loop::update_proportional()
{
    if (!controls_.pump_en || decision_ == 0) {
        vprop_offset_ = 0;
        return;
    }
    const int sign = decision_ * perturbation_.pump_sign;
    const double step = vprop_step(tables_, static_cast<int>(controls_.band), tables_.ve(vctl_), sign) *
                        boost_factor() * (16.0 + controls_.alpha) / 24 * perturbation_.proportional_scale;
    vprop_offset_ = sign * step;
}

int Loop::boost_factor() const
{
    return controls_.boost == 0 ? 1 : controls_.boost == 1 ? 4 : 16;
}

// reference and phase detector

void Loop::ref_rise()
{
    now_ = next_ref_rise_;
    ++ref_edges_;
    last_ref_rise_ = now_;
    ref_ = true;
    integrate(now_);

    // the swallow counters see align as it was before this edge
    if (hold_ && !controls_.align)
        armed_ = true;

    if (noise_) {
        noise_->update();
        flicker_ = noise_->flicker();
    }
    ref_period_ = 1 / (ref_frequency * (1 + 1e-6 * perturbation_.ref_ppm));
    next_ref_fall_ = now_ + ref_period_ / 2;
    ref_ideal_ += ref_period_;
    next_ref_rise_ = ref_ideal_ + (perturbation_.ref_jitter > 0 ? perturbation_.ref_jitter * jitter_random_.normal() : 0);
    if (next_sample_ == never) {
        sample_edge_ = next_ref_rise_;
        next_sample_ = next_ref_rise_ + tables_.offset;
    }
    next_settle_ = now_ + tables_.delay;

    note(Signal::ref, true);
    if (drive_ == Drive::held)
        apply(held_);
    evaluate();
    retune();
    if (on_ref_)
        on_ref_(*this);
}

void Loop::ref_fall()
{
    now_ = next_ref_fall_;
    next_ref_fall_ = never;
    ref_ = false;
    note(Signal::ref, false);
    evaluate();
}

void Loop::sample()
{
    now_ = next_sample_;
    sampled_ = fb_ ? -1 : 1;
    if (last_ref_rise_ == sample_edge_) {
        sample_edge_ = next_ref_rise_;
        next_sample_ = next_ref_rise_ + tables_.offset;
    } else {
        next_sample_ = never;
    }
}

void Loop::settle()
{
    now_ = next_settle_;
    next_settle_ = never;
    integrate(now_);
    if (sampled_ != decision_) {
        decision_ = sampled_;
        note(Signal::up, decision_ > 0);
    }
    update_proportional();
    retune();
}

// disturbances

void Loop::jump_ref_phase(double seconds)
{
    if (next_ref_rise_ + seconds <= now_)
        throw std::runtime_error("a reference jump cannot move the next edge before the present");
    if (sample_edge_ == next_ref_rise_ && next_sample_ != never) {
        next_sample_ += seconds;
        sample_edge_ += seconds;
    }
    ref_ideal_ += seconds;
    next_ref_rise_ += seconds;
}

void Loop::set_ref_ppm(double ppm)
{
    perturbation_.ref_ppm = ppm;
}

void Loop::set_ref_jitter(double rms)
{
    perturbation_.ref_jitter = rms;
}

void Loop::scale_ring(double factor)
{
    perturbation_.ring_scale = factor;
}

void Loop::scale_integral(double factor)
{
    perturbation_.integral_scale = factor;
}

void Loop::scale_proportional(double factor)
{
    perturbation_.proportional_scale = factor;
}

void Loop::swap_pump_sign(bool swapped)
{
    perturbation_.pump_sign = swapped ? -1 : 1;
}

void Loop::set_noise(const std::vector<NoiseSource>& sources, std::uint64_t seed)
{
    if (sources.empty()) {
        noise_.reset();
        flicker_ = 0;
        return;
    }
    noise_ = std::make_unique<PeriodNoise>(sources, sources.front().frequency, ref_frequency, seed);
    flicker_ = noise_->flicker();
}

// observing

void Loop::note(Signal signal, bool level)
{
    if (trace_)
        trace_->push_back({now_, signal, level});
}

State Loop::state() const
{
    State state;
    state.time = now_;
    state.vctl = vctl_;
    state.vprop = vctl_ - vprop_offset_;
    state.ve = tables_.ve(vctl_);
    state.frequency = frequency_;
    state.band = controls_.band;
    state.n = static_cast<unsigned>(length_);
    state.error = error_;
    state.decision = decision_;
    state.win = win_;
    state.fb = fb_;
    state.ring_edges = ring_edges_;
    state.ref_edges = ref_edges_;
    state.fb_edges = fb_edges_;
    state.controls = controls_;
    state.apb = apb_;
    return state;
}
