# ----------------------------------------------------------------------------
# fit.py   model bench: fit and comparison at one corner
# ----------------------------------------------------------------------------
"""Fits model/lacmix.va at one corner from block runs, and holds it against the transistors.

Run by signoff as the command bench `model` (signoff/lacmix.toml), once a corner,
in $SIGNOFF_DIR, with the corner's header ($SIGNOFF_HEADER) and the macro's
cells ($SIGNOFF_NETLIST: the drawn core extracted, the bias and IF load as
schematics). Each block run is a deck of its own, written and run here:

  front   .ac, LO static in balance: the input impedance (series R, L, C) and the pin
          voltage per EMF; then with the fold nodes DP/DN held at VDD, the
          transconductor's short-circuit drain current per EMF (gm, with the input
          network: review DR7) and the Gm cell's own transconductance from its
          gate-source ports
  vsat    transient, the same hold, two RF tones at -20 dBm each, 10 MHz apart:
          the drain current's third-order products (vsat)
  lo      .ac, LO static in balance: the LO port's admittance (rlo, clo) and the
          LO's coupling from the pins to the switch gates
  split   .dc, the switch gates held at VG -+ x/2, +-20 uA into the quad's source
          nodes: the switches' current split against x (vlo, with the coupling)
  back    transient, LO running, RF quiet, two ideal RF currents into DP/DN (2.454
          and 2.464 GHz, each the size that -30 dBm gives there) and two small IF
          test currents into the IF pins, a 500 ns window after the corner's settling
          (benches/settle.spice): the fold node's impedance (cf, gsw) and the
          IF impedance (rd, cd), both as they stand with the switches commutating;
          the conversion from the fold node to the IF (kc), the switches' third-order
          products (isat), the IF common mode (vcm), the offset (vos), the supply
          current (idd)
  pd      .op, PD asserted, LO static: the power-down supply current (ipd)
  bias_wake  transient, the bias cell alone with the mixer's loads from PD high: its
          start-up (tstart, bwidth) and the wake-up assist on VG (iassist, tassist)
  vg_loop .dc, VG forced under VDD and the switch gates held apart, LO quiet, the
          sink on VG and the IF common mode averaged over the LO's swing (xop,
          xon, xw); .ac at 1 MHz, the sense node grounded: the capacitance on VG (cvg)
  vg_step transient of the same rig, VG stepped from VDD to the operating drop:
          the OTA's sink recovering from its slew (tsense)
  ota_sense  .dc, VG at the operating drop, CMS forced: the OTA's sink against
          its sensed common mode (iloop, ibal, vsense, cmref)
  noise   .noise, LO static with one switch pair fully on (the switch gates held at
          VG -+ 0.3455 V): the RF-band noise at the two sidebands and the IF-band
          noise at 4 MHz (nf_dsb_db, sif)
  gain    the conversion-gain bench (benches/tb_gain.sp) on the transistors at 2.454 GHz
and then the model in the gain bench's fixture (model_gain), its wake-up as the
wakeup bench measures the transistors' (model_wake, LO quiet), two tones at
-30 dBm each 1 MHz apart into the model (model_twotone), and one tone alone at
the same step control for the numerical floor (model_floor).

Prints gain_error_db = |G_model - G_transistors|, iip3_dbm, nf_dsb_db (an
estimate) and wake_us, with the parts they come from; writes fit.json (the
parameters and figures) and lacmix_CORNER.model (the .model card) in the run
folder. With SIGNOFF_SWEEP=1 (`--at sweep=1`, for the datasheet) it also writes
model_psweep.csv, model_band.csv, model_twotone.csv (two tones at -35, -30 and
-25 dBm) and model_wake.csv (the IF common mode from the release), and prints
p1db_dbm. Exits non-zero when a simulation or a fit fails.
"""

import contextlib
import io
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from lacmix import measure, modelfit, post, twotone  # noqa: E402
from lacmix.measure import MeasureError  # noqa: E402
from lacmix.modelfit import FitError  # noqa: E402

FRF = 2.454e9  # the conversion_gain conditions at which the model is judged
FLO = 2.450e9
FIF = FRF - FLO
ALO = 0.3455  # each side's LO EMF swing (0 dBm available with 40 ps edges)
OSDI = ROOT / "build" / "model" / "lacmix.osdi"
BAND = (2.40e9, 2.48e9, 81)  # 1 MHz steps: 2.454 GHz is a point
TWO_TONE_PRF = -30.0
TWO_TONE_SWEEP = [-35.0, -30.0, -25.0]
PSWEEP = [-30.0, -10.0, -6.0, -3.0, 0.0, 3.0]
FLOOR_MARGIN_DB = 30.0
# The model's step caps. tanh(V(LO)/vlo) switches the RF current within its LO edges, an
# algebraic current that no charge's truncation error watches: at a 10 ps cap the model's
# gain read 0.19 dB low at tt (10 ps 9.851 dB, 2 ps 10.031, 1 ps 10.037, 0.5 ps 10.039).
GAIN_STEP = "1p"
STEP_CAPS = ["2p", "1p"]  # two-tone; the second only where the first's floor is too high


