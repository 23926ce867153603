# ----------------------------------------------------------------------------
# test_measure.py   measurements on closed-form signals
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from lacmix import measure
from lacmix.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_tone_amplitude_of_two_known_sines():
    t = np.arange(0, 500e-9, 50e-12)
    y = 0.3 * np.sin(2 * np.pi * 4e6 * t + 0.4) + 0.01 * np.cos(2 * np.pi * 2.454e9 * t) + 0.2
    assert measure.amplitude(t, y, 4e6, 0, 500e-9) == pytest.approx(0.3, rel=1e-9)
    assert measure.amplitude(t, y, 2.454e9, 0, 500e-9) == pytest.approx(0.01, rel=1e-9)
    assert measure.mean_over(t, y, 0, 500e-9) == pytest.approx(0.2, abs=1e-12)


def test_a_window_of_no_whole_periods_is_refused():
    t = np.arange(0, 500e-9, 50e-12)
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.amplitude(t, np.sin(2 * np.pi * 3e6 * t), 3.3e6, 0, 500e-9)


def test_uneven_samples_are_refused():
    t = np.concatenate([[0.0], np.sort(np.random.default_rng(1).uniform(0, 500e-9, 4000)), [500e-9]])
    with pytest.raises(MeasureError, match="uniformly"):
        measure.amplitude(t, np.sin(2 * np.pi * 4e6 * t), 4e6, 0, 250e-9)


def test_drift_of_a_ramp():
    t = np.arange(0, 500e-9, 50e-12)
    y = 0.35 + 2e-3 * t / 500e-9  # 2 mV over the window, so the half means differ by 1 mV
    assert measure.drift(t, y, 0, 500e-9) == pytest.approx(1e-3, rel=1e-3)


def test_s11_of_known_impedances():
    f = np.array([2.40e9, 2.44e9, 2.48e9])
    z = np.array([100.0, 50.0, 100 + 50j])
    s = measure.s11_db(f, z, z0=100.0)
    assert s[0] < -200
    assert s[1] == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)
    assert s[2] == pytest.approx(20 * math.log10(50 / abs(200 + 50j)), abs=1e-9)


def test_s11_of_a_series_rlc_at_and_off_resonance():
    r, l, c = 100.0, 5e-9, 1 / ((2 * np.pi * 2.44e9) ** 2 * 5e-9)
    f = np.linspace(2.40e9, 2.48e9, 17)
    w = 2 * np.pi * f
    z = r + 1j * w * l + 1 / (1j * w * c)
    s = measure.s11_db(f, z)
    reactance = w * l - 1 / (w * c)
    assert s == pytest.approx(20 * np.log10(np.abs(reactance) / np.abs(200 + 1j * reactance)), abs=1e-9)


def test_settling_of_a_known_exponential():
    tau, start = 100e-9, 100e-9
    t = np.arange(0, 2e-6, 0.1e-9)
    y = np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau))
    # within 2 % of 1 after tau * ln(50)
    assert measure.settling_time(t, y, 1.0, 0.02, start) == pytest.approx(tau * math.log(50), rel=1e-3)


def test_a_signal_still_moving_has_not_settled():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="still outside"):
        measure.settling_time(t, t * 1e6, 0.5, 0.01, 0)


def test_phase_margin_of_a_known_two_pole_loop():
    a0, p1, p2 = 1000.0, 1e3, 10e6
    f = np.logspace(2, 10, 2001)
    s = 2j * np.pi * f
    loop = a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    # unity gain where a0^2 = (1 + (f/p1)^2)(1 + (f/p2)^2)
    ugf = np.sqrt((-(p1**2 + p2**2) + np.sqrt((p1**2 + p2**2) ** 2 + 4 * p1**2 * p2**2 * (a0**2 - 1))) / 2)
    pm = 180 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2))
    got_pm, got_ugf, got_dc = measure.phase_margin(f, loop)
    assert got_ugf == pytest.approx(ugf, rel=2e-3)
    assert got_pm == pytest.approx(pm, abs=0.2)
    assert got_dc == pytest.approx(20 * math.log10(abs(loop[0])), abs=1e-9)


