"""Reading of the sequencer flow's route and timing reports."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("seq_read", ROOT / "flow/seq_read.py")
seq_read = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_read)


def paths(name):
    """Split a report_checks case into its path blocks."""
    text = (CASES / name).read_text()
    return [block for block in re.split(r"(?m)^(?=Startpoint: )", text) if block.startswith("Startpoint: ")]


def path_slack(block):
    """The slack printed at the end of one path block."""
    values = [match.group(1) for match in map(seq_read.SLACK_LINE.match, block.splitlines()) if match]
    assert len(values) == 1
    return float(values[0])


def run_main(tmp_path, capsys, **replace):
    files = {
        "route": CASES / "seq_route.log",
        "drc": CASES / "seq_route_drc.rpt",
        "slow": CASES / "seq_sta_violated.rpt",
        "fast": CASES / "seq_sta_met.rpt",
    }
    files.update(replace)
    code = seq_read.main([str(files[key]) for key in ("route", "drc", "slow", "fast")])
    return code, capsys.readouterr()


def test_known_report(tmp_path, capsys):
    code, output = run_main(tmp_path, capsys)
    print("seq_read: known reports read")
    assert code == 0, output.err
    assert output.out.splitlines() == [
        "route_drc_violations = 9",
        "setup_slack_slow_ns = -5.056",
        "hold_slack_slow_ns = -2.471",
        "setup_slack_fast_ns = 74.056",
        "hold_slack_fast_ns = 0.155",
    ]


def test_negative_slack_keeps_its_sign():
    setup, hold = seq_read.worst_slacks((CASES / "seq_sta_violated.rpt").read_text())
    assert setup == pytest.approx(-5.056, abs=1e-6)
    assert hold == pytest.approx(-2.471, abs=1e-6)


@pytest.mark.parametrize("case", ["seq_sta_met.rpt", "seq_sta_violated.rpt"])
def test_worst_path_in_either_order(case):
    blocks = paths(case)
    maxes = [block for block in blocks if "Path Type: max" in block]
    mins = [block for block in blocks if "Path Type: min" in block]

    # Take the worst and the best path of each type
    maxes.sort(key=path_slack)
    mins.sort(key=path_slack)
    setup_pair = [maxes[0], maxes[-1]]
    hold_pair = [mins[0], mins[-1]]
    assert path_slack(setup_pair[0]) < path_slack(setup_pair[1])
    assert path_slack(hold_pair[0]) < path_slack(hold_pair[1])

    # Read them in both orders
    expected = (path_slack(setup_pair[0]), path_slack(hold_pair[0]))
    for order in (1, -1):
        text = "".join(setup_pair[::order] + hold_pair[::order])
        assert seq_read.worst_slacks(text) == expected


def test_clean_route(tmp_path):
    log = (CASES / "seq_route.log").read_text() + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert seq_read.route_violations(log, "") == 0


def test_route_count_disagreeing_with_drc_report_fails():
    log = (CASES / "seq_route.log").read_text() + "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(seq_read.ReportError):
        seq_read.route_violations(log, (CASES / "seq_route_drc.rpt").read_text())


def test_route_log_without_count_fails():
    with pytest.raises(seq_read.ReportError):
        seq_read.route_violations("[INFO DRT-0180] Post processing.\n", "")


@pytest.mark.parametrize("missing", ["route", "drc", "slow", "fast"])
def test_missing_report_fails(tmp_path, capsys, missing):
    code, output = run_main(tmp_path, capsys, **{missing: tmp_path / "absent.rpt"})
    assert code != 0
    assert output.out == ""


def test_report_without_paths_fails():
    with pytest.raises(seq_read.ReportError):
        seq_read.worst_slacks("No paths found.\n")


def test_report_without_hold_paths_fails():
    text = "".join(block for block in paths("seq_sta_met.rpt") if "Path Type: max" in block)
    with pytest.raises(seq_read.ReportError):
        seq_read.worst_slacks(text)


@pytest.mark.parametrize("garble", [
    ("74.056   slack (MET)", "74.0x6   slack (MET)"),
    ("74.056   slack (MET)", "slack (MET)"),
    ("74.056   slack (MET)", "-74.056   slack (MET)"),
    ("0.155   slack (MET)", "0.155   slack (VIOLATED)"),
    ("Path Type: min", "Path Type: minimum"),
])
def test_garbled_report_fails(garble):
    text = (CASES / "seq_sta_met.rpt").read_text()
    assert garble[0] in text
    with pytest.raises(seq_read.ReportError):
        seq_read.worst_slacks(text.replace(garble[0], garble[1], 1))


def test_truncated_report_fails():
    text = (CASES / "seq_sta_met.rpt").read_text()
    with pytest.raises(seq_read.ReportError):
        seq_read.worst_slacks(text[:text.rindex("slack (MET)") - 20])
