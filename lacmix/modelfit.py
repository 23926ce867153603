# ----------------------------------------------------------------------------
# modelfit.py   Verilog-A model parameters from block runs
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy import optimize, signal

from . import measure

BOLTZMANN = 1.380649e-23
T0        = 290.0  # noise figure reference temperature, K


class FitError(Exception):
    """Raised where a block run cannot give the parameter (a negative resistance, a
    conversion the switching function cannot reach), in place of a stand-in value."""


def series_rlc(frequency, z):
    """(R, L, C) of the series R + jwL + 1/(jwC) nearest, in least squares, to z over the sweep."""
    w = 2 * np.pi * np.asarray(frequency, float)
    z = np.asarray(z, complex)
    r = float(np.mean(z.real))
    # X = w L - (1/C) / w is linear in L and 1/C. Both columns are scaled to the
    # band's centre so that they weigh alike.
    w0 = float(np.mean(w))
    basis = np.column_stack([w / w0, -w0 / w])
    (a, b), *_ = np.linalg.lstsq(basis, z.imag, rcond=None)
    l, inverse_c = a / w0, b * w0
    if not (r > 0 and l > 0 and inverse_c > 0):
        raise FitError(f"the input impedance is no series R, L, C with positive values (R {r:.4g}, L {l:.4g}, 1/C {inverse_c:.4g})")
    return r, float(l), float(1.0 / inverse_c)


def series_rlc_z(frequency, r, l, c):
    w = 2 * np.pi * np.asarray(frequency, float)
    return r + 1j * (w * l - 1.0 / (w * c))


def gate_transfer(frequency, l, r, c):
    """v across the gate capacitor per differential pin voltage, for the series R, L, C port."""
    w = 2 * np.pi * np.asarray(frequency, float)
    return (1.0 / (1j * w * c)) / series_rlc_z(frequency, r, l, c)


def inductor_y(frequency, l, q=10.0, f_q=2.45e9):
    """Admittance of a lumped inductor with the project's series loss (Q at f_q)."""
    w = 2 * np.pi * np.asarray(frequency, float)
    return 1.0 / (2 * np.pi * f_q * l / q + 1j * w * l)


def fold_node(frequency, z_side, lf, q=10.0):
    """(cf, gsw) of the fold node, from its impedance per side with the tank inductance lf.

    The node's admittance less the tank inductor's is taken as cf in parallel
    with the switches' input conductance gsw; both are averages over the sweep.
    """
    frequency = np.asarray(frequency, float)
    rest = 1.0 / np.asarray(z_side, complex) - inductor_y(frequency, lf, q)
    gsw = float(np.mean(rest.real))
    cf = float(np.mean(rest.imag / (2 * np.pi * frequency)))
    if not gsw > 0:
        raise FitError(f"the fold node shows no conductance into the switches ({gsw:.4g} S)")
    if cf < 0:
        raise FitError(f"the fold node's susceptance beyond its tank is inductive ({cf:.4g} F)")
    return cf, gsw


def fold_share(frequency, lf, cf, gsw, q=10.0):
    """The share of the drain current that reaches the switches: gsw over the node's admittance."""
    w = 2 * np.pi * np.asarray(frequency, float)
    return gsw / (inductor_y(frequency, lf, q) + 1j * w * cf + gsw)


def if_load(frequency, z_side):
    """(rd, cd): the differential R || C nearest to the IF impedance per side (z_side = Zd / 2)."""
    frequency = np.asarray(frequency, float)
    y = 1.0 / np.asarray(z_side, complex)
    g = float(np.mean(y.real))
    c_side = float(np.mean(y.imag / (2 * np.pi * frequency)))
    if not g > 0 or c_side < 0:
        raise FitError(f"the IF impedance is no R || C (G {g:.4g} S, C {c_side:.4g} F a side)")
    return 2.0 / g, c_side / 2.0


def if_load_z_side(frequency, rd, cd):
    w = 2 * np.pi * np.asarray(frequency, float)
    return (rd / 2) / (1 + 1j * w * rd * cd)


