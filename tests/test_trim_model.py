"""Black-level trim and averaging of the converter model."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import trim  # noqa: E402
from model.converter import LSB, Parameters, convert, ideal_input  # noqa: E402

# one LSB of either range at y
LSB_AT_Y = 1.0 / 1024
# read noise of the 250 mV range in codes, from the noise row
READ_NOISE = 0.42


def normal_above(threshold):
    """Probability that a unit normal variable lies above each threshold."""
    return 0.5 * np.vectorize(math.erfc)(np.asarray(threshold) / math.sqrt(2))


def code_moments(position, sigma):
    """Mean and variance of the ideal code of an input at position (in LSB from a code centre's lower
    transition) with white Gaussian noise of sigma LSB, from the probability of each transition."""
    steps = np.arange(-12, 13)
    above = normal_above((steps[None, :] - position[:, None]) / sigma)
    mean = above.sum(axis=1) + steps[0] - 1
    # E[X^2] = sum of (2c - 1)*P(X >= c) for the code counted from below the window
    offset = steps - steps[0] + 1
    square = ((2 * offset - 1) * above).sum(axis=1)
    variance = square - (mean - steps[0] + 1) ** 2
    return mean, variance


# integer arithmetic

def test_mean_of_a_group_in_eighths():
    assert trim.eight_m([100], 0) == 800
    assert trim.eight_m([100, 101], 1) == 804
    assert trim.eight_m([100, 101, 102, 103], 2) == 812
    assert trim.eight_m([1023] * 8, 3) == 8184
    assert trim.eight_m([0, 0, 0, 1], 2) == 2
    assert trim.eight_m([[1, 2], [3, 5]], 1).tolist() == [12, 32]


def test_black_level_rounds_half_up():
    assert trim.rounded_black(63) == 0
    assert trim.rounded_black(64) == 1
    assert trim.rounded_black(191) == 1
    assert trim.rounded_black(192) == 2
    assert trim.rounded_black(trim.BLACK_TOP) == 8184


def test_level_with_and_without_black():
    black = 800 << 7
    assert trim.level(800, black, True, 5) == 40
    assert trim.level(800, black, False, 5) == 840
    assert trim.level(812, black + 64, True, 0) == 11
    assert trim.level(812, black + 63, True, 0) == 12


@pytest.mark.parametrize("mean, black, loaded, pedestal, expected", [
    (0, 8184 << 7, True, 0, 0),
    (8184, 0, True, 63, 8191),
    (8184, 0, False, 63, 8191),
    (8184, 1 << 7, True, 0, 8183),
    (7, 8 << 7, True, 0, 0),
    (9, 8 << 7, True, 0, 1),
])
def test_level_clips_at_both_ends(mean, black, loaded, pedestal, expected):
    # a white pixel with the largest pedestal must not wrap to black, nor black below 0 to white
    assert trim.level(mean, black, loaded, pedestal) == expected


def test_first_calibration_loads():
    black, loaded = trim.calibrate(0, False, 812, 7)
    assert black == 812 << 7
    assert loaded


@pytest.mark.parametrize("difference, shift, step", [
    (64, 7, 1), (63, 7, 0), (-64, 7, 0), (-65, 7, -1), (-104, 7, -1), (10240, 7, 80), (-10240, 7, -80),
    (3, 1, 2), (-3, 1, -1), (2, 2, 1), (-2, 2, 0), (-6, 2, -1), (100, 0, 100), (-100, 0, -100),
])
def test_update_rounds_half_up(difference, shift, step):
    # the target 8m << 7 is fixed and B set below or above it by the difference
    target = 800 << 7
    black, loaded = trim.calibrate(target - difference, True, 800, shift)
    assert black - (target - difference) == step
    assert loaded


def test_ten_code_rise_moves_black_at_shift_seven():
    # without fraction bits, 8m - B = 80 shifted by 7 gave 0 and B never moved
    black, _ = trim.calibrate(800 << 7, True, 880, 7)
    assert black == (800 << 7) + 80
    assert trim.rounded_black(black) == 801


def test_black_stays_within_its_register():
    black, _ = trim.calibrate(0, True, 8184, 0)
    assert black == trim.BLACK_TOP == 1047552
    black, _ = trim.calibrate(trim.BLACK_TOP, True, 0, 1)
    assert black == trim.BLACK_TOP // 2
    black, _ = trim.calibrate(1, True, 0, 7)
    assert black == 1


def test_calibration_group_uses_the_old_black():
    # M = 1, k = 2, pedestal 3: load, then a calibration, then a plain conversion
    black, loaded = 0, False
    level, black, loaded = trim.finish_group([100], 0, black, loaded, 3, True, 2)
    assert (level, black, bool(loaded)) == (824, 102400, True)
    level, black, loaded = trim.finish_group([104], 0, black, loaded, 3, True, 2)
    assert (level, black) == (56, 103424)
    level, black, loaded = trim.finish_group([104], 0, black, loaded, 3, False, 2)
    assert (level, black) == (48, 103424)


def test_noiseless_calibration_settles():
    # noiseless codes leave B inside the rounding dead band of 64 units
    black, loaded = trim.calibrate(0, False, 800, 7)
    for _ in range(2000):
        black, loaded = trim.calibrate(black, loaded, 880, 7)
    print(f"B after 2000 calibrations: {int(black)}, target {880 << 7}")
    assert abs(int(black) - (880 << 7)) <= 64


@pytest.mark.parametrize("call", [
    lambda: trim.eight_m([1024], 0),
    lambda: trim.eight_m([-1], 0),
    lambda: trim.eight_m([100.5], 0),
    lambda: trim.eight_m([True], 0),
    lambda: trim.eight_m([1, 2, 3], 2),
    lambda: trim.eight_m([1] * 16, 4),
    lambda: trim.rounded_black(trim.BLACK_TOP + 1),
    lambda: trim.rounded_black(-1),
    lambda: trim.level(8185, 0, False, 0),
    lambda: trim.level(800, 0, False, 64),
    lambda: trim.calibrate(0, True, 800, 8),
    lambda: trim.calibrate(0, True, 800, -1),
])
def test_out_of_range_fails(call):
    with pytest.raises(ValueError):
        call()


# calibration with noise

def test_residual_spread_from_noise_and_rounding():
    # Converters with 0.42 codes of white noise, their black levels spread over one LSB, are each
    # calibrated 1 + 1024 times at k = 7. B averages the codes with weight 2^-7, which leaves
    # sigma/sqrt(255) of the code noise, and rounding B to 1/8 LSB adds (1/8)/sqrt(12).
    # The update itself has a dead band of +-64 units (+-1/16 LSB), because the low seven bits of
    # 8m << 7 are zero. It holds B near the edges of its rounding, so the rounding part comes out
    # about a fifth above (1/8)/sqrt(12) and is bounded on that side only loosely.
    trials = 2000
    rng = np.random.default_rng(11)
    position = rng.uniform(0, 1, trials)
    vin = ideal_input(64, "250m") + (position - 0.5) * LSB["250m"]
    params = Parameters(noise_acquisition_250m=READ_NOISE * LSB_AT_Y)
    black = trim.calibration(vin, params, "250m", rng)
    mean, variance = code_moments(position, READ_NOISE)
    mean += 64

    # compare each part with its expected spread
    averaging = black / 1024 - mean
    rounding = trim.rounded_black(black) / 8 - black / 1024
    residual = mean - trim.rounded_black(black) / 8
    expected = {"averaging": math.sqrt(np.mean(variance) / 255), "rounding": 1 / 8 / math.sqrt(12)}
    expected["residual"] = math.hypot(expected["averaging"], expected["rounding"])
    found = {"averaging": np.std(averaging), "rounding": np.std(rounding), "residual": np.std(residual)}
    for name in expected:
        print(f"{name}: sigma {found[name]:.4f} LSB, expected {expected[name]:.4f}")
    assert found["averaging"] == pytest.approx(expected["averaging"], rel=0.25)
    assert 1.0 <= found["rounding"] / expected["rounding"] <= 1.35
    assert found["residual"] == pytest.approx(expected["residual"], rel=0.25)
    assert abs(np.mean(residual)) < 0.01

    # the read noise alone, without the code's own quantization, gives 0.026 LSB
    assert READ_NOISE / math.sqrt(255) == pytest.approx(0.026, abs=0.001)


@pytest.mark.parametrize("shift", [3, 5, 7])
def test_black_spread_follows_the_shift(shift):
    # B spreads by sigma*sqrt(1/(2^(k + 1) - 1)); the dead band of +-2^(k - 1) units narrows it at k = 7
    trials = 1000
    vin = np.full(trials, float(ideal_input(64, "250m")) + 0.3 * LSB["250m"])
    params = Parameters(noise_acquisition_250m=READ_NOISE * LSB_AT_Y)
    black = trim.calibration(vin, params, "250m", np.random.default_rng(shift), shift=shift)
    _, variance = code_moments(np.array([0.8]), READ_NOISE)
    expected = math.sqrt(variance[0] / (2 ** (shift + 1) - 1))
    print(f"k = {shift}: sigma of B {np.std(black) / 1024:.4f} LSB, expected {expected:.4f}")
    assert np.std(black) / 1024 == pytest.approx(expected, rel=0.25)


def test_trim_figures_of_one_converter():
    # 12 mV at y is 12.29 codes; the offset left is within the rounding and B's noise
    params = Parameters(voff1_250m=0.012, noise_acquisition_250m=READ_NOISE * LSB_AT_Y)
    found = trim.trim(params, "250m", np.random.default_rng(2))
    print(f"raw offset {found['raw_offset_lsb']:.3f} LSB, residual {found['trim_residual_lsb']:.3f} LSB")
    assert found["raw_offset_lsb"] == pytest.approx(12.288, abs=0.02)
    assert abs(found["trim_residual_lsb"]) < 0.2


# averaged noise

FIGURES_AT_Y = {"noise_acquisition_250m": 2.0e-3, "noise_cycle": 1.5e-3, "noise_common": 0.3e-3}


@pytest.mark.parametrize("group_share, average", [(0.0, 2), (1.0, 2), (0.6, 2), (0.6, 0), (0.6, 3)])
def test_averaged_noise_against_monte_carlo(group_share, average):
    # Every part at y is a few LSB, so each code's quantization is close to uniform and
    # independent, and 1/12 LSB^2 a code is taken off the spread of the mean.
    params = Parameters(noise_common_group=group_share * FIGURES_AT_Y["noise_common"], **FIGURES_AT_Y)
    groups = 20000
    vin = np.full(groups, float(ideal_input(512, "250m")))
    codes = trim.convert_groups(vin, params, "250m", np.random.default_rng(int(group_share * 10) + average), average)
    size = 1 << average
    variance = np.var(codes.mean(axis=-1)) - 1 / 12 / size
    found = math.sqrt(variance) * LSB["250m"]
    estimate = trim.averaged_noise(params, "250m", average)
    print(f"group share {group_share}, M = {size}: {found * 1e6:.1f} uV by Monte Carlo, estimate {estimate * 1e6:.1f}")
    assert found == pytest.approx(estimate, rel=0.04)


def test_averaged_noise_known_parts():
    # white 400 uV at y is 100 uV at the input, halved by four conversions
    assert trim.averaged_noise(Parameters(noise_acquisition_250m=400e-6), "250m", 2) == pytest.approx(50e-6)
    # nine cycles of 300 uV reach the first held value as 300/sqrt(3) uV
    cycles = trim.averaged_noise(Parameters(noise_cycle=300e-6), "250m", 0)
    assert cycles == pytest.approx(300e-6 * math.sqrt((1 - 4.0 ** -9) / 3) / 4)
    # n reaches y as (G + 4)*n less n/2^9 at the last decision; of 100 uV, 60 or 80 uV lie below 25 kHz
    referral = 8 - 4 / 2 ** 9
    for group, rest in ((60, 80), (80, 60)):
        common = Parameters(noise_common=100e-6, noise_common_group=group * 1e-6)
        expected = referral * math.sqrt(rest ** 2 / 4 + group ** 2) * 1e-6 / 4
        assert trim.averaged_noise(common, "250m", 2) == pytest.approx(expected)


# black level against the converter's clip

# Lowest mean offset of a corner less three times the largest spread, from the
# model's 20 mismatch samples of each corner in the sign-off of commit 082e64c
WORST_OFFSET = {"250m": -0.41 - 3 * 10.3, "1v": 0.85 - 3 * 6.5}
BLACK_CODE = 34


@pytest.mark.parametrize("range_name", ["250m", "1v"])
def test_black_level_never_clips(range_name):
    # the worst converter, with 0.42 codes of noise, at the datasheet's lowest black level
    params = Parameters(**{f"voff1_{range_name}": WORST_OFFSET[range_name] * LSB_AT_Y,
                           f"noise_acquisition_{range_name}": READ_NOISE * LSB_AT_Y})
    rng = np.random.default_rng(20)
    codes = convert(np.full(200000, float(ideal_input(BLACK_CODE, range_name))), params, range_name, rng)
    print(f"{range_name}: black at code {BLACK_CODE} reads {codes.mean():.2f} on average, lowest {codes.min()}")
    assert codes.mean() == pytest.approx(BLACK_CODE + WORST_OFFSET[range_name], abs=0.05)
    assert codes.min() > 0

    # its trim then removes the offset
    black = trim.calibration(float(ideal_input(BLACK_CODE, range_name)), params, range_name, rng)
    assert int(trim.rounded_black(black)) / 8 == pytest.approx(codes.mean(), abs=0.15)


def test_black_too_low_clips():
    # With its black level 3 codes lower, the same converter's black lies 0.31 codes below the centre of
    # code 0, 0.81 codes below the transition into code 1, so it reads 0 with probability P(z < 0.81/0.42).
    code = BLACK_CODE - 3
    params = Parameters(voff1_250m=WORST_OFFSET["250m"] * LSB_AT_Y, noise_acquisition_250m=READ_NOISE * LSB_AT_Y)
    codes = convert(np.full(20000, float(ideal_input(code, "250m"))), params, "250m", np.random.default_rng(21))
    share = np.mean(codes == 0)
    below_transition = 0.5 - (code + WORST_OFFSET["250m"])
    expected = 1 - float(normal_above(below_transition / READ_NOISE))
    print(f"black at code {code}: {share:.2%} of conversions read 0, expected {expected:.2%}")
    assert below_transition == pytest.approx(0.81)
    assert share == pytest.approx(expected, abs=0.015)
