#!/usr/bin/env python3
"""Converter power on the transistors, with the sequencer's power from its gate activity."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import deck  # noqa: E402

sys.path.insert(0, str(ROOT / "post"))
from dc_levels import LogError, take  # noqa: E402

CONVERTER = ROOT / "benches/power_converter.sp"
ACTIVITY_BENCH = ROOT / "benches/power_sequencer_tb.sv"
POWER_SCRIPT = ROOT / "benches/power_sequencer.tcl"
NETLIST = ROOT / "build/sequencer_hd.v"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
LIBERTY_VOLTS = 1.80

# the converter deck runs for several minutes at full load
DECK_TIMEOUT_S = 2 * 3600
TOOL_TIMEOUT_S = 600
HALF_PERIOD_NS = 125.0


class PowerError(Exception):
    pass


def report_power(text):
    """Internal, switching, leakage and total power in W from the Total line of report_power."""
    if not re.search(r"Annotated [1-9]\d* pin activities", text):
        raise PowerError("the power report annotated no activity from the VCD")
    totals = re.findall(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text)
    if len(totals) != 1:
        raise PowerError(f"the power report has {len(totals)} Total lines, not one")
    try:
        values = [float(value) for value in totals[0]]
    except ValueError:
        raise PowerError(f"unreadable Total line: {totals[0]}") from None
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise PowerError(f"the Total line holds {values}")
    internal, switching, leakage, total = values
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise PowerError(f"the parts of the Total line do not add up to {total}")
    return {"internal_w": internal, "switching_w": switching, "leakage_w": leakage, "total_w": total}


def clock_load(text):
    """The clock net's largest capacitance in pF, from report_net clk."""
    found = re.findall(r"(?m)^Net clk\s*$(?:\n.*?)*?^\s*Total capacitance:\s*(\S+)-(\S+)\s*$", text)
    if len(found) != 1:
        raise PowerError("the report has no total capacitance of the clock net")
    try:
        least, most = (float(value) for value in found[0])
    except ValueError:
        raise PowerError(f"unreadable clock capacitance {found[0]}") from None
    if not 0 < least <= most:
        raise PowerError(f"clock capacitance {least} to {most} pF")
    return most


def run_tool(command, folder, environment=None):
    try:
        done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True,
                              timeout=TOOL_TIMEOUT_S, env=environment)
    except FileNotFoundError:
        raise PowerError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise PowerError(f"{Path(str(command[0])).name} did not finish in {TOOL_TIMEOUT_S} s") from None
    if done.returncode != 0:
        raise PowerError(f"{Path(str(command[0])).name} exited with {done.returncode}: "
                         f"{(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout + done.stderr


def sequencer_power(folder, environ=os.environ, half_period_ns=HALF_PERIOD_NS, netlist=NETLIST):
    """The sequencer's power in uW over the second conversion after reset, from gate activity and Liberty."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk = environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    cells = Path(pdk) / CELLS
    for path in (cells / "verilog/primitives.v", cells / "verilog/sky130_fd_sc_hd.v", cells / "lib" / LIBERTY,
                 Path(netlist)):
        if not path.is_file():
            raise PowerError(f"{path} is missing")

    # simulate the gate netlist, dumping the second conversion
    print("power: simulating the sequencer's gates", flush=True)
    run_tool(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", folder / "activity.vvp",
              cells / "verilog/primitives.v", cells / "verilog/sky130_fd_sc_hd.v", netlist, ACTIVITY_BENCH], folder)
    log = run_tool(["vvp", "-n", folder / "activity.vvp", f"+half_period={half_period_ns}"], folder)
    if "window of 40 clock periods ends with level" not in log:
        raise PowerError("the activity bench did not end its window with a level")

    # weigh the activity with the kit's typical Liberty
    print("power: weighing the activity with the typical Liberty", flush=True)
    environment = dict(environ, POWER_LIBERTY=str(cells / "lib" / LIBERTY), POWER_NETLIST=str(netlist),
                       POWER_VCD=str(folder / "sequencer.vcd"), POWER_PERIOD_NS=str(2 * half_period_ns))
    report = run_tool(["sta", "-no_init", "-no_splash", "-exit", POWER_SCRIPT], folder, environment)
    (folder / "power.rpt").write_text(report)
    parts = report_power(report)
    frequency = 1e9 / (2 * half_period_ns)
    clock_w = clock_load(report) * 1e-12 * LIBERTY_VOLTS ** 2 * frequency
    return {"digital_uw": parts["total_w"] * 1e6, "clock_uw": clock_w * 1e6,
            "sequencer_leakage_uw": parts["leakage_w"] * 1e6}


def figures(converter, sequencer):
    """Power of each part in uW and their total, from the converter deck's values and the sequencer's."""
    parts = {
        "analog_uw": take(converter, "analog_uw"),
        "references_uw": take(converter, "references_uw"),
        "digital_uw": take(sequencer, "digital_uw"),
        "clock_uw": take(sequencer, "clock_uw"),
    }
    for name, value in parts.items():
        if value < 0:
            raise LogError(f"{name} = {value} is negative, so the supply delivers no power")

    parts["sequencer_uw"] = parts["digital_uw"] + parts["clock_uw"]
    parts["total_uw"] = parts["analog_uw"] + parts["references_uw"] + parts["sequencer_uw"]
    if not all(math.isfinite(value) for value in parts.values()):
        raise LogError("a power figure is not a number")
    return parts


def main():
    try:
        # The sequencer's figures use the typical Liberty, which holds only at tt.
        corner = deck.setting(os.environ, "CORNER")
        if corner != "tt":
            raise PowerError(f"the sequencer's power has the typical Liberty only, not corner {corner}")
        converter = deck.run(CONVERTER, "power_converter", os.environ, supplies=("vdd", "vddd"),
                             timeout=DECK_TIMEOUT_S)
        sequencer = sequencer_power(Path(deck.setting(os.environ, "DIR")) / "power_sequencer")
        results = figures(converter, sequencer)
    except (deck.DeckError, LogError, PowerError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print("power: the sequencer's share is from its gate activity and the typical Liberty, the rest from transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
