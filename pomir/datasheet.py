"""POMIR datasheet and its plots."""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, measure, ngspice, rawfile, schedule

ROOT = ngspice.ROOT
CONFIGS = {"pomir": ROOT / "signoff/pomir.toml", "pomir_mirror": ROOT / "signoff/pomir_mirror.toml"}
PENDING = ROOT / "signoff/pending"
EXTRACTED_MIRROR = ROOT / "build/extracted/pomir_mirror.spice"
SEQUENCER_VVP = ROOT / "build/rtl/pomir_sequencer.vvp"
RUNS = ROOT / "build/datasheet"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
WITH_MIRROR = "schematic with the extracted mirror"
BENCH_SOURCES = {"model": "model", "sequencer": "RTL in Icarus", "flow": "OpenROAD flow"}
PLOT_KINDS = ("frame", "loop", "psrr", "mirror", "noise")
POINT_NAMES = {
    "vtg": lambda value: f"VTG {volts(value)} V",
    "vdd": lambda value: f"VDH {volts(value)} V",
    "rtd": lambda value: f"{number(value)} Ohm",
    "temp": lambda value: f"{number(value)} C",
}
MIRROR_SUBCIRCUIT = re.compile(r"^\.subckt\s+pomir_mirror\s.*?^\.ends\b[^\n]*\n", re.S | re.M | re.I)

# Pins of the pomir subcircuit: names, direction, level and use
PINS = [
    (("vdh", "vss"), "supply", "4.75 to 5.25 V", "Analog supply and ground"),
    (("vddl",), "supply", "1.62 to 1.98 V", "Logic supply, also sensed by the VDH detector"),
    (("force_hi",), "out", "up to VDH", "Pass device drain, to the RTD top through its force wire"),
    (("sense_hi",), "in", "up to VDH", "Sense wire from the RTD top"),
    (("force_lo",), "in", "0.6 to 1.0 V", "RTD return through its force wire into the sense mirror"),
    (("sense_lo",), "in", "0.6 to 1.0 V", "Sense wire from the RTD bottom"),
    (("imeas",), "out", "2 V to VDH", "Sense mirror output, sinks IRTD/32"),
    (("vref1",), "in", "1.9 to 4.4 V", "VREF2 + VTG"),
    (("vref2",), "in", "0.9 V", "Low reference, VTG = VREF1 - VREF2"),
    (("vref3",), "in", "0.7 V", "Input common mode of the amplifier in M1"),
    (("vref4",), "in", "1.9 V to VREF1", "VREF2 + VTG_L, the low level of the two-level mode"),
    (("ibias",), "in", "10 uA", "Sunk by the chip's bias from a PMOS diode in the amplifier"),
    (("atest",), "out", "0 to VDH", "Test mux output"),
    (("vdh_ok",), "out", "VDDL", "High once VDH passes 2.28 times VDDL, holds the sequencer in reset until then"),
    (("limit",), "out", "VDDL", "High while the current limit acts"),
    (("phi1", "phi1_n", "phi2", "phi2_n"), "in", "VDDL", "High in any M1 and any M2, for the start frame's slew aid"),
    (("sa_h", "sa_h_n", "sa_l", "sa_l_n", "sb_h", "sb_h_n", "sb_l", "sb_l_n"), "in", "VDDL",
     "Close the hold switch of CA_H or CA_L in M1 and of CB_H or CB_L in M2, at the level under calibration"),
    (("ref1", "ref1_n", "ref4", "ref4_n"), "in", "VDDL",
     "RA's top to VREF1 (ref1) or VREF4 (ref4) while phi12 holds RB's top on VREF2, by the steering level"),
    (("lev", "lev_n"), "in", "VDDL",
     "Steering level, high for H: the held shares on INP and INN and the reference of the coarse replica"),
    (("phi12", "phi12_n", "phi3", "phi3_n"), "in", "VDDL",
     "Resistor tops to the sense wires in M3 (phi3) and to the references at every other time (phi12)"),
    (("ref3", "ref3_n", "phi23", "phi23_n"), "in", "VDDL",
     "INN to VREF3 (ref3) from the last cycle of the gap after M3 to M2, and to RB (phi23) otherwise"),
    (("s3", "s3_n"), "in", "VDDL", "Connects the amplifier output to the pass gate"),
    (("drive_en", "drive_en_n"), "in", "VDDL", "Drive enable, low pulls the pass gate to VDH"),
    (("tmux_en", "tmux_en_n"), "in", "VDDL", "Turns on the test followers"),
    (("t0", "t0_n", "t1", "t1_n", "t2", "t2_n", "t3", "t3_n"), "in", "VDDL",
     "Put the amplifier output (t0), CA_H (t1), CB_H (t2) or the pass gate (t3) through its follower on atest"),
    (("t1l", "t1l_n", "t2l", "t2l_n"), "in", "VDDL", "Put CA_L (t1l) or CB_L (t2l) through its follower on atest"),
]

# Ports of the sequencer that are not wired to pomir pins of the same name
SEQUENCER_PORTS = {
    "clk": ("in", "250 kHz clock, 2 ns edges"),
    "rst_n": ("in", "Reset, active low"),
    "valid": ("out", "High while IMEAS may be sampled"),
    "step_mode": ("in", "Tester pin, holds M1, M2 and M3 until the next step"),
    "step": ("in", "Tester pin, a rising edge moves to the next mode through a gap in step mode"),
    "tmux_en": ("in", "Tester pin, turns on the test mux through mux_en"),
    "tsel": ("in", "Tester pins (2 bits), select the amplifier output (0), CA (1), CB (2) or the pass gate (3), "
             "with CA and CB of the steering level"),
    "two_level": ("in", "Selects the two-level mode, read once a frame; low gives the single level"),
    "level": ("in", "Level bit from the modulator, 1 for VTG_H, followed in M3 in the two-level mode"),
    "level_now": ("out", "The level the drive holds in this cycle, for the decimator"),
    "mux_en": ("out", "To the POMIR pin tmux_en"),
    "mux_en_n": ("out", "To the POMIR pin tmux_en_n"),
}

# Pictures that other runs make, with their captions
KEPT_PLOTS = [
    ("compliance.png", "Largest VTG that holds within 3 mV against the RTD resistance, from held M3 operating "
     "points at ss, 4.75 V, -40 C and at tt, 5.0 V, 27 C. Source: schematic. Run: make compliance, outside CI."),
    ("pomir_mirror_layout.png", "The sense mirror as drawn, one row of 33 units with the output unit at its "
     "centre. Source: drawn layout. Run: make layout."),
]


class DatasheetError(Exception):
    """A run, a configuration or a plot that the datasheet can't use."""


# Configuration

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from None


