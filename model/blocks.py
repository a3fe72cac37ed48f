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

# The noise deck covers the 250 mV range only. In the 1.0 V range C1 alone
# samples, a quarter of the capacitance, so its kT/C doubles in rms; the
# transfer is taken at its 250 mV figure at y, which has the lower feedback
# factor and so the larger share of OTA noise.
SAMPLING_1V_SCALE = 2


def residue_figures(environ=os.environ):
    """Doubling, reference, offsets, acquisition and decision levels of one sample."""
    values = deck.run(RESIDUE_DECK, "residue", environ)
    values.update(deck.run(DECISION_DECK, "decision_levels", environ))
    try:
        figures = residue.figures(values)
        for name in ("ota_offset_mv", "decision_hi_mv", "decision_lo_mv"):
            figures[name] = residue.take(values, name)
    except LogError as error:
        raise deck.DeckError(f"residue: {error}")
    return figures


def noise_figures(environ=os.environ):
    """Noise of each phase, as volts rms at y, in the model's terms."""
    values = deck.run(NOISE_DECK, "noise", environ)
    try:
        sampling, transfer, hold, amplify = (residue.take(values, f"{phase}_uv")
                                             for phase in ("sampling", "transfer", "hold", "amplify"))
    except LogError as error:
        raise deck.DeckError(f"noise: {error}")
    transfer_at_y = GAIN_250M * transfer
    return {
        "noise_acquisition_250m_uv": GAIN_250M * math.hypot(sampling, transfer),
        "noise_acquisition_1v_uv": math.hypot(SAMPLING_1V_SCALE * sampling, transfer_at_y),
        "noise_cycle_uv": CYCLE_REFERRAL * math.hypot(hold, amplify),
    }


def parameters(environ=os.environ, noise=False):
    """Every block figure, with noise when asked; model_figures picks what the model reads."""
    figures = residue_figures(environ)
    if noise:
        figures.update(noise_figures(environ))
    return figures


def model_figures(figures):
    return {name: value for name, value in figures.items() if name in REQUIRED_FIGURES + NOISE_FIGURES}
