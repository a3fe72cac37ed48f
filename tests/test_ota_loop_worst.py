"""Worst of the five phase margins of the OTA loop bench."""

import re
from pathlib import Path

import pytest

from spice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/ota_loop.sp"
CASE = ROOT / "tests/cases/ota_loop_worst.sp"
CONFIGURATIONS = ("reset", "hold", "amplify", "transfer1v", "transfer250m")


def measurement():
    """The bench's own lines, from the worst configuration to the five margins."""
    text = BENCH.read_text()
    start = text.index("* worst configuration")
    end = text.index("\n", text.index('echo "pm_transfer250m_deg'))
    return text[start:end]


def run(tmp_path, margins):
    print("loop worst: margins " + " ".join(f"{name}={value}" for name, value in margins.items()))
    lines = "\n".join(f'set pm_{name} = "{value}"' for name, value in margins.items())
    deck = CASE.read_text().replace("MARGINS", lines).replace("MEASUREMENT", measurement())
    done = run_deck(tmp_path, "worst.sp", deck, timeout=60)
    found = re.findall(r"(?m)^(\w+_deg) = ([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", done.stdout, re.I)
    return done, {name: float(value) for name, value in found}


@pytest.mark.parametrize("position", range(5))
def test_worst_in_every_position(tmp_path, position):
    margins = {name: 70.0 + 3 * index for index, name in enumerate(CONFIGURATIONS)}
    margins[CONFIGURATIONS[position]] = 61.5
    done, found = run(tmp_path, margins)
    assert done.returncode == 0, done.stdout[-2000:]
    assert found["phase_margin_deg"] == pytest.approx(61.5)
    for name, value in margins.items():
        assert found[f"pm_{name}_deg"] == pytest.approx(value)


@pytest.mark.parametrize("first, last", [(55.0, 80.0), (80.0, 55.0)])
def test_worst_in_either_order(tmp_path, first, last):
    margins = dict.fromkeys(CONFIGURATIONS, 66.0)
    margins["reset"], margins["transfer250m"] = first, last
    done, found = run(tmp_path, margins)
    assert found["phase_margin_deg"] == pytest.approx(55.0)


def test_lost_crossing_is_the_worst(tmp_path):
    # a lost crossing reads as 0 degrees, and that must win
    margins = dict.fromkeys(CONFIGURATIONS, 66.0)
    margins["hold"] = 0
    done, found = run(tmp_path, margins)
    assert found["phase_margin_deg"] == 0


def test_negative_margin_is_the_worst(tmp_path):
    margins = dict.fromkeys(CONFIGURATIONS, 66.0)
    margins["amplify"] = -12.0
    done, found = run(tmp_path, margins)
    assert found["phase_margin_deg"] == pytest.approx(-12.0)


@pytest.mark.parametrize("missing", ["hold", "transfer250m"])
def test_missing_configuration_fails(tmp_path, missing):
    margins = dict.fromkeys(CONFIGURATIONS, 66.0)
    del margins[missing]
    done, found = run(tmp_path, margins)
    assert "phase_margin_deg" not in found
