"""Linearity and trim of the model with the block parameters of one corner and sample."""

import os
import sys
import time
import zlib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks, deck, trim  # noqa: E402
from model.converter import NOISE_FIGURES, Parameters  # noqa: E402
from model.measure import linearity, range_margin  # noqa: E402

RANGES = ("1v", "250m")
# M = 4 for the averaged noise
AVERAGE = 2

# block figures printed beside the model's, for the mismatch rows
BLOCK_FIGURES = ("epsilon_pct", "beta_pct", "voff2_mv", "delta_1v_pct", "voff1_1v_mv", "delta_250m_pct",
                 "voff1_250m_mv", "ota_offset_mv", "decision_hi_mv", "decision_lo_mv", "decision_error_mv",
                 "fit_residual_mv", "voff_hold_mv") + NOISE_FIGURES


def seed(environ):
    """Seed of the model's noise from the run's mismatch sample and corner, so that a run repeats."""
    corner = deck.setting(environ, "CORNER")
    if "SIGNOFF_SEED" not in environ:
        raise deck.DeckError("SIGNOFF_SEED is not set; run this through signoff")

    # the run without mismatch has an empty seed
    text = environ["SIGNOFF_SEED"].strip()
    if text and not text.isdigit():
        raise ValueError(f"SIGNOFF_SEED = {text!r} is not a sample number")
    return (int(text or 0), zlib.crc32(corner.encode()))


def figures(block, seed=(0,)):
    """The model's linearity and trim figures of both ranges from one set of block figures."""
    params = Parameters.from_figures(blocks.model_figures(block), noise=True)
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

    # offset before and after the trim, each range with its own noise
    for index, range_name in enumerate(RANGES):
        trimmed = trim.trim(params, range_name, np.random.default_rng([*seed, index]))
        found[f"raw_offset_{range_name}_lsb"] = trimmed["raw_offset_lsb"]
        found[f"trim_residual_{range_name}_lsb"] = trimmed["trim_residual_lsb"]
    found["averaged_noise_250m_uv"] = trim.averaged_noise(params, "250m", AVERAGE) * 1e6
    return found


def main():
    start = time.process_time()
    try:
        block = blocks.parameters(os.environ, noise=True)
        missing = [name for name in BLOCK_FIGURES if name not in block]
        if missing:
            raise ValueError(f"missing figure {', '.join(missing)}")
        model = figures(block, seed(os.environ))
    except (deck.DeckError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    # print block figures, then the model's
    for name in BLOCK_FIGURES:
        print(f"{name} = {block[name]:.6g}")
    for name, value in model.items():
        print(f"{name} = {value:.6g}")
    print(f"averaged_noise_250m_uv is an estimate for M = {1 << AVERAGE} from the noise deck's figures, "
          "quantization excluded")
    print(f"linearity: {time.process_time() - start:.1f} s of CPU in Python, ngspice runs apart")
    return 0


if __name__ == "__main__":
    sys.exit(main())
