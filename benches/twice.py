from pathlib import Path

from column_run import (BLANK, BLANKS, COLUMN_NODES, CYCLE, START_EDGE, conversion_deck, environment,
                        report, run_deck, set_param)
from pigsac import Waveforms, conversion, read_raw, rising_edges, sample

VDIFF = 0.5
N = 128
FRAME = 17.5e-6


def window(waves, start, stop):
    """The part of a record between two times, as a record of its own."""
    inside = (waves.time >= start) & (waves.time <= stop)
    vectors = {name: waves[name][inside] for name in waves}
    return Waveforms(vectors, waves.scale_name, waves.title, waves.plotname, waves.path)


def main():
    env = environment()
    vddd = float(env["SIGNOFF_VDDD"])
    stop = FRAME + START_EDGE + (N + BLANKS * BLANK + 3) * CYCLE
    text = conversion_deck(VDIFF, N, tstop=stop)
    text = set_param(text, "frame", f"{FRAME:.6g}").replace("write conversion.raw", "write twice.raw")
    run_deck(text, "twice")
    waves = read_raw(Path(env["SIGNOFF_DIR"]) / "twice.raw")

    first = conversion(window(waves, 0.0, FRAME), vddd, names=COLUMN_NODES, after=0.2e-6)
    second = conversion(window(waves, FRAME, stop), vddd, names=COLUMN_NODES, after=FRAME)

    # SWAP while the second frame samples its levels
    time = waves.time
    during_sampling = (time > FRAME + 0.2e-6) & (time < FRAME + 3.0e-6)
    swap_high = float(waves["xcolumn.swap"][during_sampling].max()) > vddd / 2

    report("count_first", first.count)
    report("count_second", second.count)
    report("count_change", abs(second.count - first.count))
    report("swap_high_while_sampling", int(swap_high))


if __name__ == "__main__":
    main()
