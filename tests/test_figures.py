import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from pigsac.counts import CountError
from pigsac.rawfile import Waveforms

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import column_run  # noqa: E402
import power  # noqa: E402
import settle  # noqa: E402
import testmode  # noqa: E402
import typ  # noqa: E402
from column_run import BenchError  # noqa: E402

VDD = 3.3
VDDD = 1.2
NS = 1e-9
CYCLE = 100 * NS
FIRST_CYCLE = 33  # the record starts 3.3 us into the run
START_CYCLE = 35  # the start edge at 3.5 us
TAIL_FROM, TAIL_TO = 60 * NS, 90 * NS  # state tail after the latch, inside every read window


def record(time, **vectors):
    return Waveforms({"time": time, **{name.lower(): value for name, value in vectors.items()}},
                     "time", "synthetic", "tran", "synthetic")


def pwl(time, points):
    at, value = zip(*points)
    return np.interp(time, at, value)


def pulses(time, level, first, width, ramp=1 * NS):
    """One pulse a cycle, rising from first (ramp start) and held for width."""
    points = [(time[0], 0.0)]
    start = first + CYCLE * np.ceil((time[0] - first) / CYCLE)
    while start + width + ramp < time[-1]:
        points += [(start, 0.0), (start + ramp, level), (start + ramp + width, level),
                   (start + 2 * ramp + width, 0.0)]
        start += CYCLE
    points.append((time[-1], 0.0))
    return pwl(time, points)


# SYNTHETIC CONVERSION
# Cycle k starts at k x 100 ns. CLK crosses at 0.5 ns and 50.5 ns, PH1 at 1.5 ns and 46.5 ns. The
# controls seen at the edge of a cycle change at 50.3 ns of the cycle before, Q_L at 60 ns. The
# state P2 - P1 moves by `move` over a cycle, of which `tail` lands between 60 and 90 ns.

@dataclass
class Cycle:
    kind: str = "count"  # count, reset or freeze
    decision: int = 0
    move: float = 0.0
    tail: float = 0.0
    swap: bool = False


def sequence(moves, tails=None, decisions=None, quarter=4):
    """Cycles of a conversion of N = 4 quarter; moves, tails and decisions by counted cycle."""
    n = 4 * quarter
    tails = tails if tails is not None else [0.0] * n
    decisions = decisions if decisions is not None else [0] * n
    counted = iter(zip(moves, tails, decisions))
    cycles = [Cycle("reset"), Cycle("reset")]
    for quarter_index in range(4):
        if quarter_index:
            swap = quarter_index >= 2
            cycles += [Cycle("freeze", swap=quarter_index >= 3), Cycle("freeze", swap=swap)]
        for _ in range(quarter):
            move, tail, decision = next(counted)
            cycles.append(Cycle("count", decision, move, tail, swap=quarter_index >= 2))
    return cycles


