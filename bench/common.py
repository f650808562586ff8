import math
import os
import pathlib
import re
import resource
import subprocess
import tempfile
import threading
import time

ROOT = pathlib.Path.cwd()
TXMEAS = ROOT / "build/model/txmeas"

# every band-scaled device (ring loads, square-law device, diode) has this base beside the band code's segments
LOAD_BASE_UNITS = 4


def cores():
    return len(os.sched_getaffinity(0))


def workers():
    """Threads that one bench runs its ngspice decks from: one for each core that this process may use. Each new
    run still waits for a free core (free_core), so benches that signoff runs side by side share the cores, while a
    bench that runs alone, as a fault's does, takes all of them."""
    return cores()


def running_simulations():
    """ngspice processes that may run on a core of this bench's, so that runs confined to other cores (taskset)
    do not hold it back; in CI every process may use every core, and all of them count."""
    own = os.sched_getaffinity(0)
    count = 0
    for entry in os.scandir("/proc"):
        if entry.name.isdigit():
            try:
                if pathlib.Path(entry.path, "comm").read_text().strip() == "ngspice":
                    count += bool(own & os.sched_getaffinity(int(entry.name)))
            except OSError:
                continue
    return count


LAUNCH = threading.Lock()


def free_core():
    """Wait until fewer ngspice processes run on the machine than this bench may use cores."""
    while running_simulations() >= cores():
        time.sleep(1)


FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"unable to open input file|cannot open shared library|undefined parameter|too (few|many) parameters for subcircuit|"
                     r"^\s*\.?meas\w*\s.*failed|=\s*failed\s*$")


class BenchError(Exception):
    pass


STARTED = time.monotonic()


def times():
    """Wall and CPU seconds of this bench so far, the CPU of its ngspice runs and model commands included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"bench_wall_s = {time.monotonic() - STARTED:.0f}", flush=True)
    print(f"bench_cpu_s = {cpu:.0f}", flush=True)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def folder():
    return pathlib.Path(environment("SIGNOFF_DIR"))


def supply():
    return float(environment("SIGNOFF_VDD"))


def compose(deck, control=None, params=None):
    """The deck with the corner's header and cells, its parameters overridden and, if given, a control block of ours."""
    path = ROOT / deck
    lines = path.read_text().split("\n")
    body = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    for line in lines[1:]:
        include = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if include:
            target = (path.parent / include[1]).resolve()
            if target.parent == ROOT / "spice" and target.name != "txclk.spice":
                continue
            # the bench's own parts are copied in, so that $ROOT and the parameters below reach them too
            if target.parent == ROOT / "bench" and target.suffix == ".sp":
                body += target.read_text().rstrip("\n").split("\n")
                continue
            line = f".include {target}"
        body.append(line)
    text = "\n".join(body)
    own = re.search(r"(?ims)^\.control\b.*?^\.endc\b\n?", text)
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b\n?", "", text)
    text = re.sub(r"(?im)^\.end\s*$", "", text)
    if control is not None:
        text = re.sub(r"(?im)^\.tran\b.*$", "", text)
    overrides = {"vdd": supply(), **(params or {})}
    text += "\n" + "\n".join(f".param {name}={value:.12g}" for name, value in overrides.items())
    control = f".control\n{control}\n.endc\n" if control is not None else own[0] if own else ""
    return f"{lines[0]}\n{text}\n{control}.end\n"


def simulate(name, text):
    """Run one deck in the run folder and return its log; the run's CPU time is printed."""
    deck = folder() / f"{name}.sp"
    log = folder() / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out, tempfile.TemporaryFile("w+") as errors:
        with LAUNCH:
            free_core()
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder(), stdout=out, stderr=errors, text=True)
        # wait4 rather than communicate, for the run's own CPU time
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        errors.seek(0)
        stderr = errors.read()
    stdout = log.read_text(errors="replace")
    log.write_text(stdout + stderr)
    print(f"ngspice run {name}: {usage.ru_utime + usage.ru_stime:.1f} CPU s", flush=True)
    failed = [line for line in (stdout + stderr).split("\n") if FAILURE.search(line)]
    if process.returncode or failed:
        raise BenchError(f"ngspice failed on {deck}: {(failed or [f'exit code {process.returncode}'])[0].strip()}")
    return stdout


def measure(*args):
    if not TXMEAS.exists():
        raise BenchError(f"{TXMEAS} is missing; build it with cmake -S model -B build/model")
    done = subprocess.run([str(TXMEAS), *map(str, args)], capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"txmeas {' '.join(map(str, args))}: {done.stderr.strip()}")
    return values(done.stdout)


def values(text):
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", text):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found


def report(name, value, digits=4):
    if value is None or not math.isfinite(value):
        raise BenchError(f"{name} has no value")
    print(f"{name} = {value:.{digits}g}", flush=True)


# tables for the loop model, one folder a run

def tables():
    path = folder() / "tables"
    path.mkdir(exist_ok=True)
    return path


def read_rows(path, columns=("band", "ve_v", "q_up_fc", "q_dn_fc")):
    """The rows of a table written by write_table as dicts of numbers; it must hold the named columns."""
    if not path.exists():
        raise BenchError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    header = lines[0] if lines else []
    rows = []
    for words in lines[1:]:
        try:
            rows.append(dict(zip(header, (float(word) for word in words), strict=True)))
        except ValueError:
            raise BenchError(f"{path} has an unreadable row: {' '.join(words)}")
    if not rows or any(column not in header for column in columns):
        raise BenchError(f"{path} has no rows or lacks one of the columns {' '.join(columns)}")
    return rows


def write_table(name, columns, rows):
    """A whitespace-separated table with a header line of column names."""
    lines = [" ".join(columns)]
    for row in rows:
        if len(row) != len(columns):
            raise BenchError(f"table {name}: a row has {len(row)} values for {len(columns)} columns")
        lines.append(" ".join(f"{value:.9g}" if isinstance(value, float) else str(value) for value in row))
    (tables() / name).write_text("\n".join(lines) + "\n")


def write_constants(name, pairs):
    """One 'name = value' line for each constant."""
    text = "".join(f"{key} = {value:.9g}\n" for key, value in pairs.items())
    (tables() / name).write_text(text)


