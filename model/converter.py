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
                    "epsilon_pct", "beta_pct", "decision_hi_mv", "decision_lo_mv")
NOISE_FIGURES = ("noise_acquisition_1v_uv", "noise_acquisition_250m_uv", "noise_cycle_uv")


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
    epsilon: float = 0.0
    # reference error, also called epsilon_ref
    beta: float = 0.0
    level_hi: float = 0.125
    level_lo: float = -0.125
    swing: float = 0.6
    noise_acquisition_1v: float = 0.0
    noise_acquisition_250m: float = 0.0
    noise_cycle: float = 0.0

    @classmethod
    def from_figures(cls, values):
        # reject missing and unknown figures
        missing = [key for key in REQUIRED_FIGURES if key not in values]
        if missing:
            raise ValueError(f"missing figure {', '.join(missing)}")
        unknown = sorted(set(values) - set(REQUIRED_FIGURES) - set(NOISE_FIGURES))
        if unknown:
            raise ValueError(f"unknown figure {', '.join(unknown)}")

        # convert to fractions and volts
        pct = {key: number(values, key) / 100 for key in REQUIRED_FIGURES if key.endswith("_pct")}
        mv = {key: number(values, key) * 1e-3 for key in REQUIRED_FIGURES if key.endswith("_mv")}
        uv = {key: number(values, key) * 1e-6 if key in values else 0.0 for key in NOISE_FIGURES}
        vref = cls.vref
        return cls(
            vref=vref,
            delta_1v=pct["delta_1v_pct"],
            delta_250m=pct["delta_250m_pct"],
            voff1_1v=mv["voff1_1v_mv"],
            voff1_250m=mv["voff1_250m_mv"],
            voff2=mv["voff2_mv"],
            epsilon=pct["epsilon_pct"],
            beta=pct["beta_pct"],
            level_hi=vref / 4 + mv["decision_hi_mv"],
            level_lo=-vref / 4 + mv["decision_lo_mv"],
            noise_acquisition_1v=uv["noise_acquisition_1v_uv"],
            noise_acquisition_250m=uv["noise_acquisition_250m_uv"],
            noise_cycle=uv["noise_cycle_uv"],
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


def convert(vin, params, range_name, rng=None):
    """Codes for inputs vin (volts from VMID), with noise only when rng is given."""
    delta, voff1, noise_acquisition = params.acquisition(range_name)
    vin = np.asarray(vin, dtype=float)
    if not np.all(np.isfinite(vin)):
        raise ValueError("input voltages must be finite")

    # The cycles follow Low-Power Architectures for Single-Chip Digital Image Sensors, section 3.5.4,
    # with the doubling written 2*(1 + epsilon), so the thesis's epsilon (in 2 + epsilon) is twice this one.
    # sample and transfer with gain G
    y = GAIN[range_name] * (1 + delta) * vin + voff1
    if rng is not None and noise_acquisition > 0:
        y = y + rng.normal(0.0, noise_acquisition, y.shape)
    y = np.clip(y, -params.swing, params.swing)

    # run the residue cycles
    total = np.zeros(y.shape, dtype=np.int64)
    for k in range(1, BITS):
        digit = decide(y, params)
        total += digit * 2 ** (BITS - k)
        y = 2 * (1 + params.epsilon) * y - digit * (1 + params.beta) * params.vref + params.voff2
        if rng is not None and params.noise_cycle > 0:
            y = y + rng.normal(0.0, params.noise_cycle, y.shape)
        y = np.clip(y, -params.swing, params.swing)

    # take the last digit and form the code
    total += decide(y, params)
    return (total + 2 ** BITS) >> 1


def ideal_input(code, range_name):
    """Input in volts from VMID at the centre of a code of the ideal converter."""
    check_range(range_name)
    return (np.asarray(code, dtype=float) - MID_CODE) * LSB[range_name]
