"""Input checks of make convert, made before anything is built or simulated."""

from pathlib import Path

import pytest

from command_case import run, tool

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("vin", ["abc", "0.9V", "nan", "-0.1", "2.5", ""])
def test_bad_vin_is_refused(vin):
    result = run([tool("make"), "--no-print-directory", "convert", f"VIN={vin}"], ROOT, 60)
    assert result.returncode != 0
    assert "VIN must be a voltage" in result.stderr
    assert "signoff" not in result.stdout


@pytest.mark.parametrize("vin", ["0.9", "0", "1.3", "1.98"])
def test_good_vin_passes_the_check(vin):
    result = run([tool("make"), "--no-print-directory", "check-vin", f"VIN={vin}"], ROOT, 60)
    assert result.returncode == 0, result.stderr
