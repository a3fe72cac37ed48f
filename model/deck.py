"""Block decks run inside a command bench, assembled as signoff assembles a plain deck."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "post"))
from dc_levels import read_values  # noqa: E402

CELLS = ROOT / "cells"
BUILD = ROOT / "build"

# SIGNOFF_* names that are not corner parameters
NOT_PARAMETERS = {"SEED", "CAP", "HBT", "VDD", "DIR", "CORNER", "HEADER", "PROCESS", "TEMP", "RES", "NETLIST"}

# a supply printed by a deck must match its corner this closely
SUPPLY_TOLERANCE_V = 1e-3


class DeckError(Exception):
    pass


def setting(environ, name):
    value = environ.get(f"SIGNOFF_{name}")
    if not value:
        raise DeckError(f"SIGNOFF_{name} is not set; run this through signoff")
    return value


def corner_parameters(environ):
    """vdd and every parameter of the corner, in the order signoff gives them."""
    parameters = {"vdd": setting(environ, "VDD")}
    for key, value in sorted(environ.items()):
        name = key.removeprefix("SIGNOFF_")
        if key.startswith("SIGNOFF_") and name not in NOT_PARAMETERS and value:
            parameters[name.lower()] = value
    return parameters


def body(path):
    """The deck's lines without title, models, cells and .end, its own includes inlined."""
    lines = []
    for line in path.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in (".lib", ".end"):
            continue
        if word == ".include":
            name = line.split()[1].strip("'\"")

            # Keep the kit's libraries and generated netlists as includes, because they are large.
            if name.startswith("$"):
                expanded = Path(os.path.expandvars(name))
                if str(expanded).startswith("$") or not expanded.is_file():
                    raise DeckError(f"{path.name} includes {name}, which is missing")
                lines.append(f".include {expanded}")
                continue
            included = (path.parent / name).resolve()
            if included.parent == CELLS:
                continue
            if included.parent == BUILD:
                if not included.is_file():
                    raise DeckError(f"{path.name} includes {included}, which is missing; run make all")
                lines.append(f".include {included}")
                continue
            if not included.is_file():
                raise DeckError(f"{path.name} includes {included}, which is missing")
            lines += body(included)
            continue
        lines.append(line)
    return lines[1:] if path.suffix == ".sp" else lines


def link_images(text, folder):
    """Link each d_cosim image into the run folder, because ngspice lower-cases sim_args."""
    def link(match):
        image = ROOT / match[1]
        if not image.is_file():
            raise DeckError(f"the cosimulation image {image} is missing; run make rtl")
        target = Path(folder) / image.name.lower()
        if not target.exists():
            target.symlink_to(image)
        return target.name
    text = re.sub(r"\$ROOT/(\S+?\.vvp)", link, text)
    return text.replace("$ROOT", str(ROOT))


def assemble(deck, folder, environ=os.environ, parameters=None):
    """Header, netlist, deck body, then the corner's parameters and any given ones last."""
    deck = Path(deck)
    header = Path(setting(environ, "HEADER")).read_text()
    netlist = setting(environ, "NETLIST")
    given = corner_parameters(environ)
    given.update(parameters or {})
    lines = [f"* {deck.stem}, assembled for corner {setting(environ, 'CORNER')}", header.rstrip(),
             f".include {netlist}"]
    lines += body(deck)
    lines += [f".param {name}={value}" for name, value in given.items()]
    lines.append(".end")
    return link_images("\n".join(lines) + "\n", folder)


def check_supply(values, environ, supplies):
    """Fail when a supply that the deck printed as ran_NAME differs from the corner's."""
    for supply in supplies:
        wanted = float(setting(environ, supply.upper()))
        printed = f"ran_{supply}"
        if printed not in values:
            raise DeckError(f"the deck printed no {printed}, so its supply is unknown")
        if abs(values[printed] - wanted) > SUPPLY_TOLERANCE_V:
            raise DeckError(f"the deck ran at {supply} = {values[printed]:.4g} V, the corner asks {wanted:.4g} V")


def run(deck, name, environ=os.environ, parameters=None, supplies=("vdd",), timeout=3600):
    """Run one block deck in its own folder under SIGNOFF_DIR and return its printed values."""
    folder = Path(setting(environ, "DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(assemble(deck, folder, environ, parameters))
    print(f"{name}: running {Path(deck).name} at {environ.get('SIGNOFF_CORNER')}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{name} did not finish in {timeout} s")
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    errors = [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise DeckError(f"{name}: {errors[0].strip()}")
    values = read_values(log)
    check_supply(values, environ, supplies)
    return values
