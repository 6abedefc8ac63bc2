import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from pigsac import conversion, falling_edges, levels, read_raw, rising_edges, sample

ROOT = Path.cwd()
DECK = ROOT / "benches" / "conversion.sp"
NSEL = {128: 0, 256: 1, 1024: 2}

# Start edge at 3.5 us, then N counted cycles and four blanks of two cycles
START_EDGE = 3.5e-6
CYCLE = 100e-9
BLANK = 2
BLANKS = 4

# The bench releases RST_N at 0.1 us
RESET_RELEASE = 0.2e-6

# The PSP models now and then collapse the time step at a switching edge (fast corner, 12.8 us
# into the 0.2 V sweep point). Such a run is repeated once at the tighter tolerance, which has
# completed where the first one stopped; any other failure ends the bench.
SOLVER = ".option method=gear reltol=1e-3 klu cshunt=1e-16"
FALLBACK_SOLVER = ".option method=gear reltol=1e-4 cshunt=1e-16"

COLUMN_NODES = {name: f"xcolumn.{name}" for name in ("q_l", "swap", "int_rst", "freeze", "chop")}


class BenchError(RuntimeError):
    pass


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDD")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run under signoff: {', '.join(missing)} not set")
    return os.environ


def set_param(text, name, value):
    pattern = re.compile(rf"^\.param {name} = .*$", re.MULTILINE)
    if not pattern.search(text):
        raise BenchError(f"the deck has no '.param {name} = ' line")
    return pattern.sub(f".param {name} = {value}", text)


def conversion_deck(vdiff, n=128, test=False, tstop=None, extra="", netlist=None):
    env = environment()
    if n not in NSEL:
        raise BenchError(f"N = {n} is not one of {sorted(NSEL)}")
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    body = set_param(body, "vdiff", f"{vdiff:.6g}")
    body = set_param(body, "nsel", NSEL[n])
    body = set_param(body, "test", int(test))
    stop = tstop or START_EDGE + (n + BLANKS * BLANK + 3) * CYCLE
    body, found = re.subn(r"^\.tran .*$", f".tran 5n {stop:.4g} uic", body, flags=re.MULTILINE)
    if found != 1:
        raise BenchError("the deck needs exactly one .tran line")
    body = body.replace("$ROOT", str(ROOT))
    header = f".include {env['SIGNOFF_HEADER']}\n.include {netlist or env['SIGNOFF_NETLIST']}\n{SOLVER}\n"
    return f"{title}\n{header}{extra}{body}"


