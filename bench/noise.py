import array
import cmath
import math
import pathlib
import re
import sys

from common import BenchError, compose, environment, folder, report, simulate, supply, write_table
from search import BITS, preset_level, search_band

ISF_DECK = "bench/tb_isf.sp"
NOISE_DECK = "bench/tb_noise.sp"

# operating points, found as ctrl would find them at ss
TARGETS_MHZ = (800, 400)
REFERENCE_HZ = 50e6
VE_WINDOW = (0.2, 0.6)
SEARCH_RUNS = 3
GAIN_STEP = 0.005
STATIC_CURRENT = 5e-6
START_PERIODS = 30
COARSE_STEPS = 50
FINE_STEPS = 100

# kicks six to a round, qkick on p1 at 24 phases, 2 qkick beside every third and qkick on the first tail at 16
KICK_ROUNDS = 8
SMALL_PHASES = 3 * KICK_ROUNDS
TAIL_PHASES = 2 * KICK_ROUNDS
LARGE_STEP = 3
KICK_PERIODS = 6
KICK_SETTLE = 2
KICK_CHARGE = 0.2e-15
KICK_WIDTH = 10e-12
P1_HARMONICS = 8
TAIL_HARMONICS = 7

# held nodes, the ring's outputs and then the tails (found in the netlist, tail_nodes), with the stage of each; the
# outputs of stage k are RING_NODES[2k] and RING_NODES[2k + 1]
RING_NODES = ("xvco.p1", "xvco.n1", "xvco.p2", "xvco.n2", "xvco.p3", "xvco.n3", "outp", "outn")
STAGE = (0, 0, 1, 1, 2, 2, 3, 3, 0, 1, 2, 3)
TAIL_WEIGHT = 2.0
PHASES = 24
NOISE_FREQUENCIES = (1e5, 1e6, 1e7)
OFFSET = 1e6

# seeded check at 800 MHz, with the first stage's device noise at one point of the cycle on every stage: its load
# on p1, its input device with its drain on p1, and its tail
CHECK_MHZ = 800
CHECK_DEVICES = ("load", "input", "tail")
CHECK_PERIODS = 300
CHECK_SAMPLES = 16


# netlist pieces

def held_lines():
    """Holds on the ring's nodes, open until rhold is altered, and their currents summed with weights on sense12."""
    lines = ["* ring nodes held through rhold, and their weighted currents"]
    for k, node in enumerate(held_nodes()):
        below = f"sense{k}" if k else "0"
        lines += [f"vhold{k} hold{k} 0 0", f"rhold{k} hold{k} {node} 1e12 noisy=0",
                  f"hsense{k} sense{k + 1} {below} vhold{k} 0"]
    return lines


def seeded_lines():
    lines = ["* seeded noise where the loads, input pairs and tails put theirs"]
    for k, node in enumerate(RING_NODES):
        tail = tail_nodes()[STAGE[k]]
        lines += [f"iload{k} 0 {node} dc 0 trrandom(2 {{tsample}} 0 {{sigma_load}} 0)",
                  f"iinput{k} {tail} {node} dc 0 trrandom(2 {{tsample}} 0 {{sigma_input}} 0)"]
    lines += [f"itail{k} 0 {node} dc 0 trrandom(2 {{tsample}} 0 {{sigma_tail}} 0)" for k, node in enumerate(tail_nodes())]
    return lines


def kick_schedule():
    """Kind and phase (cycles) of every kick slot, in time order."""
    slots = []
    for turn in range(KICK_ROUNDS):
        small = [(3 * turn + k) / SMALL_PHASES for k in range(3)]
        tail = [(2 * turn + k) / TAIL_PHASES for k in range(2)]
        slots += [("small", small[0]), ("large", small[0]), ("small", small[1]), ("tail", tail[0]),
                  ("small", small[2]), ("tail", tail[1])]
    return slots


def kick_lines():
    nodes = {"small": RING_NODES[0], "large": RING_NODES[0], "tail": tail_nodes()[0]}
    lines = ["* triangular kicks timed in periods after tfirst"]
    for kind, node in nodes.items():
        peak = (2 if kind == "large" else 1) * KICK_CHARGE / KICK_WIDTH
        points = ["0 0"]
        for slot, (which, phase) in enumerate(kick_schedule()):
            if which == kind:
                at = f"tfirst+{slot * KICK_PERIODS + phase:.6f}*tper"
                points += [f"{{{at}-{KICK_WIDTH:.3g}}} 0", f"{{{at}}} {peak:.6g}", f"{{{at}+{KICK_WIDTH:.3g}}} 0"]
        lines.append(f"ikick_{kind} 0 {node} pwl({' '.join(points)})")
    lines += ["* static currents", f"istatic_p1 0 {RING_NODES[0]} dc 0", f"istatic_tail 0 {tail_nodes()[0]} dc 0"]
    return lines


def with_netlist(text, lines):
    return text.replace("\n.control\n", "\n" + "\n".join(lines) + "\n.control\n", 1)


def band_levels(band):
    return {f"band{bit}": supply() * ((band >> bit) & 1) for bit in range(5)}


# control of the ISF deck

def measure_frequency(period, periods, step):
    """A transient, and the ring's frequency over ten periods into fnow."""
    return [f"tran {step:.4g} {periods * period:.6g} 0 {step:.4g}",
            "let vd = v(outp) - v(outn)",
            "meas tran ta when vd=0 rise=3",
            "meas tran tb when vd=0 rise=13",
            "let {$scratch}.fnow = 10/(tb - ta)",
            "setplot $scratch"]


def set_band(variable):
    return [f"alter vb4 dc = floor({variable}/16)*vsup",
            f"alter vb3 dc = (floor({variable}/8) - 2*floor({variable}/16))*vsup",
            f"alter vb2 dc = (floor({variable}/4) - 2*floor({variable}/8))*vsup",
            f"alter vb1 dc = (floor({variable}/2) - 2*floor({variable}/4))*vsup",
            f"alter vb0 dc = ({variable} - 2*floor({variable}/2))*vsup"]


def spectrum(output):
    """A noise sweep with each device's share. The integrated plot is dropped, so the spectral one is current."""
    sweep = f"dec 1 {NOISE_FREQUENCIES[0]:.6g} {NOISE_FREQUENCIES[-1]:.6g} 1"
    return [f"noise {output} vc {sweep}", "destroy $curplot"]