def configuration(path):
    """Rows, corners and drawn cells of a signoff configuration and the limits file it includes."""
    own = read_toml(path)
    limits = read_toml(ROOT / own["include"]) if "include" in own else {}
    rows = []
    for origin, data in (("locked", limits), ("project", own)):
        for row in data.get("spec", []):
            if not isinstance(row.get("name"), str) or "." not in str(row.get("figure", "")):
                raise DatasheetError(f"{path}: a [[spec]] row without a name or a bench.figure")
            rows.append(dict(row, origin=origin, bench=row["figure"].split(".")[0]))
    drawn = {cell["name"] for cell in own.get("cell", []) if cell.get("layout")}
    if own.get("library", {}).get("layout"):
        drawn |= set(own["library"].get("cells", []))
    return {"rows": rows, "corners": limits.get("corner", []) + own.get("corner", []), "drawn": drawn}


def read_pending(path=PENDING):
    """{key: reason} of the open items."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"can't read the pending list: {error}") from None
    entries = {}
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: the entry {key} gives no reason")
        entries[key] = reason.strip()
    return entries


def pomir_ports(path=ROOT / "cells/pomir.spice"):
    text = Path(path).read_text()
    found = re.search(r"^\.subckt\s+pomir\s+(.*?)\n(?!\+)", text, re.S | re.M | re.I)
    if not found:
        raise DatasheetError(f"{path} has no pomir subcircuit")
    return found[1].replace("\n+", " ").split()


def sequencer_parameters(path=ROOT / "rtl/pomir_sequencer.sv"):
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", Path(path).read_text()))
    names = ("CAL_START_A", "CAL_START_B", "CAL", "GAP", "DRIVE", "SETTLE_START", "SETTLE")
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} no longer sets {', '.join(missing)}")
    return {name: int(value) for name, value in found.items()}


def sequencer_ports(path=ROOT / "rtl/pomir_sequencer.sv"):
    module = re.search(r"module\s+pomir_sequencer\b.*?\)\s*;", Path(path).read_text(), re.S)
    if not module:
        raise DatasheetError(f"{path} has no module pomir_sequencer")
    return re.findall(r"\b(input|output)\s+logic\s+(?:\[[^\]]*\]\s*)?(\w+)", module[0])


def trim_current_ma(path=ROOT / "benches/mirror_alone.sp"):
    found = re.search(r"ratio_trim find ratio when irtd=([\d.]+)m\b", Path(path).read_text())
    if not found:
        raise DatasheetError(f"{path} no longer trims the ratio at one current")
    return float(found[1])


def bench_parameter(bench, name):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = re.search(rf"^\.param\b.*\b{name}=([\d.]+)", text, re.M)
    if not found:
        raise DatasheetError(f"bench {bench} sets no {name}")
    return float(found[1])


# Run

def read_values(run):
    """{row: [point]} from a run's spec/values.csv, each point a dict of where, value, unit and netlist."""
    run = Path(run)
    if not run.is_dir():
        raise DatasheetError(f"no run folder {run}")
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{run} holds no spec/values.csv, so it is no whole signoff run")
    points = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise DatasheetError(f"{path}: the header is {header}, not {COLUMNS}")
        for line, fields in enumerate(reader, 2):
            if len(fields) != len(COLUMNS):
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields where {len(COLUMNS)} are due")
            row, where, text, unit, netlist = (field.strip() for field in fields)
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{line}: {text!r} is not a number") from None
            if not math.isfinite(value) or not row or not where:
                raise DatasheetError(f"{path}:{line}: a row needs a name, a place and a finite value")
            points.setdefault(row, []).append({"where": where, "value": value, "unit": unit, "netlist": netlist})
    if not points:
        raise DatasheetError(f"{path} holds no values")
    return points


def read_report(run, name):
    """Verdict and {row: status} of a run's report.json."""
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        statuses = {item["name"]: item["status"] for item in items}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"can't read the spec check of {path}: {error}") from None
    if report.get("name") != name:
        raise DatasheetError(f"{path} is a run of {report.get('name')!r}, not of {name}")
    return {"verdict": report.get("verdict"), "status": statuses}


def parse_where(text):
    """(corner, {parameter: value}, sample) of a point such as 'ff_hot vtg=3.5' or 'tt sample 2'."""
    words = text.split()
    if not words:
        raise DatasheetError("a point without a corner")
    settings, sample = {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif "=" in word:
            key, _, value = word.partition("=")
            try:
                settings[key] = float(value)
            except ValueError:
                raise DatasheetError(f"point {text!r}: {value!r} is not a number") from None
        else:
            raise DatasheetError(f"point {text!r}: can't read {word!r}")
    return words[0], settings, sample


# Judgement

def worst(row, points):
    """The point nearest to failing its row, or furthest past it: the largest under a max, the smallest over a min."""
    if not points:
        raise DatasheetError(f"row {row['name']} has no values")
    margins = []
    if "max" in row:
        margins.append(lambda value: row["max"] - value)
    if "min" in row:
        margins.append(lambda value: value - row["min"])
    if not margins:
        raise DatasheetError(f"row {row['name']} has no limit, so no value is its worst")
    return min(points, key=lambda point: min(margin(point["value"]) for margin in margins))


def meets(row, value):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def netlist_of(run, bench, points, drawn):
    """The netlist behind a bench's values: model, RTL, extracted layout or schematic."""
    if bench in BENCH_SOURCES or bench.split("_")[0] == "model":
        return BENCH_SOURCES.get(bench, "model")
    kinds = {point["netlist"] for point in points}
    if kinds == {"layout"}:
        return "extracted layout"
    if kinds and kinds != {"schematic"}:
        raise DatasheetError(f"bench {bench} gives values of the netlists {sorted(kinds)}")
    if not points:
        return WITH_MIRROR if "pomir_mirror" in drawn else "schematic"

    # A drawn block's extraction stands in for its schematic, so read the cells that the run simulated.
    cells = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        raise DatasheetError(f"{run}/spec/{bench} holds no cells.spice, so the netlist of its values can't be told")
    text = cells[0].read_text()
    if re.search(r"^\*\s*pomir_mirror, extracted", text, re.M) and re.search(r"^\.subckt\s+pomir_mirror\s", text, re.M):
        return WITH_MIRROR
    return "schematic"


def judge(config_name, config, run, pending):
    """One entry a row of a configuration, judged on its run."""
    values = read_values(run)
    report = read_report(run, config_name)
    known = {row["name"] for row in config["rows"]}
    strangers = sorted(set(values) - known)
    if strangers:
        raise DatasheetError(f"{run} has values of rows that {config_name} does not list: {', '.join(strangers)}")
    entries = []
    for row in config["rows"]:
        points = values.get(row["name"], [])
        entry = {"config": config_name, "row": row, "points": points, "worst": None, "reason": None,
                 "source": netlist_of(run, row["bench"], points, config["drawn"])}
        reason = pending.get(f"{config_name}:spec:{row['name']}")
        limited = "max" in row or "min" in row
        if not points:
            entry["status"] = "not run"
            entry["reason"] = reason or "the run gives no value, and the pending list gives no reason"
        elif not limited:
            entry["status"] = "reported only"
        else:
            entry["worst"] = worst(row, points)
            passed = meets(row, entry["worst"]["value"])
            if not row.get("stretch"):
                judged = report["status"].get(row["name"])
                if judged not in ("pass", "fail"):
                    raise DatasheetError(f"the report of {run} does not judge row {row['name']}")
                if (judged == "pass") != passed:
                    raise DatasheetError(f"row {row['name']}: the run judged it {judged}, but its worst value "
                                         f"{entry['worst']['value']:g} reads as {'met' if passed else 'missed'}")
            entry["status"] = ("met" if passed else "missed") + (" (stretch row)" if row.get("stretch") else "")
            if not passed and not row.get("stretch"):
                entry["reason"] = reason or "the pending list gives no reason"
        entries.append(entry)
    return entries, report["verdict"]


# Text

def number(value):
    return np.format_float_positional(value, precision=4, unique=False, fractional=False, trim="-")


def volts(value):
    """A voltage with at least one decimal, as in 5.0 V."""
    return f"{value:.1f}" if value == round(value, 1) else number(value)


def span(low, high, unit, format_=number):
    return f"{format_(low)} to {format_(high)} {unit}"


def escape(text):
    return re.sub(r"([\\|*`])", r"\\\1", text)


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(row):
    unit = row.get("unit", "")
    if "max" in row and "min" in row:
        return with_unit(f"{number(row['min'])} to {number(row['max'])}", unit)
    if "max" in row:
        return "at most " + with_unit(number(row["max"]), unit)
    if "min" in row:
        return "at least " + with_unit(number(row["min"]), unit)
    return "reported only"


def where_text(text):
    corner, settings, sample = parse_where(text)
    parts = [corner]
    for key, value in settings.items():
        parts.append(POINT_NAMES[key](value) if key in POINT_NAMES else f"{key}={number(value)}")
    if sample is not None:
        parts.append(f"sample {sample}")
    return ", ".join(parts)


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (cell if cell else " "))
    return "\n".join(lines) + "\n"


