"""Sequencer bench and reset test."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from command_case import figures, run, tool

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
TRIM = ROOT / "rtl" / "black_level.sv"
BENCH = ROOT / "benches" / "seq_tb.sh"
RESET_TEST = ROOT / "benches" / "seq_reset.sh"
FAULT = ROOT / "tests" / "faults" / "seq_digit_borrow_dropped.patch"


def run_script(script, folder, rtl=RTL):
    run_folder = folder / "run"
    environment = dict(os.environ, SIGNOFF_DIR=str(run_folder), SEQ_RTL=str(rtl))
    result = run([tool("sh"), script], ROOT, 120, environment)
    print(result.stdout[-600:], result.stderr[-600:])
    return result


def slipped_copy(folder, original, slip):
    source = RTL.read_text()
    assert source.count(original) == 1
    broken = folder / "sequencer_slip.sv"
    broken.write_text(source.replace(original, slip))
    return broken


# Self-checking bench

def test_bench_passes(tmp_path):
    result = run_script(BENCH, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["failures"] == 0
    assert values["codes_checked"] >= 2048
    assert values["levels_checked"] >= 2048
    ranges = re.search(r"(\d+) codes in the 1.0 V range, (\d+) in the 250 mV range", result.stdout)
    assert ranges and int(ranges.group(1)) > 0 and int(ranges.group(2)) > 0


def test_bench_catches_fault_patch(tmp_path):
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl" / "sequencer.sv")
    with FAULT.open() as patch_file:
        patched = subprocess.run([tool("patch"), "-p1"], cwd=copy, stdin=patch_file,
                                 capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert "Deliberate test bug" in FAULT.read_text().splitlines()[0]

    result = run_script(BENCH, tmp_path, copy / "rtl" / "sequencer.sv")
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["failures"] > 0
    assert values["codes_checked"] >= 2048
    assert values["levels_checked"] >= 2048


@pytest.mark.parametrize("original, slip", [
    # code_col taken from the next column
    ("code_col   <= column;", "code_col   <= column + 2'd1;"),
    # code_range taken from the range latched for the next acquisition
    ("code_range <= range_used;", "code_range <= rlow;"),
    # both comparators high read as +1
    ("assign digit_pos = cmp_hi && !cmp_lo;", "assign digit_pos = cmp_hi;"),
    # the range is sampled in every conversion of a group
    ("            if (group_last)\n                rlow <= range_low;",
     "            rlow <= range_low;"),
    # the column moves on after every conversion
    ("csel <= 4'b0001 << (column + {1'b0, group_last});", "csel <= 4'b0001 << (column + 2'd1);"),
    # the group's calibration is taken from the next group's
    (".cal         (cal_used),", ".cal         (cal_next),"),
])
def test_bench_catches_slip(tmp_path, original, slip):
    result = run_script(BENCH, tmp_path, slipped_copy(tmp_path, original, slip))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["failures"] > 0
    assert "FAIL" in result.stdout


@pytest.mark.parametrize("original, slip", [
    # the black level truncated to 1/8 LSB in place of rounded
    ("assign rounded_up = !black_used[6] && black_used[5:0] != 6'd0;",
     "assign rounded_up = black_used[6:0] != 7'd0;"),
    # the trimmed sum cut to 14 bits, so a white pixel wraps
    ("trimmed[14] ? 13'd0 : (trimmed[13] ? 13'h1fff : trimmed[12:0])",
     "trimmed[13] ? 13'd0 : trimmed[12:0]"),
    # the update truncates its shifted difference
    ("assign half    = cal_shift != 3'd0 && difference[cal_shift - 3'd1];",
     "assign half    = 1'b0;"),
    # the throwaway conversion gives a level
    ("assign finish = load && group_last && counted;", "assign finish = load && group_last;"),
])
def test_bench_catches_trim_slip(tmp_path, original, slip):
    source = TRIM.read_text()
    assert source.count(original) == 1
    folder = tmp_path / "slip"
    folder.mkdir()
    shutil.copy(RTL, folder / "sequencer.sv")
    (folder / "black_level.sv").write_text(source.replace(original, slip))
    result = run_script(BENCH, tmp_path, folder / "sequencer.sv")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["failures"] > 0
    assert "FAIL" in result.stdout


# Reset test

def test_reset_test_passes(tmp_path):
    result = run_script(RESET_TEST, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["unknown_outputs"] == 0
    assert values["cycles_checked"] >= 40


@pytest.mark.parametrize("register", [
    "            code_col   <= 2'd0;\n",
    "            dp      <= 1'b0;\n",
])
def test_reset_test_catches_missing_reset_value(tmp_path, register):
    result = run_script(RESET_TEST, tmp_path, slipped_copy(tmp_path, register, ""))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["unknown_outputs"] > 0


# Broken inputs

LEVELS_LINE = '$display("levels_checked = %0d", levels_checked);'


def bench_copy(folder, line):
    """Copy the bench scripts, the RTL and seq_tb with its levels line replaced."""
    copy = folder / "project"
    for name in ("rtl", "benches"):
        (copy / name).mkdir(parents=True)
    for source in (RTL, TRIM):
        shutil.copy(source, copy / "rtl" / source.name)
    for name in ("seq_tb.sh", "icarus_bench.sh"):
        shutil.copy(ROOT / "benches" / name, copy / "benches" / name)
    text = (ROOT / "benches" / "seq_tb.sv").read_text()
    assert text.count(LEVELS_LINE) == 1
    (copy / "benches" / "seq_tb.sv").write_text(text.replace(LEVELS_LINE, line))
    return copy


@pytest.mark.parametrize("line, message", [
    ("", "levels_checked printed 0 times"),
    ('$display("levels_checked = many");', "unreadable line"),
    (LEVELS_LINE + "\n        " + LEVELS_LINE, "levels_checked printed 2 times"),
    ('$display("levels_checked = %0d", levels_checked / 4);', "fewer than the 2100 planned"),
])
def test_bench_script_needs_levels_line(tmp_path, line, message):
    copy = bench_copy(tmp_path, line)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = run([tool("sh"), copy / "benches" / "seq_tb.sh"], copy, 120, environment)
    print(result.stdout[-300:], result.stderr[-300:])
    assert result.returncode != 0
    assert message in result.stderr

@pytest.mark.parametrize("script", [BENCH, RESET_TEST])
def test_missing_rtl_fails(tmp_path, script):
    result = run_script(script, tmp_path, tmp_path / "none.sv")
    assert result.returncode != 0
    assert "no RTL" in result.stderr


@pytest.mark.parametrize("script", [BENCH, RESET_TEST])
def test_garbled_rtl_fails(tmp_path, script):
    truncated = tmp_path / "sequencer_cut.sv"
    truncated.write_text(RTL.read_text()[:2000])
    result = run_script(script, tmp_path, truncated)
    assert result.returncode != 0
    assert "failures" not in figures(result.stdout)
    assert "unknown_outputs" not in figures(result.stdout)