def isf_control(devices, ve_mid):
    saves = " ".join(f"v({node})" for node in held_nodes())
    lines = ["set noaskquit", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
             f"save v(outp) v(outn) v(vdd) v(probe_g) i(vring) v(xvco.vbn) {saves}",
             "set curplot = new", "set scratch = $curplot", f"let vsup = {supply():.6g}"]
    lines += [f"let {name} = 0" for name in ("vc_top", "fnow", "code", "trial", "bit", "vnow", "dv", "vfin", "f0",
                                             "vbn0", "pring", "period_now", "first_now", "stop_now", "level",
                                             "fkept", "fabove", "fchosen", "s_load", "s_input", "s_tail", "sample_now")]
    lines += [f"let fs = vector({SEARCH_RUNS})", f"let vs = vector({SEARCH_RUNS})", "let fg = vector(6)",
              "let fq = vector(4)", f"let hv = vector({len(held_nodes())})"]

    # threshold of the lvt load, as the tuning table takes it
    lines += ["op",
              "let {$scratch}.vc_top = v(probe_g) - 0.2",
              "setplot $scratch",
              'echo "noise 0 vc_top $&vc_top"', f'echo "noise 0 ve_mid {ve_mid:.6g}"']

    for mhz in TARGETS_MHZ:
        period = 1e-6 / mhz
        coarse = period / COARSE_STEPS
        fine = period / FINE_STEPS
        lines += [f"* {mhz} MHz", "alterparam tfirst = 1", "alterparam tsample = 1",
                  *[f"alterparam sigma_{kind} = 0" for kind in CHECK_DEVICES], "reset", "setplot $scratch",
                  f"let ftarget = {mhz}e6"]

        # band search at vc_mid as ctrl's, ending on the nearer of the last kept band and the band above it
        lines += ["let code = 0", "let bit = 16", "let fkept = 0", "let fabove = 0",
                  f"let vnow = vc_top - {ve_mid:.6g}", "alter vc dc = vnow", "alter vp dc = vnow",
                  "while bit ge 1", "let trial = code + bit", *set_band("trial"),
                  *measure_frequency(period, 24, coarse), f'echo "noise {mhz} trial $&trial $&fnow"',
                  "if fnow le ftarget", "let code = trial", "let fkept = fnow", "else", "let fabove = fnow", "end",
                  "let bit = floor(bit/2)", "end",
                  "let fchosen = fkept", "if fkept gt 0", "if fabove gt 0", "if fabove - ftarget lt ftarget - fkept",
                  "let code = code + 1", "let fchosen = fabove", "end", "end", "end",
                  *set_band("code"), f'echo "noise {mhz} band $&code"']

        # secant search of vctl from vc_mid, where the band search has measured the chosen band unless it is band 0
        lines += [f"let vs[0] = vc_top - {ve_mid:.6g}", f"let vs[1] = vc_top - {ve_mid + 0.05:.6g}", "let i = 0",
                  f"while i lt {SEARCH_RUNS}",
                  "if i gt 1", "let ia = i - 1", "let ib = i - 2",
                  "let dv = (ftarget - fs[ia])*(vs[ia] - vs[ib])/(fs[ia] - fs[ib])",
                  "if dv gt 0.1", "let dv = 0.1", "end", "if dv lt -0.1", "let dv = -0.1", "end",
                  "let vs[i] = vs[ia] + dv", "end",
                  "let vnow = vs[i]", "alter vc dc = vnow", "alter vp dc = vnow", "let fnow = 0",
                  "if i eq 0", "let fnow = fchosen", "end",
                  "if fnow eq 0", *measure_frequency(period, 20, coarse), "end",
                  "let fs[i] = fnow", f'echo "noise {mhz} search $&vnow $&fnow"', "let i = i + 1", "end",
                  f"let ia = {SEARCH_RUNS - 1}", f"let ib = {SEARCH_RUNS - 2}",
                  "let vfin = vs[ia] + (ftarget - fs[ia])*(vs[ia] - vs[ib])/(fs[ia] - fs[ib])"]

        # free run for the frequency, vbn, the ring's power and the held nodes over a cycle
        lines += ["alter vc dc = vfin", "alter vp dc = vfin",
                  f"tran {fine:.4g} {33 * period:.6g} 0 {fine:.4g}",
                  "let vd = v(outp) - v(outn)",
                  "meas tran ta when vd=0 rise=10",
                  "meas tran tb when vd=0 rise=30",
                  "meas tran tx when vd=0 rise=20",
                  "meas tran vbn_avg avg v(xvco.vbn) from=ta to=tb",
                  "meas tran ring_current avg i(vring) from=ta to=tb"]
        lines += [f"meas tran held{k} find v({node}) at=tx" for k, node in enumerate(held_nodes())]
        lines += [f"let {{$scratch}}.hv[{k}] = held{k}" for k in range(len(held_nodes()))]
        lines += ["let {$scratch}.f0 = 20/(tb - ta)",
                  "let {$scratch}.vbn0 = vbn_avg",
                  "let {$scratch}.pring = -ring_current*v(vdd)[0]",
                  f"wrdata bias_{mhz}.txt vd {saves}",
                  "setplot $scratch",
                  f'echo "noise {mhz} vfin $&vfin"', f'echo "noise {mhz} f0 $&f0"',
                  f'echo "noise {mhz} vbn0 $&vbn0"', f'echo "noise {mhz} pring $&pring"']

        # gains to vctl, vprop and a forced vbn
        cases = [("vc", "vfin", 1), ("vc", "vfin", -1), ("vp", "vfin", 1), ("vp", "vfin", -1),
                 ("vbnhold", "vbn0", 1), ("vbnhold", "vbn0", -1)]
        for index, (source, centre, sign) in enumerate(cases):
            if source == "vbnhold" and sign > 0:
                lines.append("alter rbnhold = 1")
            lines += [f"let level = {centre} + {sign * GAIN_STEP}", f"alter {source} dc = level",
                      *measure_frequency(period, 14, coarse), f"let fg[{index}] = fnow",
                      f"alter {source} dc = {centre}"]
        lines += ["alter rbnhold = 1e12", f'echo "noise {mhz} gains $&fg"']

        # static currents into p1 and the first tail
        for index, (source, sign) in enumerate((("istatic_p1", 1), ("istatic_p1", -1), ("istatic_tail", 1),
                                                 ("istatic_tail", -1))):
            lines += [f"alter {source} dc = {sign * STATIC_CURRENT:.6g}", *measure_frequency(period, 14, coarse),
                      f"let fq[{index}] = fnow", f"alter {source} dc = 0"]
        lines.append(f'echo "noise {mhz} statics $&fq"')

        # kicks
        lines += ["let period_now = 1/f0", f"let first_now = {START_PERIODS}/f0",
                  f"let stop_now = first_now + {len(kick_schedule()) * KICK_PERIODS + 2}/f0",
                  "alterparam vc0 = $&vfin", "alterparam vp0 = $&vfin", "alterparam tper = $&period_now",
                  "alterparam tfirst = $&first_now"]
        for bit in range(5):
            lines += [f"let level = (floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))*vsup",
                      f"alterparam band{bit} = $&level"]
        lines += ["reset", f"tran {fine:.4g} $&stop_now 0 {fine:.4g}", "let vd = v(outp) - v(outn)",
                  f"wrdata kicks_{mhz}.txt vd", "setplot $scratch",
                  f'echo "noise {mhz} period $&period_now"', f'echo "noise {mhz} first $&first_now"']

        if mhz == CHECK_MHZ:
            lines += check_control(mhz, period / CHECK_SAMPLES, devices)
    return "\n".join(lines)


