"""Known-answer tests of the model fit's arithmetic (lacmix.modelfit)."""

import math

import numpy as np
import pytest

from lacmix import measure, modelfit
from lacmix.modelfit import FitError

BAND = np.linspace(2.40e9, 2.48e9, 81)


def test_series_rlc_recovers_its_values():
    z = modelfit.series_rlc_z(BAND, 97.0, 6.4e-9, 0.66e-12)
    r, l, c = modelfit.series_rlc(BAND, z)
    assert r == pytest.approx(97.0)
    assert l == pytest.approx(6.4e-9, rel=1e-6)
    assert c == pytest.approx(0.66e-12, rel=1e-6)


def test_series_rlc_refuses_a_negative_resistance():
    with pytest.raises(FitError):
        modelfit.series_rlc(BAND, modelfit.series_rlc_z(BAND, -5.0, 6e-9, 0.7e-12))


def test_gate_transfer_at_series_resonance_is_the_capacitor_q():
    l, c, r = 6e-9, 0.7e-12, 100.0
    f0 = 1 / (2 * math.pi * math.sqrt(l * c))
    h = modelfit.gate_transfer(np.array([f0]), l, r, c)[0]
    assert abs(h) == pytest.approx(1 / (2 * math.pi * f0 * c * r), rel=1e-9)


def test_fold_node_recovers_cf_and_gsw():
    lf, cf, gsw = 13.5e-9, 0.31e-12, 0.012
    z = 1 / (modelfit.inductor_y(BAND, lf) + 2j * np.pi * BAND * cf + gsw)
    got_cf, got_gsw = modelfit.fold_node(BAND, z, lf)
    assert got_cf == pytest.approx(cf, rel=1e-9)
    assert got_gsw == pytest.approx(gsw, rel=1e-9)
    share = modelfit.fold_share(BAND, lf, cf, gsw)
    assert np.all(abs(share) < 1)


def test_if_load_recovers_r_and_c():
    f = np.array([1e6, 2e6, 4e6, 8e6, 16e6])
    z = modelfit.if_load_z_side(f, 1150.0, 2.7e-12)
    rd, cd = modelfit.if_load(f, z)
    assert rd == pytest.approx(1150.0)
    assert cd == pytest.approx(2.7e-12)


def test_hard_switching_gives_two_over_pi():
    # a square wave of +-1 mixes an RF current into the IF at 2/pi of its amplitude
    v = np.where(np.arange(1000) < 500, 1.0, -1.0)
    assert modelfit.switching_share(v, 1e-6) == pytest.approx(2 / math.pi, rel=1e-3)


def test_weak_switching_is_linear():
    # tanh(x) = x for small x: a sine of amplitude A through 1/vlo gives s1 = A / vlo
    n = 4000
    v = 0.01 * np.sin(2 * np.pi * np.arange(n) / n)
    assert modelfit.switching_share(v, 10.0) == pytest.approx(0.5 * 0.01 / 10.0, rel=1e-6)


def test_switching_share_of_the_model_lo_falls_with_vlo():
    _, v = modelfit.lo_pin_waveform(2.45e9, 0.3455, 50.0, 2e4, 60e-15)
    shares = [modelfit.switching_share(v, vlo) for vlo in (0.01, 0.1, 0.3, 1.0)]
    assert shares[0] == pytest.approx(2 / math.pi, rel=0.02)
    assert all(a > b for a, b in zip(shares, shares[1:]))


def test_lo_pin_waveform_of_an_unloaded_port_is_the_emf():
    t, v = modelfit.lo_pin_waveform(2.45e9, 0.3455, 50.0, 1e12, 0.0)
    assert v.max() == pytest.approx(0.691, rel=1e-6)
    assert v.min() == pytest.approx(-0.691, rel=1e-6)
    assert t[-1] < 1 / 2.45e9


def test_vsat_from_the_im3_of_a_tanh():
    # two tones of gate amplitude A into gm vsat tanh(v / vsat): IM3 / fund = A^2 / (4 vsat^2) for small A
    vsat, a = 0.4, 0.02
    n = 20000
    t = np.arange(n) / n
    v = a * (np.cos(2 * np.pi * 10 * t) + np.cos(2 * np.pi * 11 * t))
    i = vsat * np.tanh(v / vsat)
    spectrum = 2 / n * abs(np.fft.rfft(i))
    got = modelfit.vsat_from_im3(a, spectrum[10], spectrum[9], 1.0)
    assert got == pytest.approx(vsat, rel=2e-3)
    # the pin amplitude scaled by the gate transfer
    assert modelfit.vsat_from_im3(a / 2, spectrum[10], spectrum[9], 2.0) == pytest.approx(got)


