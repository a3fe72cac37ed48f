"""DC-level measurement from a deck's log."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from log_case import with_value

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "post"))
import dc_levels  # noqa: E402

IDEAL = (ROOT / "tests/cases/dc_levels_ideal.log").read_text()


def shifted_code(text, level, delta):
    old = float(re.search(rf"(?m)^level{level}_code\s*=\s*(\S+)", text)[1])
    return with_value(text, f"level{level}_code", f"{old + delta:.6e}")


def run(text, scale="1v"):
    return dc_levels.figures(dc_levels.read_values(text), scale)


def test_ideal_levels_fit_exactly():
    result = run(IDEAL)
    assert result["error_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["offset_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert (result["over_code"], result["under_code"]) == (1023, 0)


def test_offset_has_its_sign():
    text = IDEAL
    for level in range(1, 7):
        text = shifted_code(text, level, 5)
    result = run(text)
    assert result["offset_lsb"] == pytest.approx(5, abs=1e-6)
    assert result["error_lsb"] == pytest.approx(0, abs=1e-6)


def test_one_level_off_by_two_codes():
    # a lone error e on one of n points leaves e*(1 - 1/n - d^2/S) after the fit
    result = run(shifted_code(IDEAL, 3, 2))
    steps = [50, 230, 410, 614, 794, 974]
    mean = sum(steps) / 6
    spread = sum((step - mean) ** 2 for step in steps)
    expected = 2 * (1 - 1 / 6 - (410 - mean) ** 2 / spread)
    assert result["error_lsb"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("first, second", [(2, -1), (-1, 2)])
def test_worst_error_in_either_order(first, second):
    text = shifted_code(shifted_code(IDEAL, 2, first), 5, second)
    forward = run(text)["error_lsb"]
    text = shifted_code(shifted_code(IDEAL, 2, second), 5, first)
    backward = run(text)["error_lsb"]
    assert forward > 1.0 and backward > 1.0
    assert forward == pytest.approx(backward, rel=0.2)


def test_gain_error_is_removed():
    text = IDEAL
    for level, value in enumerate([50, 230, 410, 614, 794, 974], 1):
        text = with_value(text, f"level{level}_code", f"{round(511.75 + (value - 511.75) * 1.02):.6e}")
    result = run(text)
    assert result["gain_error_pct"] == pytest.approx(2, abs=0.05)
    assert result["error_lsb"] < 0.6


def test_quarter_range_uses_its_own_lsb():
    text = IDEAL
    for level, value in enumerate([50, 230, 410, 614, 794, 974], 1):
        text = with_value(text, f"level{level}_vin", f"{0.8 + (value - 511.75) * 0.25 / 1024:.9e}")
    assert run(text, "250m")["error_lsb"] == pytest.approx(0, abs=1e-6)
    assert run(text, "1v")["gain_error_pct"] == pytest.approx(300, rel=1e-3)


@pytest.mark.parametrize("broken", [
    lambda text: re.sub(r"(?m)^level4_code.*\n", "", text),
    lambda text: with_value(text, "level2_code", "nan"),
    lambda text: with_value(text, "level2_code", "2.305e+02"),
    lambda text: with_value(text, "over_code", "garbage"),
    lambda text: "",
])
def test_missing_or_garbled_log_fails(tmp_path, broken):
    log = tmp_path / "run.log"
    log.write_text(broken(IDEAL))
    done = subprocess.run([sys.executable, str(ROOT / "post/dc_levels.py"), "1v", str(log)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "error_lsb" not in done.stdout


def test_absent_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "post/dc_levels.py"), "1v", str(tmp_path / "none.log")], capture_output=True, text=True)
    assert done.returncode != 0
