#!/usr/bin/env python3

import argparse
import concurrent.futures
import csv
import hashlib
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings/txclk_crossings.toml"
OUT = pathlib.Path("build/crossings")

# corner of the configuration, the temperature and supply it is moved to, and what each crossing crosses
CROSSINGS = {
    "ss_m40C_1v71": ("ss_125C_1v71", -40, 1.71, "slow transistors, cold, low supply"),
    "ff_125C_1v71": ("ff_m40C_1v89", 125, 1.71, "fast transistors, hot, low supply"),
    "ff_m40C_1v89_rc_high": ("ff_m40C_1v89_rc_high", -40, 1.89, "fast transistors, resistors and capacitors high"),
    "ss_125C_1v71_rc_low": ("ss_125C_1v71_rc_low", 125, 1.71, "slow transistors, resistors and capacitors low"),
}

# the sign-off corners themselves, run only on request to tell a crossing's failure from one already known
REFERENCES = {
    "tt_27C_1v80": ("tt_27C_1v80", 27, 1.80, "sign-off corner"),
    "ss_125C_1v71": ("ss_125C_1v71", 125, 1.71, "sign-off corner"),
    "ff_m40C_1v89": ("ff_m40C_1v89", -40, 1.89, "sign-off corner"),
}


# the ends of temperature at each sign-off corner, with its own supply and passives
ENDS = {
    "tt_m40C_1v80": ("tt_27C_1v80", -40, 1.80, "typical transistors, cold"),
    "tt_125C_1v80": ("tt_27C_1v80", 125, 1.80, "typical transistors, hot"),
    "ss_m40C_1v71": ("ss_125C_1v71", -40, 1.71, "slow transistors, cold, low supply"),
    "ss_125C_1v71": ("ss_125C_1v71", 125, 1.71, "sign-off corner"),
    "ff_m40C_1v89": ("ff_m40C_1v89", -40, 1.89, "sign-off corner"),
    "ff_125C_1v89": ("ff_m40C_1v89", 125, 1.89, "fast transistors, hot, high supply"),
}

PLACES = {**CROSSINGS, **REFERENCES, **ENDS}

# held step cases at the window's ends in the lowest and highest bands, and the points of the finer tuning table
END_LABELS = [f"b{band}_ve{round(100 * overdrive):03d}" for band in (0, 31) for overdrive in (0.2, 0.6)]
CURVE_POINTS = (0.2, 0.3, 0.4, 0.5, 0.6)


def exactly(value):
    return value, value


def within(value, tolerance):
    return value - tolerance, value + tolerance


