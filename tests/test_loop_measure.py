"""Phase-margin measurement of the OTA loop bench, run on loops with known margins."""

import math
import re
from pathlib import Path

import pytest

from spice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/ota_loop.sp"
CASE = ROOT / "tests/cases/loop_known.sp"


def measurement():
    """The bench's own probe arithmetic, from the injections to the margin."""
    text = BENCH.read_text()
    start = text.index("  * voltage injection, then current injection (Tian)")
    end = text.index("\n", text.index("  let ugf_mhz = ugf/1e6"))
    return text[start:end]


def expected(pole2):
    # |T| = 1 with T = 1000 / ((1 + jf/1k)(1 + jf/pole2))
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = 1000 / math.hypot(1, middle / 1e3) / math.hypot(1, middle / pole2)
        low, high = (middle, high) if size > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / pole2)), low / 1e6


def run(tmp_path, pole2, block=None):
    deck = CASE.read_text().replace("POLE2", f"{pole2:g}").replace("MEASUREMENT", block or measurement())
    print(f"loop measure: pole2 = {pole2:g} Hz")
    done = run_deck(tmp_path, "loop.sp", deck, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    found = dict(re.findall(r"(?m)^(pm_deg|ugf_mhz) = (\S+)", done.stdout))
    assert set(found) == {"pm_deg", "ugf_mhz"}, done.stdout[-2000:]
    return float(found["pm_deg"]), float(found["ugf_mhz"])


@pytest.mark.parametrize("pole2", [1e6, 4e6])
def test_known_margin(tmp_path, pole2):
    margin, crossing = run(tmp_path, pole2)
    want_margin, want_crossing = expected(pole2)
    assert margin == pytest.approx(want_margin, abs=1.0)
    assert crossing == pytest.approx(want_crossing, rel=0.03)


def test_margins_differ_in_the_right_direction(tmp_path):
    slow, _ = run(tmp_path, 1e6)
    fast, _ = run(tmp_path, 4e6)
    assert fast > slow + 20


def test_lost_crossing_reads_as_failure(tmp_path):
    # a loop that never crosses 0 dB inside the sweep leaves the margin at 0
    margin, crossing = run(tmp_path, 1e6, measurement().replace("ac dec 40 1 1g", "ac dec 40 1 10"))
    assert margin == 0 and crossing == 0