def spec_table(entries):
    rows = []
    for entry in entries:
        row = entry["row"]
        unit = row.get("unit", "")
        origin = ", project row" if row["origin"] == "project" else ""
        name = f"{escape(row.get('about', row['name']))} (``{row['name']}``{origin})"
        if entry["worst"] is not None:
            value, where = with_unit(number(entry["worst"]["value"]), unit), where_text(entry["worst"]["where"])
        elif entry["points"]:
            low = min(entry["points"], key=lambda point: point["value"])
            high = max(entry["points"], key=lambda point: point["value"])
            value = f"{number(low['value'])} to " + with_unit(number(high["value"]), unit)
            where = f"{where_text(low['where'])} and {where_text(high['where'])}"
        else:
            value, where = "none", "none"
        status = entry["status"]
        if entry["reason"]:
            status += f" ({escape(entry['reason'])})"
        rows.append([name, limit_text(row), value, where, status, entry["source"]])
    return table(["Row", "Limit", "Worst value", "Where", "Status", "Source"], rows, [34, 10, 10, 12, 24, 10])


def tally(entries):
    counts = {}
    for entry in entries:
        word = entry["status"].replace(" (stretch row)", " as a stretch row")
        counts[word] = counts.get(word, 0) + 1
    parts = [f"{count} {word}" for word, count in counts.items()]
    return ", ".join(parts[:-1]) + f" and {parts[-1]}" if len(parts) > 1 else parts[0]


def pins_table(ports):
    listed = [name for names, *_ in PINS for name in names]
    missing, extra = sorted(set(ports) - set(listed)), sorted(set(listed) - set(ports))
    if missing or extra or len(listed) != len(set(listed)):
        raise DatasheetError(f"the pin table does not match the pomir subcircuit (missing {missing}, extra {extra})")
    rows = [[", ".join(names), direction, level, use] for names, direction, level, use in PINS]
    return table(["Pin", "Direction", "Level", "Use"], rows, [22, 10, 14, 54])


def sequencer_table(ports, pins):
    rows, shared = [], {"input": [], "output": []}
    for direction, name in ports:
        if name in SEQUENCER_PORTS:
            rows.append([name, *SEQUENCER_PORTS[name]])
        elif name in pins:
            shared[direction].append(name)
        else:
            raise DatasheetError(f"the sequencer port {name} has no description in the datasheet")
    if shared["input"]:
        rows.append([", ".join(shared["input"]), "in", "From the POMIR pins of the same names"])
    if shared["output"]:
        rows.append([", ".join(shared["output"]), "out", "To the POMIR pins of the same names"])
    return table(["Port", "Direction", "Use"], rows, [40, 10, 50])


def corners_table(corners):
    rows = []
    for corner in corners:
        vddl = corner.get("params", {}).get("vddl")
        rows.append([corner["name"], corner["process"], f"{volts(corner['vdd'])} V",
                     f"{volts(vddl)} V" if vddl is not None else "", f"{number(corner['temp'])} C",
                     corner.get("res", "nominal")])
    return table(["Corner", "Process", "VDH", "VDDL", "Temperature", "Resistors and capacitors"], rows)


def png_text(path):
    """The text chunks of a PNG, as matplotlib writes its metadata."""
    from PIL import Image

    try:
        with Image.open(path) as image:
            return dict(image.text)
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None


def plot_caption(path):
    text = png_text(path)
    missing = [key for key in ("Description", "Source", "Run") if not text.get(key)]
    if missing:
        raise DatasheetError(f"{path} does not say its {', '.join(missing).lower()}; make it again with make plots")
    return f"{text['Description']} Source: {text['Source']}. Run: {text['Run']}."


def figure(name, caption):
    return f".. figure:: {name}\n   :width: 100%\n\n   {escape(caption)}\n"


# Datasheet

def protection_text(parameters, sequencer):
    text = ("A replica current limit holds the drive between 60 and 90 mA with force_hi shorted to ground and "
            "raises limit while it acts.")
    if "HICCUP_FRAMES" in parameters:
        text += (f" After a whole M3 in limit the sequencer holds drive_en low for {parameters['HICCUP_FRAMES']} "
                 "frames and then starts again with a start frame, so a lasting short dissipates little on average.")
    return text + (" On chip, 1 kOhm joins force_hi to sense_hi and force_lo to sense_lo, so an open sense wire "
                   "falls back to two-wire sensing.")


def test_access_text(sequencer):
    if "step_mode" not in sequencer:
        return ("The sequencer has no step mode yet, so a tester must drive the mode and test mux pins of POMIR "
                "directly. tmux_en turns on the source followers of the test mux, and one of t0 to t3 puts the "
                "amplifier output, CA, CB or the pass gate on atest.")
    return ("For production test you raise step_mode. The sequencer then holds each of M1, M2 and M3 until you "
            "pulse step, every step passes through a gap, and valid stays low. tmux_en turns on the source "
            "followers of the test mux, and tsel puts the amplifier output (0), CA (1), CB (2) or the pass gate "
            "(3) on atest. A change of tsel opens every gate for a cycle before the new one closes.")



def clock_khz():
    """The sequencer's clock in kHz, from the frame schedule of the decks."""
    return 1e-3 / schedule.read()["clock_period"]


