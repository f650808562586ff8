import concurrent.futures
import re
import shutil
import time

from common import ROOT, BenchError, compose, environment, folder, measure, report, simulate, supply, tables, values
from common import read_rows, workers, write_constants, write_table
from model import model_step
import pullin

# The closed loop takes the specification's two-run scheme, because one run on transistors with ctrl would last
# 30 to 70 minutes a corner. The settling run keeps detector, pumps and filter on transistors with ctrl and fits the
# ring and divider at the corner; the transistor run starts in lock and lasts ten reference cycles.

FB_HZ = 50e6
REF_PERIOD = 20e-9
DIVIDE = 16
PHASE_STEP = 100e-12
STEPS = (PHASE_STEP, -PHASE_STEP)
VC_MID_VE = 0.4
WINDOW = (0.2, 0.6)
RELEASE = -50e-9
PUMP_EN_LATE = 2e-9
LOCK_CYCLES = 10
MARGIN_PS = 20

# trim of the start vctl with the pumps off and ctrl in reset, to the architecture's 100 ppm on transistors and
# tighter on the fitted ring, whose runs are short
TRIM_PPM = 100
# 30 ppm rather than 20: at ff the drawn ring's fitted start read +24.8, -67.8, -57.2 and +23.2 ppm within 6 uV of
# vstart, so 20 ppm was never reached in 8 runs (run fin_loop_ff); the model starts from the same measured error
SETTLE_TRIM_PPM = 30
TRIM_RUNS = 8
TRIM_STOP = 90e-9
TRIM_FROM = 30e-9
TRIM_FB_FROM = 20e-9
TRIM_STEADY_PPM = 200
PPM_PER_VOLT = -2.0e6

# settling run
CLOSED_SHORTEST = 30 * REF_PERIOD
CLOSED_LONGEST = 3e-6
RECOVERY_SPAN = 4
SETTLE_STEP = "20p"

# transistor run
TRACK_CYCLES = 10
TRACK_STEP = "20p"

LOOP_DECK = "bench/tb_loop.sp"
SETTLE_DECK = "bench/tb_settle.sp"
COSIM = ROOT / "build/cosim/ctrl_cosim.so"
RING = "let ring = v(xpll.outp) - v(xpll.outn)"
TRIM_SAVE = "save v(ref) v(fb) v(xpll.outp) v(xpll.outn) v(xpll.win) i(vdd)"
TRIM_DATA = "v(ref) v(fb) ring v(xpll.win) i(vdd)"
SETTLE_TRIM_SAVE = "save v(ref) v(fb) v(win)"
SETTLE_TRIM_DATA = "v(ref) v(fb) v(win)"
SETTLE_SAVE = "save v(ref) v(fb) v(up) v(pump_en) v(vctl)"
SETTLE_DATA = "v(ref) v(fb) v(up) v(pump_en) v(vctl)"
TRACK_SAVE = "save v(ref) v(fb) v(up) v(pump_en) v(xpll.outp) v(xpll.outn) v(xpll.win) i(vdd)"
TRACK_DATA = "v(ref) v(fb) v(up) v(pump_en) ring v(xpll.win) i(vdd)"


# operating band: ctrl's search with vctl at the preset level, each trial band run on the transistor ring

def search_control(band, ve):
    import tuning

    lines = ["save v(outp) v(outn) v(vdd) v(probe_g)", *tuning.threshold_lines(), *tuning.band_lines(band),
             f"let vnow = $top - {ve:.6f}"]
    return "\n".join(lines + tuning.frequency_lines(f"search {band}"))


def trial_frequency(band, ve):
    import tuning

    log = simulate(f"search{band}", compose(tuning.VCO_DECK, search_control(band, ve)))
    found = re.findall(rf"(?m)^search {band} (\S+)\s*$", log)
    try:
        frequency = float(found[-1])
    except (IndexError, ValueError):
        raise BenchError(f"the search run of band {band} printed no frequency") from None
    print(f"search: band {band} at V_e {ve:.4f} V runs at {frequency:.2f} MHz", flush=True)
    return frequency


