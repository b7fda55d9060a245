"""Production procedure in the two-level mode: test-mux reads of both levels in step mode, then IMEAS at each level."""

import sys

from . import kit, ngspice, tester
from .sim import BUILD, conditions, parser

# Level L's hold nodes sit on followers of the same types as level H's, so they share H's node ranges and windows.
READS = {
    "ca_high_read_v": ("ca", "CA_H in M1_H"),
    "out_m2_high_read_v": ("cb", "OTA output in M2_H"),
    "cb_high_read_v": ("cb", "CB_H in M2_H"),
    "ca_low_read_v": ("ca", "CA_L in M1_L"),
    "out_m2_low_read_v": ("cb", "OTA output in M2_L"),
    "cb_low_read_v": ("cb", "CB_L in M2_L"),
    "out_m3_read_v": ("pgate", "OTA output in the held M3 at level H"),
    "pgate_read_v": ("pgate", "pass gate in the held M3 at level H"),
}

WINDOWS = {
    name: (*tester.window(node), f"{what}, node of {tester.NODES[node][0]:g} to {tester.NODES[node][1]:g} V "
                                 f"through the {tester.NODE_FOLLOWERS[node].upper()} follower")
    for name, (node, what) in READS.items()
}

# Held nodes recorded beside the reads, and the node range that each must lie in
NODES = {
    "ca_high_v": "ca", "out_m2_high_v": "cb", "cb_high_v": "cb", "ca_low_v": "ca", "out_m2_low_v": "cb",
    "cb_low_v": "cb", "out_m3_v": "pgate", "pgate_v": "pgate",
}

# Pins that must be high at each read
CHECKS = {
    "phi1_at_ca_high": "M1 held while CA_H is read",
    "lev_at_ca_high": "level H steering while CA_H is read",
    "phi2_at_cb_high": "M2 held while CB_H is read",
    "lev_at_cb_high": "level H steering while CB_H is read",
    "phi1_at_ca_low": "M1 held while CA_L is read",
    "lev_n_at_ca_low": "level L steering while CA_L is read",
    "phi2_at_cb_low": "M2 held while CB_L is read",
    "lev_n_at_cb_low": "level L steering while CB_L is read",
    "phi3_at_pgate": "M3 held while the pass gate is read",
    "lev_at_pgate": "level H driven while the pass gate is read",
    "valid_at_imeas_high": "valid high when IMEAS is taken at level H",
    "lev_at_imeas_high": "level H driven when IMEAS is taken at level H",
    "valid_at_imeas_low": "valid high when IMEAS is taken at level L",
    "lev_n_at_imeas_low": "level L driven when IMEAS is taken at level L",
}

DRIVES = {
    "vdut_step_error_mv": "held M3 at level H",
    "vdut_high_error_mv": "free M3 at level H",
    "vdut_low_error_mv": "free M3 at level L",
}

LEVELS = {"high": "imeas_high_ua", "low": "imeas_low_ua"}


def judge(figures, vddl, vtg_high, vtg_low, rtd):
    """Every read against its window, as printable lines, the failures among them, and each level's gain trim."""
    lines, failures = tester.judge_windows(figures, WINDOWS, 20)

    for name, what in CHECKS.items():
        good = figures[name] > vddl / 2
        lines.append(f"  {name:20s} {figures[name]:8.4f} V  must be high  {'pass' if good else 'FAIL'}  ({what})")
        if not good:
            failures.append(name)

    for name, what in DRIVES.items():
        good = abs(figures[name]) <= tester.DRIVE_WINDOW_MV
        lines.append(f"  {name:20s} {figures[name]:8.4f} mV window +-{tester.DRIVE_WINDOW_MV:g} mV  "
                     f"{'pass' if good else 'FAIL'}  ({what})")
        if not good:
            failures.append(name)

    trims = {}
    for level, vtg in (("high", vtg_high), ("low", vtg_low)):
        name = LEVELS[level]
        expected = vtg / (tester.RATIO * rtd) * 1e6
        trims[level] = tester.gain_trim(expected, figures[name])
        good = abs(trims[level] - 1) <= tester.IMEAS_WINDOW
        lines.append(f"  {name:20s} {figures[name]:8.3f} uA against {expected:.3f} uA, "
                     f"window +-{tester.IMEAS_WINDOW * 100:g} %  {'pass' if good else 'FAIL'}")
        if not good:
            failures.append(name)
    return lines, failures, trims


def node_lines(figures):
    """Each held node beside the node range behind its read's window."""
    lines = []
    for name, node in NODES.items():
        low, high = tester.NODES[node]
        inside = low <= figures[name] <= high
        lines.append(f"  {name:20s} {figures[name]:8.4f} V  range of {node} {low:g} to {high:g} V  "
                     f"{'inside' if inside else 'OUTSIDE'}")
    return lines


def main(argv=None):
    options = parser("make tester-levels", __doc__)
    options.set_defaults(vtg=3.5)
    options.add_argument("--vtg-low", default=1.0)
    arguments = options.parse_args(argv)
    try:
        parameters, temp = conditions(arguments)
        parameters["vtg_low"] = kit.check("VTG", arguments.vtg_low)
        folder = BUILD / "tester_levels" / f"{arguments.corner}_{parameters['vdd']:g}V_{temp:g}C"
        print(f"tester-levels: two-level start frame in step mode with test-mux reads of both levels, then IMEAS "
              f"at each level in the first free frame, at {arguments.corner}, VDH {parameters['vdd']:g} V, {temp:g} C, "
              f"VTG_H {parameters['vtg']:g} V, VTG_L {parameters['vtg_low']:g} V, known resistor "
              f"{parameters['rtd']:g} Ohm, in {folder} (schematic, about 8 minutes)", flush=True)
        deck = ngspice.compose("tester_levels", arguments.corner, temp, parameters, folder=folder)
        figures, seconds = ngspice.figures_past_reversals(deck, folder, "tester_levels", "tester-levels")
        print(f"tester-levels: ngspice took {seconds:.0f} s", flush=True)

        # Check the schedule against the measured edges
        print(f"tester-levels: the free M3 began {figures['m3_free_lag_us']:+.1f} us from its scheduled time, and "
              f"valid was low for {figures['valid_low_cycles']:.1f} clock cycles at the change to level L")

        print("tester-levels: nodes behind the reads")
        print("\n".join(node_lines(figures)))
        lines, failures, trims = judge(figures, parameters["vddl"], parameters["vtg"], parameters["vtg_low"],
                                       parameters["rtd"])
        print("tester-levels: reads")
        print("\n".join(lines))
        for level, trim in trims.items():
            print(f"gain_trim_{level} = {trim:.6f} ({(trim - 1) * 1e6:+.0f} ppm, applied to every later IMEAS "
                  f"reading at level {level[0].upper()})")
        if failures:
            print(f"tester-levels: FAIL, {len(failures)} read(s) outside their window: {', '.join(failures)}",
                  file=sys.stderr)
            return 1
        print("tester-levels: every read within its window")
    except (kit.SetupError, ngspice.RunError, tester.TestFailure, KeyError) as error:
        print(f"tester-levels: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
