import fcntl
import hashlib
import pickle
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from column_run import ROOT, BenchError, environment, printed, report, run_deck, set_param
from pigsac.model import CYCLE, Parameters, fitting, sweep_counts
from testmode import MISMATCH_LIB, mirror_device, nominal_header

BENCHES = ROOT / "benches"
CONVERSION_DECK = BENCHES / "conversion.sp"
SOLVER = ".option method=gear reltol=1e-5"
# The swap deck runs the whole column for 4.8 us and took two thirds of a seed's time at 1e-5.
# At 1e-4 its states move by under 10 uV, the residual offset of two seeds stayed the same to six
# digits and the worst of 40 moved by about 0.02 LSB (doc/solver_tolerance.rst); the other decks
# keep 1e-5, where 1e-4 moved the drain capacitance fit by 1%.
SWAP_SOLVER = ".option method=gear reltol=1e-4"
CHARGE_WINDOW_CYCLES = 10
SWAP_EDGE = 1.751e-6
STATE_TIMES = (1.448e-6, 1.648e-6, 1.948e-6, 2.148e-6)
INJECTED = 40e-15  # charge that sets the state in the swap deck, as its .control loop writes it
SENSE = 10e-15


# DECKS

def bench_param(name):
    """A bias setting of the conversion deck, so that the block benches share its values."""
    found = re.search(rf"^\.param {name} = (\S+)$", CONVERSION_DECK.read_text(), flags=re.MULTILINE)
    if not found:
        raise BenchError(f"no '.param {name} = ' line in {CONVERSION_DECK.name}")
    return found.group(1)


def block_deck(deck, header_path, netlist_text, params=None, solver=SOLVER):
    title, body = (BENCHES / deck).read_text().split("\n", 1)
    body = body.replace("MIRROR_DEVICE", mirror_device(netlist_text))
    for name in ("vrep", "iref"):
        body = set_param(body, name, bench_param(name))
    for name, value in (params or {}).items():
        body = set_param(body, name, value)
    includes = (f".include {header_path}\n.include {environment()['SIGNOFF_NETLIST']}\n"
                f".include {ROOT / 'spice' / 'pigsac_bias.spice'}\n{solver}\n")
    return f"{title}\n{includes}{body}"


def table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from error
    names = [name.lower() for name in lines[0].split()]
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path}: empty or ragged table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if not np.isfinite(data).all():
        raise BenchError(f"{path}: NaN in the table")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(data, name, path):
    if name not in data:
        raise BenchError(f"{path}: no column {name}; it holds {', '.join(data)}")
    return data[name]


# BLOCK BENCHES

def run_levels(tag, header_path, netlist_text, folder):
    deck = f"model_levels_{tag}"
    text = block_deck("model_dc.sp", header_path, netlist_text)
    for name in ("follower_0", "follower_1", "follower_high", "vb_load", "mirror_0", "mirror_1"):
        text = text.replace(f"wrdata {name}.txt", f"wrdata {deck}_{name}.txt")
    log, _ = run_deck(text, deck)
    tables = {name: table(folder / f"{deck}_{name}.txt")
              for name in ("follower_0", "follower_1", "follower_high", "vb_load", "mirror_0", "mirror_1")}
    tables["ac"] = {name: values[-1] for name, values in printed(log, ("vb_real", "vb_imaginary"), deck).items()}
    return tables


def run_charge(tag, header_path, netlist_text):
    deck = f"model_charge_{tag}"
    log, _ = run_deck(block_deck("model_charge.sp", header_path, netlist_text), deck)
    names = ("qa_high", "qb_high", "qa_low", "qb_low", "sa_high", "sb_high", "vb_high", "sa_low", "sb_low", "vb_low")
    return {name: values[-1] for name, values in printed(log, names, deck).items()}


def run_comparator(tag, header_path, netlist_text, common):
    deck = f"model_comparator_{tag}"
    log, _ = run_deck(block_deck("model_comparator.sp", header_path, netlist_text, {"common": f"{common:.6g}"}), deck)
    if "offset search failed" in log:
        line = next(line for line in log.splitlines() if "offset search failed" in line)
        raise BenchError(f"{deck}: {line.strip()}")
    names = ("offset", "kick_p1_zero", "kick_p2_zero", "kick_p1_one", "kick_p2_one")
    return {name: values[-1] for name, values in printed(log, names, deck).items()}


