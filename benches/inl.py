from column_run import report
from pigsac.model import SWEEP, sweep_counts
from model_blocks import corner_parameters, noise_seed, report_parameters
from pigsac import endpoint_inl, gain_error_pct

N = 1024


def main():
    parameters, fit_rms = corner_parameters("corner")
    report_parameters("model", parameters, fit_rms)
    counts = sweep_counts(parameters, SWEEP, N, seed=noise_seed())
    report("inl_lsb", endpoint_inl(SWEEP, counts))
    report("gain_error_pct", gain_error_pct(SWEEP, counts, N))
    report("count_0mv", float(counts[0]))
    report("count_800mv", float(counts[-1]))


if __name__ == "__main__":
    main()
