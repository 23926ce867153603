# ----------------------------------------------------------------------------
# post.py   bench figures from each run folder's data
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

# A live bias core draws tens of uA through the probe (IGM alone is 40 uA),
# and its zero-current state draws leakage only, below 1 uA. The 10 uA
# threshold lies far from both.
IBIAS_ON_UA      = 10.0
CM_DRIFT_MAX_MV  = 1.0

# wake-up end state against the live run
WAKE_IBIAS_MATCH = 0.02
WAKE_CM_MATCH_V  = 0.010
WAKE_FINAL_S     = 0.5e-6


def say(name, value):
    if not (isinstance(value, float) and math.isfinite(value)):
        raise MeasureError(f"{name} has no finite value ({value})")
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"note: {text}")


NUMBER_LINE = re.compile(r"(?m)^\s*([a-z]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def echoed(path):
    """The 'name = number' lines of a log (a deck's echoes among ngspice's own lines)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for name, value in NUMBER_LINE.findall(path.read_text(errors="replace")):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def log_values(folder):
    """The 'name = number' lines that the deck echoed in run.log."""
    return echoed(Path(folder) / "run.log")


def post_log(path):
    """The 'name = number' lines of a post.log, and its 'note:' lines; any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values, notes = {}, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("note:"):
            notes.append(text[5:].strip())
            continue
        match = re.fullmatch(r"([a-z]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)", text, re.I)
        if not match:
            raise MeasureError(f"{path}, line {number}: not a 'name = number' line: {text[:80]}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {match.group(1)} is not finite")
        values[match.group(1).lower()] = value
    return values, notes


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number such as 2.454e9, -40, 10p or 1meg; None if the text is not one."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def deck_params(folder):
    """{name: value} of a run.sp's numeric .param assignments; the last assignment of a name wins
    (signoff writes a run's --at values after the deck's own lines)."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[6:]):
            number = spice_number(value)
            if number is not None:
                found[name.lower()] = number
    return found


def gain_run(folder):
    """One run folder of the gain bench (benches/tb_gain.sp): its f_RF and available power from
    run.sp's last .param lines, checked against what the deck echoed (frf_hz, and arf_v, the EMF
    that power gives each side), and post.log's figures and notes."""
    folder = Path(folder)
    params = deck_params(folder)
    for name in ("frf", "prf"):
        if name not in params:
            raise MeasureError(f"{folder / 'run.sp'}: no .param {name}=")
    ran = log_values(folder)
    frf_ran, arf_ran = need(ran, "frf_hz"), need(ran, "arf_v")
    if not math.isclose(frf_ran, params["frf"], rel_tol=1e-6):
        raise MeasureError(f"{folder / 'run.log'}: frf_hz = {frf_ran:g}, not the run.sp's .param frf={params['frf']:g}")
    arf = math.sqrt(800 * 10 ** ((params["prf"] - 30) / 10)) / 2
    if not math.isclose(arf_ran, arf, rel_tol=1e-3):
        raise MeasureError(f"{folder}: the deck ran an EMF of {arf_ran:g} V a side, not the {arf:g} V of {params['prf']:g} dBm")
    figures, notes = post_log(folder / "post.log")
    return {"folder": folder, "frf": params["frf"], "prf": params["prf"], "arf": arf_ran, "figures": figures, "notes": notes}


def need(values, name):
    if name not in values:
        raise MeasureError(f"the deck printed no {name}")
    return values[name]


class Tran:
    """A linearized transient, with the bench's parameters; figures come from its last window_s."""

    def __init__(self, folder, file, values):
        self.path = folder / file
        self.data = measure.read_wrdata(self.path)
        self.t = measure.column(self.data, "time", self.path)
        self.t1 = need(values, "tstop_s")
        self.window = need(values, "window_s")
        self.t0 = self.t1 - self.window

    def v(self, name):
        return measure.column(self.data, name, self.path)

    def mean(self, y):
        return measure.mean_over(self.t, y, self.t0, self.t1)

    def amplitude(self, y, frequency):
        return measure.amplitude(self.t, y, frequency, self.t0, self.t1)

    def least(self, name):
        _, y = measure.window(self.t, self.v(name), self.t0, self.t1)
        return float(np.min(y))

    def common_mode(self):
        return 0.5 * (self.v("v(ifp)") + self.v("v(ifn)"))

    def drift_mv(self):
        return 1e3 * measure.drift(self.t, self.common_mode(), self.t0, self.t1)

    def ibias_ua(self):
        return abs(self.mean(self.v("iprobe"))) * 1e6

    def gain_db(self, frf, flo):
        measure.whole_periods(self.window, [frf, flo, abs(frf - flo)])
        vrf = self.amplitude(self.v("v(rfp)") - self.v("v(rfn)"), frf)
        vif = self.amplitude(self.v("v(ifp)") - self.v("v(ifn)"), abs(frf - flo))
        return measure.db(vif / vrf), vif


