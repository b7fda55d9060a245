"""Sequencer testbench and reset test in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ("rtl/pomir_sequencer.sv",)

# name: (top module, testbench sources, figure it prints)
RUNS = {
    "bench": ("pomir_sequencer_tb", ("tb/pomir_analog.sv", "tb/pomir_sequencer_tb.sv"), "failures"),
    "reset": ("pomir_sequencer_reset_tb", ("tb/pomir_sequencer_reset_tb.sv",), "unknown_outputs"),
}


class LogicError(Exception):
    """A run that failed to build or finish, or whose figure can't be read."""


def figure(log, name):
    """The count that a log prints exactly once as 'name = N'."""
    lines = [line.strip() for line in log.split("\n") if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise LogicError(f"the run printed no '{name} = N' line")
    if len(lines) > 1:
        raise LogicError(f"the run printed {len(lines)} lines for {name}")
    found = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not found:
        raise LogicError(f"can't read {lines[0]!r} as '{name} = N'")
    return int(found[1])


def build(top, sources, folder):
    """Compile one testbench with the RTL into folder and return the compiled file."""
    output = folder / f"{top}.vvp"
    output.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output), *(str(ROOT / name) for name in (*sources, *RTL))]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError("iverilog is not on the PATH") from None
    (folder / f"{top}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode or not output.is_file():
        raise LogicError(f"iverilog failed on {top}: {(done.stderr or done.stdout).strip()[:400]}")
    return output


def simulate(name, compiled, folder):
    """Run a compiled testbench, echo its lines as they come, and return its log."""
    lines = []
    try:
        process = subprocess.Popen(["vvp", "-n", str(compiled)], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise LogicError("vvp is not on the PATH") from None
    for line in process.stdout:
        lines.append(line)
        # Keep the figure lines for the summary, so each is printed once
        if not re.match(r"\s*\w+ = ", line):
            print(f"logic {name}: {line.rstrip()}", flush=True)
    process.wait()
    log = "".join(lines)
    (folder / f"{name}.log").write_text(log)
    if process.returncode:
        raise LogicError(f"vvp exited with code {process.returncode} on the {name} run")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    try:
        for name, (top, sources, wanted) in RUNS.items():
            print(f"logic: building {top}", flush=True)
            compiled = build(top, sources, folder)
            print(f"logic: running {top} in {folder}", flush=True)
            found[wanted] = figure(simulate(name, compiled, folder), wanted)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr, flush=True)
        return 1
    for wanted, value in found.items():
        print(f"{wanted} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
