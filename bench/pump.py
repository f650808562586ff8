import math
import re

from common import BenchError, compose, report, simulate, tables, values, write_constants, write_table

PUMP_DECK = "bench/tb_pump.sp"

POINTS = (0.2, 0.4, 0.6)
NOMINAL_VE = 0.4
COLUMNS = ("i_s_ua", "q_up_fc", "q_dn_fc", "dvprop_up_mv", "dvprop_dn_mv", "f_ring_mhz")
CONSTANTS = ("cf_pf", "vc_mid_ve_mv", "preset_src_ua", "preset_snk_ua", "tau_vprop_ns_020", "tau_vprop_ns_040",
             "tau_vprop_ns_060", "pump_uw_040")


def pump_run(_=None, band=None, periods=None, name="pump"):
    """tb_pump in one band; periods in s by V_e set its windows, or else the deck times the ring in a run of its own."""
    if band is None:
        raise BenchError(f"{PUMP_DECK} needs its band")
    params = {"tableband": band}
    if periods is not None:
        if set(periods) != set(POINTS) or not all(period > 0 for period in periods.values()):
            raise BenchError(f"{PUMP_DECK} needs a ring period at each of {POINTS} V, not {periods}")
        params.update({f"tper0{round(100 * overdrive):02d}": periods[overdrive] for overdrive in POINTS})
    return simulate(name, compose(PUMP_DECK, params=params))


def ring_periods(table, band):
    """The ring's period in s at each V_e of tb_pump in one band, from the tuning table, linear between its points.

    These only time the windows: the deck scales each window's charge to two periods of the ring that it runs."""
    from tuning import band_frequency

    return {overdrive: 1e-6 / band_frequency(table, band, overdrive) for overdrive in POINTS}


def cases_of(bands):
    return [(band, overdrive) for band in bands for overdrive in POINTS]


def pump_cases(log, bands):
    """The (band, V_e) lines of tb_pump: I_S, the charge of one window and the vprop step, each for up and dn."""
    cases = {}
    for line in re.findall(r"(?m)^pump\s.*$", log):
        words = line.split()[1:]
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"unreadable line from {PUMP_DECK}: {line.strip()}")
        if len(numbers) != 2 + len(COLUMNS) or not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"unreadable line from {PUMP_DECK}: {line.strip()}")
        case = (round(numbers[0]), round(numbers[1], 3))
        if case in cases:
            raise BenchError(f"{PUMP_DECK} printed band {case[0]} at V_e {case[1]} V twice")
        cases[case] = dict(zip(COLUMNS, numbers[2:]))
    missing = [case for case in cases_of(bands) if case not in cases]
    if missing:
        raise BenchError(f"{PUMP_DECK} printed no line for " + ", ".join(f"band {b} at V_e {v} V" for b, v in missing))
    return cases


def match_pct(first, second):
    """100*|first/second - 1| for two magnitudes, each of which must show its direction's sign."""
    if not (first > 0 and second > 0):
        raise BenchError(f"a step of {first:.4g} against {second:.4g} goes the wrong way or not at all")
    return 100 * abs(first / second - 1)


def worst_match(cases, up, down):
    """The largest mismatch of up against dn over every case, with the case that gives it."""
    worst = None
    for case, row in cases.items():
        mismatch = match_pct(row[up], row[down])
        if worst is None or mismatch > worst[0]:
            worst = mismatch, case
    return worst


def pump(log, bands):
    """Both pumps at every case of tb_pump, into tables/pump.txt, tables/filter.txt and tables/vprop_steps.txt.

    The first band gives the steps that are printed and split in tables/step.txt."""
    cases = pump_cases(log, bands)
    found = values(log)
    missing = [name for name in CONSTANTS if name not in found]
    if missing:
        raise BenchError(f"{PUMP_DECK} printed no {', '.join(missing)}")
    if not all(row["i_s_ua"] > 0 for row in cases.values()):
        raise BenchError("the square-law device gave no current in some case")
    preset = min(found["preset_src_ua"], found["preset_snk_ua"])
    if not preset > 0:
        raise BenchError(f"the preset buffer drives {preset} uA into vctl")

    prop = worst_match(cases, "dvprop_up_mv", "dvprop_dn_mv")
    charge = worst_match(cases, "q_up_fc", "q_dn_fc")
    nominal = cases[bands[0], NOMINAL_VE]
    write_table("pump.txt", ["band", "ve_v", "i_s_ua", "q_up_fc", "q_dn_fc"],
                [(band, overdrive, cases[band, overdrive]["i_s_ua"], cases[band, overdrive]["q_up_fc"],
                  cases[band, overdrive]["q_dn_fc"]) for band, overdrive in cases_of(bands)])
    write_constants("filter.txt", {"cf_pf": found["cf_pf"], "vc_mid_ve_v": found["vc_mid_ve_mv"] / 1000,
                                   "preset_ua": preset})
    write_constants("vprop_steps.txt", {"dvprop_up_v": nominal["dvprop_up_mv"] / 1000,
                                        "dvprop_dn_v": nominal["dvprop_dn_mv"] / 1000})

    for name in ("dvprop_up_mv", "dvprop_dn_mv", "q_up_fc", "q_dn_fc"):
        report(name, nominal[name], 4)
    print(f"largest vprop step mismatch in band {prop[1][0]} at V_e of {prop[1][1]} V")
    report("prop_match_pct", prop[0], 3)
    print(f"largest charge mismatch in band {charge[1][0]} at V_e of {charge[1][1]} V")
    report("int_match_pct", charge[0], 3)
    report("q_win_min_fc", min(min(row["q_up_fc"], row["q_dn_fc"]) for row in cases.values()), 4)
    report("tau_vprop_ns", max(found[f"tau_vprop_ns_0{point}"] for point in (20, 40, 60)), 3)
    report("vc_mid_ve_mv", found["vc_mid_ve_mv"], 4)
    report("cf_pf", found["cf_pf"], 4)
    report("preset_ua", preset, 4)
    # the log holds each band's run, so the largest of their supplies, not the last band's
    powers = [float(value) for value in re.findall(r"(?m)^pump_uw_040\s*=\s*(\S+)", log)]
    if not powers or not all(math.isfinite(power) for power in powers):
        raise BenchError(f"{PUMP_DECK} printed no readable pump_uw_040")
    report("pump_uw", max(powers), 4)


def split_steps():
    """Each direction's proportional step in tables/step.txt, the fitted mean split as the vprop steps of up and dn.

    The step fit gives the mean of the two directions, and the model slews at each direction's own step from a
    start with vprop on vctl."""
    found = {}
    for name in ("vprop_steps.txt", "step.txt"):
        if not (tables() / name).exists():
            raise BenchError(f"the steps of each direction need tables/{name}")
    steps = re.findall(r"(?m)^dvprop_(up|dn)_v = (\S+)\s*$", (tables() / "vprop_steps.txt").read_text())
    for direction, value in steps:
        found[direction] = float(value)
    if set(found) != {"up", "dn"}:
        raise BenchError("tables/vprop_steps.txt gives no vprop step for up and dn")
    mean = (found["up"] + found["dn"]) / 2
    lines = (tables() / "step.txt").read_text().split("\n")
    rows = [lines[0] + " dtp_up_ppm dtp_dn_ppm"]
    for line in lines[1:]:
        if line.strip():
            dtp = float(line.split()[3])
            rows.append(f"{line} {dtp * found['up'] / mean:.9g} {dtp * found['dn'] / mean:.9g}")
    (tables() / "step.txt").write_text("\n".join(rows) + "\n")
