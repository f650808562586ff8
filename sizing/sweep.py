#!/usr/bin/env python3
"""Device sweeps of the SKY130 kit for sizing txclk."""
import argparse
import bisect
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

CORNERS = {"tt": (27, 1.8), "ss": (125, 1.71), "ff": (-40, 1.89)}
SUPPLIES = [1.71, 1.8, 1.89]
GMID_DEVICES = [
    ("nfet_01v8", [0.15, 0.3, 0.5, 1]),
    ("pfet_01v8", [0.15, 0.5, 1]),
    ("pfet_01v8_lvt", [0.35, 0.7, 4]),
]
LOAD_DEVICES = ["pfet_01v8_lvt", "pfet_01v8"]
LOAD_LENGTH = 0.7
WIDTH = 4
SWING = 0.4
SMALL_VDS = 0.05
THRESHOLD_CURRENT = 100e-9
WINDOW = [0.2, 0.4, 0.6]
VCTL_FLOOR = 0.35
EXTREMES = [-40, 125]
INVERTER = {"wn": 1, "wp": 2}
DELAY_SUPPLIES = [1.62, 1.71, 1.8, 1.89, 1.98]
GMID_STEP = 0.01
AC_FREQUENCY = 1e6
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def fail(message):
    sys.exit(f"sweep: {message}")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.exists():
        fail(f"{library} is missing")
    return library


def fet(name, drain, gate, source, device, length, width=WIDTH):
    junction = f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"
    return f"{name} {drain} {gate} {source} {source} sky130_fd_pr__{device} l={length} w={width} {junction}"


def probe(name, device, parameter):
    return f"@m.{name}.msky130_fd_pr__{device}[{parameter}]"


def gmid_name(device, length):
    return f"x{device.replace('_', '')}l{str(length).replace('.', 'p')}"


def is_pmos(device):
    return device.startswith("pfet")


# decks

def dc_deck(corner, library):
    temperature, vdd = CORNERS[corner]
    lines = [f"sizing dc sweeps at {corner}", f".lib {library} {corner}", "",
             "vg gn 0 dc 0 ac 1", "egp gp 0 gn 0 -1", f"vdn dn 0 {vdd / 2}", f"vdp dp 0 {-vdd / 2}", f"vdw dw 0 {-SMALL_VDS}", ""]

    # pmos run with source and body at ground, so gate and drain are negative
    gmid_vectors, gate_currents = [], []
    for device, lengths in GMID_DEVICES:
        for length in lengths:
            name = gmid_name(device, length)
            drain, gate = ("dp", "gp") if is_pmos(device) else ("dn", "gn")
            lines += [f"vi{name} {gate} g{name} 0", fet(name, drain, f"g{name}", 0, device, length)]
            gmid_vectors += [probe(name, device, p) for p in ("id", "gm", "gds")]
            gate_currents.append(f"i(vi{name})")
    load_vectors = []
    for device in LOAD_DEVICES:
        name = f"xload{device.replace('_', '')}"
        lines.append(fet(name, "dw", "gp", 0, device, LOAD_LENGTH))
        load_vectors += [probe(name, device, p) for p in ("id", "gds")]

    def load_sweeps(tag):
        steps = []
        for label, vds in (("small", SMALL_VDS), ("swing", SWING)):
            steps += [f"alter vdw dc={-vds}", "dc vg 0 1.9 0.005", f"wrdata load_{tag}_{label}.txt {' '.join(load_vectors)}"]
        return steps

    control = [".control", "set wr_singlescale", "set wr_vecnames", f"option temp={temperature}",
               f"save {' '.join(gmid_vectors + load_vectors + gate_currents)}",
               f"dc vg 0 {vdd} {GMID_STEP}", f"wrdata gmid_{corner}.txt {' '.join(gmid_vectors)}"]

    # total gate capacitance from a small-signal run at every point, because the model's own cgg leaves out overlap
    points = " ".join(f"{v * GMID_STEP:.3f}" for v in range(round(vdd / GMID_STEP) + 1))
    charges = " ".join(f"$&c{k}" for k in range(len(gate_currents)))
    control += [f"foreach vgs {points}", "alter vg dc=$vgs", f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}"]
    control += [f"let c{k} = abs(imag({current})) / (2 * pi * {AC_FREQUENCY})" for k, current in enumerate(gate_currents)]
    control += [f"echo cgg $vgs {charges}", "destroy", "end"]
    control += load_sweeps(corner)
    for extreme in EXTREMES:
        control += [f"option temp={extreme}"] + load_sweeps(f"{corner}_{extreme}")
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def inverter(name, gate, output, scale=1):
    wn, wp = INVERTER["wn"] * scale, INVERTER["wp"] * scale
    return [fet(f"xn{name}", output, gate, 0, "nfet_01v8", 0.15, wn),
            fet(f"xp{name}", output, gate, "vdd", "pfet_01v8", 0.15, wp)]