def lo_pin_waveform(flo, swing, rs, rlo, clo, edge=50e-12, points=2000, periods=20):
    """One period of the differential LO pin voltage in steady state: the bench's trapezoid EMF
    (each side +-swing, 0-100 % edges of `edge`, 50 % duty) through rs into rlo || clo a side."""
    period = 1.0 / flo
    dt = period / points
    t = np.arange(points * periods) * dt
    phase = np.mod(t, period)
    half = 0.5 * period
    # one side's EMF: rises from -swing at 0 over `edge`, high to half, falls over `edge`
    emf = np.where(phase < edge, -swing + 2 * swing * phase / edge,
          np.where(phase < half, swing,
          np.where(phase < half + edge, swing - 2 * swing * (phase - half) / edge, -swing)))
    # first-order low pass v' = (emf - v)/(rs clo) - v/(rlo clo), discretized exactly
    tau = rs * rlo * clo / (rs + rlo)
    gain = rlo / (rs + rlo)
    if tau <= 0:
        v = gain * emf
    else:
        a = math.exp(-dt / tau)
        v = signal.lfilter([gain * (1 - a)], [1, -a], emf, zi=[-gain * swing * a])[0]
    side = v[-points:]
    return np.arange(points) * dt, 2 * side  # other side mirrored, so differential = 2 x one side


def split_width(x, v):
    """w of a tanh(x / w) + b nearest, in least squares, to a switch pair's current split against
    its differential gate voltage x, read as v (an IF voltage proportional to the split)."""
    x, v = np.asarray(x, float), np.asarray(v, float)
    span = 0.5 * (v[-1] - v[0])
    if abs(span) <= 1e-6 * max(1e-12, np.max(abs(v))) or len(x) < 5:
        raise FitError("the switches' split does not change over the sweep")
    try:
        (amplitude, width, offset), _ = optimize.curve_fit(
            lambda x, a, w, b: a * np.tanh(x / w) + b, x, v, p0=[span, 0.25 * np.max(abs(x)), 0.5 * (v[-1] + v[0])])
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the fit of the switches' split did not converge ({error})") from None
    if not 0 < abs(width) < np.max(abs(x)):
        raise FitError(f"the switches' split is no tanh inside the sweep (width {width:.4g} V)")
    return float(abs(width))


def switching_share(v_lo, vlo):
    """c1 = |s1| / 2: the IF current per RF current amplitude of s = tanh(v_lo / vlo) over one LO period."""
    s = np.tanh(np.asarray(v_lo, float) / vlo)
    n = len(s)
    s1 = 2.0 / n * abs(np.sum(s * np.exp(-2j * np.pi * np.arange(n) / n)))
    return s1 / 2


def iip3_amplitude(drive, fundamentals, products):
    """The drive amplitude at the intercept, from one tone's drive and the responses (referred to the
    same point) at the two tones and at their third-order products, the larger product taken with
    the fundamental beside it."""
    k = measure.intercept_side(products)
    if not (drive > 0 and fundamentals[k] > 0 and products[k] > 0):
        raise FitError("the two-tone run gives no positive amplitudes")
    return drive * math.sqrt(fundamentals[k] / products[k])


def vsat_from_im3(a_pin, fundamental, product, h_gate):
    """vsat of i = gm vsat tanh(v / vsat) from a two-tone run.

    a_pin: one tone's differential pin amplitude; fundamental, product: the current's
    amplitude at a tone and at its third-order product; h_gate: |gate voltage / pin voltage|.
    For tanh, the intercept of one tone's gate amplitude is 2 vsat.
    """
    if not (a_pin > 0 and fundamental > 0 and product > 0):
        raise FitError("the two-tone run gives no positive amplitudes")
    a_intercept = a_pin * math.sqrt(fundamental / product)
    return abs(h_gate) * a_intercept / 2


def available_emf(prf_dbm):
    """Differential peak EMF of the 100 ohm source for prf_dbm available."""
    return math.sqrt(800.0 * 10 ** ((prf_dbm - 30) / 10))


def dsb_noise_figure(n_total_rf, n_source_rf, temperature, n_if, gain, z_in, rs=100.0):
    """The double-sideband noise figure estimate of a switching mixer, as a ratio.

    n_total_rf, n_source_rf: output noise densities at the two RF sidebands (LO static,
    one switch pair on) from all sources and from the source resistors alone (at the
    simulated temperature); n_if: the output noise density at the IF from the IF-band
    sources; gain: the conversion voltage gain from the RF pins (linear); z_in: the RF
    port impedance. The RF part is the ratio of the noises that reach the switches,
    the source's taken at T0; the IF part is referred to the source's noise at the pins
    of both sidebands, converted with the gain. Harmonic folding is left out.
    """
    n_total_rf = float(np.sum(n_total_rf))
    n_source = float(np.sum(n_source_rf))
    if not (n_total_rf > 0 and n_source > 0 and n_if >= 0 and gain > 0):
        raise FitError("the noise runs give no positive densities")
    source_t0 = n_source * T0 / temperature
    f_rf = 1.0 + (n_total_rf - n_source) / source_t0
    divider = abs(z_in / (z_in + rs)) ** 2
    source_if = 2.0 * gain ** 2 * 4 * BOLTZMANN * T0 * rs * divider
    return f_rf + n_if / source_if, f_rf, source_if


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def startup_state(t, tstart, bwidth):
    """The model's bias state b(t) after the release at t = 0: the start-up p = 2 (1 - exp(-t / tstart))
    and b = tanh((p - 1) / bwidth), scaled to run from 0 at p = 0 to 1 at p = 2."""
    p = 2.0 * (1.0 - np.exp(-np.asarray(t, float) / tstart))
    top = math.tanh(1.0 / bwidth)
    return (np.tanh((p - 1.0) / bwidth) + top) / (2.0 * top)


