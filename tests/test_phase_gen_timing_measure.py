"""Edge-order measurement of the phase generator timing bench, run on edges at known times."""

import re
from pathlib import Path

import pytest

from spice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/phase_gen_timing.sp"
CASE = ROOT / "tests/cases/phase_known.sp"
FIGURES = ("nonoverlap_ns", "early_to_middle_ns", "middle_to_late_ns", "close_delay_ns")

# Edge starts in ns. Each worst sits in phi1 in one set and in phi2 in the other.
PHI1_WORST = {"T1EOFF": 1502, "T1MOFF": 1503.5, "T1LOFF": 1505.5, "T2EON": 1510,
              "T2EOFF": 2002.5, "T2MOFF": 2004.5, "T2LOFF": 2005.5, "T1EON": 2012}
PHI2_WORST = {"T1EOFF": 1502, "T1MOFF": 1504.5, "T1LOFF": 1505.5, "T2EON": 1512,
              "T2EOFF": 2002.5, "T2MOFF": 2004, "T2LOFF": 2006, "T1EON": 2010.5}


def measurement():
    """The bench's own lines, from the saved enables to the last figure."""
    text = BENCH.read_text()
    start = text.index(".save v(s1m)")
    return text[start:text.index("\n.end", start)]


def expected(edges):
    # every crossing is 0.1 ns into its 0.2 ns edge, which cancels except against ph2
    return {
        "nonoverlap_ns": min(edges["T2EON"] - edges["T1LOFF"], edges["T1EON"] - edges["T2LOFF"]),
        "early_to_middle_ns": min(edges["T1MOFF"] - edges["T1EOFF"], edges["T2MOFF"] - edges["T2EOFF"]),
        "middle_to_late_ns": min(edges["T1LOFF"] - edges["T1MOFF"], edges["T2LOFF"] - edges["T2MOFF"]),
        "close_delay_ns": max(edges["T2EON"] - 1500, edges["T1EON"] - 2000) + 0.1,
    }


def run(tmp_path, edges, case=None):
    print("phase timing measure: edges " + " ".join(f"{name}={value}" for name, value in edges.items()))
    deck = case or CASE.read_text()
    for name, value in edges.items():
        deck = deck.replace(name, f"{value}n")
    done = run_deck(tmp_path, "phase.sp", deck.replace("MEASUREMENT", measurement()), timeout=120)
    found = re.findall(r"(?m)^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", done.stdout, re.I)
    return done, {name.lower(): float(value) for name, value in found}


@pytest.mark.parametrize("edges", [PHI1_WORST, PHI2_WORST], ids=["phi1_worst", "phi2_worst"])
def test_known_edges(tmp_path, edges):
    done, found = run(tmp_path, edges)
    assert done.returncode == 0, done.stdout[-2000:]
    for name, value in expected(edges).items():
        assert found[name] == pytest.approx(value, abs=0.02), name


def test_worst_lies_on_either_side():
    first, second = expected(PHI1_WORST), expected(PHI2_WORST)
    # both sets have the same worst values, reached on opposite sides
    assert first == pytest.approx(second)
    assert PHI1_WORST["T2EON"] - PHI1_WORST["T1LOFF"] < PHI1_WORST["T1EON"] - PHI1_WORST["T2LOFF"]
    assert PHI2_WORST["T2EON"] - PHI2_WORST["T1LOFF"] > PHI2_WORST["T1EON"] - PHI2_WORST["T2LOFF"]


def test_overlap_reads_negative(tmp_path):
    # phi2 closing before phi1 has opened must fail the bench's minimum
    edges = dict(PHI1_WORST, T2EON=1504)
    done, found = run(tmp_path, edges)
    assert found["nonoverlap_ns"] == pytest.approx(-1.5, abs=0.02)


@pytest.mark.parametrize("source, lost", [("vs2p", "phi2_late_off"), ("vs3m", "phi2_early_on"), ("vs1m", "phi1_early_off")])
def test_missing_enable_fails(tmp_path, source, lost):
    # A lost edge may leave a min() figure looking normal, as nonoverlap_ns
    # does without s3m, so some other figure must be missing or absurd.
    case = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(source + " "))
    done, found = run(tmp_path, PHI1_WORST, case)
    assert re.search(rf"meas tran {lost} .*failed", done.stdout + done.stderr)
    assert any(name not in found or abs(found[name]) > 1e6 for name in FIGURES)
