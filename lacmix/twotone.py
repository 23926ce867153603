# ----------------------------------------------------------------------------
# twotone.py   two-tone intercepts and compression point
# ----------------------------------------------------------------------------
"""IIP3, IIP2 and P1dB of the transistor mixer from its run folders.

    python3 -m lacmix.twotone [RUN_FOLDER]               post of benches/tb_twotone.sp
    python3 -m lacmix.twotone TWO_TONE_FOLDER FLOOR_FOLDER   products over the numerical floor
    python3 -m lacmix.twotone --p1db DIR                 P1dB of a gain power sweep, per corner

IIP3 is taken from the larger third-order product and the fundamental beside it,
referred to the available power of one tone. IIP2 is taken from the 1 MHz beat
against the mean of the two fundamentals. With two tones the IF common mode also
carries the beat, so cm_drift_mv there holds part of it as well as any drift.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, post
from .measure import MeasureError
from .post import need, note, say

# products over the one-tone bins
FLOOR_MARGIN_DB = 30.0
# gain drop of the compression point
COMPRESSION_DB = 1.0


def frequencies(values):
    """The RF tones, the LO, the IF tones and the third-order products of a two-tone run, in Hz."""
    flo, f1, f2 = need(values, "flo_hz"), need(values, "frf1_hz"), need(values, "frf2_hz")
    fif1, fif2 = abs(f1 - flo), abs(f2 - flo)
    if not 0 < fif1 < fif2:
        raise MeasureError(f"the IF tones ({fif1:g}, {fif2:g} Hz) must be distinct, the first the lower")
    im_lo, im_hi = 2 * fif1 - fif2, 2 * fif2 - fif1
    if im_lo <= 0:
        raise MeasureError(f"the lower third-order product lies at {im_lo:g} Hz: the tones are too far apart for this IF")
    beat = fif2 - fif1
    if beat in (im_lo, fif1):
        raise MeasureError(f"the second-order beat at {beat:g} Hz falls on another tone's bin")
    return {"rf1": f1, "rf2": f2, "lo": flo, "if1": fif1, "if2": fif2, "im_lo": im_lo, "im_hi": im_hi, "im2": beat}


def iip3_dbm(prf, fund_lo, fund_hi, im3_lo, im3_hi):
    """The intercept from the larger product and its neighbouring fundamental, referred to prf (lacmix.measure)."""
    return measure.iip3_dbm(prf, [fund_lo, fund_hi], [im3_lo, im3_hi])


def iip2_dbm(prf, fund_lo, fund_hi, im2):
    """The second-order intercept, prf + (fund - IM2) in dB, with the two tones' mean as the fundamental."""
    if not (fund_lo > 0 and fund_hi > 0 and im2 > 0):
        raise MeasureError("a two-tone run needs positive tone amplitudes")
    return prf + measure.db(0.5 * (fund_lo + fund_hi) / im2)