def operating_point():
    """The band that ctrl's search ends on for 800 MHz, and the preset V_e that it searches at."""
    import search

    top, mid = search.preset_level()
    preset = top - mid
    band = search.search_band(lambda trial: trial_frequency(trial, preset), DIVIDE * FB_HZ / 1e6)
    return band, preset


def band_params(band):
    return {f"band{bit}": supply() * ((band >> bit) & 1) for bit in range(5)}


def deck(path, params, stop, step, data, save, columns, extra=()):
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing; build it with make cosim")
    # ngspice cuts trtol to 1 when XSPICE devices are present, which adds half again as many time points.
    # xtrtol keeps the default of the block benches that the model is fitted to.
    control = ["set wr_singlescale", "set wr_vecnames", "set xtrtol=7", save, f"tran {step} {stop:.9g}", *extra,
               f"wrdata {data} {columns}"]
    return compose(path, "\n".join(control), params).replace("$ROOT", str(ROOT))


# trims: secant steps on the start vctl until the loop runs within TRIM_PPM of 800 MHz with the pumps off

def secant(run, vstart, slope, label, tolerance=TRIM_PPM, first_step=None):
    """first_step(vstart, frequency), if given, sets the second vstart in place of the slope."""
    points = []
    for index in range(TRIM_RUNS):
        frequency, data = run(vstart, index)
        error = 1e6 * (frequency / (DIVIDE * FB_HZ) - 1)
        points.append((vstart, error))
        print(f"{label} run {index}: vstart {vstart:.6f} V, ring {frequency / 1e6:.4f} MHz, {error:+.1f} ppm", flush=True)
        if abs(error) <= tolerance:
            return vstart, error, index + 1, data
        if len(points) > 1:
            (v0, e0), (v1, e1) = points[-2:]
            if v1 != v0 and (e1 - e0) / (v1 - v0) < 0:
                slope = (e1 - e0) / (v1 - v0)
        vstart = first_step(vstart, frequency) if first_step and index == 0 else vstart - error / slope
    raise BenchError(f"the {label} of the start vctl did not reach {tolerance} ppm in {TRIM_RUNS} runs")


def steady(data, column, level, start):
    """The frequency over the trim window, checked against a ring still starting, which shows as unequal halves."""
    middle = (start + TRIM_STOP) / 2
    halves = [measure("freq", data, column, "--level", level, "--from", a, "--to", b)["freq_mhz"]
              for a, b in ((start, middle), (middle, TRIM_STOP))]
    if abs(halves[1] / halves[0] - 1) > 1e-6 * TRIM_STEADY_PPM:
        raise BenchError(f"{column} ran at {halves[0]:.4f} and then {halves[1]:.4f} MHz in the trim window")
    return measure("freq", data, column, "--level", level, "--from", start, "--to", TRIM_STOP)["freq_mhz"]


def scaled_step(fitted):
    """The transistor loop's ring runs a few percent off the fit deck's, which loads it differently, so the second
    trim run takes the vctl at which the fitted ring, scaled by the first run's ratio, gives 800 MHz."""

    def step(vstart, frequency):
        fitted_frequency_there, _ = fitted_frequency(fitted, fitted["vc_top"] - vstart)
        ve, _ = fitted_ve(fitted, DIVIDE * FB_HZ * fitted_frequency_there / frequency)
        return fitted["vc_top"] - ve

    return step


def transistor_trim_run(band, vstart, index):
    data = folder() / f"trim{index}.txt"
    params = {"vstart": vstart, "tref": 1, **band_params(band)}
    simulate(f"trim{index}", deck(LOOP_DECK, params, TRIM_STOP, "20p", data.name, TRIM_SAVE, TRIM_DATA, [RING]))
    ring = steady(data, "ring", 0, TRIM_FROM)
    fb = measure("freq", data, "v(fb)", "--level", supply() / 2, "--from", TRIM_FB_FROM, "--to", TRIM_STOP)
    if abs(ring / fb["freq_mhz"] / DIVIDE - 1) > 0.01:
        raise BenchError(f"fb runs at {fb['freq_mhz']:.3f} MHz against a ring of {ring:.3f} MHz, not divided by {DIVIDE}")
    return ring * 1e6, data


