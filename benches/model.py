import numpy as np

from column_run import report
from pigsac.model import SWEEP, sweep_counts
from model_blocks import corner_parameters, noise_seed, nominal_parameters, report_parameters
from pigsac import column_offset_lsb, endpoint_inl

N = 1024
VARIANTS = (("residual_offset", True, True), ("offset_before", False, True), ("offset_unchopped", False, False))


def main():
    # The first seed fits the shared twin before its own benches
    twin = nominal_parameters("nominal", wait=False)
    seeded, seeded_rms = corner_parameters("seed")
    nominal, nominal_rms = twin or nominal_parameters("nominal")
    report_parameters("seed", seeded, seeded_rms)
    report_parameters("nominal", nominal, nominal_rms)

    # OFFSETS
    # The mismatch-free column draws the same kT/C noise, so that noise drops out of the difference.
    seed = noise_seed()
    for name, swap, chop in VARIANTS:
        counts = sweep_counts(seeded, SWEEP, N, swap=swap, chop=chop, seed=seed)
        reference = sweep_counts(nominal, SWEEP, N, swap=swap, chop=chop, seed=seed)
        offset = column_offset_lsb(SWEEP, counts, SWEEP, reference)
        report(f"{name}_signed_lsb", offset)
        report(f"{name}_lsb", abs(offset))
        if swap:
            report("inl_lsb", endpoint_inl(SWEEP, counts))
            report("count_at_500mv", float(counts[np.argmin(abs(SWEEP - 0.5))]))


if __name__ == "__main__":
    main()
