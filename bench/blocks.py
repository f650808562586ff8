#!/usr/bin/env python3

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path.cwd()
TXMEAS = ROOT / "build/model/txmeas"
WORKERS = 2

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

# tuning table
BANDS = range(32)
WINDOW_ENDS = (0.2, 0.6)
VC_MID = 0.4


FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"unable to open input file|undefined parameter|too (few|many) parameters for subcircuit|"
                     r"^\s*\.?meas\w*\s.*failed|=\s*failed\s*$")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def folder():
    return pathlib.Path(environment("SIGNOFF_DIR"))


def supply():
    return float(environment("SIGNOFF_VDD"))


def compose(deck, control=None, params=None):
    """The deck with the corner's header and cells, its parameters overridden and, if given, a control block of ours."""
    path = ROOT / deck
    lines = path.read_text().split("\n")
    body = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    for line in lines[1:]:
        include = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if include:
            target = (path.parent / include[1]).resolve()
            if target.parent == ROOT / "spice" and target.name != "txclk.spice":
                continue
            line = f".include {target}"
        body.append(line)
    text = "\n".join(body)
    own = re.search(r"(?ims)^\.control\b.*?^\.endc\b\n?", text)
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b\n?", "", text)
    text = re.sub(r"(?im)^\.end\s*$", "", text)
    if control is not None:
        text = re.sub(r"(?im)^\.tran\b.*$", "", text)
    overrides = {"vdd": supply(), **(params or {})}
    text += "\n" + "\n".join(f".param {name}={value:.12g}" for name, value in overrides.items())
    control = f".control\n{control}\n.endc\n" if control is not None else own[0] if own else ""
    return f"{lines[0]}\n{text}\n{control}.end\n"


def simulate(name, text):
    """Run one deck in the run folder and return its log."""
    deck = folder() / f"{name}.sp"
    log = folder() / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder(), capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).split("\n") if FAILURE.search(line)]
    if done.returncode or failed:
        raise BenchError(f"ngspice failed on {deck}: {(failed or [f'exit code {done.returncode}'])[0].strip()}")
    return done.stdout


def measure(*args):
    if not TXMEAS.exists():
        raise BenchError(f"{TXMEAS} is missing; build it with cmake -S model -B build/model")
    done = subprocess.run([str(TXMEAS), *map(str, args)], capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"txmeas {' '.join(map(str, args))}: {done.stderr.strip()}")
    return values(done.stdout)


def values(text):
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", text):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found


def report(name, value, digits=4):
    if value is None or not math.isfinite(value):
        raise BenchError(f"{name} has no value")
    print(f"{name} = {value:.{digits}g}", flush=True)


# closed loop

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


# block figures

VCO_DECK = "bench/tb_vco.sp"
STEP_DECK = "bench/tb_step.sp"


def tuning_control(cases):
    """Threshold of the lvt load as tb_vco takes it, then one transient for each (band, V_e)."""
    lines = ["save v(outp) v(outn) v(vdd) v(probe_g) i(vtd)",
             "dc vtg 0 -1.2 -0.002",
             "let vsg_probe = v(vdd) - v(probe_g)",
             "let i_probe = abs(i(vtd))",
             "meas dc vsg_t find vsg_probe when i_probe=5.714e-7",
             "let top = v(vdd)[0] - vsg_t - 0.2",
             'set top = "$&top"']
    for band, overdrive in cases:
        bits = [(band >> bit) & 1 for bit in range(5)]
        lines += [f"alter vb{bit} dc = {bits[bit] * supply():.6g}" for bit in range(5)]
        lines += [f"let vnow = $top - {overdrive}", "alter vc dc = vnow", "alter vp dc = vnow",
                  "tran 10p 30n",
                  "let vdiff = v(outp) - v(outn)",
                  "meas tran ta when vdiff=0 rise=1 td=10n",
                  "meas tran tnext when vdiff=0 rise=2 td=10n",
                  "meas tran tb when vdiff=0 rise=last",
                  "let cycles = floor((tb - ta)/(tnext - ta) + 0.5)",
                  "let f = 1e-6*cycles/(tb - ta)",
                  f"echo tune {band} {overdrive} $&f"]
    return "\n".join(lines)


