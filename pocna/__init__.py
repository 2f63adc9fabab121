# ------------------------------------------------------------------------------
# __init__.py: measurement package of the Pocna channel
# ------------------------------------------------------------------------------

from .bandpass import (BandpassFit, Corners, bandpass_response, corner_frequencies,
                       edge_frequency, fit_bandpass)
from .errors import MeasurementError, WrdataError
from .sinefit import Gain, HarmonicFit, Tone, fit_harmonics, fit_tone, gain, gain_db, thd_percent
from .waveform import baseline_error, settling_time
from .worst import Pick, nearest, nearest_keeping, worst
from .wrdata import WrData, read_wrdata, read_wrdata_blocks

__all__ = [
    "BandpassFit", "Corners", "Gain", "HarmonicFit", "MeasurementError", "Pick", "Tone",
    "WrData", "WrdataError", "bandpass_response", "baseline_error", "corner_frequencies",
    "edge_frequency", "fit_bandpass", "fit_harmonics", "fit_tone", "gain", "gain_db",
    "nearest", "nearest_keeping", "read_wrdata", "read_wrdata_blocks", "settling_time",
    "thd_percent", "worst",
]
