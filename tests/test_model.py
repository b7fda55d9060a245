"""Known answers for the model's equations, and refused parameter files."""

import json
import math

import numpy as np
import pytest

from pomir import model


def parameters(**changes):
    """A made-up, round-numbered parameter set: a linear OTA of A0 = 1e4 and a mirror of exactly 32."""
    out = np.linspace(2.0, 4.8, 29)
    irtd = np.linspace(5e-3, 30e-3, 26)
    sweep = {"irtd_a": irtd.tolist(), "imeas_a": (irtd / 32).tolist(),
             "gate_v": (4.0 - 10 * irtd).tolist(), "vb_v": (0.5 + 10 * irtd).tolist()}
    found = {
        "ra_ohm": 1e5, "rb_ohm": 1e5, "c_a_f": 1e-10, "c_b_f": 1e-10,
        "leak_a_a": 1e-12, "leak_b_a": 0.0, "leak_a_hot_a": 2e-12, "leak_b_hot_a": 0.0,
        "ca_level_v": 1.5, "cb_vsg_v": 1.3, "ia_slope_s": 1e-5, "ib_slope_s": 1e-5,
        "inject_a_v": 0.0, "inject_b_v": 0.0, "gm_s": 1e-5,
        "ota_out_v": out.tolist(), "ota_input_v": ((out - 2.0) / 1e4).tolist(),
        "noise_hz": [1.0, 1e3, 1e6], "ota_noise_v2": [1e-14] * 3,
        "inp_noise_a2": [0.0] * 3, "inn_noise_a2": [0.0] * 3,
        "mirror_noise_hz": [1.0, 1e3], "mirror_noise_v2": [0.0, 0.0],
        "drive": {"128": sweep},
        "mux_vtg": [1.0, 3.5], "mux_error_v": [1e-4, 3.5e-4],
    }
    found.update(changes)
    return found


def test_finite_gain_is_output_difference_over_gain():
    p = parameters()
    assert model.finite_gain_error(p, 3.7, 3.5) == pytest.approx(20e-6, rel=1e-6)
    assert model.finite_gain_error(p, 3.5, 3.7) == pytest.approx(-20e-6, rel=1e-6)
    assert model.open_loop_gain(p, 3.7, 3.5) == pytest.approx(1e4, rel=1e-6)


def test_injection_on_cb_moves_vdut_by_rb_times_ib_change():
    # CB 1 mV higher lowers MP1's VSG, so IB falls by 10 nA and INN rises by 1 mV.
    p = parameters(inject_b_v=1e-3)
    assert model.injection_error(p) == pytest.approx(1e-3, rel=1e-9)
    assert model.injection_error(parameters(inject_b_v=-1e-3)) == pytest.approx(-1e-3, rel=1e-9)


def test_droop_from_leakage_through_gm_r():
    # 1 pA off CA for 1 ms is 10 uV on CA, 0.1 nA less IA, and 10 uV lower through RA.
    p = parameters()
    assert model.droop_error(p, 1e-3) == pytest.approx(-1e-5, rel=1e-9)
    assert model.droop_error(p, 1e-3, hot=True) == pytest.approx(-2e-5, rel=1e-9)
    p = parameters(leak_a_a=0.0, leak_b_a=1e-12)
    assert model.droop_error(p, 1e-3) == pytest.approx(-1e-5, rel=1e-9)


def test_vdut_adds_every_term_to_vtg():
    p = parameters()
    value, terms = model.vdut(p, 2.5, 128.0, 5.0, 1e-3)
    assert set(terms) == {"finite_gain", "injection", "droop", "source", "gates"}
    assert terms["gates"] == pytest.approx(2.5e-4, rel=1e-9)
    assert value == pytest.approx(2.5 + sum(terms.values()), abs=1e-12)
    gate = 4.0 - 10 * 2.5 / 128
    assert terms["finite_gain"] == pytest.approx((gate - 3.7) / 1e4, rel=1e-6)
    # IA of 27 uA through 10 Ohm, of which the coarse replica takes back 4/5
    assert terms["source"] == pytest.approx(-27e-6 * 10 * 0.2, rel=1e-6)


def test_imeas_is_rtd_current_less_ib_over_ratio():
    p = parameters()
    assert model.ib(p) == pytest.approx(2e-6)
    assert model.imeas(p, 2.5, 128.0) == pytest.approx((2.5 / 128 - 2e-6) / 32, rel=1e-9)


