import numpy as np

from column_run import START_EDGE, convert, environment, report
from model_blocks import model_counts
from pigsac import endpoint_inl, endpoint_line, falling_edges, gain_error_pct, rising_edges, sample

VDIFFS = (0.0, 0.2, 0.4, 0.6, 0.8)
N = 128


def settling(waves, vdd):
    """Signal-side source error at the end of PH1 against its level at the end of the same cycle's PH2.

    Taken over the counted first half, where follower B carries the signal and its SC resistor
    is clocked every cycle.
    """
    time = waves.time
    ph1_ends = falling_edges(time, waves["ph1"], vdd / 2)
    opens = rising_edges(time, waves["xcolumn.frz_h"], vdd / 2)
    window = opens[opens > START_EDGE][0]
    ends = ph1_ends[(ph1_ends > START_EDGE + 0.5e-6) & (ph1_ends < window - 100e-9)]
    source = waves["xcolumn.xpair.sb"]
    at_ph1 = sample(time, source, ends)
    at_ph2 = sample(time, source, ends + 49e-9)
    swing = at_ph2 - sample(time, waves["vb"], ends + 49e-9)
    error = np.abs(at_ph2 - at_ph1)
    return float(error.max()), float(np.log(np.min(swing / error)))


def main():
    vdd = float(environment()["SIGNOFF_VDD"])
    counts, vb_levels = [], []
    for vdiff in VDIFFS:
        result, waves, _ = convert(vdiff, N, name=f"sweep_{vdiff:.1f}")
        counts.append(result.count)
        inside = (waves.time > START_EDGE) & (waves.time < result.done_time)
        vb_levels.append(float(np.mean(waves["vb"][inside])))
        report(f"count_{int(round(vdiff * 1000))}mv", result.count)
        if vdiff == 0.0:
            error, t_over_tau = settling(waves, vdd)
            report("settle_error_mv", error * 1e3)
            report("settle_t_over_tau", t_over_tau)

    x = np.array(VDIFFS)
    y = np.array(counts, dtype=float)
    report("gain_error_pct", gain_error_pct(x, y, N))
    report("inl_lsb", endpoint_inl(x, y))
    report("vref_shift_v", N / endpoint_line(x, y).slope)
    report("vb_excursion_mv", (max(vb_levels) - min(vb_levels)) * 1e3)

    # MODEL AT THE SAME CORNER
    model = model_counts(VDIFFS, N)
    for vdiff, count in zip(VDIFFS, model):
        report(f"model_count_{int(round(vdiff * 1000))}mv", int(count))
    report("model_diff_counts", int(np.max(np.abs(model - y))))


if __name__ == "__main__":
    main()
