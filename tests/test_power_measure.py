"""Power measurement of the power bench, on loads of known power and on the sequencer's gates."""

import os
import re
import sys
from pathlib import Path

import pytest

from spice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "post"))
import power  # noqa: E402
from dc_levels import LogError  # noqa: E402

DECKS = {"converter": ROOT / "benches/power_converter.sp", "sequencer": ROOT / "benches/power_sequencer.sp"}
CASE = ROOT / "tests/cases/power_known.sp"

# 1.8 V on 18k and 36k, 100 uA from each reference counted at 1.8 V, the
# 5 uA bias at 1.8 V, and a 50 % clock of 1.8 V on 1.8 kohm
EXPECTED = {
    "analog_uw": 180.0,
    "references_uw": 3 * 180.0 + 9.0,
    "digital_uw": 90.0,
    "clock_uw": 900.0,
}


def measurement(deck):
    """A deck's own lines, from the saved vectors to its last measure."""
    text = DECKS[deck].read_text()
    start = text.index("* Average the second conversion")
    return text[start:text.index("\n.end", start)]


def run(tmp_path, deck, case=None):
    print(f"power measure: running the known loads through the {deck} deck's measures")
    folder = tmp_path / deck
    folder.mkdir()
    done = run_deck(folder, "power.sp", (case or CASE.read_text()).replace("MEASUREMENT", measurement(deck)))
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+\d.eE]+)", done.stdout)}
    return done, found


def test_known_loads_of_both_decks(tmp_path):
    converter = run(tmp_path, "converter")[1]
    sequencer = run(tmp_path, "sequencer")[1]
    for name, value in EXPECTED.items():
        assert {**converter, **sequencer}[name] == pytest.approx(value, rel=0.02), name
    result = power.figures(converter, sequencer)
    assert result["sequencer_uw"] == pytest.approx(990.0, rel=0.02)
    assert result["total_uw"] == pytest.approx(sum(EXPECTED.values()), rel=0.02)


def test_absorbed_reference_current_still_costs_power(tmp_path):
    # vrefn pulled up from vrefp takes current in, which its buffer must sink from vdda's budget
    case = CASE.read_text().replace("rrefnload vrefn 0 2900", "rrefnload vrefp vrefn 10k")
    found = run(tmp_path, "converter", case)[1]
    through = 1e6 * 1.0 / 10.2e3
    assert found["references_uw"] == pytest.approx(1.8 * (100 + (100 + through) + through) + 9.0, rel=0.03)


def test_missing_supply_fails(tmp_path):
    done, found = run(tmp_path, "sequencer", CASE.read_text().replace("vddd vddd 0 {vddd}\n", ""))
    assert "sequencer_uw" not in found


@pytest.mark.parametrize("name", ["analog_uw", "digital_uw"])
def test_negative_or_missing_part_fails(name):
    converter = {"analog_uw": 100.0, "references_uw": 10.0}
    sequencer = {"digital_uw": 20.0, "clock_uw": 5.0}
    changed = {**converter, **sequencer, name: -1.0}
    with pytest.raises(LogError, match=name):
        power.figures({key: changed[key] for key in converter}, {key: changed[key] for key in sequencer})
    del changed[name]
    with pytest.raises(LogError, match=name):
        power.figures({key: changed[key] for key in converter if key in changed},
                      {key: changed[key] for key in sequencer if key in changed})


def test_parts_add_up_in_either_deck_order():
    converter = {"analog_uw": 100.0, "references_uw": 12.0}
    sequencer = {"digital_uw": 25.0, "clock_uw": 3.0}
    result = power.figures(converter, sequencer)
    assert result["sequencer_uw"] == 28.0
    assert result["total_uw"] == 140.0


# Sequencer power from gate activity

REPORT = (ROOT / "tests/cases/sequencer_power.rpt").read_text()


def test_report_of_the_case():
    parts = power.report_power(REPORT)
    print("sequencer power case:", parts)
    assert parts["total_w"] == pytest.approx(2.612956e-05, rel=1e-6)
    assert parts["internal_w"] > parts["switching_w"] > parts["leakage_w"] > 0
    assert power.clock_load(REPORT) == pytest.approx(0.26, abs=0.01)


@pytest.mark.parametrize("old, new", [("Total  ", "Totals "), ("Annotated", "Read"), ("e-05", "e-0x")])
def test_garbled_report_fails(old, new):
    assert old in REPORT
    with pytest.raises(power.PowerError):
        power.report_power(REPORT.replace(old, new, 1) if old != "e-05" else re.sub(r"(?m)^(Total.*?)e-05", r"\1e-0x", REPORT))


def test_report_whose_parts_do_not_add_up_fails():
    line = re.search(r"(?m)^Total\s+(\S+).*$", REPORT)
    doubled = REPORT.replace(line.group(0), line.group(0).replace(line.group(1), f"{2 * float(line.group(1)):.6e}", 1))
    with pytest.raises(power.PowerError, match="add up"):
        power.report_power(doubled)


def test_missing_clock_load_fails():
    with pytest.raises(power.PowerError, match="clock"):
        power.clock_load(REPORT.replace("Net clk", "Net clock"))


def needs_netlist():
    if not power.NETLIST.is_file():
        pytest.fail("build/sequencer_hd.v is missing; run make all")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")


def test_power_doubles_with_the_clock(tmp_path):
    needs_netlist()
    print("sequencer power: the gates at 4 MHz and at 8 MHz")
    slow = power.sequencer_power(tmp_path / "slow")
    fast = power.sequencer_power(tmp_path / "fast", half_period_ns=62.5)
    print(slow, fast)
    assert 5 < slow["digital_uw"] < 40
    assert fast["digital_uw"] - fast["sequencer_leakage_uw"] == pytest.approx(
        2 * (slow["digital_uw"] - slow["sequencer_leakage_uw"]), rel=0.02)
    assert fast["clock_uw"] == pytest.approx(2 * slow["clock_uw"], rel=1e-6)
    # 0.26 pF of clock pins at 1.8 V and 4 MHz
    assert slow["clock_uw"] == pytest.approx(0.26e-12 * 1.8 ** 2 * 4e6 * 1e6, rel=0.05)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(power.PowerError, match="missing"):
        power.sequencer_power(tmp_path, netlist=tmp_path / "none.v")


def test_netlist_without_a_level_fails(tmp_path):
    needs_netlist()
    # a netlist whose level_valid flip-flop drives another net ends its window without a level
    text = power.NETLIST.read_text()
    assert text.count(".Q(level_valid)") == 1
    stuck = tmp_path / "stuck.v"
    stuck.write_text(text.replace(".Q(level_valid)", ".Q(level_valid_lost)"))
    with pytest.raises(power.PowerError, match="level"):
        power.sequencer_power(tmp_path / "run", netlist=stuck)
