#!/usr/bin/env python3
"""Doubling error, offsets and decision-level figures from the residue decks."""

import argparse
import re
import sys

from dc_levels import LogError, read_values, report, take

# ideal decision levels lie at VMID +- Vref/4
DECISION_SIDES = ("hi", "lo")


def pairs(values):
    """Held residue before and after each amplify, with its digit."""
    found = []
    chains = sorted({int(match[1]) for match in (re.match(r"held_(\d+)_\d+$", name) for name in values) if match})
    if not chains:
        raise LogError("no held residues in the log")
    for chain in chains:
        cycles = sorted(int(name.rsplit("_", 1)[1]) for name in values if name.startswith(f"held_{chain}_"))
        if cycles != list(range(len(cycles))) or len(cycles) < 2:
            raise LogError(f"chain {chain} has held residues {cycles}")
        for cycle in cycles[1:]:
            raw = take(values, f"digit_{chain}_{cycle}")
            digit = round(raw)
            if abs(raw - digit) > 0.05 or digit not in (-1, 0, 1):
                raise LogError(f"digit_{chain}_{cycle} = {raw} is not a digit")
            before = take(values, f"held_{chain}_{cycle - 1}")
            after = take(values, f"held_{chain}_{cycle}")
            found.append((before, digit, after))
    return found


def hold_step(values):
    """Mean step from each amplify output to the residue held after it."""
    steps = []
    for name in sorted(values):
        match = re.match(r"held_(\d+)_(\d+)$", name)
        if not match or match[2] == "0":
            continue
        amplified = f"amplified_{match[1]}_{match[2]}"
        steps.append(take(values, name) - take(values, amplified))
    if not steps:
        raise LogError("no amplify output has a held residue after it")
    return sum(steps) / len(steps)


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise LogError("the held residues do not determine the fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][k] * solution[k] for k in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    return solution


def fit(points, vref):
    """Least squares of after = gain*before - digit*reference*vref + offset."""
    digits = {digit for _, digit, _ in points}
    if digits != {-1, 0, 1}:
        raise LogError(f"digits {sorted(digits)} do not cover -1, 0 and +1")
    if len(points) < 4:
        raise LogError("fewer than four held pairs")
    basis = [(before, -digit * vref, 1.0) for before, digit, _ in points]
    targets = [after for _, _, after in points]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * target for row, target in zip(basis, targets)) for i in range(3)]
    gain, reference, offset = solve(normal, right)
    residual = max(abs(target - sum(c * x for c, x in zip((gain, reference, offset), row)))
                   for row, target in zip(basis, targets))
    return gain, reference, offset, residual


def acquisition(values, before, after, gain):
    """Gain error and offset at y of one range's acquisition, from two inputs."""
    inputs = [take(values, name) for name, _ in (before, after)]
    held = [take(values, name) for _, name in (before, after)]
    if abs(inputs[1] - inputs[0]) < 1e-3:
        raise LogError("the two acquired inputs are too close for a gain")
    slope = (held[1] - held[0]) / (inputs[1] - inputs[0])
    return slope / gain - 1, held[0] - slope * inputs[0]


def figures(values):
    vref = take(values, "vref")
    if vref <= 0:
        raise LogError(f"vref = {vref} is not a reference")
    gain, reference, offset, residual = fit(pairs(values), vref)
    levels = {side: take(values, f"decision_{side}_mv") for side in DECISION_SIDES}
    worst = max(DECISION_SIDES, key=lambda side: abs(levels[side]))
    delta_1v, voff1_1v = acquisition(values, ("vin_1", "held_1_0"), ("vin_2", "held_2_0"), 1)
    delta_250m, voff1_250m = acquisition(values, ("vin_low_1", "held_low_1"), ("vin_low_2", "held_low_2"), 4)
    return {
        "epsilon_pct": (gain / 2 - 1) * 100,
        "beta_pct": (reference - 1) * 100,
        "voff2_mv": offset * 1e3,
        "voff_hold_mv": hold_step(values) * 1e3,
        "fit_residual_mv": residual * 1e3,
        "decision_error_mv": abs(levels[worst]),
        "delta_1v_pct": delta_1v * 100,
        "voff1_1v_mv": voff1_1v * 1e3,
        "delta_250m_pct": delta_250m * 100,
        "voff1_250m_mv": voff1_250m * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?")
    args = parser.parse_args(argv)
    return report("residue", args.log, figures)


if __name__ == "__main__":
    sys.exit(main())
