"""Block decks assembled for a command bench at the corner's supply."""

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import deck  # noqa: E402

CASE = ROOT / "tests/cases/supply_deck.sp"


def variant(tmp_path, name, *changes):
    """A copy of the case deck in tmp_path with lines changed and its includes made absolute."""
    text = CASE.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    text = text.replace("../../cells/", f"{ROOT}/cells/")
    text = text.replace(".include supply_load.spice", f".include {CASE.parent / 'supply_load.spice'}")
    path = tmp_path / name
    path.write_text(text)
    return path


def environment(tmp_path, vdd="1.62", vddd="1.62"):
    header = tmp_path / "header.spice"
    header.write_text(f"* corner ss\n.option seed=1\n.temp -20\n.param vdd={vdd}\n.param vddd={vddd}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": vdd, "SIGNOFF_VDDD": vddd, "SIGNOFF_SEED": "",
            "SIGNOFF_TEMP": "-20", "SIGNOFF_PROCESS": "ss", "SIGNOFF_RES": "high", "SIGNOFF_CAP": "high"}


def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def test_corner_parameters_come_last(tmp_path):
    text = deck.assemble(CASE, tmp_path, environment(tmp_path))
    lines = text.strip().splitlines()
    assert lines[-3:] == [".param vdd=1.62", ".param vddd=1.62", ".end"]
    assert not any(line.lower().startswith(".lib") for line in lines)
    assert "ref_ladder.spice" not in text
    assert ".subckt load a b" in text
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert "\nsupply check deck\n" not in text


def test_deck_runs_at_the_corner_supply(tmp_path):
    needs_ngspice()
    print("deck assembly: a deck written for 1.8 V runs at the corner's 1.62 V")
    values = deck.run(CASE, "supply", environment(tmp_path), supplies=("vdd", "vddd"))
    assert values["ran_vdd"] == pytest.approx(1.62, abs=1e-6)
    assert values["ran_vddd"] == pytest.approx(1.62, abs=1e-6)


def test_other_corner_gives_other_supply(tmp_path):
    needs_ngspice()
    values = deck.run(CASE, "supply", environment(tmp_path, "1.98", "1.71"), supplies=("vdd", "vddd"))
    assert values["ran_vdd"] == pytest.approx(1.98, abs=1e-6)
    assert values["ran_vddd"] == pytest.approx(1.71, abs=1e-6)


def test_fixed_supply_is_caught(tmp_path):
    needs_ngspice()
    fixed = variant(tmp_path, "fixed.sp", ("vdda vdda 0 {vdd}", "vdda vdda 0 1.8"))
    with pytest.raises(deck.DeckError, match="vdd = 1.8"):
        deck.run(fixed, "fixed", environment(tmp_path), supplies=("vdd", "vddd"))


def test_unprinted_supply_is_caught(tmp_path):
    needs_ngspice()
    unprinted = variant(tmp_path, "unprinted.sp", ("let ran_vddd = v(vddd)", ""), ("print ran_vddd", ""))
    with pytest.raises(deck.DeckError, match="printed no ran_vddd"):
        deck.run(unprinted, "unprinted", environment(tmp_path), supplies=("vdd", "vddd"))


def test_ngspice_error_is_caught(tmp_path):
    needs_ngspice()
    broken = variant(tmp_path, "broken.sp", ("let ran_vddd = v(vddd)", "let ran_vddd = v(nowhere)"))
    with pytest.raises(deck.DeckError):
        deck.run(broken, "broken", environment(tmp_path), supplies=("vdd", "vddd"))


def test_missing_header_fails(tmp_path):
    settings = environment(tmp_path)
    del settings["SIGNOFF_HEADER"]
    with pytest.raises(deck.DeckError, match="SIGNOFF_HEADER"):
        deck.assemble(CASE, tmp_path, settings)


def test_cosimulation_image_is_linked(tmp_path):
    image = ROOT / "build/sequencer_cosim.vvp"
    if not image.is_file():
        pytest.fail("build/sequencer_cosim.vvp is missing; run make rtl")
    harness = tmp_path / "harness.sp"
    harness.write_text('harness\n.model seqmodel d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"]\n.end\n')
    text = deck.assemble(harness, tmp_path, environment(tmp_path))
    assert 'sim_args=["sequencer_cosim.vvp"]' in text
    assert (tmp_path / "sequencer_cosim.vvp").resolve() == image.resolve()
    missing = tmp_path / "missing.sp"
    missing.write_text(harness.read_text().replace("sequencer_cosim.vvp", "missing_image.vvp"))
    with pytest.raises(deck.DeckError, match="missing_image"):
        deck.assemble(missing, tmp_path, environment(tmp_path))


def test_kit_and_build_includes_stay_includes(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "cells.lib").write_text("* kit cells\n")
    built = ROOT / "build/sequencer_hd.spice"
    if not built.is_file():
        pytest.fail("build/sequencer_hd.spice is missing; run make all")
    case = variant(tmp_path, "kit.sp", (".include supply_load.spice",
                                        ".include supply_load.spice\n.include $PDK_ROOT/cells.lib\n"
                                        f".include {ROOT}/benches/../build/sequencer_hd.spice"))
    text = deck.assemble(case, tmp_path, environment(tmp_path))
    assert f".include {tmp_path / 'cells.lib'}" in text
    assert f".include {built}" in text
    assert "* kit cells" not in text


@pytest.mark.parametrize("include", ["$PDK_ROOT/none.lib", "$NO_SUCH_ROOT/cells.lib"])
def test_missing_kit_include_fails(tmp_path, monkeypatch, include):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("NO_SUCH_ROOT", raising=False)
    case = variant(tmp_path, "kit.sp", (".include supply_load.spice", f".include supply_load.spice\n.include {include}"))
    with pytest.raises(deck.DeckError, match="missing"):
        deck.assemble(case, tmp_path, environment(tmp_path))
