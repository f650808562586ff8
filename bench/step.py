import re

from common import ROOT, BenchError, compose, environment, folder, measure, report, simulate, supply, tables, values
from common import write_table

STEP_DECK = "bench/tb_step.sp"

# band 31 rather than 16 for 800 MHz at ss, where band 16 reaches it only beyond the window
STEP_BAND_LOW_BITS = {"ss": 1}

# tb_step holds each sign for a reference cycle starting 0.5 ns after every multiple of 20 ns
STEP_CYCLE = 20e-9
STEP_OFFSET = 0.5e-9
STEP_FROM = 40e-9
STEP_TO = 359e-9


def step_bands():
    """The bands that tb_step runs at 800 and 400 MHz at this corner."""
    return {800: 31 if STEP_BAND_LOW_BITS.get(environment("SIGNOFF_PROCESS"), 0) else 16, 400: 0}


def step_run(_):
    if not (ROOT / STEP_DECK).exists():
        raise BenchError(f"{STEP_DECK} does not exist yet")
    return simulate("step", compose(STEP_DECK, params={"bd30": STEP_BAND_LOW_BITS.get(environment("SIGNOFF_PROCESS"), 0)}))


def start_vctl(log):
    """The deck's trimmed vctl at 800 and 400 MHz, from its printed vctl_800_mv and vctl_400_mv."""
    found = {name: float(value) for name, value in re.findall(r"(?m)^(vctl_[48]00_mv)\s*=\s*(\S+)", log)}
    if set(found) != {"vctl_800_mv", "vctl_400_mv"}:
        raise BenchError(f"{STEP_DECK} printed no trimmed vctl")
    return {800: found["vctl_800_mv"] / 1000, 400: found["vctl_400_mv"] / 1000}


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


def step(log):
    """The fitted steps, with the fit's drift against the integral step (finding L2), into tables/step.txt."""
    ring = tables() / "ring.txt"
    if not ring.exists():
        raise BenchError("the step table needs vc_top from tables/ring.txt, which the tuning did not write")
    top = values(ring.read_text()).get("vc_top_v")
    if top is None:
        raise BenchError("tables/ring.txt gives no vc_top_v")
    vctl = start_vctl(log)
    rows = []
    for mhz in (800, 400):
        data = with_reference(folder() / f"tb_step_{mhz}.txt", folder() / f"step_{mhz}.txt")
        fit = measure("step", data, "v(outp)", "ref", "v(up)", "--from", STEP_FROM, "--to", STEP_TO)
        report(f"dtp_ppm_{mhz}", fit["dtp_ppm"], 4)
        report(f"ratio_pct_{mhz}", fit["ratio_pct"], 4)
        report(f"dtp_sign_ok_{mhz}", fit["dtp_sign_ok"], 1)
        report(f"dti_sign_ok_{mhz}", fit["dti_sign_ok"], 1)
        report(f"fit_rms_ppm_{mhz}", fit["fit_rms_ppm"], 3)
        report(f"drift_ppm_{mhz}", fit["drift_ppm"], 3)
        report(f"drift_ratio_pct_{mhz}", 100 * abs(fit["drift_ppm"]) / fit["dti_ppm"], 3)
        rows.append((1e6 / fit["t0_ps"], step_bands()[mhz], top - vctl[mhz], fit["dtp_ppm"], fit["dti_ppm"],
                     fit["drift_ppm"]))
    write_table("step.txt", ["f_mhz", "band", "ve_v", "dtp_ppm", "dti_ppm", "drift_ppm"], rows)
