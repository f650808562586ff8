import math
import re

from common import LOAD_BASE_UNITS, BenchError, compose, read_rows, report, simulate, supply, tables, write_table

LEAK_DECK = "bench/tb_leak.sp"
BANDS = range(32)
POINTS = (0.2, 0.4, 0.6)
TAU_BANDS = (0, 16, 31)
REFERENCE_PERIOD = 20e-9


def leak_run(_=None, charge=False):
    """tb_leak, with its own window charge only where no tb_pump table of the same run is at hand."""
    return simulate("leak", compose(LEAK_DECK, params={"charge": int(charge)}))


def band_control(band):
    """tb_leak's sweep of the net current into vctl in one band alone, for the loop bench's model."""
    lines = ["set noaskquit", "set num_threads=1", "save v(vdd) v(probe_g) i(vhold) i(vmi) i(vmv)",
             "op", "let low = v(probe_g) - 0.2 - 0.6", "let high = v(probe_g) - 0.2 - 0.19",
             'set low = "$&low"', 'set high = "$&high"', "destroy"]
    lines += [f"alter vb{bit} dc = {supply() * ((band >> bit) & 1):.6g}" for bit in range(5)]
    lines += ["dc vhold $low $high 0.2",
              "let net = i(vhold)*1e9", "let ring = -i(vmv)*1e9", "let pump = -i(vmi)*1e9"]
    for index, overdrive in enumerate(reversed(POINTS)):
        lines += [f"let net_na = net[{index}]", f"let ring_na = ring[{index}]", f"let pump_na = pump[{index}]",
                  f'echo "leak {band} {overdrive} $&net_na $&ring_na $&pump_na"']
    return "\n".join(lines)


def leak_band_run(band):
    return simulate("leak", compose(LEAK_DECK, band_control(band)))


def leak_band(log, band):
    """tables/leak.txt for one band, with its largest leakage over the window."""
    leakage = parse_leakage(log, (band,))
    write_table("leak.txt", ["band", "ve_v", "leak_na"],
                [(band, overdrive, leakage[band, overdrive][0]) for band, overdrive in sorted(leakage)])
    report("leak_band_max_na", max(abs(net) for net, _, _ in leakage.values()), 4)