def divider_timing(data):
    """Where fb and win fall in the transistor divider's cycle, in ring periods, for the fitted divider."""
    timing = measure("divider", data, "v(fb)", "v(xpll.win)", "ring", "--level", supply() / 2, "--clk-level", 0,
                     "--from", TRIM_FB_FROM, "--to", TRIM_STOP)
    if timing["count_min"] != DIVIDE or timing["count_max"] != DIVIDE:
        raise BenchError(f"the trim run counts {timing['count_min']:g} to {timing['count_max']:g} ring cycles "
                         f"a fb period, not {DIVIDE}")
    return {"fb_high": timing["fb_high_cycles"], "win_from": timing["win_from_cycles"],
            "win_len": timing["win_len_cycles"]}


# fitted ring and the model's tables, for the operating band alone

def fit_ring(band, log):
    """tables/tuning.txt and ring.txt for the operating band, and the fitted ring's parameters."""
    import tuning

    tops = [float(value) for value in re.findall(r"(?m)^vc_top (\S+)", log)]
    points = {float(ve): float(f) for b, ve, f in re.findall(r"(?m)^tune (\d+) (\S+) (\S+)", log) if int(b) == band}
    shares = {name: float(f) for name, f in re.findall(r"(?m)^share (\w+) (\S+)", log)}
    loads = {name: float(c) for name, c in re.findall(r"(?m)^load (\w+) (\S+)", log)}
    if len(tops) != 1 or sorted(points) != list(tuning.FIT_POINTS) or len(shares) != 4 or len(loads) != 2:
        raise BenchError("the ring's fit run printed an incomplete set of tuning points, sensitivities and loads")
    rising = [points[ve] for ve in tuning.FIT_POINTS]
    if any(not b > a for a, b in zip(rising, rising[1:])):
        raise BenchError(f"the tuning of band {band} does not rise with V_e: {points}")

    # the ring's loads see vprop in the share phi of V_e, measured here rather than taken from the design
    step = tuning.SHARE_STEP
    prop = (shares["prop_plus"] - shares["prop_minus"]) / (2 * step)
    control = (shares["ctl_plus"] - shares["ctl_minus"]) / (2 * step)
    if not (prop > 0 and control > 0):
        raise BenchError(f"the ring slows as V_e rises through vprop ({prop:.1f} MHz/V) or vctl ({control:.1f} MHz/V)")
    share = prop / (prop + control)

    write_table("tuning.txt", ["band", "ve_v", "f_mhz"], [(band, ve, points[ve]) for ve in tuning.FIT_POINTS])
    write_constants("ring.txt", {"vdd_v": supply(), "temp_c": float(environment("SIGNOFF_TEMP")), "vc_top_v": tops[0]})
    report("fit_phi", share, 4)
    report("fit_cprop_ff", loads["cprop_ff"], 4)
    report("fit_cctl_ff", loads["cctl_ff"], 4)
    fitted = {"vc_top": tops[0], "phi": share, "cvctl": 1e-15 * loads["cctl_ff"], "cvprop": 1e-15 * loads["cprop_ff"]}
    for index, ve in enumerate(tuning.FIT_POINTS, 1):
        fitted[f"ve{index}"] = ve
        fitted[f"f{index}"] = 1e6 * points[ve]
    return fitted


def block_modules():
    try:
        import bbpd
        import leak
        import pump
        import tuning
    except ImportError as error:
        raise BenchError(f"the model's tables need a bench module that is missing: {error}")
    return bbpd, leak, pump, tuning