def white_sum(chosen, point):
    """A nutmeg expression for the white noise of some transistors, at one point of the sweep."""
    return " + ".join(f"({device}[{point}] - {device}.1overf[{point}])" for device in chosen)


def check_control(mhz, step, devices):
    point = len(NOISE_FREQUENCIES) - 1
    held = held_nodes()
    output = f"v(sense{len(held)})"
    lines = ["alterparam tfirst = 1", "reset"]
    lines += [f"alter vhold{k} dc = hv[{k}]" for k in range(len(held))]
    lines += [f"alter rhold{k} = 1e-3" for k in range(len(held))]

    # device noise into the outputs, then into the tails
    lines += [f"alter hsense{k} gain = 1" for k in range(len(RING_NODES))]
    lines += [*spectrum(output),
              f"let {{$scratch}}.s_load = {white_sum(check_devices()['load'], point)}",
              f"let {{$scratch}}.s_input = {white_sum(check_devices()['input'], point)}",
              "destroy $curplot", "setplot $scratch"]
    lines += [f"alter hsense{k} gain = {int(k >= len(RING_NODES))}" for k in range(len(held))]
    lines += [*spectrum(output), f"let {{$scratch}}.s_tail = {white_sum(check_devices()['tail'], point)}",
              "destroy $curplot", "setplot $scratch"]

    # seeded run, the holds open again after the reset
    lines.append(f"let sample_now = 1/({CHECK_SAMPLES}*f0)")
    for kind in CHECK_DEVICES:
        lines += [f"let level = sqrt(s_{kind}/(2*sample_now))", f"alterparam sigma_{kind} = $&level"]
    lines += ["alterparam tsample = $&sample_now", "reset", f"let stop_now = {START_PERIODS + CHECK_PERIODS}/f0",
              f"tran {step:.4g} $&stop_now 0 {step:.4g}", "let vd = v(outp) - v(outn)",
              f"wrdata check_{mhz}.txt vd", "setplot $scratch", f'echo "noise {mhz} sample $&sample_now"']
    lines += [f'echo "noise {mhz} s_{kind} $&s_{kind}"' for kind in CHECK_DEVICES]
    return lines


# logs and files

def results(log):
    """The 'noise MHZ KEY VALUES' lines of a log as {(mhz, key): values}, a search's runs in a list of their own."""
    found = {}
    for mhz, key, rest in re.findall(r'(?m)^"?noise (\d+) (\w+) ([^"\n]*)"?$', log):
        try:
            numbers = [float(word) for word in rest.split()]
        except ValueError:
            raise BenchError(f"noise: unreadable result '{key} {rest}' at {mhz} MHz") from None
        if not numbers or not all(math.isfinite(value) for value in numbers):
            raise BenchError(f"noise: unreadable result '{key} {rest}' at {mhz} MHz")
        if key in ("search", "trial"):
            found.setdefault((int(mhz), key), []).append(numbers)
        else:
            found[int(mhz), key] = numbers
    return found


def need(found, mhz, key, count=1):
    values = found.get((mhz, key))
    if values is None or len(values) != count:
        raise BenchError(f"noise: the logs give no {key} at {mhz} MHz")
    return values if count > 1 else values[0]