def settled(tran, label=""):
    """Print the drift and bias current of a run, and say whether its figures stand.

    A run whose IF common mode drifts over 1 mV across the window, or whose bias
    core is off, does not measure the row. Its figure is left out and the reason
    is printed as a 'note:' line.
    """
    drift, ibias = tran.drift_mv(), tran.ibias_ua()
    say(f"cm_drift{label}_mv", drift)
    say(f"ibias{label}_ua", ibias)
    say(f"if_cm{label}_v", tran.mean(tran.common_mode()))
    good = True
    if abs(drift) > CM_DRIFT_MAX_MV:
        note(f"the IF common mode drifts {drift:.3g} mV across the window{label}, over {CM_DRIFT_MAX_MV} mV: no figure")
        good = False
    if ibias < IBIAS_ON_UA:
        note(f"the bias current is {ibias:.3g} uA{label}, under {IBIAS_ON_UA} uA: the bias core is off, no figure")
        good = False
    return good


def bench_gain(folder):
    values = log_values(folder)
    frf, flo, arf = need(values, "frf_hz"), need(values, "flo_hz"), need(values, "arf_v")
    tran = Tran(folder, "tran.txt", values)
    good = settled(tran)
    gain, vif = tran.gain_db(frf, flo)
    say("vg_v", tran.mean(tran.v("vg")))
    say("i_gm_ma", tran.mean(tran.v("igm")) * 1e3)
    say("gain_avail_db", measure.db(vif / arf))
    # least over the window, as the fixture's tail source needs about 0.1 V
    say("if_amp_headroom_v", tran.least("ifamp_headroom"))
    if good:
        say("gain_db", gain)


def bench_compression(folder):
    values = log_values(folder)
    frf, flo = need(values, "frf_hz"), need(values, "flo_hz")
    gains, headrooms, good = [], [], True
    for label, file in (("_small", "tran_small.txt"), ("_large", "tran_large.txt")):
        # each run keeps the window after its own settling
        tran = Tran(folder, file, values | {"tstop_s": need(values, f"tstop{label}_s")})
        good = settled(tran, label) and good
        gain, _ = tran.gain_db(frf, flo)
        say(f"gain{label}_db", gain)
        gains.append(gain)
        headrooms.append(tran.least("ifamp_headroom"))
        say(f"if_amp_headroom{label}_v", headrooms[-1])
    say("if_amp_headroom_v", min(headrooms))
    if good:
        say("gain_drop_db", gains[0] - gains[1])


def bench_offset(folder):
    values = log_values(folder)
    flo = need(values, "flo_hz")
    tran = Tran(folder, "tran.txt", values)
    if tran.window < 200e-9 - 1e-15:
        raise MeasureError(f"the offset window is {tran.window:g} s, under the 200 ns the specification asks for")
    measure.whole_periods(tran.window, [flo])
    good = settled(tran)
    vos = 1e3 * tran.mean(tran.v("v(ifp)") - tran.v("v(ifn)"))
    if good:
        say("vos_mv", vos)


def bench_power(folder):
    values = log_values(folder)
    flo, vdd = need(values, "flo_hz"), need(values, "vdd_v")
    tran = Tran(folder, "tran.txt", values)
    measure.whole_periods(tran.window, [flo])
    good = settled(tran)
    current = -tran.mean(tran.v("isup"))
    say("i_active_ma", current * 1e3)
    if good:
        say("p_active_mw", vdd * current * 1e3)


# devices of the terminal voltage check, then the other kit devices
MOS_MODELS    = ("sg13_lv_nmos", "sg13_lv_pmos")
OTHER_DEVICES = ("cap_cmim", "rsil")