def ring_steps(band, fitted):
    """tables/step.txt at 800 MHz from the steps that the fitted ring makes with these pumps.

    The settling run's ring moves by phi*slope*dvprop for a vprop step and by slope*q/C_f for a window of charge,
    so the model is given exactly these, from the ring's share and slope and from tb_pump's steps and charge in the
    operating band. The blocks bench measures both steps on the transistor ring (310.6 and 18.3 ppm at tt, against
    305 and 17.6 ppm by this route)."""
    import pump

    target = DIVIDE * FB_HZ
    ve, slope = fitted_ve(fitted, target)
    steps = read_constants("vprop_steps.txt")
    filter_constants = read_constants("filter.txt")
    charges = [row for row in read_rows(tables() / "pump.txt") if row["band"] == band]
    if not charges:
        raise BenchError(f"tables/pump.txt has no row for band {band}")
    nearest = min(charges, key=lambda row: abs(row["ve_v"] - ve))
    dvprop = (steps["dvprop_up_v"] + steps["dvprop_dn_v"]) / 2
    charge = 1e-15 * (nearest["q_up_fc"] + nearest["q_dn_fc"]) / 2
    dtp = 1e6 * fitted["phi"] * slope * dvprop / target
    dti = 1e6 * slope * charge / (1e-12 * filter_constants["cf_pf"]) / target
    write_table("step.txt", ["f_mhz", "band", "ve_v", "dtp_ppm", "dti_ppm", "drift_ppm"],
                [(target / 1e6, band, ve, dtp, dti, 0.0)])
    pump.split_steps()
    report("ring_dtp_ppm", dtp, 4)
    report("ring_dti_ppm", dti, 4)


def read_constants(name):
    path = tables() / name
    if not path.exists():
        raise BenchError(f"tables/{name} was not written")
    return values(path.read_text())


# settling run: detector, pumps, filter and ctrl on transistors, ring and divider fitted

def fitted_frequency(fitted, ve):
    import tuning

    points = [(fitted[f"ve{index}"], fitted[f"f{index}"]) for index in range(1, len(tuning.FIT_POINTS) + 1)]
    upper = next((index for index in range(1, len(points) - 1) if ve < points[index][0]), len(points) - 1)
    (ve0, f0), (ve1, f1) = points[upper - 1], points[upper]
    return f0 + (f1 - f0) / (ve1 - ve0) * (ve - ve0), (f1 - f0) / (ve1 - ve0)


def fitted_ve(fitted, target):
    """V_e at which the fitted ring runs at target, with the slope there."""
    ve = VC_MID_VE
    for _ in range(20):
        frequency, slope = fitted_frequency(fitted, ve)
        ve += (target - frequency) / slope
    return ve, slope


def settle_trim(band, fitted, timing):
    """The settling deck's own trim, from the vctl at which its fitted ring gives 800 MHz."""
    common = {**band_params(band), **fitted, **timing, "tref": 1}

    def run(vstart, index):
        data = folder() / f"settle_trim{index}.txt"
        params = {**common, "vstart": vstart}
        simulate(f"settle_trim{index}", deck(SETTLE_DECK, params, TRIM_STOP, SETTLE_STEP, data.name,
                                             SETTLE_TRIM_SAVE, SETTLE_TRIM_DATA))
        # the fitted ring starts at speed, so a window of a few fb periods needs no check for a start-up
        fb = measure("freq", data, "v(fb)", "--level", supply() / 2, "--from", TRIM_FB_FROM, "--to", TRIM_STOP)
        return DIVIDE * 1e6 * fb["freq_mhz"], data

    ve, slope = fitted_ve(fitted, DIVIDE * FB_HZ)
    vstart = fitted["vc_top"] - ve
    return secant(run, vstart, -1e6 * slope / (DIVIDE * FB_HZ), "settle trim", SETTLE_TRIM_PPM)


def first_shifted_edge(data, level, step=PHASE_STEP):
    """The first ref edge of a closed run, placed step behind the trim run's last fb edge."""
    last = measure("edges", data, "v(fb)", "--level", level, "--from", TRIM_FB_FROM, "--to", TRIM_STOP)["last_s"]
    first = last + step
    if first + RELEASE < TRIM_FB_FROM:
        raise BenchError("the trim run gave no fb edge late enough to release ctrl before it")
    return first


