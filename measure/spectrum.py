# ------------------------------------------------------------------------------
# spectrum.py  in-band SNDR of a coherent code record
# ------------------------------------------------------------------------------
import math

import numpy as np

from measure.records import MeasurementError

RECORD = 256
TONE_BIN = 2
SIGNAL_BINS = (1, 2, 3)
NOISE_BINS = (4, 5, 6, 7, 8)
BAND_BINS = 8


def hann(count):
    """Periodic Hann window."""
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)


def power_spectrum(codes):
    codes = np.asarray(codes, dtype=float)
    if codes.shape != (RECORD,):
        raise MeasurementError("SNDR needs exactly %d codes, got %s" % (RECORD, codes.shape))
    if not np.all(np.isfinite(codes)):
        raise MeasurementError("code record holds a non-finite value")
    return np.abs(np.fft.rfft(codes * hann(RECORD))) ** 2


def sndr_db(codes):
    """Tone in bins 1 to 3, noise in bins 4 to 8 scaled to the seven non-signal band bins."""
    power = power_spectrum(codes)
    signal = power[list(SIGNAL_BINS)].sum()
    noise = power[list(NOISE_BINS)].sum() * (BAND_BINS - 1) / len(NOISE_BINS)
    if signal <= 0:
        raise MeasurementError("no tone in bins 1 to 3")
    if noise <= 0:
        return math.inf
    return 10.0 * math.log10(signal / noise)
