"""Transistor check of the frozen calibration noise, sigma^2 = S_in * (pi/2) * f_u, over repeated M2 calibrations."""

import math
import sys

import numpy as np

from . import kit, ngspice
from .sim import BUILD, NOMINAL_VDDL

TOLERANCE = 0.25
STEP_S = 1e-6
M1_S = 150e-6
GAP_S = 2e-6
FIRST_M2_S = 250e-6
M2_S = 100e-6
HOLD_S = 10e-6
SAMPLE_AFTER_S = 8e-6


class CalnoiseError(Exception):
    """Samples or a comparison that can't be used."""


def white_samples(density_v2, step_s, count, seed):
    """Gaussian samples that, joined linearly every step_s, have the one-sided density density_v2 well below 1/step_s."""
    if not density_v2 > 0 or not step_s > 0 or count < 2:
        raise CalnoiseError("need a positive density and step, and at least two samples")
    return np.random.default_rng(seed).normal(0.0, math.sqrt(density_v2 / (2 * step_s)), count)


def density_of(samples, step_s):
    """The one-sided density in V^2/Hz of samples joined linearly every step_s, read from their variance."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 or not np.all(np.isfinite(samples)) or not step_s > 0:
        raise CalnoiseError("need at least two finite samples and a positive step")
    return float(np.var(samples) * 2 * step_s)


def held_scatter(values):
    """The rms scatter of the held values about their mean, with one degree of freedom taken by the mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 8 or not np.all(np.isfinite(values)):
        raise CalnoiseError(f"need at least 8 finite held values, got {values.size}")
    return float(np.std(values, ddof=1))


def predicted_sigma(density_v2, f_u_hz):
    """The frozen rms error of one calibration: sqrt(S_in * (pi/2) * f_u)."""
    if not density_v2 > 0 or not f_u_hz > 0 or not math.isfinite(density_v2 * f_u_hz):
        raise CalnoiseError("need a positive, finite density and unity-gain frequency")
    return math.sqrt(density_v2 * math.pi / 2 * f_u_hz)


def miss(measured, predicted):
    """measured / predicted - 1, signed."""
    if not predicted > 0 or not math.isfinite(measured) or measured < 0:
        raise CalnoiseError("need a positive prediction and a measured scatter that is not negative")
    return measured / predicted - 1


# Decks

def schedule(frames):
    """Phase intervals: M1, a gap, a long first M2 and frames of hold and M2; returns the end and the sampling times."""
    m2 = [(M1_S + GAP_S, M1_S + GAP_S + FIRST_M2_S)]
    for _ in range(frames):
        start = m2[-1][1] + HOLD_S
        m2.append((start, start + M2_S))
    stop = m2[-1][1] + HOLD_S
    # The first M2 only settles CB from its starting level, so its held value is left out.
    samples = [end + SAMPLE_AFTER_S for _, end in m2[1:]]
    return m2, stop, samples


def pwl(name, plus, points):
    rows = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
    return f"{name} {plus} 0 pwl({rows})"


def switch(name, intervals, vddl, edge=2e-9):
    """A VDDL-level control high over intervals, and its complement."""
    points = [(0.0, 0.0)]
    for start, end in intervals:
        points += [(start, 0.0), (start + edge, vddl), (end, vddl), (end + edge, 0.0)]
    return [pwl(f"v{name}", name, points), pwl(f"v{name}n", f"{name}_n", [(t, vddl - v) for t, v in points])]


def sources(frames, density_v2, seed, vddl):
    """The phase controls, the noise source and the sampling measures of the calibration run."""
    m2, stop, samples = schedule(frames)
    lines = switch("phi1", [(0.0, M1_S)], vddl)
    lines += switch("phi2", m2, vddl)
    lines += switch("phi12", [(0.0, stop)], vddl)
    lines += switch("phi23", [(m2[0][0] - 1e-6, stop)], vddl)
    count = int(round(stop / STEP_S)) + 1
    noise = white_samples(density_v2, STEP_S, count, seed)
    lines.append(pwl("vnoise", "inp_ota inp", [(i * STEP_S, value) for i, value in enumerate(noise)]).replace(" inp_ota inp 0 ", " inp_ota inp "))
    lines.append(f".tran 0.2u {stop:.9g}")
    lines.append(f".meas tran ca_end find v(ca) at={M1_S:.9g}")
    lines += [f".meas tran held_{i} find v(held) at={time:.9g}" for i, time in enumerate(samples)]
    return "\n".join(lines), noise


