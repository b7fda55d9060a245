"""Runs for the plan review's findings on start-up and supply order, each at one corner."""

import re
import sys
import time

from . import kit, ngspice, schedule
from .sim import BUILD, conditions, parser

CHECKS = """
birtd irtd_ma 0 v='(v(force_hi) - v(rtd_hi)) * 1000'
biref1 iref1_ua 0 v='abs(v(vref1_src) - v(vref1)) / 10 * 1e6'
.meas tran irtd_reset_peak_ma max v(irtd_ma) from=0 to={quiet}
.meas tran iref1_reset_peak_ua max v(iref1_ua) from=0 to={quiet}
.meas tran irtd_end_ma find v(irtd_ma) at={stop}
.meas tran rtd_hi_end find v(rtd_hi) at={stop}
.meas tran rtd_lo_end find v(rtd_lo) at={stop}
.meas tran vdut_end param='rtd_hi_end - rtd_lo_end'
.meas tran pgate_end find v(xdut.pgate) at={stop}
"""

# Start frame after the time given: its M1, M2 and first M3, and the drive as valid rises
FRAME = """
.meas tran m1_start when v(phi1)='vddl / 2' rise=1 td={after}
.meas tran m1_end when v(phi1)='vddl / 2' fall=1 td={after}
.meas tran m2_start when v(phi2)='vddl / 2' rise=1 td={after}
.meas tran m2_end when v(phi2)='vddl / 2' fall=1 td={after}
.meas tran m3_start when v(phi3)='vddl / 2' rise=1 td={after}
.meas tran valid_start when v(valid)='vddl / 2' rise=1 td={after}
.meas tran m1_cycles param='(m1_end - m1_start) / clock_period'
.meas tran m2_cycles param='(m2_end - m2_start) / clock_period'
.meas tran rtd_hi_valid find v(rtd_hi) when v(valid)='vddl / 2' rise=1 td={after}
.meas tran rtd_lo_valid find v(rtd_lo) when v(valid)='vddl / 2' rise=1 td={after}
.meas tran vdut_valid_error_mv param='abs(rtd_hi_valid - rtd_lo_valid - vtg) * 1000'
.meas tran vdut_error_mv param='abs(vdut_end - vtg) * 1000'
"""

SAVES = ".save v(irtd_ma) v(iref1_ua) v(rtd_hi) v(rtd_lo) v(xdut.pgate) v(vdh) v(vdh_ok) v(phi1) v(phi2) v(phi3) v(valid)"

# Sources that ramp with VDH, each with its full value
SUPPLY_RAMPS = {
    "vvref1 vref1_src": "(0.9 + vtg)",
    "vvref2 vref2_src": "0.9",
    "vvref3 vref3_src": "0.7",
    "vvref4 vref4_src": "(0.9 + vtg_low)",
    "iibias ibias": "10u",
}


# Short time reversals of the d_cosim shim are tolerated as in ngspice.figures_past_reversals.
REVERSAL = ngspice.REVERSAL
REVERSAL_LIMIT = ngspice.REVERSAL_LIMIT
only_small_reversals = ngspice.only_small_reversals


def run(deck, folder, name):
    """Figures and seconds of one run, keeping a run whose only errors are short time reversals of the shim."""
    return ngspice.figures_past_reversals(deck, folder, name, "findings")


def _replace(text, old, new):
    if old not in text:
        raise kit.SetupError(f"the bench no longer holds {old!r}, so this case can't be made")
    return text.replace(old, new)


def _ramp_vdh(deck, points):
    """VDH, the references and the bias follow the same PWL points, given as (seconds, share of full scale)."""
    def pwl(full):
        return "pwl(" + " ".join(f"{time} {{{full} * {share}}}" if share else f"{time} 0" for time, share in points) + ")"

    deck = _replace(deck, "vvdh vdh 0 pwl(0 0 10u {vdd})", f"vvdh vdh 0 {pwl('vdd')}")
    for source, full in SUPPLY_RAMPS.items():
        deck, count = re.subn(rf"(?m)^{source} 0 pwl\(0 0 10u [^)]*\)", f"{source} 0 {pwl(full)}", deck)
        if count != 1:
            raise kit.SetupError(f"the bench no longer ramps {source} over 10 us, so this case can't be made")
    return deck