def delay_deck(corner, library):
    temperature, vdd = CORNERS[corner]
    lines = [f"sizing fo4 delay of an inverter at {corner}", f".lib {library} {corner}", "",
             f"vdd vdd 0 {vdd}", f"vin src 0 pulse(0 {vdd} 0.2n 60p 60p 0.94n 2n)", "rin src a 200",
             ".options method=trap", ""]

    # shaping stage with its own fo4, measured stage, its four loads and their fan-out
    # delays are taken on the second edges, after the chain has settled
    lines += inverter("a", "a", "b", 1)
    lines += inverter("b", "b", "c", 1)
    for index in range(4):
        lines += inverter(f"c{index}", "c", f"d{index}", 1)
        lines += inverter(f"d{index}", f"d{index}", f"e{index}", 4)
    for index in range(3):
        lines += inverter(f"b{index}", "b", f"bx{index}", 1)

    control = [".control", f"option temp={temperature}"]
    for supply in DELAY_SUPPLIES:
        half = supply / 2
        control += [f"alter vdd dc={supply}",
                    f"alter @vin[pulse] = [ 0 {supply} 0.2n 60p 60p 0.94n 2n ]",
                    "tran 1p 4n",
                    f"meas tran fall_s trig v(b) val={half} rise=2 targ v(c) val={half} fall=2",
                    f"meas tran rise_s trig v(b) val={half} fall=2 targ v(c) val={half} rise=2",
                    f"echo delay {supply} $&fall_s $&rise_s"]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


# running

def run(deck_name, text, folder):
    deck = folder / deck_name
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve())))
    except FileNotFoundError:
        fail("ngspice is not on the path")
    (folder / deck.with_suffix(".log").name).write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if "error" in line.lower() or "failed" in line.lower() or "not found" in line.lower()]
    if result.returncode != 0 or bad:
        fail(f"ngspice on {deck.name} failed ({result.returncode}): {bad[:3]}")
    return result.stdout


def read_vectors(path):
    if not path.exists():
        fail(f"{path} is missing")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    columns = {name: [] for name in names}
    for row in rows[1:]:
        values = row.split()
        if not values:
            continue
        if len(values) != len(names):
            fail(f"{path} has a short row")
        for name, value in zip(names, values):
            number = float(value)
            if math.isnan(number):
                fail(f"{path} holds NaN in {name}")
            columns[name].append(number)
    if not columns[names[0]]:
        fail(f"{path} holds no data")
    return columns


def column(columns, vector, path):
    for name in columns:
        if name.lower() == vector.lower():
            return columns[name]
    fail(f"{vector} is missing from {path}")


# tables

def crossing(xs, ys, target):
    for i in range(1, len(xs)):
        if (ys[i - 1] - target) * (ys[i] - target) <= 0 and ys[i] != ys[i - 1]:
            return xs[i - 1] + (target - ys[i - 1]) * (xs[i] - xs[i - 1]) / (ys[i] - ys[i - 1])
    return None


def load_curves(folder, tag, device):
    """|vgs|, |id| at small vds and at the swing, and gds at small vds, per um of width."""
    name = f"xload{device.replace('_', '')}"
    curves = {}
    for label in ("small", "swing"):
        path = folder / f"load_{tag}_{label}.txt"
        columns = read_vectors(path)
        curves["vsg"] = column(columns, "v-sweep", path)
        curves[label] = [abs(i) / WIDTH for i in column(columns, probe(name, device, "id"), path)]
        if label == "small":
            curves["gds"] = [g / WIDTH for g in column(columns, probe(name, device, "gds"), path)]
    return curves


