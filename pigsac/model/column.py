from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
CYCLE = 100e-9
PH2_TIME = 45e-9
VREF_SHIFT = 1.0  # bench reference referred to the follower gates, one LSB is this over N
LENGTHS = (128, 256, 1024)


class ModelError(ValueError):
    pass


# PARAMETERS

@dataclass(frozen=True)
class Follower:
    """One NMOS follower with its SC resistor."""
    threshold: float          # V, at zero source-bulk voltage
    beta: float               # A/V^2
    capacitance: float        # F, C_D as the drain charge sees it
    charge_offset: float = 0.0  # C per clocked cycle, switch charge and the like


@dataclass(frozen=True)
class Sink:
    current: float            # A at zero drain voltage
    conductance: float = 0.0  # A/V, against the follower source voltage

    def at(self, source):
        return self.current + self.conductance * source


@dataclass(frozen=True)
class Parameters:
    followers: tuple          # (A, B)
    sinks: tuple              # (1, 2): sink 1 sits on follower A in chop state 0
    mirror: tuple             # copy ratio of the DA current into DB in chop states 0 and 1
    body: float               # gamma, V^0.5
    surface: float            # 2 phi_F, V
    slope: float              # subthreshold slope factor n
    temperature: float        # C
    vb: float                 # VB with no dump current, V
    vb_resistance: float      # VB source resistance, Ohm
    vb_capacitance: float     # VB node capacitance, F
    integrator: float         # C_INT with the DB node as the loop sees it, F
    swap_loss: float = 0.0    # share of the integrator state lost at the swap
    swap_step: float = 0.0    # integrator step left by the swap, V
    hold_shared: float = 0.0  # share of the held difference lost to the follower gates at the swap
    reset_pedestal: float = 0.1  # held reset level above the pixel reset level, V
    signal_pedestal: float = 0.0  # held signal level above the pixel signal level, V
    hold: float = 4e-12       # hold capacitance for kT/C, F
    comparator_offset: float = 0.0  # P2 - P1 at which the decision flips, V
    kick: tuple = ((0.0, 0.0), (0.0, 0.0))  # charge the comparator leaves on (P1, P2) after a 0 and a 1, C
    noise: bool = True

    @property
    def thermal_voltage(self):
        return BOLTZMANN * (self.temperature + 273.15) / ELECTRON

    @property
    def kelvin_energy(self):
        return BOLTZMANN * (self.temperature + 273.15)


def ideal_parameters(temperature=27.0):
    """A mismatch-free column whose count is exactly (Vdiff + 0.1) / 1.0 x N on average."""
    follower = Follower(threshold=0.6, beta=40e-6, capacitance=100e-15)
    parameters = Parameters(followers=(follower, follower), sinks=(Sink(1e-6), Sink(1e-6)), mirror=(1.0, 1.0),
                            body=0.0, surface=0.8, slope=1.3, temperature=temperature, vb=0.0,
                            vb_resistance=0.0, vb_capacitance=10e-12, integrator=250e-15, noise=False)

    # VB from a replica gate at the held reset level less the reference
    replica = source_level(parameters, follower, parameters.sinks[0], 2.2 + 0.1 - VREF_SHIFT)
    return replace(parameters, vb=replica)


# FOLLOWER

def overdrive(parameters, follower, current):
    """EKV gate overdrive that carries the current, from weak to strong inversion."""
    n, thermal = parameters.slope, parameters.thermal_voltage
    specific = 2 * n * follower.beta * thermal ** 2
    return 2 * n * thermal * np.log(np.expm1(np.sqrt(current / specific)))


def gate_source(parameters, follower, source, current):
    """Vgs of a follower with its source at `source` above the bulk."""
    body = parameters.body * (np.sqrt(parameters.surface + source) - np.sqrt(parameters.surface))
    return follower.threshold + body + overdrive(parameters, follower, current)


def source_level(parameters, follower, sink, gate):
    """Settled source of a follower driven at `gate` and carrying its sink's current."""
    def balance(source):
        return source + gate_source(parameters, follower, source, sink.at(source)) - gate
    low, high = -0.5, gate + 0.5
    if balance(low) * balance(high) > 0:
        raise ModelError(f"no source level for a gate at {gate:.4g} V")
    return brentq(balance, low, high, xtol=1e-9)


# SEQUENCER

COUNT, RESET, FREEZE = "count", "reset", "freeze"


@dataclass(frozen=True)
class Cycle:
    kind: str
    half: int          # 0 before the swap, 1 after
    chop: int          # mirror and sink state
    swap_before: bool = False  # the swap lands at the start of this cycle
    clear_before: bool = False  # test mode clears C_INT through this cycle


def sequence(n, test=False):
    """Cycles from the first start-blank edge to the last counted edge, as the sequencer runs them."""
    if n not in LENGTHS:
        raise ModelError(f"N = {n} is not one of {LENGTHS}")
    quarter = n // 4
    cycles = [Cycle(RESET, 0, 0), Cycle(RESET, 0, 0)]
    cycles += [Cycle(COUNT, 0, 0)] * quarter

    # Chop moves between the two frozen cycles of its window
    cycles += [Cycle(FREEZE, 0, 0), Cycle(FREEZE, 0, 1)]
    cycles += [Cycle(COUNT, 0, 1)] * quarter

    cycles += [Cycle(FREEZE, 1, 1, swap_before=True, clear_before=test), Cycle(FREEZE, 1, 1, clear_before=test)]
    cycles += [Cycle(COUNT, 1, 1)] * quarter

    cycles += [Cycle(FREEZE, 1, 1), Cycle(FREEZE, 1, 0)]
    cycles += [Cycle(COUNT, 1, 0)] * quarter
    return cycles