def variant(deck, name):
    """The cycle deck changed for one finding. The design itself is left as it is."""
    deck = re.sub(r"(?m)^\.meas.*$\n?", "", deck)
    if name == "offset_flipped":
        # Move the OTA's inverting input 30 mV down in this copy, so the net offset turns the pass device off.
        deck = _replace(deck, "xota inp inn out ibias vdh vss pomir_ota",
                        "xota inp inn_shifted out ibias vdh vss pomir_ota\nvshift inn_shifted inn -30m")
    elif name in ("vddl_first", "reset_before_vdh"):
        deck = _ramp_vdh(deck, [(0, 0), ("20u", 0), ("30u", 1)])
        deck = _replace(deck, "vvddl vddl 0 pwl(0 0 20u 0 30u {vddl})", "vvddl vddl 0 pwl(0 0 10u {vddl})")
        if name == "reset_before_vdh":
            deck = _replace(deck, "vrst rst_src 0 pwl(0 0 38u 0 38.002u {vddl})", "vrst rst_src 0 pwl(0 0 15u 0 15.002u {vddl})")
    elif name == "held_reset":
        deck = _replace(deck, "vrst rst_src 0 pwl(0 0 38u 0 38.002u {vddl})", "vrst rst_src 0 0")
    elif name == "vdh_dip":
        # Take VDH to 3.5 V for 10 us in the first M3; the references stay up.
        deck = _replace(deck, "vvdh vdh 0 pwl(0 0 10u {vdd})",
                        "vvdh vdh 0 pwl(0 0 10u {vdd} {t_m3 + 115u} {vdd} {t_m3 + 116u} 3.5 {t_m3 + 126u} 3.5 "
                        "{t_m3 + 127u} {vdd})")
    elif name == "vdh_ramp_1us":
        deck = _ramp_vdh(deck, [(0, 0), ("1u", 1)])
    elif name == "vdh_ramp_1ms":
        deck = _ramp_vdh(deck, [(0, 0), ("1m", 1)])
    return deck


# name: (description, stop, time after which a start frame must begin, or None, end of the quiet reset)
# Times are deck expressions of the schedule's parameters. A run ends 1 us after the cycle bench's
# reading, counted from the reset's release (38 us) or from vdh_ok's return after a dip or a slow ramp.
CASES = {
    "nominal": ("the first M3 with the built-in offset as designed", "{t_read + 1u}", "0", "41u"),
    "offset_flipped": ("the first M3 with the net input offset turned to +15 mV", "{t_read + 1u}", "0", "41u"),
    "vddl_first": ("VDDL up at 10 us, VDH from 20 to 30 us, reset released at 38 us", "{t_read + 1u}", "0", "41u"),
    "reset_before_vdh": ("VDDL up at 10 us, reset released at 15 us, VDH from 20 to 30 us", "{t_read + 1u}", "0", "29u"),
    "held_reset": ("reset held low for 300 us after both supplies are up", "300u", None, "300u"),
    "vdh_dip": ("VDH down to 3.5 V for 10 us, 115 us into the first M3", "{t_m3 + 137u + t_read - 38u}",
                "{t_m3 + 116u}", "41u"),
    "vdh_ramp_1us": ("VDH, the references and the bias ramped in 1 us", "{t_read + 1u}", "0", "41u"),
    "vdh_ramp_1ms": ("VDH, the references and the bias ramped in 1 ms", "{t_read + 785u}", "0", "815u"),
}
TRAN = ".tran 0.1u {t_read + 1u}"


