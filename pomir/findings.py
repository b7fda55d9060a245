"""Runs for the plan review's findings on start-up and supply order, each at one corner."""

import re
import sys

from . import kit, ngspice
from .sim import BUILD, conditions, parser

CHECKS = """
birtd irtd_ma 0 v='(v(force_hi) - v(rtd_hi)) * 1000'
biref1 iref1_ua 0 v='abs(v(vref1_src) - v(vref1)) / 10 * 1e6'
.meas tran irtd_reset_peak_ma max v(irtd_ma) from=0 to=41u
.meas tran iref1_reset_peak_ua max v(iref1_ua) from=0 to=41u
.meas tran irtd_end_ma find v(irtd_ma) at={stop}
.meas tran rtd_hi_end find v(rtd_hi) at={stop}
.meas tran rtd_lo_end find v(rtd_lo) at={stop}
.meas tran vdut_end param='rtd_hi_end - rtd_lo_end'
.meas tran pgate_end find v(xdut.pgate) at={stop}
"""


def _replace(text, old, new):
    if old not in text:
        raise kit.SetupError(f"the bench no longer holds {old!r}, so this case can't be made")
    return text.replace(old, new)


def variant(deck, name):
    """The cycle deck changed for one finding. The design itself is left as it is."""
    deck = re.sub(r"(?m)^\.meas.*$\n?", "", deck)
    if name == "offset_flipped":
        # Move the OTA's inverting input 30 mV down in this copy, so the net offset turns the pass device off.
        deck = _replace(deck, "xota inp inn out ibias vdh vss pomir_ota",
                        "xota inp inn_shifted out ibias vdh vss pomir_ota\nvshift inn_shifted inn -30m")
    elif name == "vddl_first":
        deck = _replace(deck, "vvdh vdh 0 pwl(0 0 10u {vdd})", "vvdh vdh 0 pwl(0 0 20u 0 30u {vdd})")
        deck = _replace(deck, "vvddl vddl 0 pwl(0 0 20u 0 30u {vddl})", "vvddl vddl 0 pwl(0 0 10u {vddl})")
        for source in ("vvref1 vref1_src", "vvref2 vref2_src", "vvref3 vref3_src", "iibias ibias"):
            deck = _replace(deck, f"{source} 0 pwl(0 0 10u", f"{source} 0 pwl(0 0 20u 0 30u")
    elif name == "held_reset":
        deck = _replace(deck, "vrst rst_src 0 pwl(0 0 40u 0 40.002u {vddl})", "vrst rst_src 0 0")
    return deck


CASES = {
    "nominal": ("the first M3 with the built-in offset as designed", "546u"),
    "offset_flipped": ("the first M3 with the net input offset turned to +15 mV", "546u"),
    "vddl_first": ("VDDL up at 10 us, VDH from 20 to 30 us, then the start frame", "546u"),
    "held_reset": ("reset held low for 300 us after both supplies are up", "300u"),
}


def main(argv=None):
    options = parser("make findings", __doc__)
    options.add_argument("cases", nargs="*", default=list(CASES))
    arguments = options.parse_args(argv)
    try:
        unknown = [case for case in arguments.cases if case not in CASES]
        if unknown:
            raise kit.SetupError(f"unknown case {unknown[0]!r}: choose from {', '.join(CASES)}")
        parameters, temp = conditions(arguments)
        for case in arguments.cases:
            words, stop = CASES[case]
            folder = BUILD / "findings" / f"{case}_{arguments.corner}"
            folder.mkdir(parents=True, exist_ok=True)
            print(f"findings: {case}: {words}, at {arguments.corner}", flush=True)
            deck = ngspice.compose("cycle", arguments.corner, temp, parameters, folder=folder)
            deck = variant(deck, case).replace(".tran 0.1u 546u", f".tran 0.1u {stop}")
            deck = deck.replace("\n.end\n", "\n" + CHECKS.replace("{stop}", stop) + "\n.end\n")
            deck = re.sub(r"(?m)^\.save .*$", ".save v(irtd_ma) v(iref1_ua) v(rtd_hi) v(rtd_lo) v(xdut.pgate)", deck)
            figures, seconds = ngspice.figures(deck, folder, case)
            print(f"findings: {case}: {seconds:.0f} s; before the sequencer leaves reset IRTD peaks at "
                  f"{figures['irtd_reset_peak_ma']:.3g} mA and the VREF1 current at {figures['iref1_reset_peak_ua']:.3g} uA; "
                  f"at {stop} IRTD is {figures['irtd_end_ma']:.4g} mA, VDUT {figures['vdut_end']:.4g} V and the pass gate "
                  f"{figures['pgate_end']:.4g} V", flush=True)
    except (kit.SetupError, ngspice.RunError, KeyError) as error:
        print(f"findings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
