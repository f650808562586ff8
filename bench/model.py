import pathlib
import re
import subprocess

from common import ROOT, BenchError, environment, report

TXLOOP = ROOT / "build/model/txloop"
SEED = 1
JITTER_MHZ = (800, 400)

# the noise bench runs at the slow corner alone, and so do the jitter rows
JITTER_PROCESS = "ss"


def txloop(*args):
    """Run one txloop command and return its figures in order, with the failure text if it failed."""
    if not TXLOOP.exists():
        raise BenchError(f"{TXLOOP} is missing; build it with cmake -S model -B build/model")
    done = subprocess.run([str(TXLOOP), *map(str, args)], capture_output=True, text=True)
    figures = []
    for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        if number == "failed":
            figures.append((name, None))
            continue
        try:
            figures.append((name, float(number)))
        except ValueError:
            raise BenchError(f"txloop {args[0]} printed {name} = {number}")
    failure = f"txloop {args[0]}: {done.stderr.strip() or f'exit code {done.returncode}'}" if done.returncode else ""
    if not done.returncode and done.stderr.strip():
        print(done.stderr.strip(), flush=True)
    return figures, failure


def run(*args, digits=4):
    """Print txloop's figures; one that it measured as failed (a case that never locked) is printed as failed."""
    figures, failure = txloop(*args)
    for name, value in figures:
        if value is None:
            print(f"{name} = failed", flush=True)
        else:
            report(name, value, digits)
    if failure:
        raise BenchError(failure)
    return dict(figures)


def model_check(tables):
    """The model's own integral step and drift beside the step fit's."""
    return run("check", "--tables", tables)


def model_lock(tables):
    """Lock from reset through ctrl for N = 8 to 16, each N's worst case as lock_us."""
    figures = run("lock", "--tables", tables, "--seed", SEED)
    if not any(name.startswith("lock_case_us_") for name in figures):
        raise BenchError("txloop lock printed no case")
    return figures


def model_jitter(tables):
    """Jitter estimates at 400 and 800 MHz from the noise table, with the dither of a noiseless run."""
    figures = {}
    for mhz in JITTER_MHZ:
        figures.update(run("jitter", "--tables", tables, "--freq", mhz, "--seed", SEED))
        for name in (f"jitter_ps_{mhz}", f"dither_ps_{mhz}"):
            if name not in figures:
                raise BenchError(f"txloop jitter printed no {name}")
    return figures


def model_step(tables, wave, cycles=None, held=False):
    """The model's response to the reference step of start.txt, written to wave for txmeas settle."""
    args = ["step", "--tables", tables, "--wave", wave]
    if cycles is not None:
        args += ["--cycles", int(cycles)]
    if held:
        args.append("--held")
    figures, failure = txloop(*args)
    if failure:
        raise BenchError(failure)
    if not pathlib.Path(wave).exists():
        raise BenchError(f"txloop step wrote no {wave}")
    return dict(figures)


def model_blocks(tables):
    """Everything that the blocks bench prints from the model at this corner."""
    failures = []
    for part in (model_check, model_lock):
        try:
            part(tables)
        except BenchError as error:
            failures.append(str(error))
    if environment("SIGNOFF_PROCESS") == JITTER_PROCESS:
        try:
            model_jitter(tables)
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))
