"""Edge-order measurement of the phase generator benches, run on edges at known times."""

import re
from pathlib import Path

import pytest

from spice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/phase_gen_loaded.sp"
TIMING = ROOT / "benches/phase_gen_timing.sp"
CASE = ROOT / "tests/cases/phase_known.sp"
FIGURES = ("nonoverlap_ns", "early_to_middle_ns", "middle_to_late_ns", "close_delay_ns", "open_delay_ns")
ENABLES = ("c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n "
           "sam sax sai saz s3m s3x srst").split()

# ph2 edges (ns) of the benches, with the enables that open and close at each
EDGES = [
    (150, True, {"early": ["s1m", "s2m"], "middle": ["s3x"], "late": ["s2y"]},
     {"early": ["s3m"], "middle": ["s1x", "s2x"], "late": ["s2p"]}),
    (200, False, {"middle": ["s1x", "s2x"], "late": ["s2p", "s1y"]},
     {"early": ["s1m", "s2m", "srst"], "late": ["c0", "s1i", "s2z"]}),
    (250, True, {"early": ["s1m", "srst"], "late": ["c0", "s1i", "s2z"]},
     {"middle": ["s1x"], "late": ["s1y", "s2z"]}),
    (300, False, {"early": ["s3m"], "middle": ["s1x"], "late": ["s2z"]},
     {"early": ["s1m"], "middle": ["s3x"], "late": ["s2y"]}),
    (350, True, {"early": ["s1m", "s2m"], "middle": ["s3x"], "late": ["s2y"]},
     {"early": ["s3m"], "middle": ["s1x", "s2x"], "late": ["s2n"]}),
    (400, False, {"middle": ["s1x", "s2x"], "late": ["s2n", "s1y", "saz"]},
     {"early": ["s1m", "s2m", "srst"], "late": ["c1", "s1i", "s2i", "sai"]}),
    (450, True, {"early": ["s1m", "s2m", "sam", "srst"], "late": ["c1", "s1i", "s2i", "sai"]},
     {"middle": ["s1x", "s2x", "sax"], "late": ["s1y", "s2z", "saz"]}),
    (500, False, {"early": ["s3m"], "middle": ["s1x", "s2x", "sax"], "late": ["s2z"]},
     {"early": ["s1m", "s2m", "sam"], "middle": ["s3x"], "late": ["s2y"]}),
    (550, True, {"early": ["s1m", "s2m"], "middle": ["s3x"], "late": ["s2y"]},
     {"early": ["s3m"], "middle": ["s1x", "s2x"], "late": ["s2z"]}),
]

# Each copy's delay after the ph2 edge (ns) in the nominal set
OPEN = {"early": 1.0, "middle": 2.5, "late": 4.0}
CLOSE = {"early": 8.0, "middle": 8.3, "late": 8.6}


def nominal():
    """Times for every (edge, enable, direction), the ph2 crossing 0.3 ns after each edge."""
    times = {}
    for k, (start, _, opening, closing) in enumerate(EDGES):
        times[k, "ph2"] = start + 0.3
        for copy, names in opening.items():
            for offset, name in enumerate(names):
                times[k, name, "off"] = start + OPEN[copy] + 0.05 * offset
        for copy, names in closing.items():
            for offset, name in enumerate(names):
                times[k, name, "on"] = start + CLOSE[copy] + 0.05 * offset
    return times


def sources(times, drop=()):
    """PWL sources that step at the given times; an enable with no step stays low."""
    lines = []
    ph2 = [0.0]
    for k, (start, rise, _, _) in enumerate(EDGES):
        ph2.append(times[k, "ph2"])
    level = 0
    points = ["0 0"]
    for when in ph2[1:]:
        points += [f"{when:.3f}n {level}", f"{when + 0.2:.3f}n {1.8 - level}"]
        level = 1.8 - level
    lines.append("vph2 ph2 0 pwl(" + " ".join(points) + ")")
    for name in ENABLES:
        if name in drop:
            continue
        steps = sorted((when, direction) for key, when in times.items()
                       if len(key) == 3 and key[1] == name for direction in [key[2]])
        level = 1.8 if steps and steps[0][1] == "off" else 0.0
        points = [f"0 {level}"]
        for when, direction in steps:
            after = 0.0 if direction == "off" else 1.8
            points += [f"{when:.3f}n {level}", f"{when + 0.2:.3f}n {after}"]
            level = after
        lines.append(f"v{name} {name} 0 pwl(" + " ".join(points) + ")")
    return "\n".join(lines)