def parse_leakage(log, bands=BANDS):
    """Net current into vctl in nA for every (band, V_e), with the ring's and pump_i's shares."""
    found = {}
    for band, overdrive, net, ring, pump in re.findall(r"(?m)^leak (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log):
        try:
            key = int(band), round(float(overdrive), 3)
            numbers = tuple(float(value) for value in (net, ring, pump))
        except ValueError:
            raise BenchError(f"unreadable leakage line for band {band} at V_e = {overdrive}")
        if key in found:
            raise BenchError(f"band {key[0]} at V_e = {key[1]} is in the leakage log twice")
        if not all(math.isfinite(value) for value in numbers):
            raise BenchError(f"band {key[0]} at V_e = {key[1]} has no leakage")
        found[key] = numbers
    expected = {(band, overdrive) for band in bands for overdrive in POINTS}
    if set(found) != expected:
        raise BenchError(f"the leakage log has {len(set(found) & expected)} of {len(expected)} cases")
    return found


def parse_tau(log):
    """vprop's time constant in ns for each (band, V_e) that the deck takes it at."""
    found = {}
    for band, overdrive, tau in re.findall(r"(?m)^tau (\S+) (\S+) (\S+)\s*$", log):
        try:
            found[int(band), round(float(overdrive), 3)] = float(tau)
        except ValueError:
            raise BenchError(f"unreadable time constant for band {band} at V_e = {overdrive}")
    expected = {(band, overdrive) for band in TAU_BANDS for overdrive in POINTS}
    if set(found) != expected or not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise BenchError(f"the leakage log has {len(set(found) & expected)} of {len(expected)} time constants of vprop")
    return found


def parse_charge(log):
    """Charge in fC of one up and one dn window at b = 1 from the deck's own band 16 run, by band and V_e."""
    found = {}
    for overdrive, up, down, _ in re.findall(r"(?m)^charge (\S+) (\S+) (\S+) (\S+)\s*$", log):
        try:
            found[round(float(overdrive), 3)] = float(up), float(down)
        except ValueError:
            raise BenchError(f"unreadable charge line at V_e = {overdrive}")
    return {16: checked_charge(found, "the leakage deck")}


def read_pump_table(path):
    """Charge by band and V_e from tables/pump.txt, for each band that it holds at every V_e of the leakage."""
    bands = {}
    for row in read_rows(path):
        bands.setdefault(round(row["band"]), {})[round(row["ve_v"], 3)] = row["q_up_fc"], row["q_dn_fc"]
    complete = {band: found for band, found in bands.items() if all(overdrive in found for overdrive in POINTS)}
    if not complete:
        raise BenchError(f"{path} holds no band at every V_e of {', '.join(map(str, POINTS))} V")
    return {band: checked_charge(found, f"{path} in band {band}") for band, found in sorted(complete.items())}


def tuning_frequency(path):
    """f(band, V_e) from tables/tuning.txt, which the blocks bench writes before the pump table."""
    from tuning import band_frequency

    table = {(round(row["band"]), row["ve_v"]): row["f_mhz"] for row in read_rows(path, ("band", "ve_v", "f_mhz"))}
    return lambda band, overdrive: band_frequency(table, band, overdrive)


def checked_charge(found, source):
    for overdrive in POINTS:
        if overdrive not in found:
            raise BenchError(f"{source} gives no window charge at V_e = {overdrive}")
        if not all(math.isfinite(value) and value > 0 for value in found[overdrive]):
            raise BenchError(f"{source} gives a window charge of {found[overdrive]} fC at V_e = {overdrive}")
    return {overdrive: found[overdrive] for overdrive in POINTS}


def band_charge(charge, band, overdrive, frequency=None):
    """Up and dn charge (fC) of one window in a band, from the measured band nearest to it.

    I_S has LOAD_BASE_UNITS + band units and the window lasts two ring periods, so the charge scales as the units
    over the ring's frequency, frequency(band, V_e) in any unit. Without the frequencies the factor is taken as
    min(1, units over the measured band's units), a lower bound because a band's frequency rises with the band but
    less than in proportion to its units."""
    nearest = min(charge, key=lambda measured: (abs(measured - band), measured))
    up, down = charge[nearest][overdrive]
    units = (LOAD_BASE_UNITS + band) / (LOAD_BASE_UNITS + nearest)
    if frequency is None:
        factor = min(1.0, units)
    else:
        here = frequency(band, overdrive)
        if not here > 0:
            raise BenchError(f"band {band} has no ring frequency at V_e = {overdrive} V to scale the window charge")
        factor = units * frequency(nearest, overdrive) / here
    return up * factor, down * factor


def worst_share(leakage, charge, frequency=None):
    """Largest leakage as a percentage of the average pump current that opposes it, with its band and V_e.

    A positive leakage raises vctl and is undone by up windows, a negative one by dn windows."""
    worst = None
    for (band, overdrive), (net, _, _) in sorted(leakage.items()):
        up, down = band_charge(charge, band, overdrive, frequency)
        opposing_na = (up if net > 0 else down) * 1e-15 / REFERENCE_PERIOD * 1e9
        share = 100 * abs(net) / opposing_na
        if worst is None or share > worst[0]:
            worst = share, band, overdrive
    return worst


def leak(log):
    leakage = parse_leakage(log)
    pump_table = tables() / "pump.txt"
    frequency = None
    if pump_table.exists():
        charge = read_pump_table(pump_table)
        frequency = tuning_frequency(tables() / "tuning.txt")
    elif re.search(r"(?m)^charge ", log):
        charge = parse_charge(log)
    else:
        raise BenchError("the share of the pump current needs tables/pump.txt, which tb_pump writes first")
    print(f"window charge from {'tables/pump.txt' if pump_table.exists() else 'the deck'} in band "
          f"{', '.join(map(str, charge))}, scaled to the other bands "
          f"{'by the tuning table' if frequency else 'by its lower bound'}")
    write_table("leak.txt", ["band", "ve_v", "leak_na"],
                [(band, overdrive, leakage[band, overdrive][0]) for band, overdrive in sorted(leakage)])
    largest = max(leakage.items(), key=lambda item: abs(item[1][0]))
    (band, overdrive), (net, ring, pump) = largest
    print(f"largest leakage {net:.4g} nA in band {band} at V_e = {overdrive} V (ring {ring:.4g} nA, pump_i {pump:.4g} nA)")
    share, band, overdrive = worst_share(leakage, charge, frequency)
    print(f"largest share of the pump current in band {band} at V_e = {overdrive} V")
    tau = parse_tau(log)
    (band, overdrive), longest = max(tau.items(), key=lambda item: item[1])
    print(f"longest vprop time constant in band {band} at V_e = {overdrive} V")
    report("leak_max_na", abs(net), 4)
    report("leak_pct", share, 4)
    report("tau_vprop_max_ns", longest, 3)