def run_netlist(folder):
    """The deck that ran in the folder (run.sp) with the files of its relative .include lines."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file; cannot read the devices that ran")
    text = deck.read_text(errors="replace")
    parts = [text]
    for name in re.findall(r"(?mi)^\s*\.include\s+\"?([^\s\"]+)", text):
        path = folder / name
        if not Path(name).is_absolute():
            if not path.is_file():
                raise MeasureError(f"{deck} includes {name}, which is not in the run folder")
            parts.append(path.read_text(errors="replace"))
    return "\n".join(parts)


def bench_pdcurrent(folder):
    values = log_values(folder)
    for label, file in (("i_pd_ua", "pd.txt"), ("i_pd_lo_ua", "pd_lo.txt"), ("i_pd_mid_ua", "pd_mid.txt")):
        path = folder / file
        data = measure.read_wrdata(path)
        t = measure.column(data, "time", path)
        t1 = need(values, "tstop_s")
        if t1 < 2e-6:
            raise MeasureError(f"the power-down run lasts {t1:g} s, under the 2 us the specification asks for")
        say(label, abs(measure.mean_over(t, measure.column(data, "isup", path), t1 - 1e-6, t1)) * 1e6)
    found = measure.devices(run_netlist(folder), MOS_MODELS, OTHER_DEVICES)
    volts, device, pair = measure.largest_terminal_voltage(measure.read_raw(folder / "pd_lo_nodes.raw"), found)
    note(f"with the LO running in power-down, the largest voltage across two terminals is {volts:.4g} V, {device} ({pair}), of {len(found)} sg13_lv devices")
    say("vmax_pd_lo_v", volts)


def bench_wakeup(folder):
    """t_wake_us from a run released at t_release, against the corner's live active state (reference run)."""
    values = log_values(folder)
    release, flo = need(values, "t_release_s"), need(values, "flo_hz")
    path = folder / "wake.txt"
    data = measure.read_wrdata(path)
    t = measure.column(data, "time", path)
    t_end = t[-1]
    if t_end - release < 4e-6 - 1e-12:
        raise MeasureError(f"the run lasts {t_end - release:g} s after the release, under 4 us")
    ibias = np.abs(measure.column(data, "iprobe", path)) * 1e6
    cm = 0.5 * (measure.column(data, "v(ifp)", path) + measure.column(data, "v(ifn)", path))
    tc, cm_smooth = measure.moving_mean(t, cm, 2.0 / flo)
    tb, ib_smooth = measure.moving_mean(t, ibias, 2.0 / flo)
    final_cm = measure.mean_over(tc, cm_smooth, t_end - WAKE_FINAL_S, tc[-1])
    final_ib = measure.mean_over(tb, ib_smooth, t_end - WAKE_FINAL_S, tb[-1])
    # the final window's drift, on whole LO periods of the raw common mode
    measure.whole_periods(WAKE_FINAL_S, [flo])
    drift = 1e3 * measure.drift(t, cm, t_end - WAKE_FINAL_S, t_end)
    say("ibias_final_ua", final_ib)
    say("if_cm_final_v", final_cm)
    say("cm_drift_mv", drift)
    live_window = need(values, "live_window_s")
    measure.whole_periods(live_window, [flo])
    reference = Tran(folder, "live.txt", values | {"tstop_s": need(values, "tlive_s"), "window_s": live_window})
    live_ib, live_cm, live_drift = reference.ibias_ua(), reference.mean(reference.common_mode()), reference.drift_mv()
    say("ibias_live_ua", live_ib)
    say("if_cm_live_v", live_cm)
    say("cm_drift_live_mv", live_drift)
    good = True
    if live_ib < IBIAS_ON_UA:
        note(f"the live reference run has {live_ib:.3g} uA of bias current: the bias core is off, no figure")
        good = False
    if abs(live_drift) > CM_DRIFT_MAX_MV:
        note(f"the live reference run's IF common mode drifts {live_drift:.3g} mV across its window, over {CM_DRIFT_MAX_MV} mV: no figure")
        good = False
    if abs(drift) > CM_DRIFT_MAX_MV:
        note(f"after the release the IF common mode still drifts {drift:.3g} mV across the last 0.5 us, over {CM_DRIFT_MAX_MV} mV: no figure")
        good = False
    if abs(final_ib - live_ib) > WAKE_IBIAS_MATCH * live_ib:
        note(f"after the release the bias current ends at {final_ib:.4g} uA, not the live {live_ib:.4g} uA: the macro did not wake, no figure")
        good = False
    if abs(final_cm - live_cm) > WAKE_CM_MATCH_V:
        note(f"after the release the IF common mode ends at {final_cm:.4g} V, not the live {live_cm:.4g} V: the macro did not wake, no figure")
        good = False
    t_cm = measure.settling_time(tc, cm_smooth, final_cm, 0.010, release)
    t_ib = measure.settling_time(tb, ib_smooth, final_ib, 0.02 * final_ib, release)
    say("t_cm_us", t_cm * 1e6)
    say("t_bias_us", t_ib * 1e6)
    if good:
        say("t_wake_us", max(t_cm, t_ib) * 1e6)


