"""Figures of the linearity, agreement and dynamic commands, without ngspice."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "post"))
from dc_levels import LogError, read_values  # noqa: E402
from model import agreement, blocks, deck, linearity  # noqa: E402
from model.converter import ideal_input  # noqa: E402

IDEAL = {"delta_1v_pct": 0, "delta_250m_pct": 0, "voff1_1v_mv": 0, "voff1_250m_mv": 0, "voff2_mv": 0,
         "epsilon_pct": 0, "beta_pct": 0, "decision_hi_mv": 0, "decision_lo_mv": 0,
         "ota_offset_mv": 0.5, "fit_residual_mv": 0.1, "decision_error_mv": 0}
RESIDUE_LOG = (ROOT / "tests/cases/residue_known.log").read_text()
LEVEL_CODES = (50, 230, 410, 614, 794, 974)


def test_ideal_blocks_give_ideal_linearity():
    found = linearity.figures(IDEAL)
    for range_name in ("1v", "250m"):
        assert found[f"dnl_{range_name}_lsb"] < 0.05
        assert found[f"inl_{range_name}_lsb"] < 0.05
        assert found[f"missing_codes_{range_name}"] == 0
    assert found["range_margin_codes"] == pytest.approx(48.5, abs=0.1)


def test_doubling_error_shows_in_both_ranges():
    found = linearity.figures({**IDEAL, "epsilon_pct": 0.2})
    assert found["dnl_1v_lsb"] == pytest.approx(0.2e-2 * 2 ** 8, rel=0.25)
    assert found["dnl_250m_lsb"] == pytest.approx(0.2e-2 * 2 ** 8, rel=0.25)


@pytest.mark.parametrize("shifted, other", [("voff1_250m_mv", "voff1_1v_mv"), ("voff1_1v_mv", "voff1_250m_mv")])
def test_range_margin_is_the_worse_range(shifted, other):
    # 20 mV at y is 20.48 codes in either range, since the 250 mV range's gain of 4 is ahead of it;
    # the ideal margins are 48.5 codes at the top and 49.5 at the bottom
    found = linearity.figures({**IDEAL, shifted: 20, other: 5})
    assert found["range_margin_codes"] == pytest.approx(48.5 - 20.48, abs=0.2)
    low = linearity.figures({**IDEAL, shifted: -20, other: -5})
    assert low["range_margin_codes"] == pytest.approx(49.5 - 20.48, abs=0.2)


def dc_values(range_name, codes, vmid=0.8):
    values = {"vmid": vmid}
    for level, code in enumerate(LEVEL_CODES, 1):
        values[f"level{level}_vin"] = vmid + float(ideal_input(code, range_name))
        values[f"level{level}_code"] = codes[level - 1]
    return values


@pytest.mark.parametrize("range_name", ["1v", "250m"])
def test_agreement_of_ideal_blocks_with_ideal_codes(range_name):
    model, difference = agreement.compare(dc_values(range_name, LEVEL_CODES), IDEAL, range_name)
    assert list(model) == list(LEVEL_CODES)
    assert difference == 0


@pytest.mark.parametrize("step", [2, -2, 3])
def test_agreement_reports_the_largest_difference_either_sign(step):
    codes = list(LEVEL_CODES)
    codes[2] += step
    codes[4] += 1 if step > 0 else -1
    assert agreement.compare(dc_values("1v", codes), IDEAL, "1v")[1] == abs(step)


def test_agreement_follows_the_model_offset():
    # +5 mV at y in the 1.0 V range moves every model code up by about 5
    model, difference = agreement.compare(dc_values("1v", LEVEL_CODES), {**IDEAL, "voff1_1v_mv": 5}, "1v")
    assert difference == 5
    assert all(code - ideal == 5 for code, ideal in zip(model, LEVEL_CODES))


def test_agreement_rejects_garbled_codes():
    values = dc_values("1v", LEVEL_CODES)
    values["level3_code"] = 410.5
    with pytest.raises(LogError):
        agreement.compare(values, IDEAL, "1v")
    del values["level3_code"]
    with pytest.raises(LogError):
        agreement.compare(values, IDEAL, "1v")


def test_residue_figures_carry_the_offset_and_levels(monkeypatch):
    monkeypatch.setattr(deck, "run", lambda *args, **kwargs: read_values(RESIDUE_LOG))
    found = blocks.residue_figures({})
    assert found["ota_offset_mv"] == pytest.approx(1.25)
    assert found["decision_hi_mv"] == pytest.approx(12.5)
    assert found["decision_lo_mv"] == pytest.approx(-20.25)
    assert found["epsilon_pct"] == pytest.approx(0.3, abs=1e-4)


def test_residue_figures_fail_without_a_level(monkeypatch):
    values = read_values(RESIDUE_LOG)
    del values["decision_lo_mv"]
    monkeypatch.setattr(deck, "run", lambda *args, **kwargs: values)
    with pytest.raises(deck.DeckError):
        blocks.residue_figures({})


def test_noise_figures_are_referred_to_y(monkeypatch):
    monkeypatch.setattr(deck, "run", lambda *args, **kwargs: {"sampling_uv": 50.0, "transfer_uv": 30.0,
                                                               "hold_uv": 10.0, "amplify_uv": 5.0})
    found = blocks.noise_figures({})
    assert found["noise_acquisition_250m_uv"] == pytest.approx(4 * math.hypot(50, 30))
    assert found["noise_acquisition_1v_uv"] == pytest.approx(math.hypot(100, 120))
    assert found["noise_cycle_uv"] == pytest.approx(math.sqrt(48) * math.hypot(10, 5))


def test_noise_figures_fail_without_a_phase(monkeypatch):
    monkeypatch.setattr(deck, "run", lambda *args, **kwargs: {"sampling_uv": 50.0, "transfer_uv": 30.0,
                                                               "hold_uv": 10.0})
    with pytest.raises(deck.DeckError):
        blocks.noise_figures({})