def test_mirror_ratio_and_linearity_against_a_known_bow():
    irtd = np.linspace(5e-3, 30e-3, 251)
    ratio = 32 * (1 + 1e-3 * ((irtd - 19.5e-3) / 10e-3) ** 2)
    sweep = {"irtd_a": irtd.tolist(), "imeas_a": (irtd / ratio).tolist(), "gate_v": [0.0] * 251, "vb_v": [0.0] * 251}
    p = parameters(drive={"128": sweep})
    assert model.mirror_ratio(p, 19.5e-3, 128.0) == pytest.approx(32, rel=1e-6)
    # The far end, 8 mA, lies 1.15 decades of 10 mA from the trim: 1.3225e-3
    assert model.linearity(p, 128.0) == pytest.approx(1e-3 * 1.15 ** 2, rel=1e-3)


def test_unity_gain_and_sampled_noise():
    p = parameters()
    f_u = 1e-5 * 1e-5 * 1e5 / (2 * math.pi * 1e-10)
    assert model.unity_gain_hz(p, "M1") == pytest.approx(f_u, rel=1e-9)
    assert model.sampled_noise(p, "M2") == pytest.approx(math.sqrt(1e-14 * math.pi / 2 * f_u), rel=1e-6)
    # RB's node counts in M2 but not in M1
    p = parameters(inn_noise_a2=[1e-24] * 3)
    assert model.sampled_noise(p, "M1") == pytest.approx(math.sqrt(1e-14 * math.pi / 2 * f_u), rel=1e-6)
    assert model.sampled_noise(p, "M2") == pytest.approx(math.sqrt(2e-14 * math.pi / 2 * f_u), rel=1e-6)


def test_resistance_noise_from_white_input_noise():
    # 1e-14 V^2/Hz over 999 Hz is 3.16 uV, 1.26 ppm of 2.5 V, 0.162 mOhm of 128 Ohm
    p = parameters()
    r_noise, drive, mirror = model.resistance_noise(p, 2.5, 128.0)
    assert drive == pytest.approx(math.sqrt(1e-14 * 999), rel=1e-6)
    assert mirror == 0
    assert r_noise == pytest.approx(128 * drive / 2.5, rel=1e-9)


def test_crossing_slope_and_columns(tmp_path):
    x = np.linspace(0, 1, 11)
    assert model.crossing(x, 2 * x - 0.5) == pytest.approx(0.25)
    assert model.crossing(x, 0.5 - 2 * x) == pytest.approx(0.25)
    assert model.slope_at(x, 3 * x, 0.45) == pytest.approx(3)
    with pytest.raises(model.ModelError):
        model.crossing(x, x + 1)
    data = tmp_path / "table.txt"
    np.savetxt(data, np.column_stack([x, x ** 2, x, x ** 3]))
    scale, square, cube = model.columns(data, 2)
    assert cube[-1] == pytest.approx(1) and square[5] == pytest.approx(0.25)
    with pytest.raises(model.ModelError):
        model.columns(data, 1)
    with pytest.raises(model.ModelError):
        model.columns(tmp_path / "missing.txt", 1)
    data.write_text("1 2\nthree four\n")
    with pytest.raises(model.ModelError):
        model.columns(data, 1)


def write(path, parameters_, conditions=None):
    path.write_text(json.dumps({"parameters": parameters_,
                                "conditions": conditions or {"vdd": 5.0, "vtg": 2.5, "rtd": 128.0, "temp": 27.0}}))


def test_load_accepts_a_whole_file(tmp_path):
    path = tmp_path / "model.json"
    write(path, parameters())
    loaded, conditions = model.load(path)
    assert loaded["gm_s"] == 1e-5 and conditions["rtd"] == 128.0


def test_load_refuses_missing_garbled_and_incomplete_files(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "none.json")
    path = tmp_path / "model.json"
    path.write_text("{not json")
    with pytest.raises(model.ModelError):
        model.load(path)
    incomplete = parameters()
    del incomplete["gm_s"]
    write(path, incomplete)
    with pytest.raises(model.ModelError, match="gm_s"):
        model.load(path)
    write(path, parameters(ra_ohm="100k"))
    with pytest.raises(model.ModelError, match="ra_ohm"):
        model.load(path)
    path.write_text(json.dumps({"parameters": parameters(), "conditions": {"vdd": 5.0}}))
    with pytest.raises(model.ModelError, match="condition"):
        model.load(path)