def test_middlebrook_recovers_the_loop_of_a_current_output_into_a_finite_load():
    # A transconductance A drives the break node, which sees G_o on its side and G_L on the other.
    a, g_o, g_l = 2e-3, 1e-6, 5e-4
    tv, ti = (a + g_l) / g_o, (a + g_o) / g_l
    assert measure.middlebrook(tv, ti) == pytest.approx(a / (g_l + g_o), rel=1e-12)


def test_a_loop_that_never_reaches_0_db_gives_no_margin():
    f = np.logspace(3, 9, 100)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.phase_margin(f, 1000 / (1 + 1j * f / 1e12))


def test_positive_feedback_is_refused():
    f = np.logspace(3, 9, 100)
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.phase_margin(f, -1000 / (1 + 1j * f / 1e6))


def test_reading_an_ac_file_pairs_complex_columns():
    data = measure.read_wrdata(CASES / "wrdata_ac.txt")
    z = measure.complex_column(data, "v(rfp)")
    assert z[1] == pytest.approx(0.5 + 0.1j)
    assert measure.complex_column(data, "irfp")[0] == pytest.approx(-0.005)


@pytest.mark.parametrize("name, words", [("wrdata_ragged.txt", "columns"), ("wrdata_nan.txt", "not finite"), ("absent.txt", "no such file")])
def test_malformed_output_is_an_error(name, words):
    with pytest.raises(MeasureError, match=words):
        measure.read_wrdata(CASES / name)


def test_devices_flatten_as_ngspice_names_them():
    found = measure.devices((CASES / "netlist_two_levels.spice").read_text(), ["sg13_lv_nmos", "sg13_lv_pmos"], ["cap_cmim"])
    assert found == [
        ("xa.xm1", ["out", "in", "xa.mid", "0"]),
        ("xa.xm2", ["xa.mid", "in", "0", "0"]),
        ("xa.xl.xm3", ["out", "xa.xl.n1", "0", "0"]),
    ]


def test_an_unknown_model_is_not_passed_over():
    with pytest.raises(MeasureError, match="cap_cmim"):
        measure.devices((CASES / "netlist_two_levels.spice").read_text(), ["sg13_lv_nmos", "sg13_lv_pmos"])


def test_largest_terminal_voltage_of_known_waves():
    t = np.linspace(0, 1e-9, 101)
    vectors = {"v(out)": 1.0 + 0.3 * np.sin(2 * np.pi * 1e9 * t), "v(in)": np.full_like(t, 0.2),
               "v(xa.mid)": np.zeros_like(t), "v(xa.xl.n1)": np.full_like(t, -0.1)}
    found = measure.devices((CASES / "netlist_two_levels.spice").read_text(), ["sg13_lv_nmos", "sg13_lv_pmos"], ["cap_cmim"])
    volts, device, pair = measure.largest_terminal_voltage(vectors, found)
    # out peaks at 1.3 V against ground (xm1's body, xa.xl.xm3's source and body),
    # and at 1.4 V against n1 at -0.1 V
    assert volts == pytest.approx(1.4, abs=1e-3)
    assert (device, pair) == ("xa.xl.xm3", "out-xa.xl.n1")


def test_read_raw_of_a_known_binary_file(tmp_path):
    points = np.array([[0.0, 0.5, -1.0], [1e-9, 0.75, 2.0]])
    header = "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(b)\tvoltage\nBinary:\n"
    path = tmp_path / "t.raw"
    path.write_bytes(header.encode() + points.astype("<f8").tobytes())
    vectors = measure.read_raw(path)
    assert list(vectors) == ["time", "v(a)", "v(b)"]
    assert vectors["v(b)"].tolist() == [-1.0, 2.0]
    path.write_bytes(header.encode() + points.astype("<f8").tobytes()[:-8])
    with pytest.raises(MeasureError, match="not 3 x 2"):
        measure.read_raw(path)