class Bench:
    def __init__(self):
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise FitError(f"{name} is not set: run this as signoff's command bench")
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.temp = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        self.sweep = os.environ.get("SIGNOFF_SWEEP", "0") not in ("", "0")
        # the run's own ngspice settings: signoff's .spiceinit of this run (kit models, one thread, the model)
        init = self.dir.parents[2] / "spice" / ".spiceinit"
        if not init.is_file():
            raise FitError(f"{init}: signoff's .spiceinit is not where this run expects it")
        if str(OSDI.relative_to(ROOT)) not in init.read_text() and str(OSDI) not in init.read_text():
            raise FitError(f"{init} does not load {OSDI} ([spice] osdi in signoff/lacmix.toml)")
        if not OSDI.is_file():
            raise FitError(f"{OSDI}: the model is not compiled (make model)")
        shutil.copy(init, self.dir / ".spiceinit")
        self.cells = Path(self.netlist).read_text()
        self.lfa, self.lfb = inductor_params(ROOT / "spice" / "lacmix.spice")

    def netlist_tag(self):
        drawn = re.findall(r"(?m)^\*\s*(\w+), extracted by the project", self.cells)
        return f"{', '.join(drawn)} extracted; the others schematic" if drawn else "schematic"

    def run(self, name, body, transistors=True, top=True, folder=None):
        """Write NAME.sp and run it: the corner's header; the cells where transistors; the top
        level and the fixtures where top (a deck of benches/ includes them itself). With a
        folder, the deck is folder/run.sp and its log run.log, as a row bench leaves them."""
        lines = [f"* lacmix model bench, {name}, {self.corner}", f".include {self.header}"]
        if transistors:
            lines += [f".include {self.netlist}"]
            if top:
                lines += [f".include {ROOT}/spice/lacmix.spice"]
        if top:
            lines += [f".include {ROOT}/benches/fixtures.spice"]
        lines += [body.strip(), ".end", ""]
        where = self.dir if folder is None else folder
        if folder is not None:
            folder.mkdir(exist_ok=True)
            shutil.copy(self.dir / ".spiceinit", folder / ".spiceinit")
        deck = where / (f"{name}.sp" if folder is None else "run.sp")
        deck.write_text("\n".join(lines))
        log = deck.with_suffix(".log")
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=where, stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        bad = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I) or "no such" in line.lower()]
        if done.returncode != 0 or bad:
            raise FitError(f"{name}: ngspice failed (exit {done.returncode}; {'; '.join(bad[:3])}); see {log}")
        return post.echoed(log)

    def data(self, file):
        return measure.read_wrdata(self.dir / file)


def inductor_params(path):
    found = dict(re.findall(r"\b(lfa|lfb)=([0-9.]+)n\b", path.read_text()))
    if set(found) != {"lfa", "lfb"}:
        raise FitError(f"{path}: no .param lfa and lfb in nH")
    return float(found["lfa"]) * 1e-9, float(found["lfb"]) * 1e-9


def say(name, value):
    post.say(name, float(value))


RIG = """
VDD vdd 0 {vdd}
VFIX vfix 0 {vdd}
VPD pd 0 0
XDUT vdd 0 pd rfp rfn lop lon ifp ifn lacmix
"""
# the same with PD asserted
RIG_PD = RIG.replace("VPD pd 0 0", "VPD pd 0 {vdd}")
FIXTURE = "XIF ifp ifn vfix 0 lacmix_ifamp"
# the fold nodes held at VDD (DC and AC): the drain current is the transconductor's short-circuit current
HOLD_FOLD = """
VSCP xdut.dp vdd 0
VSCN xdut.dn vdd 0
"""
# LO static with one switch pair fully on: the gates of GP's switches (SBP->IFP, SBN->IFN) an LO swing
# under VG and GN's over it; the LO pins are quiet
ONE_PAIR_ON = f"""
XLO lop lon 0 lacmix_losrc alo=0
VGP xdut.xcore.xquad_gp xdut.xcore.vg dc {-ALO}
VGN xdut.xcore.xquad_gn xdut.xcore.vg dc {ALO}
"""


def front(bench):
    bench.run("front", f"""{RIG}{FIXTURE}
XRF rfp rfn 0 lacmix_rfsrc arf=0 acm=0.5
XLO lop lon 0 lacmix_losrc alo=0
* the hold of the fold nodes, released (1 Tohm) for the first run and made (1 mohm) for the second
VSCP xdut.dp hdp 0
VSCN xdut.dn hdn 0
RSCP hdp vdd 1e12
RSCN hdn vdd 1e12
.control
op
let iprobe = v.xdut.xtop.vprobe#branch
wrdata front_op.txt iprobe
ac lin {BAND[2]} {BAND[0]} {BAND[1]}
let irfp = v.xrf.vp#branch
wrdata front_free.txt v(rfp) v(rfn) irfp
alter rscp = 1e-3
alter rscn = 1e-3
ac lin {BAND[2]} {BAND[0]} {BAND[1]}
let iscp = vscp#branch
let iscn = vscn#branch
wrdata front_held.txt iscp iscn v(xdut.gp) v(xdut.gn) v(xdut.sp) v(xdut.sn)
.endc""")
    op = bench.data("front_op.txt")
    ibias = abs(float(measure.column(op, "iprobe")[0])) * 1e6
    if ibias < post.IBIAS_ON_UA:
        raise FitError(f"front: the bias current is {ibias:.3g} uA: the bias core is off")
    # free: the macro as it is, LO static in balance (the input impedance and the pin voltage per EMF)
    free = bench.data("front_free.txt")
    f = measure.column(free, "frequency")
    vpin = measure.complex_column(free, "v(rfp)") - measure.complex_column(free, "v(rfn)")
    # the source's branch current flows into its positive node: out of the pin RFP
    z_in = vpin / -measure.complex_column(free, "irfp")
    # held: the drains' short-circuit current per 1 V of differential EMF (Norton: the back run
    # drives the same current into the fold nodes, with the transconductor's own output admittance there)
    held = bench.data("front_held.txt")
    if not np.allclose(measure.column(held, "frequency"), f):
        raise FitError("front: the two sweeps ran at different frequencies")
    # the drain sinks current from the held node: the source's branch current flows from the node to VDD
    i_sc = -(measure.complex_column(held, "iscp") - measure.complex_column(held, "iscn"))
    v_gs = (measure.complex_column(held, "v(xdut.gp)") - measure.complex_column(held, "v(xdut.sp)")
            - measure.complex_column(held, "v(xdut.gn)") + measure.complex_column(held, "v(xdut.sn)"))
    rin, lin, cin = modelfit.series_rlc(f, z_in)
    at = int(np.argmin(abs(f - FRF)))
    h = modelfit.gate_transfer(f, lin, rin, cin)
    # the current per pin voltage of the macro as it is: short-circuit current and pin voltage for the same EMF
    gm_eff = i_sc / vpin
    gm = float(abs(gm_eff[at]) / abs(h[at]))
    # how well the series R, L, C and gm on its capacitor follow the transistors over the band
    z_err = float(np.max(abs(modelfit.series_rlc_z(f, rin, lin, cin) - z_in)))
    gm_err_db = float(np.max(abs(20 * np.log10(abs(gm * h) / abs(gm_eff)))))
    return dict(ibias_ua=ibias, rin=rin, lin=lin, cin=cin, gm=gm, z_in=complex(z_in[at]), gm_eff=float(abs(gm_eff[at])),
                isc_per_emf=float(abs(i_sc[at])), pin_per_emf=float(abs(vpin[at])),
                gm_cell=float(abs(i_sc[at] / v_gs[at])), q_in=float(abs(v_gs[at] / vpin[at])),
                zin_fit_err_ohm=z_err, gm_fit_err_db=gm_err_db, h_gate=float(abs(h[at])))


