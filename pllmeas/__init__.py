"""Measurements on ngspice waveforms for newtxpll benches (numpy only)."""

from .wave import (
    MeasureError,
    band_overlap_pct,
    crossings,
    duty_cycle,
    edge_pairs_error,
    frequency,
    kvco,
    mean_power,
    phase_error_stats,
    read_wrdata,
)

__all__ = [
    "MeasureError",
    "read_wrdata",
    "crossings",
    "frequency",
    "edge_pairs_error",
    "phase_error_stats",
    "band_overlap_pct",
    "mean_power",
    "kvco",
    "duty_cycle",
]
