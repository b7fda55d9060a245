"""POMIR model of drive error, IMEAS and measured-resistance noise, fitted from block runs."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import kit, ngspice, schedule
from .measure import MeasureError, integrated_rms

BUILD = ngspice.ROOT / "build"
BOLTZMANN = 1.380649e-23
RATIO = 32
R_SOURCE = 10.0
COARSE_SHARE = 0.8
VREF2 = 0.9
VREF3 = 0.7
BAND = (1.0, 1e3)
FRAME_S = 1e-3

# Operating points of the model's own figures
RANGE_VTG = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5)
RANGE_RTD = (80.0, 100.0, 128.0, 160.0)
RANGE_IRTD = (8e-3, 27.3e-3)
DRIVE_RTD = (80.0, 128.0, 160.0)
DROOP_TEMP = 105.0

# Two-level drive under a modulator's bitstream
LEVEL_VTG = {"high": 3.5, "low": 1.0}
LEVEL_BIT_CYCLES = 25
LEVEL_DUTY = 0.37
C3_F = 60e-12

SCALARS = ("ra_ohm", "rb_ohm", "c_a_f", "c_b_f", "leak_a_a", "leak_b_a", "leak_a_hot_a", "leak_b_hot_a",
           "ca_level_v", "cb_vsg_v", "ia_slope_s", "ib_slope_s", "inject_a_v", "inject_b_v", "gm_s")
TABLES = ("ota_out_v", "ota_input_v", "noise_hz", "ota_noise_v2", "inp_noise_a2", "inn_noise_a2",
          "mirror_noise_hz", "mirror_noise_v2", "drive", "mux_vtg", "mux_error_v")


class ModelError(Exception):
    """A block run or a parameter file that the model can't use."""


# Block runs

def block_deck(block, header_text, netlist, parameters, extra=""):
    """A block bench of benches/model on the given header and leaf-cell netlist."""
    path = ngspice.ROOT / "benches" / "model" / f"{block}.sp"
    if not path.is_file():
        raise kit.SetupError(f"no model bench {path}")
    title, *body = [line for line in path.read_text().split("\n") if line.strip().lower() != ".end"]
    settings = " ".join(f"{name}={value:g}" for name, value in parameters.items())
    return (f"{title}\n{header_text.rstrip()}\n{extra}.include {Path(netlist).resolve()}\n"
            f".include {kit.cells_library()}\n" + "\n".join(body) + f"\n.param {settings}\n.end\n")


def columns(path, count):
    """The value columns of an ngspice wrdata file: each vector follows its own copy of the scale."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path.name} can't be read: {error}") from None
    if data.shape[1] != 2 * count or len(data) < 2 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name} holds {data.shape[1]} columns, not {2 * count}, or too few finite rows")
    return [data[:, 0]] + [data[:, 2 * i + 1] for i in range(count)]


def crossing(x, y, level=0.0):
    """The first x where y crosses level, interpolated linearly."""
    x, y = np.asarray(x, float), np.asarray(y, float) - level
    signs = np.flatnonzero(np.diff(np.sign(y)) != 0)
    if not len(signs):
        raise ModelError(f"the sweep never reaches {level:g}")
    i = signs[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def slope_at(x, y, where):
    """dy/dx at where from the two sweep points around it."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    i = int(np.clip(np.searchsorted(x, where), 1, len(x) - 1))
    return float((y[i] - y[i - 1]) / (x[i] - x[i - 1]))