def vsat(bench, fit):
    prf, f1, f2 = -20.0, 2.450e9, 2.460e9
    a = modelfit.available_emf(prf) / 2
    bench.run("vsat", f"""{RIG}{FIXTURE}{HOLD_FOLD}
XLO lop lon 0 lacmix_losrc alo=0
XRF rfp rfn 0 lacmix_rf2src arf={a} f1={f1} f2={f2}
.control
save vscp#branch vscn#branch
tran 5p 150n 50n 5p
linearize
let iscp = vscp#branch
let iscn = vscn#branch
wrdata vsat.txt iscp iscn
.endc""")
    d = bench.data("vsat.txt")
    t = measure.column(d, "time")
    t0, t1 = 50e-9, 150e-9
    i_d = measure.column(d, "iscp") - measure.column(d, "iscn")
    fund = [measure.amplitude(t, i_d, x, t0, t1) for x in (f1, f2)]
    products = [measure.amplitude(t, i_d, x, t0, t1) for x in (2 * f1 - f2, 2 * f2 - f1)]
    # the tone's pin amplitude in the macro as it is (free), for the EMF that the held run had
    a_pin = 2 * a * fit["pin_per_emf"]
    k = measure.intercept_side(products)  # the larger product and the fundamental beside it, as iip3_dbm takes them
    value = modelfit.vsat_from_im3(a_pin, fund[k], products[k], fit["h_gate"])
    return dict(vsat=value, front_im3_dbc=20 * math.log10(products[k] / fund[k]),
                front_iip3_dbm=measure.iip3_dbm(prf, fund, products))


def lo_port(bench):
    bench.run("lo", f"""{RIG}{FIXTURE}
XRF rfp rfn 0 lacmix_rfsrc arf=0
VLP elop 0 dc 0 ac 0.5
VLN elon 0 dc 0 ac 0.5 180
RLP elop lop 50
RLN elon lon 50
.control
ac lin 3 2.44e9 2.46e9
wrdata lo_ac.txt v(lop) v(lon) v(elop) v(xdut.xcore.xquad_gp) v(xdut.xcore.xquad_gn)
.endc""")
    ac = bench.data("lo_ac.txt")
    v = measure.complex_column(ac, "v(lop)")
    y = (measure.complex_column(ac, "v(elop)") - v) / 50 / v
    gates = measure.complex_column(ac, "v(xdut.xcore.xquad_gp)") - measure.complex_column(ac, "v(xdut.xcore.xquad_gn)")
    pins = v - measure.complex_column(ac, "v(lon)")
    y, coupling = y[1], float(abs(gates[1] / pins[1]))  # at 2.45 GHz
    if not y.real > 0 or y.imag < 0:
        raise FitError(f"lo: the LO port's admittance {y:.4g} S is no R || C")
    return dict(rlo=float(1 / y.real), clo=float(y.imag / (2 * math.pi * 2.45e9)), lo_coupling=coupling)


def split(bench):
    """The switches' current split against their differential gate voltage: a DC sweep with the
    gates held at VG -+ x/2 and +-20 uA of DC into the quad's source nodes, read at the IF."""
    idc = 20e-6
    bench.run("split", f"""{RIG}{FIXTURE}
XRF rfp rfn 0 lacmix_rfsrc arf=0
XLO lop lon 0 lacmix_losrc alo=0
VX xd 0 dc 0
EGP xdut.xcore.xquad_gp xdut.xcore.vg xd 0 -0.5
EGN xdut.xcore.xquad_gn xdut.xcore.vg xd 0 0.5
IDCP 0 xdut.sbp dc {idc}
IDCN 0 xdut.sbn dc {-idc}
.control
dc vx -0.6 0.6 0.01
wrdata split_dc.txt v(ifp) v(ifn)
.endc""")
    d = bench.data("split_dc.txt")
    x = measure.column(d, "v-sweep")
    vd = measure.column(d, "v(ifp)") - measure.column(d, "v(ifn)")
    return dict(vlo_gate=modelfit.split_width(x, vd))


