import bisect
import re
import shutil

from common import BenchError, folder, measure, read_rows, report, simulate, supply, tables, values
from model import txloop

# The pull-in run is the settling deck entered through ctrl's relock, so that the pumps take over at b = 4 from
# the largest frequency error that acquisition hands off.

START_ERROR = 0.0035
GEAR = 4
HANDOFF_CYCLES = 4
WINDOW = 10
# the end slope and balance take twice the window, because at b = 4 the dither alone tilts a ten-cycle fit by up
# to 3 ps a cycle
END_WINDOW = 20
LOCK_STEPS = 2
MODEL_CYCLES = 600
SHORTEST_CYCLES = 60
LONGEST = 3.6e-6
LENGTH_SCALE = 1.25
# after lock the integral path's overshoot keeps the decisions one-sided for up to about 50 cycles
HOLD_CYCLES = 50
EARLIEST_RELEASE = 30e-9
REF_DELAY = 25e-12


def start_sign(offset_ps):
    """+1 to start with the ring fast, -1 slow: the sign whose correction the detector's offset opposes.

    A negative offset decides up at zero skew, which raises the frequency, so the ring then starts fast."""
    return 1 if offset_ps < 0 else -1


def read_wave(path, columns):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames, time first."""
    lines = path.read_text().split("\n")
    header = lines[0].split() if lines else []
    missing = [name for name in ("time", *columns) if name not in header]
    if missing:
        raise BenchError(f"{path.name} has no column {', '.join(missing)}")
    places = [header.index(name) for name in ("time", *columns)]
    data = [[] for _ in places]
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        try:
            row = [float(words[place]) for place in places]
        except (IndexError, ValueError):
            raise BenchError(f"{path.name} has an unreadable row: {line.strip()}")
        for values, value in zip(data, row):
            values.append(value)
    if len(data[0]) < 2:
        raise BenchError(f"{path.name} holds fewer than two samples")
    return data


def rising(time, values, level):
    edges = []
    for index in range(1, len(time)):
        low, high = values[index - 1], values[index]
        if low < level <= high:
            edges.append(time[index - 1] + (level - low) * (time[index] - time[index - 1]) / (high - low))
    return edges


def value_at(time, values, at):
    index = bisect.bisect_left(time, at)
    if index == 0 or index >= len(time):
        raise BenchError(f"no sample around {1e9 * at:.3f} ns")
    t0, t1 = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


def decisions(time, ref, fb, up, level, start, period):
    """(ref edges, phase errors, signs) from the ref edge at start on, each error from fb's nearest rising edge and
    each sign from up half a reference period after its edge, as txmeas settle reads them."""
    fb_edges = rising(time, fb, level)
    edges, errors, signs = [], [], []
    for edge in rising(time, ref, level):
        if edge < start or edge + period / 2 > time[-1]:
            continue
        index = bisect.bisect_left(fb_edges, edge)
        near = [fb_edges[i] - edge for i in (index - 1, index) if 0 <= i < len(fb_edges)]
        if not near or min(map(abs, near)) > period / 2:
            raise BenchError(f"no fb edge within half a period of the ref edge at {1e9 * edge:.3f} ns")
        edges.append(edge)
        errors.append(min(near, key=abs))
        signs.append(1 if value_at(time, up, edge + period / 2) > level else -1)
    return edges, errors, signs


def lock_track(errors, width, window=WINDOW):
    """(first locked cycle or None, falls, lock point).

    The lock point is the mean error over the last window. The loop is first locked at the cycle that starts a
    window whose errors all lie within width of it, and every later return beyond width is a fall."""
    if len(errors) < window:
        raise BenchError(f"the run gave {len(errors)} decisions, fewer than the {window} that lock needs")
    point = sum(errors[-window:]) / window
    inside = [abs(error - point) <= width for error in errors]
    first = next((k for k in range(len(errors) - window + 1) if all(inside[k:k + window])), None)
    if first is None:
        return None, 0, point
    falls = sum(1 for k in range(first + 1, len(inside)) if inside[k - 1] and not inside[k])
    return first, falls, point


def end_balance(signs, window=WINDOW):
    """Mean of up (+1) less dn (-1) over the last window of decisions."""
    if len(signs) < window:
        raise BenchError(f"the run gave {len(signs)} decisions, fewer than {window}")
    return sum(signs[-window:]) / window


def run_length(model_lock, period):
    """The transistor run from its first decision: the model's lock time with a quarter more, and two windows."""
    cycles = max(SHORTEST_CYCLES, LENGTH_SCALE * model_lock / period + HOLD_CYCLES)
    return min(cycles * period, LONGEST)


