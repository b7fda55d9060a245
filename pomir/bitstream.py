"""Two-level drive under a bitstream: the bitstream bench at one corner, again with a VDH step in a held slot, and its plot."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import datasheet, kit, ngspice, schedule
from .sim import BUILD, NOMINAL_VDDL

VDH_STEP = 0.15
FIGURES = ("level_high_error_mv", "level_low_error_mv", "level_valid_us", "energy_bits", "bit_energy_error_pct",
           "record_energy_error_ppm", "asked_energy_error_pct")
SAVED = "v(rtd_hi) v(rtd_lo) v(imeas) v(vdh) v(level) v(level_now) v(valid)"
CORNERS = {"tt": ("tt", 27.0, 5.0), "ss_cold": ("ss", -40.0, 4.75), "ff_hot": ("ff", 105.0, 5.25)}


class BitstreamError(Exception):
    """A run that can't be composed or read."""


def step_time():
    """The VDH step's time: 20 us into the first regular frame's M1, while C3 holds the drive."""
    frame = schedule.check()
    return frame["t_m3_two"] + (frame["drive"] + frame["gap"] + 5) * frame["clock_period"]


def with_vdh_step(deck, vdd, at):
    """The deck with VDH raised by VDH_STEP at time at, in 2 us."""
    line = "vvdh vdh 0 pwl(0 0 10u {vdd})"
    if deck.count(line) != 1:
        raise BitstreamError("the deck no longer holds one VDH ramp to add the step to")
    stepped = f"vvdh vdh 0 pwl(0 0 10u {vdd:g} {at:.9g} {vdd:g} {at + 2e-6:.9g} {vdd + VDH_STEP:g})"
    return deck.replace(line, stepped)


def with_waves(deck, name):
    """The deck writing its waves as columns before the energy sums move to their own plot."""
    anchor = "linearize v(power_rtd)"
    if deck.count(anchor) != 1:
        raise BitstreamError("the deck no longer holds one linearize line to write the waves before")
    return deck.replace(anchor, f"wrdata {name}.txt {SAVED}\n{anchor}")


def run(corner, vdh_step, folder):
    process, temp, vdd = CORNERS[corner]
    parameters = {"vtg": 3.5, "vtg_low": 1.0, "rtd": 128.0, "vdd": vdd, "vddl": NOMINAL_VDDL[process]}
    deck = ngspice.compose("bitstream", process, temp, parameters, folder=folder, passive=kit.PASSIVES[process])
    deck = with_waves(datasheet.with_extracted_mirror(deck), "bitstream")
    if vdh_step:
        deck = with_vdh_step(deck, vdd, step_time())
    found, seconds = ngspice.figures_past_reversals(deck, folder, "bitstream", "bitstream")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BitstreamError(f"the run in {folder} printed no {', '.join(missing)}")
    return found, seconds


def waves(folder):
    """Time and the saved nodes of a run, from its wrdata columns."""
    path = Path(folder) / "bitstream.txt"
    if not path.is_file():
        raise BitstreamError(f"{path} is missing")
    data = np.loadtxt(path)
    names = SAVED.split()
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise BitstreamError(f"{path} does not hold {len(names)} time and value pairs")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def plot(folder, found, corner, path, run_name):
    plt = datasheet.pyplot()
    seconds, wave = waves(folder)
    micro = seconds * 1e6
    vddl = np.max(wave["v(valid)"])
    figure, (drive, current, logic) = plt.subplots(3, 1, sharex=True, figsize=(8, 6.4),
                                                  gridspec_kw={"height_ratios": [3, 2, 2]})
    drive.plot(micro, wave["v(rtd_hi)"] - wave["v(rtd_lo)"], color="tab:blue", linewidth=0.8)
    for level in (3.5, 1.0):
        drive.axhline(level, color="grey", linestyle=":", linewidth=0.8)
    drive.set(ylabel="VDUT (V)", title=f"Two-level drive under a 10 kHz bitstream, 128 Ohm, {corner}")
    current.plot(micro, (wave["v(vdh)"] - wave["v(imeas)"]) * 1e3, color="tab:red", linewidth=0.8)
    current.set(ylabel="IMEAS (uA)")
    for offset, name, label in ((0.0, "v(valid)", "valid"), (1.2, "v(level_now)", "level_now"), (2.4, "v(level)", "level")):
        logic.plot(micro, offset + wave[name] / vddl, linewidth=0.8, label=label)
    logic.set(xlabel="time (us)", yticks=[], ylim=(-0.2, 3.6))
    logic.legend(loc="upper right", fontsize=7, ncol=3)
    description = (f"VDUT, IMEAS, level, level_now and valid in the bitstream bench at {corner}: VTG_H 3.5 V, "
                   f"VTG_L 1.0 V, 128 Ohm. Largest error with valid high {found['level_high_error_mv']:.3g} mV at H and "
                   f"{found['level_low_error_mv']:.3g} mV at L.")
    datasheet.save(figure, path, description, "schematic with the extracted mirror", run_name)


def main(argv=None):
    from .sim import parser
    arguments = parser("make bitstream", __doc__).parse_args(argv)
    corner = arguments.corner
    try:
        if corner not in CORNERS:
            raise kit.SetupError(f"unknown corner {corner!r}: choose one of {', '.join(CORNERS)}")
        # Run the plain and the stepped case side by side, one ngspice thread each
        cases = {}
        for stepped in (False, True):
            cases[stepped] = BUILD / "bitstream" / (f"{corner}_vdh_step" if stepped else corner)
            what = f"with VDH stepping {VDH_STEP:g} V at {step_time() * 1e6:.1f} us, in a held slot" if stepped else "plain"
            print(f"bitstream: {what}, at {corner} in {cases[stepped]} (about 15 minutes)", flush=True)
        with ThreadPoolExecutor(2) as pool:
            runs = {stepped: pool.submit(run, corner, stepped, folder) for stepped, folder in cases.items()}
            results = {stepped: (future.result()[0], cases[stepped]) for stepped, future in runs.items()}
        for stepped, (found, _) in results.items():
            print(f"bitstream: {'stepped' if stepped else 'plain'}: " + ", ".join(f"{key} {found[key]:.5g}" for key in FIGURES),
                  flush=True)
        plain, stepped = results[False][0], results[True][0]
        shift = stepped["record_energy_error_ppm"] - plain["record_energy_error_ppm"]
        print(f"vdh_step_energy_ppm = {shift:.5g}")
        print(f"bitstream: the VDH step in a held slot moved the record's energy against level_now's count by "
              f"{shift:.1f} ppm over {plain['energy_bits']:.0f} bits (schematic)")
        path = datasheet.ROOT / "doc" / f"bitstream_{corner}.png"
        plot(results[False][1], plain, corner, path, f"make bitstream at {corner} from commit {datasheet.commit()}")
        print(f"bitstream: plot in {path}")
    except (kit.SetupError, ngspice.RunError, schedule.ScheduleError, datasheet.DatasheetError, BitstreamError,
            OSError, ValueError) as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
