"""Converter model and its measurements."""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "post"))
import dc_levels  # noqa: E402
from model.converter import LSB, MID_CODE, NOISE_FIGURES, Parameters, convert, ideal_input  # noqa: E402
from model.measure import linearity, pieces, range_margin, sndr  # noqa: E402

RANGES = ("1v", "250m")
IDEAL = Parameters()
VREF = IDEAL.vref
# one LSB of either range at y
LSB_AT_Y = 1.0 / 1024
IDEAL_SNDR = 6.02 * 10 + 1.76 - 0.5

FIGURES = {
    "delta_1v_pct": 0.5,
    "delta_250m_pct": -0.25,
    "voff1_1v_mv": 3.0,
    "voff1_250m_mv": -12.0,
    "voff2_mv": 1.5,
    "voff_hold_mv": 2.5,
    "epsilon_pct": -0.19,
    "beta_pct": 0.1,
    "decision_hi_mv": 4.5,
    "decision_lo_mv": -10.1,
}
NOISE = {
    "noise_acquisition_1v_uv": 150,
    "noise_acquisition_250m_uv": 300,
    "noise_cycle_uv": 120,
    "noise_common_uv": 40,
    "noise_common_group_uv": 25,
}


def levels(shift_hi, shift_lo):
    return Parameters(level_hi=VREF / 4 + shift_hi, level_lo=-VREF / 4 + shift_lo)


def mean_code_shift(params, range_name):
    """Average code difference from the ideal model over a fine mid-range ramp."""
    vin = np.linspace(ideal_input(100, range_name), ideal_input(900, range_name), 80001)
    return float(np.mean(convert(vin, params, range_name) - convert(vin, IDEAL, range_name)))


# ideal converter

def test_code_centre_matches_the_post_script():
    assert MID_CODE == dc_levels.MID_CODE
    assert LSB == pytest.approx(dc_levels.LSB_V)


@pytest.mark.parametrize("range_name", RANGES)
def test_ideal_reads_every_code_centre(range_name):
    codes = np.arange(1024)
    assert np.array_equal(convert(ideal_input(codes, range_name), IDEAL, range_name), codes)


@pytest.mark.parametrize("range_name", RANGES)
def test_ideal_linearity(range_name):
    result = linearity(IDEAL, range_name)
    print(f"ideal {range_name}: DNL {result['dnl_lsb']:.2e}, INL {result['inl_lsb']:.2e} LSB")
    assert result["dnl_lsb"] <= 1e-6
    assert result["inl_lsb"] <= 1e-6
    assert result["missing_codes"] == []

    # every transition lies half an LSB below its code centre
    codes = np.arange(1, 1024)
    expected = (ideal_input(codes, range_name) - LSB[range_name] / 2) / LSB[range_name]
    found = result["transitions"][1:] / LSB[range_name]
    assert np.max(np.abs(found - expected)) <= 1e-6


@pytest.mark.parametrize("range_name", RANGES)
def test_ideal_range_margin(range_name):
    # 1023 starts at 510.75 LSB and 0 ends at -511.25 LSB, so the top side sets the margin
    margin = range_margin(IDEAL, range_name)
    print(f"ideal {range_name}: range margin {margin:.4f} codes")
    assert margin == pytest.approx(48.5, abs=1e-6)


@pytest.mark.parametrize("range_name", RANGES)
def test_ideal_sndr(range_name):
    result = sndr(IDEAL, range_name, np.random.default_rng(1))
    print(f"ideal {range_name}: SNDR {result['sndr_db']:.3f} dB")
    assert result["sndr_db"] == pytest.approx(IDEAL_SNDR, abs=1.0)
    spectrum = result["spectrum_dbfs"]
    assert int(np.argmax(spectrum[1:])) + 1 == result["signal_bin"]
    assert spectrum[result["signal_bin"]] == pytest.approx(-0.5, abs=0.05)


# doubling error