def microseconds(cycles):
    """A count of clock cycles as microseconds, printed plainly."""
    return f"{cycles * schedule.read()['clock_period'] * 1e6:g}"


# Largest VTG_H for which the drive is within 3 mV of a new level 10 us after a level edge at every corner
# From the level_step bench at tt, ss_cold and ff_hot, run outside CI (schematic, commit 6178b58).
LEVEL_REACH = [
    ("80", "2.18", "7.4 us (ss_cold)", "the top of the IRTD range, 27.3 mA"),
    ("128", "3.0", "8.8 us (ss_cold)", "3.25 V takes 11.1 us at ss_cold, 3.5 V 40.3 us"),
    ("160", "3.25", "9.96 us (ss_cold)", "3.5 V takes 10.3 us at tt, with 4.4 mV left at 10 us"),
]


def two_level_text(parameters, missing):
    """The datasheet's section on the two-level mode."""
    bit_cycles = round(1e-4 * clock_khz() * 1e3)
    return [
        "Two-level mode",
        "--------------",
        "",
        "A thermal sigma-delta modulator runs the RTD as heater and sensor at once, and its bitstream sets the "
        "heating power every modulator clock. With two_level high, POMIR drives one of two calibrated levels on "
        "the level input: VTG_H = VREF1 - VREF2 while level is high and VTG_L = VREF4 - VREF2 while it is low, "
        "with VTG_L from 1.0 V up to VTG_H. IMEAS reads the RTD at either level. With two_level low, POMIR works "
        "as described above and level is ignored.",
        "",
        "Each level has its own held IA trim share and IB share, on the capacitors CA_H, CB_H, CA_L and CB_L. "
        "The steering level lev sends the active shares' currents onto INP and INN and the idle ones into dummy "
        "diodes at the same voltages, so a level change moves no hold node. The coarse share's replica resistor "
        "follows the level's reference. The start frame calibrates level H and then level L, and the regular "
        "frames calibrate them in turn, so each level is refreshed every "
        f"{float(microseconds(2 * (3 * parameters['GAP'] + 2 * parameters['CAL'] + parameters['DRIVE']))) / 1000:g} ms.",
        "",
        "level is sampled on the clock, so a modulator at 10 kHz has "
        f"{bit_cycles} clocks a bit. In M3 the drive follows level on the clock. While M1, M2 and the gaps hold the "
        "pass gate on C3, the drive stays at the level it had at the end of M3, and level_now says so. Count "
        "level_now, not level, in the decimator, because level_now is the power that was delivered. valid falls "
        f"at every level change and rises {parameters['SETTLE_LEVEL']} cycles "
        f"({microseconds(parameters['SETTLE_LEVEL'])} us) later, a count sized from the slowest level step, "
        "which is near dropout at ss, 4.75 V, -40 C. Set two_level before reset is released, so that the start "
        "frame calibrates both levels.",
        "",
        "A level edge from L to H is the slower one, because the amplifier must pull the pass gate down by the "
        "whole step. The table gives the largest VTG_H at each load for which the drive is within 3 mV of its new "
        "level 10 us after the edge at tt, ss_cold and ff_hot, with VTG_L at 1.0 V.",
        "",
        table(["RTD (Ohm)", "Largest VTG_H (V)", "Slowest rise to 3 mV", "Above it"],
              [list(row) for row in LEVEL_REACH]),
        "The rows level_high, level_low, level_settle_rise_80 and the others of the two-level mode in the "
        "specification table below give the accuracy at both levels and the settling at 80 and 160 Ohm. The plot "
        "shows the bitstream bench, a fixed pseudo-random bit pattern at 10 kHz through the start frame and a "
        "regular frame of each level.",
        "",
        *bitstream_figure(missing),
    ]


def bitstream_figure(missing, path=ROOT / "doc" / "bitstream_tt.png"):
    """The bitstream plot with its caption, or a line saying it is not made yet."""
    if path.is_file():
        return [figure(path.name, plot_caption(path))]
    missing.append(path.name)
    return [f"The plot {path.name} has not been made yet. ``make bitstream`` makes it.", ""]