def tuning_cases():
    return [(band, overdrive) for band in BANDS for overdrive in WINDOW_ENDS] + [(band, VC_MID) for band in (0, 31)]


def tuning_run(index):
    return simulate(f"tune{index}", compose(VCO_DECK, tuning_control(tuning_cases()[index::WORKERS])))


def tuning(logs):
    table = {}
    for log in logs:
        for band, overdrive, frequency in re.findall(r"(?m)^tune (\d+) (\S+) (\S+)", log):
            table[int(band), float(overdrive)] = float(frequency)
    if len(table) != len(tuning_cases()) or not all(math.isfinite(value) and value > 0 for value in table.values()):
        raise BenchError(f"the tuning table has {len(table)} of {len(tuning_cases())} frequencies")
    low, high = WINDOW_ENDS
    for band in BANDS:
        print(f"band {band}: {table[band, low]:.1f} to {table[band, high]:.1f} MHz")
    report("vco_fmin_mhz", min(table[band, low] for band in BANDS))
    report("vco_fmax_mhz", max(table[band, high] for band in BANDS))
    overlap = min(100 * (table[band, high] - table[band + 1, low]) / (table[band, high] - table[band, low])
                  for band in BANDS if band + 1 in BANDS)
    report("band_overlap_pct", overlap, 3)
    report("vco_bottom_mid_mhz", table[0, VC_MID])
    report("vco_top_mid_mhz", table[31, VC_MID])


# band 31 rather than 16 for 800 MHz at ss, where band 16 reaches it only beyond the window
STEP_BAND_LOW_BITS = {"ss": 1}

# tb_step holds each sign for a reference cycle starting 0.5 ns after every multiple of 20 ns
STEP_CYCLE = 20e-9
STEP_OFFSET = 0.5e-9
STEP_FROM = 40e-9
STEP_TO = 359e-9


def step_run(_):
    if not (ROOT / STEP_DECK).exists():
        raise BenchError(f"{STEP_DECK} does not exist yet")
    return simulate("step", compose(STEP_DECK, params={"bd30": STEP_BAND_LOW_BITS.get(environment("SIGNOFF_PROCESS"), 0)}))


def with_reference(source, target):
    """Copy a wrdata file with a ref column whose rising edges start the tb_step cycles."""
    if not source.exists():
        raise BenchError(f"{STEP_DECK} wrote no {source.name}")
    lines = source.read_text().split("\n")
    rows = [lines[0].split() + ["ref"]]
    for line in lines[1:]:
        if line.strip():
            words = line.split()
            phase = (float(words[0]) - STEP_OFFSET) % STEP_CYCLE
            rows.append(words + [f"{supply() if phase < STEP_CYCLE / 2 else 0.0:.6g}"])
    target.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    return target


def step():
    for mhz in (800, 400):
        data = with_reference(folder() / f"tb_step_{mhz}.txt", folder() / f"step_{mhz}.txt")
        fit = measure("step", data, "v(outp)", "ref", "v(up)", "--from", STEP_FROM, "--to", STEP_TO)
        report(f"dtp_ppm_{mhz}", fit["dtp_ppm"], 4)
        report(f"ratio_pct_{mhz}", fit["ratio_pct"], 4)
        report(f"dtp_sign_ok_{mhz}", fit["dtp_sign_ok"], 1)
        report(f"dti_sign_ok_{mhz}", fit["dti_sign_ok"], 1)
        report(f"fit_rms_ppm_{mhz}", fit["fit_rms_ppm"], 3)


def blocks():
    jobs = [(step_run, 0)] + [(tuning_run, index) for index in range(WORKERS)]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(job, argument) for job, argument in jobs]
    failures = []
    try:
        tuning([future.result() for future in futures[1:]])
    except BenchError as error:
        failures.append(str(error))
    try:
        futures[0].result()
        step()
    except BenchError as error:
        failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", action="store_true")
    arguments = parser.parse_args()
    try:
        loop() if arguments.loop else blocks()
    except BenchError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
