"""Doubling-error fit and decision-level search of the residue bench."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from log_case import with_value

from spice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "post"))
import residue  # noqa: E402

SEARCH_DECK = ROOT / "benches/decision_levels.sp"
KNOWN = (ROOT / "tests/cases/residue_known.log").read_text()
LEVELS = ROOT / "tests/cases/residue_levels.sp"
CHAINS = ((1, -0.125, (-1, 0, 1)), (2, 0.125, (1, 0, -1)))


def synthetic(epsilon, reference_error, offset, chains=CHAINS, steps=None):
    """A log of exact chains; steps gives the hold step of each pair in order, 0 when not given."""
    lines = ["vref = 0.5", "decision_hi_mv = 1", "decision_lo_mv = -1", "vin_1 = -0.125", "vin_2 = 0.125",
             "vin_low_1 = 0.1", "vin_low_2 = -0.1", "held_low_1 = 0.4", "held_low_2 = -0.4"]
    steps = list(steps or [0.0] * sum(len(digits) for _, _, digits in chains))
    for chain, start, digits in chains:
        held = [start]
        for digit in digits:
            held.append(2 * (1 + epsilon) * held[-1] - digit * (1 + reference_error) * 0.5 + offset)
        lines += [f"held_{chain}_{cycle} = {value:.9e}" for cycle, value in enumerate(held)]
        lines += [f"digit_{chain}_{cycle} = {digit:.6e}" for cycle, digit in enumerate(digits, 1)]
        lines += [f"amplified_{chain}_{cycle} = {held[cycle] - steps.pop(0):.9e}" for cycle in range(1, len(held))]
    return "\n".join(lines) + "\n"


def run(text):
    return residue.figures(residue.read_values(text))


def test_known_log():
    print("residue fit: case log with epsilon 0.3 %, reference -0.2 %, offset 4 mV")
    result = run(KNOWN)
    assert result["epsilon_pct"] == pytest.approx(0.3, abs=1e-4)
    assert result["beta_pct"] == pytest.approx(-0.2, abs=1e-4)
    assert result["voff2_mv"] == pytest.approx(4, abs=1e-4)
    assert result["fit_residual_mv"] < 1e-3


def test_known_acquisitions():
    print("acquisition: case log with delta 0.2 % and 1.5 mV (1.0 V), -0.3 % and -2 mV (250 mV)")
    result = run(KNOWN)
    assert result["delta_1v_pct"] == pytest.approx(0.2, abs=1e-4)
    assert result["voff1_1v_mv"] == pytest.approx(1.5, abs=1e-4)
    assert result["delta_250m_pct"] == pytest.approx(-0.3, abs=1e-4)
    assert result["voff1_250m_mv"] == pytest.approx(-2, abs=1e-4)


def test_acquisitions_in_either_order():
    swapped = KNOWN
    for name, value in (("vin_low_1", -0.1), ("vin_low_2", 0.1), ("held_low_1", -0.4008), ("held_low_2", 0.3968)):
        swapped = with_value(swapped, name, f"{value:.9e}")
    result = run(swapped)
    assert result["delta_250m_pct"] == pytest.approx(-0.3, abs=1e-4)
    assert result["voff1_250m_mv"] == pytest.approx(-2, abs=1e-4)


@pytest.mark.parametrize("epsilon, reference_error, offset", [
    (-0.004, 0.001, -0.0025),
    (0.008, -0.006, 0.0),
    (0.0, 0.0, 0.012),
])
def test_signs_and_sizes_are_recovered(epsilon, reference_error, offset):
    result = run(synthetic(epsilon, reference_error, offset))
    assert result["epsilon_pct"] == pytest.approx(epsilon * 100, abs=1e-4)
    assert result["beta_pct"] == pytest.approx(reference_error * 100, abs=1e-4)
    assert result["voff2_mv"] == pytest.approx(offset * 1e3, abs=1e-4)


def test_known_hold_step():
    print("hold step: case log with every held residue 2.5 mV above its amplify output")
    assert run(KNOWN)["voff_hold_mv"] == pytest.approx(2.5, abs=1e-4)


@pytest.mark.parametrize("step", [-1.5e-3, 3e-3])
def test_hold_step_sign_is_kept(step):
    result = run(synthetic(0.001, -0.002, 0.003, steps=[step] * 6))
    assert result["voff_hold_mv"] == pytest.approx(step * 1e3, abs=1e-4)
    assert result["voff2_mv"] == pytest.approx(3, abs=1e-4)


@pytest.mark.parametrize("steps", [(1e-3, 2e-3, 3e-3, -1e-3, 0.0, 1e-3), (-1e-3, 0.0, 1e-3, 1e-3, 2e-3, 3e-3)])
def test_hold_step_is_the_mean_of_every_pair(steps):
    result = run(synthetic(0.0, 0.0, 0.0, steps=steps))
    assert result["voff_hold_mv"] == pytest.approx(1.0, abs=1e-4)


def test_nonlinear_pair_shows_in_residual():
    # one held value 2 mV off the line must not vanish into the fit
    text = with_value(KNOWN, "held_1_2", f"{0.4094126 + 0.002:.9e}")
    assert run(text)["fit_residual_mv"] > 0.5


@pytest.mark.parametrize("high, low, worst", [(30.5, -12.0, 30.5), (12.0, -30.5, 30.5), (-8.0, 3.0, 8.0), (3.0, 8.0, 8.0)])
def test_worst_decision_level_in_either_order(high, low, worst):
    text = with_value(with_value(KNOWN, "decision_hi_mv", high), "decision_lo_mv", low)
    assert run(text)["decision_error_mv"] == pytest.approx(worst)


@pytest.mark.parametrize("broken", [
    lambda text: re.sub(r"(?m)^held_1_2.*\n", "", text),
    lambda text: re.sub(r"(?m)^digit_2_2.*\n", "", text),
    lambda text: with_value(text, "held_2_1", "nan"),
    lambda text: with_value(text, "digit_1_3", "5.000000e-01"),
    lambda text: with_value(text, "digit_1_3", "2.000000e+00"),
    lambda text: with_value(text, "vref", "garbage"),
    lambda text: re.sub(r"(?m)^decision_lo_mv.*\n", "", text),
    lambda text: with_value(text, "decision_hi_mv", ""),
    lambda text: re.sub(r"(?m)^(held|digit)_2_.*\n", "", text),
    lambda text: with_value(with_value(text, "digit_1_1", "0.0"), "digit_2_3", "0.0"),
    lambda text: re.sub(r"(?m)^vin_low_2.*\n", "", text),
    lambda text: with_value(text, "held_low_1", "nan"),
    lambda text: with_value(text, "vin_2", "-1.511976048e-01"),
    lambda text: re.sub(r"(?m)^amplified_2_3.*\n", "", text),
    lambda text: with_value(text, "amplified_1_1", "nan"),
    lambda text: re.sub(r"(?m)^amplified_.*\n", "", text),
    lambda text: "",
])
def test_missing_or_garbled_log_fails(tmp_path, broken):
    log = tmp_path / "run.log"
    log.write_text(broken(KNOWN))
    done = subprocess.run([sys.executable, str(ROOT / "post/residue.py"), str(log)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "epsilon_pct" not in done.stdout


def test_absent_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "post/residue.py"), str(tmp_path / "none.log")], capture_output=True, text=True)
    assert done.returncode != 0


def search():
    """The bench's own search, from its comment to the printed levels."""
    text = SEARCH_DECK.read_text()
    start = text.index("* Search both decision levels")
    return text[start:text.index(".endc", start)]


