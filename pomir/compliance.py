"""Largest VTG that holds within 3 mV against the RTD resistance, from held M3 operating points."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from . import kit, ngspice
from .sim import BUILD, NOMINAL_VDDL

LIMIT_MV = 3.0
VTG_RANGE = kit.RANGES["VTG"]
# The search runs past the specification's 3.5 V, up to VREF1 at 0.1 V below VDH.
LOWEST_VTG = 3.0
CONDITIONS = {
    "slow": ("ss", 4.75, -40.0),
    "typical": ("tt", 5.0, 27.0),
}
RESISTANCES = (80, 100, 130, 160)

# M3 point of the noise bench without the .noise that follows it
POINT_END = """let imeas_dc = (v(vdh) - v(imeas)) / 1000
let gate_margin = v(xdut.pgate)
echo "op_gate_v = $&gate_margin"
let regulating_value = regulating
echo "op_regulating = $&regulating_value"
.endc
"""


class SearchError(Exception):
    """A search whose bounds or answers can't give a result."""


def largest_passing(passes, low, high, steps):
    """The largest x in [low, high] for which passes(x) holds, by bisection, and whether high itself passed.

    passes must hold at low. The answer is within (high - low) / 2**steps below the true edge.
    """
    if not (isinstance(steps, int) and steps > 0) or not low < high:
        raise SearchError(f"need low < high and a positive count of steps (got {low}, {high}, {steps})")
    if passes(high):
        return high, True
    if not passes(low):
        raise SearchError(f"the lower bound {low:g} fails, so the search has no edge to find")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, False


def point_deck(process, temp, parameters, folder):
    deck = ngspice.compose("noise", process, temp, parameters, folder=folder)
    deck, count = re.subn(r"(?s)let imeas_dc = .*?\.endc\n", POINT_END, deck)
    if count != 1:
        raise kit.SetupError("the noise bench no longer ends with its M3 point and .noise, so the point can't be cut out")
    return deck


def m3_error_mv(process, vdh, temp, vtg, rtd, folder):
    """|VDUT - VTG| of the held M3 point, or None where CA or CB lost its held level."""
    parameters = {"vdd": vdh, "vddl": NOMINAL_VDDL[process], "vtg": vtg, "rtd": rtd}
    figures, _ = ngspice.figures(point_deck(process, temp, parameters, folder), folder, "point")
    if max(abs(figures["ca_miss_mv"]), abs(figures["cb_miss_mv"])) > 1:
        return None
    return figures["op_error_mv"]


def sweep(name, steps, resistances):
    process, vdh, temp = CONDITIONS[name]
    results = []
    for rtd in resistances:
        folder = BUILD / "compliance" / f"{name}_{rtd:g}"

        def passes(vtg):
            # Count a point that ngspice can't solve as a miss, since that happens past dropout.
            try:
                error = m3_error_mv(process, vdh, temp, vtg, rtd, folder)
                verdict = "CA or CB lost its held level" if error is None else f"{error:.3g} mV off"
            except ngspice.RunError as failure:
                error, verdict = None, f"no operating point ({failure})"
            print(f"compliance: {name}, {rtd:g} Ohm, VTG {vtg:.4f} V: {verdict}", flush=True)
            return error is not None and error <= LIMIT_MV

        highest = round(vdh - 0.9 - 0.1, 3)
        largest, capped = largest_passing(passes, LOWEST_VTG, highest, steps)
        print(f"compliance: {name}, {rtd:g} Ohm: largest VTG {largest:.3f} V" + (" (the top of the search)" if capped else ""), flush=True)
        results.append((rtd, largest, capped))
    return results


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for name, rows in results.items():
        process, vdh, temp = CONDITIONS[name]
        axes.plot([row[0] for row in rows], [row[1] for row in rows], marker="o",
                  label=f"{process}, VDH {vdh:g} V, {temp:g} C")
    axes.axhline(VTG_RANGE[1], color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("RTD resistance (Ohm)")
    axes.set_ylabel("largest VTG within 3 mV (V)")
    axes.set_ylim(LOWEST_VTG, 4.1)
    axes.set_title("POMIR largest VTG within 3 mV, schematic, held M3 point", fontsize=10)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    options = argparse.ArgumentParser(prog="make compliance", description=__doc__)
    options.add_argument("--steps", type=int, default=4)
    options.add_argument("--workers", type=int, choices=(1, 2), default=2)
    options.add_argument("--conditions", nargs="*", default=list(CONDITIONS))
    options.add_argument("--plot", default="doc/compliance.png")
    arguments = options.parse_args(argv)
    try:
        unknown = [name for name in arguments.conditions if name not in CONDITIONS]
        if unknown:
            raise kit.SetupError(f"unknown condition {unknown[0]!r}: choose from {', '.join(CONDITIONS)}")
        print(f"compliance: bisection of VTG from {LOWEST_VTG:g} V up to VREF1 at 0.1 V below VDH, in {arguments.steps} steps, "
              f"{len(RESISTANCES)} resistances, conditions {', '.join(arguments.conditions)}", flush=True)
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            runs = {name: pool.submit(sweep, name, arguments.steps, RESISTANCES) for name in arguments.conditions}
            results = {name: run.result() for name, run in runs.items()}
        print("| RTD (Ohm) | " + " | ".join(arguments.conditions) + " |")
        for index, rtd in enumerate(RESISTANCES):
            print(f"| {rtd} | " + " | ".join(f"{results[name][index][1]:.3f}" for name in arguments.conditions) + " |")
        plot(results, ngspice.ROOT / arguments.plot)
        print(f"compliance: plot in {arguments.plot}", flush=True)
    except (kit.SetupError, ngspice.RunError, SearchError, KeyError) as error:
        print(f"compliance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
