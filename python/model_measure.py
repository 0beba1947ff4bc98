"""Model record measurements"""

import math
from pathlib import Path

import numpy as np

import adc_measure
from adc_measure import MeasurementError

CODE_BITS = adc_measure.CODE_BITS
CODES = 1 << CODE_BITS


# Record files

def read_codes(path, count=None):
    """Codes of a model run, one integer a line, in conversion order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such code file")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if not text.isdigit():
            raise MeasurementError(f"{path}:{number}: {text!r} is not a code")
        code = int(text)
        if code >= CODES:
            raise MeasurementError(f"{path}:{number}: code {code} is outside 0 to {CODES - 1}")
        codes.append(code)
    if not codes:
        raise MeasurementError(f"{path}: no codes")
    if count is not None and len(codes) != count:
        raise MeasurementError(f"{path}: {len(codes)} codes, expected {count}")
    return np.array(codes, dtype=int)


def read_transitions(path):
    """The 2^N - 1 transition levels of a model run, in volts, rising."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such transition file")
    levels = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: level is not finite")
        levels.append(value)
    if len(levels) != CODES - 1:
        raise MeasurementError(f"{path}: {len(levels)} transitions, expected {CODES - 1}")
    levels = np.array(levels)
    if np.any(np.diff(levels) < 0):
        raise MeasurementError(f"{path}: transitions do not rise")
    return levels


# Spectrum

def spectrum_dbfs(codes, bits=CODE_BITS):
    """One-sided power of each bin in dB against a full-scale sine, DC removed.

    A sine of amplitude 2^(N-1) codes reads 0 dBFS in its bin.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise MeasurementError("a spectrum needs at least eight codes")
    count = codes.size
    amplitude = np.abs(np.fft.rfft(codes - np.mean(codes))) * 2.0 / count
    if count % 2 == 0:
        amplitude[-1] /= 2.0
    power = (amplitude / (1 << (bits - 1))) ** 2
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(np.maximum(power, 1e-30))


# Linearity over seeds

worst_signed = adc_measure.worst_signed


def seed_linearity(transitions):
    """DNL of codes 1 to 2^N - 2 and INL at transitions 1 to 2^N - 1, in LSB."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.size != CODES - 1:
        raise MeasurementError(f"{transitions.size} transitions, expected {CODES - 1}")
    return adc_measure.transition_linearity(transitions)


def dnl_of_code(dnl, code):
    """DNL of one code from the array that starts at code 1."""
    if not 1 <= code <= len(dnl):
        raise MeasurementError(f"code {code} has no DNL")
    return float(dnl[code - 1])


def worst_seed(seeds):
    """The seed whose DNL is worst, from a mapping of seed to (worst DNL, worst INL)."""
    if not seeds:
        raise MeasurementError("no seeds")
    return max(seeds, key=lambda seed: (abs(seeds[seed][0]), -seed))
