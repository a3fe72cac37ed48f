"""DC levels on the transistors, then the model without noise on the same inputs."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, deck  # noqa: E402
from model.converter import Parameters, convert  # noqa: E402

sys.path.insert(0, str(ROOT / "post"))
import dc_levels  # noqa: E402

DECKS = {"1v": ROOT / "benches/dc_levels_1v.sp", "250m": ROOT / "benches/dc_levels_250m.sp"}

# a DC-level deck runs for about 20 minutes, so it gets a long leash
DECK_TIMEOUT_S = 3 * 3600


def compare(values, block, range_name):
    """Largest code difference between the model and the transistors over the six levels."""
    vmid = dc_levels.take(values, "vmid")
    inputs = np.array([dc_levels.take(values, f"level{n}_vin") - vmid for n in range(1, dc_levels.LEVELS + 1)])
    codes = np.array([dc_levels.code(values, f"level{n}_code") for n in range(1, dc_levels.LEVELS + 1)])
    model = convert(inputs, Parameters.from_figures(blocks.model_figures(block)), range_name)
    return model, int(np.max(np.abs(model - codes)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("range_name", choices=sorted(DECKS))
    args = parser.parse_args(argv)

    try:
        values = deck.run(DECKS[args.range_name], f"dc_levels_{args.range_name}", os.environ,
                          supplies=("vdd", "vddd"), timeout=DECK_TIMEOUT_S)
        transistors = dc_levels.figures(values, args.range_name)
        block = blocks.parameters(os.environ)
        model, difference = compare(values, block, args.range_name)
    except (deck.DeckError, dc_levels.LogError, ValueError) as error:
        print(f"dc_levels_{args.range_name}: {error}", file=sys.stderr)
        return 1

    # print the transistor figures, then the model's codes beside them
    for name, value in transistors.items():
        print(f"{name} = {value:.6g}")
    for level, code in enumerate(model, 1):
        print(f"level{level}_code = {dc_levels.code(values, f'level{level}_code')}")
        print(f"level{level}_model_code = {code}")
    print(f"model_code_diff_lsb = {difference}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