def fb_delay(data, frequency, level, divide, start, stop):
    """Delay of the fitted divider's fb edge after the ring has run a whole number of divide cycles."""
    last = measure("edges", data, "v(fb)", "--level", level, "--from", start, "--to", stop)["last_s"]
    whole = int(last * frequency / divide)
    return last - whole * divide / frequency


def place_ref(frequency, delay, divide, error, handoff, earliest):
    """tref such that the ref edge at the first decision, handoff after tref, leads fb's edge by error."""
    period = divide / frequency
    edge = delay
    while edge - error - handoff - REF_DELAY < earliest:
        edge += period
    return edge - error - handoff - REF_DELAY


def model_pullin(band_tables, sign, cycles, level, period):
    """txloop's relock from the same start, as (its figures, first decision, ref edges, errors, signs)."""
    own = folder() / "pullin_tables"
    shutil.rmtree(own, ignore_errors=True)
    shutil.copytree(band_tables, own)
    text = (band_tables / "start.txt").read_text()
    if "freq_err_ppm" not in values(text):
        raise BenchError("tables/start.txt gives no freq_err_ppm")
    lines = [f"freq_err_ppm = {sign * 1e6 * START_ERROR:.9g}" if line.startswith("freq_err_ppm") else line
             for line in text.split("\n")]
    (own / "start.txt").write_text("\n".join(lines))

    wave = folder() / "model_pullin.txt"
    printed, failure = txloop("step", "--tables", own, "--wave", wave, "--cycles", cycles, "--relock")
    if failure:
        raise BenchError(failure)
    printed = dict(printed)
    if printed.get("pump_en_ns") is None:
        raise BenchError("txloop step --relock printed no pump_en_ns")
    time, ref, fb, up = read_wave(wave, ("v(ref)", "v(fb)", "v(up)"))
    first = 1e-9 * printed["pump_en_ns"]
    return (printed, first, *decisions(time, ref, fb, up, level, first - 1e-9, period))


def pullin(band, fitted, timing, vstart, data):
    """The pull-in run after the settling run, from the settle trim's vstart and its run data."""
    import loop

    level = supply() / 2
    period = loop.REF_PERIOD
    target = loop.DIVIDE * loop.FB_HZ
    offset = values((tables() / "bbpd.txt").read_text()).get("offset_ps")
    if offset is None:
        raise BenchError("tables/bbpd.txt gives no offset_ps")
    sign = start_sign(offset)
    report("pullin_sign", sign, 1)

    # the model's relock from the same start, whose first phase error the run takes over
    model, model_first, model_edges, model_errors, model_signs = model_pullin(tables(), sign, MODEL_CYCLES, level,
                                                                                       period)
    step = read_rows(tables() / "step.txt", ("dtp_ppm",))[0]
    width = LOCK_STEPS * GEAR * 1e-6 * step["dtp_ppm"] * period
    reach = int(LONGEST / period)
    locked, _, _ = lock_track(model_errors[:reach], width)
    if locked is None:
        raise BenchError(f"the model's pull-in did not hold within {1e12 * width:.1f} ps in {1e6 * LONGEST:g} us")
    length = run_length(model_edges[locked] - model_first, period)

    # start vctl moved from the trimmed one along the fitted ring, and ref placed on the fitted divider's edges
    ve_trim, _ = loop.fitted_ve(fitted, target)
    ve_start, _ = loop.fitted_ve(fitted, target * (1 + sign * START_ERROR))
    vpull = vstart - (ve_start - ve_trim)
    trimmed = loop.DIVIDE * 1e6 * measure("freq", data, "v(fb)", "--level", level, "--from", loop.TRIM_FB_FROM,
                                          "--to", loop.TRIM_STOP)["freq_mhz"]
    delay = fb_delay(data, trimmed, level, loop.DIVIDE, loop.TRIM_FB_FROM, loop.TRIM_STOP)
    handoff = HANDOFF_CYCLES * period
    tref = place_ref(trimmed * (1 + sign * START_ERROR), delay, loop.DIVIDE, model_errors[0], handoff,
                     EARLIEST_RELEASE - loop.RELEASE)
    first = tref + REF_DELAY + handoff
    stop = first + length + 5e-9

    # align is not wired in the fitted divider, so ref is placed where the model's alignment left fb
    params = {**loop.band_params(band), **fitted, **timing, "vstart": vpull, "tref": tref, "relock": supply()}
    text = loop.deck(loop.SETTLE_DECK, params, stop, loop.SETTLE_STEP, "pullin.txt", loop.SETTLE_SAVE,
                     loop.SETTLE_DATA, ["rusage time"])
    # at ff the operating point failed to converge from vprop's default guess, and the transient operating point
    # that ngspice then took put vctl at 0.742 V against an initial condition of 0.846 V
    if text.count("\n.control\n") != 1:
        raise BenchError("the pull-in deck has no single control block to set vprop's guess before")
    text = text.replace("\n.control\n", f"\n.nodeset v(vprop)={vpull:.9g}\n.control\n")
    log = simulate("pullin", text)
    start = read_wave(folder() / "pullin.txt", ("v(vctl)",))[1][0]
    report("pullin_vctl_start_mv", 1000 * start, 5)

    # a run from the wrong vctl gives no figures, so that every pull-in row fails while the other rows stand
    if abs(start - vpull) > 1e-3:
        print(f"the pull-in run started with vctl at {start:.4f} V against {vpull:.4f} V, so it gives no figures",
              flush=True)
        return
    run = folder() / "pullin.txt"
    analysis = re.search(r"(?m)^Total analysis time \(seconds\) = (\S+)", log)
    if not analysis:
        raise BenchError("the pull-in run's log gives no analysis time")
    report("pullin_ns", 1e9 * length, 4)
    report("pullin_analysis_s", float(analysis[1]), 4)

    figures(run, first, stop, width, model, model_first, model_edges, model_errors, model_signs)


