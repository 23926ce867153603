# ----------------------------------------------------------------------------
# make_cases.py   synthetic run folders for the datasheet tests
# ----------------------------------------------------------------------------
"""Writes tests/cases/datasheet_signoff, datasheet_core and datasheet_runs.

Every number is chosen so that the datasheet's answer is known; none is simulator output.
Run from the project's root: python3 tests/cases/datasheet_cases/make_cases.py
"""

import json
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent.parent
ROOT = CASES.parent.parent
sys.path.insert(0, str(ROOT))
from lacmix import measure  # noqa: E402

SIGNOFF = CASES / "datasheet_signoff"
CORE = CASES / "datasheet_core_signoff"
RUNS = CASES / "datasheet_runs"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
README = ("Synthetic run folders for tests/test_datasheet.py, written by tests/cases/datasheet_cases/make_cases.py: "
          "every number is chosen so that the datasheet's answer is known; none is simulator output.\n")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def cells(bench, extracted=("lacmix_core",), held=("lacmix_core",)):
    out = [f"* The cells of bench {bench}"]
    for cell in held:
        if cell in extracted:
            out.append(f"* {cell}, extracted by the project")
        out.append(f".subckt {cell} A B\nR1 A B 1\n.ends {cell}")
    return "\n".join(out) + "\n"


def emf(prf):
    return float(np.sqrt(800 * 10 ** ((prf - 30) / 10)) / 2)


def gain_run(folder, frf, prf, gain, vdd=1.0, isup=None):
    """A gain bench run; gain None is an unsettled run."""
    write(folder / "run.sp", f"* synthetic run.sp\n.param vdd={vdd}\n.param frf=2.454e9\n.param prf=-40\n"
                             f".include cells.spice\n.param frf={frf}\n.param prf={prf}\n.end\n")
    write(folder / "run.log", f"frf_hz = {frf:.6g}\nflo_hz = {frf - 4e6:.6g}\narf_v = {emf(prf):.6g}\nvdd_v = {vdd}\n"
                              f"tstop_s = 1.0e-6\nwindow_s = 500e-9\n")
    write(folder / "cells.spice", cells("gain"))
    avail = (gain if gain is not None else 8.0) + 0.3
    log = f"cm_drift_mv = {0.01 if gain is not None else 2.5}\nibias_ua = 213\nif_cm_v = 0.3\ngain_avail_db = {avail:.6g}\n"
    log += f"gain_db = {gain}\n" if gain is not None else "note: the IF common mode drifts 2.5 mV: no figure\n"
    write(folder / "post.log", log)
    if isup is not None:
        t = np.arange(0, 1.0e-6 + 1e-12, 10e-9)
        rows = np.column_stack([t, np.full_like(t, -isup)])
        np.savetxt(folder / "tran.txt", rows, fmt="%.10e", header="time isup", comments=" ")


def limits():
    spec = tomllib.loads((ROOT / "signoff" / "lacmix.limits.toml").read_text())["spec"]
    own = tomllib.loads((ROOT / "signoff" / "lacmix.toml").read_text())["spec"]
    return spec + own


# ----------------------------------------------------------------------------
# Sign-off run
# ----------------------------------------------------------------------------

# conversion gain: tt 8.3 / 8.1 / 7.9 dB over f_RF, ss_cold lowest at 5.5 dB, the others 7.0 dB
GAIN = {"tt": (8.3, 8.1, 7.9), "ss_cold": (7.0, 6.8, 5.5)}
# wake-up of the transistors and of the model: ss_hot's model is 30 % long
WAKE = {"tt": (0.16, 0.17), "ss_cold": (0.28, 0.30), "ss_hot": (0.22, 0.286), "ff_hot": (0.14, 0.15), "ff_cold": (0.14, 0.13)}
# model IIP3: lowest at ss_cold
MODEL_IIP3 = {"tt": 2.0, "ss_cold": -1.5, "ss_hot": 0.5, "ff_hot": 4.0, "ff_cold": 6.0}


