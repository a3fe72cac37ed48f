#!/usr/bin/env python3
"""DC-level figures of the whole converter from the log of a dc_levels deck."""

import argparse
import math
import os
import re
import sys

LEVELS = 6
LSB_V = {"1v": 1.0 / 1024, "250m": 0.25 / 1024}
# centre of code 512 above VMID, from code = (S + 1024) >> 1
MID_CODE = 511.75


class LogError(Exception):
    pass


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*([a-z_]\w*)\s*=\s*(\S+)", line, re.I)
        if not match:
            continue
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            values[match[1].lower()] = math.nan
    return values


def take(values, name):
    if name not in values:
        raise LogError(f"{name} is missing from the log")
    value = values[name]
    if not math.isfinite(value):
        raise LogError(f"{name} is not a number")
    return value


def code(values, name):
    raw = take(values, name)
    whole = round(raw)
    if abs(raw - whole) > 0.1 or not 0 <= whole <= 1023:
        raise LogError(f"{name} = {raw} is not a code")
    return whole


def figures(values, scale):
    lsb = LSB_V[scale]
    vmid = take(values, "vmid")
    inputs = [take(values, f"level{n}_vin") for n in range(1, LEVELS + 1)]
    codes = [code(values, f"level{n}_code") for n in range(1, LEVELS + 1)]

    # fit a line in LSB units
    steps = [(vin - vmid) / lsb for vin in inputs]
    count = len(steps)
    mean_step = sum(steps) / count
    mean_code = sum(codes) / count
    spread = sum((step - mean_step) ** 2 for step in steps)
    if spread == 0:
        raise LogError("the levels are all at one input")
    slope = sum((step - mean_step) * (value - mean_code) for step, value in zip(steps, codes)) / spread
    intercept = mean_code - slope * mean_step
    errors = [value - (intercept + slope * step) for step, value in zip(steps, codes)]

    return {
        "error_lsb": max(abs(error) for error in errors),
        "offset_lsb": intercept - MID_CODE,
        "gain_error_pct": (slope - 1) * 100,
        "over_code": code(values, "over_code"),
        "under_code": code(values, "under_code"),
        "lowest_code": min(codes),
        "highest_code": max(codes),
    }


def report(tool, log, compute):
    """Print the figures that compute draws from a log's values; 1 when the log is missing or short."""
    log = log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(log, errors="replace") as handle:
            results = compute(read_values(handle.read()))
    except (OSError, LogError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("scale", choices=sorted(LSB_V))
    parser.add_argument("log", nargs="?")
    args = parser.parse_args(argv)
    return report("dc_levels", args.log, lambda values: figures(values, args.scale))


if __name__ == "__main__":
    sys.exit(main())