def read_columns(path):
    """A wrdata file with a header line, as a dict of columns."""
    if not path.exists():
        raise BenchError(f"noise: {path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise BenchError(f"noise: {path.name} line {number} has {len(words)} values for {len(names)} columns")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise BenchError(f"noise: {path.name} line {number} is not numeric") from None
    if len(names) < 2 or len(columns[names[0]]) < 3:
        raise BenchError(f"noise: {path.name} holds no waveform")
    return columns


def read_raw(path):
    """A rawfile of one real plot, ASCII or binary, as a dict of vectors."""
    if not path.exists():
        raise BenchError(f"noise: {path.name} was not written")
    data = path.read_bytes()
    binary = data.find(b"\nBinary:\n")
    ascii_values = data.find(b"\nValues:\n")
    marker = binary if binary >= 0 else ascii_values
    if marker < 0:
        raise BenchError(f"noise: {path.name} is not a complete rawfile")
    head = data[:marker].decode("latin-1")
    body = data[marker + len(b"\nBinary:\n" if binary >= 0 else b"\nValues:\n"):]
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", head)
    if not body or not count or not points or len(names) != int(count[1]) or "Flags: real" not in head:
        raise BenchError(f"noise: {path.name} is not a complete rawfile")
    size, rows = int(count[1]), int(points[1])
    if binary >= 0:
        numbers = array.array("d")
        if len(body) != 8 * size * rows:
            raise BenchError(f"noise: {path.name} holds {len(body)} bytes for {rows} points")
        numbers.frombytes(body)
        if sys.byteorder != "little":
            numbers.byteswap()
        return {name: list(numbers[k::size]) for k, name in enumerate(names)}
    words = body.split()
    if len(words) != (size + 1) * rows:
        raise BenchError(f"noise: {path.name} holds {len(words)} numbers for {rows} points")
    vectors = {name: [] for name in names}
    try:
        for point in range(rows):
            for name, value in zip(names, words[point * (size + 1) + 1:(point + 1) * (size + 1)]):
                vectors[name].append(float(value))
    except ValueError:
        raise BenchError(f"noise: {path.name} holds a value that is not a number") from None
    return vectors


# waveforms

def crossings(times, values, rising=True):
    """Times at which a waveform crosses zero in one direction, interpolated linearly."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1], values[k]
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * before / (before - after))
    return found


def line_fit(xs, ys):
    count = len(xs)
    if count < 2:
        raise BenchError("noise: a line fit needs two points")
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BenchError("noise: a line fit needs two distinct points")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def kick_shifts(edges, kicks, period, settle):
    """Delay of the edges across each kick, between lines fitted to the settled edges on either side of it."""
    bounds = [kicks[0] - (KICK_PERIODS - 1) * period] + list(kicks) + [edges[-1] + period]
    lines = []
    for k in range(len(kicks) + 1):
        chosen = [edge for edge in edges if bounds[k] + settle * period < edge < bounds[k + 1] - 0.1 * period]
        if len(chosen) < 2:
            raise BenchError(f"noise: too few settled edges after kick {k}")
        lines.append(line_fit([round((edge - chosen[0]) / period) for edge in chosen], chosen))
    shifts = []
    for k, kick in enumerate(kicks):
        (slope, intercept), (later_slope, later_intercept) = lines[k], lines[k + 1]
        before = slope * round((kick - intercept) / slope) + intercept
        after = later_slope * round((before - later_intercept) / later_slope) + later_intercept
        shifts.append(after - before)
    return shifts


def interpolate(times, values, at):
    low, high = 0, len(times) - 1
    if not times[low] <= at <= times[high]:
        raise BenchError("noise: a waveform does not cover the time that is sampled")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def delay(reference, other):
    """Lag (cycles) by which one period of a waveform, sampled evenly, follows another."""
    def fundamental(samples):
        return sum(value * cmath.exp(-2j * math.pi * k / len(samples)) for k, value in enumerate(samples))
    return (cmath.phase(fundamental(reference)) - cmath.phase(fundamental(other))) / (2 * math.pi) % 1.0


# series over one cycle, as coefficients [a0, a1, b1, a2, b2, ...]

def fourier_fit(phases, samples, harmonics):
    size = 2 * harmonics + 1
    if len(phases) < size:
        raise BenchError(f"noise: {len(phases)} samples cannot fit {harmonics} harmonics")
    rows = [[1.0] + [function(2 * math.pi * n * phase) for n in range(1, harmonics + 1)
                     for function in (math.cos, math.sin)] for phase in phases]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * sample for row, sample in zip(rows, samples)) for i in range(size)]
    return solve(normal, right)


def solve(matrix, right):
    size = len(right)
    rows = [list(matrix[i]) + [right[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise BenchError("noise: a singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def series(coefficients, phase):
    value = coefficients[0]
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * n - 1] * math.cos(2 * math.pi * n * phase)
        value += coefficients[2 * n] * math.sin(2 * math.pi * n * phase)
    return value


def series_rms(coefficients):
    return math.sqrt(coefficients[0] ** 2 + sum(value ** 2 for value in coefficients[1:]) / 2)


def shifted(coefficients, lag):
    """The series of the same function delayed by lag cycles."""
    result = [coefficients[0]]
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        a, b = coefficients[2 * n - 1], coefficients[2 * n]
        angle = 2 * math.pi * n * lag
        result += [a * math.cos(angle) - b * math.sin(angle), a * math.sin(angle) + b * math.cos(angle)]
    return result


def difference(first, second):
    size = max(len(first), len(second))
    return [a - b for a, b in zip(first + [0.0] * (size - len(first)), second + [0.0] * (size - len(second)))]


def held_square(coefficients, share):
    """Mean square of an ISF against sampled-and-held white noise, held for share of a cycle."""
    total = coefficients[0] ** 2
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        x = math.pi * n * share
        total += (coefficients[2 * n - 1] ** 2 + coefficients[2 * n] ** 2) / 2 * (math.sin(x) / x) ** 2
    return total


# impulse sensitivity and bias points

def isf(mhz, found):
    """ISF of p1 and of the first tail in s/C, as series over the cycle from the rising crossing of outp - outn."""
    period = need(found, mhz, "period")
    first = need(found, mhz, "first")
    wave = read_columns(folder() / f"kicks_{mhz}.txt")
    schedule = kick_schedule()
    kicks = [first + (slot * KICK_PERIODS + phase) * period for slot, (_, phase) in enumerate(schedule)]
    rising = crossings(wave["time"], wave["vd"], True)
    falling = crossings(wave["time"], wave["vd"], False)
    shifts = [(a + b) / 2 for a, b in zip(kick_shifts(rising, kicks, period, KICK_SETTLE),
                                          kick_shifts(falling, kicks, period, KICK_SETTLE))]
    phases = []
    for kick in kicks:
        before = [edge for edge in rising if edge < kick]
        if not before:
            raise BenchError(f"noise: no rising edge before the kick at {kick:.4g} s")
        phases.append((kick - before[-1]) / period % 1.0)
    samples = {kind: [(phases[k], shifts[k]) for k, (which, _) in enumerate(schedule) if which == kind]
               for kind in ("small", "large", "tail")}
    paired = [(shift, samples["small"][LARGE_STEP * k][1]) for k, (_, shift) in enumerate(samples["large"])]
    linearity = sum(large * small for large, small in paired) / (2 * sum(small ** 2 for _, small in paired))
    p1 = fourier_fit([phase for phase, _ in samples["small"]],
                     [shift / KICK_CHARGE for _, shift in samples["small"]], P1_HARMONICS)
    tail = fourier_fit([phase for phase, _ in samples["tail"]],
                       [shift / KICK_CHARGE for _, shift in samples["tail"]], TAIL_HARMONICS)
    kick_means = (p1[0], tail[0])

    # the dc terms come from static currents, which resolve them far better than the mean of the kicks
    high_p1, low_p1, high_tail, low_tail = need(found, mhz, "statics", 4)
    p1[0] = -(high_p1 - low_p1) * period / (2 * STATIC_CURRENT)
    tail[0] = -(high_tail - low_tail) * period / (2 * STATIC_CURRENT)
    return {"period": period, "linearity": linearity, "p1": p1, "tail": tail, "kick_means": kick_means}


def bias(mhz, found):
    """Voltages of the held nodes at each phase point of a settled cycle, and each node's lag behind p1."""
    period = need(found, mhz, "period")
    wave = read_columns(folder() / f"bias_{mhz}.txt")
    times = wave["time"]
    edges = crossings(times, wave["vd"], True)
    if len(edges) < 25:
        raise BenchError(f"noise: the free run at {mhz} MHz has {len(edges)} rising edges")
    columns = [wave[f"v({node})"] for node in held_nodes()]
    points = [[interpolate(times, column, edges[20] + period * j / PHASES) for column in columns]
              for j in range(PHASES)]
    cycle = [[interpolate(times, column, edges[20] + period * k / 200) for k in range(200)] for column in columns]
    return points, [delay(cycle[0], samples) for samples in cycle]


def sensitivity(shape, lags, node, phase):
    """ISF of a held node, from p1's or the first tail's delayed by the node's or its stage's lag."""
    if node < len(RING_NODES):
        return series(shape["p1"], phase - lags[node])
    return series(shape["tail"], phase - lags[2 * STAGE[node]])


def plan_of(mhz, found, shape):
    """Bias points and sense weights of the noise runs, with the scale of the weights that recover each sign."""
    points, lags = bias(mhz, found)
    scale = math.sqrt(sum(sensitivity(shape, lags, node, j / PHASES) ** 2
                          for node in range(len(held_nodes())) for j in range(PHASES)) / (len(held_nodes()) * PHASES))
    fixed = [1.0] * len(RING_NODES) + [TAIL_WEIGHT] * len(tail_nodes())
    weights = []
    for j in range(PHASES):
        isf_weights = [sensitivity(shape, lags, node, j / PHASES) for node in range(len(held_nodes()))]
        weights.append({"h": isf_weights, "g": fixed, "hg": [h + scale * g for h, g in zip(isf_weights, fixed)]})
    return {"vfin": need(found, mhz, "vfin"), "vbn0": need(found, mhz, "vbn0"), "band": int(need(found, mhz, "band")),
            "points": points, "lags": lags, "scale": scale, "weights": weights}


# control of the noise deck

def transistors(cells, cell, path, nets):
    """Each kit transistor under a cell as (path, model, [drain, gate, source, bulk]), its nets named as ngspice
    names them from the top: a port by the net that it meets above, an inner net by its path."""
    ports, lines = cells[cell]
    for words in lines:
        args = [word.lower() for word in words[1:] if "=" not in word]
        model, connected = args[-1], [nets.get(net, f"{path}.{net}") for net in args[:-1]]
        here = f"{path}.{words[0].lower()}"
        if model in cells:
            yield from transistors(cells, model, here, dict(zip(cells[model][0], connected)))
        elif re.match(r"sky130_fd_pr__[np]fet", model):
            yield here, model, connected


def ring_transistors():
    """Every kit transistor in the vco, read from the corner's netlist, hierarchical or flat as extracted."""
    joined = []
    for line in pathlib.Path(environment("SIGNOFF_NETLIST")).read_text().split("\n"):
        line = re.sub(r"\s\$.*$", "", line)
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cells, current = {}, None
    for words in (line.split() for line in joined):
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            cells[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            cells[current][1].append(words)
    if "vco" not in cells:
        raise BenchError("noise: the netlist holds no vco")
    # the vco's ports meet nets of the same names in the decks
    found = list(transistors(cells, "vco", "xvco", {port: port for port in cells["vco"][0]}))
    if not found:
        raise BenchError("noise: the vco holds no transistors")
    return found


def ring_devices():
    """Noise vector names of every kit transistor in the vco."""
    return [f"onoise.m.{path}.m{model}" for path, model, _ in ring_transistors()]


def ring_parts():
    """The ring's devices by their nets: loads (a pfet on a ring node), input devices (an nfet whose gate is a ring
    node), the tail of each stage (the other net of its input devices) and the tail devices (an nfet on a tail, gate
    on vbn), so that the schematic and the flat extracted netlist read alike."""
    groups, tails, check = {}, [None] * 4, {kind: [] for kind in CHECK_DEVICES}
    found = ring_transistors()
    for path, model, (drain, gate, source, _) in found:
        if "nfet" in model and gate in RING_NODES:
            for node, other in ((drain, source), (source, drain)):
                if node in RING_NODES:
                    stage = STAGE[RING_NODES.index(node)]
                    if tails[stage] not in (None, other):
                        raise BenchError(f"noise: stage {stage + 1}'s input devices meet two tails")
                    tails[stage] = other
    if None in tails:
        raise BenchError("noise: a stage of the ring has no input devices on its outputs")
    for path, model, (drain, gate, source, _) in found:
        device = f"onoise.m.{path}.m{model}"
        if "pfet" in model and (drain in RING_NODES or source in RING_NODES):
            groups[device] = "loads"
            if RING_NODES[0] in (drain, source):
                check["load"].append(device)
        elif "nfet" in model and gate in RING_NODES:
            groups[device] = "input pairs"
            if RING_NODES[0] in (drain, source):
                check["input"].append(device)
        elif "nfet" in model and gate == "xvco.vbn" and (drain in tails or source in tails):
            groups[device] = "tails"
            if tails[0] in (drain, source):
                check["tail"].append(device)
        else:
            groups[device] = "band switches and bias"
    for kind, chosen in check.items():
        if not chosen:
            raise BenchError(f"noise: the first stage has no {kind} device")
    return {"groups": groups, "tails": tuple(tails), "check": check}


PARTS = {}


def parts():
    """ring_parts of the corner's netlist, read once."""
    if not PARTS:
        PARTS.update(ring_parts())
    return PARTS


def tail_nodes():
    return parts()["tails"]


def held_nodes():
    return RING_NODES + tail_nodes()


def check_devices():
    return parts()["check"]


def written(output, name):
    """A noise sweep written as a whole plot, since ngspice looks up a list of named vectors far more slowly than it
    writes them all."""
    return [*spectrum(output), f"write {name}", "destroy $curplot", "setplot $scratch"]


def held_ring(mhz, plan, voltages):
    """The operating point of a plan with vctl, vprop and vbn held and the ring held at the given voltages."""
    lines = [f"* {mhz} MHz", f"alterparam vc0 = {plan['vfin']:.9g}"]
    lines += [f"alterparam {name} = {value:.6g}" for name, value in band_levels(plan["band"]).items()]
    lines += ["reset", "alter rc = 1e-3", f"alter vp dc = {plan['vfin']:.9g}", "alter rp = 1e-3",
              f"alter vbnhold dc = {plan['vbn0']:.9g}", "alter rbnhold = 1e-3"]
    lines += [f"alter rhold{k} = 1e-3" for k in range(len(held_nodes()))]
    return lines + [f"alter vhold{k} dc = {value:.9g}" for k, value in enumerate(voltages)]


def ring_control(plans):
    """The ring's own devices at each point of the cycle, in tb_isf, whose smaller circuit ngspice solves about
    three times faster than tb_noise; vctl, vprop and vbn are held, so the pumps would add nothing."""
    lines = ["set noaskquit", "set sqrnoise", "set filetype=binary", "set curplot = new", "set scratch = $curplot"]
    output = f"v(sense{len(held_nodes())})"
    for mhz, plan in plans.items():
        lines += held_ring(mhz, plan, plan["points"][0])
        for j, (voltages, weights) in enumerate(zip(plan["points"], plan["weights"])):
            lines += [f"alter vhold{k} dc = {value:.9g}" for k, value in enumerate(voltages)]
            for sense, values in weights.items():
                lines += [f"alter hsense{k} gain = {value:.9g}" for k, value in enumerate(values)]
                lines += written(output, f"ring_{mhz}_{j:02d}_{sense}.raw")
    return "\n".join(lines)


def noise_control(plans):
    lines = ["set noaskquit", "set sqrnoise", "set filetype=binary", "set curplot = new", "set scratch = $curplot",
             f"let vsup = {supply():.6g}", "let vpa = 0", "let vpb = 0"]
    for mhz, plan in plans.items():
        lines += held_ring(mhz, plan, plan["points"][-1])

        # vbn, vprop for either sign, and how vprop follows vctl
        lines += ["alter rbnhold = 1e12", *written("v(xvco.vbn)", f"vbn_{mhz}.raw"), "alter rbnhold = 1e-3",
                  "alter rp = 1e12", *written("v(vprop)", f"vprop_up_{mhz}.raw"), "alter vup dc = 0",
                  "alter vdn dc = vsup", *written("v(vprop)", f"vprop_dn_{mhz}.raw"), "alter vup dc = vsup",
                  "alter vdn dc = 0"]
        lines += [f"alter vc dc = {plan['vfin'] + GAIN_STEP:.9g}", "op", "let {$scratch}.vpa = v(vprop)",
                  "setplot $scratch", f"alter vc dc = {plan['vfin'] - GAIN_STEP:.9g}", "op",
                  "let {$scratch}.vpb = v(vprop)", "setplot $scratch", f"alter vc dc = {plan['vfin']:.9g}",
                  f'echo "noise {mhz} track $&vpa $&vpb"']

        # vctl on the filter, with the integral pump idle and during win
        lines += ["alter rp = 1e-3", "alter rc = 100k", *written("v(vctl)", f"vctl_idle_{mhz}.raw"),
                  "alter vwin dc = vsup", *written("v(vctl)", f"vctl_win_{mhz}.raw"), "alter vwin dc = 0",
                  "alter rc = 1e-3"]
    return "\n".join(lines)


# phase noise

def split_noise(vectors, name="a noise plot"):
    """Frequencies, and the white and flicker parts of a noise plot's output noise (V^2/Hz).

    A transistor whose channel noise is listed must list its flicker noise too, and the flicker part must be
    positive, so that a plot that lost its 1/f vectors fails rather than entering as white noise alone.
    """
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise BenchError(f"noise: {name} lacks its frequency or onoise_spectrum")
    missing = [vector[:-3] for vector in vectors
               if vector.startswith("onoise.") and vector.endswith(".id") and vector[:-3] + ".1overf" not in vectors]
    if missing:
        raise BenchError(f"noise: {name} has no 1/f vector for {len(missing)} transistors, {missing[0]} the first")
    flicker = [0.0] * len(vectors["frequency"])
    for vector, values in vectors.items():
        if vector.startswith("onoise") and vector.endswith("1overf"):
            flicker = [a + b for a, b in zip(flicker, values)]
    if not all(value > 0 for value in flicker):
        raise BenchError(f"noise: {name} has no 1/f noise")
    return vectors["frequency"], [total - part for total, part in zip(vectors["onoise_spectrum"], flicker)], flicker


def corner(frequencies, white, flicker):
    """Frequency at which the flicker part meets the white part, on a log-log scale, 0 where there is no flicker."""
    logs = [math.log(f) for f in frequencies]
    ratios = []
    for w, f in zip(white, flicker):
        if w <= 0:
            raise BenchError("noise: a white part that is not positive")
        if f <= 0:
            return 0.0
        ratios.append(math.log(f / w))
    for k in range(len(ratios) - 1):
        if (ratios[k] >= 0) != (ratios[k + 1] >= 0):
            return math.exp(logs[k] + ratios[k] / (ratios[k] - ratios[k + 1]) * (logs[k + 1] - logs[k]))
    end = 0 if ratios[0] < 0 else len(ratios) - 2
    slope = (ratios[end + 1] - ratios[end]) / (logs[end + 1] - logs[end])
    if slope >= 0:
        raise BenchError("noise: the flicker part does not fall faster than the white part")
    return math.exp(logs[end] - ratios[end] / slope)


def interpolate_log(frequencies, values, at):
    logs = [math.log(f) for f in frequencies]
    for k in range(len(logs) - 1):
        if logs[k] <= math.log(at) <= logs[k + 1]:
            share = (math.log(at) - logs[k]) / (logs[k + 1] - logs[k])
            return math.exp(math.log(values[k]) + share * (math.log(values[k + 1]) - math.log(values[k])))
    raise BenchError("noise: an offset outside the noise sweep")


def fm_source(gain, frequencies, white, flicker):
    """L at OFFSET (dBc/Hz) and the corner of a voltage noise that modulates the ring's frequency by gain (Hz/V)."""
    level = gain ** 2 * interpolate_log(frequencies, white, OFFSET) / (2 * OFFSET ** 2)
    return 10 * math.log10(level), corner(frequencies, white, flicker)


def signed_root(h, g, hg, scale):
    """H S^0.5 with the sign of H G, from H^2 S, G^2 S and (H + scale G)^2 S, or 0 where G S is 0."""
    if g <= 0:
        return 0.0
    return (hg - h - scale ** 2 * g) / (2 * scale * math.sqrt(g))


def ring_level(frequency, white):
    """L at OFFSET (dBc/Hz) of a ring whose white part is the cycle mean of ISF^2 S (s)."""
    return 10 * math.log10(frequency ** 2 * white / (2 * OFFSET ** 2))


def device_group(device):
    return parts()["groups"][device]


def ring_noise(mhz, plan, devices):
    """The ring's white level, the cycle mean of ISF^2 S, and its flicker level at each sweep frequency.

    The senses give H^2 S, G^2 S and (H + scale G)^2 S for each device, and G keeps its sign over the cycle, so the
    signed H S^0.5 that the flicker term needs follows without knowing where the device's noise goes.
    """
    frequencies = list(NOISE_FREQUENCIES)
    middle = frequencies.index(OFFSET)
    scale = plan["scale"]
    white = total_flicker = 0.0
    means = {device: [0.0] * len(frequencies) for device in devices}
    groups = {}
    for j in range(PHASES):
        runs = {sense: read_raw(folder() / f"ring_{mhz}_{j:02d}_{sense}.raw") for sense in ("h", "g", "hg")}
        for sense, run in runs.items():
            name = f"ring_{mhz}_{j:02d}_{sense}.raw"
            needed = ["onoise_spectrum"] + [f"{device}.1overf" for device in devices] + (devices if sense == "h" else [])
            if any(vector not in run for vector in needed):
                raise BenchError(f"noise: {name} lacks a device of the vco")
            if [round(f) for f in run["frequency"]] != [round(f) for f in frequencies]:
                raise BenchError(f"noise: {name} is not at the sweep's frequencies")
        flicker_here = 0.0
        for device in devices:
            h, g, hg = (runs[sense][f"{device}.1overf"] for sense in ("h", "g", "hg"))
            flicker_here += h[middle]
            for k in range(len(frequencies)):
                means[device][k] += signed_root(h[k], g[k], hg[k], scale) / PHASES
            share = groups.setdefault(device_group(device), [0.0, 0.0])
            share[0] += (runs["h"][device][middle] - h[middle]) / PHASES
        white += (runs["h"]["onoise_spectrum"][middle] - flicker_here) / PHASES
        total_flicker += flicker_here
    if not total_flicker > 0:
        raise BenchError(f"noise: the ring's devices have no 1/f noise at {mhz} MHz")
    flicker = [sum(means[device][k] ** 2 for device in devices) for k in range(len(frequencies))]
    for device in devices:
        groups[device_group(device)][1] += means[device][middle] ** 2
    return white, flicker, groups


# seeded check

def period_variance(edges, period):
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if len(periods) < 2 or any(abs(value / period - 1) > 0.1 for value in periods):
        raise BenchError("noise: the seeded run lost its period")
    mean = sum(periods) / len(periods)
    return sum((value - mean) ** 2 for value in periods) / (len(periods) - 1)


def noise_check(mhz, found, shape, lags):
    """Timing diffusion (s) of the seeded run from its period jitter, and the one that the ISF gives its sources."""
    period = shape["period"]
    wave = read_columns(folder() / f"check_{mhz}.txt")
    variances = []
    for rising in (True, False):
        edges = [edge for edge in crossings(wave["time"], wave["vd"], rising) if edge > START_PERIODS * period]
        if len(edges) < CHECK_PERIODS - 2:
            raise BenchError(f"noise: the seeded run at {mhz} MHz has {len(edges)} edges")
        variances.append(period_variance(edges, period))
    share = need(found, mhz, "sample") / period
    predicted = 0.0
    for k in range(len(RING_NODES)):
        out = shifted(shape["p1"], lags[k])
        tail = shifted(shape["tail"], lags[2 * STAGE[k]])
        predicted += held_square(out, share) * need(found, mhz, "s_load")
        predicted += held_square(difference(out, tail), share) * need(found, mhz, "s_input")
    predicted += len(tail_nodes()) * held_square(shape["tail"], share) * need(found, mhz, "s_tail")
    return sum(variances) / len(variances) / period, predicted / 2


# operating points

def operating_point(found, mhz):
    """The band, checked against ctrl's search over the same trials, and the trimmed V_e (V)."""
    trials = {int(band): frequency / 1e6 for band, frequency in need(found, mhz, "trial", len(BITS))}
    band = int(need(found, mhz, "band"))

    def measured(trial):
        if trial not in trials:
            raise BenchError(f"noise: the band search at {mhz} MHz did not measure band {trial}")
        return trials[trial]

    if search_band(measured, mhz) != band:
        raise BenchError(f"noise: the band search at {mhz} MHz ended on band {band}, where ctrl's ends on "
                         f"{search_band(measured, mhz)}")
    ve = need(found, 0, "vc_top") - need(found, mhz, "vfin")
    if not VE_WINDOW[0] <= ve <= VE_WINDOW[1]:
        raise BenchError(f"noise: V_e trimmed to {ve:.3f} V at {mhz} MHz, outside {VE_WINDOW[0]} to {VE_WINDOW[1]} V")
    return band, ve


# bench entry points

def isf_run():
    top, mid = preset_level("noise_preset")
    quiet = {f"sigma_{kind}": 0 for kind in CHECK_DEVICES}
    deck = compose(ISF_DECK, isf_control(ring_devices(), top - mid), {**band_levels(31), "tsample": 1, **quiet})
    return simulate("isf", with_netlist(deck, held_lines() + seeded_lines() + kick_lines()))


def device_run(isf_log):
    found = results(isf_log)
    for mhz in TARGETS_MHZ:
        operating_point(found, mhz)
    plans = {mhz: plan_of(mhz, found, isf(mhz, found)) for mhz in TARGETS_MHZ}
    ring = compose(ISF_DECK, ring_control(plans), band_levels(31))
    deck = compose(NOISE_DECK, noise_control(plans), band_levels(31))
    return simulate("ring", with_netlist(ring, held_lines())), simulate("noise", with_netlist(deck, held_lines()))


def noise_run(_=None):
    """The ISF run and then the two noise runs, since these are held at the points and weights that it gives."""
    if environment("SIGNOFF_PROCESS") != "ss":
        raise BenchError("noise: the noise bench runs at the slow corner only")
    isf_log = isf_run()
    return (isf_log, *device_run(isf_log))


def noise(logs):
    """Figures and tables/noise.txt from the logs of noise_run."""
    found = {key: value for log in logs for key, value in results(log).items()}
    devices = ring_devices()
    rows = []
    for mhz in TARGETS_MHZ:
        shape = isf(mhz, found)
        plan = plan_of(mhz, found, shape)
        frequency = need(found, mhz, "f0")
        if abs(frequency / (mhz * 1e6) - 1) > 0.005:
            raise BenchError(f"noise: the ring ran at {frequency / 1e6:.2f} MHz against {mhz} MHz")
        gains = need(found, mhz, "gains", 6)
        gain_vctl, gain_vprop, gain_vbn = ((gains[k] - gains[k + 1]) / (2 * GAIN_STEP) for k in (0, 2, 4))
        high, low = need(found, mhz, "track", 2)
        track = (high - low) / (2 * GAIN_STEP)
        power = need(found, mhz, "pring")
        band, ve = operating_point(found, mhz)
        print(f"noise {mhz} MHz: band {band} from the search at vc_mid (V_e {need(found, 0, 've_mid'):.4f} V), "
              f"V_e {ve:.4f} V, ring {frequency / 1e6:.3f} MHz, ring power {1e3 * power:.3f} mW")
        report(f"noise_band_{mhz}", band)
        report(f"noise_ve_mv_{mhz}", 1e3 * ve)
        print(f"noise {mhz} MHz: gains {gain_vctl / 1e6:.1f} (vctl), {gain_vprop / 1e6:.1f} (vprop), "
              f"{gain_vbn / 1e6:.1f} (vbn) MHz/V, vprop follows vctl by {track:.3f}")
        for name, kicked in zip(("p1", "tail"), shape["kick_means"]):
            print(f"noise {mhz} MHz: ISF of {name} {series_rms(shape[name]) * 1e-3:.4g} ps/fC rms, dc "
                  f"{shape[name][0] * 1e-3:.4g} ps/fC from static currents ({kicked * 1e-3:.4g} from the kicks)")

        # the ring
        white, flicker, groups = ring_noise(mhz, plan, devices)
        level = ring_level(frequency, white)
        ring_corner = corner(list(NOISE_FREQUENCIES), [white] * len(NOISE_FREQUENCIES), flicker)
        for group, (white_part, flicker_part) in sorted(groups.items()):
            print(f"noise {mhz} MHz: {group} give {100 * white_part / white:.1f} % of the white part and "
                  f"{100 * flicker_part / flicker[NOISE_FREQUENCIES.index(OFFSET)]:.1f} % of the flicker part")
        report(f"ring_l1m_dbc_{mhz}", level, 4)
        report(f"ring_corner_khz_{mhz}", ring_corner / 1e3, 4)
        report(f"ring_fom_db_{mhz}", level - 20 * math.log10(frequency / OFFSET) + 10 * math.log10(power / 1e-3), 4)
        report(f"isf_linearity_{mhz}", shape["linearity"], 4)
        rows.append((mhz, "ring", level, ring_corner))

        # sources outside the ring, vctl weighted by the share of each reference cycle that win takes
        duty = 2 * REFERENCE_HZ / frequency
        plots = {name: split_noise(read_raw(folder() / f"{name}_{mhz}.raw"), f"{name}_{mhz}.raw")
                 for name in ("vctl_idle", "vctl_win", "vprop_up", "vprop_dn", "vbn")}
        frequencies, white_idle, flicker_idle = plots["vctl_idle"]
        _, white_win, flicker_win = plots["vctl_win"]
        _, white_up, flicker_up = plots["vprop_up"]
        _, white_dn, flicker_dn = plots["vprop_dn"]
        _, white_vbn, flicker_vbn = plots["vbn"]
        sources = {
            "vprop": (gain_vprop, [(a + b) / 2 for a, b in zip(white_up, white_dn)],
                      [(a + b) / 2 for a, b in zip(flicker_up, flicker_dn)]),
            "vbn": (gain_vbn, white_vbn, flicker_vbn),
            "vctl": (gain_vctl + track * gain_vprop, [(1 - duty) * a + duty * b for a, b in zip(white_idle, white_win)],
                     [(1 - duty) * a + duty * b for a, b in zip(flicker_idle, flicker_win)]),
        }
        for name, (gain, white_part, flicker_part) in sources.items():
            spectra = "; ".join(f"{math.sqrt(w) * 1e9:.3g} and {math.sqrt(f) * 1e9:.3g} at {frequency_here:.0e} Hz"
                                for w, f, frequency_here in zip(white_part, flicker_part, frequencies))
            print(f"noise {mhz} MHz: {name} white and flicker noise (nV/rtHz) {spectra}")
            source_level, source_corner = fm_source(gain, frequencies, white_part, flicker_part)
            report(f"{name}_l1m_dbc_{mhz}", source_level, 4)
            report(f"{name}_corner_khz_{mhz}", source_corner / 1e3, 4)
            rows.append((mhz, name, source_level, source_corner))

        if mhz == CHECK_MHZ:
            simulated, predicted = noise_check(mhz, found, shape, plan["lags"])
            print(f"noise {mhz} MHz: seeded run {simulated:.4g} s against {predicted:.4g} s from the ISF, "
                  f"{100 * math.sqrt(2 / CHECK_PERIODS):.0f} % rms from the run's length alone")
            report(f"noise_check_ratio_{mhz}", simulated / predicted, 3)
    write_table("noise.txt", ("f_mhz", "source", "l1m_dbc", "corner_hz"),
                [(float(mhz), name, float(level), float(value)) for mhz, name, level, value in rows])