def pump_enable(data, first):
    """pump_en must rise just after the first shifted edge, so that this edge makes the first decision that acts."""
    enable = measure("edges", data, "v(pump_en)", "--level", supply() / 2)["first_s"]
    if not first < enable < first + PUMP_EN_LATE:
        raise BenchError(f"pump_en rose {1e9 * (enable - first):.3f} ns after the first shifted ref edge")
    return enable


def write_start(band, ve, error):
    write_constants("start.txt", {"band": band, "n": DIVIDE, "ve_v": ve, "freq_err_ppm": error,
                                  "phase_step_ps": 1e12 * PHASE_STEP, "release_ns": 1e9 * RELEASE})


def suffix(step):
    return "" if step == PHASE_STEP else f"_{'m' if step < 0 else 'p'}{round(1e12 * abs(step))}ps"


def step_tables(step):
    """tables/ for PHASE_STEP, else a copy whose start.txt names this step, so that both signs can run at once."""
    if step == PHASE_STEP:
        return tables()
    copy = folder() / f"tables{suffix(step)}"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(tables(), copy)
    start = (copy / "start.txt").read_text()
    shifted = re.sub(r"(?m)^phase_step_ps = \S+$", f"phase_step_ps = {1e12 * step:.9g}", start)
    if shifted == start:
        raise BenchError("tables/start.txt gives no phase_step_ps")
    (copy / "start.txt").write_text(shifted)
    return copy


def dn_weight(band, ve):
    """A dn window's charge over an up window's in the operating band at V_e, from tables/pump.txt."""
    rows = sorted((row["ve_v"], row["q_up_fc"], row["q_dn_fc"]) for row in read_rows(tables() / "pump.txt")
                  if row["band"] == band)
    if len(rows) < 2:
        raise BenchError(f"tables/pump.txt has fewer than two rows for band {band}")
    upper = next((index for index in range(1, len(rows) - 1) if ve < rows[index][0]), len(rows) - 1)
    (ve0, up0, dn0), (ve1, up1, dn1) = rows[upper - 1], rows[upper]
    fraction = min(max((ve - ve0) / (ve1 - ve0), 0.0), 1.0)
    return (dn0 + fraction * (dn1 - dn0)) / (up0 + fraction * (up1 - up0))


def settle_measure(wave, start, weight, stop=None):
    window = ["--from", start] + ([] if stop is None else ["--to", stop])
    return measure("settle", wave, "v(ref)", "v(fb)", "v(up)", "--level", supply() / 2, *window, "--dn-weight", weight)


def model_settle(step=PHASE_STEP, weight=1.0, length=None):
    """The model's response to the same step, read by txmeas settle like the settling run, over length from the
    first shifted edge if given, since the fitted recovery and the lock point depend on the window."""
    wave = folder() / f"model_step{suffix(step)}.txt"
    first = model_step(step_tables(step), wave).get("first_ref_ns")
    if first is None:
        raise BenchError("txloop step printed no first_ref_ns")
    stop = None if length is None else 1e-9 * first + length + 5e-9
    return settle_measure(wave, 1e-9 * first - 1e-9, weight, stop)