def back(bench, fit):
    """The quad, its fold tank and its IF load, with the LO running: two ideal RF currents into the
    fold nodes, 10 MHz apart, each the size that -30 dBm gives there (the front run's short-circuit
    current), and two small IF test currents into the IF pins (12 and 26 MHz, +-1 uA) that read
    the IF impedance as it stands with the switches commutating. The fold node's voltage at f_RF
    reads its impedance the same way; the third-order products read the switches' compression."""
    iinj = 0.5 * fit["isc_per_emf"] * modelfit.available_emf(-30)
    f1, f2 = FRF, FRF + 10e6
    itest, ftest = 1e-6, [12e6, 26e6]
    values = bench.run("back", f"""{RIG}{FIXTURE}
.include {ROOT}/benches/settle.spice
XRF rfp rfn 0 lacmix_rfsrc arf=0
XLO lop lon 0 lacmix_losrc alo={ALO} flo={FLO}
IDP 0 xdut.dp dc 0 sin(0 {iinj} {f1})
IDN 0 xdut.dn dc 0 sin(0 {-iinj} {f1})
IEP 0 xdut.dp dc 0 sin(0 {iinj} {f2})
IEN 0 xdut.dn dc 0 sin(0 {-iinj} {f2})
ITP 0 ifp dc 0 sin(0 {itest} {ftest[0]})
ITN 0 ifn dc 0 sin(0 {-itest} {ftest[0]})
IUP 0 ifp dc 0 sin(0 {itest} {ftest[1]})
IUN 0 ifn dc 0 sin(0 {-itest} {ftest[1]})
.control
save v(xdut.dp) v(xdut.dn) v(ifp) v(ifn) vdd#branch v.xdut.xtop.vprobe#branch
let tstop = tsettle + 500n
tran 10p $&tstop $&tsettle 10p
linearize
let iprobe = v.xdut.xtop.vprobe#branch
let isup = vdd#branch
wrdata back.txt v(xdut.dp) v(xdut.dn) v(ifp) v(ifn) isup iprobe
echo "tsettle_s = $&tsettle"
.endc""")
    d = bench.data("back.txt")
    t = measure.column(d, "time")
    # the 500 ns after the corner's settling (benches/settle.spice)
    t0 = post.need(values, "tsettle_s")
    t1 = t0 + 0.5e-6
    fif = [f1 - FLO, f2 - FLO]
    fim = [abs(2 * f1 - f2 - FLO), 2 * f2 - f1 - FLO]  # 2 f1 - f2 lands under the LO: its IF is the image's
    measure.whole_periods(t1 - t0, [f1, f2, FLO] + fif + fim + ftest)
    vp, vn = measure.column(d, "v(ifp)"), measure.column(d, "v(ifn)")
    cm = 0.5 * (vp + vn)
    drift = 1e3 * measure.drift(t, cm, t0, t1)
    ibias = abs(measure.mean_over(t, measure.column(d, "iprobe"), t0, t1)) * 1e6
    if abs(drift) > post.CM_DRIFT_MAX_MV or ibias < post.IBIAS_ON_UA:
        raise FitError(f"back: unsettled or off (drift {drift:.3g} mV, bias {ibias:.3g} uA)")
    vd = vp - vn
    # a sine of amplitude A has the phasor -jA; antiphase currents into the two nodes of a pair
    # make a differential voltage of twice one side's impedance times the current
    z_if = [measure.tone(t, vd, f, t0, t1) / (2 * -1j * itest) for f in ftest]
    rd, cd = modelfit.if_load(ftest, z_if)
    vdp = measure.column(d, "v(xdut.dp)") - measure.column(d, "v(xdut.dn)")
    z_fold = measure.tone(t, vdp, f1, t0, t1) / (2 * -1j * iinj)
    lf = bench.lfa * bench.lfb / (bench.lfa + bench.lfb)
    cf, gsw = modelfit.fold_node([f1], [z_fold], lf)
    share = float(abs(modelfit.fold_share(f1, lf, cf, gsw)))
    # the IF tones referred back to the switches' current through the IF load at each frequency
    def current(f):
        return measure.amplitude(t, vd, f, t0, t1) / (2 * abs(modelfit.if_load_z_side(f, rd, cd)))
    fund, products = [current(f) for f in fif], [current(f) for f in fim]
    i_intercept = modelfit.iip3_amplitude(share * iinj, fund, products)
    return dict(iinj=iinj, zt_back=measure.amplitude(t, vd, fif[0], t0, t1) / iinj, vcm=measure.mean_over(t, cm, t0, t1),
                vos=measure.mean_over(t, vd, t0, t1), idd=-measure.mean_over(t, measure.column(d, "isup"), t0, t1),
                back_drift_mv=drift, rd=rd, cd=cd, lf=lf, rlf=2 * math.pi * 2.45e9 * lf / 10, cf=cf, gsw=gsw,
                fold_share=share, z_fold=complex(z_fold), z_if_12mhz=complex(z_if[0]), isat=i_intercept / 2,
                back_im3_dbc=20 * math.log10(max(products) / fund[measure.intercept_side(products)]))


def power_down(bench):
    bench.run("pd", f"""{RIG_PD}{FIXTURE}
XRF rfp rfn 0 lacmix_rfsrc arf=0
XLO lop lon 0 lacmix_losrc alo=0
.control
op
let isup = vdd#branch
wrdata pd_op.txt isup
.endc""")
    return dict(ipd=abs(float(measure.column(bench.data("pd_op.txt"), "isup")[0])))



# ----------------------------------------------------------------------------
# Wake-up blocks
# ----------------------------------------------------------------------------

WAKE_RELEASE = 100e-9
BIAS_STOP = 0.6e-6
BIAS_FINAL = 0.2e-6


def bias_wake(bench):
    """The bias cell alone from power-down, with the mixer's loads (benches/blocks/bias_loads.spice),
    as the bias_wake bench runs it: the core's start-up (tstart, bwidth) from its supply current, and
    the wake-up assist (iassist, tassist) from the current it sinks from the VG net."""
    bench.run("bias_wake", f"""
VDDS vsup 0 dc {{vdd}}
VPROBE vsup vddb 0
VPD pd 0 pwl(0 {{vdd}} {WAKE_RELEASE} {{vdd}} {WAKE_RELEASE + 1e-9} 0)
XB pd igm iota ivg vref pdx pdb vddb 0 lacmix_bias
.include {ROOT}/benches/blocks/bias_loads.spice
.control
save i(vprobe) i(vmvg) i(vmota) v(vref)
tran 0.5n {BIAS_STOP} 0 1n
linearize
let isup = i(vprobe)
let ivg = i(vmvg)
let iota = i(vmota)
wrdata bias_wake.txt isup ivg iota v(vref)
.endc""", top=False)
    d = bench.data("bias_wake.txt")
    t = measure.column(d, "time")
    def final(name):
        return measure.mean_over(t, measure.column(d, name), BIAS_STOP - BIAS_FINAL, BIAS_STOP)
    isup, ivg = measure.column(d, "isup"), measure.column(d, "ivg")
    i_final = final("isup")
    if i_final * 1e6 < post.IBIAS_ON_UA:
        raise FitError(f"bias_wake: the bias current ends at {i_final * 1e6:.3g} uA: the core did not start")
    # the supply current spikes as PD falls: the start-up is read at 50 and 90 % only
    t_half = modelfit.rise_time(t, isup, 0.5 * i_final, WAKE_RELEASE)
    t_ninety = modelfit.rise_time(t, isup, 0.9 * i_final, WAKE_RELEASE)
    t_bias = measure.settling_time(t, isup, i_final, 0.02 * i_final, WAKE_RELEASE)
    tstart, bwidth = modelfit.startup_fit(t_half, t_ninety)
    iassist, tassist = modelfit.assist_fit(t, ivg, final("ivg"), WAKE_RELEASE)
    return dict(bias_half_us=t_half * 1e6, bias_ninety_us=t_ninety * 1e6, bias_wake_us=t_bias * 1e6, tstart=tstart,
                bwidth=bwidth, iassist=iassist,
                tassist=tassist, ivg_ua=final("ivg") * 1e6, iota_ua=final("iota") * 1e6, vref_v=final("v(vref)"))


