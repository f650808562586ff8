import math
import re

import search
from common import BenchError, compose, report, simulate, supply

TEMPHOLD_DECK = "bench/tb_temphold.sp"
COLD = -40
HOT = 125
TARGETS = (400, 800)
WINDOW = (0.2, 0.6)

# steps on V_e, with every simulated point kept inside the range where the ring still runs
SECANT_STEPS = 3
TOLERANCE = 1e-3
SIMULATED_RANGE = (0.1, 0.8)


def band_lines(band):
    return [f"alter vb{bit} dc = {supply() * ((band >> bit) & 1):.6g}" for bit in range(5)]


def level_control():
    """vc_top from the threshold probe and vc_mid from pump_i's preset replica, at each end of the range."""
    lines = ["save v(vdd) v(vctl) v(probe_g)"]
    for temp in (COLD, HOT):
        lines += [f"option temp={temp}", "alter rhold = 50", "alter vpre dc = 0", "op",
                  "let top = v(probe_g) - 0.2", 'set top = "$&top"',
                  "alter rhold = 1e12", f"alter vpre dc = {supply():.6g}", "op",
                  "let mid = v(vctl)", f"echo level {temp} $top $&mid", "destroy all"]
    return "\n".join(lines)


def frequency_control(cases):
    """One transient for each (temperature, band, vctl), measured as tuning.py does.

    The 20 ps step reads 0.1 % low at 900 MHz, against 10 ps, and halves the run."""
    lines = ["save v(outp) v(outn)"]
    for index, (temp, band, vctl) in enumerate(cases):
        lines += [f"option temp={temp}", *band_lines(band), f"alter vhold dc = {vctl:.6f}",
                  "tran 20p 24n",
                  "let vdiff = v(outp) - v(outn)",
                  "meas tran ta when vdiff=0 rise=1 td=8n",
                  "meas tran tnext when vdiff=0 rise=2 td=8n",
                  "meas tran tb when vdiff=0 rise=last",
                  "let cycles = floor((tb - ta)/(tnext - ta) + 0.5)",
                  "let f = 1e-6*cycles/(tb - ta)",
                  f"echo freq {index} $&f",
                  "destroy all"]
    return "\n".join(lines)


def parse_levels(log):
    """{temperature: (vc_top, vc_mid)} from the level lines."""
    levels = {}
    for temp, top, mid in re.findall(r"(?m)^level (\S+) (\S+) (\S+)\s*$", log):
        try:
            levels[round(float(temp))] = float(top), float(mid)
        except ValueError:
            raise BenchError(f"unreadable preset level at {temp} C")
    for temp in (COLD, HOT):
        if temp not in levels or not all(math.isfinite(value) for value in levels[temp]):
            raise BenchError(f"no preset level at {temp} C")
        top, mid = levels[temp]
        if not 0 < mid < top:
            raise BenchError(f"vc_mid of {mid:.4f} V at {temp} C is not below vc_top of {top:.4f} V")
    return levels


def parse_frequencies(log, count):
    found = {}
    for index, value in re.findall(r"(?m)^freq (\S+) (\S+)\s*$", log):
        try:
            found[int(index)] = float(value)
        except ValueError:
            raise BenchError(f"unreadable frequency for case {index}")
    if sorted(found) != list(range(count)) or not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise BenchError(f"the ring gave {len(found)} of {count} frequencies")
    return [found[index] for index in range(count)]


class Ring:
    """Ring frequencies at (temperature, band, vctl), one ngspice run for each round of new cases."""

    def __init__(self):
        self.known = {}
        self.rounds = 0

    def levels(self):
        return parse_levels(simulate("temphold_level", compose(TEMPHOLD_DECK, level_control())))

    def __call__(self, cases):
        keys = [(temp, band, round(vctl, 6)) for temp, band, vctl in cases]
        new = list(dict.fromkeys(key for key in keys if key not in self.known))
        if new:
            log = simulate(f"temphold_{self.rounds}", compose(TEMPHOLD_DECK, frequency_control(new)))
            self.known.update(zip(new, parse_frequencies(log, len(new))))
            self.rounds += 1
        return [self.known[key] for key in keys]