def fit(header_text, netlist, conditions, folder, hot_header=None):
    """Run every block bench at one corner and return the model's parameters."""
    folder = Path(folder)
    base = {"vdd": conditions["vdd"], "vddl": conditions["vddl"], "vtg": conditions["vtg"], "rtd": conditions["rtd"]}
    found = {}

    # Fit the OTA's transfer, transconductance and input noise
    print("model: OTA block", flush=True)
    ngspice.run(block_deck("ota", header_text, netlist, base), folder / "ota", "ota")
    _, out_v, input_v = columns(folder / "ota" / "ota_transfer.txt", 2)
    order = np.argsort(out_v)
    found["ota_out_v"], found["ota_input_v"] = out_v[order].tolist(), input_v[order].tolist()
    frequency, gm, _ = columns(folder / "ota" / "ota_ac.txt", 2)
    found["gm_s"] = float(gm[np.argmin(abs(frequency - 10))])
    frequency, inoise = columns(folder / "ota" / "ota_noise.txt", 1)
    found["noise_hz"], found["ota_noise_v2"] = frequency.tolist(), (inoise ** 2).tolist()

    # Fit the level-shift currents, hold capacitors, leakage and the sinks' noise
    print("model: level-shift block", flush=True)
    log = ngspice.run(block_deck("shift", header_text, netlist, base), folder / "shift", "shift")
    figures = ngspice.values(log)
    for name in ("ra_ohm", "rb_ohm", "c_a_f", "c_b_f", "leak_a_a", "leak_b_a"):
        found[name] = figures[name]
    _, gate, current = columns(folder / "shift" / "shift_ia.txt", 2)
    found["ca_level_v"] = crossing(gate, current)
    found["ia_slope_s"] = -slope_at(gate, current, found["ca_level_v"])
    _, gate, current = columns(folder / "shift" / "shift_ib.txt", 2)
    found["cb_vsg_v"] = crossing(gate, current)
    found["ib_slope_s"] = -slope_at(gate, current, found["cb_vsg_v"])
    for node in ("inp", "inn"):
        frequency, density = columns(folder / "shift" / f"shift_noise_{node}.txt", 1)
        found[f"{node}_noise_a2"] = np.interp(found["noise_hz"], frequency, density ** 2).tolist()

    # Take the leakage again at the droop row's temperature
    if hot_header is not None:
        print(f"model: level-shift block at {DROOP_TEMP:g} C", flush=True)
        figures = ngspice.values(ngspice.run(block_deck("shift", hot_header, netlist, base), folder / "shift_hot", "shift"))
        found["leak_a_hot_a"], found["leak_b_hot_a"] = figures["leak_a_a"], figures["leak_b_a"]
    else:
        found["leak_a_hot_a"], found["leak_b_hot_a"] = found["leak_a_a"], found["leak_b_a"]

    # Measure the charge each hold switch leaves as it opens
    print("model: hold switches opening", flush=True)
    levels = base | {"ca_level": found["ca_level_v"], "cb_level": found["cb_vsg_v"]}
    figures = ngspice.values(ngspice.run(block_deck("inject", header_text, netlist, levels), folder / "inject", "inject"))
    found["inject_a_v"], found["inject_b_v"] = figures["inject_a_mv"] / 1e3, figures["inject_b_mv"] / 1e3
    if abs(figures["settle_b_mv"]) > 0.1 * max(abs(figures["inject_b_mv"]), 0.01):
        raise ModelError(f"CB still moved {figures['settle_b_mv']:.3g} mV before SB opened, so its charge can't be read")

    # Sweep the pass gate and mirror at each load
    found["drive"] = {}
    for rtd in DRIVE_RTD:
        print(f"model: pass device and mirror at {rtd:g} Ohm", flush=True)
        run = folder / f"drive_{rtd:g}"
        ngspice.run(block_deck("drive", header_text, netlist, base | {"rtd": rtd}), run, "drive")
        _, irtd, imeas, gate, vb = columns(run / "drive_sweep.txt", 4)
        keep = np.flatnonzero(np.diff(irtd, prepend=-1) > 0)
        found["drive"][f"{rtd:g}"] = {"irtd_a": irtd[keep].tolist(), "imeas_a": imeas[keep].tolist(),
                                      "gate_v": gate[keep].tolist(), "vb_v": vb[keep].tolist()}
        if rtd == conditions["rtd"]:
            frequency, density = columns(run / "drive_noise.txt", 1)
            found["mirror_noise_hz"], found["mirror_noise_v2"] = frequency.tolist(), (density ** 2).tolist()
    if "mirror_noise_hz" not in found:
        raise ModelError(f"no drive sweep at the model's own load of {conditions['rtd']:g} Ohm")

    # Take the resistor-top gates' drops in calibration and in M3 over the VTG range
    print("model: mode multiplexer gates", flush=True)
    sweep = found["drive"]["128"]
    found["mux_vtg"], found["mux_error_v"] = [], []
    for vtg in RANGE_VTG:
        vb = float(np.interp(vtg / 128, sweep["irtd_a"], sweep["vb_v"]))
        run = folder / f"mux_{vtg:g}"
        drops = ngspice.values(ngspice.run(block_deck("mux", header_text, netlist, base | {"vtg": vtg, "vb": vb}), run, "mux"))
        found["mux_vtg"].append(vtg)
        found["mux_error_v"].append(-(drops["drop_a_m1_v"] - drops["drop_a_m3_v"]) + (drops["drop_b_m2_v"] - drops["drop_b_m3_v"]))
    return found


# Parameter file

def save(path, corner, conditions, source, parameters, figures):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": corner, "conditions": conditions, "source": source,
                                "parameters": parameters, "figures": figures}, indent=1))