def vg_loop(bench, fit):
    """The common-mode loop in place, quasi-static: a DC sweep of VG's drop under VDD (forced) and
    of the switch gates' differential voltage (GP and GN held at VG -+ d/2, as run split), LO
    quiet, reading the current that holds VG and the IF common mode; then each averaged over the
    LO's swing at the gates (the lo run's coupling times the model's LO pin waveform). An .ac at
    1 MHz of the same source, the loop cut at the sense node, reads the capacitance on VG: the
    OTA's two capacitors and, through the gate resistors, the LO coupling capacitors."""
    _, v_lo = modelfit.lo_pin_waveform(FLO, ALO, 50.0, fit["rlo"], fit["clo"])
    swing = fit["lo_coupling"] * v_lo
    d_top = 0.1 * math.ceil(np.max(abs(swing)) / 0.1 + 0.5)
    bench.run("vg_loop", f"""{RIG}{FIXTURE}
XRF rfp rfn 0 lacmix_rfsrc arf=0
XLO lop lon 0 lacmix_losrc alo=0
VX vdd xdut.xcore.vg dc 0.35 ac 1
VD xd 0 dc 0
EGP xdut.xcore.xquad_gp xdut.xcore.vg xd 0 -0.5
EGN xdut.xcore.xquad_gn xdut.xcore.vg xd 0 0.5
* the loop cut at the sense node for the .ac (a DC open)
CCUT xdut.xcore.cms 0 1
.control
dc vx 0.05 0.7 0.025 vd 0 {d_top:.2f} 0.1
let cm = 0.5 * (v(ifp) + v(ifn))
let ihold = vx#branch
wrdata vg_loop_dc.txt cm ihold
ac lin 1 1meg 1meg
let ihold = vx#branch
wrdata vg_loop_ac.txt ihold
.endc""")
    dc = bench.data("vg_loop_dc.txt")
    sweep = measure.column(dc, "v-sweep")
    count = int(np.argmax(sweep[1:] <= sweep[0])) + 1  # the drop runs inside, the gate voltage outside
    steps = len(sweep) // count
    if count < 2 or steps * count != len(sweep):
        raise FitError(f"vg_loop: {len(sweep)} points are no whole sweep of {count} drops")
    x = sweep[:count]
    d = 0.1 * np.arange(steps)
    # VX's branch current flows from VDD through the source into VG: the net sink on VG
    table_i = measure.column(dc, "ihold").reshape(steps, count)
    table_cm = measure.column(dc, "cm").reshape(steps, count)
    loop = modelfit.loop_fit(x, modelfit.lo_average(x, d, table_i, swing), modelfit.lo_average(x, d, table_cm, swing))
    ac = bench.data("vg_loop_ac.txt")
    cvg = float(abs(measure.complex_column(ac, "ihold")[0].imag) / (2 * math.pi * 1e6))
    # the gate voltage whose static common mode at the operating drop is the LO's average, for vg_step
    cm_at_op = np.array([np.interp(loop["xop"], x, row) for row in table_cm])
    if np.any(np.diff(cm_at_op) <= 0) or not cm_at_op[0] <= loop["cm_op"] <= cm_at_op[-1]:
        raise FitError(f"vg_loop: the common mode at the operating drop does not rise through {loop['cm_op']:.3g} V with the gate voltage")
    return dict(loop, cvg=cvg, lag_gate_v=float(np.interp(loop["cm_op"], cm_at_op, d)))


STEP_AT = 10e-9
STEP_STOP = 90e-9
STEP_FINAL = 20e-9


def vg_step(bench, fit):
    """The loop's large-signal lag: in the vg_loop rig, the gates held lag_gate_v apart, VG steps
    from VDD to the operating drop, and the OTA's sink recovers from its full slew through the
    switches, the IF load and the sense node. tsense is the first-order lag that settles within
    10 % as late as the sink does. The LO pins sit on 50 ohm: a quiet LO source still puts its
    edges' breakpoints into the run, which then steps at 20 ps and costs six times as much."""
    bench.run("vg_step", f"""{RIG}{FIXTURE}
XRF rfp rfn 0 lacmix_rfsrc arf=0
RLOP lop 0 50
RLON lon 0 50
VX vdd xdut.xcore.vg pwl(0 0 {STEP_AT} 0 {STEP_AT + 0.5e-9} {fit["xop"]:.6g})
VD xd 0 dc {fit["lag_gate_v"]:.6g}
EGP xdut.xcore.xquad_gp xdut.xcore.vg xd 0 -0.5
EGN xdut.xcore.xquad_gn xdut.xcore.vg xd 0 0.5
.control
save vx#branch
tran 0.1n {STEP_STOP} 0 0.2n
linearize
let ihold = vx#branch
wrdata vg_step.txt ihold
.endc""")
    d = bench.data("vg_step.txt")
    i_vg = measure.column(d, "ihold")
    return dict(tsense=modelfit.step_lag(measure.column(d, "time"), i_vg, STEP_AT, STEP_FINAL),
                step_sink_ua=float(i_vg[0]) * 1e6)


