#!/usr/bin/python3

import argparse
import pathlib
import sys

import matplotlib
import numpy
from matplotlib.cm import ScalarMappable
from matplotlib.colors import Normalize
from matplotlib.figure import Figure

TARGETS_MHZ = (400, 800)
WINDOW = (0.2, 0.6)
BANDS = 32


def read_table(path):
    """Rows of a whitespace table with a header line, as dicts of floats."""
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise SystemExit(f"plot_tuning: {path} has no rows")
    header = lines[0]
    try:
        return [dict(zip(header, map(float, words), strict=True)) for words in lines[1:]]
    except ValueError as error:
        raise SystemExit(f"plot_tuning: {path} has an unreadable row: {error}")


def read_constants(path):
    found = {}
    for line in path.read_text().split("\n"):
        if "=" in line:
            name, value = line.split("=", 1)
            found[name.strip()] = float(value)
    return found


def netlist_of(run):
    """The name that signoff gave the ring's netlist in the sim folder above the run (schematic, or the extraction's
    own), so that the plot says what it was drawn from."""
    for parent in run.resolve().parents:
        names = sorted(path.name for path in (parent / "netlists").glob("vco*.spice"))
        if names:
            # signoff names the schematic vco.schematic.spice and a layout's extraction plain vco.spice
            return ", ".join(name[len("vco."):-len(".spice")] or "extracted" for name in names)
    raise SystemExit(f"plot_tuning: no netlists folder with the vco above {run}")


def read_run(run):
    """Curves of every band, the preset's V_e and the run's conditions from one run folder."""
    tables = run / "tables"
    for name in ("tuning.txt", "ring.txt"):
        if not (tables / name).exists():
            raise SystemExit(f"plot_tuning: {tables / name} is missing")
    curves = {}
    for row in read_table(tables / "tuning.txt"):
        curves.setdefault(int(row["band"]), []).append((row["ve_v"], row["f_mhz"]))
    short = [band for band in range(BANDS) if len(curves.get(band, [])) < 2]
    if short:
        raise SystemExit(f"plot_tuning: {tables / 'tuning.txt'} holds fewer than two points in bands {short}")

    # the finer table's run writes preset.txt, and a blocks run has the pump bench's level in filter.txt
    if (tables / "preset.txt").exists():
        preset = read_constants(tables / "preset.txt")["preset_ve_v"]
    elif (tables / "filter.txt").exists():
        preset = read_constants(tables / "filter.txt")["vc_mid_ve_v"]
    else:
        raise SystemExit(f"plot_tuning: {run} has neither tables/preset.txt nor tables/filter.txt")
    ring = read_constants(tables / "ring.txt")
    return {"curves": {band: sorted(points) for band, points in curves.items()}, "preset": preset,
            "temp": ring["temp_c"], "vdd": ring["vdd_v"], "netlist": netlist_of(run)}


def plot(runs, out):
    found = [read_run(run) for run in runs]
    width = 3.6 * len(runs) + 1.6
    figure = Figure(figsize=(width, 4.4))
    axes = figure.subplots(1, len(runs), sharey=True, squeeze=False)
    colours = matplotlib.colormaps["viridis"]
    top = max(f for run in found for points in run["curves"].values() for _, f in points)

    for axis, run, data in zip(axes[0], runs, found):
        for band, points in data["curves"].items():
            ve, f = numpy.array(points).T
            axis.plot(ve, f, color=colours(band / (BANDS - 1)), linewidth=0.8, marker=".", markersize=2.5)
        for mhz in TARGETS_MHZ:
            axis.axhline(mhz, color="black", linewidth=0.7, linestyle="--")
        axis.axvline(data["preset"], color="tab:red", linewidth=0.9)
        axis.text(data["preset"], 0.98 * top, f" preset {1000 * data['preset']:.0f} mV", color="tab:red",
                  fontsize=7, va="top")
        axis.set_xlim(*WINDOW)
        axis.set_xticks(numpy.linspace(*WINDOW, 5))
        axis.set_ylim(0, 1.02 * top)
        axis.set_xlabel("V_e (V)")
        axis.set_title(f"{run.name}\n{data['temp']:g} C, {data['vdd']:g} V, {data['netlist']}", fontsize=8)
        axis.grid(linewidth=0.3)
    axes[0][0].set_ylabel("f (MHz)")

    # margins in inches, so that one panel or three keep their labels
    right = 1 - 1.0 / width
    figure.subplots_adjust(left=0.75 / width, right=right, top=0.86, bottom=0.2, wspace=0.12)
    scale = ScalarMappable(cmap=colours, norm=Normalize(0, BANDS - 1))
    bar = figure.add_axes((right + 0.15 / width, 0.2, 0.12 / width, 0.66))
    figure.colorbar(scale, cax=bar, label="band", ticks=[0, 8, 16, 24, 31])
    caption = "runs: " + "; ".join(str(run) for run in runs)
    figure.text(0.01, 0.01, caption, fontsize=5, va="bottom", wrap=True)
    figure.savefig(out, dpi=90, metadata={"Description": f"made by doc/plot_tuning.py from {caption}"})
    print(f"plot_tuning: {out} from {caption}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", type=pathlib.Path, help="run folders, one a corner, each with tables/")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/tuning.png"))
    arguments = parser.parse_args()
    plot(arguments.runs, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
