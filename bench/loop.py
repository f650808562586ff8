import concurrent.futures
import time

from common import ROOT, BenchError, compose, environment, folder, measure, report, simulate, supply, tables, values
from common import workers, write_constants
from model import model_step

# trim and closed run of the loop
FB_HZ = 50e6
REF_PERIOD = 20e-9
TRIM_PPM = 20
TRIM_RUNS = 8
TRIM_STOP = 90e-9
TRIM_FROM = 30e-9
TRIM_FB_FROM = 20e-9
TRIM_STEADY_PPM = 200
DIVIDE = 16
PPM_PER_VOLT = -3.5e6
PHASE_STEP = 100e-12
RELEASE = -50e-9
PUMP_EN_LATE = 2e-9
CLOSED_SHORTEST = 30 * REF_PERIOD
CLOSED_LONGEST = 3e-6
LOCK_CYCLES = 10
STEP = "20p"

LOOP_DECK = "bench/tb_loop.sp"
COSIM = ROOT / "build/cosim/ctrl_cosim.so"
TRIM_SAVE = "save v(ref) v(fb) v(xpll.outp) v(xpll.outn) i(vdd)"
TRIM_DATA = "v(ref) v(fb) ring i(vdd)"
CLOSED_SAVE = "save v(ref) v(fb) v(up) v(pump_en) v(xpll.vctl) i(vdd)"
CLOSED_DATA = "v(ref) v(fb) v(up) v(pump_en) v(xpll.vctl) i(vdd)"

# operating band and first start vctl for 800 MHz at each process, read off the tuning table at V_e near 0.4 V
OPERATING = {"tt": (16, 0.720), "ss": (31, 0.640), "ff": (5, 0.770)}


def operating_point():
    process = environment("SIGNOFF_PROCESS")
    if process not in OPERATING:
        raise BenchError(f"no operating band for process {process}")
    return OPERATING[process]


def band_params(band):
    return {f"band{bit}": supply() * ((band >> bit) & 1) for bit in range(5)}


def loop_deck(params, stop, data, save, columns, extra=()):
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing; build it with make cosim")
    # ngspice cuts trtol to 1 when XSPICE devices are present, which adds half again as many time points.
    # xtrtol keeps the default of the block benches that the model is fitted to.
    control = ["set wr_singlescale", "set wr_vecnames", "set xtrtol=7", save, f"tran {STEP} {stop:.9g}", *extra,
               f"wrdata {data} {columns}"]
    return compose(LOOP_DECK, "\n".join(control), params).replace("$ROOT", str(ROOT))


# trim with ctrl in reset

def trim_run(band, vstart, index):
    data = folder() / f"trim{index}.txt"
    params = {"vstart": vstart, "tref": 1, **band_params(band)}
    deck = loop_deck(params, TRIM_STOP, data.name, TRIM_SAVE, TRIM_DATA, ["let ring = v(xpll.outp) - v(xpll.outn)"])
    simulate(f"trim{index}", deck)
    ring = measure("freq", data, "ring", "--level", 0, "--from", TRIM_FROM, "--to", TRIM_STOP)
    fb = measure("freq", data, "v(fb)", "--level", supply() / 2, "--from", TRIM_FB_FROM, "--to", TRIM_STOP)

    # a ring still starting in the window shows as a difference between its two halves
    middle = (TRIM_FROM + TRIM_STOP) / 2
    halves = [measure("freq", data, "ring", "--level", 0, "--from", start, "--to", stop)["freq_mhz"]
              for start, stop in ((TRIM_FROM, middle), (middle, TRIM_STOP))]
    if abs(halves[1] / halves[0] - 1) > 1e-6 * TRIM_STEADY_PPM:
        raise BenchError(f"the ring ran at {halves[0]:.3f} and then {halves[1]:.3f} MHz in the trim window")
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
        print(f"trim run {index}: vstart {vstart:.6f} V, ring {frequency / 1e6:.4f} MHz, {error:+.1f} ppm", flush=True)
        if abs(error) <= TRIM_PPM:
            return vstart, error, index + 1, data
        slope = PPM_PER_VOLT
        if len(points) > 1:
            (v0, e0), (v1, e1) = points[-2:]
            if v1 != v0 and (e1 - e0) / (v1 - v0) < 0:
                slope = (e1 - e0) / (v1 - v0)
        vstart -= error / slope
    raise BenchError(f"the start vctl did not trim to {TRIM_PPM} ppm in {TRIM_RUNS} runs")


def first_shifted_edge(data):
    """The first ref edge of the closed run, placed PHASE_STEP behind the trim run's last fb edge."""
    last = measure("edges", data, "v(fb)", "--level", supply() / 2, "--from", TRIM_FB_FROM, "--to", TRIM_STOP)["last_s"]
    first = last + PHASE_STEP
    if first + RELEASE < TRIM_FB_FROM:
        raise BenchError("the trim run gave no fb edge late enough to release ctrl before it")
    return first


# block tables and the model's step response

