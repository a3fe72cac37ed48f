"""Model parameters from block decks at the run's corner and mismatch sample."""

import math
import os
import sys
from pathlib import Path

from model import deck
from model.converter import NOISE_FIGURES, REQUIRED_FIGURES

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "post"))
import residue  # noqa: E402
from dc_levels import LogError  # noqa: E402

RESIDUE_DECK = ROOT / "benches/residue.sp"
DECISION_DECK = ROOT / "benches/decision_levels.sp"
NOISE_DECK = ROOT / "benches/noise.sp"

# per-cycle noise at y from the noise deck's input-referred hold and amplify
# figures, which it divided by sqrt(48) for nine cycles behind a gain of 4
CYCLE_REFERRAL = math.sqrt(48)
GAIN_250M = 4

# the noise deck's figures, every one in uV rms
NOISE_VALUES = ("sampling", "transfer", "hold", "amplify", "sampling_1v", "transfer_1v", "common", "common_group")


def residue_values(values):
    """Residue figures with the OTA offset and both decision levels."""
    try:
        figures = residue.figures(values)
        for name in ("ota_offset_mv", "decision_hi_mv", "decision_lo_mv"):
            figures[name] = residue.take(values, name)
    except LogError as error:
        raise deck.DeckError(f"residue: {error}")
    return figures


def noise_values(values):
    """The model's noise figures, in uV rms, from the noise deck's printed values."""
    try:
        found = {name: residue.take(values, f"{name}_uv") for name in NOISE_VALUES}
    except LogError as error:
        raise deck.DeckError(f"noise: {error}")
    for name, value in found.items():
        if value < 0:
            raise deck.DeckError(f"noise: {name}_uv = {value} is negative")
    if found["common_group"] > found["common"]:
        raise deck.DeckError(f"noise: common_group_uv = {found['common_group']} exceeds common_uv = "
                             f"{found['common']}, which holds it")

    # white parts above the split at y; the 250 mV transfer was printed divided by its gain
    return {
        "noise_acquisition_250m_uv": GAIN_250M * math.hypot(found["sampling"], found["transfer"]),
        "noise_acquisition_1v_uv": math.hypot(found["sampling_1v"], found["transfer_1v"]),
        "noise_cycle_uv": CYCLE_REFERRAL * math.hypot(found["hold"], found["amplify"]),
        "noise_common_uv": found["common"],
        "noise_common_group_uv": found["common_group"],
    }


def residue_figures(environ=os.environ):
    """Doubling, reference, offsets, acquisition and decision levels of one sample."""
    values = deck.run(RESIDUE_DECK, "residue", environ)
    values.update(deck.run(DECISION_DECK, "decision_levels", environ))
    return residue_values(values)


def noise_figures(environ=os.environ):
    """Noise of each phase and the OTA's common noise, in the model's terms."""
    return noise_values(deck.run(NOISE_DECK, "noise", environ))


def parameters(environ=os.environ, noise=False):
    """Every block figure, with noise when asked; model_figures picks what the model reads."""
    figures = residue_figures(environ)
    if noise:
        figures.update(noise_figures(environ))
    return figures


def model_figures(figures):
    return {name: value for name, value in figures.items() if name in REQUIRED_FIGURES + NOISE_FIGURES}
