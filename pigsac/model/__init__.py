from .column import (COUNT, CYCLE, FREEZE, LENGTHS, RESET, SWEEP, VREF_SHIFT, Cycle, Follower, ModelError,
                     Parameters, Result, Sink, convert, ideal_count, ideal_parameters, sequence, source_level,
                     sweep_counts, without_noise)

__all__ = [
    "COUNT", "CYCLE", "FREEZE", "LENGTHS", "RESET", "SWEEP", "VREF_SHIFT", "Cycle", "Follower", "ModelError",
    "Parameters", "Result", "Sink", "convert", "ideal_count", "ideal_parameters", "sequence", "source_level",
    "sweep_counts", "without_noise",
]