def printed(log, names, deck):
    """Every value printed under each name, in order."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, flags=re.MULTILINE)
        if not found:
            raise BenchError(f"{deck}: no value of {name} in the log")
        try:
            values[name] = [float(value) for value in found]
        except ValueError as error:
            raise BenchError(f"{deck}: {name} is not a number ({error})") from error
        if not np.isfinite(values[name]).all():
            raise BenchError(f"{deck}: {name} printed as {', '.join(found)}")
    return values


def run_deck(text, name):
    """Runs one ngspice deck in the bench folder and returns its log and run time."""
    try:
        return run_once(text, name)
    except TimestepError as error:
        if SOLVER not in text:
            raise
        print(f"{name}: {error}; repeated with '{FALLBACK_SOLVER}'", file=sys.stderr)
        return run_once(text.replace(SOLVER, FALLBACK_SOLVER), f"{name}_retry")


class TimestepError(BenchError):
    pass


def run_once(text, name):
    folder = Path(environment()["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    started = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env={**os.environ, "PDK": "ihp-sg13g2"})
    elapsed = time.monotonic() - started
    output = log.read_text(errors="replace")
    if "timestep too small" in output.lower():
        raise TimestepError(f"ngspice on {deck}: timestep too small; see {log}")
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with code {result.returncode} on {deck}; see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered:
            raise BenchError(f"ngspice on {deck}: {line.strip()}")
    return output, elapsed


def convert(vdiff, n=128, test=False, name=None, extra="", netlist=None):
    """One transistor-level conversion; returns the extracted conversion, waveforms and run time."""
    name = name or f"conversion_{n}_{'test' if test else 'normal'}_{vdiff:.3f}"
    folder = Path(environment()["SIGNOFF_DIR"])
    text = conversion_deck(vdiff, n, test, extra=extra, netlist=netlist).replace("write conversion.raw", f"write {name}.raw")
    _, elapsed = run_deck(text, name)
    waves = read_raw(folder / f"{name}.raw")
    result = conversion(waves, float(environment()["SIGNOFF_VDDD"]), test_mode=test, names=COLUMN_NODES,
                        after=RESET_RELEASE)
    if result.n != n:
        raise BenchError(f"{name}: {result.n} counted cycles, expected {n}")
    return result, waves, elapsed


def report(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


# INTEGRATOR SETTLING
# PH1 falls at 46.5 ns and PH2 rises at 51.5 ns, when the comparator latches. The state is read
# just before that edge and again at 99.5 ns, both with PH1 and PH2 low, so that the clock
# kicks of the comparator, which return within the cycle, drop out.
LATCH_AFTER_PH1 = 4e-9
END_AFTER_PH1 = 53e-9


def integrator_settling(waves, vdd, start, stop):
    """Largest move of P2 - P1 from the latch edge to the end of the same cycle, over the counted cycles."""
    time = waves.time
    rises = rising_edges(time, waves["ph1"], vdd / 2)
    falls = falling_edges(time, waves["ph1"], vdd / 2)
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size == 0:
        raise BenchError("no PH1 cycle between the given times")
    falls = np.array([falls[falls > rise][0] for rise in rises])
    running = ((sample(time, waves["xcolumn.frz_h"], rises + 2e-9) < vdd / 2)
               & (sample(time, waves["xcolumn.ir_h"], rises + 2e-9) < vdd / 2))
    if not running.any():
        raise BenchError("no counted cycle between the given times")
    falls = falls[running]
    state = waves["xcolumn.p2"] - waves["xcolumn.p1"]
    moves = sample(time, state, falls + END_AFTER_PH1) - sample(time, state, falls + LATCH_AFTER_PH1)
    return float(np.abs(moves).max()), int(running.sum())


# REFERENCE STEP
# The state is read 1 ns before each rising CLK edge, at the phase where integrator_settling ends
# its cycle. Q_L seen at that edge gates the PH1 that follows: high holds the reference SC
# resistor off and counts. In the first half the reference raises P2 - P1.
READ_BEFORE_CLK = 1e-9


def reference_step(waves, vddd, after=RESET_RELEASE):
    """Mean move of P2 - P1 over a counted first-half cycle with the reference, less that without it."""
    time = waves.time
    threshold = vddd / 2
    edges = rising_edges(time, waves["clk"], threshold)
    edges = edges[(edges >= after) & (edges - READ_BEFORE_CLK >= time[0])]
    if edges.size < 2:
        raise BenchError("fewer than two rising CLK edges in the record")
    at = edges - READ_BEFORE_CLK
    seen = {name: levels(sample(time, waves[node], at), threshold) for name, node in
            (("q_l", COLUMN_NODES["q_l"]), ("int_rst", COLUMN_NODES["int_rst"]),
             ("freeze", COLUMN_NODES["freeze"]), ("swap", COLUMN_NODES["swap"]), ("done", "done"))}
    first_half = ~seen["int_rst"] & ~seen["freeze"] & ~seen["done"] & ~seen["swap"]

    # A cycle runs from one edge to the next, so the last edge starts none
    state = sample(time, waves["xcolumn.p2"] - waves["xcolumn.p1"], at)
    moves = np.diff(state)
    cycles = np.flatnonzero(first_half[:-1])
    taken = ~seen["q_l"][cycles]
    with_reference, without_reference = moves[cycles][taken], moves[cycles][~taken]
    if with_reference.size == 0 or without_reference.size == 0:
        raise BenchError(f"{with_reference.size} counted first-half cycles with the reference and "
                         f"{without_reference.size} without; the step needs both")
    step = float(with_reference.mean() - without_reference.mean())
    if step <= 0:
        raise BenchError(f"P2 - P1 moves {with_reference.mean() * 1e3:.4g} mV in a reference cycle and "
                         f"{without_reference.mean() * 1e3:.4g} mV without; the reference must raise it")
    return step
