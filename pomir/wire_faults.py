"""Wire faults on the board during the first M3, at the sign-off corners."""

import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

from . import kit, measure, ngspice, rawfile, schedule
from .sim import BUILD

LIMITS = ngspice.ROOT / "signoff" / "pomir.limits.toml"
# Fault from 20.5 us after valid rises in the first M3 for 100 us, then 100 us of recovery
FAULT_ON = round(schedule.read()["t_valid"] + 20.5e-6, 9)
FAULT_OFF = FAULT_ON + 100e-6
STOP = FAULT_OFF + 100e-6
MOST_RUNS = 2

PASS_CURRENT = "@m.xdut.xpass.xdevice.xpass.msky130_fd_pr__pfet_g5v0d10v5[id]"
SAVED = f"v(vdh) v(xdut.xpass.drain) v(rtd_hi) v(rtd_lo) v(limit) v(valid) i(vmeter_short) {PASS_CURRENT}"

FAULTS = {
    "force_hi_short": "force_hi shorted to ground at the pin",
    "rtd_short": "RTD shorted, its four wires left",
    "sense_hi_open": "sense_hi wire open",
    "sense_lo_open": "sense_lo wire open",
}


def _us(seconds):
    return f"{seconds * 1e6:g}u"


# Closed during the fault for a short, open during the fault for a wire
SWITCH = f"""
.model fault_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
vfault fault 0 pwl(0 0 {_us(FAULT_ON)} 0 {_us(FAULT_ON + 0.1e-6)} 1 {_us(FAULT_OFF)} 1 {_us(FAULT_OFF + 0.1e-6)} 0)
vfault_n fault_n 0 pwl(0 1 {_us(FAULT_ON)} 1 {_us(FAULT_ON + 0.1e-6)} 0 {_us(FAULT_OFF)} 0 {_us(FAULT_OFF + 0.1e-6)} 1)
"""


class FaultError(Exception):
    """A fault run that can't be made or read."""


def _replace(text, old, new):
    if text.count(old) != 1:
        raise FaultError(f"the cycle deck holds {text.count(old)} copies of {old!r}, so the fault can't be placed")
    return text.replace(old, new)


def corners(path=LIMITS):
    """{name: (process, vdh, temp, vddl)} of the sign-off corners."""
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FaultError(f"can't read the corners from {path}: {error}") from None
    found = {}
    for corner in table.get("corner", []):
        try:
            found[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]),
                                     float(corner["params"]["vddl"]))
        except (KeyError, TypeError, ValueError):
            raise FaultError(f"{path}: corner {corner.get('name', '?')!r} lacks process, vdd, temp or vddl") from None
    if not found:
        raise FaultError(f"{path} lists no corner")
    return found


def variant(deck, fault):
    """The composed cycle deck with one fault on the board, its own saves and a longer run."""
    if fault not in FAULTS:
        raise FaultError(f"unknown fault {fault!r}: choose from {', '.join(FAULTS)}")
    deck = re.sub(r"(?m)^\.meas.*$\n?", "", deck)
    deck = re.sub(r"(?m)^\.save .*$", f".save {SAVED}", deck)
    deck = _replace(deck, ".tran 0.1u {t_read + 1u}", f".tran 0.1u {_us(STOP)}")

    # Place the fault on the board
    meter = "vmeter_short short_end 0 0"
    if fault == "force_hi_short":
        deck = _replace(deck, "rwire_force_lo ", "sfault force_hi short_end fault 0 fault_switch\nrwire_force_lo ")
    elif fault == "rtd_short":
        deck = _replace(deck, "rwire_force_lo ", "sfault rtd_hi short_end fault 0 fault_switch\nrwire_force_lo ")
        meter = "vmeter_short short_end rtd_lo 0"
    else:
        side = fault.split("_")[1]
        deck = _replace(deck, f"rwire_sense_{side} rtd_{side} sense_{side} 1",
                        f"rwire_sense_{side} rtd_{side} sense_{side}_wire 1\n"
                        f"sfault sense_{side}_wire sense_{side} fault_n 0 fault_switch")
    return deck.replace("\n.end\n", f"\n{SWITCH}{meter}\n.end\n")