def load(path):
    """The parameters and conditions of a model file, refused if anything is missing or not finite."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model file {path}; run make model first")
    try:
        content = json.loads(path.read_text())
        parameters, conditions = content["parameters"], content["conditions"]
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path} is not a model file: {error}") from None
    missing = [name for name in SCALARS + TABLES if name not in parameters]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    for name in SCALARS:
        if not isinstance(parameters[name], (int, float)) or not math.isfinite(parameters[name]):
            raise ModelError(f"{path}: {name} is {parameters[name]!r}, not a finite number")
    for name in ("vdd", "vtg", "rtd", "temp"):
        if not isinstance(conditions.get(name), (int, float)):
            raise ModelError(f"{path}: condition {name} is missing")
    return parameters, conditions


# Drive error

def finite_gain_error(p, v_gate, v_cb):
    """(V_gate,M3 - V_CB,M2) / A0, taken from the OTA's transfer so that A0 may vary with the output level."""
    return float(np.interp(v_gate, p["ota_out_v"], p["ota_input_v"]) - np.interp(v_cb, p["ota_out_v"], p["ota_input_v"]))


def open_loop_gain(p, v_gate, v_cb):
    """A0 as the chord of the OTA's transfer between its output levels in M2 and M3."""
    return abs(v_gate - v_cb) / max(abs(finite_gain_error(p, v_gate, v_cb)), 1e-12)


def gate_voltage(p, irtd, rtd):
    """V_gate,M3 for IRTD, interpolated between the loads that the drive block was swept at."""
    loads = sorted(float(name) for name in p["drive"])
    gates = [np.interp(irtd, p["drive"][f"{r:g}"]["irtd_a"], p["drive"][f"{r:g}"]["gate_v"]) for r in loads]
    return float(np.interp(rtd, loads, gates))


def injection_error(p):
    """SB's charge shifts IB after M2, which moves INN by RB times the change.

    SA's charge is not counted, because it lands before M2, which then recalibrates around it.
    """
    vsg_step = -p["inject_b_v"]
    return -p["rb_ohm"] * p["ib_slope_s"] * vsg_step


def droop_error(p, seconds, hot=False):
    """Leakage on CA and CB since the end of M2, through each held share's gm times R."""
    leak_a = p["leak_a_hot_a"] if hot else p["leak_a_a"]
    leak_b = p["leak_b_hot_a"] if hot else p["leak_b_a"]
    ia_step = p["ia_slope_s"] * (-leak_a * seconds / p["c_a_f"])
    ib_step = p["ib_slope_s"] * (leak_b * seconds / p["c_b_f"])
    return p["ra_ohm"] * ia_step - p["rb_ohm"] * ib_step


def source_error(p, vtg):
    """IA through the reference's source resistance in M1, which the sense wire does not carry in M3.

    The coarse share's replica resistor sees VREF1 lower by the same drop in M1, and so pulls 4/5 of it back.
    """
    ia = (vtg + 0.9 - VREF3) / p["ra_ohm"]
    return -ia * R_SOURCE * (1 - COARSE_SHARE)


def path_error(p, vtg):
    """IA and IB through the resistor-top gates: the reference's gate in calibration, the sense wire's in M3."""
    return float(np.interp(vtg, p["mux_vtg"], p["mux_error_v"]))


def vdut(p, vtg, rtd, vdd, held_s):
    """VDUT = VREF1 - VREF2 + each error term, held_s after the end of M2. Returns VDUT and its terms."""
    irtd = vtg / rtd
    v_gate = gate_voltage(p, irtd, rtd)
    v_cb = vdd - p["cb_vsg_v"]
    terms = {
        "finite_gain": finite_gain_error(p, v_gate, v_cb),
        "injection": injection_error(p),
        "droop": droop_error(p, held_s),
        "source": source_error(p, vtg),
        "gates": path_error(p, vtg),
    }
    return vtg + sum(terms.values()), terms


def ib(p):
    """IB after M2: RB carries VREF2 - VREF3."""
    return (VREF2 - VREF3) / p["rb_ohm"]


# IMEAS

def mirror_ratio(p, current, rtd):
    """IRTD/IMEAS at the mirror's input current, from the drive block at that load."""
    sweep = p["drive"][f"{rtd:g}"]
    ratio = np.asarray(sweep["irtd_a"]) / np.asarray(sweep["imeas_a"])
    return float(np.interp(current, sweep["irtd_a"], ratio))


def imeas(p, v_dut, rtd):
    """IMEAS = (VDUT/R - IB) / N(I): the mirror's input is the RTD current less IB, which RB returns to the sink."""
    current = v_dut / rtd - ib(p)
    return current / mirror_ratio(p, current, rtd)