class Run:
    """One two-tone run folder: its echoed parameters and the DFT amplitudes over its window."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.values = post.log_values(self.folder)
        self.prf = need(self.values, "prf_dbm")
        self.tone2 = need(self.values, "tone2")
        self.tmax = need(self.values, "tmax_s")
        self.f = frequencies(self.values)
        self.tran = post.Tran(self.folder, "tran.txt", self.values)
        measure.whole_periods(self.tran.window, [self.f["rf1"], self.f["rf2"], self.f["lo"], self.f["if1"],
                                                 self.f["if2"], self.f["im_lo"], self.f["im_hi"], self.f["im2"]])
        t = self.tran
        self.vif = t.v("v(ifp)") - t.v("v(ifn)")
        self.vin = t.v("v(rfp)") - t.v("v(rfn)")

    def if_amplitude(self, key):
        return self.tran.amplitude(self.vif, self.f[key])

    def rf_amplitude(self, key):
        return self.tran.amplitude(self.vin, self.f[key])

    @property
    def two_tones(self):
        if self.tone2 not in (0.0, 1.0):
            raise MeasureError(f"tone2 = {self.tone2:g}: the second tone is either on (1) or off (0)")
        return self.tone2 == 1.0


def bench_twotone(folder):
    run = Run(folder)
    good = post.settled(run.tran)
    say("prf_dbm", run.prf)
    say("tmax_ps", run.tmax * 1e12)
    fund_lo, vin_lo = run.if_amplitude("if1"), run.rf_amplitude("rf1")
    say("fund_lo_v", fund_lo)
    say("vin_lo_v", vin_lo)
    lo, hi = run.if_amplitude("im_lo"), run.if_amplitude("im_hi")
    if not run.two_tones:
        say("floor_lo_v", lo)
        say("floor_hi_v", hi)
        return
    fund_hi, vin_hi = run.if_amplitude("if2"), run.rf_amplitude("rf2")
    say("fund_hi_v", fund_hi)
    say("vin_hi_v", vin_hi)
    say("im3_lo_v", lo)
    say("im3_hi_v", hi)
    im2 = run.if_amplitude("im2")
    say("im2_v", im2)
    if good:
        say("iip3_dbm", iip3_dbm(run.prf, fund_lo, fund_hi, lo, hi))
        say("iip2_dbm", iip2_dbm(run.prf, fund_lo, fund_hi, im2))


def im3_above_floor_db(two_tone_folder, floor_folder):
    """(margin in dB, [(label, product, floor) per side]): the smaller product-over-floor ratio."""
    run, floor = Run(two_tone_folder), Run(floor_folder)
    if not run.two_tones:
        raise MeasureError(f"{two_tone_folder} is a one-tone run (tone2 = 0), not a two-tone run")
    if floor.two_tones:
        raise MeasureError(f"{floor_folder} is a two-tone run, not a floor run (tone2 = 0)")
    for key in ("flo_hz", "frf1_hz", "frf2_hz", "prf_dbm", "tmax_s", "vdd_v"):
        a, b = need(run.values, key), need(floor.values, key)
        if not math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15):
            raise MeasureError(f"the two runs differ in {key} ({a:g}, {b:g}): the floor is not this run's")
    sides = []
    for label, key in (("lo", "im_lo"), ("hi", "im_hi")):
        sides.append((label, run.if_amplitude(key), floor.if_amplitude(key)))
    margins = []
    for label, product, bin_ in sides:
        if not bin_ > 0:
            raise MeasureError(f"the floor run's {label} bin is {bin_}: no ratio")
        margins.append(measure.db(product / bin_))
    return min(margins), sides


# ----------------------------------------------------------------------------
# Power sweep
# ----------------------------------------------------------------------------

def p1db_dbm(powers, gains, drop=COMPRESSION_DB):
    """The input power at which the gain first falls `drop` dB under its value at the lowest power.

    Linear interpolation of the gain in dB against the power in dBm between the last point above
    the line and the first point on or under it; raises where the sweep never reaches the line.
    """
    powers, gains = np.asarray(powers, float), np.asarray(gains, float)
    if powers.ndim != 1 or powers.shape != gains.shape or len(powers) < 2:
        raise MeasureError("P1dB needs a gain at each of at least two powers")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise MeasureError("a power or a gain of the sweep is not finite")
    order = np.argsort(powers)
    powers, gains = powers[order], gains[order]
    if np.any(np.diff(powers) <= 0):
        raise MeasureError("a power stands twice in the sweep")
    line = gains[0] - drop
    under = np.nonzero(gains <= line)[0]
    if not len(under):
        raise MeasureError(f"the gain stays within {drop:g} dB of its {powers[0]:g} dBm value up to {powers[-1]:g} dBm:"
                           " P1dB lies above the sweep")
    k = under[0]
    if k == 0:
        raise MeasureError("the lowest power is its own reference")
    fraction = (gains[k - 1] - line) / (gains[k - 1] - gains[k])
    return float(powers[k - 1] + fraction * (powers[k] - powers[k - 1]))


def sweep_point(folder):
    """One run folder of the gain bench (lacmix.post's gain_run), which must print gain_avail_db."""
    point = post.gain_run(folder)
    if "gain_avail_db" not in point["figures"]:
        raise MeasureError(f"{point['folder'] / 'post.log'} holds no gain_avail_db")
    return point


def corner_of(folder):
    """The corner that names a sweep's run folder (CORNER_frf_..., CORNER_prf_...)."""
    name = Path(folder).name
    cuts = [name.find(key) for key in ("_frf_", "_prf_") if key in name]
    if not cuts:
        raise MeasureError(f"{folder}: no _frf_ or _prf_ in the run folder's name, so no corner")
    return name[:min(cuts)]


def sweeps(directory):
    """{corner: the points of its sweep, by power}, from DIR/spec/gain/*/."""
    folders = sorted(p for p in (Path(directory) / "spec" / "gain").glob("*") if p.is_dir())
    groups = {}
    for folder in folders:
        groups.setdefault(corner_of(folder), []).append(folder)
    if not groups:
        raise MeasureError(f"{directory}/spec/gain holds no run folders")
    result = {}
    for corner, members in groups.items():
        if len(members) < 2:
            raise MeasureError(f"{directory}/spec/gain holds {len(members)} run folder at {corner}, not a sweep")
        points = sorted((sweep_point(f) for f in members), key=lambda p: p["prf"])
        if len({p["frf"] for p in points}) != 1:
            raise MeasureError(f"the sweep's runs at {corner} are at different RF frequencies")
        result[corner] = points
    return result


def sweep(directory):
    """The points of a one-corner sweep."""
    groups = sweeps(directory)
    if len(groups) != 1:
        raise MeasureError(f"{directory} holds sweeps at {len(groups)} corners, not one")
    return next(iter(groups.values()))


def report_p1db(directory):
    groups = sweeps(directory)
    for corner, points in groups.items():
        report_corner(corner, points, suffix="" if len(groups) == 1 else f"_{corner}")


def report_corner(corner, points, suffix):
    print(f"# {corner}")
    print(f"{'prf_dbm':>8} {'gain_db':>9} {'gain_avail_db':>14} {'cm_drift_mv':>12}  folder")
    for p in points:
        fig = p["figures"]
        gain = f"{fig['gain_db']:9.4f}" if "gain_db" in fig else f"{'-':>9}"
        drift = f"{fig['cm_drift_mv']:12.4g}" if "cm_drift_mv" in fig else f"{'-':>12}"
        print(f"{p['prf']:8g} {gain} {fig['gain_avail_db']:14.4f} {drift}  {p['folder'].name}")
        for text in p["notes"]:
            print(f"#   {p['prf']:g} dBm: {text}")
    powers = [p["prf"] for p in points]
    say(f"frf_hz{suffix}", points[0]["frf"])
    # The compression row's gain is the pin-referred gain_db; the available gain's point is printed beside it.
    if all("gain_db" in p["figures"] for p in points):
        say(f"p1db_dbm{suffix}", p1db_dbm(powers, [p["figures"]["gain_db"] for p in points]))
    else:
        note(f"gain_db is missing at some powers at {corner} (unsettled runs): no p1db_dbm")
    say(f"p1db_avail_dbm{suffix}", p1db_dbm(powers, [p["figures"]["gain_avail_db"] for p in points]))


USAGE = ("usage: python3 -m lacmix.twotone [RUN_FOLDER]\n"
         "       python3 -m lacmix.twotone TWO_TONE_FOLDER FLOOR_FOLDER\n"
         "       python3 -m lacmix.twotone --p1db DIR")


def main(argv):
    args = argv[1:]
    try:
        if args[:1] == ["--p1db"]:
            if len(args) != 2 or not Path(args[1]).is_dir():
                print(USAGE, file=sys.stderr)
                return 2
            report_p1db(args[1])
            return 0
        if len(args) == 2:
            for folder in args:
                if not Path(folder).is_dir():
                    print(f"error: no run folder {folder}", file=sys.stderr)
                    return 2
            margin, sides = im3_above_floor_db(*args)
            for label, product, floor in sides:
                say(f"im3_{label}_v", product)
                say(f"floor_{label}_v", floor)
            say("im3_above_floor_db", margin)
            if margin < FLOOR_MARGIN_DB:
                print(f"error: the products stand {margin:.3g} dB above the numerical floor, under {FLOOR_MARGIN_DB:g} dB:"
                      " tighten the step cap", file=sys.stderr)
                return 1
            return 0
        if len(args) > 1:
            print(USAGE, file=sys.stderr)
            return 2
        raw = args[0] if args else os.environ.get("SIGNOFF_DIR", "")
        if not raw or not Path(raw).is_dir():
            print(f"error: no run folder ({raw!r}); set SIGNOFF_DIR or name it", file=sys.stderr)
            return 2
        bench_twotone(Path(raw))
        return 0
    except MeasureError as error:
        print(f"error: twotone: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