def render(entries, verdicts, corners, name, command, folder, corner, pending):
    parameters = sequencer_parameters()
    frame = 3 * parameters["GAP"] + 2 * parameters["CAL"] + parameters["DRIVE"]
    ports = pomir_ports()
    sequencer = {port for _, port in sequencer_ports()}
    ranges = kit.RANGES
    trim_ma = trim_current_ma()
    missing = []

    lines = [
        ".. This file is generated by pomir/datasheet.py. Do not edit it by hand.",
        f"   Command: {command}",
        f"   Run: {name}",
        "",
        "POMIR datasheet",
        "===============",
        "",
        "POMIR drives an external Pt100 at a constant voltage and returns the current that flows in it. "
        f"It holds VTG, which you set as VREF1 - VREF2 between {volts(ranges['VTG'][0])} and "
        f"{volts(ranges['VTG'][1])} V, across the RTD's sense wires, and sinks a copy of the RTD current "
        "divided by 32 at imeas. You read the resistance as R = VTG/(32 IMEAS). The RTD may lie between "
        f"{number(ranges['RTD'][0])} and {number(ranges['RTD'][1])} Ohm, with up to 1 Ohm in each of its four "
        "wires. POMIR is built in SKY130 on 5 V devices (g5v0d10v5) supplied from VDH, and its sequencer runs "
        "on the kit's standard cells from VDDL.",
        "",
        "How it works",
        "------------",
        "",
        "A PMOS pass device from VDH drives force_hi, and the RTD current returns through force_lo into the "
        "32:1 sense mirror. The error amplifier compares the two sense wires with the references. Each sensed "
        "voltage is moved down into the amplifier's input range by a 100 kOhm resistor that carries a "
        "level-shift current, IA on the high side and IB on the low side.",
        "",
        "The amplifier's offset is removed by calibration. In mode M1 the amplifier closes a loop that sets IA, "
        "and in M2 one that sets IB. The gate voltages that set the two currents are held on the capacitors CA "
        "and CB for the drive mode M3, in which the amplifier drives the pass gate and the offset cancels. "
        "During M1, M2 and the gaps between modes the pass gate is held on the capacitor C3, so the drive runs "
        f"open loop. The sequencer repeats M1 and M2 in every frame of {frame} cycles, which is "
        f"{microseconds(frame)} us with the {clock_khz():g} kHz clock.",
        "",
        table(["Mode", "Cycles", "Time (us)", "Pass gate"], [
            ["M1", f"{parameters['CAL']} ({parameters['CAL_START_A']} in the start frame)",
             f"{microseconds(parameters['CAL'])} ({microseconds(parameters['CAL_START_A'])})", "held on C3"],
            ["gap", str(parameters["GAP"]), microseconds(parameters["GAP"]), "held on C3"],
            ["M2", f"{parameters['CAL']} ({parameters['CAL_START_B']} in the start frame)",
             f"{microseconds(parameters['CAL'])} ({microseconds(parameters['CAL_START_B'])})",
             "held on C3, driven by the amplifier in the start frame"],
            ["gap", str(parameters["GAP"]), microseconds(parameters["GAP"]), "held on C3"],
            ["M3", str(parameters["DRIVE"]), microseconds(parameters["DRIVE"]), "driven by the amplifier"],
            ["gap", str(parameters["GAP"]), microseconds(parameters["GAP"]), "held on C3"],
        ]),
        "The sequencer is held in reset while rst_n or vdh_ok is low. vdh_ok rises at 2.28 times VDDL, which "
        "can lie below VDH's range, so hold rst_n low until VDH is within its range, at power-up and whenever "
        "VDH has fallen below it. A start frame that runs while VDH still rises leaves a wrong calibration, and "
        "the first M3 after it fails the 3 mV row with valid high. In reset drive_en is low and the pass gate is "
        "pulled to VDH, so no current flows in the RTD. " + protection_text(parameters, sequencer),
        "",
        "Pins",
        "----",
        "",
        pins_table(ports),
        "The sequencer (``rtl/pomir_sequencer.sv``) drives the control pins from flops and gives valid.",
        "",
        sequencer_table(sequencer_ports(), set(ports)),
        "Operating conditions",
        "--------------------",
        "",
        table(["Condition", "Range"], [
            ["VDH", span(*ranges["VDH"], "V", volts)],
            ["VDDL", span(*ranges["VDDL"], "V", volts)],
            ["Temperature", span(*ranges["TEMP"], "C")],
            ["VTG", span(*ranges["VTG"], "V", volts)],
            ["RTD", span(*ranges["RTD"], "Ohm") + ", 1 Ohm in each wire"],
            ["Clock", f"{clock_khz():g} kHz"],
            ["Reference source impedance", "at most 10 Ohm"],
        ]),
        "No reference may rise above VDH, before VDH arrives either, because each reference pin then conducts "
        "into VDH through junctions, limited only by its source impedance.",
        "",
        "Every figure below was taken with the references fed through 10 Ohm, ibias from a current source "
        "with 10 MOhm across it, the clock with 2 ns edges through 50 Ohm, imeas returned to VDH through "
        "1 kOhm and atest loaded with 10 MOhm and 20 pF. The rows are judged at these corners:",
        "",
        corners_table(corners),
        "Using POMIR",
        "-----------",
        "",
        "IMEAS equals VTG/(32 R) only in M3, so you must sample it only while valid is high. valid rises "
        f"{parameters['SETTLE']} cycles into M3 ({parameters['SETTLE_START']} cycles into the first M3 after "
        "a start frame) and falls as M3 ends" + (", and it stays low while limit is high." if "limit" in sequencer else ".")
        + " Release reset only once the references have settled and VDH is within its range, because the start "
        "frame calibrates against both.",
        "",
        "Feed each reference from 10 Ohm or less. VREF1 and VREF2 carry the level-shift currents, and their "
        "drop in a larger impedance adds to the error (at 100 Ohm it fails the 3 mV row).",
        "",
        "The mirror ratio is 32 only nominally, so you trim the gain once at one point. Put a known resistor "
        "R0 in place of the RTD, read IMEAS0 at the VTG that you will use, and compute the gain "
        "K = VTG/(IMEAS0 R0). Every later reading is then R = VTG/(K IMEAS). After such a trim at "
        f"{number(trim_ma)} mA the ratio stays within the specification's 0.2 % over IRTD of 8 to 27 mA.",
        "",
        "The largest VTG that POMIR can hold shrinks at low VDH and high RTD current, and is plotted against R "
        "below. Ripple on VDH reaches VDUT, reduced by the rejection in the supply plot below. The rejection is "
        "far smaller while C3 holds the pass gate, so feed VDH from a quiet supply.",
        "",
        *two_level_text(parameters, missing),
        "Test access",
        "-----------",
        "",
        test_access_text(sequencer),
        "",
        "Specification",
        "-------------",
        "",
        f"Every row below comes from the signoff run named \"{escape(name)}\". "
        + " ".join(f"Its check of {config} ended {verdict}." for config, verdict in verdicts.items())
        + f" Of its {len(entries)} rows, {tally(entries)}. A source of {WITH_MIRROR} means the whole circuit simulated from its schematics with the drawn "
        "mirror's extracted netlist (capacitance only) in place of its schematic. A row without a value is "
        "written as not run, with its reason.",
        "",
        spec_table(entries),
        "The measured-resistance noise rows noise and noise_stretch are estimates from .noise in M3. Each "
        "calibration also freezes the noise that its loop was tracking, which .noise can't see. The rows "
        "noise_total and noise_total_stretch hold the model's sum of the two, which is what a reading of R "
        "carries, and the noise plot below adds the model's estimate of that sampled term.",
        "",
        "Plots",
        "-----",
        "",
    ]

    # Plots of this run, of make plots and of other runs
    lines.append(figure("vdut_error.png", plot_caption(folder / "vdut_error.png")))
    for stem in ("frame", "loop_drive", "psrr", "noise", "mirror_deviation"):
        file = f"{stem}_{corner}.png"
        if (folder / file).is_file():
            lines.append(figure(file, plot_caption(folder / file)))
        else:
            missing.append(file)
            lines += [f"The plot {file} has not been made yet. ``make plots`` makes it.", ""]
    for file, caption in KEPT_PLOTS:
        if not (folder / file).is_file():
            raise DatasheetError(f"{folder / file} is missing")
        lines.append(figure(file, caption))

    # Open items that are not rows
    items = [[f"``{key}``", escape(reason)] for key, reason in pending.items() if ":" not in key and key != "datasheet"]
    if items:
        lines += ["Open items", "----------", "",
                  "The pending list records these open items beside the rows above.", "",
                  table(["Item", "State"], items, [20, 80])]
    return "\n".join(lines).rstrip() + "\n", missing


def plot_vdut_error(entries, name, path):
    """|VDUT - VTG| against VTG at each corner, from the rows function and accuracy_range of a run."""
    nominal = bench_parameter("cycle", "vtg")
    rows = {entry["row"]["name"]: entry for entry in entries}
    curves, limit = {}, None
    for row_name in ("function", "accuracy_range"):
        if row_name not in rows or not rows[row_name]["points"]:
            raise DatasheetError(f"the run has no values of row {row_name}, so VDUT error can't be drawn")
        limit = rows[row_name]["row"].get("max", limit)
        for point in rows[row_name]["points"]:
            corner, settings, _ = parse_where(point["where"])
            curves.setdefault(corner, {})[settings.get("vtg", nominal)] = point["value"]
    short = [corner for corner, points in curves.items() if len(points) < 3]
    if short:
        raise DatasheetError(f"the run has fewer than three VTG points at {', '.join(short)}")

    plt = pyplot()
    figure_, axes = plt.subplots(figsize=(8, 5))
    for corner, points in curves.items():
        vtg = sorted(points)
        axes.plot(vtg, [points[value] for value in vtg], marker="o", label=corner)
    if limit is not None:
        axes.axhline(limit, color="grey", linestyle=":", linewidth=1, label="limit")
    axes.set_xlabel("VTG (V)")
    axes.set_ylabel("|VDUT - VTG| 19.5 us after valid (mV)")
    axes.set_ylim(bottom=0)
    axes.set_title("POMIR drive error after calibration, 128 Ohm, schematic with the extracted mirror", fontsize=10)
    axes.legend()
    worst_value = max(value for points in curves.values() for value in points.values())
    save(figure_, path, f"|VDUT - VTG| 19.5 us after valid rises in the first M3 against VTG at each corner, 128 Ohm, "
         f"largest {number(worst_value)} mV.", WITH_MIRROR, name)


