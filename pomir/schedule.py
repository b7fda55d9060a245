"""The frame schedule of the whole-circuit decks, read from benches/schedule.sp, against the sequencer's counts."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "schedule.sp"
RTL = ROOT / "rtl" / "pomir_sequencer.sv"

# Deck parameter: the sequencer parameter that sets it
COUNTS = {
    "start_a": "CAL_START_A",
    "start_b": "CAL_START_B",
    "cal": "CAL",
    "gap": "GAP",
    "drive": "DRIVE",
    "settle_start": "SETTLE_START",
    "settle": "SETTLE",
    "settle_level": "SETTLE_LEVEL",
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)([fpnumk]?)(?![\w.])", re.I)


class ScheduleError(Exception):
    """A schedule that can't be read, or that disagrees with the sequencer."""


def value(text, known):
    """One parameter value: a number with an SI suffix, or a braced expression of earlier parameters."""
    expression = text[1:-1] if text.startswith("{") and text.endswith("}") else text
    if not re.fullmatch(r"[\w\s.+\-*/()]+", expression):
        raise ScheduleError(f"can't read {text!r}")
    expression = NUMBER.sub(lambda m: repr(float(m[1]) * SCALE.get(m[2].lower(), 1)), expression)
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(known)))
    except (NameError, SyntaxError, TypeError, ZeroDivisionError) as error:
        raise ScheduleError(f"can't evaluate {text!r}: {error}") from None


def read(path=DECK):
    """{name: value} of every .param of the schedule, times in seconds."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ScheduleError(f"can't read the schedule: {error}") from None
    known = {}
    for line in lines:
        if not line.lower().startswith(".param"):
            continue
        for name, text in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line[len(".param"):]):
            known[name] = value(text, known)
    missing = [name for name in (*COUNTS, "clock_period", "t_m3", "t_read") if name not in known]
    if missing:
        raise ScheduleError(f"{path} sets no {', '.join(missing)}")
    return known


def sequencer_counts(path=RTL):
    """{parameter: default} of the sequencer's integer parameters."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ScheduleError(f"can't read the sequencer: {error}") from None
    return {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}


def check(schedule=None, counts=None):
    """Refuse a schedule whose counts differ from the sequencer's, and return it."""
    schedule = read() if schedule is None else schedule
    counts = sequencer_counts() if counts is None else counts
    for name, parameter in COUNTS.items():
        if parameter not in counts:
            raise ScheduleError(f"the sequencer has no parameter {parameter}")
        if schedule[name] != counts[parameter]:
            raise ScheduleError(f"the schedule's {name} is {schedule[name]:g}, the sequencer's {parameter} {counts[parameter]}")
    return schedule