def threshold(curves):
    """Constant-current threshold, |id| = 100 nA * W/L at |vds| = 50 mV."""
    target = THRESHOLD_CURRENT / LOAD_LENGTH
    logs = [math.log(max(i, 1e-18)) for i in curves["small"]]
    vt = crossing(curves["vsg"], logs, math.log(target))
    if vt is None:
        fail("threshold current not reached")
    return vt


def triode_threshold(curves, vt):
    """Threshold implied by the swing conductance, from a straight line over the window."""
    points = [(v, i / SWING) for v, i in zip(curves["vsg"], curves["swing"])
              if vt + SWING / 2 + WINDOW[0] <= v <= vt + SWING / 2 + WINDOW[-1]]
    if len(points) < 3:
        return None
    n = len(points)
    mean_v = sum(p[0] for p in points) / n
    mean_g = sum(p[1] for p in points) / n
    slope = sum((p[0] - mean_v) * (p[1] - mean_g) for p in points) / sum((p[0] - mean_v) ** 2 for p in points)
    return mean_v - mean_g / slope - SWING / 2


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def gmid_tables(folder, corner, output):
    path = folder / f"gmid_{corner}.txt"
    columns = read_vectors(path)
    vgs = column(columns, "v-sweep", path)
    capacitance = [[float(x) for x in line.split()[2:]] for line in output.splitlines() if line.startswith("cgg ")]
    if len(capacitance) != len(vgs):
        fail(f"gate capacitance at {corner} has {len(capacitance)} of {len(vgs)} points")
    index = 0
    for device, lengths in GMID_DEVICES:
        for length in lengths:
            name = gmid_name(device, length)
            values = {p: [abs(x) for x in column(columns, probe(name, device, p), path)] for p in ("id", "gm", "gds")}
            values["cgg"] = [point[index] for point in capacitance]
            index += 1
            rows = []
            for k, v in enumerate(vgs):
                i, gm, gds, cgg = (values[p][k] for p in ("id", "gm", "gds", "cgg"))
                if i <= 0 or gds <= 0 or cgg <= 0:
                    continue
                rows.append([f"{v:.3f}", f"{i / WIDTH * 1e6:.5g}", f"{gm / i:.4g}", f"{gm / gds:.4g}",
                             f"{gm / (2 * math.pi * cgg) * 1e-9:.4g}"])
            if len(rows) < len(vgs) - 2:
                fail(f"gm/ID of {device} l={length} at {corner} has missing points")
            write_csv(folder / f"gmid_{device}_l{length}_{corner}.csv", ["vgs", "id_per_um", "gm_id", "gm_gds", "ft"], rows)


def triode_rows(folder, corner):
    curves = load_curves(folder, corner, "pfet_01v8_lvt")
    return [[corner, f"{v:.3f}", f"{g * 1e6:.5g}", f"{s / SWING * 1e6:.5g}"]
            for v, g, s in zip(curves["vsg"], curves["gds"], curves["swing"])]


def window_rows(folder, process, temperature, vdd, tag):
    rows = []
    for device in LOAD_DEVICES:
        curves = load_curves(folder, tag, device)
        vt = threshold(curves)
        fitted = triode_threshold(curves, vt)
        vctl = [vdd - vt - SWING / 2 - ve for ve in WINDOW]
        highest = vdd - vt - SWING / 2 - VCTL_FLOOR
        if highest < WINDOW[0]:
            note = "no window"
        elif highest < WINDOW[-1]:
            note = "window cut"
        else:
            note = "ok"
        rows.append([device, process, temperature, f"{vdd:.2f}", f"{vt:.3f}", "" if fitted is None else f"{fitted:.3f}"]
                    + [f"{v:.3f}" for v in vctl] + [f"{highest:.3f}", note])
    return rows


def conductance(curves, vsg):
    index = bisect.bisect_left(curves["vsg"], vsg)
    if index <= 0 or index >= len(curves["vsg"]):
        fail(f"vsg {vsg:.3f} is outside the sweep")
    v0, v1 = curves["vsg"][index - 1], curves["vsg"][index]
    i0, i1 = curves["swing"][index - 1], curves["swing"][index]
    return (i0 + (vsg - v0) * (i1 - i0) / (v1 - v0)) / SWING