def rst(arguments):
    out = Path(arguments.out)
    folder = out.parent
    if not arguments.name.strip():
        raise DatasheetError("--name must name the run, for example its commit and date")
    pending = read_pending(PENDING)
    entries, verdicts, corners = [], {}, []
    for (config_name, path), run in zip(CONFIGS.items(), (arguments.run, arguments.mirror_run)):
        print(f"datasheet: reading the {config_name} run in {run}", flush=True)
        config = configuration(path)
        found, verdicts[config_name] = judge(config_name, config, run, pending)
        entries += found
        corners = corners or config["corners"]
    for entry in entries:
        print(f"datasheet: {entry['config']} {entry['row']['name']}: {entry['status']}", flush=True)

    plot_vdut_error(entries, arguments.name, folder / "vdut_error.png")
    command = (f"python -m pomir.datasheet rst --run {arguments.run} --mirror-run {arguments.mirror_run} "
               f"--name \"{arguments.name}\" --out {arguments.out}")
    text, missing = render(entries, verdicts, corners, arguments.name, command, folder, arguments.corner, pending)
    out.write_text(text)
    print(f"datasheet: {len(entries)} rows written to {out}", flush=True)
    if missing:
        print(f"datasheet: {len(missing)} plots are missing and stated as such: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure_, path, description, source, run):
    """Write a plot with its caption, source and run in the PNG's text chunks."""
    plt = pyplot()
    figure_.text(0.01, 0.01, f"{source}; {run}", fontsize=7, color="grey", ha="left", va="bottom")
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    figure_.savefig(path, dpi=100, metadata={"Description": description, "Source": source, "Run": run})
    plt.close(figure_)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise DatasheetError(f"{path} is {size // 1000} kB, over the 100 kB allowed a plot")


def corner_conditions(name):
    """Process, temperature, passive corner and parameters of a signoff corner."""
    for corner in configuration(CONFIGS["pomir"])["corners"]:
        if corner["name"] == name:
            passive = corner.get("res", "nom")
            if corner.get("cap", passive) != passive:
                raise DatasheetError(f"corner {name} sets res and cap apart, which the kit helper can't do")
            parameters = {"vdd": corner["vdd"], "vddl": corner["params"]["vddl"]}
            return corner["process"], corner["temp"], passive, parameters
    raise DatasheetError(f"unknown corner {name!r}: the signoff corners are in signoff/pomir.limits.toml")


def with_extracted_mirror(deck, netlist=EXTRACTED_MIRROR):
    """The deck with the drawn mirror's extraction in place of its schematic."""
    if not Path(netlist).is_file():
        raise DatasheetError(f"{netlist} is missing; run make pex to extract the drawn mirror")
    found = MIRROR_SUBCIRCUIT.findall(Path(netlist).read_text())
    if len(found) != 1:
        raise DatasheetError(f"{netlist} holds {len(found)} pomir_mirror subcircuits, not one")
    deck, count = MIRROR_SUBCIRCUIT.subn(lambda _: found[0], deck)
    if count != 1:
        raise DatasheetError(f"the deck holds {count} pomir_mirror subcircuits, not one")
    return deck


def before_endc(deck, lines):
    """The deck with lines added at the end of its only .control section."""
    if deck.count("\n.endc\n") != 1:
        raise DatasheetError("the deck has no single .control section to add to")
    return deck.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return "an unknown commit"
    return done.stdout.strip() if done.returncode == 0 else "an unknown commit"


def sampled_noise(corner, folder=ROOT / "build/model"):
    """The model's rms of the sampled calibration noise in mOhm, from make model."""
    path = Path(folder) / corner / "model.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the noise plot can't add the sampled calibration term; "
                             f"run make model first")
    try:
        value = json.loads(path.read_text())["figures"]["r_noise_sampled_mohm"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} gives no figures.r_noise_sampled_mohm ({error})") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise DatasheetError(f"{path}: r_noise_sampled_mohm is {value!r}, not a rms value")
    return float(value)