def bench_s11(folder):
    op = measure.read_wrdata(folder / "op.txt")
    ibias = abs(float(measure.column(op, "iprobe")[0])) * 1e6
    say("ibias_ua", ibias)
    path = folder / "ac.txt"
    data = measure.read_wrdata(path)
    frequency = measure.column(data, "frequency", path)
    v = measure.complex_column(data, "v(rfp)", path) - measure.complex_column(data, "v(rfn)", path)
    i = measure.complex_column(data, "irfp", path)
    if len(frequency) < 17 or frequency.min() > 2.40e9 * 1.0001 or frequency.max() < 2.48e9 * 0.9999:
        raise MeasureError("the sweep must hold at least 17 points from 2.40 to 2.48 GHz")
    # irfp flows into the source's positive node, which is out of the pin RFP.
    s11 = measure.s11_db(frequency, v / -i, z0=100.0)
    say("s11_typ_db", float(np.interp(2.44e9, frequency, s11)))
    if ibias < IBIAS_ON_UA:
        note(f"the bias current is {ibias:.3g} uA, under {IBIAS_ON_UA} uA: the bias core is off, no figure")
        return
    say("s11_max_db", float(np.max(s11)))


def bench_cmloop(folder):
    op = measure.read_wrdata(folder / "op.txt")
    ibias = abs(float(measure.column(op, "iprobe")[0])) * 1e6
    say("ibias_ua", ibias)
    say("vg_static_v", float(measure.column(op, "v(vgi)")[0]))
    say("if_cm_static_v", 0.5 * float(measure.column(op, "v(ifp)")[0] + measure.column(op, "v(ifn)")[0]))
    tail = float(measure.column(op, "v(xdut.xcore.xota_tail)")[0])
    vsd = [tail - float(measure.column(op, f"v(xdut.xcore.xota_{d})")[0]) for d in ("d1", "d2")]
    say("ota_pair_vsd_v", min(vsd))
    voltage, current = measure.read_wrdata(folder / "ac_v.txt"), measure.read_wrdata(folder / "ac_i.txt")
    frequency = measure.column(voltage, "frequency")
    if not np.allclose(frequency, measure.column(current, "frequency")):
        raise MeasureError("the two injections were run at different frequencies")
    # voltage injection, return ratio -v(VGO)/v(VGI)
    tv = -measure.complex_column(voltage, "v(vgo)") / measure.complex_column(voltage, "v(vgi)")
    # Current injection into VGO. i(vinj) flows from VGI through the source to
    # VGO, so the current into VGI is -i(vinj) and the rest of the injected 1 A
    # flows into the OTA's output.
    into_vgi = -measure.complex_column(current, "ivinj")
    into_ota = 1.0 - into_vgi
    ti = into_ota / into_vgi
    loop = measure.middlebrook(tv, ti)
    pm, ugf, dc = measure.phase_margin(frequency, loop)
    say("dc_loop_gain_db", dc)
    say("ugf_mhz", ugf / 1e6)
    if ibias < IBIAS_ON_UA:
        note(f"the bias current is {ibias:.3g} uA, under {IBIAS_ON_UA} uA: the bias core is off, no figure")
        return
    say("pm_deg", pm)


BENCHES = {name[6:]: function for name, function in globals().items() if name.startswith("bench_")}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m lacmix.post {{{'|'.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"error: no run folder ({folder}); set SIGNOFF_DIR or name it", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
