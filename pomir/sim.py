"""Whole-circuit run at one operating point, with a plot of drive, IMEAS and modes."""

import argparse
import sys

from . import kit, measure, ngspice, rawfile

BUILD = ngspice.ROOT / "build"
NOMINAL_VDDL = {"tt": 1.8, "ss": 1.62, "ff": 1.98, "sf": 1.8, "fs": 1.8}


def parser(prog, description):
    """The options shared by the runs behind make: the corner and the operating point."""
    found = argparse.ArgumentParser(prog=prog, description=description)
    found.add_argument("--corner", default="tt")
    found.add_argument("--vdh", default=5.0)
    found.add_argument("--temp", default=27)
    found.add_argument("--vddl", default=None)
    found.add_argument("--vtg", default=2.5)
    found.add_argument("--rtd", default=128)
    return found


def conditions(arguments):
    """The checked conditions of a run, or SetupError."""
    corner = arguments.corner
    if corner not in kit.PROCESSES:
        raise kit.SetupError(f"unknown corner {corner!r}: choose one of {', '.join(kit.PROCESSES)}")
    return {
        "vdd": kit.check("VDH", arguments.vdh),
        "vddl": kit.check("VDDL", arguments.vddl if arguments.vddl is not None else NOMINAL_VDDL[corner]),
        "vtg": kit.check("VTG", arguments.vtg),
        "rtd": kit.check("RTD", arguments.rtd),
    }, kit.check("TEMP", arguments.temp)


def plot(waves, parameters, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    seconds = waves["time"]
    micro = seconds * 1e6
    vdut = waves["v(rtd_hi)"] - waves["v(rtd_lo)"]
    imeas = (waves["v(vdh)"] - waves["v(imeas)"]) / 1000
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(8, 7))
    top.plot(micro, vdut, color="tab:blue")
    top.axhline(parameters["vtg"], color="grey", linestyle=":", linewidth=1)
    top.set_ylabel("VDUT (V)")
    middle.plot(micro, imeas * 1e3, color="tab:red")
    middle.set_ylabel("IMEAS (mA)")
    for row, (name, color) in enumerate((("v(phi1)", "tab:green"), ("v(phi2)", "tab:orange"), ("v(phi3)", "tab:purple"), ("v(valid)", "black"))):
        for start, end in measure.intervals(seconds, waves[name], parameters["vddl"] / 2):
            bottom.plot([start * 1e6, end * 1e6], [row, row], color=color, linewidth=6, solid_capstyle="butt")
    bottom.set_yticks(range(4), ["M1", "M2", "M3", "valid"])
    bottom.set_ylim(-0.7, 3.7)
    bottom.set_xlabel("time (us)")
    top.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    arguments = parser("make sim", __doc__).parse_args(argv)
    try:
        parameters, temp = conditions(arguments)
        tag = f"{arguments.corner}_{parameters['vdd']:g}V_{temp:g}C_{parameters['vtg']:g}V_{parameters['rtd']:g}R"
        folder = BUILD / "sim" / tag
        print(f"sim: cycle bench at {arguments.corner}, VDH {parameters['vdd']:g} V, {temp:g} C, "
              f"VTG {parameters['vtg']:g} V, {parameters['rtd']:g} Ohm, in {folder}", flush=True)
        if not (BUILD / "rtl/pomir_sequencer.vvp").is_file():
            raise kit.SetupError("build/rtl/pomir_sequencer.vvp is missing; run make rtl")
        deck = ngspice.compose("cycle", arguments.corner, temp, parameters, folder=folder)
        print("sim: running ngspice through power-up, the start frame and the first M3 to 19.5 us after valid rises "
              "(a few minutes)", flush=True)
        figures, seconds = ngspice.figures(deck, folder, "cycle", raw=True)
        print(f"sim: ngspice took {seconds:.0f} s", flush=True)
        for name in ("cal_a_input_mv", "cal_a_residue_mv", "cal_b_input_mv", "cal_b_residue_mv", "vdut_error_mv", "vdut_valid_error_mv", "imeas_ua", "r_read_ohm"):
            print(f"{name} = {figures[name]:.6g}")
        picture = BUILD / f"sim_{tag}.png"
        plot(rawfile.read(folder / "cycle.raw"), parameters, picture, f"POMIR cycle, schematic, {tag.replace('_', ' ')}")
        print(f"sim: plot in {picture}")
    except (kit.SetupError, ngspice.RunError, rawfile.RawError, measure.MeasureError, KeyError) as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
