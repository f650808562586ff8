from common import ROOT, BenchError, compose, environment, folder, measure, report, simulate, values, write_table

STEP_DECK = "bench/tb_step.sp"

# band 31 rather than 16 for 800 MHz at ss, where band 16 reaches it only beyond the window
STEP_BAND_LOW_BITS = {"ss": 1}

# from the first cycle with the pumps on to the last whole one
STEP_FROM = 40e-9
STEP_TO = 359e-9
FIT = ("dtp_ppm", "ratio_pct", "dti_ppm", "t0_ps", "drift_ppm", "dtp_sign_ok", "dti_sign_ok", "fit_rms_ppm")


def step_bands():
    """The bands that tb_step runs at 800 and 400 MHz at this corner."""
    return {800: 31 if STEP_BAND_LOW_BITS.get(environment("SIGNOFF_PROCESS"), 0) else 16, 400: 0}


def step_run(_=None, frequencies=(800, 400)):
    """tb_step at the given targets, 800 and 400 MHz or either alone, in one ngspice process."""
    if not (ROOT / STEP_DECK).exists():
        raise BenchError(f"{STEP_DECK} does not exist yet")
    order = [800, 400]
    if not frequencies or list(frequencies) != [mhz for mhz in order if mhz in frequencies]:
        raise BenchError(f"{STEP_DECK} runs 800 and 400 MHz or either alone, not {frequencies}")
    params = {"bd30": int(step_bands()[800] == 31), "targetfrom": order.index(frequencies[0]),
              "targetto": order.index(frequencies[-1]) + 1}
    name = "step" if len(frequencies) == 2 else f"step{frequencies[0]}"
    return simulate(name, compose(STEP_DECK, params=params))


def drift_ratio_pct(fit):
    """The fit's drift as a share of the integral step, 100*|drift|/dTi."""
    if not fit["dti_ppm"] > 0:
        raise BenchError(f"an integral step of {fit['dti_ppm']} ppm gives the drift no scale")
    return 100 * abs(fit["drift_ppm"]) / fit["dti_ppm"]


def step(log=None, frequencies=(800, 400)):
    """Steps fitted by txmeas from the waveforms and ref that tb_step wrote, into tables/step.txt."""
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
        if f"ve_{mhz}_mv" not in found:
            raise BenchError(f"{STEP_DECK} printed no ve_{mhz}_mv")
        fit = measure("step", data, "v(outp)", "v(ref)", "v(up)", "--from", STEP_FROM, "--to", STEP_TO)
        missing = [name for name in FIT if name not in fit]
        if missing:
            raise BenchError(f"txmeas step printed no {', '.join(missing)}")

        report(f"dtp_ppm_{mhz}", fit["dtp_ppm"], 4)
        report(f"ratio_pct_{mhz}", fit["ratio_pct"], 4)
        report(f"dtp_sign_ok_{mhz}", fit["dtp_sign_ok"], 1)
        report(f"dti_sign_ok_{mhz}", fit["dti_sign_ok"], 1)
        report(f"fit_rms_ppm_{mhz}", fit["fit_rms_ppm"], 3)
        report(f"drift_ppm_{mhz}", fit["drift_ppm"], 3)
        report(f"drift_ratio_pct_{mhz}", drift_ratio_pct(fit), 3)
        rows.append((1e6 / fit["t0_ps"], step_bands()[mhz], found[f"ve_{mhz}_mv"] / 1000, fit["dtp_ppm"],
                     fit["dti_ppm"], fit["drift_ppm"]))
    write_table("step.txt", ["f_mhz", "band", "ve_v", "dtp_ppm", "dti_ppm", "drift_ppm"], rows)