def linearity(p, rtd, trim_a=19.5e-3):
    """Largest deviation of the ratio from its value at the one-point trim, over IRTD 8 to 27 mA."""
    sweep = p["drive"][f"{rtd:g}"]
    irtd = np.asarray(sweep["irtd_a"])
    ratio = irtd / np.asarray(sweep["imeas_a"])
    inside = (irtd >= 8e-3) & (irtd <= 27e-3)
    return float(np.max(abs(ratio[inside] / np.interp(trim_a, irtd, ratio) - 1)))


# Noise

def band_rms(frequency, density_v2):
    """rms over the measurement band of a spectral density in units squared per hertz."""
    frequency, density = np.asarray(frequency), np.asarray(density_v2)
    inside = (frequency >= BAND[0] * 0.999) & (frequency <= BAND[1] * 1.001)
    try:
        return integrated_rms(frequency[inside], np.sqrt(density[inside]))
    except MeasureError as error:
        raise ModelError(f"noise spectrum: {error}") from None


def input_noise(p, mode):
    """Noise density at the OTA's input in V^2/Hz: the OTA, plus RA's node in every mode and RB's in M2 and M3."""
    density = np.asarray(p["ota_noise_v2"]) + p["ra_ohm"] ** 2 * np.asarray(p["inp_noise_a2"])
    if mode != "M1":
        density = density + p["rb_ohm"] ** 2 * np.asarray(p["inn_noise_a2"])
    return density


def unity_gain_hz(p, mode):
    """f_u of a calibration loop: the OTA's Gm into the hold capacitor, through gm times R of the held share."""
    if mode == "M1":
        return p["gm_s"] * p["ia_slope_s"] * p["ra_ohm"] / (2 * math.pi * p["c_a_f"])
    return p["gm_s"] * p["ib_slope_s"] * p["rb_ohm"] / (2 * math.pi * p["c_b_f"])


def sampled_noise(p, mode):
    """rms error that a calibration freezes: sigma^2 = S_in(f_u) * (pi/2) * f_u."""
    f_u = unity_gain_hz(p, mode)
    s_in = float(np.interp(f_u, p["noise_hz"], input_noise(p, mode)))
    return math.sqrt(s_in * math.pi / 2 * f_u)


def resistance_noise(p, vtg, rtd):
    """Measured-resistance noise in Ohm rms over 1 Hz to 1 kHz: the drive's input noise and the mirror's, from .noise."""
    drive = band_rms(p["noise_hz"], input_noise(p, "M3"))
    current = vtg / rtd
    mirror = band_rms(p["mirror_noise_hz"], p["mirror_noise_v2"]) / 1e3 / (current / RATIO)
    return rtd * math.hypot(drive / vtg, mirror), drive, mirror


def difference_gain(frequency, delays):
    """Mean over delays of |1 - exp(-j 2 pi f delay)|^2, the power gain of a reading less a calibration delay earlier."""
    frequency, delays = np.asarray(frequency, float), np.asarray(delays, float)
    if frequency.ndim != 1 or delays.ndim != 1 or not len(frequency) or not len(delays):
        raise ModelError("need one row of frequencies and one of delays")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(delays)) or np.any(delays < 0):
        raise ModelError("frequencies and delays must be finite, and delays not negative")
    return np.mean(4 * np.sin(np.pi * np.outer(frequency, delays)) ** 2, axis=1)