def conversion_record(cycles, hold_loss=0.0, after=3):
    """Waveforms of one conversion whose cycles start at the 3.5 us edge, with idle cycles around."""
    last = START_CYCLE + len(cycles) + after
    time = np.round(np.arange(FIRST_CYCLE * 1000, last * 1000 + 1), 6) * 0.1 * NS
    idle = Cycle("reset")
    by_cycle = {START_CYCLE + index: cycle for index, cycle in enumerate(cycles)}

    def control(value_of, level):
        points = [(time[0], level * value_of(by_cycle.get(FIRST_CYCLE, idle)))]
        for k in range(FIRST_CYCLE + 1, last + 1):
            before, now = (value_of(by_cycle.get(j, idle)) for j in (k - 1, k))
            change = (k - 1) * CYCLE + 50.3 * NS
            points += [(change, level * before), (change + NS, level * now)]
        points.append((time[-1], points[-1][1]))
        return pwl(time, points)

    def is_reset(cycle):
        return cycle.kind == "reset"

    def is_frozen(cycle):
        return cycle.kind == "freeze"

    # DONE rises in the last counted cycle, after its edge
    done_at = (START_CYCLE + len(cycles) - 1) * CYCLE + 20 * NS
    vectors = {
        "clk": pulses(time, VDDD, 0.0, 49 * NS),
        "ph1": pulses(time, VDD, 1 * NS, 44 * NS),
        "done": pwl(time, [(time[0], 0.0), (done_at, 0.0), (done_at + NS, VDDD), (time[-1], VDDD)]),
        "xcolumn.int_rst": control(is_reset, VDDD),
        "xcolumn.ir_h": control(is_reset, VDD),
        "xcolumn.freeze": control(is_frozen, VDDD),
        "xcolumn.frz_h": control(is_frozen, VDD),
        "xcolumn.swap": control(lambda cycle: cycle.swap, VDDD),
    }

    # Q_L latches in the PH2 before the edge that sees it
    points = [(time[0], 0.0)]
    for k in range(FIRST_CYCLE + 1, last + 1):
        before, now = (by_cycle.get(j, idle).decision for j in (k - 1, k))
        change = (k - 1) * CYCLE + 60 * NS
        points += [(change, VDDD * before), (change + NS, VDDD * now)]
    points.append((time[-1], points[-1][1]))
    vectors["xcolumn.q_l"] = pwl(time, points)

    # P2 - P1, split evenly onto the plates around a 1.5 V common level
    state, points = 0.0, [(time[0], 0.0)]
    for k in range(FIRST_CYCLE, last):
        cycle = by_cycle.get(k, idle)
        start = k * CYCLE
        settled = state + cycle.move
        points += [(start + 2 * NS, state), (start + 46 * NS, settled - cycle.tail),
                   (start + TAIL_FROM, settled - cycle.tail), (start + TAIL_TO, settled)]
        state = settled
    points.append((time[-1], state))
    difference = pwl(time, points)
    vectors["xcolumn.p1"] = 1.5 - difference / 2
    vectors["xcolumn.p2"] = 1.5 + difference / 2

    # Held levels share their difference at the SWAP edge
    swaps = [START_CYCLE + index for index, cycle in enumerate(cycles) if cycle.swap]
    edge = ((swaps[0] - 1) * CYCLE if swaps else time[-1]) + 50.3 * NS
    shared = 0.6 * hold_loss / 2
    vectors["xcolumn.vr"] = pwl(time, [(time[0], 2.3), (edge, 2.3), (edge + NS, 2.3 - shared), (time[-1], 2.3 - shared)])
    vectors["xcolumn.vs"] = pwl(time, [(time[0], 1.7), (edge, 1.7), (edge + NS, 1.7 + shared), (time[-1], 1.7 + shared)])
    return record(time, **vectors)


def cycle_start(cycles, predicate, which=0):
    """Start time of the which-th cycle of the conversion that matches."""
    found = [START_CYCLE + index for index, cycle in enumerate(cycles) if predicate(cycle)]
    return found[which] * CYCLE


def without(waves, name):
    vectors = {key: waves[key] for key in waves if key != name}
    return Waveforms(vectors, "time", "synthetic", "tran", "synthetic")


# INTEGRATOR SETTLING

@pytest.mark.parametrize("worst_at", [1, 10])
@pytest.mark.parametrize("sign", [1, -1])
def test_integrator_settling_largest_tail(worst_at, sign):
    # Large PH1 moves and larger tails in the frozen and reset cycles must not count
    tails = [0.4e-3, -0.7e-3] * 8
    tails[worst_at] = sign * 2.5e-3
    moves = [0.09, -0.06] * 8
    cycles = sequence(moves, tails)
    for cycle in cycles:
        if cycle.kind != "count":
            cycle.tail = cycle.move = 0.03
    waves = conversion_record(cycles)
    start = START_CYCLE * CYCLE
    move, cycles_seen = column_run.integrator_settling(waves, VDD, start, cycle_start(cycles, lambda c: True, -1) + 10 * NS)
    assert move == pytest.approx(2.5e-3, abs=1e-9)
    assert cycles_seen == 16