def levels(tmp_path, high, low, offset=0.0, block=None):
    print(f"decision search: levels at {high} V and {low} V, y {offset * 1e3:g} mV from VMID")
    deck = LEVELS.read_text().replace("LEVEL_HI", f"{high}").replace("LEVEL_LO", f"{low}").replace("OFFSET", f"{offset}")
    done = run_deck(tmp_path, "levels.sp", deck.replace("MEASUREMENT", block or search()), timeout=120)
    found = dict(re.findall(r"(?m)^(decision_hi_mv|decision_lo_mv) = ([-+\d.eE]+)\s*$", done.stdout))
    return done, {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("high, low, offset", [(0.9423, 0.6459, 0.0), (0.9011, 0.6988, 0.0), (0.9423, 0.6459, 0.003)])
def test_search_finds_known_levels(tmp_path, high, low, offset):
    done, found = levels(tmp_path, high, low, offset)
    assert done.returncode == 0, done.stdout[-2000:]
    assert found["decision_hi_mv"] == pytest.approx((high - 0.925) * 1e3, abs=0.3)
    assert found["decision_lo_mv"] == pytest.approx((low - 0.675) * 1e3, abs=0.3)


@pytest.mark.parametrize("high, low", [(1.2, 0.6459), (0.9423, 0.3)])
def test_level_beyond_the_window_leaves_no_level(tmp_path, high, low):
    done, found = levels(tmp_path, high, low)
    assert "outside the search window" in done.stdout
    assert found == {}


def test_missing_comparator_leaves_no_level(tmp_path):
    done, found = levels(tmp_path, 0.93, 0.67, block=search().replace("v(cmp_{$side})", "v(cmp_none)"))
    assert found == {}