def signoff_case():
    shutil.rmtree(SIGNOFF, ignore_errors=True)
    write(SIGNOFF / "README", README)
    write(SIGNOFF / "report.json", json.dumps({"version": "test", "verdict": "OPEN", "figures": {}}, indent=1) + "\n")
    lines = ["row,where,value,unit,netlist"]
    frfs = ("2400000000.0", "2454000000.0", "2480000000.0")

    # cm loop: T = 10 / (1 + j f / 100 kHz), phase margin 180 - atan(sqrt(99)) = 95.74 deg
    frequency = np.logspace(3, 9, 121)
    loop = 10.0 / (1 + 1j * frequency / 1e5)
    x = 2 * loop + 1
    vgi, vgo, ivinj = 1 / (1 + x), -x / (1 + x), -1 / (1 + x)
    pm = measure.phase_margin(frequency, loop)[0]

    for row in limits():
        bench, _ = row["figure"].split(".", 1)
        if bench == "model":
            continue
        corners = row.get("corners", CORNERS)
        low, high = row.get("min"), row.get("max")
        value = (low + 1 if low is not None else high - 1) if not (low is not None and high is not None) else 0.5 * (low + high)
        for corner in corners:
            if row["name"] in ("conversion_gain", "gain_budget"):
                gains = GAIN.get(corner, (7.0, 7.0, 7.0))
                for frf, gain in zip(frfs, gains):
                    lines.append(f"{row['name']},{corner} frf={frf},{gain},dB,extracted")
                    write(SIGNOFF / "spec" / bench / f"{corner}_frf_{frf}" / "cells.spice", cells(bench))
                continue
            if row.get("at"):
                for frf in frfs:
                    lines.append(f"{row['name']},{corner} frf={frf},{value},{row['unit']},extracted")
                    write(SIGNOFF / "spec" / bench / f"{corner}_frf_{frf}" / "cells.spice", cells(bench))
                continue
            if row.get("samples"):
                if row["name"] == "if_offset":
                    value = 2.0
                lines.append(f"{row['name']},\"{corner}, sigma of 3 samples\",{value},{row['unit']},extracted")
                continue
            if row["name"] == "wake_up":
                value = WAKE[corner][0]
            if row["name"] == "cm_phase_margin":
                value = round(pm, 6)
            held = ("lacmix_bias",) if bench.startswith("bias") else ("lacmix_core",)
            extracted = held
            lines.append(f"{row['name']},{corner},{value},{row['unit']},extracted")
            if bench == "cmloop":
                # the deck includes the core's extraction cut open at VG itself
                write(SIGNOFF / "spec" / bench / corner / "cells.spice", cells(bench, (), ()))
                write(SIGNOFF / "spec" / bench / corner / "run.sp", "* run\n.subckt lacmix_core_open A B\n"
                      "R1 A B 1\n.ends lacmix_core_open\n.end\n")
            else:
                write(SIGNOFF / "spec" / bench / corner / "cells.spice", cells(bench, extracted, held))
    write(SIGNOFF / "spec" / "values.csv", "\n".join(lines) + "\n")

    # offset seeds: 1, -1, 3 mV and one unsettled; sigma 2 mV
    for n, vos in ((1, 1.0), (2, -1.0), (3, 3.0), (4, None)):
        folder = SIGNOFF / f"spec/offset/ss_cold_sample_{n}"
        write(folder / "cells.spice", cells("offset"))
        log = f"cm_drift_mv = 0.01\nibias_ua = 150\nif_cm_v = 0.3\n" + (f"vos_mv = {vos}\n" if vos is not None else
                                                                         "note: the IF common mode drifts: no figure\n")
        write(folder / "post.log", log)

    # wake-up traces: a first-order rise 100 ns after the release
    for corner in CORNERS:
        folder = SIGNOFF / "spec/wakeup" / corner
        write(folder / "post.log", f"ibias_final_ua = 160\nif_cm_final_v = 0.3\nt_cm_us = {WAKE[corner][0]}\n"
                                   f"t_bias_us = 0.1\nt_wake_us = {WAKE[corner][0]}\n")
        write(folder / "run.log", "flo_hz = 2.45E+09\nt_release_s = 100e-9\n")
        t = np.arange(0, 2.0e-6 + 1e-12, 10e-9)
        rise = np.where(t > 0.1e-6, 1 - np.exp(-(t - 0.1e-6) / 0.1e-6), 0.0)
        np.savetxt(folder / "wake.txt", np.column_stack([t, 0.3 * rise, 0.3 * rise, -160e-6 * rise]), fmt="%.10e",
                   header="time v(ifp) v(ifn) iprobe", comments=" ")

    for corner in CORNERS:
        folder = SIGNOFF / "spec/cmloop" / corner
        np.savetxt(folder / "ac_v.txt", np.column_stack([frequency, vgo.real, vgo.imag, vgi.real, vgi.imag]), fmt="%.12e",
                   header="frequency v(vgo) v(vgo) v(vgi) v(vgi)", comments=" ")
        np.savetxt(folder / "ac_i.txt", np.column_stack([frequency, ivinj.real, ivinj.imag]), fmt="%.12e",
                   header="frequency ivinj ivinj", comments=" ")
        write(folder / "post.log", f"ibias_ua = 200\npm_deg = {pm:.6g}\n")

    # model fits: gain error 0.2 dB, NF 12 + 0.5 per corner index
    for index, corner in enumerate(CORNERS):
        fit = {"corner": corner, "netlist": "drawn core extracted", "params": {"gm": 6e-3},
               "figures": {"gain_error_db": 0.2, "iip3_dbm": MODEL_IIP3[corner], "nf_dsb_db": 12.0 + 0.5 * index,
                           "wake_us": WAKE[corner][1]}}
        write(SIGNOFF / "spec/model" / corner / "fit.json", json.dumps(fit, indent=1) + "\n")


