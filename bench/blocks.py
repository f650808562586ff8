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
import search
import step
import temphold
import tuning
from common import BenchError, environment, report, tables, times, workers


def operating_points(table, top, middle):
    """The band and the tuning table's V_e of each target, as ctrl's search picks the band at the preset level."""
    preset = top - middle
    bands = step.operating_bands(table, preset)
    report("preset_ve_mv", 1000 * preset, 4)
    for mhz, band in bands.items():
        report(f"band_{mhz}", band, 2)
    return bands, {mhz: step.band_overdrive(table, band, mhz) for mhz, band in bands.items()}


def preset_and_ends():
    """vc_top and vc_mid (V) from the preset level's run, and the log of the end bands tuned at its V_e."""
    top, middle = search.preset_level()
    return top, middle, tuning.middle_run(top - middle)


def blocks():
    failures = []
    futures = {}
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        # longest first, except the preset level, which the end bands' run at vc_mid waits for, and the step and
        # pump runs wait for both it and the tuning table
        if environment("SIGNOFF_PROCESS") == model.JITTER_PROCESS:
            futures["noise"] = pool.submit(noise.noise_run, 0)
        futures["preset"] = pool.submit(preset_and_ends)
        for index in range(workers()):
            futures[f"tune{index}"] = pool.submit(tuning.tuning_run, index)
        futures["bbpd"] = pool.submit(bbpd.bbpd_run, 0)
        futures["leak"] = pool.submit(leak.leak_run, 0)

        bands = pump_bands = None
        try:
            top, middle, ends = futures["preset"].result()
            table = tuning.tuning([futures[f"tune{index}"].result() for index in range(workers())], ends, top, middle)
            bands, overdrives = operating_points(table, top, middle)
            pump_bands = list(dict.fromkeys(bands.values()))
            # a target's runs are the longer the faster its band
            for mhz in step.TARGETS_MHZ:
                futures[f"step{mhz}"] = pool.submit(step.step_run, 0, (mhz,), bands, overdrives)
                if f"pump{bands[mhz]}" not in futures:
                    futures[f"pump{bands[mhz]}"] = pool.submit(pump.pump_run, 0, bands[mhz],
                                                               pump.ring_periods(table, bands[mhz]), f"pump{bands[mhz]}")
        except BenchError as error:
            failures.append(str(error))

    # figures and tables, in the order that they depend on each other
    def post(names, function):
        try:
            function([futures[name].result() for name in names])
        except BenchError as error:
            failures.append(str(error))

    if bands is None:
        failures.append("the step and pump runs have no band without the tuning table and the preset level")
    else:
        post(["step800", "step400"], lambda logs: step.step("\n".join(logs), bands=bands))
        post([f"pump{band}" for band in pump_bands], lambda logs: pump.pump("\n".join(logs), pump_bands))
        post(["step800"], lambda _: pump.split_steps())
    post(["bbpd"], lambda logs: bbpd.bbpd(logs[0]))
    post(["leak"], lambda logs: leak.leak(logs[0]))
    if "noise" in futures:
        post(["noise"], lambda logs: noise.noise(logs[0]))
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
