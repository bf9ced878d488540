"""Readout of the phasedchop bitstream."""

from .readout import (
    BitstreamError,
    STEP,
    WINDOW,
    density_to_volts,
    read_bits,
    read_waveform,
    sample_bits,
    sinc2_mean,
    sinc2_weights,
    window_means,
    worst,
)

__all__ = [
    "BitstreamError",
    "STEP",
    "WINDOW",
    "density_to_volts",
    "read_bits",
    "read_waveform",
    "sample_bits",
    "sinc2_mean",
    "sinc2_weights",
    "window_means",
    "worst",
]