def test_integrator_settling_fails_without_cycles():
    waves = conversion_record(sequence([0.09] * 16))
    with pytest.raises(BenchError, match="no PH1 cycle"):
        column_run.integrator_settling(waves, VDD, 7.0e-6, 7.1e-6)
    # The start blank only: INT_RST is high in every cycle
    with pytest.raises(BenchError, match="no counted cycle"):
        column_run.integrator_settling(waves, VDD, 3.4e-6, 3.65e-6)
    with pytest.raises(KeyError):
        column_run.integrator_settling(without(waves, "xcolumn.frz_h"), VDD, 3.4e-6, 5e-6)


# WORST OF THE SETTLE RUNS

@pytest.mark.parametrize("fractions, worst", [((0.012, 0.004), 0.012), ((0.004, 0.012), 0.012)])
def test_settle_worst_in_both_orders(fractions, worst):
    assert settle.worst_fraction(fractions) == worst


@pytest.mark.parametrize("fractions", [(), (0.01, float("nan")), (float("nan"), 0.01), (0.01, float("inf"))])
def test_settle_worst_fails_on_missing_or_garbled_run(fractions):
    with pytest.raises(BenchError):
        settle.worst_fraction(fractions)


# PHASE MARGIN

def ph1_trace():
    time = np.round(np.arange(0, 5001), 6) * 0.1 * NS
    return time, pulses(time, VDD, 1 * NS, 44 * NS)


def edge_trace(time, edges):
    """A 3.3 V control toggling at the given times with 1 ns ramps, crossing at edge + 0.5 ns."""
    points, level = [(time[0], 0.0)], 0.0
    for edge in edges:
        points += [(edge - 0.5 * NS, level), (edge + 0.5 * NS, VDD - level)]
        level = VDD - level
    points.append((time[-1], level))
    return pwl(time, points)


@pytest.mark.parametrize("edges, margin", [
    ((150.0, 299.5), 2.0),  # 3.5 ns after a fall, then 2.0 ns before a rise
    ((148.5, 298.0), 2.0),  # 2.0 ns after a fall, then 3.5 ns before a rise
])
def test_phase_margin_least_of_unequal_edges(edges, margin):
    time, ph1 = ph1_trace()
    control = edge_trace(time, np.array(edges) * NS)
    assert typ.phase_margin(time, ph1, control, VDD, 0.0, 500 * NS) == pytest.approx(margin * NS, abs=1e-12)


@pytest.mark.parametrize("edge, margin", [(49.5, 3.0), (99.0, 2.5), (10.0, -8.5), (40.0, -6.5)])
def test_phase_margin_each_side_and_inside(edge, margin):
    time, ph1 = ph1_trace()
    control = edge_trace(time, [edge * NS])
    assert typ.phase_margin(time, ph1, control, VDD, 0.0, 500 * NS) == pytest.approx(margin * NS, abs=1e-12)


def test_phase_margin_with_ph1_high_at_the_start():
    time, ph1 = ph1_trace()
    shifted = time >= 20 * NS
    time, ph1 = time[shifted], ph1[shifted]
    control = edge_trace(time, [110.0 * NS])
    assert typ.phase_margin(time, ph1, control, VDD, 0.0, 500 * NS) == pytest.approx(-8.5 * NS, abs=1e-12)


def test_phase_margin_fails_without_edges():
    time, ph1 = ph1_trace()
    control = edge_trace(time, [149.5 * NS])
    with pytest.raises(RuntimeError, match="no control edge"):
        typ.phase_margin(time, ph1, control, VDD, 200 * NS, 500 * NS)
    with pytest.raises(CountError):
        typ.phase_margin(time, ph1[:-1], control, VDD, 0.0, 500 * NS)


# SWAP WINDOW