def flicker_cancelled(frequency, density_v2, white_v2, delays):
    """The in-band 1/f noise above the white floor, in V rms, and the share of its power that calibration takes out.

    A reading a delay after M2 carries n(t) - n(t - delay) of every source that M2 also saw, so the slow part cancels.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density_v2, float)
    if frequency.shape != density.shape or len(frequency) < 2 or not np.all(np.isfinite(density)) or white_v2 < 0:
        raise ModelError("the spectrum and its white floor can't be used")
    inside = (frequency >= BAND[0] * 0.999) & (frequency <= BAND[1] * 1.001)
    if inside.sum() < 2:
        raise ModelError("the spectrum does not cover the measurement band")
    frequency, flicker = frequency[inside], np.clip(density[inside] - white_v2, 0, None)
    power = np.trapezoid(flicker, frequency)
    if power <= 0:
        return 0.0, 0.0
    left = np.trapezoid(flicker * difference_gain(frequency, delays), frequency)
    return math.sqrt(power), 1 - left / power


def read_delays(count=200):
    """Delays from the end of M2 to the readings while valid is high: the gap, then from valid to the end of M3."""
    frame = schedule.read()
    period, gap = frame["clock_period"], frame["gap"]
    return np.linspace((gap + frame["settle"]) * period, (gap + frame["drive"]) * period, count)


def calibration_flicker(p):
    """What each frame's M2 takes out of the 1/f noise that .noise counts at the drive's input in M3 (model)."""
    density = input_noise(p, "M3")
    white = float(np.interp(unity_gain_hz(p, "M2"), p["noise_hz"], density))
    return flicker_cancelled(p["noise_hz"], density, white, read_delays())


def sampled_resistance_noise(p, vtg, rtd):
    """The frozen error of the last calibration, new in every frame, so white up to 500 Hz and inside the band.

    M1's frozen error moves IA before M2, and M2 recalibrates around it, so only M2's remains.
    """
    return rtd * sampled_noise(p, "M2") / vtg


# Figures

def figures(p, conditions, held_s=0.1e-3):
    vtg, rtd, vdd = conditions["vtg"], conditions["rtd"], conditions["vdd"]
    v_dut, terms = vdut(p, vtg, rtd, vdd, held_s)
    r_noise, drive_noise, mirror_noise = resistance_noise(p, vtg, rtd)
    r_sampled = sampled_resistance_noise(p, vtg, rtd)
    flicker_rms, flicker_share = calibration_flicker(p)
    worst = 0.0
    for vtg_point in RANGE_VTG:
        for rtd_point in RANGE_RTD:
            if RANGE_IRTD[0] <= vtg_point / rtd_point <= RANGE_IRTD[1]:
                worst = max(worst, abs(vdut(p, vtg_point, rtd_point, vdd, FRAME_S)[0] - vtg_point))
    v_gate = gate_voltage(p, vtg / rtd, rtd)
    return {
        "vdut_error_mv": (v_dut - vtg) * 1e3,
        **{f"{name}_term_mv": value * 1e3 for name, value in terms.items()},
        "imeas_ua": imeas(p, v_dut, rtd) * 1e6,
        "a0_db": 20 * math.log10(open_loop_gain(p, v_gate, vdd - p["cb_vsg_v"])),
        "gate_v": v_gate,
        "f_u_m1_khz": unity_gain_hz(p, "M1") / 1e3,
        "f_u_m2_khz": unity_gain_hz(p, "M2") / 1e3,
        "sampled_m1_uv": sampled_noise(p, "M1") * 1e6,
        "sampled_m2_uv": sampled_noise(p, "M2") * 1e6,
        "drive_noise_uv": drive_noise * 1e6,
        "mirror_noise_ppm": mirror_noise * 1e6,
        "r_noise_mohm": r_noise * 1e3,
        "r_noise_sampled_mohm": r_sampled * 1e3,
        "r_noise_total_mohm": math.hypot(r_noise, r_sampled) * 1e3,
        "flicker_inband_uv": flicker_rms * 1e6,
        "flicker_cancelled_pct": flicker_share * 100,
        "droop_1ms_hot_mv": abs(droop_error(p, 1e-3, hot=True)) * 1e3,
        "level_droop_2ms_hot_mv": abs(droop_error(p, 2 * FRAME_S, hot=True)) * 1e3,
        "level_noise_high_mohm": level_noise(p, LEVEL_VTG["high"], rtd) * 1e3,
        "level_noise_low_mohm": level_noise(p, LEVEL_VTG["low"], rtd) * 1e3,
        "level_tau_high_us": drive_tau(p, LEVEL_VTG["high"], rtd) * 1e6,
        "level_tau_low_us": drive_tau(p, LEVEL_VTG["low"], rtd) * 1e6,
        "range_error_mv": worst * 1e3,
        "linearity_pct": linearity(p, rtd) * 100,
    }


# Two-level drive

def level_noise(p, vtg, rtd):
    """Measured-resistance noise at one level, with the frozen share of that level's own M2."""
    r_noise = resistance_noise(p, vtg, rtd)[0]
    return math.hypot(r_noise, sampled_resistance_noise(p, vtg, rtd))


def drive_tau(p, vtg, rtd):
    """Time constant of the drive loop at one level: the OTA's Gm into C3, through the pass gate's gain to VDUT."""
    sweep = p["drive"][f"{rtd:g}"]
    irtd, gate = np.asarray(sweep["irtd_a"]), np.asarray(sweep["gate_v"])
    slope = abs(float(np.interp(vtg / rtd, irtd[1:], np.diff(irtd) / np.diff(gate)))) * rtd
    return C3_F / (p["gm_s"] * max(slope, 1e-3))


