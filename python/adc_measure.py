"""ADC measurement functions"""

import math
from pathlib import Path

import numpy as np

CODE_BITS = 10
MIDSCALE = 1 << (CODE_BITS - 1)
GARBLED_LOW = 0.2
GARBLED_HIGH = 0.8
MONOTONIC_SPACING = 2.0


class MeasurementError(ValueError):
    pass


def worst_signed(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to take a worst case from")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value to take a worst case from is not finite")
    return float(values[int(np.argmax(np.abs(values)))])


def worst_abs(values):
    return abs(worst_signed(values))


# Waveform files

def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector name in the header")
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path}: no header of vector names (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} values, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: header but no data")

    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def drop_repeated_times(columns):
    """Keep the later sample wherever a time stamp repeats; refuse a time that decreases.

    ngspice's wrdata can write one time point twice, for example at a d_cosim breakpoint.
    """
    time = column(columns, "time")
    step = np.diff(time)
    if np.any(step < 0):
        index = int(np.flatnonzero(step < 0)[0]) + 1
        raise MeasurementError(
            f"time decreases from {time[index - 1]:.6e} to {time[index]:.6e} s at sample {index}")
    keep = np.append(step > 0, True)
    return {name: values[keep] for name, values in columns.items()}


def column(columns, name):
    for key in (f"v({name})", name):
        if key in columns:
            return columns[key]
    raise MeasurementError(f"no column v({name}) in the waveform")


def crossing(time, signal, index, level):
    # Interpolate between sample index - 1 and index
    t0, t1 = time[index - 1], time[index]
    v0, v1 = signal[index - 1], signal[index]
    if v1 == v0:
        return float(t1)
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def done_edges(columns, vdd):
    """Time, done trace and the sample indices of done's rising and falling edges"""
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd} is not positive")
    columns = drop_repeated_times(columns)
    time = column(columns, "time")
    done = column(columns, "done")
    high = done >= vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    if rises.size == 0:
        raise MeasurementError("no rising edge of done")
    return columns, time, done, rises, falls


def done_rises(columns, vdd):
    """Time of every rising edge of done, a pulse still high at the end included"""
    _, time, done, rises, _ = done_edges(columns, vdd)
    return np.array([crossing(time, done, rise, vdd / 2) for rise in rises])


def decode_codes(columns, vdd):
    """Read dout at the middle of every complete done pulse.

    A pulse that is still high at the end of the record has no middle, so it is
    left out; a caller that needs it must run the deck longer.
    """
    columns, time, done, rises, falls = done_edges(columns, vdd)
    bits = [column(columns, f"dout{bit}") for bit in range(CODE_BITS)]
    threshold = vdd / 2

    codes = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        fall = later[0]
        middle = 0.5 * (crossing(time, done, rise, threshold) +
                        crossing(time, done, fall, threshold))
        code = 0
        for bit, trace in enumerate(bits):
            level = float(np.interp(middle, time, trace))
            if GARBLED_LOW * vdd < level < GARBLED_HIGH * vdd:
                raise MeasurementError(
                    f"dout{bit} at {level:.3f} V at t = {middle:.4e} s is neither 0 nor 1")
            if level >= GARBLED_HIGH * vdd:
                code |= 1 << bit
        codes.append(code)
    if not codes:
        raise MeasurementError("no complete done pulse")
    return np.array(codes, dtype=int)


# Static error

def static_error(inputs, lsb, codes):
    """Return the endpoint-corrected error, offset and gain error of a set of conversions.

    The ideal code for an input x is x / lsb + 511.5, which puts the centre of
    code k at (k - 511.5) lsb.  Returns (largest corrected error in LSB, offset
    in LSB at x = 0, gain error in percent).  Inputs at least two LSB apart
    must give rising codes.
    """
    corrected, offset, gain = corrected_errors(inputs, lsb, codes)
    return worst_abs(corrected), offset, gain