def ota_sense(bench, fit):
    """The OTA's sink on VG against its sensed common mode: VG held at its operating drop, CMS
    forced over a DC sweep, LO quiet. The sink's balance is moved onto the IF common mode of the
    back run, which the OTA holds with the LO running."""
    bench.run("ota_sense", f"""{RIG}{FIXTURE}
XRF rfp rfn 0 lacmix_rfsrc arf=0
XLO lop lon 0 lacmix_losrc alo=0
VX vdd xdut.xcore.vg dc {fit["xop"]:.6g}
VC xdut.xcore.cms 0 dc 0
.control
dc vc 0 0.6 0.01
let ihold = vx#branch
wrdata ota_sense.txt ihold
.endc""")
    d = bench.data("ota_sense.txt")
    return modelfit.sense_fit(measure.column(d, "v-sweep"), measure.column(d, "ihold"), fit["vcm"])


def model_wake(bench, params):
    """The model's wake-up as the wakeup bench measures the transistors': a live run, then PD
    released at 100 ns, read by lacmix.post's own wake-up measurement. The LO is quiet (its pins
    on 50 ohm): no state of the model's wake-up sees it, and the LO source's edges would set the
    step. Returns the post's figures and the released run's data."""
    folder = bench.dir / "model_wake"
    bench.run("model_wake", f"""
.param pdhigh=0
.csparam vddv={{vdd}}
VDD vdd 0 {{vdd}}
VFIX vfix 0 {{vdd}}
VPD pd 0 pwl(0 {{pdhigh}} {WAKE_RELEASE} {{pdhigh}} {WAKE_RELEASE + 1e-9} 0)
NDUT vdd 0 pd rfp rfn lop lon ifp ifn lacmixm
{model_card(params)}
XRF rfp rfn 0 lacmix_rfsrc arf=0
RLOP lop 0 50
RLON lon 0 50
{FIXTURE}
.control
tran 0.5n 200n 0 0.5n
linearize v(ifp) v(ifn) vdd#branch
let iprobe = vdd#branch
wrdata live.txt v(ifp) v(ifn) iprobe
alterparam pdhigh=$&vddv
reset
tran 0.5n {WAKE_RELEASE + 4e-6} 0 0.5n
linearize v(ifp) v(ifn) vdd#branch
let iprobe = vdd#branch
wrdata wake.txt v(ifp) v(ifn) iprobe
echo "flo_hz = {FLO}"
echo "tlive_s = 200e-9"
echo "live_window_s = 100e-9"
echo "t_release_s = {WAKE_RELEASE}"
.endc""", transistors=False, folder=folder)
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        post.bench_wakeup(folder)
    figures = {name.lower(): float(value) for name, value in post.NUMBER_LINE.findall(printed.getvalue())}
    if "t_wake_us" not in figures:
        notes = [line for line in printed.getvalue().splitlines() if line.startswith("note:")]
        raise FitError(f"model_wake: the wake-up measurement gives no figure ({'; '.join(notes)})")
    return figures, measure.read_wrdata(folder / "wake.txt")

def noise(bench, fit):
    fm, fp = FLO - FIF, FLO + FIF
    bench.run("noise", f"""{RIG}{FIXTURE}{ONE_PAIR_ON}
XRF rfp rfn 0 lacmix_rfsrc arf=0 acm=1
.control
noise v(ifp,ifn) v.xrf.vp lin 2 {fm} {fp}
setplot noise1
let onrf = onoise_spectrum
wrdata noise_rf.txt onrf
noise v(ifp,ifn) v.xrf.vp lin 2 {FIF} {2 * FIF}
setplot noise3
let onif = onoise_spectrum
wrdata noise_if.txt onif
ac lin 9 {fm} {fp}
wrdata noise_h.txt v(ifp) v(ifn)
.endc""")
    rf = bench.data("noise_rf.txt")
    n_total = measure.column(rf, "onrf") ** 2
    h = bench.data("noise_h.txt")
    if not np.allclose(measure.column(h, "frequency")[[0, -1]], measure.column(rf, "frequency")):
        raise FitError("noise: the .ac and the .noise sidebands differ")
    # each side's EMF 1 V, antiphase: the differential drive H_d; one side's own transfer is H_d / 2
    h_d = (measure.complex_column(h, "v(ifp)") - measure.complex_column(h, "v(ifn)"))[[0, -1]]
    n_source = 4 * modelfit.BOLTZMANN * bench.temp * 50 * 2 * abs(h_d / 2) ** 2
    n_if = float(measure.column(bench.data("noise_if.txt"), "onif")[0] ** 2)
    return dict(n_total_rf=n_total.tolist(), n_source_rf=n_source.tolist(), n_if=n_if)


def transistor_gain(bench):
    lines = (ROOT / "benches" / "tb_gain.sp").read_text().splitlines()[1:]
    if ".param frf=2.454e9" not in lines:
        raise FitError("benches/tb_gain.sp does not set f_RF to 2.454 GHz as this bench expects")
    values = bench.run("gain", "\n".join(line for line in lines if line.strip().lower() != ".end"), top=False)
    tran = post.Tran(bench.dir, "tran.txt", values)
    drift, ibias = tran.drift_mv(), tran.ibias_ua()
    if abs(drift) > post.CM_DRIFT_MAX_MV or ibias < post.IBIAS_ON_UA:
        raise FitError(f"gain: the transistors' run does not measure the row (drift {drift:.3g} mV, bias {ibias:.3g} uA)")
    gain, _ = tran.gain_db(FRF, FLO)
    return gain


MODEL_PARAMS = ["rin", "lin", "cin", "gm", "vsat", "lf", "rlf", "cf", "gsw", "vlo", "kc", "isat", "rd", "cd", "vcm", "vos",
                "rlo", "clo", "idd", "ipd", "sif", "tstart", "bwidth", "iassist", "tassist", "cvg", "iloop", "ibal", "cmref",
                "vsense", "tsense", "xop", "xon", "xw"]


def model_card(params, name="lacmixm"):
    return f".model {name} lacmix " + " ".join(f"{k}={params[k]:.8g}" for k in MODEL_PARAMS)