def startup_fit(t_half, t_ninety):
    """(tstart, bwidth) of the model's bias start-up that reaches half its final current at t_half
    and 90 % of it at t_ninety, both from the release."""
    if not 0 < t_half < t_ninety:
        raise FitError(f"the bias wake-up gives no start-up shape (half at {t_half:.4g} s, 90 % at {t_ninety:.4g} s)")
    tstart = t_half / math.log(2.0)
    p = 2.0 - 2.0 * math.exp(-t_ninety / tstart)
    if not 1.0 < p < 2.0:
        raise FitError(f"the start-up reaches 90 % beyond the model's reach (p = {p:.4g})")
    def miss(bwidth):
        return float(startup_state(t_ninety, tstart, bwidth)) - 0.9
    return tstart, float(optimize.brentq(miss, 1e-4, 10.0, xtol=1e-12))


def rise_time(t, y, level, start):
    """The first time at or after start at which y reaches level, less start (linear interpolation)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    keep = t >= start
    t, y = t[keep], y[keep]
    above = np.nonzero(y >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise FitError(f"the signal does not rise through {level:.4g} after {start:.4g} s")
    k = above[0]
    fraction = (level - y[k - 1]) / (y[k] - y[k - 1])
    return float(t[k - 1] + fraction * (t[k] - t[k - 1]) - start)


def assist_fit(t, i_vg, final, start):
    """(iassist, tassist) of the wake-up assist from the VG sink current after start: iassist is
    the mean excess over final where it stands above half its peak, tassist so that the model's
    timer, which runs ln 2 of tassist at full bias, delivers the excess's whole charge."""
    t, excess = np.asarray(t, float), np.asarray(i_vg, float) - final
    keep = t >= start
    t, excess = t[keep], excess[keep]
    peak = float(np.max(excess))
    charge = float(np.sum(0.5 * (excess[1:] + excess[:-1]) * np.diff(t)))
    if not (peak > 0 and charge > 0):
        raise FitError(f"the VG sink shows no assist over its final {final:.4g} A (peak excess {peak:.4g} A)")
    current = float(np.mean(excess[excess >= 0.5 * peak]))
    return current, charge / (current * math.log(2.0))


def lo_average(x, d, table, gate_swing):
    """The mean over one LO period of a quasi-static table[d index, x index] read at each x, with
    the switch gates' differential voltage d running through gate_swing; the table holds d >= 0
    and is even in d."""
    x, d, table = np.asarray(x, float), np.asarray(d, float), np.asarray(table, float)
    swing = np.abs(np.asarray(gate_swing, float))
    if table.shape != (len(d), len(x)):
        raise FitError(f"the table is {table.shape}, not {len(d)} gate voltages by {len(x)} VG drops")
    if swing.max() > d[-1] + 1e-9:
        raise FitError(f"the LO swings the gates {swing.max():.3g} V apart, beyond the table's {d[-1]:.3g} V")
    # each column interpolated in d at every LO sample, then averaged
    return np.array([np.mean(np.interp(swing, d, table[:, k])) for k in range(len(x))])


def ramp(x, xon, xw):
    """The model's common-mode ramp: softplus of (x - xon) with a knee of width xw."""
    return xw * np.logaddexp(0.0, (np.asarray(x, float) - xon) / xw)


