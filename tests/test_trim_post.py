"""Trim deck measurement from a deck's log."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from log_case import with_value

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "post"))
import dc_levels  # noqa: E402
import trim  # noqa: E402

IDEAL = (ROOT / "tests/cases/trim_ideal.log").read_text()


def run(text):
    return trim.figures(dc_levels.read_values(text))


def test_exact_levels_have_no_error():
    result = run(IDEAL)
    print("ideal log:", result)
    assert result["level_errors"] == 0
    assert result["valid_errors"] == 0
    assert result["trimmed_offset_lsb"] == pytest.approx(0, abs=2e-3)
    assert result["black_offset_lsb"] == pytest.approx(10, abs=2e-3)
    assert result["group_codes_apart"] == 10


def test_trimmed_offset_has_its_sign():
    high = run(with_value(IDEAL, "near_level", "2.320000e+02"))
    low = run(with_value(IDEAL, "near_level", "2.160000e+02"))
    assert high["trimmed_offset_lsb"] == pytest.approx(1, abs=2e-3)
    assert low["trimmed_offset_lsb"] == pytest.approx(-1, abs=2e-3)
    assert high["level_errors"] == low["level_errors"] == 8


def test_group_mean_is_halved():
    # a sum in place of the mean is 2520 units off
    summed = run(with_value(IDEAL, "group_level", "4.512000e+03"))
    assert summed["level_errors"] == 2520


def test_worst_level_error_in_both_orders():
    first = with_value(with_value(IDEAL, "cal_level", "7.200000e+01"), "mid_level", "3.568000e+03")
    second = with_value(with_value(IDEAL, "cal_level", "8.000000e+01"), "mid_level", "3.560000e+03")
    assert run(first)["level_errors"] == 16
    assert run(second)["level_errors"] == 16
    assert run(with_value(IDEAL, "cal_level", "7.200000e+01"))["level_errors"] == 8


def test_level_is_clipped_at_zero():
    # a black level 20 codes above the signal clips the level at 0
    dark = with_value(with_value(IDEAL, "near_code", "5.400000e+01"), "near_level", "0.000000e+00")
    assert run(dark)["level_errors"] == 0


def test_valid_flags_are_counted():
    assert run(with_value(IDEAL, "group_inside_valid", "1.800000e+00"))["valid_errors"] == 1
    assert run(with_value(IDEAL, "near_valid", "0.000000e+00"))["valid_errors"] == 1


@pytest.mark.parametrize("name, value", [("near_level", "2.245000e+02"), ("near_level", "9.000000e+03"),
                                         ("mid_valid", "9.000000e-01"), ("load_code", "1.100000e+03"),
                                         ("pedestal", "8.500000e+00")])
def test_garbled_value_fails(name, value):
    with pytest.raises(dc_levels.LogError):
        run(with_value(IDEAL, name, value))


def test_missing_value_fails():
    with pytest.raises(dc_levels.LogError, match="group_level"):
        run(re.sub(r"(?m)^group_level.*\n", "", IDEAL))


def test_script_fails_on_missing_log(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "post/trim.py"), str(tmp_path / "none.log")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "trim:" in done.stderr