# each bench with its blocks, the files and cells that its result rests on, and its judged figures as
# (name, least, greatest)
BENCHES = {
    "tb_bbpd": {
        "blocks": ["bbpd"],
        "inputs": ["bench/tb_bbpd.sp"],
        "cells": ["bbpd"],
        # a skew inside the 3 ps offset budget may decide either way, so signs are judged at 10 ps and more
        "checks": [*[(f"sign_p{skew}ps", *exactly(1)) for skew in (10, 100)],
                   *[(f"sign_m{skew}ps", *exactly(0)) for skew in (10, 100)],
                   ("t_resolve_p1ps_ns", None, 1.0),
                   ("t_resolve_m1ps_ns", None, 1.0),
                   ("offset_ps", -3.0, 3.0),
                   ("skew_error_ps", None, 0.5)],
    },
    "tb_pump": {
        "blocks": ["pump_i", "pump_p"],
        "inputs": ["bench/tb_pump.sp"],
        "cells": ["pump_i", "pump_p", "lpf", "vco"],
        "checks": [("q_sign_ok", *exactly(1)),
                   ("q_win_fc", 1.0, None),
                   ("q_win_fc_040", 1.0, None),
                   ("q_win_fc_060", 1.0, None),
                   ("q_dn_up_ratio", 0.9, 1.1),
                   ("dvprop_dn_up_ratio_040", 0.9, 1.1),
                   ("tau_vprop_ns_020", None, 0.5),
                   ("tau_vprop_ns_040", None, 0.5),
                   ("tau_vprop_ns_060", None, 0.5)],
    },
    "tb_fll": {
        "blocks": ["pump_i"],
        "inputs": ["bench/tb_fll.sp"],
        "cells": ["pump_i", "pump_p", "lpf", "vco"],
        "checks": [("fll_ok", *exactly(1))],
    },
    "tb_lpf": {
        "blocks": ["lpf"],
        "inputs": ["bench/tb_lpf.sp"],
        "cells": ["lpf"],
        "checks": [("lpf_c_pf", 200.0, 400.0),
                   ("lpf_step_c_pf", 200.0, 400.0),
                   ("plate_m2_ratio", *within(2, 0.02))],
    },
    "tb_vco": {
        "blocks": ["vco"],
        "inputs": ["bench/tb_vco.sp"],
        "cells": ["vco"],
        "checks": [("f_b0_ve020_mhz", None, 400.0),
                   ("f_b31_ve060_mhz", 800.0, None),
                   ("f_b0_ve040_mhz", None, 400.0),
                   ("f_b31_ve040_mhz", 800.0, None),
                   *[(f"f_b{band}_ve0{point}_mhz", 0.0, None) for band in (0, 16, 31) for point in (20, 40, 60)],
                   ("monotonic_b16", *exactly(1))],
    },
    "tb_cml2cmos": {
        "blocks": ["cml2cmos"],
        "inputs": ["bench/tb_cml2cmos.sp"],
        "cells": ["cml2cmos", "presc23"],
        "checks": [("duty_400_pct", 42.0, 58.0),
                   ("duty_800_pct", 42.0, 58.0),
                   *[(f"duty_{case}_pct", 0.0, 100.0) for case in (300, 1200, 1450, "half_swing_800",
                                                                  "low_common_mode_800")]],
    },
    "tb_presc23": {
        "blocks": ["presc23"],
        "inputs": ["bench/tb_presc23.sp"],
        "cells": ["cml2cmos", "presc23"],
        "checks": [check for mhz in (100, 250, 800, 1200, 1750) for check in (
                   (f"ratio_mc0_{mhz}", *exactly(2)),
                   (f"ratio_mc1_{mhz}", *exactly(3)),
                   (f"ratio_mix_{mhz}", *exactly(2.5)),
                   (f"bad_cycles_mc0_{mhz}", *exactly(0)),
                   (f"bad_cycles_mc1_{mhz}", *exactly(0)),
                   (f"bad_cycles_mix_{mhz}", *exactly(0)))],
    },
    "tb_swallow": {
        "blocks": ["swallow"],
        "inputs": ["bench/tb_swallow.sp"],
        "cells": ["swallow"],
        "checks": [check for mhz in (400, 480) for check in (
                   (f"bad_periods_{mhz}", *exactly(0)),
                   (f"clk_per_fb_n16_{mhz}", *within(8, 0.125)),
                   (f"clk_per_fb_n15_{mhz}", *within(7, 0.125)),
                   (f"win_clk_n16_{mhz}", *within(1, 0.15)),
                   (f"win_clk_n15_{mhz}", *within(1, 0.15)),
                   (f"win_start_clk_n16_{mhz}", *within(2, 0.3)),
                   (f"win_start_clk_n15_{mhz}", *within(2, 0.3)),
                   (f"fb_duty_n16_{mhz}_pct", 40.0, 60.0),
                   (f"fb_duty_n15_{mhz}_pct", 40.0, 60.0),
                   (f"mc_clk_n15_{mhz}", *within(1, 0.15)),
                   (f"mc_max_n16_{mhz}_mv", None, 171.0))],
    },
    # the rows int_ratio (6.25 % +-30 %) and prop_step (300 ppm +-30 %) of the specification, held at the ends
    "ratio_ends": {
        "blocks": ["pump_i", "pump_p", "vco"],
        "inputs": ["bench/tb_step.sp", "bench/step.py", "bench/tuning.py", "bench/common.py", "model/measure.cpp"],
        "cells": ["pump_i", "pump_p", "lpf", "vco"],
        "crossings": ENDS,
        "checks": [check for label in END_LABELS for check in (
                   (f"ratio_pct_{label}", 4.375, 8.125),
                   (f"dtp_ppm_{label}", 210.0, 390.0))],
    },
    "tuning_curves": {
        "blocks": ["vco"],
        "inputs": ["bench/tb_vco.sp", "bench/tuning.py", "bench/tb_temphold.sp", "bench/search.py",
                   "bench/common.py"],
        "cells": ["pump_i", "pump_p", "lpf", "vco"],
        "crossings": REFERENCES,
        "checks": [("tuning_points", *exactly(32 * len(CURVE_POINTS))),
                   ("preset_ve_mv", None, None)],
    },
    "leak": {
        "blocks": ["pump_i", "pump_p", "vco"],
        "inputs": ["bench/tb_leak.sp", "bench/leak.py", "bench/common.py"],
        "cells": ["pump_i", "pump_p", "lpf", "vco"],
        "checks": [("leak_pct", None, 10.0),
                   ("leak_max_na", 0.0, None)],
    },
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:at|from)=.*)?\s*$")