def test_doubling_error_sets_dnl():
    # The thesis's 2 + epsilon is 2*(1 + epsilon) here, so MaxDNL = 2*epsilon*2^(10 - 3).
    epsilon = 0.0025
    predicted = 2 * epsilon * 2 ** 7
    rising = linearity(Parameters(epsilon=epsilon), "1v")
    falling = linearity(Parameters(epsilon=-epsilon), "1v")
    print(f"epsilon +-0.25 %: DNL {rising['dnl_lsb']:.4f} and {falling['dnl_lsb']:.4f} LSB, predicted {predicted:.2f}")
    assert rising["dnl_lsb"] == pytest.approx(predicted, rel=0.25)
    assert falling["dnl_lsb"] == pytest.approx(predicted, rel=0.25)

    # check the sign over the worst code of the rising gain and its neighbours
    worst = int(np.nanargmax(np.abs(rising["dnl"])))
    assert rising["dnl"][worst] > 0
    window = slice(worst - 1, worst + 2)
    assert np.sum(rising["dnl"][window]) == pytest.approx(predicted, rel=0.25)
    assert np.sum(falling["dnl"][window]) == pytest.approx(-predicted, rel=0.25)


def test_inl_is_the_running_sum_of_dnl():
    result = linearity(Parameters(epsilon=0.0025), "1v")
    assert result["inl_lsb"] > 0.5
    assert np.allclose(result["inl"][2:], np.cumsum(result["dnl"][1:-1]), atol=1e-9)
    assert result["inl"][1] == pytest.approx(0, abs=1e-9)


def test_doubling_error_beyond_one_code():
    # At 0.5 % the fold of 2*epsilon*2^7 = 1.28 codes exceeds one code, so a code is read twice
    # (DNL near +1) with a rising gain. With a falling gain one code is left 0.0076 LSB wide,
    # which a ramp of 64 points a code counted as missing.
    rising = linearity(Parameters(epsilon=0.005), "1v")
    falling = linearity(Parameters(epsilon=-0.005), "1v")
    narrowest = np.nanmin(falling["widths_lsb"][1:-1])
    print(f"epsilon +-0.5 %: DNL {rising['dnl_lsb']:.4f} and {falling['dnl_lsb']:.4f} LSB, "
          f"narrowest code {narrowest:.5f} LSB")
    assert rising["missing_codes"] == []
    assert 0.9 < np.nanmax(rising["dnl"]) < 1.0
    assert falling["missing_codes"] == []
    assert narrowest == pytest.approx(0.0076, abs=0.0002)
    assert np.nanmin(falling["dnl"]) == pytest.approx(-0.9924, abs=0.0003)


# decision levels

@pytest.mark.parametrize("shift_hi, shift_lo", [(0.030, -0.060), (-0.060, 0.030)])
def test_decision_levels_within_tolerance(shift_hi, shift_lo):
    # With 2*t_hi - t_lo < Vref/4 the code is floor((u + 1/2 - 2*t_lo/Vref)/2) + 512 for an input of
    # u half-codes, so t_hi changes nothing and t_lo moves every transition by t_lo/Vref LSB.
    params = levels(shift_hi, shift_lo)
    codes = np.arange(1024)
    assert np.array_equal(convert(ideal_input(codes, "1v"), params, "1v"), codes)

    result = linearity(params, "1v")
    assert result["dnl_lsb"] <= 1 / 64
    assert result["missing_codes"] == []
    moved = (result["transitions"][1:] - linearity(IDEAL, "1v")["transitions"][1:]) / LSB["1v"]
    assert np.max(np.abs(moved - shift_lo / VREF)) <= 1 / 64


