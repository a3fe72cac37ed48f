"""Glitch, set-reset and overshoot measurements of the comparator characterisation."""

from pathlib import Path

import pytest

from spice_case import printed_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/comparator_char.sp"
CASE = ROOT / "tests/cases/comparator_char_known.sp"

# a glitch on cmp_hi to 0.9 V, 60 ns after the strobe at 11.125 us, 1 ns edges
GLITCH = "11.185u 0 11.186u 0.9 11.187u 0.9 11.188u 0"
PEAK = "pwl(0 1.8 13.4u 1.8 13.41u 1.923 13.42u 1.8)"


def measurement():
    """The bench's control block."""
    text = BENCH.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(tmp_path, glitch=GLITCH, peak_p="1.8", peak_n=PEAK):
    print("comparator measure: running the known waveforms")
    deck = CASE.read_text().replace("MEASUREMENT", measurement())
    deck = deck.replace("GLITCH", glitch).replace("PEAK_P", peak_p).replace("PEAK_N", peak_n)
    done = run_deck(tmp_path, "comparator_char.sp", deck, timeout=300)
    return done, printed_figures(done.stdout)


def test_planted_faults(tmp_path):
    done, found = run(tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]
    assert found["decision_errors"] == 0
    assert found["output_glitches"] == 1
    # the glitch leaves the clean band when it falls through 0.18 V, 62.8 ns after the strobe
    assert found["output_settle_ns"] == pytest.approx(62.8, abs=0.1)
    assert found["set_reset_overlap_ns"] == pytest.approx(3.0, abs=0.05)
    assert found["decision_overshoot_mv"] == pytest.approx(123, abs=0.5)


def test_early_glitch_is_outside_the_window(tmp_path):
    # the same glitch 20 ns after the strobe is before the window but still sets the settling time
    early = "11.145u 0 11.146u 0.9 11.147u 0.9 11.148u 0"
    done, found = run(tmp_path, glitch=early)
    assert found["output_glitches"] == 0
    assert found["output_settle_ns"] == pytest.approx(22.8, abs=0.1)


def test_overshoot_on_either_node(tmp_path):
    # the peak on the other decision node reads the same, and a dip below vdda reads nothing
    done, found = run(tmp_path, peak_p=PEAK, peak_n="pwl(0 1.8 13.4u 1.8 13.41u 1.5 13.42u 1.8)")
    assert found["decision_overshoot_mv"] == pytest.approx(123, abs=0.5)
    done, found = run(tmp_path, peak_n="pwl(0 1.8 13.4u 1.8 13.41u 1.5 13.42u 1.8)")
    assert found["decision_overshoot_mv"] == pytest.approx(0, abs=0.01)
