import math
import re

from common import LOAD_BASE_UNITS, BenchError, compose, environment, report, simulate, supply, workers
from common import write_constants, write_table

# tuning table
BANDS = range(32)
END_BANDS = (BANDS[0], BANDS[-1])
WINDOW_ENDS = (0.2, 0.6)
VCO_DECK = "bench/tb_vco.sp"

# the ring's fixed capacitance in load units, which sets how its frequency grows with the band (an earlier drawing
# of the redesigned ring, extracted, at tt)
FIXED_UNITS = 71.5

# The tuning runs and the preset level's run take the control window's top from the same threshold probe, so they
# agree to the solver's tolerance.
TOP_AGREEMENT = 1e-5

# steps a ring period in the tuning runs, never finer than 10 ps, and the factor by which a step set from the coarse
# run may exceed that before the case is run again. At ss the table read 0.03 % below the 10 ps runs on average and
# 0.048 % at most (band 15 at V_e = 0.6 V), where 50 steps read up to 0.15 % below in three bands (runs ref_ss and
# final_ss of this work, schematic).
STEPS = 100
COARSEST = 1.35


def threshold_lines():
    """vc_top from the threshold probe, which its servo sets in one operating point."""
    return ["op",
            "let top = v(probe_g) - 0.2",
            'set top = "$&top"',
            "echo vc_top $&top"]


def band_lines(band):
    bits = [(band >> bit) & 1 for bit in range(5)]
    return [f"alter vb{bit} dc = {bits[bit] * supply():.6g}" for bit in range(5)]


def frequency_lines(label, vctl="vnow", vprop="vnow", steps=None):
    """The ring's frequency from its whole cycles after 10 ns of a 30 ns run, at 10 ps for the loop bench's fit, or
    with steps a ring period (found by a 30 ns coarse run first) but never finer than 10 ps, for the tuning table.

    Shorter runs were tried and dropped, because the model's lock at ff for N = 8 sits at the bottom band's end of
    the window and moves with the table's last digits. With a 20 ps step the table read 0.3 % low at 1.46 GHz and
    0.6 % low at 2.07 GHz, and the worst lock at ff went from 45.8 to 50.9 us; with the 10 ps step over 24 ns from
    8 ns, band 0 at V_e = 0.2 V read 0.025 % higher at ff and the lock went to 51.2 us, past the lock_time row.
    Fitted to the 20 ps points, the loop bench's settling run at tt recovered in 440 ns instead of 520 ns and the
    model's agreement went from 11.5 to 31.8 % (runs new_blocks_ff_m40C_1v89, new_loop_tt_27C_1v80 and the CI run
    ci_f133275 of this work, schematic)."""
    lines = [f"alter vc dc = {vctl}", f"alter vp dc = {vprop}"]
    measure = ["let vdiff = v(outp) - v(outn)",
               "meas tran ta when vdiff=0 rise=1 td=10n",
               "meas tran tnext when vdiff=0 rise=2 td=10n",
               "meas tran tb when vdiff=0 rise=last",
               "let cycles = floor((tb - ta)/(tnext - ta) + 0.5)",
               "let f = 1e-6*cycles/(tb - ta)"]
    if steps is None:
        return lines + ["tran 10p 30n", *measure, f"echo {label} $&f"]

    # The coarse run's first cycles run up to 30 % long, and its crossings are at times far off, so a run whose
    # step proves coarser than the ring's measured period allows is run again at that period.
    step = [f"let stepnow = tper/{steps}", "if stepnow < 10e-12", "  let stepnow = 10e-12", "end",
            'set stepnow = "$&stepnow"']
    # A ring slower than 200 MHz (band 0 near V_e = 0.2 V at ss, extracted) runs for four of its periods after
    # 10 ns instead of 30 ns in all, so that its fine run still holds whole cycles; faster rings run as before.
    length = ["let tstop = 30e-9", "if tper gt 5e-9", "  let tstop = 10e-9 + 4*tper", "end",
              'set tstop = "$&tstop"']
    return lines + ["tran 200p 30n",
                    "let vdiff = v(outp) - v(outn)",
                    "meas tran ca when vdiff=0 rise=1 td=2n",
                    "meas tran cb when vdiff=0 rise=2 td=2n",
                    "let tper = cb - ca", *step, *length,
                    "tran $stepnow $tstop", *measure,
                    "let tper = (tb - ta)/cycles",
                    f"let coarse = ($stepnow gt {COARSEST}*tper/{steps})*($stepnow gt 10e-12)",
                    "if coarse", *[f"  {line}" for line in step + ["tran $stepnow $tstop", *measure]], "end",
                    f"echo {label} $&f"]


