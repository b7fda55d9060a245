"""Node and follower-shift ranges behind the tester's windows."""

import argparse
import re
import sys

from . import kit, ngspice, tester
from .sim import BUILD, NOMINAL_VDDL

# The three corners and the far ends of the temperature range
CONDITIONS = (("tt", 27.0), ("ss", -40.0), ("ss", 105.0), ("ff", -40.0), ("ff", 105.0))
VDH_ENDS = (4.75, 5.25)
POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def hold_points(log):
    """Points of a hold_range log as dicts, or RunError if one of them does not regulate."""
    found = []
    for vtg, vdh, rtd, ca, cb, gate, error, regulating in POINT.findall(log):
        if float(regulating) != 1:
            raise ngspice.RunError(f"the M3 point at VTG {vtg} V, VDH {vdh} V, {rtd} Ohm does not regulate")
        found.append({"vtg": float(vtg), "vdh": float(vdh), "rtd": float(rtd),
                      "ca": float(ca), "cb": float(cb), "pgate": float(gate), "error_mv": float(error)})
    if len(found) != 12:
        raise ngspice.RunError(f"hold_range printed {len(found)} points rather than 12")
    return found


def ends():
    """The node values at which the follower bench takes each follower type's shift."""
    nmos = [tester.NODES[node] for node, follower in tester.NODE_FOLLOWERS.items() if follower == "nmos"]
    return {"ca_low": tester.NODES["ca"][0], "ca_high": tester.NODES["ca"][1],
            "nmos_low": min(low for low, _ in nmos), "nmos_high": max(high for _, high in nmos)}


def spans(rows, names):
    return {name: (min(row[name] for row in rows), max(row[name] for row in rows)) for name in names}


def covered(inner, outer):
    return outer[0] <= inner[0] and inner[1] <= outer[1]


def main(argv=None):
    argparse.ArgumentParser(prog="make tester-ranges", description=__doc__).parse_args(argv)
    nodes, shifts = [], []
    try:
        for process, temp in CONDITIONS:
            vddl = NOMINAL_VDDL[process]

            # Find the held nodes over VTG, VDH and RTD
            folder = BUILD / "tester_ranges" / f"hold_{process}_{temp:g}C"
            print(f"tester-ranges: hold_range at {process}, {temp:g} C in {folder}", flush=True)
            deck = ngspice.compose("hold_range", process, temp, {"vddl": vddl})
            rows = hold_points(ngspice.run(deck, folder, "hold_range"))
            nodes += rows
            for name, (low, high) in spans(rows, ("ca", "cb", "pgate")).items():
                print(f"  {name:6s} {low:.4f} to {high:.4f} V", flush=True)

            # Sweep the followers at both VDH ends
            for vdh in VDH_ENDS:
                folder = BUILD / "tester_ranges" / f"shift_{process}_{temp:g}C_{vdh:g}V"
                deck = ngspice.compose("follower_shift", process, temp, {"vdd": vdh, "vddl": vddl} | ends())
                figures, _ = ngspice.figures(deck, folder, "follower_shift")
                shifts.append(figures)
                print(f"  shifts at VDH {vdh:g} V: " + ", ".join(
                    f"{name} {value:+.4f} V" for name, value in figures.items() if "shift" in name), flush=True)
    except (kit.SetupError, ngspice.RunError) as error:
        print(f"tester-ranges: {error}", file=sys.stderr)
        return 1

    # Compare with the ranges behind the windows
    found = spans(nodes, ("ca", "cb", "pgate"))
    pmos = spans(shifts, ("pmos_shift_low", "pmos_shift_high"))
    nmos = spans(shifts, [f"nmos_{name}_shift_{end}" for name in ("out", "cb", "gate") for end in ("low", "high")])
    found["pmos"] = (min(low for low, _ in pmos.values()), max(high for _, high in pmos.values()))
    found["nmos"] = (min(low for low, _ in nmos.values()), max(high for _, high in nmos.values()))
    kept = tester.NODES | tester.SHIFTS
    failures = []
    print("tester-ranges: over every corner and temperature end")
    for name, (low, high) in found.items():
        good = covered((low, high), kept[name])
        print(f"  {name:6s} {low:+.4f} to {high:+.4f} V, kept as {kept[name][0]:+g} to {kept[name][1]:+g} V  "
              f"{'covered' if good else 'NOT COVERED'}")
        if not good:
            failures.append(name)
    if failures:
        print(f"tester-ranges: FAIL, the windows miss the range of {', '.join(failures)}", file=sys.stderr)
        return 1
    print("tester-ranges: every window holds the node's range plus its follower's shift")
    return 0


if __name__ == "__main__":
    sys.exit(main())