# LOOP

@dataclass
class Result:
    c1: int
    c2: int
    test: bool
    decisions: list = field(default_factory=list)

    @property
    def count(self):
        return self.c2 if self.test else self.c1 + self.c2

    @property
    def total(self):
        return self.c1 + self.c2

    @property
    def estimate(self):
        return (self.c1 - self.c2) / 2


def held_levels(parameters, vdiff, vreset, rng):
    reset = vreset + parameters.reset_pedestal
    signal = vreset - vdiff + parameters.signal_pedestal
    if rng is not None:
        sigma = np.sqrt(parameters.kelvin_energy / parameters.hold)
        reset, signal = reset + sigma * rng.standard_normal(), signal + sigma * rng.standard_normal()
    return reset, signal


def convert(parameters, vdiff, n=128, test=False, swap=True, chop=True, vreset=2.2, seed=None):
    """One conversion of the first-order incremental loop, cycle by cycle."""
    rng = np.random.default_rng(seed) if parameters.noise and seed is not None else None
    reset, signal = held_levels(parameters, vdiff, vreset, rng)
    follower_a, follower_b = parameters.followers
    cache, rounded = {}, {}

    def settled(follower_index, sink_index, gate):
        # round() with digits is slow, and a gate holds one value for a whole half
        if gate not in rounded:
            rounded[gate] = round(gate, 12)
        key = (follower_index, sink_index, rounded[gate])
        if key not in cache:
            follower = parameters.followers[follower_index]
            sink = parameters.sinks[sink_index]
            source = source_level(parameters, follower, sink, gate)
            cache[key] = (source, sink.at(source) * CYCLE)
        return cache[key]

    decay = np.exp(-PH2_TIME / max(parameters.vb_resistance * parameters.vb_capacitance, 1e-15))
    kt_charge = np.sqrt(2 * parameters.kelvin_energy * np.array([follower_a.capacitance, follower_b.capacitance]))

    state = 0.0
    vb_left = parameters.vb   # VB at the end of the last PH2
    decision = 0
    half_counts = [0, 0]
    decisions = []
    swapped = False
    for cycle in sequence(n, test):
        # SWAP WINDOW
        if cycle.swap_before and swap:
            middle, difference = (reset + signal) / 2, (reset - signal) * (1 - parameters.hold_shared)
            reset, signal = middle + difference / 2, middle - difference / 2
            state = state * (1 - parameters.swap_loss) + parameters.swap_step
            swapped = True
        half = 1 if swapped else 0
        chop_state = cycle.chop if chop else 0

        # GATES AND SINKS
        gate_a, gate_b = (signal, reset) if half else (reset, signal)
        sink_a, sink_b = (1, 0) if chop_state else (0, 1)
        source_a, sink_charge_a = settled(0, sink_a, gate_a)
        source_b, sink_charge_b = settled(1, sink_b, gate_b)
        ratio = parameters.mirror[chop_state]

        if cycle.kind == RESET or cycle.clear_before:
            state = 0.0
        else:
            # PH1
            clocked_a = clocked_b = cycle.kind == COUNT
            if clocked_a:
                if half == 0:
                    clocked_a = decision == 0
                else:
                    clocked_b = decision == 0
            charge_a = charge_b = 0.0
            if clocked_a:
                charge_a = follower_a.capacitance * (source_a - vb_left) + follower_a.charge_offset
            if clocked_b:
                charge_b = follower_b.capacitance * (source_b - vb_left) + follower_b.charge_offset
            if rng is not None:
                noise = kt_charge * rng.standard_normal(2)
                charge_a += noise[0] * clocked_a
                charge_b += noise[1] * clocked_b

            # INTEGRATOR
            into_db = ratio * (sink_charge_a + charge_a) - (sink_charge_b + charge_b)
            state += (into_db if half == 0 else -into_db) / parameters.integrator

            # PH2 DUMP INTO VB
            dumped = charge_a + charge_b
            vb_left = parameters.vb + dumped / parameters.vb_capacitance * decay

            if cycle.kind == COUNT:
                half_counts[half] += decision

        # PH2 DECISION AND KICK
        decision = int(state > parameters.comparator_offset)
        decisions.append(decision)
        kick_p1, kick_p2 = parameters.kick[decision]
        if not (cycle.kind == RESET or cycle.clear_before):
            state += (kick_p2 if half == 0 else -kick_p1) / parameters.integrator

    return Result(c1=half_counts[0], c2=half_counts[1], test=test, decisions=decisions)


def ideal_count(vdiff, n):
    return (vdiff + 0.1) / VREF_SHIFT * n


# SWEEPS

SWEEP = np.linspace(0.0, 0.8, 161)


def sweep_counts(parameters, vdiffs=SWEEP, n=1024, swap=True, chop=True, seed=None):
    counts = []
    for index, vdiff in enumerate(vdiffs):
        point_seed = None if seed is None else (seed, index)
        counts.append(convert(parameters, vdiff, n, swap=swap, chop=chop, seed=point_seed).count)
    return np.array(counts, dtype=float)


def without_noise(parameters):
    return replace(parameters, noise=False)
