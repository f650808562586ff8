import time

from common import BenchError, compose, environment, folder, measure, report, simulate, supply

# trim and closed run of the loop
FB_HZ = 50e6
TRIM_PPM = 100
TRIM_RUNS = 8
TRIM_STOP = 90e-9
TRIM_FROM = 30e-9
TRIM_FB_FROM = 20e-9
DIVIDE = 16
PPM_PER_VOLT = -3.5e6
PHASE_STEP = 100e-12
ENABLE_LEAD = 5e-9
SETTLE_CYCLES = 20
LOCK_CYCLES = 10
STEP = "20p"

LOOP_DECK = "bench/tb_loop.sp"
LOOP_SAVE = "save v(ref) v(fb) v(xpll.outp) v(xpll.outn) v(xpll.vctl) i(vdd)"
LOOP_DATA = "v(ref) v(fb) ring v(xpll.vctl) i(vdd)"

# operating band and first start vctl for 800 MHz at each process, read off the tuning table at V_e near 0.4 V
OPERATING = {"tt": (16, 0.720), "ss": (31, 0.640), "ff": (5, 0.770)}


def operating_point():
    process = environment("SIGNOFF_PROCESS")
    if process not in OPERATING:
        raise BenchError(f"no operating band for process {process}")
    return OPERATING[process]


def band_params(band):
    return {f"band{bit}": supply() * ((band >> bit) & 1) for bit in range(5)}


def loop_control(stop, data):
    return "\n".join(["set wr_singlescale", "set wr_vecnames", LOOP_SAVE, f"tran {STEP} {stop:.9g}",
                      "let ring = v(xpll.outp) - v(xpll.outn)", f"wrdata {data} {LOOP_DATA}"])


def trim_run(band, vstart, index):
    data = folder() / f"trim{index}.txt"
    params = {"vstart": vstart, "tenable": 1, "tref": 1, **band_params(band)}
    simulate(f"trim{index}", compose(LOOP_DECK, loop_control(TRIM_STOP, data.name), params))
    ring = measure("freq", data, "ring", "--level", 0, "--from", TRIM_FROM, "--to", TRIM_STOP)
    fb = measure("freq", data, "v(fb)", "--level", supply() / 2, "--from", TRIM_FB_FROM, "--to", TRIM_STOP)
    if abs(ring["freq_mhz"] / fb["freq_mhz"] / DIVIDE - 1) > 0.01:
        raise BenchError(f"fb runs at {fb['freq_mhz']:.3f} MHz against a ring of {ring['freq_mhz']:.3f} MHz, not divided by {DIVIDE}")
    return ring["freq_mhz"] * 1e6, data


def trim(band, vstart):
    """Secant steps on the start vctl until the ring is within TRIM_PPM of 800 MHz with the pumps off."""
    points = []
    for index in range(TRIM_RUNS):
        frequency, data = trim_run(band, vstart, index)
        error = 1e6 * (frequency / (DIVIDE * FB_HZ) - 1)
        points.append((vstart, error))
        print(f"trim run {index}: vstart {vstart:.6f} V, ring {frequency / 1e6:.4f} MHz, {error:+.0f} ppm", flush=True)
        if abs(error) <= TRIM_PPM:
            return vstart, error, index + 1, data
        slope = PPM_PER_VOLT
        if len(points) > 1:
            (v0, e0), (v1, e1) = points[-2:]
            if v1 != v0 and (e1 - e0) / (v1 - v0) < 0:
                slope = (e1 - e0) / (v1 - v0)
        vstart -= error / slope
    raise BenchError(f"the start vctl did not trim to {TRIM_PPM} ppm in {TRIM_RUNS} runs")


def loop():
    started = time.time()
    band, vstart = operating_point()
    vstart, error, runs, data = trim(band, vstart)
    report("loop_band", band)
    report("trim_runs", runs)
    report("trim_err_ppm", error, 3)
    report("vstart_mv", 1000 * vstart, 6)

    # the closed run repeats the trim run until pump_en rises, so ref's first edge goes 100 ps behind
    # the trim run's last fb edge, and the loop starts 100 ps off lock
    last = measure("edges", data, "v(fb)", "--level", supply() / 2, "--from", TRIM_FB_FROM, "--to", TRIM_STOP)["last_s"]
    if last < TRIM_FB_FROM + ENABLE_LEAD:
        raise BenchError("the trim run gave no fb edge late enough to place ref on")
    first = last + PHASE_STEP
    tref = first - 25e-12  # the pulse crosses vdd/2 half way up its 50 ps edge
    tstop = first + (SETTLE_CYCLES + LOCK_CYCLES) * 20e-9 + 5e-9
    locked_from = first + SETTLE_CYCLES * 20e-9 - 10e-9
    params = {"vstart": vstart, "tref": tref, "tenable": tref - ENABLE_LEAD, **band_params(band)}
    simulate("closed", compose(LOOP_DECK, loop_control(tstop, "closed.txt"), params))
    closed = folder() / "closed.txt"
    end = tstop - 1e-12
    start = measure("lock", closed, "v(ref)", "v(fb)", "--level", supply() / 2, "--cycles", 2,
                    "--from", first - 1e-9, "--to", first + 30e-9)
    lock = measure("lock", closed, "v(ref)", "v(fb)", "--level", supply() / 2, "--cycles", LOCK_CYCLES,
                   "--from", locked_from, "--to", end)
    current = measure("mean", closed, "i(vdd)", "--from", locked_from, "--to", end)["mean"]
    report("start_err_ps", start["lock_err_ps"], 3)
    report("lock_err_ps", lock["lock_err_ps"], 3)
    report("lock_mean_ps", lock["lock_mean_ps"], 3)
    report("power_mw", -1000 * supply() * current, 3)
    report("loop_wall_min", (time.time() - started) / 60, 3)
