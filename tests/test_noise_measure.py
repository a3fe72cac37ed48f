"""Noise referral of the noise bench, run on capacitors of known kT/C noise."""

import math
import re
import sys
from pathlib import Path

import pytest

from spice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, deck  # noqa: E402

BENCH = ROOT / "benches/noise.sp"
CASE = ROOT / "tests/cases/noise_known.sp"
KT = 1.380649e-23 * 300.15
SPLIT = 100e3
TOP = 10e9

# enables that are on in each frozen phase, from the enable table of the architecture
ENABLE_TABLE = {
    "sampling_250m": "c0 s1m s1i srst s3m s2m s2i sam sai",
    "transfer_250m": "s1x s1y s3m s2x s2z sax saz",
    "hold": "s1m s1y s2m s2y s3x sam saz",
    "amplify": "s1x s1y s2x s2z s3m sam saz",
    "sampling_1v": "c0 s1m s1i srst s3m s2m s2z sam saz",
    "transfer_1v": "s1x s1y s3m s2m s2z sam saz",
}
ENABLES = "c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n sam sax sai saz s3m s3x srst".split()


def measurement():
    """The bench's own lines, from the held quantities to the end of its control block."""
    text = BENCH.read_text()
    start = text.index("* held quantities")
    return text[start:text.index(".endc", start) + len(".endc")]


def band(resistance, capacitance, low, high):
    """Noise power of a resistor across a capacitor between two frequencies."""
    corner = 2 * math.pi * resistance * capacitance
    return KT / capacitance * 2 / math.pi * (math.atan(corner * high) - math.atan(corner * low))


def expected():
    plate = band(10e3, 0.5e-12, SPLIT, TOP)
    large_plate = band(10e3, 1e-12, SPLIT, TOP)
    held = band(1e6, 1e-12, SPLIT, TOP) + band(10e3, 0.5e-12, SPLIT, TOP)
    found = {
        "sampling_uv": math.sqrt(plate / 16 + plate / 16 + large_plate / 4),
        "transfer_uv": math.sqrt(held) / 4,
        "hold_uv": math.sqrt(2 * plate / 48),
        "amplify_uv": math.sqrt(held / 48),
        "sampling_1v_uv": math.sqrt(plate),
        "transfer_1v_uv": math.sqrt(held),
        "common_uv": math.sqrt(band(1e6, 1e-12, 10, SPLIT)),
        "common_group_uv": math.sqrt(band(1e6, 1e-12, 10, 25e3)),
    }
    found = {name: 1e6 * value for name, value in found.items()}
    white = math.sqrt(sum(found[f"{phase}_uv"] ** 2 for phase in ("sampling", "transfer", "hold", "amplify")))
    white_1v = math.sqrt(found["sampling_1v_uv"] ** 2 + found["transfer_1v_uv"] ** 2
                         + 16 * found["hold_uv"] ** 2 + 16 * found["amplify_uv"] ** 2)
    found.update({
        "white_uv": white,
        "coherent_uv": 2 * found["common_uv"],
        "input_noise_uv": math.hypot(white, 2 * found["common_uv"]),
        "white_1v_uv": white_1v,
        "coherent_1v_uv": 5 * found["common_uv"],
        "input_noise_1v_uv": math.hypot(white_1v, 5 * found["common_uv"]),
    })
    return found


def run(tmp_path, case=None):
    print("noise measure: running the known capacitors")
    done = run_deck(tmp_path, "noise.sp", (case or CASE.read_text()).replace("MEASUREMENT", measurement()))
    return done, {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+\d.eE]+)\s*$", done.stdout)}


def test_known_capacitors(tmp_path):
    done, found = run(tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]
    for name, value in expected().items():
        print(f"  {name}: {found.get(name)} against {value:.4g}")
        assert found[name] == pytest.approx(value, rel=0.003), name
    assert found["y_shift_mv"] == pytest.approx(0, abs=0.01)


def test_model_figures_from_known_capacitors(tmp_path):
    done, found = run(tmp_path)
    known = expected()
    figures = blocks.noise_values(found)
    assert figures["noise_acquisition_250m_uv"] == pytest.approx(
        4 * math.hypot(known["sampling_uv"], known["transfer_uv"]), rel=0.01)
    assert figures["noise_acquisition_1v_uv"] == pytest.approx(
        math.hypot(known["sampling_1v_uv"], known["transfer_1v_uv"]), rel=0.01)
    assert figures["noise_cycle_uv"] == pytest.approx(
        math.sqrt(48) * math.hypot(known["hold_uv"], known["amplify_uv"]), rel=0.01)
    assert figures["noise_common_uv"] == pytest.approx(known["common_uv"], rel=0.01)
    assert figures["noise_common_group_uv"] == pytest.approx(known["common_group_uv"], rel=0.01)


def test_shifted_operating_point_shows(tmp_path):
    done, found = run(tmp_path, CASE.read_text().replace("vybias ybias 0 0.8", "vybias ybias 0 0.75"))
    assert found["y_shift_mv"] == pytest.approx(50, rel=0.01)


def test_missing_node_fails(tmp_path):
    done, found = run(tmp_path, CASE.read_text().replace("ct3 t3 0 0.5p\n", "").replace("rt3 t3 0 10k\n", ""))
    assert "input_noise_uv" not in found
    with pytest.raises(deck.DeckError):
        blocks.noise_values(found)


def test_configurations_follow_the_enable_table():
    text = BENCH.read_text()
    lists = {name: set(members.split()) for name, members in re.findall(r"(?m)^set on_(\w+) = \(([^)]*)\)", text)}
    assert lists == {name: set(members.split()) for name, members in ENABLE_TABLE.items()}
    every = re.search(r"(?m)^set enables = \(([^)]*)\)", text)[1].split()
    assert sorted(every) == sorted(ENABLES)
    for enable in ENABLES:
        assert re.search(rf"(?m)^v{enable} {enable} 0 0$", text), enable