def workers(requested=None):
    """At most two ngspice processes at once, fewer on a small machine."""
    allowed = max(1, min(2, (os.cpu_count() or 1) // 4))
    return allowed if requested is None else max(1, min(requested, 2))


def digest(bench):
    """Hash of every file that the bench's result rests on: configuration, bench files and cells.

    Comments in SPICE files are left out, so that mending a comment does not make a run stale."""
    files = [ROOT / CONFIG, *(ROOT / name for name in BENCHES[bench]["inputs"]),
             *(ROOT / "spice" / f"{cell}.spice" for cell in BENCHES[bench]["cells"])]
    hasher = hashlib.sha256()
    for path in files:
        hasher.update(path.name.encode())
        if not path.exists():
            hasher.update(b"missing")
        elif path.suffix in (".sp", ".spice"):
            hasher.update(netlist(path.read_text()).encode())
        else:
            hasher.update(path.read_bytes())
    return hasher.hexdigest()[:12]


def netlist(text):
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"\s\$(\s.*)?$", "", line).strip() if not line.lstrip().startswith("*") else ""
        if line:
            lines.append(" ".join(line.split()))
    return "\n".join(lines)


def run_folder(bench, crossing):
    return OUT / "runs" / bench / crossing


def read_figures(log):
    figures = {}
    for line in log.split("\n"):
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            value = float(found[2])
        except ValueError:
            value = math.nan
        figures.setdefault(found[1].lower(), []).append(value)
    return figures


# one bench at one crossing

def simulate(bench, crossing):
    corner, temperature, supply, _ = PLACES[crossing]
    folder = run_folder(bench, crossing)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"temp={temperature}",
               "--at", f"vdd={supply}", "--out", str(folder / "signoff"), "-j", "1"]
    result = {"bench": bench, "crossing": crossing, "corner": corner, "temp": temperature, "vdd": supply,
              "digest": digest(bench), "started": time.strftime("%Y-%m-%d %H:%M:%S"), "errors": []}

    started = time.time()
    with open(folder / "signoff.log", "w") as output:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            result["errors"].append(f"signoff could not be started: {error}")
            process = None
        if process is not None:
            # wait4 gives the CPU time of signoff and of the ngspice run that it waited for
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            result["cpu_s"] = usage.ru_utime + usage.ru_stime
            if process.returncode:
                said = (folder / "signoff.log").read_text().strip().split("\n")[0]
                result["errors"].append(f"signoff sim exit code {process.returncode}: {said}")
    result["wall_s"] = time.time() - started

    # a deck bench writes run.log and a command bench command.log
    logs = sorted(path for name in ("run.log", "command.log")
                  for path in (folder / "signoff" / "spec" / bench).glob(f"*/{name}"))
    if len(logs) != 1:
        result["errors"].append(f"{len(logs)} run logs found where one was expected")
        result["figures"] = {}
    else:
        result["log"] = str(logs[0])
        result["figures"] = read_figures(logs[0].read_text(errors="replace"))
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# judgement, made again from the stored figures each time the summary is written

def derived(bench, figures):
    """Figures that the script computes from the bench's own, labelled as derived in the summary."""
    extra = {}
    if bench == "tb_pump" and "dvprop_up_mv_040" in figures and "dvprop_dn_mv_040" in figures:
        up, down = figures["dvprop_up_mv_040"][-1], figures["dvprop_dn_mv_040"][-1]
        extra["dvprop_dn_up_ratio_040"] = [down / up if up else math.nan]
    return extra


def judge(result):
    failures = list(result["errors"])
    if result["digest"] != digest(result["bench"]):
        failures.append("stale: the cells, the bench or the configuration changed after this run")
    figures = {**result["figures"], **derived(result["bench"], result["figures"])}
    for name, least, greatest in BENCHES[result["bench"]]["checks"]:
        values = figures.get(name)
        if not values:
            failures.append(f"{name} was not printed")
            continue
        for value in values:
            if not math.isfinite(value):
                failures.append(f"{name} has no value")
            elif (least is not None and value < least) or (greatest is not None and value > greatest):
                failures.append(f"{name} = {value:.5g} against {limits(least, greatest)}")
    return failures