# Decks kept in tests/cases, which must come up: name: description
KEPT = {
    "vdh_detector": "vdh_ok on a slow VDH ramp up to 5.25 V and down to 3 V",
    "stuck_drive": "the cycle deck with the saves and measures that once left the drive off",
    "m3_gate_high": "M3 from the pass gate at VDH, with CA and CB held from their own modes",
}


def case_deck(name, corner, temp, parameters, folder, seed=None):
    """The composed deck of one case, with its checks."""
    if name in KEPT:
        return ngspice.compose(f"../tests/cases/{name}", corner, temp, parameters, seed=seed, folder=folder)
    words, stop, after, quiet = CASES[name]
    deck = ngspice.compose("cycle", corner, temp, parameters, seed=seed, folder=folder)
    # End the run just past the reading, since a measure at the last time point can fall outside the run
    deck = _replace(variant(deck, name), TRAN, f".tran 0.1u {{{stop.strip('{}')} + 0.5u}}")
    checks = CHECKS.replace("{stop}", stop).replace("{quiet}", quiet)
    if after is not None:
        checks += FRAME.replace("{after}", after)
    deck = _replace(deck, "\n.end\n", "\n" + checks + "\n.end\n")
    return re.sub(r"(?m)^\.save .*$", SAVES, deck)


def verdict(name, figures, vtg):
    """'' if the case came up as it must, else the reason."""
    if name == "vdh_detector":
        if not figures["vdh_fall_v"] < figures["vdh_rise_v"] < 4.6:
            return f"vdh_ok rises at {figures['vdh_rise_v']:.3g} V and falls at {figures['vdh_fall_v']:.3g} V"
        return "" if figures["vdh_ok_low_peak"] < 0.2 else f"vdh_ok reaches {figures['vdh_ok_low_peak']:.3g} V below 2.6 V of VDH"
    if name == "stuck_drive":
        error = abs(figures["vdut_end"] - vtg) * 1000
        return "" if error < 3 else f"the drive stays off: VDUT is {figures['vdut_end']:.4g} V, pass gate {figures['pgate_end']:.4g} V"
    if name == "m3_gate_high":
        if figures["held_op_error_mv"] > 3:
            return f"the operating point from the gate at VDH is {figures['held_op_error_mv']:.4g} mV off"
        if figures["gate_below_vdh_v"] > 0.1:
            return f"the pass gate was released {figures['gate_below_vdh_v']:.3g} V below VDH, so the case was not made"
        if figures["gate_drop_10us_v"] <= 0:
            return f"the pass gate does not leave VDH: it moves {figures['gate_drop_10us_v']:.3g} V in 10 us"
        if figures["release_error_mv"] > 3:
            return f"VDUT is {figures['release_error_mv']:.4g} mV from VTG 500 us after the release"
        return ""
    if CASES[name][2] is None:
        return "" if figures["irtd_end_ma"] < 0.01 else f"IRTD is {figures['irtd_end_ma']:.3g} mA in a held reset"
    counts = schedule.check()
    if round(figures["m1_cycles"]) != counts["start_a"] or round(figures["m2_cycles"]) != counts["start_b"]:
        return f"no start frame: M1 of {figures['m1_cycles']:.0f} and M2 of {figures['m2_cycles']:.0f} cycles"
    if figures["vdut_error_mv"] > 3 or figures["vdut_valid_error_mv"] > 3:
        return f"the drive misses VTG by {figures['vdut_error_mv']:.3g} mV, {figures['vdut_valid_error_mv']:.3g} mV as valid rises"
    return ""


def seconds_of(time):
    """A case's time, a deck expression of the schedule's parameters, in seconds."""
    return schedule.value(time, schedule.read())