def figures(run, first, stop, width, model, model_first, model_edges, model_errors, model_signs):
    """The pull-in run's figures from its data, beside the model's from the same start."""
    import loop

    level = supply() / 2
    period = loop.REF_PERIOD
    target = loop.DIVIDE * loop.FB_HZ
    start = measure("freq", run, "v(fb)", "--level", level, "--from", loop.TRIM_FB_FROM, "--to", first - 1e-9)
    report("pullin_start_err_ppm", 1e6 * (loop.DIVIDE * 1e6 * start["freq_mhz"] / target - 1), 4)
    report("pullin_pump_en_delay_ps", 1e12 * (loop.pump_enable(run, first) - first), 4)

    time, ref, fb, up = read_wave(run, ("v(ref)", "v(fb)", "v(up)"))
    edges, errors, signs = decisions(time, ref, fb, up, level, first - 1e-9, period)
    end = stop - 1e-12
    held = measure("lock", run, "v(ref)", "v(fb)", "--level", level, "--cycles", WINDOW,
                   "--from", end - (WINDOW + 0.5) * period, "--to", end)
    tilt = measure("lock", run, "v(ref)", "v(fb)", "--level", level, "--cycles", END_WINDOW,
                   "--from", end - (END_WINDOW + 0.5) * period, "--to", end)
    report("pullin_first_err_ps", 1e12 * errors[0], 4)
    report("model_pullin_first_err_ps", 1e12 * model_errors[0], 4)
    report("pullin_cycles", len(errors), 3)
    report("pullin_lock_err_ps", held["lock_err_ps"], 3)
    report("pullin_lock_mean_ps", held["lock_mean_ps"], 3)
    report("pullin_slope_ps", tilt["lock_slope_ps"], 3)
    report("pullin_balance", end_balance(signs, END_WINDOW), 3)
    report("pullin_lock_width_ps", 1e12 * width, 3)
    model_end = model_first + end - first
    model_held = measure("lock", folder() / "model_pullin.txt", "v(ref)", "v(fb)", "--level", level, "--cycles",
                         END_WINDOW, "--from", model_end - (END_WINDOW + 0.5) * period, "--to", model_end)
    report("model_pullin_slope_ps", model_held["lock_slope_ps"], 3)
    report("model_pullin_balance", end_balance(model_signs[:len(signs)], END_WINDOW), 3)

    # the model judged on the same number of cycles; its own lock flag needs three windows at b = 1
    model_locked, model_falls, _ = lock_track(model_errors[:len(errors)], width)
    if model_locked is not None:
        report("model_pullin_lock_ns", 1e9 * (model_edges[model_locked] - model_first), 4)
        report("model_pullin_lock_falls", model_falls, 3)
    if model.get("locked_ns") is not None:
        report("model_pullin_locked_ns", model["locked_ns"] - model["pump_en_ns"], 5)
        report("model_pullin_locked_falls", model["lock_falls"], 3)

    locked, falls, point = lock_track(errors, width)
    report("pullin_lock_point_ps", 1e12 * point, 4)
    # a run that never locks leaves pullin_hold unmeasured, which fails it, and keeps the other rows' figures
    if locked is None:
        print(f"the pull-in run never held its phase within {1e12 * width:.1f} ps of its end for {WINDOW} cycles, "
              "so it gives no time to lock and no count of falls", flush=True)
        return
    report("pullin_lock_ns", 1e9 * (edges[locked] - first), 4)
    report("pullin_lock_falls", falls, 3)
