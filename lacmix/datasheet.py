# ----------------------------------------------------------------------------
# datasheet.py   the datasheet from recorded sign-off and datasheet runs
# ----------------------------------------------------------------------------
"""Writes doc/datasheet.md and doc/ds_*.png from runs already made; it runs no simulation.

    python3 -m lacmix.datasheet [--signoff DIR] [--core DIR] [--datasheet DIR] [--out DIR] [--partial]

A missing or unreadable input makes it exit 1 naming the file, and nothing is written.
With --partial it writes what it can, marked INCOMPLETE, and still exits 1.
"""

import argparse
import csv
import io
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure, post, twotone
from .measure import MeasureError

ROOT             = Path(__file__).parent.parent
LIMITS           = ROOT / "signoff" / "lacmix.limits.toml"
PROJECT          = ROOT / "signoff" / "lacmix.toml"
DATASHEET_CONFIG = ROOT / "datasheet" / "lacmix_datasheet.toml"
LEF              = ROOT / "lef" / "lacmix_core.lef"
CORE_PICTURE     = ROOT / "doc" / "layout_lacmix_core.png"

DPI              = 100
PNG_LIMIT        = 150_000
FRF_TYP          = 2.454e9
MODEL_WAKE       = "wake_us"
PSWEEPS          = ("psweep", "psweep_slow")
WAKE_AGREEMENT   = 0.20

SIGNOFF_RUN      = "`signoff run signoff/lacmix.toml`"
CORE_RUN         = "`signoff run signoff/lacmix_core.toml`"


class Missing(Exception):
    """An input the datasheet needs is absent or unreadable; the message names the file."""


# ----------------------------------------------------------------------------
# Reading runs
# ----------------------------------------------------------------------------

def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path}: no such file")
    return path


def read_log(path):
    return post.post_log(need_file(path))


def log_value(values, name, path):
    if name not in values:
        raise Missing(f"{path}: no {name}")
    return values[name]


def drawn_cells():
    cells = tomllib.loads(PROJECT.read_text()).get("cell", [])
    return {cell["name"] for cell in cells if cell.get("extracted")}