@pytest.mark.parametrize("shift_hi, shift_lo", [(0.040, -0.060), (0.075, -0.015)])
def test_last_digit_tolerance_exceeded(shift_hi, shift_lo):
    # Past 2*t_hi - t_lo = Vref/4 the code widths alternate by (2*t_hi - t_lo - Vref/4)/Vref LSB.
    params = levels(shift_hi, shift_lo)
    expected = (2 * shift_hi - shift_lo - VREF / 4) / VREF
    result = linearity(params, "1v")
    widths = result["widths_lsb"][1:-1]
    print(f"levels {shift_hi * 1e3:+.0f} and {shift_lo * 1e3:+.0f} mV: DNL {result['dnl_lsb']:.6f} LSB, "
          f"widths {widths.min():.7f} to {widths.max():.7f} LSB")
    assert np.max(np.abs(widths - 1)) == pytest.approx(expected, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(expected, abs=2e-4)
    assert result["missing_codes"] == []
    codes = np.arange(1024)
    assert np.array_equal(convert(ideal_input(codes, "1v"), params, "1v"), codes)


@pytest.mark.parametrize("shift_hi, shift_lo", [(0.150, 0.0), (0.0, -0.150), (-0.150, 0.0), (0.0, 0.150)])
def test_decision_level_beyond_vref_over_4(shift_hi, shift_lo):
    result = linearity(levels(shift_hi, shift_lo), "1v")
    print(f"levels {shift_hi * 1e3:+.0f} and {shift_lo * 1e3:+.0f} mV: {len(result['missing_codes'])} missing codes")
    assert len(result["missing_codes"]) > 10


# offset and gain

@pytest.mark.parametrize("range_name", RANGES)
@pytest.mark.parametrize("offset", [0.010, -0.010])
def test_acquisition_offset_moves_codes(range_name, offset):
    params = Parameters(**{f"voff1_{range_name}": offset})
    codes = offset / LSB_AT_Y
    assert mean_code_shift(params, range_name) == pytest.approx(codes, abs=0.02)
    assert linearity(params, range_name)["dnl_lsb"] <= 0.02

    # the top side sets the margin for a positive offset and the bottom side for a negative one
    expected = 48.5 - codes if offset > 0 else 49.5 + codes
    margin = range_margin(params, range_name)
    print(f"voff1 {offset * 1e3:+.0f} mV, {range_name}: range margin {margin:.4f} codes")
    assert margin == pytest.approx(expected, abs=1e-5)


def test_range_margin_turns_negative():
    margin = range_margin(Parameters(voff1_1v=0.060), "1v")
    assert margin == pytest.approx(48.5 - 0.060 / LSB_AT_Y, abs=0.01)
    assert convert(ideal_input(974, "1v"), Parameters(voff1_1v=0.060), "1v") == 1023


def test_later_cycle_offset_moves_codes():
    # voff2 reaches the input as voff2*(1 - 2^-9)
    shift = mean_code_shift(Parameters(voff2=0.010), "1v")
    assert shift == pytest.approx(10.24 * (1 - 2 ** -9), abs=0.02)


@pytest.mark.parametrize("range_name", RANGES)
@pytest.mark.parametrize("delta", [0.01, -0.01])
def test_acquisition_gain_error(range_name, delta):
    params = Parameters(**{f"delta_{range_name}": delta})
    lsb = LSB[range_name]
    window = ideal_input(974, range_name) + (np.arange(1000) + 0.5) / 1000 * lsb - lsb / 2
    rise = float(np.mean(convert(window, params, range_name))) - 974
    print(f"delta {delta * 100:+.0f} %, {range_name}: code 974 moves by {rise:.3f}")
    assert rise == pytest.approx(delta * (974 - MID_CODE), abs=0.05)


@pytest.mark.parametrize("field, value", [("delta_1v", 0.05), ("delta_1v", -0.05), ("beta", 0.01), ("beta", -0.01)])
def test_gain_errors_leave_linearity(field, value):
    # the average code width and the endpoint line take up the gain error
    result = linearity(Parameters(**{field: value}), "1v")
    assert result["dnl_lsb"] <= 0.02
    assert result["inl_lsb"] <= 0.02
    assert result["missing_codes"] == []


@pytest.mark.parametrize("beta", [0.01, -0.01])
def test_reference_error_is_a_gain_error(beta):
    # scaling every residue by 1/(1 + beta) gives the ideal converter with its input divided by 1 + beta
    window = ideal_input(974, "1v") + (np.arange(1000) + 0.5) / 1000 * LSB["1v"] - LSB["1v"] / 2
    rise = float(np.mean(convert(window, Parameters(beta=beta), "1v"))) - 974
    assert rise == pytest.approx(-beta / (1 + beta) * (974 - MID_CODE), abs=0.03)


def test_swing_clips_the_input():
    # 0.45 V from VMID lies at 972.55 on the ideal code scale
    params = Parameters(swing=0.45)
    codes = convert([0.44, 0.45, 0.46, 0.5, 0.7], params, "1v")
    assert codes.tolist() == [962, 973, 973, 973, 973]


# last digit against charge balance

OTA_GAIN = 4000
OTA_OFFSET = 0.004

# codes of the charge-balance converter at centres where deciding D(10) on the held value reads one higher
CHARGE_BALANCE_CODES = {("1v", 269): 289, ("1v", 323): 343, ("1v", 427): 447, ("1v", 481): 501,
                        ("250m", 34): 67, ("250m", 609): 641, ("250m", 677): 709, ("250m", 724): 756}


def settle(charge, feedback, other):
    """y of a loop with x = Vos - y/A whose charge on x is feedback*(x - y) + other*x."""
    return ((feedback + other) * OTA_OFFSET - charge) / (feedback + (feedback + other) / OTA_GAIN)


def charge_balance(vin, gain):
    """Code and last amplify output of unit capacitors C1, C2, CA = 2 and an OTA of gain A and offset Vos."""
    # sample on C1 (and C2, CA for the gain of 4) against VMID, transfer onto C1
    sampled = 1.0 if gain == 1 else 4.0
    y = settle(-sampled * vin, 1.0, sampled - 1.0)
    total = 0
    for cycle in range(1, 10):
        # C3 goes from VMID to x, holding what it tracked
        held = settle(-y, 1.0, 0.0)
        digit = 1 if held > VREF / 4 else -1 if held < -VREF / 4 else 0
        total += digit * 2 ** (10 - cycle)

        # C1 and C2 sampled held against VMID; C1 flips, C2 goes to D*Vref
        y = settle(-2.0 * held + digit * VREF, 1.0, 1.0)
    last = 1 if y > VREF / 4 else -1 if y < -VREF / 4 else 0
    return (total + last + 1024) >> 1, y


def charge_balance_parameters():
    """Model parameters of the charge-balance converter, taken as the residue deck takes them."""
    def held(y):
        return settle(-y, 1.0, 0.0)

    # held to held is a line in the held value and the digit
    start = held(settle(0.0, 1.0, 1.0))
    doubling = (held(settle(-2.0 * 0.1, 1.0, 1.0)) - start) / 0.1
    reference = start - held(settle(VREF, 1.0, 1.0))
    acquisition = {}
    for range_name, gain, sampled in (("1v", 1, 1.0), ("250m", 4, 4.0)):
        low, high = (held(settle(-sampled * vin, 1.0, sampled - 1.0)) for vin in (0.0, 0.01))
        acquisition[range_name] = ((high - low) / 0.01 / gain - 1, low)
    return Parameters(epsilon=doubling / 2 - 1, beta=reference / VREF - 1, voff2=start, voff_hold=held(0.0),
                      delta_1v=acquisition["1v"][0], voff1_1v=acquisition["1v"][1],
                      delta_250m=acquisition["250m"][0], voff1_250m=acquisition["250m"][1])


def test_charge_balance_parameters():
    # an offset n adds (G + 1)*n to the first held value, 3*n a cycle and n at the hold
    params = charge_balance_parameters()
    assert params.voff1_1v == pytest.approx(2 * OTA_OFFSET, rel=1e-3)
    assert params.voff1_250m == pytest.approx(5 * OTA_OFFSET, rel=2e-3)
    assert params.voff2 == pytest.approx(3 * OTA_OFFSET, rel=1e-3)
    assert params.voff_hold == pytest.approx(OTA_OFFSET, rel=1e-3)
    assert params.epsilon == pytest.approx(-3 / OTA_GAIN, rel=0.01)


@pytest.mark.parametrize("range_name, gain", [("1v", 1), ("250m", 4)])
def test_last_digit_on_the_amplify_output(range_name, gain):
    params = charge_balance_parameters()
    codes = np.arange(1024)
    vin = ideal_input(codes, range_name)
    expected, last = np.array([charge_balance(float(level), gain) for level in vin]).T
    model = convert(vin, params, range_name)
    held_form = convert(vin, dataclasses.replace(params, voff_hold=0.0), range_name)

    # The hold step changes by y/(A + 1), 31 uV at a decision level, which a constant voff_hold
    # leaves out, so a centre whose amplify output lies that close to a level is excused.
    close = np.abs(np.abs(last) - VREF / 4) < VREF / 4 / (OTA_GAIN + 1)
    wrong = np.flatnonzero((model != expected) & ~close)
    print(f"{range_name}: {np.count_nonzero(held_form != expected)} centres off with D(10) on the held value, "
          f"{np.count_nonzero(model != expected)} on the amplify output, {np.count_nonzero(close)} excused")
    assert wrong.tolist() == []
    assert np.count_nonzero(close) <= 2
    assert np.count_nonzero(held_form != expected) >= 10

    # known answers of the charge balance
    for (name, centre), code in CHARGE_BALANCE_CODES.items():
        if name == range_name:
            assert expected[centre] == code
            assert model[centre] == code
            assert held_form[centre] == code + 1


def test_hold_step_moves_only_the_last_digit():
    # a positive hold step raises D(10)'s decision levels, so codes can only fall, by one
    vin = np.linspace(ideal_input(100, "1v"), ideal_input(900, "1v"), 80001)
    for step in (0.02, -0.02):
        moved = convert(vin, Parameters(voff_hold=step), "1v") - convert(vin, IDEAL, "1v")
        assert set(moved.tolist()) == ({0, -1} if step > 0 else {0, 1})


# bisection

def test_edges_do_not_depend_on_the_ramp():
    params = Parameters(epsilon=0.0019, voff1_1v=0.003)
    coarse = linearity(params, "1v", points_per_code=1)
    fine = linearity(params, "1v", points_per_code=16)
    assert np.nanmax(np.abs(coarse["transitions"] - fine["transitions"])) / LSB["1v"] <= 1e-6
    assert coarse["dnl_lsb"] == pytest.approx(fine["dnl_lsb"], abs=1e-6)


def test_code_read_again_below_a_higher_one():
    # With a rising gain, code 383 is read again for 0.008 LSB above the first input that reads 384.
    # A dense ramp over four codes gives its width independently.
    params = Parameters(epsilon=0.001)
    window = ideal_input(383, "1v") + LSB["1v"] * np.array([-2.0, 2.0])
    points = 2 ** 21
    vin = window[0] + (np.arange(points) + 0.5) * (window[1] - window[0]) / points
    counts = np.bincount(convert(vin, params, "1v") - 380, minlength=8) * 4 / points
    widths = linearity(params, "1v")["widths_lsb"]
    print(f"codes 382 to 384: {widths[382:385]} LSB by bisection, {counts[2:5]} by a dense ramp")
    assert np.allclose(widths[382:385], counts[2:5], atol=1e-5)

    bounds, codes = pieces(params, "1v")
    again = np.flatnonzero(np.diff(codes) < 0)
    assert codes[again].tolist() == [384]
    assert (bounds[again + 2] - bounds[again + 1]) / LSB["1v"] == pytest.approx(0.0079, abs=0.0002)


# common noise

@pytest.mark.parametrize("range_name, referral", [("1v", 2 + 3), ("250m", 5 + 3)])
def test_common_noise_acts_as_an_ota_offset(range_name, referral):
    # n moves the whole curve by (G + 4)*n at y, 2 mV at y being 2.048 codes in either range
    vin = np.linspace(ideal_input(100, range_name), ideal_input(900, range_name), 80001)
    for offset in (0.002, -0.002):
        shift = np.mean(convert(vin, IDEAL, range_name, common=offset) - convert(vin, IDEAL, range_name))
        assert shift == pytest.approx(referral * offset / LSB_AT_Y, abs=0.03)


@pytest.mark.parametrize("range_name, referral", [("1v", 5), ("250m", 8)])
def test_common_noise_once_a_conversion(range_name, referral):
    params = Parameters(noise_common=0.002)
    codes = convert(np.full(40000, float(ideal_input(512, range_name))), params, range_name, np.random.default_rng(5))
    expected = math.hypot(referral * 0.002 / LSB_AT_Y, math.sqrt(1 / 12))
    print(f"{range_name}: code spread {np.std(codes):.3f}, expected {expected:.3f}")
    assert np.std(codes) == pytest.approx(expected, rel=0.03)


# noise

@pytest.mark.parametrize("range_name, field, value", [
    ("1v", "noise_acquisition_1v", LSB_AT_Y),
    ("250m", "noise_acquisition_250m", LSB_AT_Y),
    ("1v", "noise_cycle", math.sqrt(3) * LSB_AT_Y),
    ("1v", "noise_common", LSB_AT_Y / 5),
    ("250m", "noise_common", LSB_AT_Y / 8),
])
def test_noise_lowers_sndr(range_name, field, value):
    # One LSB rms at the input adds twelve times the quantization noise. Noise of a cycle k
    # reaches the input divided by 2^k, so sqrt(3) LSB in every cycle also sums to one LSB,
    # and the common noise reaches it multiplied by G + 4.
    ratio = sndr(Parameters(**{field: value}), range_name, np.random.default_rng(7))["sndr_db"]
    print(f"{field} {value * 1e6:.0f} uV, {range_name}: SNDR {ratio:.3f} dB")
    assert ratio == pytest.approx(IDEAL_SNDR - 10 * math.log10(13), abs=1.0)


def test_noise_needs_a_generator():
    params = Parameters(noise_acquisition_1v=10 * LSB_AT_Y)
    vin = ideal_input(np.arange(1024), "1v")
    assert np.array_equal(convert(vin, params, "1v"), np.arange(1024))
    first = convert(vin, params, "1v", np.random.default_rng(3))
    second = convert(vin, params, "1v", np.random.default_rng(3))
    assert np.array_equal(first, second)
    assert not np.array_equal(first, np.arange(1024))


# block figures

def test_figures_in_their_units():
    params = Parameters.from_figures(dict(FIGURES, noise_cycle_uv=120))
    assert params.voff_hold == pytest.approx(0.0025)
    assert params.delta_1v == pytest.approx(0.005)
    assert params.delta_250m == pytest.approx(-0.0025)
    assert params.voff1_1v == pytest.approx(0.003)
    assert params.voff1_250m == pytest.approx(-0.012)
    assert params.voff2 == pytest.approx(0.0015)
    assert params.epsilon == pytest.approx(-0.0019)
    assert params.beta == pytest.approx(0.001)
    assert params.level_hi == pytest.approx(0.1295)
    assert params.level_lo == pytest.approx(-0.1351)
    assert params.noise_cycle == pytest.approx(120e-6)
    assert params.noise_acquisition_1v == 0
    assert params.noise_acquisition_250m == 0
    assert params.noise_common == 0

    noisy = Parameters.from_figures(dict(FIGURES, **NOISE), noise=True)
    assert noisy.noise_acquisition_1v == pytest.approx(150e-6)
    assert noisy.noise_acquisition_250m == pytest.approx(300e-6)
    assert noisy.noise_common == pytest.approx(40e-6)
    assert noisy.noise_common_group == pytest.approx(25e-6)


@pytest.mark.parametrize("key", sorted(FIGURES))
def test_missing_figure(key):
    values = dict(FIGURES)
    del values[key]
    with pytest.raises(ValueError, match=key):
        Parameters.from_figures(values)


@pytest.mark.parametrize("value", ["abc", math.nan, math.inf, None, True])
def test_garbled_figure(value):
    with pytest.raises(ValueError, match="epsilon_pct"):
        Parameters.from_figures(dict(FIGURES, epsilon_pct=value))
    with pytest.raises(ValueError, match="noise_cycle_uv"):
        Parameters.from_figures(dict(FIGURES, noise_cycle_uv=value))


@pytest.mark.parametrize("key", sorted(NOISE))
def test_missing_noise_figure(key):
    values = dict(FIGURES, **NOISE)
    del values[key]
    Parameters.from_figures(values)
    with pytest.raises(ValueError, match=key):
        Parameters.from_figures(values, noise=True)


@pytest.mark.parametrize("key", sorted(NOISE))
@pytest.mark.parametrize("value", ["abc", math.nan, None, -1.0])
def test_garbled_noise_figure(key, value):
    with pytest.raises(ValueError, match=key):
        Parameters.from_figures({**FIGURES, **NOISE, key: value}, noise=True)


def test_common_group_part_within_the_whole():
    # the part below 25 kHz cannot exceed the noise from 10 Hz to 100 kHz
    Parameters.from_figures({**FIGURES, **NOISE, "noise_common_group_uv": 40}, noise=True)
    with pytest.raises(ValueError, match="noise_common_group_uv"):
        Parameters.from_figures({**FIGURES, **NOISE, "noise_common_group_uv": 41}, noise=True)
    assert set(NOISE) == set(NOISE_FIGURES)


def test_unknown_figure():
    with pytest.raises(ValueError, match="noise_cycle_mv"):
        Parameters.from_figures(dict(FIGURES, noise_cycle_mv=0.1))


# inputs that cannot be measured

def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        convert([0.0, math.nan], IDEAL, "1v")
    with pytest.raises(ValueError, match="2v"):
        convert(0.0, IDEAL, "2v")
    with pytest.raises(ValueError):
        linearity(IDEAL, "1v", points_per_code=0)
    with pytest.raises(ValueError, match="common"):
        convert([0.0, 0.1], IDEAL, "1v", common=[0.0, math.inf])


def test_unreachable_end_code_fails():
    # a swing below Vref keeps the residues from ever reading 1023
    params = Parameters(swing=0.3)
    with pytest.raises(ValueError, match="never reads"):
        linearity(params, "1v")
    with pytest.raises(ValueError, match="never reads"):
        range_margin(params, "1v")
