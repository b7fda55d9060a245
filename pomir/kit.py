"""Kit models and operating conditions for hand runs."""

import os
import re
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# Passive corners go with the process as in the sign-off corners.
PASSIVES = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}
PASSIVE_CORNERS = ("nom", "low", "high")
RANGES = {"VDH": (4.75, 5.25), "VDDL": (1.62, 1.98), "TEMP": (-40.0, 105.0), "VTG": (1.0, 3.5), "RTD": (80.0, 160.0)}


class SetupError(Exception):
    """A corner, a condition or a tool that a run can't use."""


def kit_file(relative, what):
    """A file of the sky130A kit under PDK_ROOT, or SetupError naming what is missing."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A" / relative
    if not path.is_file():
        raise SetupError(f"no {what} at {path}; set PDK_ROOT to the folder that holds sky130A")
    return path


def library():
    """The kit's combined model library."""
    return kit_file("libs.tech/combined/sky130.lib.spice", "sky130A model library")


def cells_library():
    path = library().parents[2] / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SetupError(f"no sky130_fd_sc_hd netlist at {path}")
    return path


def check(name, value):
    """value as a float, if it lies in the specification's range for name."""
    low, high = RANGES[name]
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SetupError(f"{name}={value!r} is not a number") from None
    if not low <= number <= high:
        raise SetupError(f"{name}={number:g} lies outside the specification's range of {low:g} to {high:g}")
    return number


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SetupError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(process, mismatch=False, passive=None):
    """The cards that load the kit at this process corner, with its passive corner (by default the process's own) swapped in."""
    if process not in PROCESSES:
        raise SetupError(f"unknown corner {process!r}: choose one of {', '.join(PROCESSES)}")
    passive = passive or PASSIVES[process]
    if passive not in PASSIVE_CORNERS:
        raise SetupError(f"unknown passive corner {passive!r}: choose one of {', '.join(PASSIVE_CORNERS)}")
    lines = list(_section(library(), process + ("_mm" if mismatch else "")))
    if passive != "nom":
        text = "\n".join(lines)
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
        lines = text.split("\n")
    return lines