def test_difference_gain_of_one_delay():
    # A reading a quarter period after calibration leaves 4 sin^2(pi/4) = 2 of a tone's power
    assert model.difference_gain([1e3], [0.25e-3])[0] == pytest.approx(2.0, rel=1e-9)
    assert model.difference_gain([1e3], [1e-3])[0] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(model.ModelError):
        model.difference_gain([1e3], [-1e-3])
    with pytest.raises(model.ModelError):
        model.difference_gain([float("nan")], [1e-3])


def test_flicker_cancelled_against_a_closed_form():
    # A flat excess A over 1 Hz to 1 kHz, read 0.25 ms after calibration, keeps
    # A (2 * 999 - (sin(pi/2) - sin(pi/2000)) / (pi * 0.25e-3)) of its A * 999 of power.
    frequency = np.linspace(1.0, 1e3, 20001)
    excess = 1e-14
    left = 2 * 999 - (1 - math.sin(math.pi / 2000)) / (math.pi * 0.25e-3)
    rms, share = model.flicker_cancelled(frequency, np.full_like(frequency, excess + 3e-15), 3e-15, [0.25e-3])
    assert rms == pytest.approx(math.sqrt(excess * 999), rel=1e-6)
    assert share == pytest.approx(1 - left / 999, rel=1e-4)
    assert 0.27 < share < 0.28


def test_flicker_cancelled_removes_slow_noise_and_ignores_the_white_floor():
    frequency = np.logspace(0, 3, 61)
    rms, share = model.flicker_cancelled(frequency, 1e-12 / frequency + 1e-15, 1e-15, model.read_delays())
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(1e3)), rel=0.02)
    assert 0.3 < share < 0.9
    assert model.flicker_cancelled(frequency, np.full(61, 1e-15), 1e-15, [1e-4]) == (0.0, 0.0)
    with pytest.raises(model.ModelError):
        model.flicker_cancelled(frequency, np.full(60, 1e-15), 1e-15, [1e-4])
    with pytest.raises(model.ModelError):
        model.flicker_cancelled(frequency, np.full(61, float("nan")), 1e-15, [1e-4])
    with pytest.raises(model.ModelError):
        model.flicker_cancelled([1e4, 1e5], [1e-14, 1e-14], 0.0, [1e-4])


def test_calibration_flicker_uses_the_m3_spectrum():
    p = parameters(noise_hz=[1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6], ota_noise_v2=[1e-11, 1e-12, 1e-13, 1e-14, 1e-15, 1e-15, 1e-15],
                   inp_noise_a2=[0.0] * 7, inn_noise_a2=[0.0] * 7)
    rms, share = model.calibration_flicker(p)
    assert rms > 0 and 0 < share < 1


def test_bitstream_holds_each_bit_and_asks_for_its_duty():
    bits = model.bitstream(250 * 40, duty=0.37)
    runs = np.flatnonzero(np.diff(bits.astype(int))) + 1
    assert len(bits) == 250 * 40
    assert np.all(runs % model.LEVEL_BIT_CYCLES == 0)
    assert bits.mean() == pytest.approx(0.37, abs=0.01)


def test_drive_tau_is_c3_over_gm_times_the_gate_gain():
    # Gate falls 10 V per A, so VDUT moves 128 / 10 = 12.8 V per volt of gate
    p = parameters()
    assert model.drive_tau(p, 2.5, 128) == pytest.approx(model.C3_F / (1e-5 * 12.8), rel=1e-6)


def test_level_noise_grows_as_the_level_falls():
    p = parameters()
    assert model.level_noise(p, 1.0, 128) == pytest.approx(2.5 * model.level_noise(p, 2.5, 128), rel=1e-6)


def test_level_record_counts_the_delivered_energy_of_an_ideal_drive():
    # No static error, no noise, no droop and a drive far faster than a clock: the count is exact
    p = parameters(ota_noise_v2=[0.0] * 3, leak_a_hot_a=0.0, gm_s=1.0, mux_error_v=[0.0, 0.0],
                   ota_input_v=[0.0] * 29)
    conditions = {"vtg": 2.5, "rtd": 128.0, "vdd": 5.0}
    original = model.vdut
    model.vdut = lambda p, vtg, rtd, vdd, held_s: (vtg, {})
    try:
        error_ppm, duty = model.level_record(p, conditions, frames=4)
    finally:
        model.vdut = original
    assert abs(error_ppm) < 1
    assert 0.3 < duty < 0.45