def corrected_errors(inputs, lsb, codes):
    """Return the error at each input after the endpoint line is removed, the offset and the gain error."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.ndim != 1 or inputs.shape != codes.shape:
        raise MeasurementError(f"{inputs.size} inputs against {codes.size} codes")
    if inputs.size < 2:
        raise MeasurementError("the endpoint line needs at least two inputs")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise MeasurementError("an input or code is not finite")
    if not lsb > 0:
        raise MeasurementError(f"LSB {lsb} is not positive")

    position = inputs / lsb
    error = codes - (position + MIDSCALE - 0.5)

    low = int(np.argmin(position))
    high = int(np.argmax(position))
    span = position[high] - position[low]
    if span <= 0:
        raise MeasurementError("the lowest and highest inputs are equal")

    # Refuse a transfer that does not rise with the input
    # Endpoint correction would take a stuck or folded output for a pure gain
    # error and report it as a perfect converter.
    order = np.argsort(position)
    apart = np.diff(position[order]) >= MONOTONIC_SPACING
    if np.any(apart & (np.diff(codes[order]) <= 0)):
        raise MeasurementError(
            "codes do not rise with the input, so endpoint correction does not apply")

    slope = (error[high] - error[low]) / span
    line = error[low] + slope * (position - position[low])
    offset = error[low] - slope * position[low]
    return error - line, float(offset), float(100.0 * slope)


def transition_differences(model_levels, converter_levels, lsb):
    """Return each converter transition's endpoint-corrected difference from the model's, in LSB.

    The line through the differences at the lowest and highest model transitions
    is removed, so a gain and offset difference alone reads 0 everywhere.
    """
    model_levels = np.asarray(model_levels, dtype=float)
    converter_levels = np.asarray(converter_levels, dtype=float)
    if model_levels.ndim != 1 or model_levels.shape != converter_levels.shape:
        raise MeasurementError(f"{model_levels.size} model transitions against {converter_levels.size} converter ones")
    if model_levels.size < 2:
        raise MeasurementError("the endpoint line needs at least two transitions")
    if not (np.all(np.isfinite(model_levels)) and np.all(np.isfinite(converter_levels))):
        raise MeasurementError("a transition is not finite")
    if not lsb > 0:
        raise MeasurementError(f"LSB {lsb} is not positive")

    difference = (converter_levels - model_levels) / lsb
    low = int(np.argmin(model_levels))
    high = int(np.argmax(model_levels))
    span = model_levels[high] - model_levels[low]
    if span <= 0:
        raise MeasurementError("the lowest and highest model transitions are equal")
    slope = (difference[high] - difference[low]) / span
    return difference - (difference[low] + slope * (model_levels - model_levels[low]))


def transition_difference_halves(model_levels, half_widths, lsb):
    """Return how far each endpoint-corrected difference can move, in LSB, when each converter transition may
    lie anywhere within its half-width (in volts) of the value given to transition_differences.

    transition_differences is linear in the converter transitions. With s the share of the way from the lowest
    model transition to the highest, difference i takes its own transition's error, less (1 - s) times the lowest
    one's and s times the highest one's. The largest move is therefore h_i + |1 - s| h_low + |s| h_high, and at
    the two ends the three terms cancel, because their corrected difference is zero whatever they are.
    """
    model_levels = np.asarray(model_levels, dtype=float)
    half_widths = np.asarray(half_widths, dtype=float)
    if model_levels.ndim != 1 or model_levels.shape != half_widths.shape:
        raise MeasurementError(f"{model_levels.size} model transitions against {half_widths.size} half-widths")
    if model_levels.size < 2:
        raise MeasurementError("the endpoint line needs at least two transitions")
    if not (np.all(np.isfinite(model_levels)) and np.all(np.isfinite(half_widths))):
        raise MeasurementError("a transition or half-width is not finite")
    if np.any(half_widths < 0):
        raise MeasurementError("a half-width is negative")
    if not lsb > 0:
        raise MeasurementError(f"LSB {lsb} is not positive")

    low = int(np.argmin(model_levels))
    high = int(np.argmax(model_levels))
    span = model_levels[high] - model_levels[low]
    if span <= 0:
        raise MeasurementError("the lowest and highest model transitions are equal")
    share = (model_levels - model_levels[low]) / span

    # Coefficient of each converter transition in each corrected difference
    weights = np.eye(model_levels.size)
    weights[:, low] -= 1 - share
    weights[:, high] -= share
    return np.abs(weights) @ half_widths / lsb


# Ripple bench

def ripple_figures(codes):
    """Return (spread, shift) in LSB, the first code being the quiet one."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 2:
        raise MeasurementError("ripple needs the quiet code and at least one rippled code")
    spread = float(np.max(codes) - np.min(codes))
    shift = float(np.mean(codes[1:]) - codes[0])
    return spread, shift


