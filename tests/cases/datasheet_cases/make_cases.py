"""Writes tests/cases/datasheet_signoff and tests/cases/datasheet_runs: synthetic run folders for
tests/test_datasheet.py, each number chosen so that the datasheet's answer is known (none is
simulator output). Run from the project's root: python3 tests/cases/datasheet_cases/make_cases.py
"""
import json
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT.parent.parent))
from lacmix import measure  # noqa: E402
S = ROOT / "datasheet_signoff"
R = ROOT / "datasheet_runs"
for p in (S, R):
    shutil.rmtree(p, ignore_errors=True)
    p.mkdir(parents=True)

def w(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)

STUB = {c: f".subckt {c} A B\nR1 A B 1\n.ends {c}\n" for c in ("lacmix_gm", "lacmix_quad", "lacmix_ota", "lacmix_ifload", "lacmix_bias")}
def cells(bench, extracted=("lacmix_gm", "lacmix_quad", "lacmix_ota"), held=("lacmix_gm", "lacmix_quad", "lacmix_ota", "lacmix_ifload", "lacmix_bias")):
    out = [f"* The cells of bench {bench}"]
    for c in held:
        if c in extracted:
            out.append(f"* {c}, extracted by the project")
        out.append(f"* {c}")
        out.append(STUB[c])
    return "\n".join(out) + "\n"

README = ("Synthetic run folders for tests/test_datasheet.py, written for the project's tests by "
          "tests/cases/datasheet_cases/make_cases.py: every number is chosen so that the datasheet's answer is known; "
          "none is simulator output.\n")
w(S / "README", README + "Shaped as a `signoff run` folder: report.json, spec/values.csv, spec/BENCH/CORNER/ (cells.spice, post.log, data).\n")
w(R / "README", README + "Shaped as the datasheet runs under build/datasheet/: psweep, band, twotone_TMAX, floor_TMAX, model.\n")

w(S / "report.json", json.dumps({"version": "test", "verdict": "OPEN", "figures": {}}, indent=1) + "\n")
values = """row,where,value,unit,netlist
conversion_gain,tt frf=2400000000.0,8.3,dB,schematic
conversion_gain,tt frf=2454000000.0,8.1,dB,schematic
conversion_gain,tt frf=2480000000.0,7.9,dB,schematic
conversion_gain,ss_cold frf=2400000000.0,7.0,dB,schematic
conversion_gain,ss_cold frf=2454000000.0,6.8,dB,schematic
conversion_gain,ss_cold frf=2480000000.0,5.5,dB,schematic
compression,tt,0.25,dB,schematic
rf_match,tt,-7.5,dB,schematic
if_offset,"ss_cold, sigma of 3 samples",2.0,mV,schematic
wake_up,tt,0.3,us,schematic
wake_up,ss_hot,0.5,us,schematic
cm_phase_margin,tt,95.7,deg,schematic
bias_startup,tt,150,uA,schematic
fold_tank,tt,2.40,GHz,schematic
"""
w(S / "spec" / "values.csv", values)
for corner in ("tt", "ss_cold"):
    for f in ("2400000000.0", "2454000000.0", "2480000000.0"):
        w(S / "spec/gain" / f"{corner}_frf_{f}" / "cells.spice", cells("gain"))
# compression at tt ran with the quad on its schematic: tag schematic
w(S / "spec/compression/tt/cells.spice", cells("compression", extracted=("lacmix_gm", "lacmix_ota")))
w(S / "spec/s11/tt/cells.spice", cells("s11"))
w(S / "spec/bias_startup/tt/cells.spice", cells("bias_startup", extracted=(), held=("lacmix_bias",)))
w(S / "spec/fold_tank/tt/cells.spice", cells("fold_tank"))
for n, vos in ((1, 1.0), (2, -1.0), (3, 3.0), (4, None)):
    d = S / f"spec/offset/ss_cold_sample_{n}"
    w(d / "cells.spice", cells("offset"))
    log = f"cm_drift_mv = 0.01\nibias_ua = 150\nif_cm_v = 0.35\nvos_mv = {vos}\n"
    if vos is None:
        log = "cm_drift_mv = 1.5\nibias_ua = 150\nif_cm_v = 0.35\nnote: the IF common mode drifts 1.5 mV across the window, over 1.0 mV: no figure\n"
    w(d / "post.log", log)