def test_iip3_of_a_cubic():
    # y = x - x^3 / 3 with two tones of amplitude A: IM3 = A^3 / 4; IIP3 amplitude 2
    a = 0.01
    fund, product = a, a ** 3 / 4
    prf = -30.0
    # the intercept lies 20 log10(2 / a) above the tone amplitude
    assert measure.iip3_dbm(prf, [fund, fund], [product, product / 2]) == pytest.approx(prf + 20 * math.log10(2 / a))
    # the fundamental beside the larger product is the one taken
    assert measure.iip3_dbm(prf, [fund / 2, fund], [product / 2, product]) == pytest.approx(prf + 20 * math.log10(2 / a))


def test_available_emf():
    # 0 dBm into 100 ohm: 1 mW = E^2 / (8 R), E = sqrt(0.8) V peak
    assert modelfit.available_emf(0.0) == pytest.approx(math.sqrt(0.8))


def test_noiseless_mixer_at_t0_has_0_db():
    n_src = [1e-17, 1e-17]
    f, f_rf, _ = modelfit.dsb_noise_figure(n_src, n_src, modelfit.T0, 0.0, 3.0, 100.0 + 0j)
    assert f == pytest.approx(1.0)
    assert f_rf == pytest.approx(1.0)


def test_if_noise_referred_to_both_sidebands():
    # matched port, gain 2: the source's DSB noise at the IF is 2 x 4 x 4kT0 x 100 x 1/4
    gain = 2.0
    source_if = 2 * gain ** 2 * 4 * modelfit.BOLTZMANN * modelfit.T0 * 100 * 0.25
    f, _, got_source = modelfit.dsb_noise_figure([1e-17], [1e-17], modelfit.T0, source_if, gain, 100.0 + 0j)
    assert got_source == pytest.approx(source_if)
    assert f == pytest.approx(2.0)


def test_split_width_of_a_tanh():
    x = np.linspace(-0.6, 0.6, 121)
    v = 0.004 * np.tanh(x / 0.15) + 0.001  # a split read through a gain, with an offset
    assert modelfit.split_width(x, v) == pytest.approx(0.15, rel=1e-4)


def test_split_width_refuses_a_flat_sweep():
    x = np.linspace(-0.6, 0.6, 121)
    with pytest.raises(FitError):
        modelfit.split_width(x, np.full_like(x, 0.35))


def test_iip3_amplitude_of_a_cubic():
    # y = x - x^3 / 3, two tones of amplitude A: products A^3 / 4, intercept amplitude 2
    a = 0.05
    assert modelfit.iip3_amplitude(a, [a, a], [a ** 3 / 8, a ** 3 / 4]) == pytest.approx(2.0)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def test_startup_state_runs_from_zero_to_one():
    b = modelfit.startup_state(np.array([0.0, 1e-6]), 70e-9, 0.03)
    assert b[0] == pytest.approx(0.0, abs=1e-12)
    assert b[1] == pytest.approx(1.0, abs=1e-6)


def test_startup_fit_recovers_its_shape():
    t = np.linspace(0, 400e-9, 40001)
    b = modelfit.startup_state(t, 70e-9, 0.03)
    half = modelfit.rise_time(t, b, 0.5, 0.0)
    # p = 1 at tstart ln 2
    assert half == pytest.approx(70e-9 * math.log(2), rel=1e-6)
    tstart, bwidth = modelfit.startup_fit(half, modelfit.rise_time(t, b, 0.9, 0.0))
    assert tstart == pytest.approx(70e-9, rel=1e-6)
    assert bwidth == pytest.approx(0.03, rel=1e-4)


def test_startup_fit_refuses_a_late_half():
    with pytest.raises(FitError):
        modelfit.startup_fit(60e-9, 50e-9)


def test_rise_time_interpolates_after_the_start():
    t = np.linspace(0, 1e-6, 101)
    y = np.where(t < 0.2e-6, 5.0, t * 1e6)  # a spike before the start, then a ramp of 1 per us
    assert modelfit.rise_time(t, y, 0.55, 0.3e-6) == pytest.approx(0.25e-6)


def test_assist_fit_of_a_square_pulse():
    t = np.linspace(0, 1e-6, 100001)
    i_vg = 5e-6 + np.where((t >= 150e-9) & (t < 200e-9), 60e-6, 0.0)
    current, duration = modelfit.assist_fit(t, i_vg, 5e-6, 100e-9)
    assert current == pytest.approx(60e-6)
    # the timer runs ln 2 of tassist: 50 ns of 60 uA
    assert current * duration * math.log(2) == pytest.approx(3e-12, rel=1e-3)


