"""Sequencer RTL, cosimulation and gate netlist tests."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from command_case import figures, run, tool

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
TRIM = ROOT / "rtl" / "black_level.sv"
WRAPPER = ROOT / "rtl" / "sequencer_cosim.sv"
SMOKE_BENCH = ROOT / "tests" / "rtl" / "sequencer_smoke_tb.sv"
COSIM_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
NETLISTER = ROOT / "scripts" / "seq_netlist.py"
SYNTH_SCRIPT = ROOT / "rtl" / "synth.tcl"

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


def build_smoke_bench(folder, rtl=RTL):
    output = folder / "smoke.vvp"
    result = run([tool("iverilog"), "-g2012", "-o", output, rtl, TRIM, SMOKE_BENCH], folder, 60)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def run_smoke_bench(folder, rtl=RTL):
    image = build_smoke_bench(folder, rtl)
    return run([tool("vvp"), "-n", image], folder, 120)


# RTL smoke bench

def test_smoke_bench_passes(tmp_path):
    result = run_smoke_bench(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "sequencer smoke: PASSED" in result.stdout
    assert re.search(r"\b0 failures\b", result.stdout)


@pytest.mark.parametrize("original, slip", [
    # acq1 rises a tick early
    ("cycle9_tick2  = cycle == 4'd9 && tick == 2'd2",
     "cycle9_tick2  = cycle == 4'd9 && tick == 2'd1"),
    # digit 10 of -1 is dropped
    ("assign code_next = digit_neg ?", "assign code_next = 1'b0 ?"),
    # strobe on the rising edge
    ("always_ff @(negedge clk or negedge rst_n)", "always_ff @(posedge clk or negedge rst_n)"),
])
def test_smoke_bench_catches_slip(tmp_path, original, slip):
    source = RTL.read_text()
    assert source.count(original) == 1
    broken = tmp_path / "sequencer_slip.sv"
    broken.write_text(source.replace(original, slip))
    result = run_smoke_bench(tmp_path, broken)
    assert result.returncode != 0
    assert "FAIL" in result.stdout


# Cosimulation deck

COSIM_EXPECTED = {
    "reset_acq1": 1.8,
    "reset_csel0": 1.8,
    "reset_strobe": 0.0,
    "reset_ph2": 0.0,
    "code_first": 748,
    "code_second": 378,
    "first_valid": 0.0,
    "first_col0": 0.0,
    "first_range": 0.0,
    "second_valid": 1.8,
    "second_col0": 1.8,
    "second_range": 1.8,
    "level_second": 3328,
    "first_level_valid": 0.0,
    "second_level_valid": 1.8,
}

# Clock edges of the deck, each output allowed 5 ns of delay
COSIM_EDGES = {
    "t_acq2_rise": 1.25e-6,
    "t_acq1_fall": 1.75e-6,
    "t_strobe_rise": 2.125e-6,
    "t_dp_rise": 2.25e-6,
    "t_rlow_rise": 2.25e-6,
    "t_strobe_fall": 2.375e-6,
    "t_csel1_rise": 10.75e-6,
}


def prepare_cosim(folder):
    if str(folder) != str(folder).lower():
        pytest.fail(f"ngspice lowercases sim_args, so {folder} can't hold the image")
    build = folder / "build"
    build.mkdir()
    result = run([tool("iverilog"), "-g2012", "-o", build / "sequencer_cosim.vvp", RTL,
                  TRIM, WRAPPER], folder, 60)
    assert result.returncode == 0, result.stdout + result.stderr
    deck = folder / "cosim_smoke.sp"
    deck.write_text(COSIM_DECK.read_text().replace("$ROOT", str(folder)))
    (folder / ".spiceinit").write_text(SPICEINIT)
    return deck


def test_cosim_smoke_deck(tmp_path):
    deck = prepare_cosim(tmp_path)
    result = run([tool("ngspice"), "-b", deck.name], tmp_path, 120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    print({name: values.get(name) for name in [*COSIM_EXPECTED, *COSIM_EDGES]})
    for name, expected in COSIM_EXPECTED.items():
        assert name in values, f"{name} missing from the ngspice output"
        assert values[name] == pytest.approx(expected, abs=1e-3), name
    for name, edge in COSIM_EDGES.items():
        assert name in values, f"{name} missing from the ngspice output"
        assert edge < values[name] < edge + 5e-9, f"{name} = {values[name]}"


def test_cosim_deck_names_project_image():
    text = COSIM_DECK.read_text()
    assert 'sim_args=["$ROOT/build/sequencer_cosim.vvp"]' in text
    assert ".temp" not in text.lower()


# Gate netlist generator

CELLS = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR
+ Q
.ends
"""