def expected(times):
    gaps, early_middle, middle_late, closes, opens = [], [], [], [], []
    for k, (_, _, opening, closing) in enumerate(EDGES):
        off = {copy: [times[k, name, "off"] for name in names] for copy, names in opening.items()}
        on = [times[k, name, "on"] for names in closing.values() for name in names]
        last_off = max(max(values) for values in off.values())
        gaps.append(min(on) - last_off)
        closes.append(min(on) - times[k, "ph2"])
        opens.append(last_off - times[k, "ph2"])
        if "early" in off and "middle" in off:
            early_middle.append(min(off["middle"]) - max(off["early"]))
        if "middle" in off and "late" in off:
            middle_late.append(min(off["late"]) - max(off["middle"]))
    return {"nonoverlap_ns": min(gaps), "early_to_middle_ns": min(early_middle),
            "middle_to_late_ns": min(middle_late), "close_delay_ns": max(closes), "open_delay_ns": max(opens)}


def measurement():
    """The bench's own lines, from the saved nodes to the last figure."""
    text = BENCH.read_text()
    start = text.index(".save v(ph2)")
    return text[start:text.index("\n.end", start)]


def run(tmp_path, times, drop=()):
    deck = CASE.read_text().replace("SOURCES", sources(times, drop)).replace("MEASUREMENT", measurement())
    done = run_deck(tmp_path, "phase.sp", deck, timeout=120)
    found = re.findall(r"(?m)^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", done.stdout, re.I)
    return done, {name.lower(): float(value) for name, value in found}


def shifted(**moves):
    """The nominal set with some crossings moved, given as EDGE_ENABLE_DIRECTION=ns."""
    times = nominal()
    for key, delta in moves.items():
        edge, name, direction = key.split("_")
        times[int(edge[1:]) - 1, name, direction] += delta
    return times


CASES = {
    "nominal": nominal(),
    # each worst on another edge and copy, with the others left as they are
    "worst_elsewhere": shifted(e3_s1x_on=-3.0, e8_sax_off=-1.1, e6_saz_off=-1.0, e2_s1y_off=1.5,
                               e9_s3m_on=2.0, e9_s1x_on=2.0, e9_s2x_on=2.0, e9_s2z_on=2.0),
}


def test_timing_bench_uses_the_loaded_deck():
    print("phase timing measure: checking that the converter's bench is the loaded deck")
    assert re.search(r"(?m)^\.include phase_gen_loaded\.sp\s*$", TIMING.read_text())


@pytest.mark.parametrize("name", CASES)
def test_known_edges(tmp_path, name):
    print(f"phase timing measure: {name} edges")
    done, found = run(tmp_path, CASES[name])
    assert done.returncode == 0, done.stdout[-2000:]
    for figure, value in expected(CASES[name]).items():
        assert found[figure] == pytest.approx(value, abs=0.02), figure


def test_worst_moves_with_the_edges():
    # the second set must change every figure, or it tests nothing new
    first, second = expected(CASES["nominal"]), expected(CASES["worst_elsewhere"])
    assert all(abs(first[name] - second[name]) > 0.5 for name in FIGURES)


def test_overlap_reads_negative(tmp_path):
    print("phase timing measure: s2x closing before s2y has opened")
    times = shifted(e9_s2x_on=-5.0)
    done, found = run(tmp_path, times)
    assert expected(times)["nonoverlap_ns"] < 0
    assert found["nonoverlap_ns"] == pytest.approx(expected(times)["nonoverlap_ns"], abs=0.02)


def test_swapped_copies_read_negative(tmp_path):
    print("phase timing measure: s3x opening before s1m")
    times = shifted(e1_s3x_off=-2.0)
    done, found = run(tmp_path, times)
    assert expected(times)["early_to_middle_ns"] < 0
    assert found["early_to_middle_ns"] == pytest.approx(expected(times)["early_to_middle_ns"], abs=0.02)


@pytest.mark.parametrize("drop, lost", [("s2p", "e1_s2p_on"), ("s3m", "e1_s3m_on"), ("sax", "e7_sax_on")])
def test_missing_enable_fails(tmp_path, drop, lost):
    # A lost edge must void a figure, not leave an old value in a min() or max()
    print(f"phase timing measure: without {drop}")
    done, found = run(tmp_path, nominal(), drop=(drop,))
    assert re.search(rf"meas\w* tran {lost}\b.*failed|{lost}.*failed", done.stdout + done.stderr, re.I)
    assert any(name not in found or abs(found[name]) > 1e6 for name in FIGURES)


def test_late_edge_fails(tmp_path):
    # an enable that opens after the window is as good as missing
    print("phase timing measure: s2y opening 40 ns late")
    done, found = run(tmp_path, shifted(e1_s2y_off=40.0))
    assert re.search(r"e1_s2y_off.*failed", done.stdout + done.stderr, re.I)
