"""The model's block figures from the residue, decision and noise decks' values."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, deck  # noqa: E402

KNOWN = (ROOT / "tests/cases/residue_known.log").read_text()
NOISE = {"sampling_uv": 50.0, "transfer_uv": 60.0, "hold_uv": 40.0, "amplify_uv": 30.0, "sampling_1v_uv": 100.0,
         "transfer_1v_uv": 120.0, "common_uv": 9.0, "common_group_uv": 6.0}


def test_residue_figures_of_the_case_log():
    print("block figures: residue case log")
    figures = blocks.residue_values(blocks.residue.read_values(KNOWN))
    assert figures["voff_hold_mv"] == pytest.approx(2.5, abs=1e-4)
    assert figures["epsilon_pct"] == pytest.approx(0.3, abs=1e-4)
    assert figures["ota_offset_mv"] == pytest.approx(1.25)
    assert figures["decision_hi_mv"] == pytest.approx(12.5)
    assert figures["decision_lo_mv"] == pytest.approx(-20.25)


@pytest.mark.parametrize("name", ["ota_offset_mv", "decision_hi_mv", "amplified_1_3"])
def test_residue_figures_fail_without_a_value(name):
    values = blocks.residue.read_values(KNOWN)
    del values[name]
    with pytest.raises(deck.DeckError):
        blocks.residue_values(values)


def test_noise_figures_of_known_values():
    print("block figures: noise values 50, 60, 40, 30, 100, 120, 9 and 6 uV")
    figures = blocks.noise_values(NOISE)
    assert figures == pytest.approx({
        "noise_acquisition_250m_uv": 4 * math.hypot(50, 60),
        "noise_acquisition_1v_uv": math.hypot(100, 120),
        "noise_cycle_uv": math.sqrt(48) * 50,
        "noise_common_uv": 9.0,
        "noise_common_group_uv": 6.0,
    })


def test_ranges_are_not_swapped():
    # the 1.0 V range must not take the 250 mV range's sampling or transfer
    swapped = dict(NOISE, sampling_1v_uv=10.0, transfer_1v_uv=20.0)
    assert blocks.noise_values(swapped)["noise_acquisition_1v_uv"] == pytest.approx(math.hypot(10, 20))
    assert blocks.noise_values(swapped)["noise_acquisition_250m_uv"] == pytest.approx(4 * math.hypot(50, 60))


@pytest.mark.parametrize("name", sorted(NOISE))
def test_noise_figures_fail_without_a_value(name):
    values = dict(NOISE)
    del values[name]
    with pytest.raises(deck.DeckError):
        blocks.noise_values(values)


@pytest.mark.parametrize("name, value", [("hold_uv", math.nan), ("common_uv", math.inf), ("transfer_1v_uv", -5.0),
                                         ("common_group_uv", 9.5)])
def test_garbled_noise_values_fail(name, value):
    with pytest.raises(deck.DeckError):
        blocks.noise_values(dict(NOISE, **{name: value}))


def test_model_keeps_its_own_figures():
    figures = blocks.residue_values(blocks.residue.read_values(KNOWN))
    figures.update(blocks.noise_values(NOISE))
    kept = blocks.model_figures(figures)
    for name in ("voff_hold_mv", "noise_common_uv", "noise_common_group_uv", "noise_acquisition_1v_uv"):
        assert name in kept, name
    assert "fit_residual_mv" not in kept