# wake-up: ss_hot is the slowest corner (0.5 us); its wake.txt is a first-order rise after the release at 0.1 us
for corner, tw in (("tt", 0.3), ("ss_hot", 0.5)):
    d = S / "spec/wakeup" / corner
    w(d / "cells.spice", cells("wakeup"))
    w(d / "post.log", f"ibias_final_ua = 160\nif_cm_final_v = 0.35\nibias_live_ua = 160\nif_cm_live_v = 0.35\n"
                      f"t_cm_us = {tw}\nt_bias_us = 0.1\nt_wake_us = {tw}\n")
    w(d / "run.log", "Doing analysis at TEMP = 85\nflo_hz = 2.45E+09\ntlive_s = 1.0e-6\nwindow_s = 500e-9\nt_release_s = 100e-9\n")
t = np.arange(0, 4.1e-6 + 1e-12, 10e-9)
rise = np.where(t > 0.1e-6, 1 - np.exp(-(t - 0.1e-6) / 0.1e-6), 0.0)
cm, ib = 0.35 * rise, 160e-6 * rise
rows = np.column_stack([t, cm, cm, -ib])
np.savetxt(S / "spec/wakeup/ss_hot/wake.txt", rows, fmt="%.10e", header="time v(ifp) v(ifn) iprobe", comments=" ")
text = (S / "spec/wakeup/ss_hot/wake.txt").read_text()
w(S / "spec/wakeup/ss_hot/wake.txt", "# synthetic: v(ifp) = v(ifn) = 0.35 V x (1 - exp(-(t - 100 ns)/100 ns)) after 100 ns, iprobe = -160 uA x the same\n" + text)
# common-mode loop: T = 10 / (1 + j f / 100 kHz); its phase margin is 180 - atan(sqrt(99)) = 95.74 deg
f = np.logspace(3, 9, 121)
T = 10.0 / (1 + 1j * f / 1e5)
x = 2 * T + 1  # tv = ti = x gives middlebrook(tv, ti) = (x - 1) / 2 = T
vgi, vgo = 1 / (1 + x), -x / (1 + x)
ivinj = -1 / (1 + x)
d = S / "spec/cmloop/tt"
w(d / "cells.spice", cells("cmloop"))
hdr = "# synthetic: loop gain T = 10/(1 + j f/100 kHz) with equal return ratios tv = ti = 2T + 1\n"
np.savetxt(d / "ac_v.txt", np.column_stack([f, vgo.real, vgo.imag, vgi.real, vgi.imag]), fmt="%.12e", header="frequency v(vgo) v(vgo) v(vgi) v(vgi)", comments=" ")
np.savetxt(d / "ac_i.txt", np.column_stack([f, ivinj.real, ivinj.imag]), fmt="%.12e", header="frequency ivinj ivinj", comments=" ")
for name in ("ac_v.txt", "ac_i.txt"):
    w(d / name, hdr + (d / name).read_text())
pm, ugf, dc = measure.phase_margin(f, T)
w(d / "post.log", f"ibias_ua = 200\nvg_static_v = 0.4\nif_cm_static_v = 0.34\ndc_loop_gain_db = {dc:.6g}\nugf_mhz = {ugf/1e6:.6g}\npm_deg = {pm:.6g}\n")
# model fits at every corner
errors = {"tt": 0.2, "ss_cold": 0.3, "ss_hot": 0.1, "ff_hot": 0.4, "ff_cold": 0.7}
def fit(corner, err, extra=None):
    obj = {"corner": corner, "netlist": "drawn core extracted, bias and IF load schematic",
           "params": {"gc": 2.5, "vsat_v": 0.2, "fp_hz": 2e7},
           "figures": {"gain_transistors_db": 8.0, "gain_model_db": 8.0 + err, "gain_error_db": err, "iip3_dbm": -10.0,
                       "nf_dsb_db": 12.0, "dr7_no_input_network_error_db": 1.5, "dr7_no_fold_tank_error_db": 0.8},
           "twotone": {"prf_dbm": -30, "f_if_hz": [4e6, 5e6], "f_im3_hz": [3e6, 6e6], "fund_v": [0.009, 0.009],
                       "im3_v": [9e-5, 4.5e-5], "floor_v": [1e-9, 1e-9], "vin_v": [0.004, 0.004]}}
    return json.dumps(obj, indent=1) + "\n"
for corner, err in errors.items():
    w(S / "spec/model" / corner / "fit.json", fit(corner, err))

