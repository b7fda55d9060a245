"""Runs of the project's decks in ngspice."""

import math
import os
import re
import subprocess
import time
from pathlib import Path

from .kit import SetupError, cells_library, model_lines

ROOT = Path(__file__).resolve().parents[1]
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|Unable to open|"
                   r"^Undefined parameter|is not a valid .* line|mismatched XSPICE", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", re.M | re.I)


class RunError(Exception):
    """ngspice failed, or its log can't be read as figures."""


def values(log):
    """{name: value} of the 'name = number' lines of a log. A failed measure or an unread value is an error."""
    failed = FAILED.findall(log)
    if failed:
        raise RunError(f"measure {failed[0]} found nothing")
    found = {}
    for name, text in VALUE.findall(log):
        try:
            number = float(text.rstrip(","))
        except ValueError:
            continue
        if not math.isfinite(number):
            raise RunError(f"{name} is {text}, not a finite number")
        found[name.lower()] = number
    if not found:
        raise RunError("the log holds no 'name = number' line")
    return found


def errors(log):
    """The error lines of an ngspice log, failed measures aside."""
    return [line.strip() for line in log.split("\n") if ERROR.search(line) and "measure" not in line.lower()]


def header(process, temp, seed=None, passive=None):
    """Model cards and conditions that stand ahead of a deck's body."""
    lines = model_lines(process, mismatch=seed is not None, passive=passive)
    lines += [f".include {cells_library()}", f".temp {temp:g}", f".option seed={seed or 1}"]
    return "\n".join(lines) + "\n"


def _inline(path, seen=(), skip=()):
    """The lines of a project file with the project's own includes written out in place, less those in skip."""
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match and not Path(match[1]).is_absolute():
            inner = (path.parent / match[1]).resolve()
            if inner in seen:
                raise SetupError(f"{path} includes {inner} again")
            if inner not in skip:
                lines += _inline(inner, (*seen, path), skip)
        elif line.strip().lower() != ".end":
            lines.append(line)
    return lines


def compose(bench, process, temp, parameters, seed=None, folder=None, passive=None):
    """A runnable deck: the bench with its includes written out, after the models, and its parameters set last.

    ngspice lowers the case of a d_cosim path, so the compiled RTL is linked into folder and named there.
    """
    title, text = _body(bench, folder)
    settings = " ".join(f"{name}={value:g}" for name, value in parameters.items())
    return f"{title}\n{header(process, temp, seed, passive)}{text}\n.param {settings}\n.end\n"


def compose_with(bench, header_text, netlist, parameters, folder):
    """A runnable deck on a given header and netlist of the leaf cells, as a command bench gets them from signoff.

    The top level is still read from cells/pomir.spice, but its leaf cells come from netlist.
    """
    leaves = {path.resolve() for path in (ROOT / "cells").glob("pomir_*.spice")}
    title, text = _body(bench, folder, leaves)
    settings = " ".join(f"{name}={value:g}" for name, value in parameters.items())
    return (f"{title}\n{header_text.rstrip()}\n.include {Path(netlist).resolve()}\n.include {cells_library()}\n"
            f"{text}\n.param {settings}\n.end\n")


def _body(bench, folder, skip=()):
    """The title and the inlined body of a bench, with its d_cosim files linked into folder."""
    path = ROOT / "benches" / f"{bench}.sp"
    if not path.is_file():
        raise SetupError(f"no bench {path}")
    title, *body = _inline(path, skip=skip)
    text = "\n".join(body)
    if "$ROOT/" in text:
        if folder is None:
            raise SetupError(f"bench {bench} runs RTL in d_cosim and needs a run folder")
        for target in sorted(set(re.findall(r"\$ROOT/(\S+?)\"", text))):
            source = ROOT / target
            if not source.is_file():
                raise SetupError(f"{source} is missing; run make rtl")
            link = Path(folder) / source.name
            link.parent.mkdir(parents=True, exist_ok=True)
            link.unlink(missing_ok=True)
            link.symlink_to(source)
            text = text.replace(f"$ROOT/{target}", source.name)
    return title, text


def run(deck, folder, name, raw=False):
    """Run a deck in its own folder with one thread and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    if raw:
        # With -r ngspice skips .meas in batch mode, so the deck writes its own raw file after the run.
        if re.search(r"(?im)^\.control", deck):
            raise SetupError("a deck with its own .control section can't also write a raw file here")
        deck = deck.replace("\n.end\n", f"\n.control\nrun\nwrite {name}.raw\nquit\n.endc\n.end\n")
    (folder / f"{name}.sp").write_text(deck)
    command = ["ngspice", "-b", f"{name}.sp"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise SetupError("ngspice is not on the PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = errors(log)
    if done.returncode or found:
        raise RunError(f"ngspice failed on {folder / name}.sp: {found[0] if found else f'exit code {done.returncode}'}")
    return log


def figures(deck, folder, name, raw=False):
    """Run a deck and return its figures and the seconds that ngspice took."""
    start = time.monotonic()
    log = run(deck, folder, name, raw)
    return values(log), time.monotonic() - start


# The d_cosim shim prints this when ngspice rejects a step that Icarus has already run past.
REVERSAL = re.compile(r"^Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!$")
REVERSAL_LIMIT = 10e-9


def only_small_reversals(log, limit=REVERSAL_LIMIT):
    """True if the log's only errors are time reversals of the d_cosim shim, each shorter than limit seconds."""
    found_errors = errors(log)
    if not found_errors:
        return False
    for line in found_errors:
        found = REVERSAL.match(line)
        if not found or not 0 <= float(found[1]) - float(found[2]) < limit:
            return False
    return True


def figures_past_reversals(deck, folder, name, who):
    """Figures and seconds of one run with RTL, keeping a run whose only errors are short time reversals of the shim.

    An edge that reaches Icarus inside a step that ngspice then rejects lands at most REVERSAL_LIMIT early;
    any other error, or a longer reversal, still fails the run.
    """
    start = time.monotonic()
    try:
        return figures(deck, folder, name)
    except RunError:
        path = Path(folder) / f"{name}.log"
        log = path.read_text() if path.is_file() else ""
        if not only_small_reversals(log):
            raise
        count = sum(bool(REVERSAL.match(line.strip())) for line in log.split("\n"))
        print(f"{who}: {name}: kept despite {count} time reversals of the d_cosim shim, each under "
              f"{REVERSAL_LIMIT * 1e9:g} ns", flush=True)
        return values(log), time.monotonic() - start
