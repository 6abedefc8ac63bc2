from dataclasses import dataclass

import numpy as np


class CountError(ValueError):
    pass


BUS_WIDTH = 11
CONTROLS = ("q_l", "swap", "int_rst", "freeze", "done", "chop")
DEFAULT_NAMES = {
    "clk": "clk",
    **{name: name for name in CONTROLS},
    **{f"count{bit}": f"count{bit}" for bit in range(BUS_WIDTH)},
    **{f"c1_{bit}": f"c1_{bit}" for bit in range(BUS_WIDTH)},
}


# EDGES AND LEVELS

def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise CountError(f"time and values differ in shape ({time.shape} and {values.shape})")
    if time.size < 2:
        raise CountError(f"a trace needs two points or more, it has {time.size}")
    if np.isnan(time).any() or np.isnan(values).any():
        raise CountError("NaN in a trace")
    if (np.diff(time) < 0).any():
        raise CountError("time runs backwards in a trace")
    return time, values


def rising_edges(time, values, threshold):
    time, values = _trace(time, values)
    k = np.flatnonzero((values[:-1] < threshold) & (values[1:] >= threshold))
    fraction = (threshold - values[k]) / (values[k + 1] - values[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def falling_edges(time, values, threshold):
    return rising_edges(time, -np.asarray(values, dtype=float), -threshold)


def sample(time, values, at):
    time, values = _trace(time, values)
    at = np.asarray(at, dtype=float)
    outside = (at < time[0]) | (at > time[-1]) | np.isnan(at)
    if outside.any():
        first = at[outside].flat[0]
        raise CountError(f"sample time {first:.6g} s lies outside the record "
                         f"({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(at, time, values)


def levels(values, threshold):
    values = np.asarray(values, dtype=float)
    if np.isnan(values).any():
        raise CountError("NaN where a logic level was expected")
    return values >= threshold


# BIT STREAM

@dataclass(frozen=True)
class HalfCounts:
    c1: int
    c2: int

    @property
    def total(self):
        return self.c1 + self.c2


@dataclass(frozen=True)
class Stream(HalfCounts):
    n: int

    @property
    def half(self):
        return self.n // 2

    @property
    def quarter(self):
        return self.n // 4


def _bits(name, values):
    values = np.asarray(values)
    if values.ndim != 1:
        raise CountError(f"{name} must be a one-dimensional bit sequence")
    if values.dtype != bool and not np.isin(values, (0, 1)).all():
        raise CountError(f"{name} holds values other than 0 and 1")
    return values.astype(bool)


def _runs(flags):
    """Start and stop (exclusive) indices of every run of True."""
    padded = np.concatenate(([0], flags.astype(int), [0]))
    change = np.diff(padded)
    return list(zip(np.flatnonzero(change == 1), np.flatnonzero(change == -1)))


def _check_level(name, bits, quarters, high):
    """The control must hold one level at every edge of the given (number, run) quarters."""
    for quarter, (start, stop) in quarters:
        wrong = np.flatnonzero(bits[start:stop] != high)
        if wrong.size:
            level = "low" if high else "high"
            raise CountError(f"{name} is {level} at edge {start + int(wrong[0])} "
                             f"in counted quarter {quarter}")


def count_stream(decision, int_rst, freeze, done, swap, chop):
    """Half counts of one conversion from the bits seen at successive rising CLK edges."""
    bits = {name: _bits(name, values) for name, values in
            (("decision", decision), ("int_rst", int_rst), ("freeze", freeze),
             ("done", done), ("swap", swap), ("chop", chop))}
    lengths = {len(values) for values in bits.values()}
    if len(lengths) != 1:
        raise CountError(f"the six bit sequences differ in length ({sorted(lengths)})")

    counted = ~bits["int_rst"] & ~bits["freeze"] & ~bits["done"]
    runs = _runs(counted)
    if not runs:
        raise CountError("no counted edge: INT_RST, FREEZE or DONE is high at every edge")
    if len(runs) != 4:
        found = ", ".join(f"{stop - start} edges from edge {start}" for start, stop in runs)
        raise CountError(f"expected four counted runs, found {len(runs)} ({found})")

    # SWAP AND CHOP
    quarters = list(enumerate(runs, start=1))
    _check_level("SWAP", bits["swap"], quarters[:2], high=False)
    _check_level("SWAP", bits["swap"], quarters[2:], high=True)
    _check_level("CHOP", bits["chop"], [quarters[0], quarters[3]], high=False)
    _check_level("CHOP", bits["chop"], quarters[1:3], high=True)

    # QUARTER LENGTHS
    sizes = [int(stop - start) for start, stop in runs]
    if len(set(sizes)) != 1:
        raise CountError(f"unequal quarters: {sizes[0]}, {sizes[1]}, {sizes[2]} and {sizes[3]} "
                         f"counted edges")

    decision = bits["decision"]
    c1 = int(sum(decision[start:stop].sum() for start, stop in runs[:2]))
    c2 = int(sum(decision[start:stop].sum() for start, stop in runs[2:]))
    return Stream(c1=c1, c2=c2, n=sum(sizes))


# BUSES AND WHOLE CONVERSION

def read_bus(waveforms, names, at, threshold):
    """Value of a bus whose bit i is the node names[i] (LSB first), sampled at time at."""
    value = 0
    for bit, name in enumerate(names):
        level = levels(sample(waveforms.time, waveforms[name], at), threshold)
        value |= int(level) << bit
    return value


@dataclass(frozen=True)
class Conversion:
    n: int
    c1: int
    c2: int
    count: int
    test_mode: bool
    done_time: float

    @property
    def estimate(self):
        return (self.c1 - self.c2) / 2


def _node_names(names):
    nodes = dict(DEFAULT_NAMES)
    for key, node in (names or {}).items():
        if key not in nodes:
            raise CountError(f"unknown signal '{key}' in names; known are {', '.join(nodes)}")
        nodes[key] = node
    return nodes


def conversion(waveforms, vddd, test_mode=False, names=None, before=1e-9, after=0.0):
    """Count one column conversion and check it against the COUNT and C1 buses.

    Clock edges before `after` are left out, so that the edges seen while the sequencer is
    still in reset cannot open a counted window.
    """
    nodes = _node_names(names)
    threshold = vddd / 2
    time = waveforms.time

    # Controls just before each rising CLK edge
    clk = waveforms[nodes["clk"]]
    edges = rising_edges(time, clk, threshold)
    edges = edges[edges >= after]
    if edges.size == 0:
        raise CountError(f"no rising CLK edge in the record after {after:.6g} s")
    # A clock that rises within `before` of the record start is sampled at the start, which
    # holds the levels the sequencer sees at that edge.
    sample_times = np.maximum(edges - before, time[0])
    seen = {key: levels(sample(time, waveforms[nodes[key]], sample_times), threshold)
            for key in CONTROLS}
    stream = count_stream(seen["q_l"], seen["int_rst"], seen["freeze"], seen["done"], seen["swap"],
                          seen["chop"])

    # DONE
    done_rises = rising_edges(time, waveforms[nodes["done"]], threshold)
    if done_rises.size == 0:
        raise CountError("DONE never rises")
    if done_rises.size > 1:
        raise CountError(f"DONE rises {done_rises.size} times; the record must hold one conversion")
    done_time = float(done_rises[0])
    counted = ~seen["int_rst"] & ~seen["freeze"] & ~seen["done"]
    last_edge = edges[np.flatnonzero(counted)[-1]]
    following = edges[edges > last_edge]
    if done_time < last_edge or (following.size and done_time > following[0] - before):
        raise CountError(f"DONE rises at {done_time:.6g} s, not in the cycle of the last "
                         f"counted edge at {last_edge:.6g} s")

    # Buses on the falling CLK edge after DONE
    falling = falling_edges(time, clk, threshold)
    falling = falling[falling > done_time]
    if falling.size == 0:
        raise CountError("no falling CLK edge after DONE to read the buses at")
    read_time = falling[0]
    count = read_bus(waveforms, [nodes[f"count{bit}"] for bit in range(BUS_WIDTH)], read_time, threshold)
    c1_bus = read_bus(waveforms, [nodes[f"c1_{bit}"] for bit in range(BUS_WIDTH)], read_time, threshold)

    # Bus against stream
    expected_count = stream.c2 if test_mode else stream.total
    mode = "test" if test_mode else "normal"
    if count != expected_count:
        raise CountError(f"{mode} mode: COUNT reads {count} but the stream gives {expected_count} "
                         f"(c1 = {stream.c1}, c2 = {stream.c2})")
    if c1_bus != stream.c1:
        raise CountError(f"{mode} mode: C1 reads {c1_bus} but the stream gives c1 = {stream.c1}")

    return Conversion(n=stream.n, c1=stream.c1, c2=stream.c2, count=count,
                      test_mode=test_mode, done_time=done_time)
