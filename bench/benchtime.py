#!/usr/bin/env python3
"""Print the wall and CPU time of every bench run that signoff made.

A command bench prints its own bench_wall_s and bench_cpu_s, its ngspice runs and model commands included. A deck
bench is one ngspice run, whose wall time comes from the times of its command and log files and whose CPU time is
ngspice's own analysis time, which leaves out the netlist's parsing."""
import re
import sys
from pathlib import Path


def figure(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    return float(found[-1]) if found else None


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: benchtime.py build/signoff/NAME")
    spec = Path(sys.argv[1]) / "spec"
    runs = sorted(spec.glob("*/*/*.log.cmd"))
    if not runs:
        sys.exit(f"benchtime: no bench run under {spec}")
    total_wall = total_cpu = 0.0
    for started in runs:
        log = started.with_suffix("")
        if not log.exists():
            sys.exit(f"benchtime: {log} is missing")
        text = log.read_text(errors="replace")
        label = f"{started.parent.parent.name} {started.parent.name}"
        wall = figure(text, "bench_wall_s")
        cpu = figure(text, "bench_cpu_s")
        if wall is None:
            wall = log.stat().st_mtime - started.stat().st_mtime
            analysis = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", text)
            cpu = sum(float(value) for value in analysis) if analysis else None
        if cpu is None:
            print(f"bench time {label}: wall {wall:.0f} s, CPU not printed")
            continue
        total_wall += wall
        total_cpu += cpu
        print(f"bench time {label}: wall {wall:.0f} s, CPU {cpu:.0f} s")
    print(f"bench time in all: CPU {total_cpu / 60:.1f} min over {len(runs)} runs")


if __name__ == "__main__":
    main()
