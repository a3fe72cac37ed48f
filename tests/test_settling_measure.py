"""Settling measurement of the settling bench, run on a residue of known error."""

import re
from pathlib import Path

import pytest

from spice_case import printed_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/settling.sp"
CASE = ROOT / "tests/cases/settling_known.sp"
LSB = 1 / 1024


def measurement():
    """The bench's own lines, from the analysis to the last figure."""
    text = BENCH.read_text()
    start = text.index(".tran ")
    return text[start:text.index("\n.end", start)]


def creep(t, start, end):
    # the case's residue, 1.29 V at start rising linearly to 1.3 V at end
    return 1.29 + 0.01 * (t - start) / (end - start)


def run(tmp_path, case=None, block=None):
    print("settling measure: running the known residue")
    deck = (case or CASE.read_text()).replace("MEASUREMENT", block or measurement())
    done = run_deck(tmp_path, "settling.sp", deck, timeout=120)
    return done, printed_figures(done.stdout)


def test_known_errors(tmp_path):
    done, found = run(tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]
    amplify = (1.3 - creep(1.85e-6, 1.52e-6, 2.6e-6)) / LSB
    transfer = (1.3 - creep(3.98e-6, 3.52e-6, 4.5e-6)) / LSB
    assert found["error_lsb"] == pytest.approx(amplify, rel=0.01)
    assert found["transfer_error_lsb"] == pytest.approx(transfer, rel=0.01)
    assert found["amplify_step_v"] == pytest.approx(1.0, abs=1e-4)
    assert found["transfer_step_v"] == pytest.approx(0.5, abs=1e-4)


def test_falling_step_keeps_its_sign(tmp_path):
    # a residue settling from above gives the same error and a negative step
    case = CASE.read_text().replace("pwl(0 0.3 1.5u 0.3 1.52u 1.29", "pwl(0 2.3 1.5u 2.3 1.52u 1.31")
    done, found = run(tmp_path, case)
    assert found["amplify_step_v"] == pytest.approx(-1.0, abs=1e-4)
    assert found["error_lsb"] == pytest.approx((1.3 - creep(1.85e-6, 1.52e-6, 2.6e-6)) / LSB, rel=0.01)


def test_settled_residue_reads_zero(tmp_path):
    case = CASE.read_text().replace("1.52u 1.29 2.6u", "1.52u 1.3 2.6u").replace("3.52u 1.29 4.5u", "3.52u 1.3 4.5u")
    done, found = run(tmp_path, case)
    assert found["error_lsb"] == pytest.approx(0, abs=1e-3)
    assert found["transfer_error_lsb"] == pytest.approx(0, abs=1e-3)


def test_missing_node_fails(tmp_path):
    done, found = run(tmp_path, CASE.read_text().replace("vy y 0", "vy yy 0").replace("ry y 0", "ry yy 0"))
    assert "error_lsb" not in found and "transfer_error_lsb" not in found


def test_short_run_fails(tmp_path):
    done, found = run(tmp_path, block=measurement().replace(".tran 1n 5u", ".tran 1n 3u"))
    assert "transfer_error_lsb" not in found