def temperature_rows(folder, corner):
    curves = {t: load_curves(folder, f"{corner}_{t}", "pfet_01v8_lvt") for t in EXTREMES}
    thresholds = {t: threshold(curves[t]) for t in EXTREMES}
    rows = []
    for start, end in (EXTREMES, EXTREMES[::-1]):
        vsg_start = thresholds[start] + SWING / 2 + WINDOW[1]
        target = conductance(curves[start], vsg_start)
        vsg_end = crossing(curves[end]["vsg"], [i / SWING for i in curves[end]["swing"]], target)
        if vsg_end is None:
            fail(f"conductance at {corner} {start} C not reached at {end} C")
        ve_end = vsg_end - thresholds[end] - SWING / 2

        # conductance that the nearer window end still gives, as a share of the one needed
        edge = min(max(ve_end, WINDOW[0]), WINDOW[-1])
        reach = conductance(curves[end], thresholds[end] + SWING / 2 + edge) / target
        for vdd in SUPPLIES:
            vctl = vdd - vsg_end
            if not WINDOW[0] <= ve_end <= WINDOW[-1]:
                note = "ve outside window"
            elif vctl < VCTL_FLOOR:
                note = f"vctl below {VCTL_FLOOR}"
            else:
                note = "ok"
            rows.append([corner, f"{vdd:.2f}", start, end, f"{thresholds[start]:.3f}", f"{thresholds[end]:.3f}",
                         f"{target * 1e6:.4g}", f"{vdd - vsg_start:.3f}", f"{ve_end:.3f}", f"{vctl:.3f}",
                         f"{reach:.3f}", note])
    return rows


def delay_rows(output, corner):
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["delay"]:
            continue
        if len(fields) != 4:
            fail(f"delay at {corner} is missing: {line}")
        supply, fall, rise = (float(x) for x in fields[1:])
        rows.append([corner, f"{supply:.2f}", f"{fall * 1e12:.2f}", f"{rise * 1e12:.2f}", f"{(fall + rise) / 2 * 1e12:.2f}"])
    if len(rows) != len(DELAY_SUPPLIES):
        fail(f"delay at {corner} has {len(rows)} of {len(DELAY_SUPPLIES)} supplies")
    return rows


def show(title, header, rows):
    print(title)
    widths = [max(len(str(x)) for x in [name] + [row[k] for row in rows]) for k, name in enumerate(header)]
    for row in [header] + rows:
        print("  " + "  ".join(str(x).rjust(w) for x, w in zip(row, widths)))
    print()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sizing")
    folder = Path(parser.parse_args().out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    library = kit_library()

    triode, window, temperature, delay = [], [], [], []
    for corner in CORNERS:
        gmid_tables(folder, corner, run(f"dc_{corner}.sp", dc_deck(corner, library), folder))
        triode += triode_rows(folder, corner)
        window += window_rows(folder, corner, *CORNERS[corner], corner)
        temperature += temperature_rows(folder, corner)
        delay += delay_rows(run(f"delay_{corner}.sp", delay_deck(corner, library), folder), corner)

    write_csv(folder / "triode.csv", ["corner", "vsg", "gds_per_um", "g_swing_per_um"], triode)
    window += window_rows(folder, "ss", -40, min(SUPPLIES), "ss_-40")
    window_header = ["device", "process", "temp_c", "vdd", "vtp", "vtp_triode", "vctl_ve0.2", "vctl_ve0.4", "vctl_ve0.6",
                     "ve_max", "note"]
    write_csv(folder / "window.csv", window_header, window)
    temperature_header = ["process", "vdd", "from_c", "to_c", "vtp_from", "vtp_to", "g_per_um", "vctl_from",
                          "ve_to", "vctl_to", "edge_ratio", "note"]
    write_csv(folder / "temperature.csv", temperature_header, temperature)
    delay_header = ["corner", "vdd", "fall_ps", "rise_ps", "delay_ps"]
    write_csv(folder / "delay.csv", delay_header, delay)

    show(f"control window (|vtp| at |id| = 100 nA*W/L, |vds| = {SMALL_VDS} V; V_sw = {SWING} V)", window_header, window)
    show("temperature case (pfet_01v8_lvt load, V_e = 0.4 V at the first temperature)", temperature_header, temperature)
    show(f"fo4 delay (nfet w={INVERTER['wn']}, pfet w={INVERTER['wp']}, l=0.15)", delay_header, delay)


if __name__ == "__main__":
    main()