def test_assist_fit_refuses_no_pulse():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(FitError):
        modelfit.assist_fit(t, np.full_like(t, 5e-6), 5e-6, 100e-9)


def test_lo_average_of_a_table_linear_in_the_gate_voltage():
    x = np.linspace(0.1, 0.6, 6)
    d = np.linspace(0, 0.7, 8)
    table = 0.2 + 0.5 * d[:, None] + x[None, :]
    swing = 0.4 * np.sin(2 * np.pi * np.arange(1000) / 1000)
    got = modelfit.lo_average(x, d, table, swing)
    assert got == pytest.approx(0.2 + 0.5 * np.mean(abs(swing)) + x)


def test_lo_average_refuses_a_swing_beyond_the_table():
    x, d = np.linspace(0.1, 0.6, 6), np.linspace(0, 0.5, 6)
    with pytest.raises(FitError):
        modelfit.lo_average(x, d, np.zeros((6, 6)), [0.0, 0.6])


def model_loop(x, xop=0.35, gloop=4e-4, islew=3e-5):
    u = gloop * (xop - x) / islew
    return islew * np.where(u > 0, np.tanh(u), u)


def test_loop_fit_recovers_the_model_loop():
    x = np.arange(0.05, 0.7001, 0.025)
    cm = 0.26 * modelfit.ramp(x, 0.22, 0.06) / modelfit.ramp(0.35, 0.22, 0.06)
    got = modelfit.loop_fit(x, model_loop(x), cm)
    assert got["xop"] == pytest.approx(0.35, abs=1e-9)
    assert got["islew"] == pytest.approx(3e-5 * math.tanh(4e-4 * 0.3 / 3e-5), rel=1e-9)
    # the slope over +-20 mV: linear above xop, tanh under it
    slope = (3e-5 * math.tanh(4e-4 * 0.02 / 3e-5) + 4e-4 * 0.02) / 0.04
    assert got["gloop"] == pytest.approx(slope, rel=1e-2)
    assert got["cm_op"] == pytest.approx(0.26, rel=2e-3)
    assert got["xon"] == pytest.approx(0.22, abs=2e-3)
    assert got["xw"] == pytest.approx(0.06, rel=0.05)


def test_loop_fit_refuses_a_loop_that_never_balances():
    x = np.arange(0.05, 0.7001, 0.025)
    with pytest.raises(FitError):
        modelfit.loop_fit(x, np.full_like(x, 2e-5), x)


def test_sense_fit_recovers_a_tanh_and_moves_its_balance():
    c = np.arange(0.0, 0.6001, 0.005)
    i_vg = modelfit.sense(c, 5e-6, 23e-6, 0.27, 0.07)
    got = modelfit.sense_fit(c, i_vg, 0.26)
    assert got["iloop"] == pytest.approx(23e-6, rel=1e-4)
    assert got["vsense"] == pytest.approx(0.07, rel=1e-4)
    assert got["ibal"] == pytest.approx(5e-6, rel=1e-3)
    # the balance moves from 0.27 + 0.07 atanh(5/23) to 0.26
    assert got["sense_shift_v"] == pytest.approx(0.26 - 0.27 - 0.07 * math.atanh(5 / 23), abs=1e-6)
    assert modelfit.sense(0.26, got["ibal"], got["iloop"], got["cmref"], got["vsense"]) == pytest.approx(0.0, abs=1e-12)


def test_sense_fit_refuses_a_sink_that_keeps_its_sign():
    c = np.arange(0.0, 0.6001, 0.005)
    with pytest.raises(FitError):
        modelfit.sense_fit(c, modelfit.sense(c, 30e-6, 20e-6, 0.27, 0.07), 0.26)



def test_step_lag_of_a_first_order_step():
    t = np.linspace(0, 200e-9, 20001)
    i = np.where(t < 20e-9, 30e-6, 7e-6 + 23e-6 * np.exp(-(t - 20e-9) / 12e-9))
    assert modelfit.step_lag(t, i, 20e-9, 20e-9) == pytest.approx(12e-9, rel=1e-4)


def test_step_lag_reads_the_last_excursion_of_a_bump():
    t = np.linspace(0, 200e-9, 20001)
    # falls at once, then a bump of 10 uA over the 7 uA final that ends at 50 ns
    i = np.where(t < 20e-9, 30e-6, 7e-6 + np.where((t > 30e-9) & (t < 50e-9), 10e-6, 0.0))
    assert modelfit.step_lag(t, i, 20e-9, 20e-9) == pytest.approx(30e-9 / math.log(10), rel=1e-3)


def test_step_lag_refuses_a_response_still_moving():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(FitError):
        modelfit.step_lag(t, 30e-6 * np.exp(-t / 50e-9), 0.0, 10e-9)
