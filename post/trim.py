#!/usr/bin/env python3
"""Trim and averaging figures from the log of the trim deck."""

import argparse
import sys

from dc_levels import LSB_V, MID_CODE, LogError, code, report, take

LEVEL_TOP = 8191
# a logic output read through the bridge must sit this close to a rail
RAIL_FRACTION = 0.1


def level(values, name):
    raw = take(values, name)
    whole = round(raw)
    if abs(raw - whole) > 0.1 or not 0 <= whole <= LEVEL_TOP:
        raise LogError(f"{name} = {raw} is not a level")
    return whole


def logic(values, name, supply):
    raw = take(values, name)
    if abs(raw) < RAIL_FRACTION * supply:
        return False
    if abs(raw - supply) < RAIL_FRACTION * supply:
        return True
    raise LogError(f"{name} = {raw} V is neither low nor high")


def clip(value):
    return min(max(value, 0), LEVEL_TOP)


def figures(values, scale="250m"):
    lsb = LSB_V[scale]
    supply = take(values, "ran_vddd")
    if supply <= 0:
        raise LogError(f"ran_vddd = {supply} is not a supply")
    pedestal = take(values, "pedestal")
    if pedestal != round(pedestal) or not 0 <= pedestal <= 63:
        raise LogError(f"pedestal = {pedestal} is not a pedestal")
    pedestal = round(pedestal)

    # expected levels in 1/8 LSB, against the black code of the last calibration
    load = code(values, "load_code")
    black = code(values, "cal_code")
    group = [code(values, "group_first_code"), code(values, "group_second_code")]
    expected = {
        "cal_level": clip(8 * (black - load) + 8 * pedestal),
        "near_level": clip(8 * (code(values, "near_code") - black) + 8 * pedestal),
        "mid_level": clip(8 * (code(values, "mid_code") - black) + 8 * pedestal),
        "group_level": clip(4 * sum(group) - 8 * black + 8 * pedestal),
    }
    errors = [abs(level(values, name) - wanted) for name, wanted in expected.items()]

    # level_valid high with each new level, low inside a group
    wrong_valid = sum(not logic(values, name, supply) for name in ("cal_valid", "near_valid", "mid_valid", "group_valid"))
    wrong_valid += logic(values, "group_inside_valid", supply)

    # offset left at the level nearest black, in LSB
    step = (take(values, "near_vin") - take(values, "vblack")) / lsb
    trimmed = level(values, "near_level") / 8 - pedestal - step

    # offset of the black level before the trim
    ideal_black = (take(values, "vblack") - 0.8) / lsb + MID_CODE
    return {
        "level_errors": max(errors),
        "valid_errors": wrong_valid,
        "trimmed_offset_lsb": trimmed,
        "black_offset_lsb": black - ideal_black,
        "black_code": black,
        "group_codes_apart": abs(group[1] - group[0]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?")
    args = parser.parse_args(argv)
    return report("trim", args.log, figures)


if __name__ == "__main__":
    sys.exit(main())
