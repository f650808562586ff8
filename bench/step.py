import concurrent.futures

from common import ROOT, BenchError, compose, folder, measure, report, simulate, values, workers, write_table
from search import search_band
from tuning import BANDS, band_frequency, band_overdrive

STEP_DECK = "bench/tb_step.sp"
TARGETS_MHZ = (800, 400)
WINDOW = (0.2, 0.6)

# from the first cycle with the pumps on to the last whole one
STEP_FROM = 40e-9
STEP_TO = 281e-9
FIT = ("dtp_ppm", "ratio_pct", "dti_ppm", "t0_ps", "drift_ppm", "dtp_sign_ok", "dti_sign_ok", "fit_rms_ppm")


def operating_bands(table, preset_ve):
    """The band that ctrl's search picks for each target with vctl at the preset level, from the tuning table.

    The table holds every band at the ends of the control window, so each trial band's frequency at the preset
    V_e is interpolated between them, except in bands 0 and 31, which the table also holds at that V_e."""
    return {mhz: search_band(lambda band: band_frequency(table, band, preset_ve), mhz) for mhz in TARGETS_MHZ}


def step_run(_=None, frequencies=TARGETS_MHZ, bands=None, overdrives=None):
    """tb_step at the given targets, 800 and 400 MHz or either alone, in one ngspice process, each in its band
    from its V_e in the tuning table (the trim's start)."""
    if not (ROOT / STEP_DECK).exists():
        raise BenchError(f"{STEP_DECK} does not exist yet")
    order = list(TARGETS_MHZ)
    if not frequencies or list(frequencies) != [mhz for mhz in order if mhz in frequencies]:
        raise BenchError(f"{STEP_DECK} runs 800 and 400 MHz or either alone, not {frequencies}")
    if bands is None or overdrives is None or any(mhz not in bands or mhz not in overdrives for mhz in frequencies):
        raise BenchError(f"{STEP_DECK} needs the band and the table's V_e of {', '.join(map(str, frequencies))} MHz")
    params = {"targetfrom": order.index(frequencies[0]), "targetto": order.index(frequencies[-1]) + 1}
    for mhz in frequencies:
        params[f"band{mhz}"] = bands[mhz]
        params[f"ve{mhz}"] = overdrives[mhz]
    name = "step" if len(frequencies) == 2 else f"step{frequencies[0]}"
    return simulate(name, compose(STEP_DECK, params=params))


def drift_ratio_pct(fit):
    """The fit's drift as a share of the integral step, 100*|drift|/dTi."""
    if not fit["dti_ppm"] > 0:
        raise BenchError(f"an integral step of {fit['dti_ppm']} ppm gives the drift no scale")
    return 100 * abs(fit["drift_ppm"]) / fit["dti_ppm"]


def trimmed_overdrive(found, mhz):
    """V_e in V that the deck trimmed to for mhz, which must lie inside the control window."""
    if f"ve_{mhz}_mv" not in found:
        raise BenchError(f"{STEP_DECK} printed no ve_{mhz}_mv")
    overdrive = found[f"ve_{mhz}_mv"] / 1000
    if not WINDOW[0] <= overdrive <= WINDOW[1]:
        raise BenchError(f"{mhz} MHz needs V_e = {overdrive:.4f} V in its band, outside the control window of "
                         f"{WINDOW[0]} to {WINDOW[1]} V")
    return overdrive


def fit_steps(data, label=None):
    """txmeas step's fit of one waveform file, with every figure that the bench reads."""
    fit = measure("step", data, "v(outp)", "v(ref)", "v(up)", "--from", STEP_FROM, "--to", STEP_TO)
    missing = [name for name in FIT if name not in fit]
    if missing:
        case = f" for {label}" if label else ""
        raise BenchError(f"txmeas step printed no {', '.join(missing)}{case}")
    return fit