def small_design():
    return {"modules": {"sequencer": {
        "ports": {
            "clk": {"direction": "input", "bits": [2]},
            "rst_n": {"direction": "input", "bits": [3]},
            "q": {"direction": "output", "bits": [4, 5]},
        },
        "cells": {
            "$abc$1": {"type": "sky130_fd_sc_hd__inv_1",
                       "connections": {"A": [4], "Y": [6]}},
            "$abc$2": {"type": "sky130_fd_sc_hd__dfrtp_1",
                       "connections": {"CLK": [2], "D": [6], "RESET_B": [3], "Q": [4]}},
            "$abc$3": {"type": "sky130_fd_sc_hd__dfrtp_1",
                       "connections": {"CLK": [2], "D": ["1"], "RESET_B": [3], "Q": [5]}},
        },
        "netnames": {
            "toggle_next": {"hide_name": 0, "bits": [6]},
        },
    }}}


def run_netlister(folder, design, cells=CELLS):
    source = folder / "design.json"
    source.write_text(json.dumps(design))
    library = folder / "cells.spice"
    library.write_text(cells)
    output = folder / "out.spice"
    result = run([sys.executable, NETLISTER, source, output, "--cells", library], folder, 60)
    return result, output


def test_netlister_orders_pins_as_the_kit(tmp_path):
    result, output = run_netlister(tmp_path, small_design())
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    lines = text.splitlines()
    assert "generated by scripts/seq_netlist.py" in lines[0]
    assert ".subckt sequencer_hd clk rst_n q0 q1 vddd vssd" in text
    assert "x1 q0 vssd vssd vddd vddd toggle_next sky130_fd_sc_hd__inv_1" in text
    assert "x2 clk toggle_next rst_n vssd vssd vddd vddd q0 sky130_fd_sc_hd__dfrtp_1" in text
    assert "x3 clk vddd rst_n vssd vssd vddd vddd q1 sky130_fd_sc_hd__dfrtp_1" in text
    assert text.rstrip().endswith(".ends sequencer_hd")


def test_netlister_rejects_unknown_cell(tmp_path):
    design = small_design()
    design["modules"]["sequencer"]["cells"]["$abc$1"]["type"] = "sky130_fd_sc_hd__nand9_1"
    result, output = run_netlister(tmp_path, design)
    assert result.returncode != 0
    assert "nand9" in result.stderr
    assert not output.exists()


def test_netlister_rejects_missing_pin(tmp_path):
    design = small_design()
    del design["modules"]["sequencer"]["cells"]["$abc$2"]["connections"]["RESET_B"]
    result, _ = run_netlister(tmp_path, design)
    assert result.returncode != 0
    assert "RESET_B" in result.stderr


def test_netlister_rejects_garbled_input(tmp_path):
    source = tmp_path / "design.json"
    source.write_text('{"modules": {"sequencer": ')
    library = tmp_path / "cells.spice"
    library.write_text(CELLS)
    result = run([sys.executable, NETLISTER, source, tmp_path / "out.spice", "--cells",
                  library], tmp_path, 60)
    assert result.returncode != 0