def model_run(bench, name, params, source, tstop, tstart, tmax, save, flo=FLO):
    bench.run(name, f"""
VDD vdd 0 {{vdd}}
VFIX vfix 0 {{vdd}}
VPD pd 0 0
NDUT vdd 0 pd rfp rfn lop lon ifp ifn lacmixm
{model_card(params)}
{source}
XLO lop lon 0 lacmix_losrc alo={ALO} flo={flo}
{FIXTURE}
.control
tran {tmax} {tstop} {tstart} {tmax}
linearize v(rfp) v(rfn) v(ifp) v(ifn) vdd#branch
let isup = vdd#branch
wrdata {name}.txt {save}
.endc""", transistors=False)
    return bench.data(f"{name}.txt")


def model_gain(bench, params, prf=-40.0, frf=FRF, name="model_gain"):
    """The model's gain under the conversion_gain conditions (LO at f_RF - 4 MHz), at an available input power."""
    arf = modelfit.available_emf(prf) / 2
    flo = frf - FIF
    d = model_run(bench, name, params, f"XRF rfp rfn 0 lacmix_rfsrc arf={arf} frf={frf}",
                  "0.6u", "0.1u", GAIN_STEP, "v(rfp) v(rfn) v(ifp) v(ifn) isup", flo=flo)
    t = measure.column(d, "time")
    t0, t1 = 0.1e-6, 0.6e-6
    fif = abs(frf - flo)
    measure.whole_periods(t1 - t0, [frf, flo, fif])
    vrf = measure.amplitude(t, measure.column(d, "v(rfp)") - measure.column(d, "v(rfn)"), frf, t0, t1)
    vif = measure.amplitude(t, measure.column(d, "v(ifp)") - measure.column(d, "v(ifn)"), fif, t0, t1)
    # gain_avail_db as lacmix.post's: referred to one side's EMF amplitude, the voltage a matched load would see
    return measure.db(vif / vrf), measure.db(vif / arf), vif, -measure.mean_over(t, measure.column(d, "isup"), t0, t1)


def model_two_tone(bench, params, tmax, second=True, prf=TWO_TONE_PRF):
    a = modelfit.available_emf(prf) / 2
    f1, f2 = FRF, FRF + 1e6
    source = f"XRF rfp rfn 0 lacmix_rf2src arf={a} f1={f1} f2={f2} on2={1 if second else 0}"
    name = f"model_{'twotone' if second else 'floor'}_{tmax}" + ("" if prf == TWO_TONE_PRF else f"_{prf:g}dbm")
    d = model_run(bench, name, params, source, "1.1u", "0.1u", tmax, "v(rfp) v(rfn) v(ifp) v(ifn)")
    t = measure.column(d, "time")
    t0, t1 = 0.1e-6, 1.1e-6
    vd = measure.column(d, "v(ifp)") - measure.column(d, "v(ifn)")
    vpin = measure.column(d, "v(rfp)") - measure.column(d, "v(rfn)")
    fif = [f1 - FLO, f2 - FLO]
    fim = [2 * fif[0] - fif[1], 2 * fif[1] - fif[0]]
    return dict(fund_v=[measure.amplitude(t, vd, x, t0, t1) for x in fif],
                im3_v=[measure.amplitude(t, vd, x, t0, t1) for x in fim],
                vin_v=[measure.amplitude(t, vpin, x, t0, t1) for x in (f1, f2)], f_if_hz=fif, f_im3_hz=fim)