def swap_cycles(window_moves=(0.015, 0.004)):
    """A conversion whose swap-window cycles move by window_moves, each neighbour by another amount."""
    moves = [0.09, -0.06, -0.06, 0.09, -0.06, 0.09, -0.06, -0.05, 0.092, -0.06, -0.06, 0.09, -0.06, 0.09, 0.09, -0.06]
    cycles = sequence(moves, tails=[5e-3] * 16)
    frozen = [cycle for cycle in cycles if cycle.kind == "freeze"]
    for cycle, move in zip(frozen, (0.002, -0.001) + tuple(window_moves) + (0.003, 0.001)):
        cycle.move = move
    return cycles


def state_after(cycles, index):
    return sum(cycle.move for cycle in cycles[:index + 1])


@pytest.mark.parametrize("window_moves", [(0.015, 0.004), (-0.012, 0.002)])
def test_swap_hold_reads_both_sides_of_the_window(window_moves):
    cycles = swap_cycles(window_moves)
    waves = conversion_record(cycles)
    # SW rises in the first frozen cycle and is seen from the second on
    first_frozen = next(index for index, cycle in enumerate(cycles) if cycle.swap) - 1
    before, after = typ.swap_hold(waves, VDD, VDDD)
    assert before == pytest.approx(state_after(cycles, first_frozen - 1), abs=1e-9)
    assert after == pytest.approx(state_after(cycles, first_frozen + 1), abs=1e-9)
    assert after - before == pytest.approx(sum(window_moves), abs=1e-9)


def test_swap_hold_fails_without_swap():
    cycles = swap_cycles()
    for cycle in cycles:
        cycle.swap = False
    waves = conversion_record(cycles)
    with pytest.raises(RuntimeError, match="SWAP never rises"):
        typ.swap_hold(waves, VDD, VDDD)
    with pytest.raises(RuntimeError, match="SWAP never rises"):
        typ.hold_sharing(waves, VDD, VDDD)


@pytest.mark.parametrize("loss", [0.0217, -0.01])
def test_hold_sharing(loss):
    waves = conversion_record(swap_cycles(), hold_loss=loss)
    assert typ.hold_sharing(waves, VDD, VDDD) == pytest.approx(loss, abs=1e-9)


@pytest.mark.parametrize("tails, worst", [((1e-3, -3e-3, 2e-3), 3e-3), ((3e-3, 1e-3, -2e-3), 3e-3),
                                          ((-1e-3, 2e-3, -4e-3), 4e-3)])
def test_window_tails_largest_in_any_window(tails, worst):
    cycles = swap_cycles()
    frozen = [cycle for cycle in cycles if cycle.kind == "freeze"]
    # The tails of the first frozen cycles and the counted cycles land outside the read window
    for cycle in frozen[0::2]:
        cycle.tail = 0.01
    for cycle, tail in zip(frozen[1::2], tails):
        cycle.tail = tail
    for cycle in cycles:
        if cycle.kind == "count":
            cycle.tail = 0.02
    waves = conversion_record(cycles)
    stop = cycle_start(cycles, lambda c: True, -1) + 200 * NS
    assert typ.window_tails(waves, VDD, START_CYCLE * CYCLE, stop) == pytest.approx(worst, abs=1e-9)


def test_window_tails_fails_without_three_windows():
    cycles = swap_cycles()
    waves = conversion_record(cycles)
    stop = cycle_start(cycles, lambda c: c.swap, 2)
    with pytest.raises(RuntimeError, match="three frozen windows, found 2"):
        typ.window_tails(waves, VDD, START_CYCLE * CYCLE, stop)


# COLUMN POWER

def supply_record(done_time):
    """i(vdda) of 12 uA plus a 4 uA square inside the conversion, i(vddd) 1 uA plus 2 uA; 100 uA outside."""
    time = np.round(np.arange(6000, 40001), 6) * 0.5 * NS
    inside = (time >= column_run.START_EDGE) & (time <= done_time)
    analog = np.where(inside, -12e-6 - pulses(time, 4e-6, 0.0, 49 * NS), -100e-6)
    logic = np.where(inside, -1e-6 - pulses(time, 2e-6, 0.0, 49 * NS), -100e-6)
    return record(time, **{"i(vdda)": analog, "i(vddd)": logic})


