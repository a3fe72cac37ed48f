"""Loop measurement of the follower bench, run on two-pole loops of known gain."""

import math
import re
from pathlib import Path

import pytest

from spice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/ota_follower.sp"
CASE = ROOT / "tests/cases/follower_known.sp"
FIGURE = re.compile(r"(?m)^(phase_margin_deg|unity_gain_mhz|dc_gain_db) = ([-+\d.eE]+)\s*$")


def measurement():
    """The bench's own lines, from the two injections to the end of its control block."""
    text = BENCH.read_text()
    start = text.index("* inject a voltage, then a current")
    return text[start:text.index(".endc", start) + len(".endc")]


def expected(gain, pole2):
    """Margin, crossing in MHz and gain in dB of gain / ((1 + jf/1k)(1 + jf/pole2))."""
    def size(frequency):
        return gain / math.hypot(1, frequency / 1e3) / math.hypot(1, frequency / pole2)

    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if size(middle) > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / pole2))
    return margin, low / 1e6, 20 * math.log10(size(1.0))


def run(tmp_path, gain, pole2, case=None):
    print(f"follower measure: gain {gain:g}, second pole {pole2:g} Hz")
    deck = (case or CASE.read_text()).replace("GAIN1", f"{gain:g}").replace("POLE2", f"{pole2:g}")
    done = run_deck(tmp_path, "follower.sp", deck.replace("MEASUREMENT", measurement()), timeout=120)
    return done, {name: float(value) for name, value in FIGURE.findall(done.stdout)}


@pytest.mark.parametrize("gain, pole2", [(1000, 1e6), (1000, 4e6), (2000, 4e6)])
def test_known_loop(tmp_path, gain, pole2):
    done, found = run(tmp_path, gain, pole2)
    assert done.returncode == 0, done.stdout[-2000:]
    margin, crossing, gain_db = expected(gain, pole2)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert found["unity_gain_mhz"] == pytest.approx(crossing, rel=0.02)
    assert found["dc_gain_db"] == pytest.approx(gain_db, abs=0.05)


def test_faster_second_pole_gives_more_margin(tmp_path):
    _, slow = run(tmp_path, 1000, 1e6)
    _, fast = run(tmp_path, 1000, 4e6)
    assert fast["phase_margin_deg"] > slow["phase_margin_deg"] + 20


def test_lost_crossing_prints_no_margin(tmp_path):
    # a loop gain below one everywhere never crosses 0 dB
    _, found = run(tmp_path, 0.5, 1e6)
    assert "phase_margin_deg" not in found and "unity_gain_mhz" not in found


def test_missing_current_probe_prints_no_margin(tmp_path):
    case = CASE.read_text().replace("iloop 0 out dc 0 ac 0\n", "")
    done, found = run(tmp_path, 1000, 1e6, case)
    assert done.returncode != 0 and not found
