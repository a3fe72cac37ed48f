"""Ratio and load measurement of the sc_network capacitor bench, run on a stand-in with known capacitors."""

import re
from pathlib import Path

import pytest

from spice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/sc_network_caps.sp"
CASE = ROOT / "tests/cases/sc_network_caps_known.spice"
FIGURES = ("c1_ff", "c2_ff", "c3_ff", "c2_c1_error_pct", "x_parasitic_amplify_ff", "x_parasitic_hold_ff")


def run(tmp_path, c1, c2):
    case = CASE.read_text().replace("C1_FF", f"{c1:g}").replace("C2_FF", f"{c2:g}")
    (tmp_path / "network.spice").write_text(case)
    deck = BENCH.read_text()
    deck = re.sub(r"(?m)^\.lib .*$", "", deck)
    deck = re.sub(r"(?m)^\.include .*sc_network\.spice$", ".include network.spice", deck)
    print(f"caps measure: C1 = {c1:g} fF, C2 = {c2:g} fF")
    done = run_deck(tmp_path, "caps.sp", deck, timeout=60)
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done, {name: float(found[name]) for name in FIGURES if name in found}


@pytest.mark.parametrize("c1, c2, error", [(500, 501, 0.2), (501, 500, -0.2 * 500 / 501)])
def test_known_ratio(tmp_path, c1, c2, error):
    done, figures = run(tmp_path, c1, c2)
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["c1_ff"] == pytest.approx(c1, rel=1e-4)
    assert figures["c2_ff"] == pytest.approx(c2, rel=1e-4)
    assert figures["c3_ff"] == pytest.approx(400, rel=1e-4)
    assert figures["c2_c1_error_pct"] == pytest.approx(error, abs=1e-3)


def test_known_load_on_x(tmp_path):
    # t1's 5 fF is on x while C1 is flipped, and not while C3 holds
    done, figures = run(tmp_path, 500, 500)
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["x_parasitic_amplify_ff"] == pytest.approx(25, abs=0.05)
    assert figures["x_parasitic_hold_ff"] == pytest.approx(20, abs=0.05)


@pytest.mark.parametrize("c1, c2", [(0, 500), (500, 0)])
def test_missing_capacitor_fails(tmp_path, c1, c2):
    done, figures = run(tmp_path, c1, c2)
    assert done.returncode != 0
    assert figures == {}