def test_column_power_over_the_conversion():
    done_time = column_run.START_EDGE + 128 * CYCLE
    analog, logic = power.column_power(supply_record(done_time), done_time, VDD, VDDD)
    assert analog == pytest.approx(14e-6 * VDD, rel=1e-3, abs=0)
    assert logic == pytest.approx(2e-6 * VDDD, rel=1e-3, abs=0)


def test_column_power_fails_on_missing_input():
    done_time = column_run.START_EDGE + 128 * CYCLE
    waves = supply_record(done_time)
    with pytest.raises(IndexError):
        power.column_power(waves, column_run.START_EDGE - CYCLE, VDD, VDDD)
    with pytest.raises(KeyError):
        power.column_power(without(waves, "i(vddd)"), done_time, VDD, VDDD)


@pytest.mark.parametrize("supply", ["i(vdda)", "i(vddd)"])
def test_column_power_fails_on_a_flipped_supply_current(supply):
    done_time = column_run.START_EDGE + 128 * CYCLE
    waves = supply_record(done_time)
    flipped = record(waves.time, **{name: (-waves[name] if name == supply else waves[name])
                                   for name in ("i(vdda)", "i(vddd)")})
    with pytest.raises(column_run.BenchError, match="wrong sign"):
        power.column_power(flipped, done_time, VDD, VDDD)


# PAIR OFFSET

SEED_HEADER = ".lib /kit/sg13g2_hv.lib mos_tt_mismatch\n"
NOMINAL_HEADER = ".lib /kit/sg13g2_hv.lib mos_tt\n"


def fake_pair(nulls, slope):
    """pair_charge of a pair whose charge difference is slope x (gate step - null)."""
    calls = []

    def pair_charge(name, header, netlist, common, step):
        calls.append((name, header, netlist, step))
        return slope * (step - nulls[(header, netlist)]) + 2e-15
    return pair_charge, calls


@pytest.mark.parametrize("offset", [4e-3, -2.5e-3])
@pytest.mark.parametrize("slope", [3e-12, -3e-12])
def test_pair_offset_against_the_mismatch_free_pair(monkeypatch, offset, slope):
    nominal_null = 1e-3
    nulls = {(SEED_HEADER, "seed cells"): nominal_null + offset, (NOMINAL_HEADER, "reference cells"): nominal_null}
    pair_charge, calls = fake_pair(nulls, slope)
    monkeypatch.setattr(testmode, "pair_charge", pair_charge)
    found, found_slope = testmode.pair_offset(SEED_HEADER, "seed cells", "reference cells", 2.0, "seed")
    assert found == pytest.approx(offset, rel=1e-6)
    assert found_slope == pytest.approx(slope, rel=1e-6, abs=0)
    assert sorted(step for _, _, _, step in calls) == [0.0, 0.0, testmode.GATE_STEP]


def test_pair_offset_fails_on_a_dead_or_garbled_step(monkeypatch):
    nulls = {(SEED_HEADER, "seed cells"): 0.0, (NOMINAL_HEADER, "reference cells"): 0.0}
    monkeypatch.setattr(testmode, "pair_charge", fake_pair(nulls, 0.0)[0])
    with pytest.raises(BenchError, match="no drain charge"):
        testmode.pair_offset(SEED_HEADER, "seed cells", "reference cells", 2.0, "seed")
    monkeypatch.setattr(testmode, "pair_charge", fake_pair(nulls, float("nan"))[0])
    with pytest.raises(BenchError):
        testmode.pair_offset(SEED_HEADER, "seed cells", "reference cells", 2.0, "seed")


