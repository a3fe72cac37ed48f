"""Linearity, range margin and SNDR of the converter model."""

import math

import numpy as np

from .converter import BITS, GAIN, LSB, convert, ideal_input, resolve

CODES = 2 ** BITS
TOP = CODES - 1
# each code edge is bisected to this fraction of an LSB
RESOLUTION_LSB = 1e-7


def ramp(params, range_name, points_per_code):
    """Inputs that carry y from below -swing to above +swing, on a grid of whole LSB."""
    if points_per_code < 1:
        raise ValueError(f"points_per_code = {points_per_code} is below 1")
    delta, voff1, _ = params.acquisition(range_name)
    slope = GAIN[range_name] * (1 + delta)
    if slope <= 0:
        raise ValueError(f"acquisition gain {slope} is not positive")
    lsb = LSB[range_name]
    ends = [(side * params.swing - voff1) / slope / lsb for side in (-1, 1)]
    first = np.floor(ends[0]) - 16
    count = int((np.ceil(ends[1]) + 16 - first) * points_per_code)

    # Put points half a step off the grid, because the ideal transitions lie on quarter LSB.
    step = lsb / points_per_code
    return first * lsb + (np.arange(count) + 0.5) * step, step


def states(vin, params, range_name):
    """One number for each input that names its whole digit sequence."""
    return (resolve(vin, params, range_name) + 1) @ (3 ** np.arange(BITS))


def pieces(params, range_name, points_per_code=4):
    """Inputs where the noiseless code changes, and the code of each piece between them.

    While the digits before it hold, each digit can only rise along the ramp, so a ramp step whose ends
    carry the same digits has no edge inside. The steps whose ends differ are halved together, keeping
    every half whose ends differ, until each edge is known to RESOLUTION_LSB. That also finds a code
    that is read again above a higher one, which a ramp can step over.
    """
    vin, step = ramp(params, range_name, points_per_code)
    found = states(vin, params, range_name)

    # bracket every change of the digits on the ramp
    changed = np.flatnonzero(found[1:] != found[:-1])
    low, high = vin[changed], vin[changed + 1]
    low_state, high_state = found[changed], found[changed + 1]

    # halve all brackets at once
    rounds = math.ceil(math.log2(step / LSB[range_name] / RESOLUTION_LSB))
    for _ in range(rounds):
        middle = 0.5 * (low + high)
        middle_state = states(middle, params, range_name)
        keep = np.stack([low_state != middle_state, middle_state != high_state], axis=1).ravel()
        low = np.stack([low, middle], axis=1).ravel()[keep]
        high = np.stack([middle, high], axis=1).ravel()[keep]
        low_state = np.stack([low_state, middle_state], axis=1).ravel()[keep]
        high_state = np.stack([middle_state, high_state], axis=1).ravel()[keep]

    # name each piece by the code above its lower edge
    bounds = np.concatenate([vin[:1], 0.5 * (low + high), vin[-1:]])
    codes = convert(np.concatenate([vin[:1], high]), params, range_name)
    return bounds, codes


def linearity(params, range_name, points_per_code=4):
    """DNL and INL in LSB from the width of every code over an input span past both ends of the range."""
    bounds, codes = pieces(params, range_name, points_per_code)
    lsb = LSB[range_name]
    widths = np.bincount(codes, weights=np.diff(bounds), minlength=CODES) / lsb
    for end in (0, TOP):
        if widths[end] == 0:
            raise ValueError(f"the ramp never reads code {end} in range {range_name}")

    # Codes 0 and 1023 are open-ended, so they get no DNL and their inner edges
    # (the transitions into codes 1 and 1023) anchor the INL endpoint line.
    inner = widths[1:TOP]
    dnl = np.full(CODES, np.nan)
    dnl[1:TOP] = inner / inner.mean() - 1

    # stack the widths into transitions and compare them with the endpoint line
    transitions = np.full(CODES, np.nan)
    transitions[1:] = bounds[0] + lsb * np.cumsum(widths)[:-1]
    width = (transitions[TOP] - transitions[1]) / (TOP - 1)
    line = transitions[1] + (np.arange(CODES) - 1) * width
    inl = (transitions - line) / width

    return {
        "dnl_lsb": float(np.nanmax(np.abs(dnl))),
        "inl_lsb": float(np.nanmax(np.abs(inl))),
        "missing_codes": [int(code) for code in np.flatnonzero(inner == 0) + 1],
        "dnl": dnl,
        "inl": inl,
        "transitions": transitions,
        "widths_lsb": widths,
    }


def range_margin(params, range_name, points_per_code=4):
    """Codes from the inputs of codes 974 and 50 to the nearest saturated reading."""
    bounds, codes = pieces(params, range_name, points_per_code)
    lsb = LSB[range_name]
    tops = np.flatnonzero(codes == TOP)
    bottoms = np.flatnonzero(codes == 0)
    for end, found in ((0, bottoms), (TOP, tops)):
        if len(found) == 0:
            raise ValueError(f"the ramp never reads code {end} in range {range_name}")

    # take the lowest input that reads 1023 and the highest that reads 0
    if tops[0] == 0:
        raise ValueError(f"the ramp starts inside code {TOP}")
    if bottoms[-1] == len(codes) - 1:
        raise ValueError("the ramp ends inside code 0")
    top = bounds[tops[0]]
    bottom = bounds[bottoms[-1] + 1]

    upper = (top - ideal_input(974, range_name)) / lsb
    lower = (ideal_input(50, range_name) - bottom) / lsb
    return float(min(upper, lower))


def signal_cycles(samples):
    """Largest prime below an eighth of the record, so that every sample sees a new phase."""
    for cycles in range(samples // 8, 2, -1):
        if all(cycles % factor for factor in range(2, int(cycles ** 0.5) + 1)) and samples % cycles:
            return cycles
    raise ValueError(f"no prime number of cycles fits {samples} samples")


def sndr(params, range_name, rng, samples=4096, amplitude_dbfs=-0.5):
    """SNDR in dB of a coherent sine, with its spectrum in dBFS and the signal bin."""
    if samples < 64:
        raise ValueError(f"samples = {samples} is below 64")
    if not amplitude_dbfs <= 0:
        raise ValueError(f"amplitude {amplitude_dbfs} dBFS is above full scale")
    cycles = signal_cycles(samples)
    full_scale = CODES / 2 * LSB[range_name]
    amplitude = full_scale * 10 ** (amplitude_dbfs / 20)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    codes = convert(amplitude * np.sin(phase), params, range_name, rng)

    # scale the bins to single-sided amplitude and power in codes
    spectrum = np.abs(np.fft.rfft(codes)) / samples
    spectrum[1:(samples + 1) // 2] *= 2
    power = spectrum ** 2
    power[1:(samples + 1) // 2] /= 2
    noise = power[1:].sum() - power[cycles]
    if noise <= 0:
        raise ValueError("the record has no noise or distortion to measure")
    ratio = 10 * np.log10(power[cycles] / noise)
    dbfs = 20 * np.log10(np.maximum(spectrum, 1e-15) / (CODES / 2))
    return {"sndr_db": float(ratio), "spectrum_dbfs": dbfs, "signal_bin": cycles}