def window_power(seconds, power, start, end):
    """(peak, average) of power over start to end, the average by the trapezoid rule."""
    seconds, power = measure._pair(seconds, power)
    if not seconds[0] <= start < end <= seconds[-1]:
        raise measure.MeasureError(f"the window {start:g} to {end:g} s must lie inside the run, "
                                   f"{seconds[0]:g} to {seconds[-1]:g} s, and must not be empty")
    inside = (seconds > start) & (seconds < end)
    times = np.concatenate(([start], seconds[inside], [end]))
    values = np.concatenate(([np.interp(start, seconds, power)], power[inside], [np.interp(end, seconds, power)]))
    return float(values.max()), float(np.trapezoid(values, times) / (end - start))


def valid_delay(seconds, limit, valid, start):
    """Seconds from the limit flag's first rise after start to valid's fall, both at half of valid's high level.

    Negative where valid fell first, and None where valid was already low when the flag rose.
    """
    threshold = 0.5 * float(np.max(valid))
    if threshold <= 0:
        raise measure.MeasureError("valid never rises in the run")
    rises = [begin for begin, _ in measure.intervals(seconds, limit, threshold) if begin > start]
    if not rises:
        raise measure.MeasureError(f"the limit flag does not rise after {start:g} s")
    held = [(begin, end) for begin, end in measure.intervals(seconds, valid, threshold) if begin <= rises[0] < end or
            start <= end <= rises[0]]
    if not held:
        return None
    return held[0][1] - rises[0]


def figures(waves, fault, vtg, rtd):
    """The fault's current, VDUT, pass dissipation and recovery from the waves of one run."""
    try:
        seconds = waves["time"]
        vdut = waves["v(rtd_hi)"] - waves["v(rtd_lo)"]
        # Take the channel current, since a short's meter also carries the pin capacitance's discharge
        power = (waves["v(vdh)"] - waves["v(xdut.xpass.drain)"]) * waves[f"i({PASS_CURRENT})"]
        limit = waves["v(limit)"]
        valid = waves["v(valid)"]
    except KeyError as error:
        raise FaultError(f"the run saved no vector {error}") from None
    if rtd <= 0:
        raise FaultError(f"RTD must be positive, not {rtd:g}")
    before = FAULT_OFF - 1e-6
    if fault in ("force_hi_short", "rtd_short"):
        current = measure.value_at(seconds, waves["i(vmeter_short)"], before)
    else:
        current = measure.value_at(seconds, vdut, before) / rtd
    peak, average = window_power(seconds, power, FAULT_ON, FAULT_OFF)
    after = measure.value_at(seconds, vdut, STOP - 1e-6)
    delay = valid_delay(seconds, limit, valid, FAULT_ON - 1e-6) if fault in ("force_hi_short", "rtd_short") else None
    return {
        "current_ma": current * 1e3,
        "vdut_fault_v": measure.value_at(seconds, vdut, before),
        "peak_mw": peak * 1e3,
        "average_mw": average * 1e3,
        "limit_v": measure.value_at(seconds, limit, before),
        "vdut_after_v": after,
        "error_after_mv": (after - vtg) * 1e3,
        "valid_delay_ns": float("nan") if delay is None else delay * 1e9,
    }


def worst(rows, key):
    """The row whose figure key has the largest magnitude."""
    rows = list(rows)
    if not rows:
        raise measure.MeasureError("no rows to choose from")
    values = [row[key] for row in rows]
    if not all(np.isfinite(values)):
        raise measure.MeasureError(f"a figure {key} is not finite")
    return rows[int(np.argmax(np.abs(values)))]


def run_one(fault, corner, setting, vtg, rtd):
    process, vdh, temp, vddl = setting
    parameters = {"vdd": kit.check("VDH", vdh), "vddl": kit.check("VDDL", vddl),
                  "vtg": kit.check("VTG", vtg), "rtd": kit.check("RTD", rtd)}
    folder = BUILD / "wire_faults" / f"{fault}_{corner}"
    deck = variant(ngspice.compose("cycle", process, kit.check("TEMP", temp), parameters, folder=folder), fault)
    print(f"wire-faults: {fault} at {corner} started in {folder}", flush=True)
    start = time.monotonic()
    ngspice.run(deck, folder, fault, raw=True)
    found = figures(rawfile.read(folder / f"{fault}.raw"), fault, vtg, rtd)
    return {"fault": fault, "corner": corner, "seconds": time.monotonic() - start, **found}


