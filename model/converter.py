"""Behavioural model of the RSD converter."""

import dataclasses
import math

import numpy as np

BITS = 10
GAIN = {"1v": 1.0, "250m": 4.0}
LSB = {"1v": 1.0 / 1024, "250m": 0.25 / 1024}
# centre of code 512 above VMID, from code = (S + 1024) >> 1
MID_CODE = 511.75

REQUIRED_FIGURES = ("delta_1v_pct", "delta_250m_pct", "voff1_1v_mv", "voff1_250m_mv", "voff2_mv",
                    "voff_hold_mv", "epsilon_pct", "beta_pct", "decision_hi_mv", "decision_lo_mv")
NOISE_FIGURES = ("noise_acquisition_1v_uv", "noise_acquisition_250m_uv", "noise_cycle_uv", "noise_common_uv",
                 "noise_common_group_uv")

# The OTA's low-frequency noise n acts as an offset of the whole conversion. By charge balance it adds
# (G + 1)*n to the first held value, 3*n to every later one and n to the hold step.
COMMON_PER_CYCLE = 3


def number(values, key):
    value = values[key]
    if isinstance(value, bool):
        raise ValueError(f"{key} = {value!r} is not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{key} = {value!r} is not a number") from None
    if not math.isfinite(result):
        raise ValueError(f"{key} = {value!r} is not a finite number")
    return result


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Block errors, every voltage in volts from VMID and referred to y."""

    vref: float = 0.5
    delta_1v: float = 0.0
    delta_250m: float = 0.0
    voff1_1v: float = 0.0
    voff1_250m: float = 0.0
    voff2: float = 0.0
    # held residue minus the amplify output just before it
    voff_hold: float = 0.0
    epsilon: float = 0.0
    # reference error, also called epsilon_ref
    beta: float = 0.0
    level_hi: float = 0.125
    level_lo: float = -0.125
    swing: float = 0.6
    noise_acquisition_1v: float = 0.0
    noise_acquisition_250m: float = 0.0
    noise_cycle: float = 0.0
    # OTA noise from 10 Hz to 100 kHz, and its part below 25 kHz, both as an offset at x
    noise_common: float = 0.0
    noise_common_group: float = 0.0

    @classmethod
    def from_figures(cls, values, noise=False):
        """Parameters from block figures; with noise, every noise figure must be given."""
        # reject missing and unknown figures
        missing = [key for key in REQUIRED_FIGURES + (NOISE_FIGURES if noise else ()) if key not in values]
        if missing:
            raise ValueError(f"missing figure {', '.join(missing)}")
        unknown = sorted(set(values) - set(REQUIRED_FIGURES) - set(NOISE_FIGURES))
        if unknown:
            raise ValueError(f"unknown figure {', '.join(unknown)}")

        # convert to fractions and volts
        pct = {key: number(values, key) / 100 for key in REQUIRED_FIGURES if key.endswith("_pct")}
        mv = {key: number(values, key) * 1e-3 for key in REQUIRED_FIGURES if key.endswith("_mv")}
        uv = {key: number(values, key) * 1e-6 if key in values else 0.0 for key in NOISE_FIGURES}
        for key, value in uv.items():
            if value < 0:
                raise ValueError(f"{key} = {values[key]!r} is negative")
        if "noise_common_uv" in values and uv["noise_common_group_uv"] > uv["noise_common_uv"]:
            raise ValueError(f"noise_common_group_uv = {values['noise_common_group_uv']!r} exceeds noise_common_uv "
                             f"= {values['noise_common_uv']!r}, of which it is a part")
        vref = cls.vref
        return cls(
            vref=vref,
            delta_1v=pct["delta_1v_pct"],
            delta_250m=pct["delta_250m_pct"],
            voff1_1v=mv["voff1_1v_mv"],
            voff1_250m=mv["voff1_250m_mv"],
            voff2=mv["voff2_mv"],
            voff_hold=mv["voff_hold_mv"],
            epsilon=pct["epsilon_pct"],
            beta=pct["beta_pct"],
            level_hi=vref / 4 + mv["decision_hi_mv"],
            level_lo=-vref / 4 + mv["decision_lo_mv"],
            noise_acquisition_1v=uv["noise_acquisition_1v_uv"],
            noise_acquisition_250m=uv["noise_acquisition_250m_uv"],
            noise_cycle=uv["noise_cycle_uv"],
            noise_common=uv["noise_common_uv"],
            noise_common_group=uv["noise_common_group_uv"],
        )

    def acquisition(self, range_name):
        """Gain error, offset and noise of the acquisition in one range."""
        check_range(range_name)
        return (getattr(self, f"delta_{range_name}"), getattr(self, f"voff1_{range_name}"),
                getattr(self, f"noise_acquisition_{range_name}"))


def check_range(range_name):
    if range_name not in GAIN:
        raise ValueError(f"unknown range {range_name!r}, expected one of {sorted(GAIN)}")


def decide(y, params):
    return np.where(y > params.level_hi, 1, np.where(y < params.level_lo, -1, 0))


def resolve(vin, params, range_name, rng=None, common=None):
    """Digits D(1) to D(10) in the last axis, with noise only when rng is given.

    common is the OTA's low-frequency noise n of each conversion in volts; without it, n is drawn from rng.
    """
    delta, voff1, noise_acquisition = params.acquisition(range_name)
    vin = np.asarray(vin, dtype=float)
    if not np.all(np.isfinite(vin)):
        raise ValueError("input voltages must be finite")
    gain = GAIN[range_name]

    # draw the common noise once a conversion
    if common is not None:
        common = np.broadcast_to(np.asarray(common, dtype=float), vin.shape)
        if not np.all(np.isfinite(common)):
            raise ValueError("common noise must be finite")
    elif rng is not None and params.noise_common > 0:
        common = rng.normal(0.0, params.noise_common, vin.shape)
    else:
        common = np.zeros(vin.shape)

    # The cycles follow Low-Power Architectures for Single-Chip Digital Image Sensors, section 3.5.4,
    # with the doubling written 2*(1 + epsilon), so the thesis's epsilon (in 2 + epsilon) is twice this one.
    # sample and transfer with gain G, then hold
    y = gain * (1 + delta) * vin + voff1 + (gain + 1) * common
    if rng is not None and noise_acquisition > 0:
        y = y + rng.normal(0.0, noise_acquisition, y.shape)
    y = np.clip(y, -params.swing, params.swing)

    # run the residue cycles on the held values
    digits = np.zeros(vin.shape + (BITS,), dtype=np.int64)
    for k in range(1, BITS):
        digit = decide(y, params)
        digits[..., k - 1] = digit
        y = (2 * (1 + params.epsilon) * y - digit * (1 + params.beta) * params.vref + params.voff2
             + COMMON_PER_CYCLE * common)
        if rng is not None and params.noise_cycle > 0:
            y = y + rng.normal(0.0, params.noise_cycle, y.shape)
        y = np.clip(y, -params.swing, params.swing)

    # D(10) is strobed late in the amplify phase of cycle 9, so it sees y without the hold step
    digits[..., BITS - 1] = decide(y - params.voff_hold - common, params)
    return digits


def code_of(digits):
    """Code = (S + 1024) >> 1 with S the signed sum of the digits."""
    weights = 2 ** np.arange(BITS - 1, -1, -1)
    return (digits @ weights + 2 ** BITS) >> 1


def convert(vin, params, range_name, rng=None, common=None):
    """Codes for inputs vin (volts from VMID), with noise only when rng is given."""
    return code_of(resolve(vin, params, range_name, rng, common))


def ideal_input(code, range_name):
    """Input in volts from VMID at the centre of a code of the ideal converter."""
    check_range(range_name)
    return (np.asarray(code, dtype=float) - MID_CODE) * LSB[range_name]