def step(log=None, frequencies=TARGETS_MHZ, bands=None):
    """Steps fitted by txmeas from the waveforms and ref that tb_step wrote, into tables/step.txt."""
    if bands is None or any(mhz not in bands for mhz in frequencies):
        raise BenchError(f"the step fit needs the band of each of {', '.join(map(str, frequencies))} MHz")
    if log is None:
        paths = [folder() / "step.log"] if (folder() / "step.log").exists() else \
            [folder() / f"step{mhz}.log" for mhz in frequencies]
        if not all(path.exists() for path in paths):
            raise BenchError(f"{STEP_DECK} left no log")
        log = "\n".join(path.read_text() for path in paths)
    found = values(log)
    rows = []
    for mhz in frequencies:
        data = folder() / f"tb_step_{mhz}.txt"
        if not data.exists():
            raise BenchError(f"{STEP_DECK} wrote no {data.name}")
        overdrive = trimmed_overdrive(found, mhz)
        fit = fit_steps(data)

        report(f"dtp_ppm_{mhz}", fit["dtp_ppm"], 4)
        report(f"ratio_pct_{mhz}", fit["ratio_pct"], 4)
        report(f"dtp_sign_ok_{mhz}", fit["dtp_sign_ok"], 1)
        report(f"dti_sign_ok_{mhz}", fit["dti_sign_ok"], 1)
        report(f"fit_rms_ppm_{mhz}", fit["fit_rms_ppm"], 3)
        report(f"drift_ppm_{mhz}", fit["drift_ppm"], 3)
        report(f"drift_ratio_pct_{mhz}", drift_ratio_pct(fit), 3)
        report(f"step_ve_mv_{mhz}", 1000 * overdrive, 4)
        rows.append((1e6 / fit["t0_ps"], bands[mhz], overdrive, fit["dtp_ppm"], fit["dti_ppm"], fit["drift_ppm"]))
    write_table("step.txt", ["f_mhz", "band", "ve_v", "dtp_ppm", "dti_ppm", "drift_ppm"], rows)


# held cases at the ends of the window, in the lowest and highest bands

END_CASES = tuple((band, overdrive) for band in (BANDS[0], BANDS[-1]) for overdrive in WINDOW)
HELD = ("tper_hold_ps", "ve_hold_mv", "vctl_hold_mv")


def case_label(band, overdrive):
    """b0_ve020 for band 0 at V_e = 0.2 V, as the deck names its waveform file."""
    return f"b{band}_ve{round(100 * overdrive):03d}"


def held_run(band, overdrive):
    """tb_step with vctl held at V_e = overdrive in one band, the window two of the ring's own periods there."""
    if not (ROOT / STEP_DECK).exists():
        raise BenchError(f"{STEP_DECK} does not exist yet")
    params = {"hold": 1, "bandhold": band, "vehold": overdrive}
    return simulate(f"step_{case_label(band, overdrive)}", compose(STEP_DECK, params=params))


def held_step(band, overdrive, log):
    """The steps of one held case fitted by txmeas, printed with the case's label; returns its row of ends.txt."""
    label = case_label(band, overdrive)
    found = values(log)
    missing = [name for name in HELD if name not in found]
    if missing:
        raise BenchError(f"{STEP_DECK} printed no {', '.join(missing)} for {label}")
    if abs(found["ve_hold_mv"] - 1000 * overdrive) > 0.01:
        raise BenchError(f"{STEP_DECK} held V_e at {found['ve_hold_mv']} mV for {label}")
    data = folder() / f"tb_step_{label}.txt"
    if not data.exists():
        raise BenchError(f"{STEP_DECK} wrote no {data.name}")
    fit = fit_steps(data, label)

    report(f"ratio_pct_{label}", fit["ratio_pct"], 4)
    report(f"dtp_ppm_{label}", fit["dtp_ppm"], 4)
    report(f"dtp_sign_ok_{label}", fit["dtp_sign_ok"], 1)
    report(f"dti_sign_ok_{label}", fit["dti_sign_ok"], 1)
    report(f"fit_rms_ppm_{label}", fit["fit_rms_ppm"], 3)
    report(f"drift_ratio_pct_{label}", drift_ratio_pct(fit), 3)
    report(f"f_mhz_{label}", 1e6 / fit["t0_ps"], 5)
    report(f"vctl_mv_{label}", found["vctl_hold_mv"], 4)
    return (band, overdrive, 1e6 / fit["t0_ps"], fit["dtp_ppm"], fit["dti_ppm"], fit["ratio_pct"], fit["drift_ppm"])


def held_steps(cases=END_CASES):
    """Every held case in a process of its own, fitted and written to tables/ends.txt. A case that cannot be run or
    fitted prints no figures and fails the bench once the others are done."""
    failures = []
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max(1, min(workers(), len(cases)))) as pool:
        runs = {case: pool.submit(held_run, *case) for case in cases}
    for case, run in runs.items():
        try:
            rows.append(held_step(*case, run.result()))
        except BenchError as error:
            failures.append(str(error))
    if rows:
        write_table("ends.txt", ["band", "ve_v", "f_mhz", "dtp_ppm", "dti_ppm", "ratio_pct", "drift_ppm"], rows)
    if failures:
        raise BenchError("; ".join(failures))