def _volts(value, digits):
    """value in volts with a plain zero, never -0.000"""
    return f"{round(value, digits) + 0.0:.{digits}f}"


def table(rows):
    """The results as a reStructuredText grid of simple form."""
    head = ("Fault", "Corner", "Current (mA)", "VDUT (V)", "Peak (mW)", "Average (mW)", "Flag (V)", "valid falls (ns)",
            "VDUT after (V)")
    body = [(FAULTS[row["fault"]], row["corner"], f"{row['current_ma']:.1f}", _volts(row["vdut_fault_v"], 3),
             f"{row['peak_mw']:.0f}", f"{row['average_mw']:.0f}", _volts(row["limit_v"], 2),
             "" if math.isnan(row["valid_delay_ns"]) else f"{row['valid_delay_ns']:.1f}", _volts(row["vdut_after_v"], 4))
            for row in rows]
    widths = [max(len(line[column]) for line in (head, *body)) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    return "\n".join([*lines, rule])


def main(argv=None):
    options = argparse.ArgumentParser(prog="make wire-faults", description=__doc__)
    options.add_argument("--corners", nargs="+", default=None)
    options.add_argument("--faults", nargs="+", default=list(FAULTS))
    options.add_argument("--vtg", default=2.5)
    options.add_argument("--rtd", default=128)
    options.add_argument("--jobs", type=int, default=MOST_RUNS)
    arguments = options.parse_args(argv)
    try:
        known = corners()
        chosen = arguments.corners or list(known)
        for corner in chosen:
            if corner not in known:
                raise FaultError(f"unknown corner {corner!r}: choose from {', '.join(known)}")
        for fault in arguments.faults:
            if fault not in FAULTS:
                raise FaultError(f"unknown fault {fault!r}: choose from {', '.join(FAULTS)}")
        if not 1 <= arguments.jobs <= MOST_RUNS:
            raise FaultError(f"--jobs must be 1 or {MOST_RUNS}, since the machine is shared")
        vtg, rtd = kit.check("VTG", arguments.vtg), kit.check("RTD", arguments.rtd)
        if not (BUILD / "rtl/pomir_sequencer.vvp").is_file():
            raise kit.SetupError("build/rtl/pomir_sequencer.vvp is missing; run make rtl")

        cases = [(fault, corner) for corner in chosen for fault in arguments.faults]
        print(f"wire-faults: {len(cases)} runs of the cycle deck, VTG {vtg:g} V, {rtd:g} Ohm, fault from "
              f"{FAULT_ON * 1e6:g} to {FAULT_OFF * 1e6:g} us, end at {STOP * 1e6:g} us, {arguments.jobs} at a time", flush=True)
        rows = []
        pool = ThreadPoolExecutor(max_workers=arguments.jobs)
        running = {pool.submit(run_one, fault, corner, known[corner], vtg, rtd): (fault, corner)
                   for fault, corner in cases}
        try:
            for done in as_completed(running):
                fault, corner = running[done]
                row = done.result()
                rows.append(row)
                print(f"wire-faults: {fault} at {corner} in {row['seconds']:.0f} s: {row['current_ma']:.1f} mA, "
                      f"VDUT {_volts(row['vdut_fault_v'], 3)} V, pass device {row['peak_mw']:.0f} mW peak and "
                      f"{row['average_mw']:.0f} mW average, flag {_volts(row['limit_v'], 2)} V, "
                      f"VDUT {row['vdut_after_v']:.4f} V after removal ({row['error_after_mv']:+.2f} mV)", flush=True)
        finally:
            # Drop the queued runs after a failure, and let the two under way finish
            pool.shutdown(wait=True, cancel_futures=True)
        order = {case: index for index, case in enumerate(cases)}
        rows.sort(key=lambda row: order[(row["fault"], row["corner"])])
        print(table(rows))
        for fault in arguments.faults:
            hottest = worst([row for row in rows if row["fault"] == fault], "peak_mw")
            print(f"wire-faults: {fault}: highest peak {hottest['peak_mw']:.0f} mW at {hottest['corner']}")
    except (kit.SetupError, ngspice.RunError, rawfile.RawError, measure.MeasureError, FaultError) as error:
        print(f"wire-faults: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
