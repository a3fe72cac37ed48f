"""Linearity of the model with the block parameters of one corner and sample."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks, deck  # noqa: E402
from model.converter import Parameters  # noqa: E402
from model.measure import linearity, range_margin  # noqa: E402

RANGES = ("1v", "250m")

# block figures printed beside the model's, for the mismatch rows
BLOCK_FIGURES = ("epsilon_pct", "beta_pct", "voff2_mv", "delta_1v_pct", "voff1_1v_mv", "delta_250m_pct",
                 "voff1_250m_mv", "ota_offset_mv", "decision_hi_mv", "decision_lo_mv", "decision_error_mv",
                 "fit_residual_mv")


def figures(block):
    """The model's linearity figures of both ranges from one set of block figures."""
    params = Parameters.from_figures(blocks.model_figures(block))
    found = {}
    margins = []
    for range_name in RANGES:
        result = linearity(params, range_name)
        found[f"dnl_{range_name}_lsb"] = result["dnl_lsb"]
        found[f"inl_{range_name}_lsb"] = result["inl_lsb"]
        found[f"missing_codes_{range_name}"] = len(result["missing_codes"])
        margin = range_margin(params, range_name)
        found[f"range_margin_{range_name}_codes"] = margin
        margins.append(margin)
    found["range_margin_codes"] = min(margins)
    return found


def main():
    start = time.process_time()
    try:
        block = blocks.parameters(os.environ)
        model = figures(block)
    except (deck.DeckError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    # print block figures, then the model's
    for name in BLOCK_FIGURES:
        print(f"{name} = {block[name]:.6g}")
    for name, value in model.items():
        print(f"{name} = {value:.6g}")
    print(f"linearity: {time.process_time() - start:.1f} s of CPU in Python, ngspice runs apart")
    return 0


if __name__ == "__main__":
    sys.exit(main())