def characterise(band):
    """(name, run, collect) for each block bench whose table the model's step run reads.

    The model reads the tuning of every band, so the whole table is run, in one ngspice process beside the step bench."""
    try:
        import bbpd
        import leak
        import pump
        import step
        import tuning
    except ImportError as error:
        raise BenchError(f"the model's tables need a bench module that is missing: {error}")

    cases = tuning.tuning_cases()

    def tune():
        with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
            parts = [pool.submit(tuning.tuning_run, index, cases) for index in range(workers())]
        return [part.result() for part in parts]

    return [("tuning", tune, lambda logs: tuning.collect(logs, cases)),
            ("bbpd", bbpd.bbpd_run, bbpd.bbpd),
            ("step", lambda: step.step_run(0), step.step),
            ("pump", pump.pump_run, pump.pump),
            ("split", lambda: None, lambda _: pump.split_steps()),
            ("leak", leak.leak_run, leak.leak)]


def collect_tables(runs, futures):
    failures = []
    for (name, _, collect), future in zip(runs, futures):
        try:
            collect(future.result())
        except BenchError as error:
            failures.append(f"{name}: {error}")
    if failures:
        raise BenchError("; ".join(failures))


def read_constants(name):
    path = tables() / name
    if not path.exists():
        raise BenchError(f"tables/{name} was not written")
    return values(path.read_text())


def write_start(band, vstart, error):
    top = read_constants("ring.txt").get("vc_top_v")
    if top is None:
        raise BenchError("tables/ring.txt gives no vc_top_v")
    write_constants("start.txt", {"band": band, "n": DIVIDE, "ve_v": top - vstart, "freq_err_ppm": error,
                                  "phase_step_ps": 1e12 * PHASE_STEP, "release_ns": 1e9 * RELEASE})


def model_settle():
    """The model's response to the same step, read by txmeas settle like the transistor run."""
    wave = folder() / "model_step.txt"
    first = model_step(tables(), wave).get("first_ref_ns")
    if first is None:
        raise BenchError("txloop step printed no first_ref_ns")
    return measure("settle", wave, "v(ref)", "v(fb)", "v(up)", "--level", supply() / 2, "--from", 1e-9 * first - 1e-9)


# closed run

def closed_run(band, vstart, first, length):
    """The trim run again, with ref from two cycles before first and ctrl released so that it tracks from first on."""
    tref = first - 25e-12  # the pulse crosses vdd/2 half way up its 50 ps edge
    stop = first + length + 5e-9
    params = {"vstart": vstart, "tref": tref, **band_params(band)}
    simulate("closed", loop_deck(params, stop, "closed.txt", CLOSED_SAVE, CLOSED_DATA))
    closed = folder() / "closed.txt"

    # pump_en must rise just after the first shifted edge, so that this edge makes the first decision that acts
    enable = measure("edges", closed, "v(pump_en)", "--level", supply() / 2)["first_s"]
    if not first < enable < first + PUMP_EN_LATE:
        raise BenchError(f"pump_en rose {1e9 * (enable - first):.3f} ns after the first shifted ref edge")
    report("pump_en_delay_ps", 1e12 * (enable - first), 4)

    end = stop - 1e-12
    locked_from = end - (LOCK_CYCLES + 0.5) * REF_PERIOD
    settle = measure("settle", closed, "v(ref)", "v(fb)", "v(up)", "--level", supply() / 2, "--from", first - 1e-9)
    lock = measure("lock", closed, "v(ref)", "v(fb)", "--level", supply() / 2, "--cycles", LOCK_CYCLES,
                   "--from", locked_from, "--to", end)
    current = measure("mean", closed, "i(vdd)", "--from", locked_from, "--to", end)["mean"]
    return settle, lock, -supply() * current


def loop():
    started = time.time()
    band, vstart = operating_point()
    runs = characterise(band)
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        futures = [pool.submit(run) for _, run, _ in runs]
        vstart, error, count, data = trim(band, vstart)
    collect_tables(runs, futures)
    report("loop_band", band)
    report("trim_runs", count)
    report("trim_err_ppm", error, 3)
    report("vstart_mv", 1000 * vstart, 6)

    write_start(band, vstart, error)
    predicted = model_settle()
    for name in ("t_cross_ns", "t_rec_ns", "balance_last10", "lock_point_ps"):
        report(f"model_{name}", predicted[name], 4)

    first = first_shifted_edge(data)
    length = min(max(2e-9 * predicted["t_rec_ns"], CLOSED_SHORTEST), CLOSED_LONGEST)
    report("closed_ns", 1e9 * length, 4)
    settle, lock, power = closed_run(band, vstart, first, length)
    report("start_err_ps", settle["start_err_ps"], 3)
    report("lock_err_ps", lock["lock_err_ps"], 3)
    report("lock_mean_ps", lock["lock_mean_ps"], 3)
    report("lock_slope_ps", lock["lock_slope_ps"], 3)
    for name in ("t_cross_ns", "t_rec_ns", "balance_peak", "balance_last10", "balance_end", "lock_point_ps"):
        report(name, settle[name], 4)

    differences = [abs(predicted[name] - settle[name]) / settle[name] for name in ("t_cross_ns", "t_rec_ns")]
    report("settle_err_pct", 100 * max(differences), 3)
    report("power_mw", 1000 * power, 3)
    report("loop_wall_min", (time.time() - started) / 60, 3)