def tuning_control(cases):
    """One transient for each (band, V_e)."""
    lines = ["save v(outp) v(outn) v(vdd) v(probe_g)", *threshold_lines()]
    for band, overdrive in cases:
        lines += band_lines(band) + [f"let vnow = $top - {overdrive}"]
        lines += frequency_lines(f"tune {band} {overdrive}", steps=STEPS)
    return "\n".join(lines)


def tuning_cases(bands=BANDS, points=WINDOW_ENDS):
    """Every band at the ends of its window, where f is close to linear in V_e between them."""
    return sorted((band, overdrive) for band in bands for overdrive in points)


def middle_cases(overdrive):
    """The end bands at the preset level's V_e, for the rows at vc_mid."""
    if not (math.isfinite(overdrive) and overdrive > 0):
        raise BenchError(f"the end bands cannot be tuned at a preset level of V_e = {overdrive} V")
    return [(band, overdrive) for band in END_BANDS]


def case_weight(band, overdrive):
    """A case's share of a run, which follows its steps and so the ring's frequency, about
    s/(FIXED_UNITS + s)*V_e with s = LOAD_BASE_UNITS + band."""
    units = LOAD_BASE_UNITS + band
    return units / (FIXED_UNITS + units) * overdrive


def shares(cases, count):
    """The cases split into count runs of about equal length, the heaviest first."""
    runs = [[] for _ in range(count)]
    loads = [0.0] * count
    for band, overdrive in sorted(cases, key=lambda case: (-case_weight(*case), case)):
        lightest = loads.index(min(loads))
        runs[lightest].append((band, overdrive))
        loads[lightest] += case_weight(band, overdrive)
    return [sorted(run) for run in runs]


def tuning_run(index, cases=None, name="tune"):
    cases = tuning_cases() if cases is None else cases
    return simulate(f"{name}{index}", compose(VCO_DECK, tuning_control(shares(cases, workers())[index])))


def middle_run(overdrive, name="tunemid"):
    """The end bands tuned at exactly the preset level's V_e, in a run of their own once that level is known."""
    return simulate(name, compose(VCO_DECK, tuning_control(middle_cases(overdrive))))


def collect(logs, cases, top=None):
    """The frequency of every case and the ring's vc_top, written to tables/tuning.txt and tables/ring.txt. A top
    given from another deck must agree with the runs' own."""
    table = {}
    tops = []
    for log in logs:
        tops += [float(value) for value in re.findall(r"(?m)^vc_top (\S+)", log)]
        for band, overdrive, frequency in re.findall(r"(?m)^tune (\d+) (\S+) (\S+)", log):
            try:
                table[int(band), float(overdrive)] = float(frequency)
            except ValueError:
                raise BenchError(f"unreadable tuning line for band {band} at V_e = {overdrive}") from None
    if set(table) != set(cases) or not all(math.isfinite(value) and value > 0 for value in table.values()):
        raise BenchError(f"the tuning table has {len(table)} of {len(set(cases))} frequencies")
    if not tops or max(tops) - min(tops) > 1e-6:
        raise BenchError(f"the tuning runs disagree on vc_top: {tops}")
    if top is not None and abs(top - tops[0]) > TOP_AGREEMENT:
        raise BenchError(f"the preset level's vc_top of {top:.6f} V differs from the tuning runs' {tops[0]:.6f} V")
    write_table("tuning.txt", ["band", "ve_v", "f_mhz"], [(band, overdrive, table[band, overdrive]) for band, overdrive in sorted(table)])
    write_constants("ring.txt", {"vdd_v": supply(), "temp_c": float(environment("SIGNOFF_TEMP")), "vc_top_v": tops[0]})
    return table


