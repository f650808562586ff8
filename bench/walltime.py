#!/usr/bin/env python3
"""Print the wall time of every bench run that signoff made, from the times of its command and log files."""
import sys
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: walltime.py build/signoff/NAME")
    spec = Path(sys.argv[1]) / "spec"
    runs = sorted(spec.glob("*/*/*.log.cmd"))
    if not runs:
        sys.exit(f"walltime: no bench run under {spec}")
    for started in runs:
        log = started.with_suffix("")
        if not log.exists():
            sys.exit(f"walltime: {log} is missing")
        seconds = log.stat().st_mtime - started.stat().st_mtime
        print(f"wall time {started.parent.parent.name} {started.parent.name}: {seconds:.0f} s")


if __name__ == "__main__":
    main()
