#!/usr/bin/env python3

import argparse
import os
import pathlib
import re
import resource
import sys

from common import BenchError, measure, report, simulate, supply, values
import loop

# The settling run's +100 ps step on the whole loop on transistors (the drawn ring from its extraction, cml2cmos,
# presc23 and swallow in place of the fitted ring and divider), outside CI. It starts from the operating point of a
# finished loop bench run and uses that run's header and cells, so that both runs see the same netlist.

SAVE = "save v(ref) v(fb) v(up) v(pump_en) v(xpll.vctl) v(xpll.outp) v(xpll.outn) v(xpll.win)"
DATA = "v(ref) v(fb) v(up) v(pump_en) v(xpll.vctl) ring v(xpll.win)"
FIGURES = ("t_cross_ns", "t_rec_ns", "tau_rec_ns", "lock_point_ps", "lock_err_ps", "lock_slope_ps")
COMPARED = ("t_cross_ns", "tau_rec_ns")


def loop_run(run):
    """The loop bench's figures, and the vstart and waveform of its last transistor trim run, which the transistor
    run also starts from."""
    log = run / "command.log"
    if not log.exists():
        raise BenchError(f"{log} is missing; run the loop bench at this corner first")
    figures = values(log.read_text(errors="replace"))
    needed = ("loop_band", "trim_runs", "vstart_mv", "settle_ns", "settle_dn_weight", *FIGURES,
              *(f"model_{name}" for name in FIGURES[:4]))
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError(f"{log} gives no {', '.join(missing)}; the loop bench run did not finish")

    last = int(figures["trim_runs"]) - 1
    trim = run / f"trim{last}.sp"
    params = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", trim.read_text() if trim.exists() else ""))
    try:
        vstart = float(params["vstart"])
    except (KeyError, ValueError):
        raise BenchError(f"{trim} gives no vstart") from None
    if abs(1000 * vstart - figures["vstart_mv"]) > 1e-3:
        raise BenchError(f"{trim.name} starts at {vstart:.6f} V, not at the bench's vstart_mv")
    return figures, vstart, run / f"trim{last}.txt"


def corner_environment(run, out):
    """signoff's header, cells and ngspice settings of the loop bench run. The settings (ngbehavior=hsa among them)
    come from the .spiceinit that signoff writes beside the run's folders; without them the ring ran 0.2 % fast."""
    header = run / "header.spice"
    cells = run / "cells.spice"
    settings = run.parents[2] / "spice"
    for path in (header, cells, settings / ".spiceinit"):
        if not path.exists():
            raise BenchError(f"{path} is missing")
    vdd = re.search(r"(?m)^\.param vdd=(\S+)$", header.read_text())
    temp = re.search(r"(?m)^\.temp (\S+)$", header.read_text())
    if not (vdd and temp):
        raise BenchError(f"{header} sets no vdd or temperature")
    out.mkdir(parents=True, exist_ok=True)
    os.environ.update({"SIGNOFF_DIR": str(out.resolve()), "SIGNOFF_HEADER": str(header.resolve()),
                       "SIGNOFF_NETLIST": str(cells.resolve()), "SIGNOFF_VDD": vdd[1], "SIGNOFF_TEMP": temp[1],
                       "SIGNOFF_CORNER": run.name, "SPICE_USERINIT_DIR": str(settings.resolve()),
                       "OMP_NUM_THREADS": "1"})


def whole_run(figures, vstart, trim, cycles=None):
    band = int(figures["loop_band"])
    level = supply() / 2
    first = loop.first_shifted_edge(trim, level)
    length = 1e-9 * figures["settle_ns"] if cycles is None else cycles * loop.REF_PERIOD
    stop = first + length + 5e-9
    params = {"vstart": vstart, "tref": first - 25e-12, **loop.band_params(band)}

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulate("whole", loop.deck(loop.LOOP_DECK, params, stop, loop.TRACK_STEP, "whole.txt", SAVE, DATA, [loop.RING]))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    wave = loop.folder() / "whole.txt"
    report("whole_ns", 1e9 * length, 4)
    report("whole_cpu_s", cpu, 4)
    report("whole_pump_en_delay_ps", 1e12 * (loop.pump_enable(wave, first) - first), 4)

    count = measure("divider", wave, "v(fb)", "v(xpll.win)", "ring", "--level", level, "--clk-level", 0,
                    "--from", first - 1e-9)
    report("whole_count_min", count["count_min"], 3)
    report("whole_count_max", count["count_max"], 3)

    # the dn weight and the lock window are the settling run's own
    end = stop - 1e-12
    settle = loop.settle_measure(wave, first - 1e-9, figures["settle_dn_weight"])
    lock = measure("lock", wave, "v(ref)", "v(fb)", "--level", level, "--cycles", loop.LOCK_CYCLES,
                   "--from", end - (loop.LOCK_CYCLES + 0.5) * loop.REF_PERIOD, "--to", end)
    return {**{name: settle[name] for name in FIGURES[:4]}, **{name: lock[name] for name in FIGURES[4:]},
            "start_err_ps": settle["start_err_ps"], "balance_peak": settle["balance_peak"],
            "balance_end": settle["balance_end"]}


def compare(whole, figures):
    """The figures of the three runs side by side, and the other runs' distance from the whole run."""
    print(f"{'figure':<16}{'whole':>12}{'fitted':>12}{'model':>12}")
    for name in FIGURES:
        model = figures.get(f"model_{name}")
        shown = "-" if name in FIGURES[4:] or model is None else f"{model:.4g}"
        print(f"{name:<16}{whole[name]:>12.4g}{figures[name]:>12.4g}{shown:>12}")
    for name in FIGURES:
        report(f"whole_{name}", whole[name], 4)
    for name in ("start_err_ps", "balance_peak", "balance_end"):
        report(f"whole_{name}", whole[name], 4)
    for name in COMPARED:
        report(f"fitted_vs_whole_{name[:-3]}_pct", 100 * abs(figures[name] - whole[name]) / whole[name], 3)
        report(f"model_vs_whole_{name[:-3]}_pct", 100 * abs(figures[f"model_{name}"] - whole[name]) / whole[name], 3)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=pathlib.Path, help="folder of a finished loop bench run at one corner")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--cycles", type=float, help="reference cycles from the first shifted edge, for a trial")
    arguments = parser.parse_args()
    try:
        figures, vstart, trim = loop_run(arguments.run)
        corner_environment(arguments.run, arguments.out)
        whole = whole_run(figures, vstart, trim, arguments.cycles)
        compare(whole, figures)
    except BenchError as error:
        print(f"whole: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
