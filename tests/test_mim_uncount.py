"""Removal of the MIM plates' double-counted coupling from extracted netlists."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mim_uncount  # noqa: E402

NETLIST = """* extracted
.subckt net top1 bot1 top2 bot2
X0 top1 bot1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 top1 bot1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 top2 bot2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 bot1 top1 25f
C1 top2 bot2 5e-14
C2 top1 VSUBS 1e-15
.ends
"""
COUPLING = {("10", "10"): 10e-15, ("20", "20"): 40e-15}


def values(text):
    return {line.split()[0]: mim_uncount.value_farads(line.split()[3])
            for line in text.splitlines() if line.startswith("C")}


def test_known_removal():
    print("mim uncount: two 10 um units on one pair, one 20 um unit on another")
    result, changes = mim_uncount.uncount(NETLIST, COUPLING)
    found = values(result)
    assert found["C0"] == pytest.approx(5e-15)
    assert found["C1"] == pytest.approx(10e-15)
    assert found["C2"] == pytest.approx(1e-15)
    assert len(changes) == 2


def test_sizes_kept_apart():
    # swapping the two sizes' couplings must change the result
    swapped = {("10", "10"): 40e-15, ("20", "20"): 10e-15}
    print("mim uncount: the two sizes' couplings swapped")
    with pytest.raises(mim_uncount.NetlistError):
        mim_uncount.uncount(NETLIST, swapped)


def test_missing_coupling_fails():
    text = NETLIST.replace("C1 top2 bot2 5e-14\n", "")
    print("mim uncount: no capacitor between the 20 um unit's plates")
    with pytest.raises(mim_uncount.NetlistError, match="no extracted capacitor"):
        mim_uncount.uncount(text, COUPLING)


def test_garbled_capacitance_fails():
    print("mim uncount: a capacitance that is no number")
    with pytest.raises(mim_uncount.NetlistError):
        mim_uncount.uncount(NETLIST.replace("25f", "25x"), COUPLING)
    with pytest.raises(mim_uncount.NetlistError):
        mim_uncount.value_farads("fF")


def test_mim_without_size_fails():
    print("mim uncount: a MIM without its length")
    with pytest.raises(mim_uncount.NetlistError, match="without w and l"):
        mim_uncount.mim_devices(NETLIST.replace(" l=20 w=20", " w=20"))


def test_units():
    assert mim_uncount.value_farads("11.4f") == pytest.approx(11.4e-15)
    assert mim_uncount.value_farads("1.2p") == pytest.approx(1.2e-12)
    assert mim_uncount.value_farads("5.1e-14") == pytest.approx(5.1e-14)


def test_lone_unit_from_magic():
    if shutil.which("magic") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("Magic or PDK_ROOT is missing")
    rc = str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc")
    small = mim_uncount.lone_coupling("11.02", "11.02", rc)
    large = mim_uncount.lone_coupling("22", "22", rc)
    print(f"mim uncount: lone 11.02 um unit {small * 1e15:.2f} fF, 22 um unit {large * 1e15:.2f} fF")
    # the plates of an 11.02 um unit couple by 11.41 fF, about 4.6 % of the device
    assert small == pytest.approx(11.4e-15, rel=0.05)
    # four times the area gives close to four times the coupling
    assert 3.5 < large / small < 4.2


def test_command_fails_on_missing_netlist(tmp_path):
    print("mim uncount: a netlist that does not exist")
    done = subprocess.run([sys.executable, str(ROOT / "scripts/mim_uncount.py"),
                           str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such netlist" in done.stderr