def search_bands(frequency, mids):
    """Band that ctrl's search picks for each (temperature, target) with vctl at that temperature's vc_mid, one
    round of trials a run. It ends on the nearer of the last kept band and the band above it, which matters with
    band steps of up to a quarter."""
    def frequencies(trials):
        keys = list(trials)
        found = frequency([(temp, trials[temp, target], mids[temp]) for temp, target in keys])
        return dict(zip(keys, found))

    return search.search_bands(frequencies, {(temp, target): target for temp in mids for target in TARGETS})


def secant(first, second, target):
    (ve_a, f_a), (ve_b, f_b) = first, second
    if f_b == f_a:
        raise BenchError(f"the ring runs at {f_a:.4g} MHz at both V_e = {ve_a:.4f} and {ve_b:.4f} V")
    return ve_b + (target - f_b)*(ve_b - ve_a)/(f_b - f_a)


def hold_overdrives(frequency, tops, cases):
    """V_e that each (temperature, band, target) needs for the target.

    The first step scales V_e = 0.4 V by the target, since the frequency is nearly proportional to V_e, and
    secant steps follow."""
    points = {case: [] for case in cases}
    trial = {case: 0.4 for case in cases}
    for _ in range(SECANT_STEPS + 1):
        asked = [case for case in cases if trial[case] is not None]
        if not asked:
            break
        found = frequency([(temp, band, tops[temp] - trial[temp, band, target]) for temp, band, target in asked])
        for case, value in zip(asked, found):
            points[case].append((trial[case], value))
        for case in asked:
            target = case[2]
            last = points[case][-1]
            if abs(last[1]/target - 1) < TOLERANCE:
                estimate = None
            elif len(points[case]) == 1:
                estimate = last[0]*target/last[1]
            else:
                estimate = secant(points[case][-2], last, target)
            if estimate is not None:
                estimate = min(max(estimate, SIMULATED_RANGE[0]), SIMULATED_RANGE[1])
                if any(abs(estimate - overdrive) < 1e-6 for overdrive, _ in points[case]):
                    estimate = None
            trial[case] = estimate
    held = {}
    for case in cases:
        target = case[2]
        last = points[case][-1]
        if abs(last[1]/target - 1) < TOLERANCE:
            held[case] = last[0]
        elif len(points[case]) > 1:
            held[case] = secant(points[case][-2], last, target)
        else:
            raise BenchError(f"band {case[1]} at {case[0]} C gave one point only")
    return held


def margin_mv(overdrive):
    return 1000*min(overdrive - WINDOW[0], WINDOW[1] - overdrive)


def worst_hold(held):
    """The case whose V_e lies closest to, or furthest beyond, an end of the control window."""
    return min(held.items(), key=lambda item: margin_mv(item[1]))


def temphold_run(_=None):
    ring = Ring()
    levels = ring.levels()
    tops = {temp: top for temp, (top, _) in levels.items()}
    mids = {temp: mid for temp, (_, mid) in levels.items()}
    chosen = search_bands(ring, mids)
    other = {COLD: HOT, HOT: COLD}
    cases = [(other[temp], band, target) for (temp, target), band in chosen.items()]
    held = hold_overdrives(ring, tops, cases)
    return {"levels": levels, "chosen": chosen, "held": held}


def temp_hold(result):
    levels, chosen, held = result["levels"], result["chosen"], result["held"]
    for temp in (COLD, HOT):
        top, mid = levels[temp]
        print(f"vc_mid at {temp} C: vctl {mid:.4f} V, V_e {top - mid:.4f} V")
    for (temp, target), band in sorted(chosen.items()):
        hold_temp = COLD if temp == HOT else HOT
        overdrive = held[hold_temp, band, target]
        print(f"{target} MHz: band {band} chosen at {temp} C needs V_e = {overdrive:.4f} V at {hold_temp} C")
    (temp, band, target), overdrive = worst_hold(held)
    print(f"closest to the window's end: band {band} for {target} MHz at {temp} C")
    report("vc_mid_ve_mv_m40", 1000*(levels[COLD][0] - levels[COLD][1]), 4)
    report("vc_mid_ve_mv_125", 1000*(levels[HOT][0] - levels[HOT][1]), 4)
    report("temp_hold_margin_mv", margin_mv(overdrive), 4)