# Dynamic figures

def sndr_db(codes, signal_bin=None):
    """Return (SNDR in dB, signal bin) of a coherently sampled sine.

    The signal is one bin (the largest above DC unless given), and every other
    bin up to Nyquist except DC counts as noise and distortion.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise MeasurementError("SNDR needs at least eight codes")
    if not np.all(np.isfinite(codes)):
        raise MeasurementError("a code is not finite")

    count = codes.size
    spectrum = np.abs(np.fft.rfft(codes)) ** 2
    weight = np.full(spectrum.size, 2.0)
    weight[0] = 1.0
    if count % 2 == 0:
        weight[-1] = 1.0
    power = spectrum * weight

    if signal_bin is None:
        signal_bin = 1 + int(np.argmax(power[1:]))
    if not 0 < signal_bin < spectrum.size:
        raise MeasurementError(f"signal bin {signal_bin} outside 1 to {spectrum.size - 1}")

    signal = power[signal_bin]
    rest = np.sum(power[1:]) - signal
    if signal <= 0:
        raise MeasurementError("no signal power")
    if rest <= 0:
        raise MeasurementError("no noise or distortion power, SNDR is unbounded")
    return float(10.0 * np.log10(signal / rest)), signal_bin


# Linearity

def linearity_from_widths(widths):
    """Return (DNL, INL) from the widths of codes 1 to 2^N - 2.

    Widths are normalised to their mean, so gain drops out.  INL[k] is the
    endpoint-corrected position of the transition into code k + 1, in LSB.
    """
    widths = np.asarray(widths, dtype=float)
    if widths.ndim != 1 or widths.size < 2:
        raise MeasurementError("linearity needs at least two inner codes")
    if not np.all(np.isfinite(widths)) or np.any(widths < 0):
        raise MeasurementError("a code width is negative or not finite")
    mean = np.mean(widths)
    if mean <= 0:
        raise MeasurementError("every inner code is missing")
    dnl = widths / mean - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    return dnl, inl


def histogram_linearity(codes, bits=CODE_BITS):
    """Return (DNL, INL, missing codes) from the code density of a uniform ramp.

    The ramp must overdrive both ends, so the end codes are left out.
    """
    codes = np.asarray(codes)
    levels = 1 << bits
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("no codes")
    if np.any(codes < 0) or np.any(codes >= levels) or np.any(codes != np.round(codes)):
        raise MeasurementError(f"a code is outside 0 to {levels - 1}")
    counts = np.bincount(codes.astype(int), minlength=levels)
    if counts[0] == 0 or counts[-1] == 0:
        raise MeasurementError("the ramp does not reach both end codes")
    inner = counts[1:-1]
    dnl, inl = linearity_from_widths(inner)
    missing = [code + 1 for code in np.flatnonzero(inner == 0)]
    return dnl, inl, missing


def transition_linearity(transitions):
    """Return (DNL, INL) from the 2^N - 1 transition levels, in any unit."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.ndim != 1 or transitions.size < 3:
        raise MeasurementError("linearity needs at least three transitions")
    if not np.all(np.isfinite(transitions)):
        raise MeasurementError("a transition is not finite")
    widths = np.diff(transitions)
    if np.any(widths < 0):
        raise MeasurementError("transitions are not in order")
    return linearity_from_widths(widths)


# Figure of merit

def walden_fj(power_uw, sndr_db, rate_sps):
    """Walden figure of merit in fJ a conversion step, P / (2^ENOB f_s) with ENOB = (SNDR - 1.76) / 6.02."""
    def is_number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)

    for name, value in (("power", power_uw), ("rate", rate_sps)):
        if not (is_number(value) and value > 0):
            raise MeasurementError(f"{name} {value!r} is not a positive number")
    if not is_number(sndr_db):
        raise MeasurementError(f"SNDR {sndr_db!r} is not a finite number")
    enob = (sndr_db - 1.76) / 6.02
    return power_uw * 1e-6 / (2.0 ** enob * rate_sps) * 1e15