def test_pair_offset_fails_when_one_deck_fails(monkeypatch):
    """The decks run side by side; a failed one still ends the bench."""
    nulls = {(SEED_HEADER, "seed cells"): 1e-3, (NOMINAL_HEADER, "reference cells"): 0.0}
    good = fake_pair(nulls, 3e-12)[0]

    def pair_charge(name, header, netlist, common, step):
        if name.endswith("_nominal"):
            raise BenchError(f"ngspice stopped on {name}")
        return good(name, header, netlist, common, step)
    monkeypatch.setattr(testmode, "pair_charge", pair_charge)
    with pytest.raises(BenchError, match="_nominal"):
        testmode.pair_offset(SEED_HEADER, "seed cells", "reference cells", 2.0, "seed")


# PRINTED VALUES

def test_printed_values_in_order():
    log = "qa0 = 1.5e-13\nnoise\nqb0 = -2e-14\nqa0 = 1.7e-13\n"
    assert column_run.printed(log, ("qa0", "qb0"), "pair") == {"qa0": [1.5e-13, 1.7e-13], "qb0": [-2e-14]}


@pytest.mark.parametrize("log, message", [("qa0 = 1e-13\n", "no value of qb0"),
                                          ("qa0 = 1e-13\nqb0 = 1.2.3\n", "not a number"),
                                          ("qa0 = 1e-13\nqb0 = nan\n", "printed as nan"),
                                          ("qa0 = inf\nqb0 = 1e-13\n", "printed as inf")])
def test_printed_fails_on_missing_or_garbled_value(log, message):
    with pytest.raises(BenchError, match=message):
        column_run.printed(log, ("qa0", "qb0"), "pair")


# REFERENCE STEP

DECISIONS = [1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 1, 0]


def step_cycles(decisions, taken=(0.092, 0.094), held_off=(-0.059, -0.061), second_half=(0.2, -0.3)):
    """Counted moves by decision: the first half as given in pairs, the second half far off."""
    moves, seen = [], {0: 0, 1: 0}
    for index, decision in enumerate(decisions):
        if index < len(decisions) // 2:
            pair = held_off if decision else taken
            moves.append(pair[seen[decision] % 2])
            seen[decision] += 1
        else:
            moves.append(second_half[decision])
    cycles = sequence(moves, tails=[0.01] * 16, decisions=decisions)
    for cycle in cycles:
        if cycle.kind == "freeze":
            cycle.move = 0.05
    return cycles


@pytest.mark.parametrize("decisions", [DECISIONS, [1 - decision for decision in DECISIONS]])
def test_reference_step_from_both_kinds_of_cycle(decisions):
    waves = conversion_record(step_cycles(decisions))
    assert column_run.reference_step(waves, VDDD) == pytest.approx(0.093 + 0.060, abs=1e-9)


def test_reference_step_of_a_truncated_record():
    # The settle bench stops in the second quarter, before DONE and the swap
    cycles = step_cycles(DECISIONS)
    waves = conversion_record(cycles)
    stop = cycle_start(cycles, lambda c: c.kind == "count", 6) + 20 * NS
    inside = waves.time <= stop
    truncated = record(waves.time[inside], **{name: waves[name][inside] for name in waves if name != "time"})
    assert column_run.reference_step(truncated, VDDD) == pytest.approx(0.153, abs=1e-9)


@pytest.mark.parametrize("decision", [0, 1])
def test_reference_step_fails_without_one_kind(decision):
    decisions = [decision] * 8 + DECISIONS[8:]
    waves = conversion_record(step_cycles(decisions))
    with pytest.raises(BenchError, match="the step needs both"):
        column_run.reference_step(waves, VDDD)


def test_reference_step_fails_on_a_flipped_sign_or_missing_node():
    waves = conversion_record(step_cycles(DECISIONS, taken=(-0.092, -0.094), held_off=(0.059, 0.061)))
    with pytest.raises(BenchError, match="must raise it"):
        column_run.reference_step(waves, VDDD)
    waves = conversion_record(step_cycles(DECISIONS))
    with pytest.raises(KeyError):
        column_run.reference_step(without(waves, "xcolumn.q_l"), VDDD)
    with pytest.raises(BenchError, match="fewer than two"):
        column_run.reference_step(waves, VDDD, after=waves.time[-1] - 50 * NS)