def report(name, figures, seconds, stop):
    if name == "vdh_detector":
        return (f"findings: {name}: {seconds:.0f} s; vdh_ok rises at VDH {figures['vdh_rise_v']:.3f} V and falls at "
                f"{figures['vdh_fall_v']:.3f} V ({figures['hysteresis_mv']:.0f} mV), stays below {figures['vdh_ok_low_peak']:.3g} V "
                f"up to 2.6 V of VDH, and the detectors draw {figures['supply_ua']:.3g} uA from VDH")
    if name == "m3_gate_high":
        return (f"findings: {name}: {seconds:.0f} s; M1 input {figures['m1_input_mv']:.4g} mV; operating point from the "
                f"gate at VDH with CA and CB held {figures['held_op_error_mv']:.3g} mV off, gate {figures['held_op_gate_v']:.4g} V; "
                f"released from VDH with {figures['start_input_mv']:.3g} mV at the OTA "
                f"input, the gate falls {figures['gate_drop_10us_v']:.3g} V in 10 us, the RTD conducts from "
                f"{figures['on_us']:.4g} us, VDUT stays within 3 mV from {figures['within_us']:.4g} us and is "
                f"{figures['release_error_mv']:.3g} mV off 500 us after the release")
    line = (f"findings: {name}: {seconds:.0f} s; before the sequencer leaves reset IRTD peaks at "
            f"{figures['irtd_reset_peak_ma']:.3g} mA and the VREF1 current at {figures['iref1_reset_peak_ua']:.3g} uA; "
            f"at {seconds_of(stop) * 1e6:.1f} us IRTD is {figures['irtd_end_ma']:.4g} mA, VDUT {figures['vdut_end']:.4g} V and the pass gate "
            f"{figures['pgate_end']:.4g} V")
    if "m1_start" in figures:
        line += (f"; start frame M1 at {figures['m1_start'] * 1e6:.1f} us for {figures['m1_cycles']:.0f} cycles, "
                 f"M2 for {figures['m2_cycles']:.0f}, M3 at {figures['m3_start'] * 1e6:.1f} us, valid at "
                 f"{figures['valid_start'] * 1e6:.1f} us with VDUT {figures['vdut_valid_error_mv']:.3g} mV off, "
                 f"{figures['vdut_error_mv']:.3g} mV off at the end")
    return line


def main(argv=None):
    options = parser("make findings", __doc__)
    options.add_argument("--seed", type=int, default=None, help="mismatch sample, as signoff numbers them")
    options.add_argument("cases", nargs="*")
    options.add_argument("--kept", action="store_true", help="run the decks kept in tests/cases instead")
    arguments = options.parse_args(argv)
    failed = []
    try:
        cases = arguments.cases or list(KEPT if arguments.kept else CASES)
        unknown = [case for case in cases if case not in CASES and case not in KEPT]
        if unknown:
            raise kit.SetupError(f"unknown case {unknown[0]!r}: choose from {', '.join([*CASES, *KEPT])}")
        parameters, temp = conditions(arguments)
        for case in cases:
            tag = f"{case}_{arguments.corner}_{parameters['vdd']:g}V_{temp:g}C" + (f"_sample_{arguments.seed}" if arguments.seed else "")
            folder = BUILD / "startup" / "findings" / tag
            words = KEPT[case] if case in KEPT else CASES[case][0]
            print(f"findings: {case}: {words}, at {arguments.corner}, VDH {parameters['vdd']:g} V, {temp:g} C"
                  + (f", sample {arguments.seed}" if arguments.seed else ""), flush=True)
            deck = case_deck(case, arguments.corner, temp, parameters, folder, arguments.seed)
            figures, seconds = run(deck, folder, case)
            print(report(case, figures, seconds, CASES[case][1] if case in CASES else "{t_read + 1u}"), flush=True)
            reason = verdict(case, figures, parameters["vtg"])
            if reason:
                print(f"findings: {case}: FAILED, {reason}", flush=True)
                failed.append(case)
    except (kit.SetupError, ngspice.RunError, schedule.ScheduleError, KeyError) as error:
        print(f"findings: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"findings: {len(failed)} of {len(cases)} cases failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"findings: all {len(cases)} cases came up as they must", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