def settling_run(band, fitted, timing, vstart, data, step=PHASE_STEP):
    """One settling run and the model on the same step; the figures of a step other than PHASE_STEP carry its sign
    in their names (t_rec_ns_m100ps), and settle_err_pct of each step is returned."""
    tag = suffix(step)
    first = first_shifted_edge(data, supply() / 2, step)
    weight = dn_weight(band, fitted_ve(fitted, DIVIDE * FB_HZ)[0])
    report(f"settle_dn_weight{tag}", weight, 5)
    recovery = 1e-9 * model_settle(step, weight)["tau_rec_ns"]
    length = min(max(RECOVERY_SPAN * recovery, CLOSED_SHORTEST), CLOSED_LONGEST)
    predicted = model_settle(step, weight, length)
    for name in ("t_cross_ns", "t_rec_ns", "tau_rec_ns", "balance_last10", "lock_point_ps"):
        report(f"model_{name}{tag}", predicted[name], 4)

    stop = first + length + 5e-9
    params = {**band_params(band), **fitted, **timing, "vstart": vstart, "tref": first - 25e-12}
    simulate(f"settle{tag}", deck(SETTLE_DECK, params, stop, SETTLE_STEP, f"settle{tag}.txt", SETTLE_SAVE,
                                  SETTLE_DATA))
    closed = folder() / f"settle{tag}.txt"
    report(f"settle_pump_en_delay_ps{tag}", 1e12 * (pump_enable(closed, first) - first), 4)
    report(f"settle_ns{tag}", 1e9 * length, 4)

    end = stop - 1e-12
    settle = settle_measure(closed, first - 1e-9, weight)
    lock = measure("lock", closed, "v(ref)", "v(fb)", "--level", supply() / 2, "--cycles", LOCK_CYCLES,
                   "--from", end - (LOCK_CYCLES + 0.5) * REF_PERIOD, "--to", end)
    for name in ("t_cross_ns", "t_rec_ns", "tau_rec_ns", "balance_peak", "balance_last10", "balance_end",
                 "lock_point_ps"):
        report(f"{name}{tag}", settle[name], 4)
    report(f"start_err_ps{tag}", settle["start_err_ps"], 3)
    report(f"lock_err_ps{tag}", lock["lock_err_ps"], 3)
    report(f"lock_mean_ps{tag}", lock["lock_mean_ps"], 3)
    report(f"lock_slope_ps{tag}", lock["lock_slope_ps"], 3)
    differences = [abs(predicted[name] - settle[name]) / settle[name] for name in ("t_cross_ns", "tau_rec_ns")]
    return 100 * max(differences)


def settling_runs(band, fitted, timing, vstart, data):
    """The settling run on a step of each sign, side by side, with the model's agreement the worse of the two."""
    with concurrent.futures.ThreadPoolExecutor(len(STEPS)) as pool:
        runs = {step: pool.submit(settling_run, band, fitted, timing, vstart, data, step) for step in STEPS}
    failures = [str(run.exception()) for run in runs.values() if run.exception()]
    if failures:
        raise BenchError("; ".join(failures))
    errors = {step: run.result() for step, run in runs.items()}
    report("settle_err_pct_pos", errors[PHASE_STEP], 3)
    report("settle_err_pct_neg", errors[-PHASE_STEP], 3)
    report("settle_err_pct", max(errors.values()), 3)


# transistor run: ten reference cycles from the trimmed state, ref moved by the same step

def transistor_run(band, vstart, data):
    first = first_shifted_edge(data, supply() / 2)
    stop = first + (TRACK_CYCLES + 0.75) * REF_PERIOD
    params = {"vstart": vstart, "tref": first - 25e-12, **band_params(band)}
    simulate("track", deck(LOOP_DECK, params, stop, TRACK_STEP, "track.txt", TRACK_SAVE, TRACK_DATA, [RING]))
    run = folder() / "track.txt"
    report("tr_pump_en_delay_ps", 1e12 * (pump_enable(run, first) - first), 4)

    level = supply() / 2
    track = measure("track", run, "v(ref)", "v(fb)", "v(up)", "--level", level, "--from", first - 1e-9,
                    "--margin", MARGIN_PS)
    count = measure("divider", run, "v(fb)", "v(xpll.win)", "ring", "--level", level, "--clk-level", 0,
                    "--from", first - 1e-9)
    current = measure("mean", run, "i(vdd)", "--from", first, "--to", stop - 1e-12)["mean"]
    report("tr_cycles", track["cycles"], 3)
    report("tr_start_err_ps", track["start_err_ps"], 4)
    report("tr_end_err_ps", track["end_err_ps"], 4)
    report("tr_correction_ps", track["correction_ps"], 4)
    report("tr_sign_errors", track["sign_errors"], 3)
    report("tr_count_min", count["count_min"], 3)
    report("tr_count_max", count["count_max"], 3)
    report("tr_count_err", max(abs(count["count_min"] - DIVIDE), abs(count["count_max"] - DIVIDE)), 3)
    report("power_mw", -1000 * supply() * current, 4)