def with_sources(deck, extra):
    return deck.replace("\n.end\n", f"\n{extra}\n.end\n")


def check(corner, vdd, temp, frames, density_uv, seed):
    process = corner
    vddl = NOMINAL_VDDL[process]
    parameters = {"vtg": 2.5, "vdd": vdd, "vddl": vddl}
    folder = BUILD / "calnoise" / f"{corner}_{vdd:g}V_{temp:g}C"
    density = (density_uv * 1e-6) ** 2
    print(f"calnoise: {frames} M2 calibrations at {corner}, VDH {vdd:g} V, {temp:g} C, with {density_uv:g} uV/rtHz "
          f"of seeded white noise (seed {seed}) in series with INP, in {folder}", flush=True)

    # Run M1 once, then the M2 calibrations, and read each held value
    text, noise = sources(frames, density, seed, vddl)
    deck = with_sources(ngspice.compose("calnoise", process, temp, parameters, folder=folder), text)
    print(f"calnoise: source density from its samples {math.sqrt(density_of(noise, STEP_S)) * 1e6:.4g} uV/rtHz", flush=True)
    print("calnoise: running the calibration block (a few minutes)", flush=True)
    figures, seconds = ngspice.figures(deck, folder, "calnoise")
    print(f"calnoise: ngspice took {seconds:.0f} s", flush=True)
    held = np.array([figures[f"held_{i}"] for i in range(frames)])
    measured = held_scatter(held)

    # Measure the loop's closed-loop bandwidth at the CA level that M1 left
    print(f"calnoise: M2 loop bandwidth with CA driven at {figures['ca_end']:.4g} V", flush=True)
    loop = ngspice.compose("calnoise_loop", process, temp, parameters | {"ca_level": figures["ca_end"]})
    loop_figures = ngspice.values(ngspice.run(loop, folder / "loop", "calnoise_loop"))
    f_u = loop_figures["f_closed_khz"] * 1e3
    predicted = predicted_sigma(density, f_u)

    error = miss(measured, predicted)
    print(f"held_count = {frames}")
    print(f"f_u_khz = {f_u / 1e3:.4g}")
    print(f"held_sigma_uv = {measured * 1e6:.4g}")
    print(f"predicted_sigma_uv = {predicted * 1e6:.4g}")
    print(f"miss_pct = {error * 100:.3g}")
    return error


def main(argv=None):
    from .sim import parser
    options = parser("make calnoise", __doc__)
    options.add_argument("--frames", type=int, default=128)
    options.add_argument("--density-uv", type=float, default=2.0)
    options.add_argument("--seed", type=int, default=1)
    arguments = options.parse_args(argv)
    try:
        if arguments.corner not in kit.PROCESSES:
            raise kit.SetupError(f"unknown corner {arguments.corner!r}: choose one of {', '.join(kit.PROCESSES)}")
        if arguments.frames < 32:
            raise kit.SetupError("at least 32 calibrations are needed for a variance within about 25 %")
        vdd, temp = kit.check("VDH", arguments.vdh), kit.check("TEMP", arguments.temp)
        error = check(arguments.corner, vdd, temp, arguments.frames, arguments.density_uv, arguments.seed)
    except (kit.SetupError, ngspice.RunError, CalnoiseError, KeyError, ValueError) as problem:
        print(f"calnoise: {problem}", file=sys.stderr)
        return 1
    if abs(error) > TOLERANCE:
        print(f"calnoise: FAIL, the held scatter misses the formula by {error * 100:+.1f} %, "
              f"more than {TOLERANCE * 100:g} %", file=sys.stderr)
        return 1
    print(f"calnoise: PASS, within {TOLERANCE * 100:g} % of the formula")
    return 0


if __name__ == "__main__":
    sys.exit(main())
