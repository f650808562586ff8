#!/usr/bin/env python3

import argparse
import concurrent.futures
import sys

import bbpd
import leak
import loop
import model
import noise
import pump
import step
import temphold
import tuning
from common import BenchError, environment, tables, times, workers


def simulations():
    """Every ngspice run of the blocks bench as (name, function, argument), the longest first."""
    runs = [(f"step{mhz}", lambda mhz: step.step_run(0, (mhz,)), mhz) for mhz in (800, 400)]
    if environment("SIGNOFF_PROCESS") == model.JITTER_PROCESS:
        runs.append(("noise", noise.noise_run, 0))
    runs += [(f"tune{index}", tuning.tuning_run, index) for index in range(workers())]
    runs += [("pump", pump.pump_run, 0), ("leak", leak.leak_run, 0), ("bbpd", bbpd.bbpd_run, 0)]
    return runs


def blocks():
    runs = simulations()
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        futures = {name: pool.submit(function, argument) for name, function, argument in runs}

    # figures and tables, in the order that they depend on each other
    failures = []

    def post(names, function):
        try:
            logs = [futures[name].result() for name in names]
            function(logs if len(logs) > 1 or names[0].startswith("tune") else logs[0])
        except BenchError as error:
            failures.append(str(error))

    post([name for name in futures if name.startswith("tune")], tuning.tuning)
    post(["step800", "step400"], lambda logs: step.step("\n".join(logs)))
    post(["pump"], pump.pump)
    post(["step800"], lambda _: pump.split_steps())
    post(["bbpd"], bbpd.bbpd)
    post(["leak"], leak.leak)
    if "noise" in futures:
        post(["noise"], noise.noise)
    try:
        model.model_blocks(tables())
    except BenchError as error:
        failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", action="store_true")
    parser.add_argument("--temphold", action="store_true")
    arguments = parser.parse_args()
    try:
        if arguments.loop:
            loop.loop()
        elif arguments.temphold:
            temphold.temp_hold(temphold.temphold_run())
        else:
            blocks()
    except BenchError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    finally:
        times()
    return 0


if __name__ == "__main__":
    sys.exit(main())
