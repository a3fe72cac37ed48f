"""Noise referral of the noise bench, run on capacitors of known kT/C noise."""

import math
import re
from pathlib import Path

import pytest

from spice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/noise.sp"
CASE = ROOT / "tests/cases/noise_known.sp"
KT = 1.380649e-23 * 300.15


def measurement():
    """The bench's own lines, from the held quantities to the end of its control block."""
    text = BENCH.read_text()
    start = text.index("* held quantities")
    return text[start:text.index(".endc", start) + len(".endc")]


def kt_c(farads):
    return KT / farads


def run(tmp_path, case=None):
    print("noise measure: running the known capacitors")
    done = run_deck(tmp_path, "noise.sp", (case or CASE.read_text()).replace("MEASUREMENT", measurement()))
    return done, {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+\d.eE]+)\s*$", done.stdout)}


def test_known_capacitors(tmp_path):
    done, found = run(tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]
    sampling = math.sqrt(0.25 ** 2 * kt_c(0.5e-12) * 2 + 0.5 ** 2 * kt_c(1e-12))
    held = math.sqrt(kt_c(1e-12) + kt_c(0.5e-12))
    expected = {
        "sampling_uv": 1e6 * sampling,
        "transfer_uv": 1e6 * held / 4,
        "hold_uv": 1e6 * math.sqrt(2 * kt_c(0.5e-12)) / math.sqrt(48),
        "amplify_uv": 1e6 * held / math.sqrt(48),
    }
    expected["input_noise_uv"] = math.sqrt(sum(value ** 2 for value in expected.values()))
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.03), name
    assert found["y_shift_mv"] == pytest.approx(0, abs=0.01)


def test_shifted_operating_point_shows(tmp_path):
    done, found = run(tmp_path, CASE.read_text().replace("vybias ybias 0 0.8", "vybias ybias 0 0.75"))
    assert found["y_shift_mv"] == pytest.approx(50, rel=0.01)


def test_missing_node_fails(tmp_path):
    done, found = run(tmp_path, CASE.read_text().replace("ct3 t3 0 0.5p\n", "").replace("rt3 t3 0 10k\n", ""))
    assert "input_noise_uv" not in found