def limits(least, greatest):
    if least is None and greatest is None:
        return "printed"
    if least == greatest:
        return f"{least:g}"
    if least is None:
        return f"at most {greatest:g}"
    if greatest is None:
        return f"at least {least:g}"
    return f"{least:g} to {greatest:g}"


def load_results():
    results = []
    for path in sorted((OUT / "runs").glob("*/*/result.json")):
        try:
            result = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise SystemExit(f"crossings: {path} is unreadable: {error}")
        if result.get("bench") in BENCHES:
            results.append(result)
    return results


def summary():
    """Write summary.md and figures.csv under build/crossings and return the number of failed crossing runs.

    Sign-off corners that were run for reference are shown beside the crossings and fail nothing. A bench with
    places of its own is judged at each of them and gets a table of its figures."""
    OUT.mkdir(parents=True, exist_ok=True)
    results = {(result["bench"], result["crossing"]): result for result in load_results()}
    shared = [bench for bench in BENCHES if "crossings" not in BENCHES[bench]]
    columns = list(CROSSINGS) + [name for name in REFERENCES if any((bench, name) in results for bench in shared)]
    failed = 0
    cpu = 0.0
    lines = ["# Crossing runs of txclk", "",
             f"Judged in the checkout of commit {commit()} at {time.strftime('%Y-%m-%d %H:%M:%S')}. A run whose cells, "
             "bench files or configuration differ from the checkout's is stale.", "",
             "| corner | crossing | process corner | temp (C) | vdd (V) |", "|---|---|---|---|---|"]
    for name in columns:
        corner, temperature, supply, about = PLACES[name]
        lines.append(f"| {name} | {about} | {corner} | {temperature} | {supply} |")
    lines += ["", "| bench | blocks | " + " | ".join(columns) + " |", "|---|---|" + "---|" * len(columns)]

    notes = []
    for bench in shared:
        cells = []
        for name in columns:
            result = results.get((bench, name))
            counted = name in CROSSINGS
            if result is None:
                cells.append("not run")
                if counted:
                    failed += 1
                    notes.append(f"- {bench} at {name}: not run")
                continue
            failures = judge(result)
            cpu += result.get("cpu_s", 0.0)
            cells.append("pass" if not failures else f"FAIL ({len(failures)})")
            if failures:
                failed += counted
                notes += [f"- {bench} at {name}: {failure}" for failure in failures]
        lines.append(f"| {bench} | {', '.join(BENCHES[bench]['blocks'])} | " + " | ".join(cells) + " |")

    for bench in BENCHES:
        if "crossings" in BENCHES[bench]:
            table, missed, places, seconds = own_places(bench, results)
            lines += table
            notes += missed
            failed += places
            cpu += seconds
    lines += ["", f"CPU time of the runs shown: {cpu / 60:.1f} min.", ""]
    lines += (["## Failures", "", *notes] if notes else ["Every judged figure was printed and met."]) + [""]
    (OUT / "summary.md").write_text("\n".join(lines))

    with open(OUT / "figures.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["bench", "crossing", "figure", "value", "derived"])
        for (bench, name), result in sorted(results.items()):
            for figure, values in sorted(result["figures"].items()):
                writer.writerows([bench, name, figure, f"{value:.6g}", ""] for value in values)
            for figure, values in sorted(derived(bench, result["figures"]).items()):
                writer.writerows([bench, name, figure, f"{value:.6g}", "yes"] for value in values)
    return failed


def own_places(bench, results):
    """The table of a bench that runs at places of its own, a judged figure a line and a place a column, with the
    failure notes, the number of places that failed and the CPU seconds of its runs. Every place counts."""
    places = list(BENCHES[bench]["crossings"])
    failed = 0
    lines = ["", f"## {bench}", "", "| figure | row | " + " | ".join(places) + " |",
             "|---|---|" + "---|" * len(places)]
    notes = []
    seconds = 0.0
    judged = {}
    for name in places:
        result = results.get((bench, name))
        if result is None:
            notes.append(f"- {bench} at {name}: not run")
            failed += 1
            continue
        judged[name] = result["figures"]
        seconds += result.get("cpu_s", 0.0)
        failures = judge(result)
        failed += bool(failures)
        notes += [f"- {bench} at {name}: {failure}" for failure in failures]
    for figure, least, greatest in BENCHES[bench]["checks"]:
        cells = []
        for name in places:
            values = judged.get(name, {}).get(figure)
            if name not in judged:
                cells.append("not run")
            elif not values:
                cells.append("none")
            else:
                inside = all(math.isfinite(value) and (least is None or value >= least)
                             and (greatest is None or value <= greatest) for value in values)
                cells.append(", ".join(f"{value:.4g}" for value in values) + ("" if inside else " (out)"))
        lines.append(f"| {figure} | {limits(least, greatest)} | " + " | ".join(cells) + " |")
    return lines, notes, failed, seconds


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return done.stdout.strip() or "unknown"


# the leakage bench, run by signoff as a command bench of the crossing configuration

def leak_bench():
    try:
        import leak
        from common import BenchError
    except ImportError as error:
        print(f"leak: the leakage bench is missing: {error}", file=sys.stderr)
        return 1
    try:
        # a crossing runs no tb_pump in the same folder, so the deck measures its own window charge
        leak.leak(leak.leak_run(charge=True))
    except BenchError as error:
        print(f"leak: {error}", file=sys.stderr)
        return 1
    return 0


# the held step cases and the finer tuning table, run by signoff as command benches

def ratio_ends_bench():
    try:
        import step
        from common import BenchError, times
    except ImportError as error:
        print(f"ratio_ends: the step bench is missing: {error}", file=sys.stderr)
        return 1
    return bench_command("ratio_ends", step.held_steps, BenchError, times)


def bench_command(name, function, error_type, times):
    """Exit code of a command bench: 1 with the bench's error on stderr, and its times printed either way."""
    try:
        function()
    except error_type as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    finally:
        times()
    return 0


def tuning_curves_bench():
    try:
        import search
        import tuning
        from common import BenchError, report, times, workers, write_constants
    except ImportError as error:
        print(f"tuning_curves: the tuning bench is missing: {error}", file=sys.stderr)
        return 1

    def curves():
        cases = tuning.tuning_cases(points=CURVE_POINTS)
        with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
            runs = [pool.submit(tuning.tuning_run, index, cases, "curve") for index in range(workers())]
            preset = pool.submit(search.preset_level)
        table = tuning.collect([run.result() for run in runs], cases)
        top, middle = preset.result()
        write_constants("preset.txt", {"vc_top_v": top, "vc_mid_v": middle, "preset_ve_v": top - middle})
        report("tuning_points", len(table), 4)
        report("preset_ve_mv", 1000 * (top - middle), 4)
        report("vco_fmin_mhz", min(table.values()), 4)
        report("vco_fmax_mhz", max(table.values()), 4)

    return bench_command("tuning_curves", curves, BenchError, times)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--crossing", action="append", choices=sorted(PLACES))
    parser.add_argument("--reference", action="store_true", help="run the sign-off corners as well")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--summary", action="store_true", help="judge the stored runs again without running")
    parser.add_argument("--leak", action="store_true", help="run the leakage bench inside signoff")
    parser.add_argument("--ratio-ends", action="store_true", help="run the held step cases inside signoff")
    parser.add_argument("--tuning-curves", action="store_true", help="run the finer tuning table inside signoff")
    arguments = parser.parse_args()
    if arguments.leak:
        return leak_bench()
    if arguments.ratio_ends:
        return ratio_ends_bench()
    if arguments.tuning_curves:
        return tuning_curves_bench()

    os.chdir(ROOT)
    benches = arguments.bench or list(BENCHES)

    if not arguments.summary:
        jobs = []
        for bench in benches:
            places = BENCHES[bench].get("crossings") or \
                list(CROSSINGS) + (list(REFERENCES) if arguments.reference or arguments.crossing else [])
            jobs += [(bench, name) for name in places if not arguments.crossing or name in arguments.crossing]
        started = time.time()
        count = workers(arguments.jobs)
        print(f"crossings: {len(jobs)} runs, {count} at once", flush=True)
        with concurrent.futures.ThreadPoolExecutor(count) as pool:
            futures = {pool.submit(simulate, bench, name): (bench, name) for bench, name in jobs}
            for future in concurrent.futures.as_completed(futures):
                result = future.result()
                failures = judge(result)
                state = "pass" if not failures else "; ".join(failures)
                print(f"{result['bench']} {result['crossing']}: {result['wall_s'] / 60:.1f} min, {state}", flush=True)
        print(f"crossings: wall time {(time.time() - started) / 60:.1f} min", flush=True)

    failed = summary()
    print(f"crossings: {failed} failed, summary in {OUT / 'summary.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
