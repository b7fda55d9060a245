"""Production procedure on the whole circuit: test-mux reads in step mode, then IMEAS and the one-point gain trim."""

import math
import sys

from . import kit, ngspice
from .sim import BUILD, conditions, parser

RATIO = 32

# Node ranges that a good part holds, in volts, over VTG 1.0 to 3.5 V, VDH 4.75 to 5.25 V and RTD 80 to
# 160 Ohm at tt 27 C and at ss and ff at -40 and 105 C, rounded outward to 50 mV. make tester-ranges on the
# schematic at e1e0595 found CA at 1.0948 to 1.8250 V, CB at 3.3560 to 4.1068 V and the pass gate at
# 2.4697 to 4.3593 V. Out sits at CB's level in M2 and at the pass gate's in M3.
NODES = {"ca": (1.05, 1.85), "cb": (3.35, 4.15), "pgate": (2.45, 4.4)}
NODE_FOLLOWERS = {"ca": "pmos", "cb": "nmos", "pgate": "nmos"}

# Shift from node to a 10 MOhm atest per follower type, rounded outward to 10 mV. The same run found
# +1.1242 (ff, 105 C) to +1.4326 V (ss, -40 C) for the PMOS follower over CA's range, and -1.7442 (ss, -40 C)
# to -1.1922 V (ff, 105 C) for the NMOS ones over 2.45 to 4.4 V, at both VDH ends.
SHIFTS = {"pmos": (1.12, 1.44), "nmos": (-1.75, -1.19)}

# Widen each window by 50 mV on either side. Over 20 mismatch samples at tt the PMOS follower's shift
# has a sigma of 11.8 mV and the NMOS followers' 4.2 to 8.0 mV.
GUARD = 0.05

READS = {
    "ca_read_v": ("ca", "CA in M1"),
    "out_m2_read_v": ("cb", "OTA output in M2"),
    "cb_read_v": ("cb", "CB in M2"),
    "out_m3_read_v": ("pgate", "OTA output in M3"),
    "pgate_read_v": ("pgate", "pass gate in M3"),
}


def window(node):
    """The read window of a node through its follower, rounded outward to 50 mV."""
    follower = NODE_FOLLOWERS[node]
    low = NODES[node][0] + SHIFTS[follower][0] - GUARD
    high = NODES[node][1] + SHIFTS[follower][1] + GUARD
    return math.floor(round(low * 20, 6)) / 20, math.ceil(round(high * 20, 6)) / 20


# Windows on atest at every corner: 2.10 to 3.35 V on CA, 1.55 to 3.05 V on CB and out in M2, and
# 0.65 to 3.30 V on the pass gate and out in M3
WINDOWS = {
    name: (*window(node), f"{what} of {NODES[node][0]:g} to {NODES[node][1]:g} V through the "
                          f"{NODE_FOLLOWERS[node].upper()} follower")
    for name, (node, what) in READS.items()
}

# The held M3 in step mode and the mode pins at each read
CHECKS = {
    "phi1_at_ca": ("high", "M1 held while CA is read"),
    "phi2_at_cb": ("high", "M2 held while CB is read"),
    "phi3_at_pgate": ("high", "M3 held while the pass gate is read"),
    "valid_at_imeas": ("high", "valid high when IMEAS is taken"),
}
DRIVE_WINDOW_MV = 3.0
IMEAS_WINDOW = 0.01


class TestFailure(Exception):
    """A read outside its window."""


def judge_windows(figures, windows, width=16):
    """Each read against its window, as printable lines, and the names of the reads outside."""
    lines, failures = [], []
    for name, (low, high, what) in windows.items():
        value = figures[name]
        good = low <= value <= high
        lines.append(f"  {name:{width}s} {value:8.4f} V  window {low:g} to {high:g} V  {'pass' if good else 'FAIL'}  ({what})")
        if not good:
            failures.append(name)
    return lines, failures


def judge(figures, vddl, vtg, rtd):
    """Every read against its window, as printable lines, and the failures among them."""
    lines, failures = judge_windows(figures, WINDOWS)
    for name, (level, what) in CHECKS.items():
        good = figures[name] > vddl / 2
        lines.append(f"  {name:16s} {figures[name]:8.4f} V  must be {level}  {'pass' if good else 'FAIL'}  ({what})")
        if not good:
            failures.append(name)
    for name in ("vdut_step_error_mv", "vdut_free_error_mv"):
        good = abs(figures[name]) <= DRIVE_WINDOW_MV
        lines.append(f"  {name:16s} {figures[name]:8.4f} mV window +-{DRIVE_WINDOW_MV:g} mV  {'pass' if good else 'FAIL'}")
        if not good:
            failures.append(name)
    expected = vtg / (RATIO * rtd) * 1e6
    trim = gain_trim(expected, figures["imeas_ua"])
    good = abs(trim - 1) <= IMEAS_WINDOW
    lines.append(f"  {'imeas_ua':16s} {figures['imeas_ua']:8.3f} uA against {expected:.3f} uA, "
                 f"window +-{IMEAS_WINDOW * 100:g} %  {'pass' if good else 'FAIL'}")
    if not good:
        failures.append("imeas_ua")
    return lines, failures, trim


def gain_trim(expected_ua, measured_ua):
    """The factor that brings the measured IMEAS onto VTG/(32 R) of the known resistor."""
    if measured_ua <= 0 or expected_ua <= 0:
        raise TestFailure(f"IMEAS of {measured_ua:g} uA against {expected_ua:g} uA can't be trimmed")
    return expected_ua / measured_ua


def main(argv=None):
    arguments = parser("make tester", __doc__).parse_args(argv)
    try:
        parameters, temp = conditions(arguments)
        folder = BUILD / "tester" / f"{arguments.corner}_{parameters['vdd']:g}V_{temp:g}C"
        print(f"tester: step mode through M1, M2 and M3 with test-mux reads, then a free-running frame, at "
              f"{arguments.corner}, VDH {parameters['vdd']:g} V, {temp:g} C, VTG {parameters['vtg']:g} V, known resistor "
              f"{parameters['rtd']:g} Ohm, in {folder} (schematic, about 6 minutes)", flush=True)
        deck = ngspice.compose("tester", arguments.corner, temp, parameters, folder=folder)
        figures, seconds = ngspice.figures_past_reversals(deck, folder, "tester", "tester")
        print(f"tester: ngspice took {seconds:.0f} s", flush=True)
        print("tester: nodes behind the reads " + ", ".join(
            f"{name} {figures[name]:.4f} V" for name in ("ca_v", "out_m2_v", "cb_v", "out_m3_v", "pgate_v")))
        lines, failures, trim = judge(figures, parameters["vddl"], parameters["vtg"], parameters["rtd"])
        print("tester: reads")
        print("\n".join(lines))
        print(f"gain_trim = {trim:.6f} ({(trim - 1) * 1e6:+.0f} ppm, applied to every later IMEAS reading)")
        if failures:
            print(f"tester: FAIL, {len(failures)} read(s) outside their window: {', '.join(failures)}", file=sys.stderr)
            return 1
        print("tester: every read within its window")
    except (kit.SetupError, ngspice.RunError, TestFailure, KeyError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
