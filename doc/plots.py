import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$", re.MULTILINE)
CORNERS = ("typ", "slow", "fast", "cold")
SWEEP_MV = (0, 200, 400, 600, 800)
N = 128
VREF = 1.0
PEDESTAL = 0.1
SIZE = (4.2, 3.0)


class PlotError(RuntimeError):
    pass


def read_figures(path):
    if not path.is_file():
        raise PlotError(f"no log {path}")
    found = {}
    for name, value in FIGURE_LINE.findall(path.read_text()):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def bench_runs(spec, bench, log):
    """Figures of every run of one bench, keyed by the run folder (corner or corner_sample_k)."""
    folder = spec / bench
    if not folder.is_dir():
        raise PlotError(f"no runs of bench '{bench}' under {spec}")
    return {run.name: read_figures(run / log) for run in sorted(folder.iterdir()) if run.is_dir()}


def need(figures, name, where):
    if name not in figures:
        raise PlotError(f"{where} printed no {name}")
    return figures[name]


def samples(runs, corner):
    prefix = f"{corner}_sample_"
    keyed = {int(name[len(prefix):]): figures for name, figures in runs.items() if name.startswith(prefix)}
    return [keyed[index] for index in sorted(keyed)]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


# PLOTS

def counts_against_vdiff(spec, out):
    runs = bench_runs(spec, "sweep", "command.log")
    vdiff = np.array(SWEEP_MV) / 1000
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(vdiff, (vdiff + PEDESTAL) / VREF * N, color="0.6", linestyle="--", label="ideal")
    for corner in CORNERS:
        if corner not in runs:
            raise PlotError(f"the sweep has no run at {corner}")
        counts = [need(runs[corner], f"count_{mv}mv", f"sweep at {corner}") for mv in SWEEP_MV]
        axes.plot(vdiff, counts, marker="o", markersize=3, linewidth=1, label=corner)
    axes.set_xlabel("Vdiff (V)")
    axes.set_ylabel(f"count, N = {N}")
    axes.legend(fontsize=7)
    save(figure, out / "counts_vs_vdiff.png")


def model_offsets(spec, out):
    seeds = samples(bench_runs(spec, "model", "command.log"), "typ")
    if not seeds:
        raise PlotError("the model bench has no samples at typ")
    after = [need(figures, "residual_offset_signed_lsb", "model") for figures in seeds]
    before = [need(figures, "offset_before_signed_lsb", "model") for figures in seeds]
    index = np.arange(1, len(seeds) + 1)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(index, before, linestyle="none", marker="s", markersize=3, label="swap held off")
    axes.plot(index, after, linestyle="none", marker="o", markersize=3, label="after the swap")
    axes.axhline(1, color="0.6", linestyle="--", linewidth=0.8)
    axes.axhline(-1, color="0.6", linestyle="--", linewidth=0.8)
    axes.set_xlabel("mismatch seed")
    axes.set_ylabel("column offset (LSB, N = 1024)")
    axes.legend(fontsize=7)
    save(figure, out / "model_offsets.png")


def testmode_estimate(spec, out):
    runs = bench_runs(spec, "testmode", "command.log")
    figure, axes = plt.subplots(figsize=SIZE)
    reach = 1.0
    for corner in ("typ", "slow"):
        seeds = samples(runs, corner)
        if not seeds:
            raise PlotError(f"the testmode bench has no samples at {corner}")
        offset = np.array([need(figures, "pair_offset_lsb", "testmode") for figures in seeds])
        estimate = np.array([need(figures, "estimate_lsb", "testmode") for figures in seeds])
        reach = max(reach, np.abs(offset).max(), np.abs(estimate).max())
        axes.plot(offset, estimate, linestyle="none", marker="o", markersize=3, label=corner)
    line = np.array([-reach - 1, reach + 1])
    axes.plot(line, line, color="0.6", linewidth=0.8)
    axes.plot(line, line + 1, color="0.6", linestyle="--", linewidth=0.8)
    axes.plot(line, line - 1, color="0.6", linestyle="--", linewidth=0.8)
    axes.set_xlim(-reach - 0.5, reach + 0.5)
    axes.set_xlabel("follower-pair offset, DC bench (LSB of a 128-cycle half)")
    axes.set_ylabel("(C1 - C2) / 2")
    axes.legend(fontsize=7)
    save(figure, out / "testmode_estimate.png")


def power_and_decision(power_specs, comparator_spec, out):
    power = {}
    for spec in power_specs:
        power.update(bench_runs(spec, "power", "command.log"))
    decision = bench_runs(comparator_spec, "decision", "run.log")
    corners = [corner for corner in CORNERS if corner in power]
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    analog = [need(power[corner], "vdda_uw", f"power at {corner}") for corner in corners]
    logic = [need(power[corner], "sequencer_uw", f"power at {corner}") +
             need(power[corner], "vddd_column_uw", f"power at {corner}") for corner in corners]
    left.bar(corners, analog, label="VDDA")
    left.bar(corners, logic, bottom=analog, label="VDDD")
    left.axhline(50, color="0.6", linestyle="--", linewidth=0.8)
    left.set_ylabel("power per column (uW)")
    left.legend(fontsize=7)
    times = [need(decision[corner], "decision_ns", f"decision at {corner}") for corner in CORNERS]
    right.bar(CORNERS, times)
    right.axhline(20, color="0.6", linestyle="--", linewidth=0.8)
    right.set_ylabel("decision, 1 mV overdrive (ns)")
    save(figure, out / "power_decision.png")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the bench logs of a signoff run")
    parser.add_argument("column_spec", type=Path)
    parser.add_argument("comparator_spec", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--power", type=Path, nargs="+", default=[],
                        help="more run folders with power runs at other corners")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    counts_against_vdiff(args.column_spec, args.out)
    model_offsets(args.column_spec, args.out)
    testmode_estimate(args.column_spec, args.out)
    power_and_decision([args.column_spec, *args.power], args.comparator_spec, args.out)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