def run_swap(tag, header_path, netlist_text):
    deck = f"model_swap_{tag}"
    log, _ = run_deck(block_deck("model_swap.sp", header_path, netlist_text, solver=SWAP_SOLVER), deck)
    if "a measure failed" in log:
        line = next(line for line in log.splitlines() if "a measure failed" in line)
        raise BenchError(f"{deck}: {line.strip()}")
    names = ("state_early", "state_before", "state_after", "state_late", "held_before", "held_after",
             "reset_level", "signal_level", "sense_before", "sense_after")
    values = printed(log, names, deck)
    for name, found in values.items():
        if len(found) != 2:
            raise BenchError(f"{deck}: {name} printed {len(found)} times, expected once for each set state")
    return values


# PARAMETERS

def follower_curves(levels):
    """(gate, source, current) of each follower in both chop states and at twice the sink current."""
    curves = ([], [])
    for name in ("follower_0", "follower_1", "follower_high"):
        data = levels[name]
        gate = column(data, "v-sweep", name)
        for index, (source, drain) in enumerate((("v(xpair.sa)", "i(vida)"), ("v(xpair.sb)", "i(vidb)"))):
            current = -column(data, drain, name)
            if (current <= 0).any():
                raise BenchError(f"{name}: follower {'AB'[index]} draws no current at some gate level")
            curves[index].append((gate, column(data, source, name), current))
    return curves