def bitstream(cycles, duty=LEVEL_DUTY):
    """Bits of a first-order modulator at one bit a LEVEL_BIT_CYCLES clocks, asking for duty of level high."""
    bits, accumulator = [], 0.0
    for _ in range(cycles // LEVEL_BIT_CYCLES + 1):
        bit = accumulator >= 0
        accumulator += duty - bit
        bits.append(bit)
    return np.repeat(np.asarray(bits, bool), LEVEL_BIT_CYCLES)[:cycles]


def level_record(p, conditions, frames=400, seed=1):
    """Energy in the RTD against the energy that level_now counts, clock by clock through many frames.

    Each level keeps its static error, the frozen error of its own last M2 and the droop since then. In M1, M2
    and the gaps C3 holds the drive, so level_now keeps the last M3's level. A level change in M3 settles with
    the drive loop's time constant at the new level.
    """
    rtd, vdd = conditions["rtd"], conditions["vdd"]
    frame = schedule.read()
    period = frame["clock_period"]
    calibration = int(3 * frame["gap"] + 2 * frame["cal"])
    length = calibration + int(frame["drive"])
    rng = np.random.default_rng(seed)
    asked = bitstream(frames * length)
    static = {name: vdut(p, vtg, rtd, vdd, 0)[0] - vtg for name, vtg in LEVEL_VTG.items()}
    tau = {name: drive_tau(p, vtg, rtd) for name, vtg in LEVEL_VTG.items()}
    frozen = {name: rng.normal(0, sampled_noise(p, "M2")) for name in LEVEL_VTG}
    since = {name: 0.0 for name in LEVEL_VTG}
    level, v_dut = "high", LEVEL_VTG["high"]
    counted = delivered = 0.0
    for index in range(frames * length):
        cycle = index % length
        if cycle == calibration - 1:
            calibrated = "high" if (index // length) % 2 == 0 else "low"
            frozen[calibrated] = rng.normal(0, sampled_noise(p, "M2"))
            since[calibrated] = 0.0
        if cycle >= calibration:
            level = "high" if asked[index] else "low"
        target = LEVEL_VTG[level] + static[level] + frozen[level] + droop_error(p, since[level], hot=True)
        # Integrate VDUT^2 over the cycle of an exponential approach to the target
        step, decay = v_dut - target, math.exp(-period / tau[level])
        delivered += (target ** 2 * period + 2 * target * step * tau[level] * (1 - decay)
                      + step ** 2 * tau[level] / 2 * (1 - decay ** 2)) / rtd
        settled = target + step * decay
        counted += LEVEL_VTG[level] ** 2 * period / rtd
        v_dut = settled
        for name in since:
            since[name] += period
    return (delivered / counted - 1) * 1e6, asked.mean()


# Records too long for the transistor runs

def frames(p, conditions, count=2000, seed=1):
    """VDUT - VTG through count frames: the static terms, droop through each hold, and M2's frozen noise."""
    vtg, rtd, vdd = conditions["vtg"], conditions["rtd"], conditions["vdd"]
    rng = np.random.default_rng(seed)
    frozen = rng.normal(0, sampled_noise(p, "M2"), count)
    static = vdut(p, vtg, rtd, vdd, 0)[0] - vtg
    # IMEAS is read from valid's rise, a gap and 5 cycles after M2 ends, to the end of M3
    delays = read_delays(2)
    early, late = droop_error(p, delays[0]), droop_error(p, delays[-1])
    return np.column_stack([np.arange(count), static + frozen + early, static + frozen + late])


def records(p, conditions, folder, source):
    """Write the full linearity sweep, the long spectra and calibration over many frames, with one plot."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder = Path(folder)
    rtd = conditions["rtd"]
    sweep = p["drive"][f"{rtd:g}"]
    irtd = np.asarray(sweep["irtd_a"])
    ratio = irtd / np.asarray(sweep["imeas_a"])
    trim = float(np.interp(19.5e-3, irtd, ratio))
    inside = (irtd >= 8e-3) & (irtd <= 27.3e-3)
    deviation = (ratio / trim - 1) * 100
    np.savetxt(folder / "linearity.csv", np.column_stack([irtd[inside], deviation[inside]]), delimiter=",",
               header="irtd_a,ratio_deviation_pct (model)", comments="")
    frequency = np.asarray(p["noise_hz"])
    spectra = np.column_stack([frequency, np.sqrt(input_noise(p, "M3")), np.sqrt(input_noise(p, "M2"))])
    np.savetxt(folder / "spectrum.csv", spectra, delimiter=",",
               header="frequency_hz,drive_input_v_per_rthz,m2_input_v_per_rthz (model)", comments="")
    record = frames(p, conditions)
    np.savetxt(folder / "frames.csv", record, delimiter=",",
               header="frame,vdut_error_at_valid_v,vdut_error_at_m3_end_v (model)", comments="")

    figure, axes = plt.subplots(1, 3, figsize=(12, 3.6))
    axes[0].plot(irtd[inside] * 1e3, deviation[inside])
    axes[0].set(xlabel="IRTD (mA)", ylabel="ratio deviation (%)", title="Mirror after the trim at 19.5 mA")
    axes[1].loglog(frequency, spectra[:, 1] * 1e9, label="drive input, M3")
    axes[1].loglog(frequency, spectra[:, 2] * 1e9, label="M2 loop input")
    axes[1].set(xlabel="frequency (Hz)", ylabel="nV/rtHz", title="Input noise")
    axes[1].legend(fontsize=8)
    axes[2].plot(record[:200, 0], record[:200, 1] * 1e3, ".", markersize=3, label="as valid rises")
    axes[2].plot(record[:200, 0], record[:200, 2] * 1e3, ".", markersize=3, label="end of M3")
    axes[2].set(xlabel="frame", ylabel="VDUT - VTG (mV)", title="Calibration frame by frame")
    axes[2].legend(fontsize=8)
    figure.suptitle(f"POMIR model ({source}), {conditions['vtg']:g} V on {rtd:g} Ohm", fontsize=10)
    figure.tight_layout()
    figure.savefig(folder / "model.png", dpi=80)
    plt.close(figure)
    spread = record[:, 1].std() * 1e3
    print(f"model: over {len(record)} frames VDUT - VTG as valid rises has a mean of {record[:, 1].mean() * 1e3:.4f} mV "
          f"and a spread of {spread:.4f} mV rms (model)")


# Commands

def conditions_from_signoff():
    """The corner's conditions from the variables that signoff sets for a command bench."""
    try:
        return {"vdd": float(os.environ["SIGNOFF_VDD"]), "vddl": float(os.environ["SIGNOFF_VDDL"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "vtg": 2.5, "rtd": 128.0}
    except (KeyError, ValueError) as error:
        raise kit.SetupError(f"signoff's corner variables are missing or unreadable: {error}") from None


def signoff_inputs():
    """The header and leaf-cell netlist that signoff gives a command bench, and its run folder."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise kit.SetupError(f"{name} is not set; this command runs as a signoff bench")
        paths[name] = Path(os.environ[name])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise kit.SetupError(f"{name} names {paths[name]}, which does not exist")
    return paths["SIGNOFF_HEADER"].read_text(), paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def hot(header_text):
    """The header at the droop row's temperature."""
    return header_text + f"\n.temp {DROOP_TEMP:g}\n"


def print_model(p, found, source):
    print("model parameters:")
    for name in SCALARS:
        print(f"  {name:14s} {p[name]:.6g}")
    print(f"model figures ({source}):")
    for name, value in found.items():
        print(f"  {name:22s} {value:.6g}")


def print_noise(found):
    """The noise total as a figure line, and the 1/f share that calibration removes, which is the model's own."""
    print(f"model: calibration takes out {found['flicker_cancelled_pct']:.1f} % of the {found['flicker_inband_uv']:.3g} uV rms "
          f"of in-band 1/f noise that .noise counts at the drive's input in M3 (model)")
    print(f"noise_total_mohm = {found['r_noise_total_mohm']:.5g}")


def print_levels(p, conditions, found):
    """The two-level mode's noise at each level and the energy error of a long bitstream (model)."""
    print(f"model: two-level record of 400 frames at VTG_H {LEVEL_VTG['high']:g} V and VTG_L {LEVEL_VTG['low']:g} V "
          f"on {conditions['rtd']:g} Ohm, bits of a first-order modulator at {LEVEL_DUTY:g} duty", flush=True)
    error_ppm, duty = level_record(p, conditions)
    print(f"model: the bitstream asked for level high {duty * 100:.1f} % of the time (model)")
    for name in ("level_noise_high_mohm", "level_noise_low_mohm", "level_tau_high_us", "level_tau_low_us"):
        print(f"{name} = {found[name]:.5g}")
    print(f"level_record_error_ppm = {error_ppm:.5g}")


def bench(range_only):
    """The command bench: fit at signoff's corner, print the model's figures, and compare IMEAS with the whole circuit."""
    header_text, netlist, folder = signoff_inputs()
    conditions = conditions_from_signoff()
    p = fit(header_text, netlist, conditions, folder, hot(header_text))
    found = figures(p, conditions)
    save(folder / "model.json", os.environ.get("SIGNOFF_CORNER", "?"), conditions, "signoff netlist", p, found)
    print_model(p, found, "model")
    if range_only:
        print(f"range_error_mv = {found['range_error_mv']:.5g}")
        print(f"droop_1ms_hot_mv = {found['droop_1ms_hot_mv']:.5g}")
        print(f"level_droop_2ms_hot_mv = {found['level_droop_2ms_hot_mv']:.5g}")
        return
    print_noise(found)
    print_levels(p, conditions, found)

    # Run the whole circuit through calibration into M3 at the model's own operating point
    print("model: whole circuit through the start frame into M3", flush=True)
    parameters = {name: conditions[name] for name in ("vtg", "rtd", "vdd", "vddl")}
    deck = ngspice.compose_with("cycle", header_text, netlist, parameters, folder / "circuit")
    circuit = ngspice.values(ngspice.run(deck, folder / "circuit", "cycle"))
    measured = circuit["imeas_ua"]
    # Hold from the start frame's M2 to the cycle bench's reading
    frame = schedule.read()
    v_dut, _ = vdut(p, conditions["vtg"], conditions["rtd"], conditions["vdd"], frame["t_read"] - frame["t_m2_end"])
    predicted = imeas(p, v_dut, conditions["rtd"]) * 1e6
    measured_error = circuit["rtd_hi_v"] - circuit["rtd_lo_v"] - conditions["vtg"]
    print(f"IMEAS: model {predicted:.4f} uA, whole circuit {measured:.4f} uA")
    print(f"VDUT - VTG: model {(v_dut - conditions['vtg']) * 1e3:.4f} mV, whole circuit {measured_error * 1e3:.4f} mV")
    print(f"imeas_error_pct = {abs(predicted / measured - 1) * 100:.5g}")


def local(arguments):
    """make model: fit at a corner from the project's own cells and print the model."""
    from .sim import conditions as checked, NOMINAL_VDDL
    parameters, temp = checked(arguments)
    conditions = parameters | {"temp": temp}
    name = f"{arguments.corner}_{parameters['vdd']:g}V_{temp:g}C"
    folder = BUILD / "model" / name
    folder.mkdir(parents=True, exist_ok=True)
    extracted = BUILD / "extracted" / "pomir_mirror.spice"
    cells = [path for path in sorted((ngspice.ROOT / "cells").glob("pomir_*.spice"))
             if not (path.stem == "pomir_mirror" and extracted.is_file())]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in cells + ([extracted] if extracted.is_file() else [])))
    source = "schematic blocks, " + ("extracted mirror" if extracted.is_file() else "schematic mirror (run make pex for the extracted one)")
    print(f"model: {arguments.corner}, VDH {parameters['vdd']:g} V, {temp:g} C, from {source}, in {folder}", flush=True)
    passive = kit.PASSIVES[arguments.corner]
    header_text = "\n".join(kit.model_lines(arguments.corner, passive=passive)) + \
        f"\n.temp {temp:g}\n.param vdd={parameters['vdd']:g} vddl={parameters['vddl']:g}\n"
    p = fit(header_text, netlist, conditions, folder, hot(header_text))
    found = figures(p, conditions)
    save(folder / "model.json", arguments.corner, conditions, source, p, found)
    if arguments.corner == "tt" and parameters["vdd"] == 5.0 and temp == 27:
        save(BUILD / "model" / "tt" / "model.json", arguments.corner, conditions, source, p, found)
    print_model(p, found, f"model, {source}")
    print_noise(found)
    print_levels(p, conditions, found)
    records(p, conditions, folder, source)
    print(f"model: parameters and figures in {folder / 'model.json'}; linearity, spectra and frames "
          f"(all from the model) in {folder}")


def main(argv=None):
    from .sim import parser
    commands = argparse.ArgumentParser(prog="pomir.model", description=__doc__)
    choice = commands.add_subparsers(dest="command", required=True)
    choice.add_parser("bench", help="signoff's command bench for model_agreement")
    choice.add_parser("range", help="signoff's command bench for the model's own figures")
    fit_command = choice.add_parser("fit", help="make model", parents=[parser("make model", "")], add_help=False)
    del fit_command
    arguments = commands.parse_args(argv)
    try:
        if arguments.command == "fit":
            local(arguments)
        else:
            bench(arguments.command == "range")
    except (kit.SetupError, ngspice.RunError, ModelError, schedule.ScheduleError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
