"""Power measurement of the power bench, run on loads of known power."""

import re
from pathlib import Path

import pytest

from spice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/power.sp"
CASE = ROOT / "tests/cases/power_known.sp"

# 1.8 V on 18k and 36k, 100 uA from each reference, 5 uA into 99 kohm,
# and a 50 % clock of 1.8 V on 1.8 kohm
EXPECTED = {
    "analog_uw": 180.0,
    "digital_uw": 90.0,
    "references_uw": 80.0 + 130.0 + 30.0 + 5e-6 ** 2 * 99.0099e3 * 1e6,
    "clock_uw": 900.0,
}


def measurement():
    """The bench's own lines, from the saved vectors to the total."""
    text = BENCH.read_text()
    start = text.index("* one whole conversion after reset")
    return text[start:text.index("\n.end", start)]


def run(tmp_path, case=None):
    print("power measure: running the known loads")
    done = run_deck(tmp_path, "power.sp", (case or CASE.read_text()).replace("MEASUREMENT", measurement()))
    return done, {name: float(value) for name, value in re.findall(r"(?m)^(\w+_uw)\s*=\s*([-+\d.eE]+)\s*$", done.stdout)}


def test_known_loads(tmp_path):
    done, found = run(tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]
    for name, value in EXPECTED.items():
        assert found[name] == pytest.approx(value, rel=0.02), name
    assert found["total_uw"] == pytest.approx(sum(found[name] for name in EXPECTED), rel=1e-4)


def test_source_that_absorbs_counts_negative(tmp_path):
    # with vrefn pulled up from vrefp, vrefn takes current in and its share turns negative
    done, found = run(tmp_path, CASE.read_text().replace("rrefnload vrefn 0 2900", "rrefnload vrefp vrefn 10k"))
    # vrefp now also feeds 100 uA into vrefn, and vrefn returns it at 0.3 V
    delivered = 80.0 + 1.3 * (100 + 99.0) - 0.3 * 99.0 + 0.495
    assert found["references_uw"] == pytest.approx(delivered, rel=0.03)


def test_missing_supply_fails(tmp_path):
    done, found = run(tmp_path, CASE.read_text().replace("vddd vddd 0 {vddd}\n", ""))
    assert "total_uw" not in re.findall(r"(?m)^(\w+_uw)\s*=\s*[-\d.]", done.stdout)