def tuning(logs, middle_log, top, middle):
    """The tuning table from the window runs and the end bands' run at the preset level (vc_top and vc_mid in V),
    with the range figures."""
    overdrive = top - middle
    table = collect([*logs, middle_log], tuning_cases() + middle_cases(overdrive), top)
    low, high = WINDOW_ENDS
    for band in BANDS:
        print(f"band {band}: {table[band, low]:.1f} to {table[band, high]:.1f} MHz")
    report("vco_fmin_mhz", min(table[band, low] for band in BANDS))
    report("vco_fmax_mhz", max(table[band, high] for band in BANDS))
    overlap = min(100 * (table[band, high] - table[band + 1, low]) / (table[band, high] - table[band, low])
                  for band in BANDS if band + 1 in BANDS)
    report("band_overlap_pct", overlap, 3)
    report("vco_bottom_mid_mhz", table[END_BANDS[0], overdrive])
    report("vco_top_mid_mhz", table[END_BANDS[1], overdrive])
    report("vco_mid_ve_mv", 1000 * overdrive)
    return table


def band_line(table, band):
    """The (V_e, f in MHz) points that the tuning table holds in one band, by V_e."""
    points = sorted((ve, f) for (b, ve), f in table.items() if b == band)
    if len(points) < 2:
        raise BenchError(f"the tuning table has fewer than two points in band {band}")
    return points


def through(points, x):
    """y at x on the straight lines between points (x, y) sorted by x, and beyond the ends on the end lines."""
    for (low_x, low_y), (high_x, high_y) in zip(points, points[1:]):
        if x <= high_x:
            break
    return low_y + (high_y - low_y) * (x - low_x) / (high_x - low_x)


def band_frequency(table, band, overdrive):
    """f in MHz of one band at V_e from the tuning table, linear between the V_e points that it holds."""
    return through(band_line(table, band), overdrive)


def band_overdrive(table, band, mhz):
    """V_e at which the tuning table puts mhz in one band; f rises with V_e in every band."""
    return through([(f, ve) for ve, f in band_line(table, band)], mhz)


# the operating band alone, for the loop bench's model and its fitted ring

FIT_POINTS = (0.2, 0.3, 0.4, 0.5, 0.6)
FIT_MIDDLE = 0.4
SHARE_STEP = 0.01
LOAD_HZ = 10e6


def fit_control(band):
    """Tuning points of one band, the ring's sensitivities to vctl and vprop apart at the window's middle, and its
    small-signal gate loads on both there, from the ring's operating point with the ring held still."""
    lines = ["save v(outp) v(outn) v(vdd) v(probe_g) v(vctl) v(vprop) i(vmeasc) i(vp)",
             *threshold_lines(), *band_lines(band)]
    for overdrive in FIT_POINTS:
        lines += [f"let vnow = $top - {overdrive}", *frequency_lines(f"tune {band} {overdrive}")]
    # a let vector belongs to the plot that was current, so vmid is set again after each analysis
    middle = f"let vmid = $top - {FIT_MIDDLE}"
    for name, vctl, vprop in (("prop_plus", "vmid", f"vmid - {SHARE_STEP}"), ("prop_minus", "vmid", f"vmid + {SHARE_STEP}"),
                              ("ctl_plus", f"vmid - {SHARE_STEP}", "vmid"), ("ctl_minus", f"vmid + {SHARE_STEP}", "vmid")):
        lines += [middle, *frequency_lines(f"share {name}", vctl, vprop)]
    lines += [middle, "alter vc dc = vmid", "alter vp dc = vmid", "alter @vp[acmag] = 1", "alter @vc[acmag] = 0",
              f"ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}",
              f"let cprop = 1e15*imag(-i(vp)/v(vprop))/(2*pi*{LOAD_HZ:g})",
              "echo load cprop_ff $&cprop",
              "alter @vp[acmag] = 0", "alter @vc[acmag] = 1",
              f"ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}",
              f"let cctl = 1e15*imag(i(vmeasc)/v(vctl))/(2*pi*{LOAD_HZ:g})",
              "echo load cctl_ff $&cctl"]
    return "\n".join(lines)
