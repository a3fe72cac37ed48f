"""Linearity, range margin and SNDR of the converter model."""

import numpy as np

from .converter import BITS, GAIN, LSB, convert, ideal_input

CODES = 2 ** BITS
TOP = CODES - 1


def ramp(params, range_name, points_per_code):
    """Inputs that carry y from below -swing to above +swing, on a grid of whole LSB."""
    if points_per_code < 16:
        raise ValueError(f"points_per_code = {points_per_code} is below 16")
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


def histogram(params, range_name, points_per_code):
    vin, step = ramp(params, range_name, points_per_code)
    codes = convert(vin, params, range_name)
    counts = np.bincount(codes, minlength=CODES)
    for end in (0, TOP):
        if counts[end] == 0:
            raise ValueError(f"the ramp never reads code {end} in range {range_name}")
    return vin, codes, counts, step


def linearity(params, range_name, points_per_code=64):
    """DNL and INL in LSB from a code-density ramp past both ends of the range."""
    vin, _, counts, step = histogram(params, range_name, points_per_code)

    # Codes 0 and 1023 are open-ended, so they get no DNL and their inner edges
    # (the transitions into codes 1 and 1023) anchor the INL endpoint line.
    inner = counts[1:TOP].astype(float)
    average = inner.mean()
    dnl = np.full(CODES, np.nan)
    dnl[1:TOP] = inner / average - 1

    # locate each transition and compare it with the endpoint line
    transitions = np.full(CODES, np.nan)
    transitions[1:] = vin[0] - step / 2 + step * np.cumsum(counts)[:-1]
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
    }


def edge(params, range_name, low, high, code, rounds=40):
    """Bisect between an input that does not read code and one that does."""
    for _ in range(rounds):
        middle = 0.5 * (low + high)
        if convert(middle, params, range_name) == code:
            high = middle
        else:
            low = middle
    return high


def range_margin(params, range_name, points_per_code=64):
    """Codes from the inputs of codes 974 and 50 to the nearest saturated reading."""
    vin, codes, _, _ = histogram(params, range_name, points_per_code)
    lsb = LSB[range_name]

    # find the lowest input that reads 1023
    first_top = np.flatnonzero(codes == TOP)[0]
    if first_top == 0:
        raise ValueError(f"the ramp starts inside code {TOP}")
    top = edge(params, range_name, vin[first_top - 1], vin[first_top], TOP)

    # find the highest input that reads 0
    last_bottom = np.flatnonzero(codes == 0)[-1]
    if last_bottom == len(vin) - 1:
        raise ValueError("the ramp ends inside code 0")
    bottom = edge(params, range_name, vin[last_bottom + 1], vin[last_bottom], 0)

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