class Plots:
    """The simulations behind the datasheet's plots at one corner."""

    def __init__(self, corner, out):
        self.corner = corner
        self.out = Path(out)
        self.process, self.temp, self.passive, self.parameters = corner_conditions(corner)
        self.run = f"make plots at {corner} from the working tree at commit {commit()}"

    def deck(self, bench, folder, extra=None):
        parameters = dict(self.parameters, **(extra or {}))
        deck = ngspice.compose(bench, self.process, self.temp, parameters, folder=folder, passive=self.passive)
        return with_extracted_mirror(deck)

    def folder(self, name):
        return RUNS / f"{name}_{self.corner}"

    def say(self, text):
        print(f"plots: {text}", flush=True)

    def frame(self):
        if not SEQUENCER_VVP.is_file():
            raise DatasheetError(f"{SEQUENCER_VVP} is missing; run make rtl")
        folder = self.folder("frame")
        deck = self.deck("frame", folder, {"vtg": 2.5, "rtd": 128})
        # Add the plot's vectors to the bench's own, which its measures read.
        plotted = " v(rtd_hi) v(rtd_lo) v(imeas) v(vdh) v(phi1) v(phi2) v(phi3)"
        deck, count = re.subn(r"(?m)^(\.save .*)$", lambda line: line[1] + plotted, deck)
        if count != 1:
            raise DatasheetError("the frame bench no longer has one .save line to add to")
        self.say(f"frame at {self.corner} in {folder} (about 15 minutes)")
        figures, seconds = ngspice.figures(deck, folder, "frame", raw=True)
        self.say(f"frame took {seconds:.0f} s, frame_hold_mv = {figures['frame_hold_mv']:.4g}, "
                 f"frame_drive_mv = {figures['frame_drive_mv']:.4g}")
        waves = rawfile.read(folder / "frame.raw")
        path = self.out / f"frame_{self.corner}.png"
        plot_frame(waves, 2.5, self.parameters["vddl"], figures, self.corner, path, self.run)
        return path

    def loop(self):
        curves = {}
        for rtd in (80, 160):
            folder = self.folder(f"loop_drive_{rtd}")
            deck = before_endc(self.deck("loop_drive", folder, {"vtg": 2.5, "rtd": rtd}),
                               ["set filetype=binary", "write loop.raw t_db t_phase"])
            self.say(f"drive loop at {self.corner}, {rtd} Ohm, VTG 2.5 V in {folder}")
            figures, seconds = ngspice.figures(deck, folder, "loop")
            self.say(f"drive loop at {rtd} Ohm took {seconds:.0f} s, pm_deg = {figures['pm_deg']:.4g}")
            curves[rtd] = (rawfile.read(folder / "loop.raw"), figures["pm_deg"])
        path = self.out / f"loop_drive_{self.corner}.png"
        plot_loop(curves, self.corner, path, self.run)
        return path

    def psrr(self):
        folder = self.folder("psrr")
        deck = before_endc(self.deck("psrr", folder, {"vtg": 2.5, "rtd": 128}),
                           ["set filetype=binary", "write psrr.raw psrr_m3_db psrr_held_db"])
        self.say(f"supply rejection at {self.corner} in {folder}")
        figures, seconds = ngspice.figures(deck, folder, "psrr")
        self.say(f"supply rejection took {seconds:.0f} s, psrr_m3_100hz_db = {figures['psrr_m3_100hz_db']:.4g}, "
                 f"psrr_held_100hz_db = {figures['psrr_held_100hz_db']:.4g}")
        if abs(figures["gate_miss_mv"]) > 1:
            raise DatasheetError(f"the held pass gate missed its M3 level by {figures['gate_miss_mv']:.3g} mV")
        path = self.out / f"psrr_{self.corner}.png"
        plot_psrr(rawfile.read(folder / "psrr.raw"), figures, self.corner, path, self.run)
        return path

    def mirror(self):
        folder = self.folder("mirror")
        deck = before_endc(self.deck("mirror_alone", folder),
                           ["let deviation_pct = (ratio / ratio_trim - 1) * 100",
                            "set filetype=binary", "write mirror.raw irtd deviation_pct"])
        self.say(f"extracted mirror alone at {self.corner} in {folder}")
        figures, seconds = ngspice.figures(deck, folder, "mirror")
        self.say(f"mirror took {seconds:.0f} s, linearity_pct = {figures['linearity_pct']:.4g}")
        waves = rawfile.read(folder / "mirror.raw")
        irtd, deviation = waves["irtd"].real, waves["deviation_pct"].real
        inside = (irtd >= 8e-3) & (irtd <= 27e-3)
        largest = float(np.max(np.abs(deviation[inside])))
        if not math.isclose(largest, figures["linearity_pct"], rel_tol=1e-3, abs_tol=1e-6):
            raise DatasheetError(f"the plotted deviation peaks at {largest:.4g} % but the bench prints "
                                 f"{figures['linearity_pct']:.4g} %")
        path = self.out / f"mirror_deviation_{self.corner}.png"
        plot_mirror(irtd[inside], deviation[inside], figures, self.corner, path, self.run)
        return path

    def noise(self):
        sampled = sampled_noise(self.corner)
        folder = self.folder("noise")
        deck = before_endc(self.deck("noise", folder, {"vtg": 2.5, "rtd": 128}),
                           ["setplot previous", "set filetype=binary", "write noise.raw onoise_spectrum"])
        self.say(f".noise in M3 at {self.corner} in {folder}")
        figures, seconds = ngspice.figures(deck, folder, "noise")
        self.say(f"noise took {seconds:.0f} s, r_noise_mohm = {figures['r_noise_mohm']:.4g}")
        waves = rawfile.read(folder / "noise.raw")
        frequency, density = spectrum(waves, figures)
        path = self.out / f"noise_{self.corner}.png"
        plot_noise(frequency, density, figures["r_noise_mohm"], sampled, self.corner, path, self.run)
        return path


def spectrum(waves, figures):
    """Frequency and measured-resistance density in mOhm per root hertz, checked against the bench's total."""
    # The bench takes .noise at imeas across the 1 kOhm sense resistor, so its total is in volts (uV per nA).
    frequency, voltage = waves["frequency"].real, np.abs(waves["onoise_spectrum"])
    density = voltage * figures["r_noise_mohm"] / (figures["imeas_noise_na"] * 1e-6)
    total = measure.integrated_rms(frequency, density)
    if not math.isclose(total, figures["r_noise_mohm"], rel_tol=0.03):
        raise DatasheetError(f"the spectrum integrates to {total:.4g} mOhm but the bench prints "
                             f"{figures['r_noise_mohm']:.4g} mOhm")
    return frequency, density


def cumulative_rms(frequency, density):
    """Root of the running integral of density squared, trapezoid by trapezoid."""
    steps = np.diff(frequency) * (density[1:] ** 2 + density[:-1] ** 2) / 2
    return np.sqrt(np.concatenate([[0.0], np.cumsum(steps)]))


def mode_bars(axes, seconds, waves, threshold):
    names = (("v(phi1)", "M1", "tab:green"), ("v(phi2)", "M2", "tab:orange"), ("v(phi3)", "M3", "tab:purple"),
             ("v(valid)", "valid", "black"))
    for row, (vector, _, color) in enumerate(names):
        for start, end in measure.intervals(seconds, waves[vector], threshold):
            axes.plot([start * 1e6, end * 1e6], [row, row], color=color, linewidth=6, solid_capstyle="butt")
    axes.set_yticks(range(len(names)), [label for _, label, _ in names])
    axes.set_ylim(-0.7, len(names) - 0.3)


def plot_frame(waves, vtg, vddl, figures, corner, path, run):
    plt = pyplot()
    seconds = waves["time"].real
    micro = seconds * 1e6
    error = (waves["v(rtd_hi)"].real - waves["v(rtd_lo)"].real - vtg) * 1e3
    imeas = (waves["v(vdh)"].real - waves["v(imeas)"].real) * 1e3
    figure_, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(8, 5),
                                                   gridspec_kw={"height_ratios": [3, 2, 2]})
    top.plot(micro, np.clip(error, -5, 5), color="tab:blue", linewidth=0.8)
    for level in (-3, 3):
        top.axhline(level, color="grey", linestyle=":", linewidth=1)
    top.set_ylim(-5.5, 5.5)
    top.set_ylabel("VDUT - VTG (mV)")
    middle.plot(micro, imeas, color="tab:red", linewidth=0.8)
    middle.set_ylabel("IMEAS (uA)")
    mode_bars(bottom, seconds, waves, vddl / 2)
    bottom.set_xlabel("time (us)")
    top.set_title(f"POMIR frame, {corner}, VTG 2.5 V, 128 Ohm, schematic with the extracted mirror", fontsize=10)
    kicks = edge_kicks(seconds, np.abs(error), waves["v(phi3)"].real, vddl / 2)
    save(figure_, path,
         f"VDUT - VTG (cut at 5 mV), IMEAS, the modes and valid from power-up through the start frame and the "
         f"first regular frame, VTG 2.5 V, 128 Ohm. While C3 holds the drive the error peaks at "
         f"{number(figures['frame_hold_mv'])} mV and averages {number(figures['frame_hold_average_mv'])} mV, and "
         f"while valid is high in that frame it stays within {number(figures['frame_drive_mv'])} mV. "
         f"At the edges where S3 opens and closes again, with valid low, the sense switches kick VDUT by "
         f"{' and '.join(f'{number(peak)} mV (above 3 mV for {number(wide * 1e9)} ns)' for peak, wide in kicks)} "
         f"as the resistor tops move between sense wires and references.",
         WITH_MIRROR, run)