def loop_fit(x, i_net, cm, reach=0.05):
    """The model's VG loop from the quasi-static net sink on VG (i_net, positive pulls VG down) and
    the IF common mode (cm), both against VG's drop x with the LO running:
    xop where the net sink crosses zero, gloop its slope there (over +-20 mV), islew its value at
    the least drop, and (xon, xw) of the ramp through cm up to reach over xop."""
    x, i_net, cm = np.asarray(x, float), np.asarray(i_net, float), np.asarray(cm, float)
    cross = np.nonzero((i_net[:-1] > 0) & (i_net[1:] <= 0))[0]
    if len(cross) != 1:
        raise FitError(f"the net sink on VG crosses zero {len(cross)} times over the sweep, not once")
    k = cross[0]
    xop = float(x[k] + i_net[k] / (i_net[k] - i_net[k + 1]) * (x[k + 1] - x[k]))
    step = 0.02
    if xop - step < x[0] or xop + step > x[-1]:
        raise FitError(f"the operating drop {xop:.3g} V lies at the sweep's edge")
    gloop = float((np.interp(xop - step, x, i_net) - np.interp(xop + step, x, i_net)) / (2 * step))
    islew = float(i_net[0])
    if not (gloop > 0 and islew > 0):
        raise FitError(f"the loop restores no drop (slope {gloop:.4g} S, sink {islew:.4g} A)")
    cm_op = float(np.interp(xop, x, cm))
    keep = x <= xop + reach
    def shape(xs, xon, xw):
        return cm_op * ramp(xs, xon, xw) / ramp(xop, xon, xw)
    try:
        (xon, xw), _ = optimize.curve_fit(shape, x[keep], cm[keep], p0=[0.6 * xop, 0.1 * xop],
                                          bounds=([x[0] - xop, 1e-3], [xop, xop]))
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the common mode's ramp did not fit ({error})") from None
    return dict(xop=xop, gloop=gloop, islew=islew, xon=float(xon), xw=float(xw), cm_op=cm_op,
                ramp_err_v=float(np.max(abs(shape(x[keep], xon, xw) - cm[keep]))))


def sense(c, ibal, iloop, cmref, vsense):
    """The OTA's sink on VG against the sensed common mode c: ibal + iloop tanh((cmref - c) / vsense)."""
    return ibal + iloop * np.tanh((cmref - np.asarray(c, float)) / vsense)


def sense_fit(c, i_vg, cm_final):
    """(ibal, iloop, cmref, vsense) of the OTA's sink on VG against its sensed common mode, with
    cmref moved so that the sink balances at cm_final, and the move."""
    c, i_vg = np.asarray(c, float), np.asarray(i_vg, float)
    span = float(np.max(i_vg) - np.min(i_vg))
    if not (i_vg[0] > 0 > i_vg[-1]):
        raise FitError(f"the OTA's sink does not change sign over the sweep ({i_vg[0]:.4g} to {i_vg[-1]:.4g} A)")
    # fitted on the sweep's span as the unit: curve_fit's tolerances are absolute
    try:
        (ibal, iloop, cmref, vsense), _ = optimize.curve_fit(
            sense, c, i_vg / span, p0=[0.5 * (i_vg[0] + i_vg[-1]) / span, 0.5, float(np.mean(c)), 0.1 * float(np.ptp(c))],
            bounds=([-1.0, 0.0, float(c[0]), 1e-4], [1.0, 1.0, float(c[-1]), float(np.ptp(c))]))
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the OTA's sink did not fit ({error})") from None
    ibal, iloop = ibal * span, iloop * span
    if abs(ibal) >= iloop:
        raise FitError(f"the OTA's sink never balances (offset {ibal:.4g} A, swing {iloop:.4g} A)")
    balance = cmref + vsense * math.atanh(ibal / iloop)
    return dict(ibal=float(ibal), iloop=float(iloop), cmref=float(cmref + cm_final - balance), vsense=float(vsense),
                sense_shift_v=float(cm_final - balance),
                sense_err_a=float(np.max(abs(sense(c, ibal, iloop, cmref, vsense) - i_vg))))



def step_lag(t, i, start, final_window):
    """The lag tau of a first-order response that settles as late as i does after a step at
    start: i is within 10 % of its step, from its last value before start to its mean over the
    last final_window, from start + tau ln 10 on (linear interpolation)."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if not np.any(t < start):
        raise FitError(f"the response holds no value before its step at {start:.4g} s")
    before = float(i[t < start][-1])
    tail = t >= t[-1] - final_window
    final = float(np.mean(i[tail]))
    step = before - final
    if step == 0:
        raise FitError("the response does not step")
    drift = float(i[tail][-1] - i[tail][0])
    if abs(drift) > 0.02 * abs(step):
        raise FitError(f"the response still moves {drift:.4g} over its final window, over 2 % of its {step:.4g} step")
    late = np.nonzero((abs(i - final) > 0.1 * abs(step)) & (t >= start))[0]
    if len(late) == 0:
        raise FitError("the response is within 10 % of its final value at the step")
    k = late[-1]
    if k + 1 >= len(t):
        raise FitError("the response leaves the 10 % band at its last point")
    edge = final + 0.1 * abs(step) * np.sign(i[k] - final)
    settle = t[k] + (edge - i[k]) / (i[k + 1] - i[k]) * (t[k + 1] - t[k])
    return float((settle - start) / math.log(10.0))
