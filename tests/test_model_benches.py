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
from model import agreement, blocks, deck, dynamic, linearity  # noqa: E402
from model.converter import ideal_input  # noqa: E402

IDEAL = {"delta_1v_pct": 0, "delta_250m_pct": 0, "voff1_1v_mv": 0, "voff1_250m_mv": 0, "voff2_mv": 0,
         "voff_hold_mv": 0, "epsilon_pct": 0, "beta_pct": 0, "decision_hi_mv": 0, "decision_lo_mv": 0,
         "ota_offset_mv": 0.5, "fit_residual_mv": 0.1, "decision_error_mv": 0,
         "noise_acquisition_1v_uv": 0, "noise_acquisition_250m_uv": 0, "noise_cycle_uv": 0,
         "noise_common_uv": 0, "noise_common_group_uv": 0}
# white noise of 0.42 codes in the 250 mV range, as the noise row reads, and a little common noise
NOISY = {**IDEAL, "noise_acquisition_1v_uv": 350, "noise_acquisition_250m_uv": 380, "noise_cycle_uv": 150,
         "noise_common_uv": 30, "noise_common_group_uv": 20}
ENVIRON = {"SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "7"}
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


def test_ideal_blocks_give_no_offset():
    found = linearity.figures(IDEAL)
    for range_name in ("1v", "250m"):
        assert found[f"raw_offset_{range_name}_lsb"] == pytest.approx(0, abs=1e-9)
        assert found[f"trim_residual_{range_name}_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["averaged_noise_250m_uv"] == 0


@pytest.mark.parametrize("range_name, other", [("1v", "250m"), ("250m", "1v")])
def test_offset_before_and_after_the_trim(range_name, other):
    # 10 mV at y is 10.24 codes; the trim leaves the part of that below 1/16 LSB and the noise of B
    found = linearity.figures({**NOISY, f"voff1_{range_name}_mv": 10, f"voff1_{other}_mv": -3}, (1, 2))
    print(f"{range_name}: raw offset {found[f'raw_offset_{range_name}_lsb']:.3f}, "
          f"residual {found[f'trim_residual_{range_name}_lsb']:.3f} LSB")
    assert found[f"raw_offset_{range_name}_lsb"] == pytest.approx(10.24, abs=0.05)
    assert found[f"raw_offset_{other}_lsb"] == pytest.approx(-3.072, abs=0.05)
    for name in (range_name, other):
        assert abs(found[f"trim_residual_{name}_lsb"]) < 0.2


def test_trim_figures_repeat_with_their_seed():
    first = linearity.figures(NOISY, (3, 4))
    assert linearity.figures(NOISY, (3, 4)) == first
    assert linearity.figures(NOISY, (3, 5))["trim_residual_1v_lsb"] != first["trim_residual_1v_lsb"]


def test_averaged_noise_of_white_acquisition_noise():
    # 400 uV at y in the 250 mV range is 100 uV at the input, halved by the mean of four
    found = linearity.figures({**IDEAL, "noise_acquisition_250m_uv": 400})
    assert found["averaged_noise_250m_uv"] == pytest.approx(50, rel=1e-9)


@pytest.mark.parametrize("name", ["voff_hold_mv", "noise_common_uv", "noise_common_group_uv", "noise_cycle_uv"])
def test_linearity_needs_every_figure(name):
    values = dict(NOISY)
    del values[name]
    with pytest.raises(ValueError, match=name):
        linearity.figures(values)
    with pytest.raises(ValueError, match=name):
        linearity.figures({**NOISY, name: "nan"})


def test_seed_from_the_run():
    assert linearity.seed(ENVIRON) == linearity.seed(dict(ENVIRON))
    assert linearity.seed(ENVIRON) != linearity.seed({**ENVIRON, "SIGNOFF_SEED": "8"})
    assert linearity.seed(ENVIRON) != linearity.seed({**ENVIRON, "SIGNOFF_CORNER": "ss"})
    assert linearity.seed({**ENVIRON, "SIGNOFF_SEED": ""})[0] == 0
    with pytest.raises(ValueError, match="SIGNOFF_SEED"):
        linearity.seed({**ENVIRON, "SIGNOFF_SEED": "x7"})
    with pytest.raises(deck.DeckError, match="SIGNOFF_SEED"):
        linearity.seed({"SIGNOFF_CORNER": "tt"})
    with pytest.raises(deck.DeckError, match="SIGNOFF_CORNER"):
        linearity.seed({"SIGNOFF_SEED": "7"})


def test_linearity_prints_every_figure(monkeypatch, capsys):
    monkeypatch.setattr(blocks, "parameters", lambda environ, noise=False: dict(NOISY) if noise else None)
    monkeypatch.setattr(linearity.os, "environ", ENVIRON)
    assert linearity.main() == 0
    printed = read_values(capsys.readouterr().out)
    for name in linearity.BLOCK_FIGURES:
        assert printed[name] == pytest.approx(NOISY[name], abs=1e-9)
    for name in ("dnl_1v_lsb", "inl_250m_lsb", "missing_codes_1v", "range_margin_codes", "raw_offset_1v_lsb",
                 "raw_offset_250m_lsb", "trim_residual_1v_lsb", "trim_residual_250m_lsb", "averaged_noise_250m_uv"):
        assert name in printed
    assert printed["averaged_noise_250m_uv"] > 0


def test_linearity_fails_without_a_figure(monkeypatch, capsys):
    values = dict(NOISY)
    del values["ota_offset_mv"]
    monkeypatch.setattr(blocks, "parameters", lambda environ, noise=False: values)
    monkeypatch.setattr(linearity.os, "environ", ENVIRON)
    assert linearity.main() == 1
    assert "ota_offset_mv" in capsys.readouterr().err


def test_dynamic_with_the_noise_figures(monkeypatch, capsys):
    # 350 uV of acquisition, 150 uV a cycle (a third of it) and 5*30 uV of common noise at y are
    # 0.40 LSB rms, 12*0.16 times the quantization noise, so 4.7 dB off the ideal SNDR
    monkeypatch.setattr(blocks, "parameters", lambda environ, noise=False: dict(NOISY) if noise else None)
    assert dynamic.main() == 0
    printed = read_values(capsys.readouterr().out)
    assert printed["noise_common_uv"] == 30
    print(f"SNDR {printed['sndr_1v_db']:.2f} dB")
    assert printed["sndr_1v_db"] == pytest.approx(6.02 * 10 + 1.76 - 0.5 - 4.7, abs=1.0)

    # every noise figure must be there
    values = dict(NOISY)
    del values["noise_common_group_uv"]
    with pytest.raises(ValueError, match="noise_common_group_uv"):
        dynamic.figures(values)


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


NOISE_DECK_VALUES = {"sampling_uv": 50.0, "transfer_uv": 30.0, "hold_uv": 10.0, "amplify_uv": 5.0,
                     "sampling_1v_uv": 100.0, "transfer_1v_uv": 120.0, "common_uv": 9.0, "common_group_uv": 7.0}


def test_noise_figures_are_referred_to_y(monkeypatch):
    monkeypatch.setattr(deck, "run", lambda *args, **kwargs: dict(NOISE_DECK_VALUES))
    found = blocks.noise_figures({})
    assert found["noise_acquisition_250m_uv"] == pytest.approx(4 * math.hypot(50, 30))
    assert found["noise_acquisition_1v_uv"] == pytest.approx(math.hypot(100, 120))
    assert found["noise_cycle_uv"] == pytest.approx(math.sqrt(48) * math.hypot(10, 5))
    assert (found["noise_common_uv"], found["noise_common_group_uv"]) == (9.0, 7.0)


def test_noise_figures_fail_without_a_phase(monkeypatch):
    values = {name: value for name, value in NOISE_DECK_VALUES.items() if name != "amplify_uv"}
    monkeypatch.setattr(deck, "run", lambda *args, **kwargs: values)
    with pytest.raises(deck.DeckError):
        blocks.noise_figures({})
