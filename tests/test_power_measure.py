"""Power measurement of the power bench, run on loads of known power."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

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
    start = text.index("* two conversions after reset")
    return text[start:text.index("\n.end", start)]


def run(tmp_path, block=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "power.sp").write_text(CASE.read_text().replace("MEASUREMENT", block or measurement()))
    print("power measure: running the known loads")
    done = subprocess.run(["ngspice", "-b", "power.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+_uw)\s*=\s*(\S+)", done.stdout)}


def test_known_loads(tmp_path):
    found = run(tmp_path)
    for name, value in EXPECTED.items():
        assert found[name] == pytest.approx(value, rel=0.02), name
    assert found["total_uw"] == pytest.approx(sum(found[name] for name in EXPECTED), rel=1e-4)


def test_source_that_absorbs_counts_negative(tmp_path):
    # with vrefn pulled up from vrefp, vrefn takes current in and its share turns negative
    block = measurement()
    case = CASE.read_text().replace("rrefnload vrefn 0 2900", "rrefnload vrefp vrefn 10k")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "power.sp").write_text(case.replace("MEASUREMENT", block))
    done = subprocess.run(["ngspice", "-b", "power.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+_uw)\s*=\s*(\S+)", done.stdout)}
    # vrefp now also feeds 100 uA into vrefn, and vrefn returns it at 0.3 V
    delivered = 80.0 + 1.3 * (100 + 99.0) - 0.3 * 99.0 + 0.495
    assert found["references_uw"] == pytest.approx(delivered, rel=0.03)


def test_missing_supply_fails(tmp_path):
    case = CASE.read_text().replace("vddd vddd 0 {vddd}\n", "")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "power.sp").write_text(case.replace("MEASUREMENT", measurement()))
    done = subprocess.run(["ngspice", "-b", "power.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert "total_uw" not in re.findall(r"(?m)^(\w+_uw)\s*=\s*[-\d.]", done.stdout)