def core_case():
    shutil.rmtree(CORE, ignore_errors=True)
    write(CORE / "README", README)
    currents = {"tt": 2.7, "ss_cold": 1.8, "ss_hot": 2.0, "ff_hot": 3.9, "ff_cold": 3.5}
    write(CORE / "spec" / "values.csv", "row,where,value,unit,netlist\n" +
          "".join(f"core_supply_current,{c},{v},mA,extracted\n" for c, v in currents.items()))


# ----------------------------------------------------------------------------
# Datasheet runs
# ----------------------------------------------------------------------------

def runs_case():
    shutil.rmtree(RUNS, ignore_errors=True)
    write(RUNS / "README", README)

    # power sweep: tt P1dB -9 dBm (9.2 at -10, 8.8 at -8 against 10.0); the others 1 dB lower at -6 dBm
    sweep = [(-30, 10.0), (-20, 9.9), (-10, 9.2), (-8, 8.8), (-6, None)]
    other = [(-30, 9.0), (-20, 8.9), (-10, 8.5), (-6, 8.0)]
    currents = {"tt": 2.5e-3, "ss_cold": 1.5e-3, "ss_hot": 1.7e-3, "ff_hot": 3.5e-3, "ff_cold": 3.2e-3}
    for corner in CORNERS:
        for prf, gain in (sweep if corner == "tt" else other):
            sweep = "psweep_slow" if corner.startswith("ss_") else "psweep"
            folder = RUNS / f"{sweep}/spec/gain/{corner}_frf_2454000000.0_prf_{prf}"
            gain_run(folder, 2.454e9, prf, gain, isup=currents[corner] if prf == -30 else None)

    for frf, gain in ((2.42e9, 8.2), (2.44e9, 8.15), (2.46e9, 8.05)):
        gain_run(RUNS / f"band/spec/gain/tt_frf_{frf:.1f}", frf, -40, gain)

    for corner, gain in (("tt_0v9", 7.6), ("tt_1v1", 8.4), ("tt_cold", 8.5), ("tt_hot", 7.7)):
        gain_run(RUNS / f"supply_temp/spec/gain/{corner}_frf_2454000000.0", 2.454e9, -40, gain)

    # two tones: fundamental slope 1, product slope 3, IIP3 +2 dBm at tt, -1.5 dBm at ss_cold
    for corner, iip3 in (("tt", 2.0), ("ss_cold", -1.5)):
        for prf in (-35.0, -30.0, -25.0):
            fund = 10 ** ((prf + 10) / 20)
            product = fund * 10 ** (-2 * (iip3 - prf) / 20)
            folder = RUNS / f"twotone_{corner}/spec/twotone/{corner}_prf_{prf}_tmax_10p_tsettle_min_0.5u"
            write(folder / "cells.spice", cells("twotone"))
            write(folder / "post.log", f"cm_drift_mv = 0.2\nibias_ua = 213\nif_cm_v = 0.3\nprf_dbm = {prf}\n"
                                       f"fund_lo_v = {fund:.8g}\nfund_hi_v = {fund:.8g}\nim3_lo_v = {product:.8g}\n"
                                       f"im3_hi_v = {0.5 * product:.8g}\nim2_v = 1e-5\niip3_dbm = {iip3}\n")
        write(RUNS / f"floor_{corner}" / "margin.txt", "im3_above_floor_db = 45.5\n")

    # IIP2 seeds: 40, 42, ..., 58 dBm, median 49
    for seed in range(1, 11):
        folder = RUNS / f"iip2/spec/twotone/tt_sample_{seed}_tmax_10p"
        write(folder / "cells.spice", cells("twotone"))
        write(folder / "post.log", f"prf_dbm = -30\niip2_dbm = {38 + 2 * seed}\n")

    # model at tt: P1dB -10 dBm, IIP3 +1 dBm
    folder = RUNS / "model/spec/model/tt_sweep_1"
    fit = {"corner": "tt", "netlist": "drawn core extracted", "params": {"gm": 6e-3},
           "figures": {"gain_error_db": 0.2, "iip3_dbm": 1.0, "nf_dsb_db": 12.0, "wake_us": 0.17}}
    write(folder / "fit.json", json.dumps(fit, indent=1) + "\n")
    p = np.arange(-40, 1, 2.0)
    gain = np.where(p <= -20, 9.5, 9.5 - 0.1 * (p + 20))
    vif = 10 ** ((gain + 0.3) / 20) * np.sqrt(800 * 10 ** ((p - 30) / 10)) / 2
    write(folder / "model_psweep.csv", "prf_dbm,gain_db,gain_avail_db,vif_v\n" +
          "".join(f"{a:g},{b:.6g},{b + 0.3:.6g},{c:.6g}\n" for a, b, c in zip(p, gain, vif)))
    write(folder / "model_band.csv", "frf_hz,gain_db\n" + "".join(f"{f:.6g},9.0\n" for f in np.arange(2.40e9, 2.4801e9, 0.01e9)))
    rows = []
    for prf in (-35.0, -30.0, -25.0):
        fund = 10 ** ((prf + 10) / 20)
        product = fund * 10 ** (-2 * (1.0 - prf) / 20)
        rows.append(f"{prf:g},{fund:.8g},{fund:.8g},{product:.8g},{product:.8g}\n")
    write(folder / "model_twotone.csv", "prf_dbm,fund_lo_v,fund_hi_v,im3_lo_v,im3_hi_v\n" + "".join(rows))
    t = np.arange(0, 1.0e-6, 10e-9)
    write(folder / "model_wake.csv", "time_s,if_cm_v\n" + "".join(f"{a:.6g},{0.3 * (1 - np.exp(-a / 0.05e-6)):.6g}\n" for a in t))


if __name__ == "__main__":
    signoff_case()
    core_case()
    runs_case()
