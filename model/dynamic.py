"""SNDR of the model with noise, with the block parameters of one corner and sample."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks, deck  # noqa: E402
from model.converter import NOISE_FIGURES, REQUIRED_FIGURES, Parameters  # noqa: E402
from model.measure import sndr  # noqa: E402

SEED = 20261220


def figures(block):
    """SNDR of the 1.0 V range with every noise figure of the block decks."""
    params = Parameters.from_figures(blocks.model_figures(block), noise=True)
    return sndr(params, "1v", np.random.default_rng(SEED))


def main():
    try:
        block = blocks.parameters(os.environ, noise=True)
        result = figures(block)
    except (deck.DeckError, ValueError) as error:
        print(f"dynamic: {error}", file=sys.stderr)
        return 1

    for name in REQUIRED_FIGURES + NOISE_FIGURES:
        print(f"{name} = {block[name]:.6g}")
    print("sndr_1v_db is the model's, with noise estimated from .noise of frozen phases")
    print(f"sndr_1v_db = {result['sndr_db']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
