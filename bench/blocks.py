#!/usr/bin/env python3

import argparse
import concurrent.futures
import sys

import loop
import step
import tuning
from common import BenchError, workers


def blocks():
    jobs = [(step.step_run, 0)] + [(tuning.tuning_run, index) for index in range(workers())]
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        futures = [pool.submit(job, argument) for job, argument in jobs]
    failures = []
    try:
        tuning.tuning([future.result() for future in futures[1:]])
    except BenchError as error:
        failures.append(str(error))
    try:
        futures[0].result()
        step.step()
    except BenchError as error:
        failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", action="store_true")
    arguments = parser.parse_args()
    try:
        loop.loop() if arguments.loop else blocks()
    except BenchError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