def cpu_seconds():
    """User and system time of the finished child processes (the ngspice runs) so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    bench = Bench()
    fit = {}
    fit.update(front(bench))
    fit.update(vsat(bench, fit))
    fit.update(lo_port(bench))
    fit.update(split(bench))
    fit.update(back(bench, fit))
    fit.update(power_down(bench))
    spent = cpu_seconds()
    fit.update(bias_wake(bench))
    fit.update(vg_loop(bench, fit))
    fit.update(vg_step(bench, fit))
    fit.update(ota_sense(bench, fit))
    cpu = dict(wake_blocks_s=cpu_seconds() - spent)

    # the switching function: its width at the LO pins from the switches' DC split and the LO's
    # coupling to the gates; its efficiency kc is the conversion that the quad's block run shows,
    # with the fold node's share and the IF load divided out, over what tanh of the model's own LO
    # pin voltage gives (kc < 1: commutation loss; kc > 1: the image-band current that the
    # switches' time-varying input makes, converted as well)
    z_if = abs(modelfit.if_load_z_side(FIF, fit["rd"], fit["cd"]))
    c1 = fit["zt_back"] / (2 * z_if * fit["fold_share"])
    _, v_lo = modelfit.lo_pin_waveform(FLO, ALO, 50.0, fit["rlo"], fit["clo"])
    fit["c1"] = c1
    fit["vlo"] = fit["vlo_gate"] / fit["lo_coupling"]
    fit["kc"] = c1 / modelfit.switching_share(v_lo, fit["vlo"])
    fit["sif"] = 0.0
    params = {k: fit[k] for k in MODEL_PARAMS}

    gain_t = transistor_gain(bench)
    gain_m, gain_m_avail, _, idd_m = model_gain(bench, params)
    error = abs(gain_m - gain_t)

    # noise: the estimate from the blocks' .noise, folded with the model's conversion gain
    nz = noise(bench, fit)
    f_dsb, f_rf, source_if = modelfit.dsb_noise_figure(nz["n_total_rf"], nz["n_source_rf"], bench.temp, nz["n_if"],
                                                       10 ** (gain_m / 20), fit["z_in"])
    # the model's IF noise source: the mixer's own output noise (all but the source's), a white current a pin
    params["sif"] = source_if * (f_dsb - 1) / (2 * z_if ** 2)
    fit["sif"] = params["sif"]

    # the model's wake-up, measured as the wakeup bench measures the transistors'
    spent = cpu_seconds()
    wake, wake_data = model_wake(bench, params)
    cpu["model_wake_s"] = cpu_seconds() - spent

    # two tones into the model, and the numerical floor at the same step control
    for tmax in STEP_CAPS:
        tone = model_two_tone(bench, params, tmax)
        floor = model_two_tone(bench, params, tmax, second=False)["im3_v"]
        above = min(20 * math.log10(p / fl) if fl > 0 else math.inf for p, fl in zip(tone["im3_v"], floor))
        if above >= FLOOR_MARGIN_DB:
            break
    tone.update(prf_dbm=TWO_TONE_PRF, floor_v=floor, step_cap=tmax, im3_above_floor_db=above)

    figures = dict(gain_transistors_db=gain_t, gain_model_db=gain_m, gain_model_avail_db=gain_m_avail, gain_error_db=error,
                   dr7_no_input_network_error_db=abs(gain_m + 20 * math.log10(fit["gm_cell"] / fit["gm_eff"]) - gain_t),
                   dr7_no_fold_tank_error_db=abs(gain_m - 20 * math.log10(fit["fold_share"]) - gain_t),
                   q_in=fit["q_in"], fold_share_db=20 * math.log10(fit["fold_share"]), c1=c1, kc=fit["kc"],
                   vlo_gate_v=fit["vlo_gate"], back_im3_dbc=fit["back_im3_dbc"],
                   front_iip3_dbm=fit["front_iip3_dbm"], nf_rf_db=10 * math.log10(f_rf),
                   model_idd_ma=idd_m * 1e3, transistors_idd_ma=fit["idd"] * 1e3,
                   zin_fit_err_ohm=fit["zin_fit_err_ohm"], gm_fit_err_db=fit["gm_fit_err_db"],
                   im3_above_floor_db=above, wake_us=wake["t_wake_us"], wake_cm_us=wake["t_cm_us"],
                   wake_bias_us=wake["t_bias_us"], bias_block_wake_us=fit["bias_wake_us"], vg_drop_v=fit["xop"],
                   assist_charge_pc=fit["iassist"] * fit["tassist"] * math.log(2) * 1e12)
    if above >= FLOOR_MARGIN_DB:
        figures["iip3_dbm"] = measure.iip3_dbm(TWO_TONE_PRF, tone["fund_v"], tone["im3_v"])
    figures["nf_dsb_db"] = 10 * math.log10(f_dsb)

    record = dict(corner=bench.corner, netlist=bench.netlist_tag(), params=params, figures=figures, twotone=tone,
                  fit={k: (v if not isinstance(v, complex) else [v.real, v.imag]) for k, v in fit.items()},
                  noise=nz, wake=wake, cpu=dict(cpu, bench_s=cpu_seconds()))
    (bench.dir / "fit.json").write_text(json.dumps(record, indent=1) + "\n")
    (bench.dir / f"lacmix_{bench.corner}.model").write_text(
        f"* Generated by model/fit.py (the model bench) at {bench.corner} from its block runs\n" + model_card(params, "lacmix_" + bench.corner) + "\n")

    if bench.sweep:
        rows = ["prf_dbm,gain_db,gain_avail_db,vif_v"]
        for prf in PSWEEP:
            g, ga, vif, _ = model_gain(bench, params, prf=prf, name=f"model_gain_{prf:g}dbm")
            rows.append(f"{prf:g},{g:.6g},{ga:.6g},{vif:.6g}")
        (bench.dir / "model_psweep.csv").write_text("\n".join(rows) + "\n")
        psweep = np.loadtxt(bench.dir / "model_psweep.csv", delimiter=",", skiprows=1, ndmin=2)
        figures["p1db_dbm"] = twotone.p1db_dbm(psweep[:, 0], psweep[:, 1])

        rows = ["frf_hz,gain_db"]
        for frf in np.arange(2.400e9, 2.4801e9, 10e6):
            g = model_gain(bench, params, frf=frf, name=f"model_band_{frf / 1e6:.0f}")[0]
            rows.append(f"{frf:.6g},{g:.6g}")
        (bench.dir / "model_band.csv").write_text("\n".join(rows) + "\n")

        rows = ["prf_dbm,fund_lo_v,fund_hi_v,im3_lo_v,im3_hi_v"]
        for prf in TWO_TONE_SWEEP:
            run = tone if prf == TWO_TONE_PRF else model_two_tone(bench, params, tone["step_cap"], prf=prf)
            rows.append(f"{prf:g}," + ",".join(f"{v:.6g}" for v in run["fund_v"] + run["im3_v"]))
        (bench.dir / "model_twotone.csv").write_text("\n".join(rows) + "\n")

        t = measure.column(wake_data, "time")
        cm = 0.5 * (measure.column(wake_data, "v(ifp)") + measure.column(wake_data, "v(ifn)"))
        rows = ["time_s,if_cm_v"] + [f"{x - WAKE_RELEASE:.6g},{y:.6g}" for x, y in zip(t, cm)]
        (bench.dir / "model_wake.csv").write_text("\n".join(rows) + "\n")

    for name in ("gain_transistors_db", "gain_model_db", "gain_error_db", "dr7_no_input_network_error_db",
                 "dr7_no_fold_tank_error_db", "q_in", "fold_share_db", "c1", "kc", "vlo_gate_v", "front_iip3_dbm",
                 "back_im3_dbc", "nf_rf_db",
                 "model_idd_ma", "transistors_idd_ma", "zin_fit_err_ohm", "gm_fit_err_db", "im3_above_floor_db",
                 "bias_block_wake_us", "assist_charge_pc", "vg_drop_v", "wake_bias_us", "wake_cm_us", "wake_us"):
        say(name, figures[name])
    if "p1db_dbm" in figures:
        say("p1db_dbm", figures["p1db_dbm"])
    if "iip3_dbm" in figures:
        say("iip3_dbm", figures["iip3_dbm"])
    else:
        print(f"note: the model's third-order products stand {above:.3g} dB over the numerical floor at a {tmax} step cap, "
              f"under {FLOOR_MARGIN_DB} dB: no iip3_dbm")
    print("note: nf_dsb_db is an estimate from .noise on the blocks with the LO static, one switch pair on")
    say("nf_dsb_db", figures["nf_dsb_db"])


if __name__ == "__main__":
    try:
        main()
    except (FitError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
