"""Measured-resistance noise in M3 from .noise, integrated from 1 Hz to 1 kHz."""

import sys

from . import kit, ngspice
from .sim import BUILD, conditions, parser


def main(argv=None):
    arguments = parser("make noise", __doc__).parse_args(argv)
    try:
        parameters, temp = conditions(arguments)
        folder = BUILD / "noise" / f"{arguments.corner}_{parameters['vdd']:g}V_{temp:g}C"
        print(f"noise: M1 and M2 operating points, then .noise in M3 at {arguments.corner}, VDH {parameters['vdd']:g} V, "
              f"{temp:g} C, VTG {parameters['vtg']:g} V, {parameters['rtd']:g} Ohm, in {folder}", flush=True)
        deck = ngspice.compose("noise", arguments.corner, temp, parameters, folder=folder)
        figures, seconds = ngspice.figures(deck, folder, "noise")
        print(f"noise: ngspice took {seconds:.0f} s", flush=True)
        for name in ("op_error_mv", "imeas_noise_na"):
            print(f"{name} = {figures[name]:.4g}")
        print(f"r_noise_mohm = {figures['r_noise_mohm']:.4g} (estimate from .noise, schematic, 1 Hz to 1 kHz)")
    except (kit.SetupError, ngspice.RunError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
