"""Running a small ngspice deck in a test folder."""

import re
import shutil
import subprocess

import pytest


def run_deck(folder, name, text, timeout=300):
    """Write the deck and a one-thread start-up file, run ngspice, return the finished process."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / name).write_text(text)
    return subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)


def printed_figures(stdout):
    """Every line of the form name = number, by lower-case name."""
    found = re.findall(r"(?m)^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", stdout, re.I)
    return {name.lower(): float(value) for name, value in found}