def loop():
    started = time.time()
    bbpd, leak, pump, tuning = block_modules()
    trimmed = concurrent.futures.Future()

    def transistors(band, fitted, vguess, vc_top):
        try:
            result = secant(lambda v, i: transistor_trim_run(band, v, i), vguess, PPM_PER_VOLT, "trim",
                            first_step=scaled_step(fitted))
            ve = vc_top - result[0]
            report("trim_ve_mv", 1000 * ve, 5)
            if not WINDOW[0] <= ve <= WINDOW[1]:
                raise BenchError(f"the trimmed V_e of {ve:.4f} V in band {band} lies outside the control window "
                                 f"of {WINDOW[0]} to {WINDOW[1]} V")
            trimmed.set_result(result)
        except BaseException as error:
            trimmed.set_exception(error)
            raise
        vstart, _, _, data = result
        transistor_run(band, vstart, data)

    def settling(band, fitted, collects):
        failures = []
        for name, run, collect in collects:
            try:
                collect(run.result())
            except BenchError as error:
                failures.append(f"{name}: {error}")
        if failures:
            raise BenchError("; ".join(failures))

        ring_steps(band, fitted)

        vtrim, terror, tcount, tdata = trimmed.result()
        report("trim_runs", tcount)
        report("trim_err_ppm", terror, 3)
        report("vstart_mv", 1000 * vtrim, 6)
        timing = divider_timing(tdata)
        for name, value in timing.items():
            report(f"fit_{name}_cycles", value, 4)

        vstart, error, count, data = settle_trim(band, fitted, timing)
        report("settle_trim_runs", count)
        report("settle_trim_err_ppm", error, 3)
        write_start(band, fitted["vc_top"] - vstart, error)

        # the pull-in starts from the settle trim alone, so it runs beside the settling runs
        with concurrent.futures.ThreadPoolExecutor(1) as side:
            pulled = side.submit(pullin.pullin, band, fitted, timing, vstart, data)
            settling_runs(band, fitted, timing, vstart, data)
        pulled.result()

    # the band search and the fit run one after the other, and the rest waits on them, except the detector
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        detector = pool.submit(bbpd.bbpd_run)
        band, preset = operating_point()
        report("loop_band", band)
        report("preset_ve_mv", 1000 * preset, 5)
        leakage = pool.submit(leak.leak_band_run, band)
        fitted = fit_ring(band, simulate("fit", compose(tuning.VCO_DECK, tuning.fit_control(band))))
        ve, _ = fitted_ve(fitted, DIVIDE * FB_HZ)
        report("fit_ve_mv", 1000 * ve, 5)

        # longest first: the transistor run's chain, the pumps, then the settling chain that waits on them
        chain = pool.submit(transistors, band, fitted, fitted["vc_top"] - ve, fitted["vc_top"])
        periods = {overdrive: 1 / fitted_frequency(fitted, overdrive)[0] for overdrive in pump.POINTS}
        pumps = pool.submit(pump.pump_run, 0, band, periods)
        collects = [("pump", pumps, lambda log: pump.pump(log, (band,))),
                    ("bbpd", detector, bbpd.bbpd),
                    ("leak", leakage, lambda log: leak.leak_band(log, band))]
        settle = pool.submit(settling, band, fitted, collects)
    failures = [str(future.exception()) for future in (chain, settle) if future.exception()]
    if failures:
        raise BenchError("; ".join(dict.fromkeys(failures)))
    report("loop_wall_min", (time.time() - started) / 60, 3)