def run_netlist(folder):
    """(tag, words) of one run, read from its cells.spice."""
    path = need_file(Path(folder) / "cells.spice")
    text = path.read_text(errors="replace")
    present = {name.lower() for name in re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", text)}
    extracted = {name.lower() for name in re.findall(r"(?m)^\*\s*(\S+), extracted by the project\s*$", text)}
    if not present:
        # the cmloop deck includes the core's extraction cut open at VG itself
        deck = Path(folder) / "run.sp"
        if deck.is_file() and re.search(r"(?mi)^\s*\.subckt\s+lacmix_core_open\s", deck.read_text(errors="replace")):
            return "extracted", "drawn core extracted, cut open at VG"
        raise Missing(f"{path}: no .subckt, so no cell to tag")
    if extracted - present:
        raise Missing(f"{path}: the header names {', '.join(sorted(extracted - present))} as extracted "
                      "but holds no such subcircuit")
    drawn = drawn_cells() & present
    others = sorted(present - drawn)
    if drawn and drawn <= extracted:
        plain = [{"lacmix_bias": "bias", "lacmix_ifload": "IF load"}.get(c, c) for c in others]
        return "extracted", "drawn core extracted" + (f", {' and '.join(plain)} schematic" if plain else "")
    if drawn:
        return "schematic", f"{', '.join(sorted(drawn - extracted))} on the schematic"
    return "schematic", f"{', '.join(others)} alone"


def one_tag(folders):
    """The tag shared by every run folder given; runs of different netlists are an error."""
    tags = {run_netlist(folder) for folder in folders}
    if not tags:
        raise Missing("no run folder to tag")
    if len(tags) > 1:
        raise Missing(f"the runs {', '.join(str(f) for f in folders)} hold different netlists "
                      f"({'; '.join(sorted(t[1] for t in tags))})")
    return tags.pop()


def read_csv(path, columns):
    """{column: array} of a CSV with a header row; '#' lines are comments."""
    path = need_file(path)
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise Missing(f"{path}: no rows")
    out = {}
    for name in columns:
        if name not in rows[0]:
            raise Missing(f"{path}: no column {name}")
        try:
            out[name] = np.array([float(row[name]) for row in rows])
        except (TypeError, ValueError):
            raise Missing(f"{path}: a value of {name} is not a number") from None
        if not np.all(np.isfinite(out[name])):
            raise Missing(f"{path}: a value of {name} is not finite")
    return out


def read_fit(path):
    path = need_file(path)
    try:
        fit = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise Missing(f"{path}: not JSON ({error})") from None
    for key in ("corner", "netlist", "params", "figures"):
        if key not in fit:
            raise Missing(f"{path}: no {key}")
    return fit


def fit_figure(fit, name, path):
    value = fit["figures"].get(name)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Missing(f"{path}: figures has no finite {name}")
    return float(value)


def read_values(path):
    """{(row, corner): [(conditions, value, unit, where)]} from a signoff values.csv."""
    path = need_file(path)
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise Missing(f"{path}: not a values.csv (columns row,where,value,unit,netlist)")
        for line in reader:
            place = line["where"].split(",")[0].split()
            if not place:
                raise Missing(f"{path}: a row of {line['row']} has no corner")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise Missing(f"{path}: {line['row']} at {line['where']}: {line['value']!r} is not a number") from None
            found.setdefault((line["row"], place[0]), []).append((tuple(place[1:]), value, line["unit"], line["where"]))
    return found


def spec_rows():
    """The corners, and the specification's rows then the project's, each with its source."""
    spec = tomllib.loads(LIMITS.read_text())
    own = tomllib.loads(PROJECT.read_text()).get("spec", [])
    return spec["corner"], ([dict(row, source="specification") for row in spec["spec"]] +
                            [dict(row, source="project") for row in own])


def datasheet_corners():
    return {corner["name"]: corner for corner in tomllib.loads(DATASHEET_CONFIG.read_text()).get("corner", [])}


def folders_under(base, pattern, what):
    found = sorted(p for p in Path(base).glob(pattern) if p.is_dir())
    if not found:
        raise Missing(f"{Path(base) / pattern}: no run folder ({what})")
    return found


def only_folder(base, pattern, what):
    found = folders_under(base, pattern, what)
    if len(found) > 1:
        raise Missing(f"{Path(base) / pattern}: {len(found)} folders ({what}), expected one")
    return found[0]


def corner_of(folder):
    """The corner that names a run folder (CORNER, CORNER_frf_..., CORNER_prf_..., CORNER_sample_N...)."""
    name = Path(folder).name
    cuts = [name.find(key) for key in ("_frf_", "_prf_", "_sample_", "_tmax_", "_sweep_") if key in name]
    return name[:min(cuts)] if cuts else name


# ----------------------------------------------------------------------------
# The LEF abstract
# ----------------------------------------------------------------------------

def read_lef(path=LEF):
    """(width, height, {pin: (direction, use, layer, side, rect)}) of the core's LEF."""
    text = need_file(path).read_text()
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not size:
        raise Missing(f"{path}: no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    pins = {}
    for name, body in re.findall(r"(?ms)^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text):
        direction = re.search(r"DIRECTION\s+(\w+)", body)
        use = re.search(r"USE\s+(\w+)", body)
        layer = re.search(r"LAYER\s+(\w+)", body)
        rect = re.search(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", body)
        if not (direction and layer and rect):
            raise Missing(f"{path}: pin {name} has no DIRECTION, LAYER or RECT")
        box = tuple(float(v) for v in rect.groups())
        pins[name] = (direction.group(1), use.group(1) if use else "SIGNAL", layer.group(1), side(box, width, height), box)
    if not pins:
        raise Missing(f"{path}: no PIN")
    return width, height, pins


def side(box, width, height):
    """The edge a pin's shape touches, or 'ring' where it runs along the bottom inside the edge."""
    x0, y0, x1, y1 = box
    edges = [("bottom", y0 <= 0.0), ("top", y1 >= height), ("left", x0 <= 0.0), ("right", x1 >= width)]
    touched = [name for name, hit in edges if hit]
    if touched:
        return touched[0]
    return "inside"


PIN_USE = {
    "VDD":  ("supply, 0.9-1.1 V",                    "supply; fold inductors LFA and LFB return here"),
    "VDDB": ("supply, 0.9-1.1 V",                    "VDD (the bias cell's own supply pin)"),
    "VSS":  ("ground",                               "ground; degeneration inductors LS return here"),
    "PD":   ("CMOS, VDD-referred",                   "power-down, asserted high"),
    "GP":   ("RF, DC gate bias set on the core",     "gate inductor LG from RFP"),
    "GN":   ("RF, DC gate bias set on the core",     "gate inductor LG from RFN"),
    "SP":   ("RF, DC at VSS through LS",             "degeneration inductor LS to VSS"),
    "SN":   ("RF, DC at VSS through LS",             "degeneration inductor LS to VSS"),
    "DP":   ("RF, DC at VDD through LFA",            "fold inductor LFA to VDD"),
    "DN":   ("RF, DC at VDD through LFA",            "fold inductor LFA to VDD"),
    "SBP":  ("RF, DC under VDD by LFB's loss",       "fold inductor LFB to VDD"),
    "SBN":  ("RF, DC under VDD by LFB's loss",       "fold inductor LFB to VDD"),
    "LOP":  ("LO, 0 dBm from 100 ohm differential",  "LO source, ac-coupled on the core"),
    "LON":  ("LO, 0 dBm from 100 ohm differential",  "LO source, ac-coupled on the core"),
    "IFP":  ("IF, common mode 0.15-0.39 V",          "IF amplifier input"),
    "IFN":  ("IF, common mode 0.15-0.39 V",          "IF amplifier input"),
}


# ----------------------------------------------------------------------------
# Context
# ----------------------------------------------------------------------------

class Context:
    def __init__(self, signoff, core, datasheet, out, partial=False):
        self.signoff, self.core = Path(signoff), Path(core)
        self.datasheet, self.out, self.partial = Path(datasheet), Path(out), partial
        self.missing = []
        self.corner_list, self.rows = spec_rows()
        self.corners = [c["name"] for c in self.corner_list]
        self.figures = []
        self._values = {}

    def values(self, which="signoff"):
        if which not in self._values:
            base = self.signoff if which == "signoff" else self.core
            self._values[which] = read_values(base / "spec" / "values.csv")
        return self._values[which]

    def fit(self, corner):
        path = self.signoff / "spec" / "model" / corner / "fit.json"
        return read_fit(path), path

    def part(self, function, *args):
        """A part's result, or None with the reason listed where its input is missing."""
        try:
            return function(*args)
        except (Missing, MeasureError, OSError) as error:
            self.missing.append(str(error))
            return None


# ----------------------------------------------------------------------------
# Measurements from the datasheet runs
# ----------------------------------------------------------------------------

def gain_runs(folder):
    """[point] of every gain run under FOLDER/spec/gain/, each lacmix.post's gain_run with its corner."""
    base = Path(folder) / "spec" / "gain"
    runs = folders_under(base, "*", "gain runs")
    out = []
    for run in runs:
        point = post.gain_run(run)
        log_value(point["figures"], "gain_avail_db", run / "post.log")
        point["corner"] = corner_of(run)
        out.append(point)
    return out


def p1db_dbm(powers, gains):
    """(P1dB in dBm or None, words): lacmix.twotone's p1db_dbm over the settled runs (gain not None)."""
    order = np.argsort(powers)
    p = [float(powers[i]) for i in order]
    g = [gains[i] for i in order]
    if len(p) < 2:
        raise MeasureError("a power sweep needs at least two points")
    if g[0] is None:
        raise MeasureError(f"the run at the lowest power ({p[0]:g} dBm) is unsettled: no reference gain")
    settled = next((i for i, gain in enumerate(g) if gain is None), len(g))
    try:
        value = twotone.p1db_dbm(p[:settled], g[:settled])
    except MeasureError:
        if settled < len(g):
            return None, f"not reached up to {p[settled - 1]:g} dBm (the run at {p[settled]:g} dBm is unsettled)"
        return None, f"not reached up to {p[-1]:g} dBm"
    k = next(i for i in range(1, settled) if p[i] >= value)
    return value, f"between {p[k - 1]:g} and {p[k]:g} dBm"


def psweep(ctx):
    """{corner: (points by power, P1dB, words)} of the power sweeps, fast and slow corners."""
    groups = {}
    for sweep in PSWEEPS:
        found = {}
        for point in gain_runs(ctx.datasheet / sweep):
            found.setdefault(point["corner"], []).append(point)
        for corner, points in found.items():
            if corner in groups:
                raise Missing(f"{ctx.datasheet / sweep}: {corner} stands in two power sweeps")
            groups[corner] = points
    out = {}
    for corner in ctx.corners:
        if corner not in groups:
            raise Missing(f"{ctx.datasheet}: no power sweep run at {corner} in {' or '.join(PSWEEPS)}")
        points = sorted(groups[corner], key=lambda p: p["prf"])
        p1, how = p1db_dbm([p["prf"] for p in points], [p["figures"].get("gain_db") for p in points])
        out[corner] = (points, p1, how)
    return out


def supply_current_ma(point):
    """Mean supply current of one gain run over its window (the deck's isup column)."""
    folder = point["folder"]
    values = post.log_values(folder)
    data = measure.read_wrdata(need_file(folder / "tran.txt"))
    t = measure.column(data, "time", folder / "tran.txt")
    isup = measure.column(data, "isup", folder / "tran.txt")
    stop, window = log_value(values, "tstop_s", folder / "run.log"), log_value(values, "window_s", folder / "run.log")
    return abs(measure.mean_over(t, isup, stop - window, stop)) * 1e3


def two_tone_levels(folder, corner):
    """[(prf, fundamental, product, iip3, iip2 or None, run folder)] of a two-tone run at three levels."""
    out = []
    for run in folders_under(Path(folder) / "spec" / "twotone", f"{corner}_prf_*", f"two-tone runs at {corner}"):
        values, _ = read_log(run / "post.log")
        log = run / "post.log"
        fund = [log_value(values, n, log) for n in ("fund_lo_v", "fund_hi_v")]
        im3 = [log_value(values, n, log) for n in ("im3_lo_v", "im3_hi_v")]
        side = measure.intercept_side(im3)
        out.append((log_value(values, "prf_dbm", log), fund[side], im3[side], log_value(values, "iip3_dbm", log),
                    values.get("iip2_dbm"), run))
    if len(out) < 3:
        raise Missing(f"{folder}: {len(out)} two-tone levels at {corner}, three are needed for the slope")
    return sorted(out)


def im3_slope(levels):
    """Slope of the product against the tone power (dB per dB), a least-squares line."""
    prf = np.array([level[0] for level in levels])
    product = np.array([measure.db(level[2]) for level in levels])
    return float(np.polyfit(prf, product, 1)[0])


def floor_margin(ctx, corner):
    path = need_file(ctx.datasheet / f"floor_{corner}" / "margin.txt")
    values = post.echoed(path)
    return log_value(values, "im3_above_floor_db", path)


def iip2_seeds(ctx):
    """[(seed, iip2 dBm)] of the mismatch seeds at tt."""
    runs = folders_under(ctx.datasheet / "iip2" / "spec" / "twotone", "tt*sample*", "IIP2 seeds")
    out = []
    for run in runs:
        values, _ = read_log(run / "post.log")
        seed = re.search(r"sample_(\d+)", run.name)
        out.append((int(seed.group(1)), log_value(values, "iip2_dbm", run / "post.log")))
    return sorted(out), runs


def model_folder(ctx):
    return only_folder(ctx.datasheet / "model" / "spec" / "model", "tt*", "the model run at tt")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def fmt(value, digits=3):
    if value is None:
        return ""
    return f"{value:.{digits}g}"


def limit_text(row):
    parts = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    return " and ".join(p for p in parts if p)


def row_values(ctx, row):
    """(min, typ, max, conditions) of a signoff row over its corners; typ is tt at 2.454 GHz."""
    bench, figure = row["figure"].split(".", 1)
    found = []
    if bench == "model":
        for corner in ctx.corners:
            fit, path = ctx.fit(corner)
            found.append((corner, (), fit_figure(fit, figure, path)))
        tag = "model"
    else:
        values = ctx.values()
        folders = []
        for corner in ctx.corners:
            for conditions, value, unit, where in values.get((row["name"], corner), []):
                if unit != row.get("unit", unit):
                    raise Missing(f"{ctx.signoff / 'spec' / 'values.csv'}: {row['name']} at {corner} in {unit}")
                found.append((corner, conditions, value))
                if row.get("samples"):
                    folders += folders_under(ctx.signoff / "spec" / bench, f"{corner}_sample_*", f"{row['name']} seeds")
                else:
                    name = corner + "".join("_" + c.replace("=", "_") for c in conditions)
                    folders.append(ctx.signoff / "spec" / bench / name)
        if not found:
            raise Missing(f"{ctx.signoff / 'spec' / 'values.csv'}: no value of {row['name']}")
        tag = one_tag(folders)[0]
    numbers = [v for _, _, v in found]
    at_tt = [(c, v) for corner, c, v in found if corner == "tt"]
    typ = None
    if at_tt:
        typical = [v for c, v in at_tt if not c or f"frf={FRF_TYP}" in c]
        typ = typical[0] if typical else at_tt[0][1]
    corners = sorted({corner for corner, _, _ in found}, key=ctx.corners.index)
    if len(corners) == 1 and corners[0] != "tt":
        single = numbers[0]
        return (single, None, None) if "min" in row else (None, None, single), corners, tag
    return (min(numbers), typ, max(numbers)), corners, tag


SPEC_TITLES = {
    "conversion_gain":   ("Conversion voltage gain", "f_RF 2.40, 2.454, 2.48 GHz, RF -40 dBm"),
    "compression":       ("Gain drop at -14 dBm", "f_RF 2.454 GHz, against -40 dBm"),
    "rf_match":          ("RF port S11", "2.40-2.48 GHz, LO static in balance"),
    "if_offset":         ("IF offset, sigma", "40 mismatch seeds, LO running"),
    "wake_up":           ("Wake-up time", "from PD release, LO running"),
    "cm_phase_margin":   ("Common-mode loop phase margin", "LO static in balance"),
    "active_power":      ("Active supply power", "LO running, RF -40 dBm"),
    "powerdown_current": ("Power-down supply current", "PD asserted, LO stopped"),
    "model_agreement":   ("Model gain error", "model against transistors, 2.454 GHz"),
    "iip3":              ("IIP3, model", "two tones at -30 dBm, 1 MHz apart"),
    "noise_figure":      ("Noise figure, DSB (estimate)", "model, .noise"),
}


def characteristics(ctx):
    """The electrical characteristics table, and the notes under it."""
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |",
             "|---|---|---|---|---|---|---|---|"]

    def add(parameter, conditions, low, typ, high, unit, limit, source):
        lines.append(f"| {parameter} | {conditions} | {fmt(low)} | {fmt(typ)} | {fmt(high)} | {unit} | {limit} | {source} |")

    for row in ctx.rows:
        if row["source"] != "specification":
            continue
        title, conditions = SPEC_TITLES.get(row["name"], (row["name"], ""))
        try:
            (low, typ, high), corners, tag = row_values(ctx, row)
        except (Missing, MeasureError) as error:
            ctx.missing.append(str(error))
            add(title, conditions, None, None, None, row.get("unit", ""), limit_text(row), "not read")
            continue
        where = conditions + ("; " if conditions else "") + (", ".join(corners) if len(corners) < len(ctx.corners) else "every corner")
        stretch = " (stretch)" if row.get("stretch") else ""
        add(title + stretch, where, low, typ, high, row.get("unit", ""), limit_text(row), f"{tag}, sign-off run")

    sweep = ctx.part(psweep, ctx)
    if sweep:
        p1 = {corner: value for corner, (_, value, _) in sweep.items()}
        reached = [v for v in p1.values() if v is not None]
        tag = one_tag([p["folder"] for points, _, _ in sweep.values() for p in points])[0]
        beyond = "; ".join(f"{c} {how}" for c, (_, value, how) in sweep.items() if value is None)
        add("Input P1dB", "f_RF 2.454 GHz, every corner" + (f"; {beyond}" if beyond else ""), min(reached) if reached else None, p1.get("tt"),
            max(reached) if reached else None, "dBm", "", f"{tag}, datasheet runs psweep and psweep_slow")
        currents = ctx.part(lambda: {c: supply_current_ma(points[0]) for c, (points, _, _) in sweep.items()})
    if sweep and currents:
        add("Supply current", f"LO running, RF {sweep['tt'][0][0]['prf']:g} dBm, every corner", min(currents.values()),
            currents.get("tt"), max(currents.values()), "mA", "", f"{tag}, datasheet runs psweep and psweep_slow")

    for corner in ("tt", ctx.worst_iip3):
        levels = ctx.part(two_tone_levels, ctx.datasheet / f"twotone_{corner}", corner)
        if levels:
            tag = one_tag([level[5] for level in levels])[0]
            iip3 = [level[3] for level in levels]
            middle = min(levels, key=lambda level: abs(level[0] + 30))[3]
            powers = "/".join(f"{level[0]:g}" for level in levels)
            typ, low, high = (middle, min(iip3), max(iip3)) if corner == "tt" else (None, min(iip3), max(iip3))
            add(f"IIP3, transistors, {corner}", f"tones {powers} dBm, 2.454/2.455 GHz", low, typ, high, "dBm", "",
                f"{tag}, datasheet run twotone_{corner}")

    seeds = ctx.part(iip2_seeds, ctx)
    if seeds:
        values = [v for _, v in seeds[0]]
        tag = one_tag(seeds[1])[0]
        add("IIP2, 1 MHz beat", f"tt, {len(values)} mismatch seeds, tones -30 dBm", min(values), float(np.median(values)),
            max(values), "dBm", "", f"{tag}, datasheet run iip2")

    for title, row_name in (("Power-down current, LO running", "pd_lo_current"), ("Bias start-up current", "bias_startup")):
        row = next(r for r in ctx.rows if r["name"] == row_name)
        result = ctx.part(row_values, ctx, row)
        if result:
            (low, typ, high), corners, tag = result
            add(title, ", ".join(corners), low, typ, high, row["unit"], limit_text(row), f"{tag}, sign-off run")

    core = ctx.part(core_current, ctx)
    if core:
        add("Core supply current, LO static", "every corner", *core, "mA", "", "extracted, core sign-off run")
    width, height, _ = read_lef()
    add("Core area", "drawn core lacmix_core", None, width * height / 1e6, None, "mm2", "",
        f"LEF abstract, {width:g} x {height:g} um")
    return "\n".join(lines)


def core_current(ctx):
    values = ctx.values("core")
    found = {corner: values[("core_supply_current", corner)][0][1]
             for corner in ctx.corners if ("core_supply_current", corner) in values}
    if not found:
        raise Missing(f"{ctx.core / 'spec' / 'values.csv'}: no core_supply_current")
    return min(found.values()), found.get("tt"), max(found.values())


def project_table(ctx):
    lines = ["| Row | About | Min | Typ | Max | Unit | Limit | Source |", "|---|---|---|---|---|---|---|---|"]
    for row in ctx.rows:
        if row["source"] != "project":
            continue
        try:
            (low, typ, high), corners, tag = row_values(ctx, row)
        except (Missing, MeasureError) as error:
            ctx.missing.append(str(error))
            lines.append(f"| {row['name']} | {row.get('about', '')} |  |  |  | {row.get('unit', '')} | {limit_text(row)} | not read |")
            continue
        lines.append(f"| {row['name']} | {row.get('about', '')} | {fmt(low)} | {fmt(typ)} | {fmt(high)} | {row.get('unit', '')} "
                     f"| {limit_text(row)} | {tag}, sign-off run |")
    return "\n".join(lines)


def two_tone_table(ctx):
    lines = ["| Corner | Tone power (dBm) | Fundamental (V) | Third-order product (V) | IIP3 (dBm) | Product slope | "
             "Products over floor (dB) |", "|---|---|---|---|---|---|---|"]
    for corner in ("tt", ctx.worst_iip3):
        levels = two_tone_levels(ctx.datasheet / f"twotone_{corner}", corner)
        slope = im3_slope(levels)
        floor = floor_margin(ctx, corner)
        for level in levels:
            shown_floor = f"{floor:.1f}" if abs(level[0] + 30) < 0.01 else ""
            lines.append(f"| {corner} | {level[0]:g} | {level[1]:.4g} | {level[2]:.4g} | {level[3]:.2f} | {slope:.2f} | "
                         f"{shown_floor} |")
    return "\n".join(lines)


def supply_temperature_table(ctx):
    points = gain_runs(ctx.datasheet / "supply_temp")
    corners = datasheet_corners()
    tt = [v for c, v, _, _ in ctx.values().get(("conversion_gain", "tt"), []) if f"frf={FRF_TYP}" in c]
    rows = [("tt", 1.0, 27, tt[0] if tt else None, "sign-off run")]
    for point in points:
        corner = corners.get(point["corner"])
        if corner is None:
            raise Missing(f"{point['folder']}: corner {point['corner']} is not in the datasheet's configuration")
        rows.append((point["corner"], corner["vdd"], corner["temp"], log_value(point["figures"], "gain_db",
                                                                             point["folder"] / "post.log"),
                     "datasheet run supply_temp"))
    tag = one_tag([p["folder"] for p in points])
    lines = ["| Condition | VDD (V) | Temperature (C) | Gain (dB) | Run |", "|---|---|---|---|---|"]
    for name, vdd, temp, gain, run in sorted(rows, key=lambda r: (r[1], r[2])):
        lines.append(f"| {name} | {vdd:g} | {temp:g} | {fmt(gain, 4)} | {run} |")
    return "\n".join(lines), tag


def model_table(ctx):
    """The model beside the transistors at every corner: gain error and wake-up."""
    lines = ["| Corner | Gain error (dB) | Wake-up, transistors (us) | Wake-up, model (us) | Model / transistors | "
             "Within 20 % |", "|---|---|---|---|---|---|"]
    for corner in ctx.corners:
        fit, path = ctx.fit(corner)
        error = fit_figure(fit, "gain_error_db", path)
        wake = ctx.values().get(("wake_up", corner))
        if not wake:
            raise Missing(f"{ctx.signoff / 'spec' / 'values.csv'}: no wake_up at {corner}")
        transistors = wake[0][1]
        model = fit_figure(fit, MODEL_WAKE, path)
        ratio = model / transistors
        lines.append(f"| {corner} | {error:.3f} | {transistors:.3f} | {model:.3f} | {ratio:.2f} | "
                     f"{'yes' if abs(ratio - 1) <= WAKE_AGREEMENT else 'no'} |")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def plt():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def save(ctx, fig, name, caption, run):
    """OUT/ds_NAME.png held for writing, with the run in its text fields; one over the size limit fails."""
    path = ctx.out / f"ds_{name}.png"
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI,
                metadata={"Software": "python3 -m lacmix.datasheet (generated)", "Description": f"{caption}. Runs: {run}"})
    plt().close(fig)
    if buffer.tell() > PNG_LIMIT:
        raise Missing(f"{path}: {buffer.tell()} bytes, over the {PNG_LIMIT} of a datasheet figure")
    ctx.figures.append((path, buffer.getvalue()))
    return f"![{name}]({path.name})\n\n*{caption}.*"


def figure_band(ctx):
    row = next(r for r in ctx.rows if r["name"] == "conversion_gain")
    band = gain_runs(ctx.datasheet / "band")
    pyplot = plt()
    fig, ax = pyplot.subplots(figsize=(6.0, 3.4))
    folders = []
    for index, corner in enumerate(ctx.corners):
        found = ctx.values().get(("conversion_gain", corner), [])
        points = sorted((float(dict(c.split("=") for c in cond)["frf"]), v) for cond, v, _, _ in found)
        if corner == "tt":
            points = sorted(points + [(p["frf"], log_value(p["figures"], "gain_db", p["folder"] / "post.log")) for p in band])
        folders += [ctx.signoff / "spec" / "gain" / (corner + "".join("_" + c.replace("=", "_") for c in cond))
                    for cond, *_ in found]
        if points:
            ax.plot([f / 1e9 for f, _ in points], [v for _, v in points], "o-", ms=3, lw=1, color=f"C{index}", label=corner)
    model = ctx.part(lambda: read_csv(model_folder(ctx) / "model_band.csv", ("frf_hz", "gain_db")))
    if model:
        ax.plot(model["frf_hz"] / 1e9, model["gain_db"], "--", color="k", lw=1, label="tt, model")
    ax.axhline(row["min"], color="r", lw=0.8)
    ax.set_xlabel("f_RF (GHz), f_LO = f_RF - 4 MHz")
    ax.set_ylabel("conversion gain (dB)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    tag = one_tag(folders + [p["folder"] for p in band])
    caption = (f"Figure 1. Conversion gain against f_RF, RF -40 dBm, {tag[0]}: sign-off run at every corner, with the "
               f"datasheet run band at tt (2.42, 2.44, 2.46 GHz); dashed, the model at tt (model). The red line is the "
               f"{row['min']:g} dB limit")
    return save(ctx, fig, "band", caption, f"{ctx.signoff}; {ctx.datasheet / 'band'}")


def figure_compression(ctx):
    sweep = psweep(ctx)
    pyplot = plt()
    fig, ax = pyplot.subplots(figsize=(6.0, 3.4))
    for index, corner in enumerate(ctx.corners):
        points, p1, _ = sweep[corner]
        settled = [p for p in points if "gain_db" in p["figures"]]
        ax.plot([p["prf"] for p in settled], [p["figures"]["gain_db"] for p in settled], "o-", ms=3, lw=1, color=f"C{index}",
                label=f"{corner}, P1dB {p1:.1f} dBm" if p1 is not None else f"{corner}, P1dB not reached")
    ax.set_xlabel("available RF power (dBm), f_RF 2.454 GHz")
    ax.set_ylabel("conversion gain (dB)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    tag = one_tag([p["folder"] for points, _, _ in sweep.values() for p in points])
    caption = f"Figure 2. Gain against input power at every corner, {tag[0]}, datasheet runs psweep and psweep_slow"
    return save(ctx, fig, "compression", caption, "; ".join(str(ctx.datasheet / sweep) for sweep in PSWEEPS))


def figure_linearity(ctx):
    """Compression curve and two-tone lines of the transistors and of the model at tt, on one plot."""
    points, p1, _ = psweep(ctx)["tt"]
    levels = two_tone_levels(ctx.datasheet / "twotone_tt", "tt")
    folder = model_folder(ctx)
    model = read_csv(folder / "model_psweep.csv", ("prf_dbm", "gain_db", "vif_v"))
    model_tones = read_csv(folder / "model_twotone.csv", ("prf_dbm", "fund_lo_v", "fund_hi_v", "im3_lo_v", "im3_hi_v"))
    model_p1, _ = p1db_dbm(model["prf_dbm"], list(model["gain_db"]))
    pyplot = plt()
    fig, ax = pyplot.subplots(figsize=(6.0, 4.2))
    prf = np.array([p["prf"] for p in points])
    vif = np.array([10 ** (p["figures"]["gain_avail_db"] / 20) * p["arf"] for p in points])
    ax.plot(prf, dbv(vif), "o-", color="C0", ms=3, lw=1, label="transistors, one tone")
    ax.plot(model["prf_dbm"], dbv(model["vif_v"]), "--", color="C0", lw=1, label="model, one tone")
    transistors_iip3 = tone_lines(ax, [(l[0], l[1], l[2]) for l in levels], "-", "transistors")
    sides = [measure.intercept_side([a, b]) for a, b in zip(model_tones["im3_lo_v"], model_tones["im3_hi_v"])]
    model_levels = [(p, (fl, fh)[s], (il, ih)[s]) for p, fl, fh, il, ih, s in
                    zip(model_tones["prf_dbm"], model_tones["fund_lo_v"], model_tones["fund_hi_v"],
                        model_tones["im3_lo_v"], model_tones["im3_hi_v"], sides)]
    model_iip3 = tone_lines(ax, model_levels, "--", "model")
    ax.set_xlabel("available power of each RF tone (dBm)")
    ax.set_ylabel("IF tone, differential peak (dBV)")
    ax.set_ylim(bottom=min(dbv([l[2] for l in levels])) - 20)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    tag = one_tag([p["folder"] for p in points] + [l[5] for l in levels])
    caption = (f"Figure 3. Linearity at tt, transistors ({tag[0]}, datasheet runs psweep and twotone_tt) and model "
               f"(model, datasheet run model): one-tone output and the two-tone fundamental (slope 1) and third-order "
               f"product (slope 3) lines. Transistors: P1dB {fmt(p1)} dBm, IIP3 {transistors_iip3:.2f} dBm; model: P1dB "
               f"{fmt(model_p1)} dBm, IIP3 {model_iip3:.2f} dBm")
    return save(ctx, fig, "linearity", caption, f"{ctx.datasheet / 'psweep'}; {ctx.datasheet / 'twotone_tt'}; {folder}"), \
        (p1, transistors_iip3, model_p1, model_iip3)


def dbv(values):
    values = np.asarray(values, float)
    if not np.all(values > 0):
        raise MeasureError("an amplitude is not positive: no dB")
    return 20 * np.log10(values)


def tone_lines(ax, levels, style, who):
    """Points at each level and lines of slope 1 and 3 through the level nearest -30 dBm; returns their crossing."""
    prf = np.array([level[0] for level in levels])
    fund = dbv([level[1] for level in levels])
    product = dbv([level[2] for level in levels])
    k = int(np.argmin(np.abs(prf + 30)))
    crossing = prf[k] + (fund[k] - product[k]) / 2
    x = np.linspace(prf.min() - 10, crossing + 5, 40)
    ax.plot(x, fund[k] + (x - prf[k]), style, color="C2", lw=0.8)
    ax.plot(x, product[k] + 3 * (x - prf[k]), style, color="C3", lw=0.8)
    marker = "s" if style == "-" else "^"
    ax.plot(prf, fund, marker, color="C2", ms=4, mfc="none", label=f"{who}, two-tone fundamental")
    ax.plot(prf, product, marker, color="C3", ms=4, mfc="none", label=f"{who}, third-order product")
    ax.axvline(crossing, color="grey", lw=0.8, ls=style)
    return float(crossing)


def figure_offset(ctx):
    row = next(r for r in ctx.rows if r["name"] == "if_offset")
    corner = row["corners"][0]
    base = ctx.signoff / "spec" / "offset"
    folders = sorted(base.glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not folders:
        raise Missing(f"{base / (corner + '_sample_*')}: no sample folders")
    got = [read_log(folder / "post.log")[0].get("vos_mv") for folder in folders]
    vos = np.array([v for v in got if v is not None])
    if len(vos) < 2:
        raise MeasureError(f"{base}: {len(vos)} samples gave vos_mv, too few for a sigma")
    sigma = float(np.std(vos, ddof=1))
    recorded = ctx.values().get(("if_offset", corner))
    if not recorded or not math.isclose(recorded[0][1], sigma, rel_tol=1e-4):
        raise Missing(f"{ctx.signoff / 'spec' / 'values.csv'}: if_offset at {corner} is "
                      f"{recorded[0][1] if recorded else 'absent'}, not the sigma {sigma:.6g} of the samples")
    tag = one_tag(folders)
    pyplot = plt()
    fig, ax = pyplot.subplots(figsize=(6.0, 3.0))
    ax.hist(vos, bins=max(5, 2 * int(math.sqrt(len(vos)))), color="C0", alpha=0.8)
    ax.set_xlabel("IF differential offset (mV), LO running")
    ax.set_ylabel("seeds")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    caption = (f"Figure 4. IF offset over the mismatch seeds at {corner}, {tag[0]}, sign-off run: {len(vos)} of "
               f"{len(folders)} seeds gave a value, sigma {sigma:.3g} mV against {row['max']:g} mV")
    return save(ctx, fig, "offset", caption, str(base))


def figure_wakeup(ctx):
    row = next(r for r in ctx.rows if r["name"] == "wake_up")
    found = [(values[0][1], corner) for corner in ctx.corners if (values := ctx.values().get(("wake_up", corner)))]
    if not found:
        raise Missing(f"{ctx.signoff / 'spec' / 'values.csv'}: no wake_up values")
    t_wake, corner = max(found)
    folder = ctx.signoff / "spec" / "wakeup" / corner
    figures, _ = read_log(folder / "post.log")
    run = post.log_values(need_file(folder / "run.log").parent)
    release = log_value(run, "t_release_s", folder / "run.log")
    flo = log_value(run, "flo_hz", folder / "run.log")
    final_cm = log_value(figures, "if_cm_final_v", folder / "post.log")
    path = folder / "wake.txt"
    data = measure.read_wrdata(need_file(path))
    t = measure.column(data, "time", path)
    cm = 0.5 * (measure.column(data, "v(ifp)", path) + measure.column(data, "v(ifn)", path))
    tc, cms = measure.moving_mean(t, cm, 2.0 / flo)
    tag = one_tag([folder])
    pyplot = plt()
    fig, ax = pyplot.subplots(figsize=(6.0, 3.2))
    keep = slice(None, None, max(1, len(tc) // 4000))
    ax.plot((tc[keep] - release) * 1e6, cms[keep], lw=1, label=f"transistors, {corner}")
    model = ctx.part(lambda: read_csv(model_folder(ctx) / "model_wake.csv", ("time_s", "if_cm_v")))
    if model:
        ax.plot(model["time_s"] * 1e6, model["if_cm_v"], "--", color="k", lw=1, label="model, tt")
    ax.axhspan(final_cm - 0.010, final_cm + 0.010, color="C2", alpha=0.2)
    ax.axvline(t_wake, color="C3", lw=0.8)
    ax.set_xlim(-0.1, 1.3 * row["max"])
    ax.set_xlabel("time from PD release (us)")
    ax.set_ylabel("IF common mode (V)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    caption = (f"Figure 5. Wake-up at {corner}, the slowest corner, {tag[0]}, sign-off run: IF common mode averaged over "
               f"two LO periods, settled within 10 mV at {t_wake:.3g} us (limit {row['max']:g} us)" +
               ("; dashed, the model at tt (model, datasheet run model)" if model else ""))
    return save(ctx, fig, "wakeup", caption, str(folder))


def loop_gain(folder):
    """(frequency, loop gain) of a cmloop run, both injections combined by measure.middlebrook."""
    voltage = measure.read_wrdata(need_file(folder / "ac_v.txt"))
    current = measure.read_wrdata(need_file(folder / "ac_i.txt"))
    frequency = measure.column(voltage, "frequency", folder / "ac_v.txt")
    if not np.allclose(frequency, measure.column(current, "frequency", folder / "ac_i.txt")):
        raise MeasureError(f"{folder}: the two injections were run at different frequencies")
    tv = (-measure.complex_column(voltage, "v(vgo)", folder / "ac_v.txt") /
          measure.complex_column(voltage, "v(vgi)", folder / "ac_v.txt"))
    into_vgi = -measure.complex_column(current, "ivinj", folder / "ac_i.txt")
    return frequency, measure.middlebrook(tv, (1.0 - into_vgi) / into_vgi)


def figure_cmloop(ctx):
    corners = [c for c in ctx.corners if ctx.values().get(("cm_phase_margin", c))]
    if not corners:
        raise Missing(f"{ctx.signoff / 'spec' / 'values.csv'}: no cm_phase_margin values")
    pyplot = plt()
    fig, (ax1, ax2) = pyplot.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    folders = []
    for corner in corners:
        folder = ctx.signoff / "spec" / "cmloop" / corner
        frequency, loop = loop_gain(folder)
        pm, ugf, _ = measure.phase_margin(frequency, loop)
        logged = log_value(read_log(folder / "post.log")[0], "pm_deg", folder / "post.log")
        if abs(pm - logged) > 0.01:
            raise MeasureError(f"{folder}: the loop gain read here gives {pm:.4f} deg, the run's post.log {logged:.4f}")
        phase = np.degrees(np.unwrap(np.angle(loop)))
        phase -= 360.0 * round(phase[0] / 360.0)
        ax1.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=f"{corner}, {pm:.1f} deg", lw=1)
        ax2.semilogx(frequency, phase, lw=1)
        folders.append(folder)
    ax1.axhline(0, color="k", lw=0.6)
    ax1.set_ylabel("loop gain (dB)")
    ax1.legend(fontsize=7)
    ax2.axhline(-180, color="k", lw=0.6)
    ax2.set_ylabel("phase (deg)")
    ax2.set_xlabel("frequency (Hz)")
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    tag = one_tag(folders)
    caption = (f"Figure 6. Common-mode loop gain, LO static in balance, {tag[0]}, sign-off run, with the phase margin "
               f"of each corner")
    return save(ctx, fig, "cmloop", caption, str(ctx.signoff / "spec" / "cmloop"))


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

DIAGRAM = """```
 VDD ─────┬──────────────┬─────────────────────────────────────┐
          LFA             LFB                                   │
 RFP ─LG─┐│   Cc (cmim)   │                                     │
 RFN ─LG─┤│  ┌──||──┐     │      LOP/LON                        │
     [lacmix_gm]─DP/DN─┘  └─SBP/SBN─[lacmix_quad]── IFP/IFN ──┬── IF amplifier
      │ LS                              ▲ VG                  │
     VSS                                │               [lacmix_ifload]
                                   [lacmix_ota] ◄── IF common mode, VREF
              [lacmix_bias] ── bias currents, VREF, power-down ◄── PD
```"""


def pins_section(ctx):
    width, height, pins = read_lef()
    lines = ["| Pin | Direction | Connects to | Level | LEF place |", "|---|---|---|---|---|"]
    for name, (direction, use, layer, edge, box) in pins.items():
        level, to = PIN_USE.get(name, ("", ""))
        if not to:
            raise Missing(f"{LEF}: pin {name} has no entry in the pin table")
        x, y = 0.5 * (box[0] + box[2]), 0.5 * (box[1] + box[3])
        lines.append(f"| {name} | {direction.lower()} | {to} | {level} | {layer}, {edge} edge, centre ({x:.1f}, {y:.1f}) um |")
    return "\n".join(lines), width, height


def conditions_section(ctx):
    lines = ["| Parameter | Min | Typ | Max | Unit | Note |", "|---|---|---|---|---|---|",
             "| Supply VDD | 0.9 | 1.0 | 1.1 | V | VDD and VDDB joined |",
             "| Temperature | -20 | 27 | 85 | C | junction |",
             "| RF frequency | 2.40 | 2.454 | 2.48 | GHz | |",
             "| LO frequency | | f_RF - 4 MHz | | | low-side LO |",
             "| LO power | | 0 | | dBm | available from a 100 ohm differential source |",
             "| IF | | 4 | | MHz | |",
             "| IF load | | | | | the IF amplifier's input pair (the benches' transistor fixture) |",
             "| Gate, degeneration and fold inductors | | | | | off the core, Q = 10 at 2.45 GHz |"]
    corners = ["| Corner | Process | VDD (V) | Temperature (C) | Passives |", "|---|---|---|---|---|"]
    for corner in ctx.corner_list:
        corners.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                       f"{corner.get('res', 'typ')} |")
    return "\n".join(lines), "\n".join(corners)


def header(ctx):
    report = json.loads(need_file(ctx.signoff / "report.json").read_text())
    for key in ("verdict", "version"):
        if key not in report:
            raise Missing(f"{ctx.signoff / 'report.json'}: no {key}")
    return report


def worst_iip3_corner(ctx):
    """The corner of the lowest IIP3 in the sign-off's iip3 row."""
    found = []
    for corner in ctx.corners:
        fit, path = ctx.fit(corner)
        found.append((fit_figure(fit, "iip3_dbm", path), corner))
    return min(found)[1]


def build(ctx, partial):
    """The markdown, and the list of what was missing."""
    absent = "*Not available: an input of this part is missing (listed at the top).*"
    report = ctx.part(header, ctx)
    ctx.worst_iip3 = ctx.part(worst_iip3_corner, ctx) or "ss_hot"
    pins = ctx.part(pins_section, ctx)
    conditions, corners = conditions_section(ctx)
    table = characteristics(ctx)
    project = project_table(ctx)
    tones = ctx.part(two_tone_table, ctx)
    supply = ctx.part(supply_temperature_table, ctx)
    model = ctx.part(model_table, ctx)
    # Nothing is written once an input is missing, so the figures are drawn only where they can be used.
    linearity, figures = None, [None] * 6
    if partial or not ctx.missing:
        linearity = ctx.part(figure_linearity, ctx)
        figures = [ctx.part(figure_band, ctx), ctx.part(figure_compression, ctx), linearity[0] if linearity else None,
                   ctx.part(figure_offset, ctx), ctx.part(figure_wakeup, ctx), ctx.part(figure_cmloop, ctx)]
    model_fit = ctx.part(lambda: read_fit(model_folder(ctx) / "fit.json"))
    missing = list(dict.fromkeys(ctx.missing))
    ctx.missing = missing
    if missing and not partial:
        return None, missing

    command = (f"python3 -m lacmix.datasheet --signoff {ctx.signoff} --core {ctx.core} --datasheet {ctx.datasheet} "
               f"--out {ctx.out}")
    first = f"*Generated by `{command}` (`make datasheet`) from recorded runs; regenerate it, do not edit it.*"
    if missing:
        first = "*INCOMPLETE, inputs missing.* " + first
    text = [first, "", "# lacmix 2.4 GHz downconversion mixer", ""]
    if missing:
        text += ["Missing inputs:", ""] + [f"- {m}" for m in missing] + [""]

    verdict = (f"The sign-off run ({SIGNOFF_RUN}, signoff {report['version']}) ended {report['verdict']}."
               if report else "The sign-off run's report was not read.")
    text += [
        "## 1. Description", "",
        "lacmix is a hard-macro downconversion mixer for the low-IF receiver of a 2.4 GHz radio (Bluetooth Low Energy "
        "and 802.15.4) on IHP SG13G2. It takes 2.40-2.48 GHz to a 4 MHz IF from a 0.9-1.1 V supply over -20 to 85 C, "
        "and has a power-down pin with a guaranteed wake-up time.", "",
        "It is an ac-coupled, double-balanced folded-switching mixer. An NMOS common-source transconductor with "
        "inductive source degeneration feeds its RF current through cap_cmim coupling capacitors into a PMOS switching "
        "quad. Fold inductors to VDD carry the DC, so no two devices are stacked between the rails. An RC IF load, whose "
        "common mode a PMOS-input OTA holds, and a constant-gm bias with start-up and power-down complete it. The gate, "
        "degeneration and fold inductors are placed off the drawn core.", "",
        DIAGRAM, "",
        verdict + " Every figure below names its run. A run tagged *extracted* simulates the drawn core from the "
        "extraction of its layout (capacitance only), *schematic* a cell on its schematic, and *model* the Verilog-A "
        "model. The datasheet runs are those of `make datasheet` under " + f"{ctx.datasheet}.", "",
        "## 2. Pins", "",
    ]
    if pins:
        table_text, width, height = pins
        text += [f"The drawn core lacmix_core ({width:g} x {height:g} um) has the pins below. The place is read from "
                 "its LEF abstract. The macro lacmix adds the inductors and ties VDDB to VDD.", "", table_text, ""]
    else:
        text += [absent, ""]
    text += ["## 3. Operating conditions", "",
             "The macro is specified over the conditions below.", "", conditions, "",
             "The sign-off runs every row at these corners.", "", corners, "",
             "## 4. Electrical characteristics", "",
             "Each figure is given as minimum and maximum over the sign-off's corners, with tt (1.0 V, 27 C) as "
             "typical. A row run at one corner only shows its figure on the side of its limit. Stretch rows gate "
             "nothing, and the noise figure is an estimate from .noise on the model.", "",
             "### 4.1 Main characteristics", "",
             "The main characteristics of the macro are listed below.", "", table, "",
             "### 4.2 Two-tone intercept", "",
             "The two-tone runs below give the intercept at three tone levels. The product's slope against the tone "
             "power is 3 for a clean third-order product. The floor column is the margin of the products over the "
             "one-tone run at -30 dBm.", "", tones or absent, "",
             "### 4.3 Gain against supply and temperature", "",
             "The gain at 2.454 GHz and -40 dBm at typical process is given below."
             + (f" Runs tagged {supply[1][0]}." if supply else ""), "", supply[0] if supply else absent, "",
             "### 4.4 Model against transistors", "",
             "The model's gain error and wake-up are compared with the transistors at every corner below. The "
             "transistors' wake-up is the sign-off's wake_up row, and the model's comes from its own run in the "
             "sign-off's model bench.", "", model or absent, ""]
    if linearity:
        p1, iip3, model_p1, model_iip3 = linearity[1]
        text += [f"At tt the transistors give P1dB {fmt(p1)} dBm and IIP3 {iip3:.2f} dBm, and the model P1dB "
                 f"{fmt(model_p1)} dBm and IIP3 {model_iip3:.2f} dBm (Figure 3).", ""]
    text += ["### 4.5 Project rows", "",
             "The project's own rows of the sign-off are listed below.", "", project, "",
             "## 5. Typical curves", ""]
    for body in figures:
        text += [body or absent, ""]
    text += ["## 6. Layout and integration", "",
             f"The drawn core is shown below ({os.path.relpath(CORE_PICTURE, ctx.out)}).", "",
             f"![lacmix_core]({os.path.relpath(CORE_PICTURE, ctx.out)})", "",
             "The LEF abstract is lef/lacmix_core.lef. The inductors LG, LS, LFA and LFB (1.7, 4.8, 28 and 26 nH, "
             "Q = 10) must be placed beside the core, and the RF input must be matched to a 100 ohm differential source.", "",
             "The Verilog-A model (model/lacmix.va, ports VDD VSS PD RFP RFN LOP LON IFP IFN) is compiled by "
             "`make model` (OpenVAF, build/model/lacmix.osdi). The model bench writes the parameters of each corner "
             "to its run folder as lacmix_CORNER.model, a .model card named lacmix_CORNER." +
             (f" The model of this datasheet was fitted on the {model_fit['netlist']} netlist." if model_fit else "") +
             " In ngspice the model is loaded and placed as an N device:", "",
             "```", ".control", "pre_osdi build/model/lacmix.osdi", ".endc", ".include lacmix_tt.model",
             "NMIX vdd vss pd rfp rfn lop lon ifp ifn lacmix_tt", "```", ""]
    return "\n".join(text).rstrip() + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lacmix.datasheet", description="the lacmix datasheet")
    parser.add_argument("--signoff", default="build/signoff/lacmix")
    parser.add_argument("--core", default="build/signoff/lacmix_core")
    parser.add_argument("--datasheet", default="build/datasheet")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--partial", action="store_true", help="write what can be read, marked INCOMPLETE; still exit 1")
    args = parser.parse_args(argv)
    ctx = Context(args.signoff, args.core, args.datasheet, args.out, args.partial)
    text, missing = build(ctx, args.partial)
    for message in missing:
        print(f"error: {message}", file=sys.stderr)
    if text is not None:
        ctx.out.mkdir(parents=True, exist_ok=True)
        for path, data in ctx.figures:
            path.write_bytes(data)
        (ctx.out / "datasheet.md").write_text(text)
        print(f"wrote {ctx.out / 'datasheet.md'} and {len(ctx.figures)} figures" + (" (INCOMPLETE)" if missing else ""))
    else:
        print("error: nothing written; the inputs above are missing or unreadable", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