# datasheet runs
deck = lambda frf, prf: (f"* synthetic run.sp\n.param vdd=1.0\n.param frf={frf}\n.param prf={prf}\n.include cells.spice\n"
                         f".param frf=2.454e9\n.param prf=-40\n.param lg=1.7n ls=4.8n\n.control\n.endc\n.param vdd=1.0\n.param frf={frf}\n.param prf={prf}\n.end\n")
runlog = lambda frf, prf: (f"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nfrf_hz = {frf:.6g}\nflo_hz = {frf - 4e6:.6g}\n"
                          f"arf_v = {np.sqrt(800 * 10 ** ((prf - 30) / 10)) / 2:.6g}\nvdd_v = 1\ntstop_s = 1.0e-6\nwindow_s = 500e-9\n")
sweep = [(-40, 10.0), (-30, 10.0), (-20, 9.9), (-14, 9.6), (-10, 9.2), (-8, 8.8), (-6, None), (-4, None)]
for prf, g in sweep:
    d = R / f"psweep/spec/gain/tt_frf_2454000000.0_prf_{prf}"
    w(d / "run.sp", deck("2454000000.0", prf))
    w(d / "run.log", runlog(2.454e9, prf))
    w(d / "cells.spice", cells("gain"))
    avail = (g if g is not None else 8.0) + 0.3
    log = f"cm_drift_mv = {0.01 if g is not None else 2.5}\nibias_ua = 213\nif_cm_v = 0.35\nvg_v = 0.58\ni_gm_ma = 0.79\ngain_avail_db = {avail:.6g}\n"
    log += f"gain_db = {g}\n" if g is not None else "note: the IF common mode drifts 2.5 mV across the window, over 1.0 mV: no figure\n"
    w(d / "post.log", log)
for frf, g in ((2.42e9, 8.2), (2.44e9, 8.15), (2.46e9, 8.05)):
    d = R / f"band/spec/gain/tt_frf_{frf:.1f}"
    w(d / "run.sp", deck(f"{frf:.1f}", -40))
    w(d / "run.log", runlog(frf, -40))
    w(d / "cells.spice", cells("gain"))
    w(d / "post.log", f"cm_drift_mv = 0.01\nibias_ua = 213\nif_cm_v = 0.35\nvg_v = 0.58\ni_gm_ma = 0.79\ngain_avail_db = {g + 0.3:.6g}\ngain_db = {g}\n")
def tt(name, log):
    d = R / name / "spec/twotone/tt"
    w(d / "cells.spice", cells("twotone"))
    w(d / "post.log", log)
head = "cm_drift_mv = 0.02\nibias_ua = 213\nprf_dbm = -30\nvin_lo_v = 0.004\nvin_hi_v = 0.004\n"
tt("twotone_10p", head + "fund_lo_v = 0.01\nfund_hi_v = 0.0099\nim3_lo_v = 0.0002\nim3_hi_v = 0.0001\niip3_dbm = -13.0103\n")
tt("twotone_5p", head + "fund_lo_v = 0.01\nfund_hi_v = 0.0099\nim3_lo_v = 0.0001\nim3_hi_v = 5e-05\niip3_dbm = -10\n")
tt("twotone_2p", "cm_drift_mv = 0.02\nibias_ua = 213\nprf_dbm = -30\n")  # a run that gave no figure
tt("floor_10p", "cm_drift_mv = 0.02\nibias_ua = 213\nprf_dbm = -30\nfloor_lo_v = 1e-05\nfloor_hi_v = 1e-05\n")
tt("floor_5p", "cm_drift_mv = 0.02\nibias_ua = 213\nprf_dbm = -30\nfloor_lo_v = 1e-06\nfloor_hi_v = 1e-06\n")
d = R / "model/spec/model/tt_sweep_1"
w(d / "fit.json", fit("tt", 0.2))
p = np.arange(-40, 1, 2.0)
gm = np.where(p <= -20, 9.5, 9.5 - 0.1 * (p + 20))
vif = 10 ** ((gm + 0.3) / 20) * np.sqrt(800 * 10 ** ((p - 30) / 10)) / 2
w(d / "model_psweep.csv", "prf_dbm,gain_db,gain_avail_db,vif_v\n" + "".join(f"{a:g},{b:.6g},{b + 0.3:.6g},{c:.6g}\n" for a, b, c in zip(p, gm, vif)))
fb = np.arange(2.40e9, 2.4801e9, 0.01e9)
w(d / "model_band.csv", "frf_hz,gain_db\n" + "".join(f"{a:.6g},9.0\n" for a in fb))