def block_parameters(tag, header_text, netlist_text):
    """Column model parameters from the block benches run on one header and netlist."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    temperature = float(env.get("SIGNOFF_TEMP", "27"))
    header_path = folder / f"model_{tag}_header.spice"
    header_path.write_text(header_text)

    # LEVELS
    levels = run_levels(tag, header_path, netlist_text, folder)
    curves = follower_curves(levels)
    followers, body, slope, fit_rms = fitting.fit_followers(curves, temperature)

    # Sink 1 sits on follower A in chop state 0 and on B in state 1
    state0, state1 = curves[0][0], curves[0][1]
    state0_b, state1_b = curves[1][0], curves[1][1]
    sink_1 = fitting.fit_sink([state0[1], state1_b[1]], [state0[2], state1_b[2]])
    sink_2 = fitting.fit_sink([state0_b[1], state1[1]], [state0_b[2], state1[2]])

    load = levels["vb_load"]
    vb_slope, vb_level = np.polyfit(column(load, "i-sweep", "vb_load"), column(load, "v(vb)", "vb_load"), 1)
    impedance = complex(levels["ac"]["vb_real"], levels["ac"]["vb_imaginary"])
    vb_capacitance = (1 / impedance).imag / (2 * np.pi * 10e6)

    # CHARGE
    charge = run_charge(tag, header_path, netlist_text)
    capacitances = []
    for index, (name, sink) in enumerate((("a", sink_1), ("b", sink_2))):
        per_cycle, swings = [], []
        for level in ("high", "low"):
            source = charge[f"s{name}_{level}"]
            drain = -charge[f"q{name}_{level}"] / CHARGE_WINDOW_CYCLES
            per_cycle.append(drain - sink.at(source) * CYCLE)
            swings.append(source - charge[f"vb_{level}"])
        capacitances.append(fitting.fit_charge(per_cycle, swings))
    followers = tuple(replace(follower, capacitance=capacitance, charge_offset=offset)
                      for follower, (capacitance, offset) in zip(followers, capacitances))

    # MIRROR
    # Copy ratio at the mean follower current of a mid-scale conversion
    mean_current = (sink_1.current + sink_2.current) / 2 + np.mean([c for c, _ in capacitances]) * 0.5 / CYCLE
    ratios = []
    for name in ("mirror_0", "mirror_1"):
        data = levels[name]
        drive = column(data, "i-sweep", name)
        copy = -column(data, "i(vout)", name)
        ratios.append(float(np.interp(mean_current, drive, copy / drive)))
    diode_level = float(np.mean(column(levels["follower_0"], "v(da)", "follower_0")))

    # COMPARATOR
    comparator = run_comparator(tag, header_path, netlist_text, diode_level)

    # SWAP
    swap = run_swap(tag, header_path, netlist_text)
    early, before, after, late = (np.array(swap[name]) for name in
                                  ("state_early", "state_before", "state_after", "state_late"))
    span = STATE_TIMES[1] - STATE_TIMES[0]
    at_edge_before = before + (before - early) / span * (SWAP_EDGE - STATE_TIMES[1])
    at_edge_after = after - (late - after) / span * (STATE_TIMES[2] - SWAP_EDGE)
    loss, step = fitting.swap_terms(tuple(at_edge_before), tuple(at_edge_after))
    integrator = 2 * INJECTED / (early[0] - early[1])
    if integrator <= 0:
        raise BenchError(f"C_INT fitted as {integrator:.4g} F")
    held_shared = float(np.mean(1 - np.array(swap["held_after"]) / np.array(swap["held_before"])))
    vreset, vdiff = float(bench_param_swap("vreset")), float(bench_param_swap("vdiff"))
    hold = float(np.mean(SENSE / (np.array(swap["sense_after"]) - np.array(swap["sense_before"]))))

    kicks = tuple((-comparator[f"kick_p1_{name}"], -comparator[f"kick_p2_{name}"]) for name in ("zero", "one"))
    parameters = Parameters(
        followers=followers, sinks=(sink_1, sink_2), mirror=tuple(ratios), body=body, surface=fitting.SURFACE,
        slope=slope, temperature=temperature, vb=float(vb_level), vb_resistance=float(vb_slope),
        vb_capacitance=float(vb_capacitance), integrator=float(integrator), swap_loss=loss, swap_step=step,
        hold_shared=held_shared, reset_pedestal=float(np.mean(swap["reset_level"])) - vreset,
        signal_pedestal=float(np.mean(swap["signal_level"])) - (vreset - vdiff), hold=hold,
        comparator_offset=comparator["offset"], kick=kicks)
    return parameters, fit_rms


def bench_param_swap(name):
    found = re.search(rf"^\.param {name} = (\S+)$", (BENCHES / "model_swap.sp").read_text(), flags=re.MULTILINE)
    if not found:
        raise BenchError(f"no '.param {name} = ' line in model_swap.sp")
    return found.group(1)


def report_parameters(prefix, parameters, fit_rms):
    follower_a, follower_b = parameters.followers
    report(f"{prefix}_threshold_a_v", follower_a.threshold)
    report(f"{prefix}_threshold_b_v", follower_b.threshold)
    report(f"{prefix}_beta_ratio", follower_a.beta / follower_b.beta)
    report(f"{prefix}_body_gamma", parameters.body)
    report(f"{prefix}_slope_factor", parameters.slope)
    report(f"{prefix}_follower_fit_mv", fit_rms * 1e3)
    report(f"{prefix}_cd_a_ff", follower_a.capacitance * 1e15)
    report(f"{prefix}_cd_b_ff", follower_b.capacitance * 1e15)
    report(f"{prefix}_sink_1_ua", parameters.sinks[0].current * 1e6)
    report(f"{prefix}_sink_2_ua", parameters.sinks[1].current * 1e6)
    report(f"{prefix}_mirror_0", parameters.mirror[0])
    report(f"{prefix}_mirror_1", parameters.mirror[1])
    report(f"{prefix}_vb_v", parameters.vb)
    report(f"{prefix}_vb_kohm", parameters.vb_resistance / 1e3)
    report(f"{prefix}_vb_pf", parameters.vb_capacitance * 1e12)
    report(f"{prefix}_cint_ff", parameters.integrator * 1e15)
    report(f"{prefix}_swap_loss", parameters.swap_loss)
    report(f"{prefix}_swap_step_mv", parameters.swap_step * 1e3)
    report(f"{prefix}_hold_shared", parameters.hold_shared)
    report(f"{prefix}_reset_pedestal_mv", parameters.reset_pedestal * 1e3)
    report(f"{prefix}_signal_pedestal_mv", parameters.signal_pedestal * 1e3)
    report(f"{prefix}_hold_pf", parameters.hold * 1e12)
    report(f"{prefix}_comparator_offset_mv", parameters.comparator_offset * 1e3)
    report(f"{prefix}_kick_fc", (parameters.kick[1][1] - parameters.kick[0][1]) * 1e15)


# ENTRY POINTS FOR OTHER BENCHES

def corner_parameters(tag="corner"):
    """Parameters from the block benches on this run's own header and netlist."""
    env = environment()
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    if MISMATCH_LIB.search(header):
        return block_parameters(tag, header, netlist)
    return stored_parameters(tag, header, netlist)