def edge_kicks(seconds, error_mv, phi3, threshold, after=1e-6, above_mv=3.0):
    """[(peak mV, seconds above above_mv)] within after of the first M3's end and of the second M3's start."""
    spans = measure.intervals(seconds, phi3, threshold)
    if len(spans) < 2:
        raise DatasheetError("the frame run shows fewer than two M3 phases, so its S3 edges can't be read")
    found = []
    for edge in (spans[0][1], spans[1][0]):
        near = (seconds >= edge) & (seconds <= edge + after)
        over = near & (error_mv > above_mv)
        wide = float(seconds[over][-1] - seconds[over][0]) if over.any() else 0.0
        found.append((float(error_mv[near].max()), wide))
    return found


def plot_loop(curves, corner, path, run):
    plt = pyplot()
    figure_, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    for rtd, (waves, margin) in curves.items():
        frequency = waves["frequency"].real
        gain.semilogx(frequency, waves["t_db"].real, label=f"{rtd} Ohm, margin {margin:.1f} deg")
        phase.semilogx(frequency, waves["t_phase"].real)
    gain.axhline(0, color="grey", linestyle=":", linewidth=1)
    phase.axhline(-180, color="grey", linestyle=":", linewidth=1)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend()
    gain.set_title(f"POMIR drive loop in M3, {corner}, VTG 2.5 V, schematic with the extracted mirror", fontsize=10)
    margins = " and ".join(f"{margin:.1f} deg at {rtd} Ohm" for rtd, (_, margin) in curves.items())
    save(figure_, path, f"Drive-loop gain and phase, broken at the amplifier output, VTG 2.5 V, {corner}. "
         f"Phase margins {margins}.", WITH_MIRROR, run)


def plot_psrr(waves, figures, corner, path, run):
    plt = pyplot()
    frequency = waves["frequency"].real
    figure_, axes = plt.subplots(figsize=(8, 5))
    axes.semilogx(frequency, waves["psrr_m3_db"].real, label="M3, drive loop closed")
    axes.semilogx(frequency, waves["psrr_held_db"].real, label="M2, pass gate held on C3")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VDH to VDUT rejection (dB)")
    axes.set_ylim(bottom=0)
    axes.legend()
    axes.set_title(f"POMIR supply rejection, {corner}, VTG 2.5 V, 128 Ohm, schematic with the extracted mirror",
                   fontsize=10)
    save(figure_, path, f"Rejection of VDH at VDUT, VTG 2.5 V, 128 Ohm, {corner}. At 100 Hz it is "
         f"{number(figures['psrr_m3_100hz_db'])} dB in M3 and {number(figures['psrr_held_100hz_db'])} dB while "
         f"C3 holds the pass gate, and its least over 10 Hz to 10 MHz is "
         f"{number(figures['psrr_m3_worst_db'])} dB in M3.", WITH_MIRROR, run)


def plot_mirror(irtd, deviation, figures, corner, path, run):
    plt = pyplot()
    figure_, axes = plt.subplots(figsize=(8, 5))
    axes.plot(irtd * 1e3, deviation, color="tab:blue")
    axes.axhline(0, color="grey", linestyle=":", linewidth=1)
    trim = trim_current_ma()
    axes.axvline(trim, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("IRTD (mA)")
    axes.set_ylabel("ratio deviation after the trim (%)")
    axes.set_title(f"POMIR sense mirror alone, {corner}, extracted layout, trimmed at {number(trim)} mA", fontsize=10)
    save(figure_, path, f"Deviation of the mirror ratio IRTD/IMEAS from its value at {number(trim)} mA, over IRTD of 8 to "
         f"27 mA, {corner}. The largest is {number(figures['linearity_pct'])} % against the specification's 0.2 %.",
         "extracted layout", run)


def plot_noise(frequency, density, dot_noise, sampled, corner, path, run):
    plt = pyplot()
    from matplotlib import ticker

    total = math.hypot(dot_noise, sampled)
    figure_, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    top.loglog(frequency, density, color="tab:blue")
    top.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    top.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    top.yaxis.set_minor_formatter(ticker.NullFormatter())
    top.set_ylabel("density (mOhm/√Hz)")
    bottom.semilogx(frequency, cumulative_rms(frequency, density), color="tab:blue", label=".noise alone")
    bottom.plot([frequency[-1]], [total], marker="o", color="tab:red",
                label=f"with the sampled term, {total:.2f} mOhm")
    bottom.axhline(4, color="grey", linestyle=":", linewidth=1, label="the noise row's limit")
    bottom.set_ylabel("rms from 1 Hz (mOhm)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.legend(loc="upper left")
    top.set_title(f"POMIR measured-resistance noise in M3, {corner}, 128 Ohm, VTG 2.5 V, estimate", fontsize=10)
    save(figure_, path, f"Measured-resistance noise density in M3 and its rms from 1 Hz, 128 Ohm, VTG 2.5 V, "
         f"{corner}, an estimate from .noise. From 1 Hz to 1 kHz .noise gives {number(dot_noise)} mOhm. The "
         f"model's sampled calibration term of {number(sampled)} mOhm, added in quadrature, brings the total to "
         f"{number(total)} mOhm.", f"{WITH_MIRROR} (.noise) and the model (sampled term)", run)


def plots(arguments):
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    runner = Plots(arguments.corner, out)
    kinds = arguments.only or list(PLOT_KINDS)
    runner.say(f"{', '.join(kinds)} at {arguments.corner}, at most two ngspice runs at once, in {RUNS}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {kind: pool.submit(getattr(runner, kind)) for kind in kinds}
    failed = 0
    for kind, job in jobs.items():
        try:
            runner.say(f"{kind}: wrote {job.result()}")
        except (DatasheetError, kit.SetupError, ngspice.RunError, rawfile.RawError, measure.MeasureError,
                KeyError) as error:
            failed += 1
            print(f"plots: {kind}: not written: {error}", file=sys.stderr, flush=True)
    return 1 if failed else 0


def main(argv=None):
    options = argparse.ArgumentParser(prog="python -m pomir.datasheet", description=__doc__)
    commands = options.add_subparsers(dest="command", required=True)
    text = commands.add_parser("rst", help="write the datasheet from a signoff run")
    text.add_argument("--run", required=True)
    text.add_argument("--mirror-run", required=True)
    text.add_argument("--name", required=True)
    text.add_argument("--out", default="doc/datasheet.rst")
    text.add_argument("--corner", default="tt", help="the corner whose plots the datasheet shows")
    pictures = commands.add_parser("plots", help="run the simulations behind the plots")
    pictures.add_argument("--corner", default="tt")
    pictures.add_argument("--out", default="doc")
    pictures.add_argument("--only", nargs="+", choices=PLOT_KINDS)
    arguments = options.parse_args(argv)
    try:
        return rst(arguments) if arguments.command == "rst" else plots(arguments)
    except (DatasheetError, kit.SetupError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
