"""Black-level trim and averaging of the converter model."""

import math

import numpy as np

from .converter import BITS, COMMON_PER_CYCLE, GAIN, convert, ideal_input

# register widths of the sequencer
CODE_TOP = 2 ** BITS - 1
LEVEL_TOP = 2 ** 13 - 1
FRACTION_BITS = 7
BLACK_TOP = CODE_TOP << (3 + FRACTION_BITS)
SUM_BITS = 15

# black level and trim of the model's figures
BLACK_CODE = 64
SHIFT = 7
CALIBRATIONS = 1 + 1024
MEAN_CONVERSIONS = 2 ** 16
# conversions held in memory at once
CHUNK = 2 ** 16


def integers(value, name, low, high):
    """Check that every value is an integer within [low, high] and return them as int64."""
    array = np.asarray(value)
    if array.dtype == bool or not np.issubdtype(array.dtype, np.integer):
        raise ValueError(f"{name} = {value!r} is not an integer")
    if np.any(array < low) or np.any(array > high):
        raise ValueError(f"{name} = {value!r} is outside {low} to {high}")
    return array.astype(np.int64)


def group_size(average):
    """M = 2^average conversions in a group."""
    return 1 << int(integers(average, "average", 0, 3))


def eight_m(codes, average):
    """Mean of the last axis of codes (M codes of a group) in 1/8 LSB, exact."""
    codes = integers(codes, "code", 0, CODE_TOP)
    average = int(integers(average, "average", 0, 3))
    if codes.shape[-1:] != (1 << average,):
        raise ValueError(f"a group of average = {average} has {1 << average} codes, not {codes.shape[-1:]}")
    return codes.sum(axis=-1) << (3 - average)


def rounded_black(black):
    """B in 1/8 LSB, rounded half up."""
    black = integers(black, "B", 0, BLACK_TOP)
    return (black + (1 << (FRACTION_BITS - 1))) >> FRACTION_BITS


def level(mean, black, loaded, pedestal):
    """Corrected level in 1/8 LSB from 8*m, with the B held before this group's calibration."""
    mean = integers(mean, "8m", 0, 8 * CODE_TOP)
    pedestal = integers(pedestal, "pedestal", 0, 63)
    loaded = np.asarray(loaded, dtype=bool)

    # The sum is formed in 15 bits signed before the clip, so check that it fits there.
    total = mean - np.where(loaded, rounded_black(black), 0) + 8 * pedestal
    if np.any(np.abs(total) >= 1 << (SUM_BITS - 1)):
        raise ValueError(f"the level sum {total} overflows {SUM_BITS} bits")
    return np.clip(total, 0, LEVEL_TOP)


def calibrate(black, loaded, mean, shift):
    """B and its loaded flag after a calibration group of mean 8*m, with weight 2^-shift."""
    black = integers(black, "B", 0, BLACK_TOP)
    mean = integers(mean, "8m", 0, 8 * CODE_TOP)
    shift = int(integers(shift, "cal_shift", 0, 7))
    loaded = np.asarray(loaded, dtype=bool)

    # Load the first calibration, then move by the rounded fraction of the difference. The target's
    # low seven bits are zero, so B still stops anywhere within +-2^(shift - 1) units of it.
    target = mean << FRACTION_BITS
    difference = target - black
    if shift:
        difference = (difference + (1 << (shift - 1))) >> shift
    updated = np.where(loaded, black + difference, target)
    return updated, np.ones_like(updated, dtype=bool)


def finish_group(codes, average, black, loaded, pedestal, calibrating, shift):
    """Level of a finished group, then B and its flag after it; the level uses B from before the group."""
    mean = eight_m(codes, average)
    result = level(mean, black, loaded, pedestal)
    if calibrating:
        black, loaded = calibrate(black, loaded, mean, shift)
    return result, black, loaded


def common_noise(params, rng, shape, size):
    """n of each conversion of groups of the given shape, each group of size conversions."""
    group = rng.normal(0.0, params.noise_common_group, shape + (1,))
    rest = math.sqrt(params.noise_common ** 2 - params.noise_common_group ** 2)
    return group + rng.normal(0.0, rest, shape + (size,))


def convert_groups(vin, params, range_name, rng, average):
    """Codes of one group of M conversions for each input, in a new last axis."""
    vin = np.asarray(vin, dtype=float)
    size = group_size(average)
    common = common_noise(params, rng, vin.shape, size)
    return convert(np.broadcast_to(vin[..., None], common.shape), params, range_name, rng, common)


def calibration(vin, params, range_name, rng, shift=SHIFT, groups=CALIBRATIONS, average=0):
    """B after groups calibrations of the inputs vin, one converter for each input."""
    vin = np.asarray(vin, dtype=float)
    black = np.zeros(vin.shape, dtype=np.int64)
    loaded = np.zeros(vin.shape, dtype=bool)

    # B does not act on the conversions, so convert a batch of groups at once
    batch = max(1, CHUNK // max(1, vin.size))
    for first in range(0, groups, batch):
        count = min(batch, groups - first)
        codes = convert_groups(np.broadcast_to(vin[..., None], vin.shape + (count,)), params, range_name, rng,
                               average)
        for group in range(count):
            black, loaded = calibrate(black, loaded, eight_m(codes[..., group, :], average), shift)
    return black


def mean_code(vin, params, range_name, rng, conversions=MEAN_CONVERSIONS):
    """Noise-averaged code of one input."""
    return float(np.mean(convert(np.full(conversions, float(vin)), params, range_name, rng)))


def trim(params, range_name, rng):
    """Offset before the trim and offset left after it, in LSB, for a black level at code 64."""
    black_input = float(ideal_input(BLACK_CODE, range_name))
    average_code = mean_code(black_input, params, range_name, rng)
    black = calibration(black_input, params, range_name, rng)
    return {
        "raw_offset_lsb": average_code - BLACK_CODE,
        "trim_residual_lsb": average_code - int(rounded_black(black)) / 8,
    }


def common_referral(params, range_name):
    """Volts at the first held value per volt of n, the last decision's share included."""
    ratio = 2 * (1 + params.epsilon)
    later = sum(ratio ** -cycle for cycle in range(1, BITS))
    return GAIN[range_name] + 1 + COMMON_PER_CYCLE * later - ratio ** -(BITS - 1)


def averaged_noise(params, range_name, average):
    """Input-referred rms noise of the mean of a group, quantization excluded, from the noise figures.

    White noise falls by sqrt(M), the common part below 25 kHz is the same in every conversion of a
    group and does not fall, and the rest of the common part is drawn anew in each conversion.
    """
    delta, _, acquisition = params.acquisition(range_name)
    size = group_size(average)
    ratio = 2 * (1 + params.epsilon)
    referral = common_referral(params, range_name)

    # add the parts at the first held value
    white = acquisition ** 2 + params.noise_cycle ** 2 * sum(ratio ** (-2 * cycle) for cycle in range(1, BITS))
    rest = referral ** 2 * (params.noise_common ** 2 - params.noise_common_group ** 2)
    group = referral ** 2 * params.noise_common_group ** 2
    return math.sqrt((white + rest) / size + group) / (GAIN[range_name] * (1 + delta))
