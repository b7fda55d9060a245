"""Production procedure on the whole circuit: test-mux reads in step mode, then IMEAS and the one-point gain trim."""

import sys

from . import kit, ngspice
from .sim import BUILD, conditions, parser

RATIO = 32

# Windows on atest, in volts, as the tester applies them at every corner
# Each follower shifts its node by one VGS at 5 uA: the NMOS ones down by 0.9 to 1.7 V with body
# effect, the PMOS one on CA up by 0.8 to 1.3 V.
WINDOWS = {
    "ca_read_v": (1.4, 3.0, "CA in M1 (0.8 to 1.6 V) lifted by the PMOS follower"),
    "out_m2_read_v": (1.5, 3.6, "OTA output in M2 at CB's level (3.3 to 4.3 V) through the NMOS follower"),
    "cb_read_v": (1.5, 3.6, "CB in M2 (3.3 to 4.3 V) through the NMOS follower"),
    "out_m3_read_v": (1.0, 3.6, "OTA output in M3 at the pass gate's level through the NMOS follower"),
    "pgate_read_v": (1.0, 3.6, "pass gate in M3 (2.5 to 4.5 V) through the NMOS follower"),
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


def judge(figures, vddl, vtg, rtd):
    """Every read against its window, as printable lines, and the failures among them."""
    lines, failures = [], []
    for name, (low, high, what) in WINDOWS.items():
        value = figures[name]
        good = low <= value <= high
        lines.append(f"  {name:16s} {value:8.4f} V  window {low:g} to {high:g} V  {'pass' if good else 'FAIL'}  ({what})")
        if not good:
            failures.append(name)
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
              f"{parameters['rtd']:g} Ohm, in {folder} (schematic, about 20 minutes)", flush=True)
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