def nominal_parameters(tag="nominal", wait=True):
    """The same on the corner's models without mismatch, fitted once for all seeds of a run.

    With wait=False, None is returned at once where another run holds the fit's lock.
    """
    env = environment()
    header = nominal_header(Path(env["SIGNOFF_HEADER"]).read_text())
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    return stored_parameters(tag, header, netlist, wait)


# SHARED FITS
# Without the mismatch sections the seed option draws nothing, so a fit depends only on the corner,
# the netlist and the decks: the 40 seeds of the CI run at commit 27f15e3 printed the same nominal_*
# figures to the last digit, and at typ the model bench's twin, the inl bench and the sweep bench fit
# the same parameters. The first run of a signoff run fits them and keeps them in the folder above the
# benches' own folders, which signoff empties at every run; the others read them. A model seed that
# finds the twin's fit under way runs its own block benches first and only then waits on the lock, so
# that no run slot idles for the length of a fit. The key holds every source the fit reads.
FIT_STORE = None  # the benches' common folder, two levels above SIGNOFF_DIR; tests set their own
FIT_SOURCES = (BENCHES / "model_dc.sp", BENCHES / "model_charge.sp", BENCHES / "model_comparator.sp",
                   BENCHES / "model_swap.sp", CONVERSION_DECK, ROOT / "spice" / "pigsac_bias.spice",
                   BENCHES / "model_blocks.py", BENCHES / "column_run.py", BENCHES / "testmode.py",
                   ROOT / "pigsac" / "model" / "column.py", ROOT / "pigsac" / "model" / "fitting.py")


def seedless(text):
    """The text without comment lines and without the seed option, which only the mismatch sections read."""
    lines = [re.sub(r"\bseed=\S+\s*", "", line) for line in text.split("\n") if not line.startswith("*")]
    return "\n".join(lines)


def fit_key(header, netlist, temperature):
    digest = hashlib.sha256()
    for part in (seedless(header), seedless(netlist), temperature, *(path.read_text() for path in FIT_SOURCES)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:32]


def stored_parameters(tag, header, netlist, wait=True):
    """Block parameters of a header without mismatch, fitted by the first run that asks for them."""
    if MISMATCH_LIB.search(header):
        raise BenchError("a header with mismatch sections has a fit of its own for every seed")
    env = environment()
    folder = FIT_STORE or Path(env["SIGNOFF_DIR"]).resolve().parent.parent
    store = folder / f"blocks_{fit_key(header, netlist, env.get('SIGNOFF_TEMP', '27'))}.pickle"
    store.parent.mkdir(parents=True, exist_ok=True)
    with open(store.with_suffix(".lock"), "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX if wait else fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return None
        if store.exists():
            try:
                found = pickle.loads(store.read_bytes())
            except Exception as error:
                raise BenchError(f"{store}: unreadable block parameters ({error}); remove it") from error
            if not (isinstance(found, tuple) and len(found) == 2 and isinstance(found[0], Parameters)):
                raise BenchError(f"{store}: holds no block parameters; remove it")
            print(f"{tag}: block parameters read from {store.name}, fitted by another run", file=sys.stderr)
            return found
        found = block_parameters(tag, header, netlist)
        partial = store.with_suffix(".partial")
        partial.write_bytes(pickle.dumps(found))
        partial.replace(store)
        return found


def noise_seed():
    return int(environment().get("SIGNOFF_SEED", "1") or 1)


def model_counts(vdiffs, n=128):
    """Model counts at this corner, parameters from block benches run here on the same header and netlist."""
    parameters, fit_rms = corner_parameters()
    report_parameters("model", parameters, fit_rms)
    return sweep_counts(parameters, np.asarray(vdiffs, dtype=float), n, seed=noise_seed())