def test_netlister_rejects_missing_file(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(CELLS)
    result = run([sys.executable, NETLISTER, tmp_path / "none.json", tmp_path / "out.spice",
                  "--cells", library], tmp_path, 60)
    assert result.returncode != 0


# Synthesised netlist

@pytest.fixture(scope="module")
def synthesised(tmp_path_factory):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    folder = tmp_path_factory.mktemp("synth")
    build = folder / "build"
    environment = dict(os.environ, BUILD_DIR=str(build), TMPDIR="/tmp")
    print("running: yosys -c", SYNTH_SCRIPT, flush=True)
    try:
        synthesis = subprocess.run([tool("yosys"), "-q", "-c", SYNTH_SCRIPT], cwd=folder,
                                   env=environment, capture_output=True, text=True,
                                   timeout=300)
    except subprocess.TimeoutExpired:
        pytest.fail("yosys did not finish within 300 s")
    assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr

    netlist = build / "sequencer_hd.spice"
    result = run([sys.executable, NETLISTER, build / "sequencer_hd.json", netlist], folder, 60)
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    return {"pdk": Path(pdk), "verilog": build / "sequencer_hd.v", "spice": netlist}


def test_gate_netlist_passes_smoke_bench(tmp_path, synthesised):
    models = synthesised["pdk"] / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    image = tmp_path / "gates.vvp"
    result = run([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", image,
                  models / "primitives.v", models / "sky130_fd_sc_hd.v",
                  synthesised["verilog"], SMOKE_BENCH], tmp_path, 120)
    assert result.returncode == 0, result.stdout + result.stderr
    result = run([tool("vvp"), "-n", image], tmp_path, 300)
    print(result.stdout[-400:])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "sequencer smoke: PASSED" in result.stdout


def test_gate_netlist_uses_kit_cells_only(synthesised):
    text = synthesised["spice"].read_text()
    assert "generated by scripts/seq_netlist.py" in text.splitlines()[0]
    lines = text.replace("\n+", " ").splitlines()
    cells = [line.split()[-1] for line in lines if line.startswith("x")]
    assert cells
    assert all(cell.startswith("sky130_fd_sc_hd__") for cell in cells)
    assert not any("lpflow" in cell for cell in cells)


# The kit's latches lose their state in ngspice at the default trtol of 7, which
# reads as a stuck tick counter, so the deck sets trtol=1 as d_cosim decks do.
GATE_DECK = """\
sequencer_hd transistor-level check
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {netlist}
.param vddd=1.8
.options klu trtol=1
vdd vddd 0 {{vddd}}
vss vssd 0 0
vclk clk_src 0 pulse(0 {{vddd}} 0 2n 2n 123n 250n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1.06u 0 1.062u {{vddd}})
rrst rst_src rst_n 50
vrange range_src 0 pwl(0 0 1.5u 0 1.502u {{vddd}})
rrange range_src range_low 50
vhi hi_src 0 pwl(0 0 2.145u 0 2.147u {{vddd}} 3.145u {{vddd}} 3.147u 0 5.145u 0
+ 5.147u {{vddd}} 7.145u {{vddd}} 7.147u 0 10.145u 0 10.147u {{vddd}} 10.895u {{vddd}}
+ 10.897u 0)
rhi hi_src cmp_hi 50
vlo lo_src 0 pwl(0 0 4.145u 0 4.147u {{vddd}} 5.145u {{vddd}} 5.147u 0 8.145u 0
+ 8.147u {{vddd}} 9.145u {{vddd}} 9.147u 0 10.895u 0 10.897u {{vddd}})
rlo lo_src cmp_lo 50
* cal, cal_shift, average and pedestal tied low
xseq clk rst_n range_low vssd vssd vssd vssd vssd vssd vssd vssd vssd vssd vssd vssd
+ cmp_hi cmp_lo ph2 acq1 acq2 rlow dp dn csel0 csel1 csel2 csel3
+ strobe code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_valid code_col0
+ code_col1 code_range level0 level1 level2 level3 level4 level5 level6 level7 level8
+ level9 level10 level11 level12 level_valid vddd vssd sequencer_hd
.control
save strobe acq1 ph2 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 vdd#branch
tran 1n 11.2u 0 10n
meas tran t_strobe_rise when v(strobe)=0.9 rise=1
meas tran t_acq1_fall when v(acq1)=0.9 fall=1
meas tran t_ph2_fall when v(ph2)=0.9 fall=1
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran bit$bit find v(code$bit) at=11.125u
  let code = code + weight * (bit$bit gt 0.9)
  let weight = 2 * weight
end
meas tran supply_current avg i(vdd) from=1.2u to=11.2u
let power_uw = -supply_current * 1.8e6
print code power_uw
.endc
.end
"""


# The netlist with the black-level trim has about 870 cells, and this deck
# takes about half an hour on one core.
def test_gate_netlist_converts_like_rtl(tmp_path, synthesised):
    deck = tmp_path / "gate.sp"
    deck.write_text(GATE_DECK.format(pdk=synthesised["pdk"], netlist=synthesised["spice"]))
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    result = run([tool("ngspice"), "-b", deck.name], tmp_path, 4800)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    print({name: values.get(name) for name in ("code", "t_strobe_rise", "t_acq1_fall",
                                               "t_ph2_fall", "power_uw")})
    assert values.get("code") == 748
    assert 2.125e-6 < values["t_strobe_rise"] < 2.125e-6 + 5e-9
    assert 1.75e-6 < values["t_acq1_fall"] < 1.75e-6 + 5e-9
    assert 2.0e-6 < values["t_ph2_fall"] < 2.0e-6 + 5e-9
