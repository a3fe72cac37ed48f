#!/usr/bin/env python3
"""Extracted netlist without the MIM plates' double-counted coupling."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_LINE = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+" + MIM + r"\b(.*)$", re.I)
CAP_LINE = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}

# One unit drawn by the kit's generator, its plates labelled, extracted as
# signoff extracts a block
LONE_UNIT = """drc off
proc centre {layer} {
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    return [list [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2}] [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2}]]
}
load lone
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w %(w)s l %(l)s}]
lassign [centre mimcc] x y
box values $x $y $x $y
label top c 0 metal4
lassign [centre via3] x y
box values $x $y $x $y
label bottom c 0 metal3
select top cell
port makeall
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o lone.spice
quit -noprompt
"""


class NetlistError(Exception):
    pass


def value_farads(text):
    """A SPICE capacitance such as 11.4f or 5.1e-14, in farads."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([a-z]*)", text.strip(), re.I)
    if not match:
        raise NetlistError(f"not a capacitance: {text!r}")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return number
    if suffix in SCALE:
        return number * SCALE[suffix]
    raise NetlistError(f"unknown unit in capacitance: {text!r}")


def mim_devices(text):
    """Every MIM of a netlist as (top, bottom, w, l)."""
    devices = []
    for line in text.splitlines():
        match = MIM_LINE.match(line.strip())
        if not match:
            continue
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(4)))
        parameters = {key.lower(): value for key, value in parameters.items()}
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"MIM without w and l: {line.strip()}")
        if parameters.get("m", "1") not in ("1", "1.0"):
            raise NetlistError(f"MIM with a multiplier, which this script does not split: {line.strip()}")
        devices.append((match.group(2), match.group(3), parameters["w"], parameters["l"]))
    return devices


def lone_coupling(width, length, magic_rc):
    """Coupling that Magic extracts between the plates of one lone unit, in farads."""
    with tempfile.TemporaryDirectory(prefix="mim_uncount.") as work:
        script = Path(work) / "lone.tcl"
        script.write_text(LONE_UNIT % {"w": width, "l": length})
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magic_rc, str(script)],
                              cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=300)
        netlist = Path(work) / "lone.spice"
        if done.returncode != 0 or not netlist.is_file():
            raise NetlistError(f"Magic did not extract the lone {width} x {length} unit:\n{done.stdout[-2000:]}")
        text = netlist.read_text()
    if len(mim_devices(text)) != 1:
        raise NetlistError(f"the lone {width} x {length} unit did not extract as one MIM")
    for line in text.splitlines():
        match = CAP_LINE.match(line.strip())
        if match and {match.group(2), match.group(3)} == {"top", "bottom"}:
            return value_farads(match.group(4))
    raise NetlistError(f"no coupling between the plates of the lone {width} x {length} unit")


def uncount(text, coupling):
    """Take each MIM's plate coupling, coupling[(w, l)], out of the netlist's capacitors.

    Returns the new text and a list of (top, bottom, before, after) in farads.
    """
    owed = {}
    for top, bottom, width, length in mim_devices(text):
        pair = frozenset((top, bottom))
        if len(pair) != 2:
            continue
        owed[pair] = owed.get(pair, 0.0) + coupling[(width, length)]

    lines = text.splitlines()
    changes = []
    for index, line in enumerate(lines):
        match = CAP_LINE.match(line.strip())
        if not match:
            continue
        pair = frozenset((match.group(2), match.group(3)))
        if pair not in owed:
            continue
        before = value_farads(match.group(4))
        after = before - owed.pop(pair)
        if after < 0:
            raise NetlistError(f"{match.group(1)} between {match.group(2)} and {match.group(3)} is "
                               f"{before:.4g} F, less than the MIM coupling to remove")
        lines[index] = f"{match.group(1)} {match.group(2)} {match.group(3)} {after:.6g}"
        changes.append((match.group(2), match.group(3), before, after))
    if owed:
        missing = ", ".join(" ".join(sorted(pair)) for pair in owed)
        raise NetlistError(f"no extracted capacitor between the plates of: {missing}")
    return "\n".join(lines) + "\n", changes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="netlist from signoff extract")
    parser.add_argument("output", help="netlist to write")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("mim_uncount: PDK_ROOT is not set")
    magic_rc = Path(pdk_root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    source = Path(args.netlist)
    if not source.is_file():
        sys.exit(f"mim_uncount: no such netlist: {source}")

    try:
        text = source.read_text()
        sizes = sorted({(width, length) for _, _, width, length in mim_devices(text)})
        if not sizes:
            raise NetlistError(f"{source} has no MIM")
        coupling = {}
        for width, length in sizes:
            coupling[(width, length)] = lone_coupling(width, length, str(magic_rc))
            print(f"mim_uncount: lone {width} x {length} unit, plates coupled by "
                  f"{coupling[(width, length)] * 1e15:.3f} fF")
        result, changes = uncount(text, coupling)
    except (NetlistError, subprocess.TimeoutExpired) as error:
        sys.exit(f"mim_uncount: {error}")

    for top, bottom, before, after in changes:
        print(f"mim_uncount: {top} to {bottom}: {before * 1e15:.2f} fF -> {after * 1e15:.2f} fF")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(result)
    print(f"mim_uncount: wrote {args.output}")


if __name__ == "__main__":
    main()
