"""The datasheet: tables and plots from the runs that `make datasheet` reads. It runs no simulation.

    python3 -m lacmix.datasheet [--signoff DIR] [--datasheet DIR] [--out DIR] [--partial]

Defaults: build/signoff/lacmix (a `signoff run signoff/lacmix.toml`), build/datasheet
(the datasheet runs, each a `signoff sim ... --out` folder) and doc. It writes
OUT/datasheet.md and OUT/ds_*.png. Every figure is read from a file that a run
wrote; none is computed where the run gave none. Each value and plot is tagged
from the cells.spice of the run that made it: "extracted" where every drawn cell
in the run is signoff's extraction of its layout, "schematic" where a drawn cell
of the run is its schematic or the run holds no drawn cell (the bias cell's own
benches), "model" for the Verilog-A model.

A missing or unreadable input makes it exit 1, naming the file, and write
nothing. With --partial it writes what it can, says INCOMPLETE in the first line
and in place of each missing part, and still exits 1.
"""

import argparse
import csv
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

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "lacmix.limits.toml"
PROJECT = ROOT / "signoff" / "lacmix.toml"
LAYOUT_PICTURES = ("layout_lacmix_gm.png", "layout_lacmix_quad.png", "layout_lacmix_ota.png")
DPI = 100
PNG_LIMIT = 150_000


class Missing(Exception):
    """An input the datasheet needs is absent or cannot be read; the message names the file."""


# Reading what the runs wrote.

def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path}: no such file")
    return path


read_log = post.post_log


def log_value(values, name, path):
    if name not in values:
        raise Missing(f"{path}: no {name}")
    return values[name]


deck_params, spice_number = post.deck_params, post.spice_number


def drawn_cells():
    """The drawn cells: the [[cell]] entries of the project's configuration that have an extraction."""
    cells = tomllib.loads(PROJECT.read_text()).get("cell", [])
    return {cell["name"] for cell in cells if cell.get("extracted")}


def run_netlist(folder):
    """(tag, words) of one run from its cells.spice: which cells it held and which were extracted."""
    path = need_file(Path(folder) / "cells.spice")
    text = path.read_text(errors="replace")
    present = {name.lower() for name in re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", text)}
    extracted = {name.lower() for name in re.findall(r"(?m)^\*\s*(\S+), extracted by the project\s*$", text)}
    if not present:
        raise Missing(f"{path}: no .subckt, so no cell to tag")
    if extracted - present:
        raise Missing(f"{path}: the header names {', '.join(sorted(extracted - present))} as extracted but holds no such subcircuit")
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
        raise Missing(f"the runs {', '.join(str(f) for f in folders)} hold different netlists ({'; '.join(sorted(t[1] for t in tags))})")
    return tags.pop()


def read_csv(path, columns):
    """{column: array} of a CSV with a header row holding at least these columns; '#' lines are comments."""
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


def only_folder(pattern_parent, pattern, what):
    found = sorted(p for p in Path(pattern_parent).glob(pattern) if p.is_dir())
    if not found:
        raise Missing(f"{Path(pattern_parent) / pattern}: no such folder ({what})")
    if len(found) > 1:
        raise Missing(f"{Path(pattern_parent) / pattern}: {len(found)} folders ({what}), expected one: {', '.join(p.name for p in found)}")
    return found[0]


# The specification's table.

def spec_rows():
    """The specification's rows, then the project's own, each with its source."""
    spec = tomllib.loads(LIMITS.read_text())
    own = tomllib.loads(PROJECT.read_text()).get("spec", [])
    corners = [corner["name"] for corner in spec["corner"]]
    return corners, [dict(row, source="specification") for row in spec["spec"]] + [dict(row, source="project") for row in own]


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


def margin(row, value):
    """Signed margin in the row's unit, positive where the row is met."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def limit_text(row):
    parts = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    text = " and ".join(p for p in parts if p) + f" {row.get('unit', '')}"
    if row.get("samples"):
        text = f"{row.get('statistic', 'each')} {text.strip()}, {row['samples']} seeds"
    return text.strip()


def run_folder(signoff, bench, corner, conditions):
    """The run folder of one value, spec/BENCH/CORNER[_NAME_V], in a list (as the samples of a mismatch row)."""
    base = Path(signoff) / "spec" / bench
    name = corner + "".join("_" + c.replace("=", "_") for c in conditions)
    return [base / name]


class Context:
    def __init__(self, signoff, datasheet, out, partial=False):
        self.signoff, self.datasheet, self.out, self.partial = Path(signoff), Path(datasheet), Path(out), partial
        self.missing = []
        self.corners, self.rows = spec_rows()
        self.figures = []  # (path, PNG bytes)
        self.netlists = {}  # (tag, words): benches of the sign-off run read for the table

    def values(self):
        if not hasattr(self, "_values"):
            self._values = read_values(self.signoff / "spec" / "values.csv")
        return self._values

    def model_part(self, loader):
        """The model's side of a figure; with --partial a missing one is listed and left out of the figure."""
        try:
            return loader(self)
        except (Missing, MeasureError) as error:
            if not self.partial:
                raise
            self.missing.append(str(error))
            return None

    def fit(self, corner):
        path = self.signoff / "spec" / "model" / corner / "fit.json"
        return read_fit(path), path


def table(ctx, missing):
    """The rows of the specification and of the project at every corner: value, limit, margin, tag.
    A value whose input is missing is listed in `missing` and its line says so."""
    values = ctx.values()
    lines = ["| Row | Corner | Value | Limit | Margin | Tag | Status |", "|---|---|---|---|---|---|---|"]
    for row in ctx.rows:
        bench, figure = row["figure"].split(".", 1)
        unit = row.get("unit", "")
        label = row["name"] + (" (stretch)" if row.get("stretch") else "") + (" (project)" if row["source"] == "project" else "")
        for corner in ctx.corners:
            if row.get("corners") and corner not in row["corners"]:
                continue
            try:
                lines.append(table_line(ctx, row, corner, label))
            except (Missing, MeasureError) as error:
                missing.append(str(error))
                lines.append(f"| {label} | {corner} | input missing | {limit_text(row)} |  |  | not read |")
    return "\n".join(lines)


def table_line(ctx, row, corner, label):
    """One line of the table: a row at a corner."""
    values = ctx.values()
    bench, figure = row["figure"].split(".", 1)
    unit = row.get("unit", "")
    if bench == "model":
        fit, path = ctx.fit(corner)
        value = fit_figure(fit, figure, path)
        where, tag = "", "model"
        recorded = values.get((row["name"], corner))
        if recorded and not math.isclose(recorded[0][1], value, rel_tol=1e-5, abs_tol=1e-9):
            raise Missing(f"{path}: {figure} = {value:g}, but the sign-off's values.csv has {recorded[0][1]:g} at {corner}")
    else:
        found = values.get((row["name"], corner))
        if not found:
            return f"| {label} | {corner} | not measured | {limit_text(row)} |  |  | not measured |"
        if any(item[2] != unit for item in found):
            raise Missing(f"{ctx.signoff / 'spec' / 'values.csv'}: {row['name']} at {corner} is not in the row's unit {unit}")
        if row.get("samples"):
            conditions, value = (), found[0][1]
            statistic = found[0][3].split(",", 1)[1].strip() if "," in found[0][3] else row.get("statistic", "")
            folders = sorted((ctx.signoff / "spec" / bench).glob(f"{corner}_sample_*"))
            if not folders:
                raise Missing(f"{ctx.signoff / 'spec' / bench / (corner + '_sample_*')}: no sample folders")
        else:
            conditions, value = min(((c, v) for c, v, _, _ in found), key=lambda item: margin(row, item[1]))
            folders = run_folder(ctx.signoff, bench, corner, conditions)
        tag, words = one_tag(folders)
        ctx.netlists.setdefault((tag, words), set()).add(bench)
        where = " ".join(f"f_RF {float(c.split('=')[1]) / 1e9:g} GHz" if c.startswith("frf=") else c for c in conditions)
    m = margin(row, value)
    shown = f"{value:.4g} {unit}" + (" (estimate)" if figure == "nf_dsb_db" else "")
    status = ("met" if m >= 0 else "unmet") + (" (stretch)" if row.get("stretch") else "")
    corner_text = corner + (f", {where}" if where else "")
    if row.get("samples"):
        corner_text += f", {statistic}"
    return f"| {label} | {corner_text} | {shown} | {limit_text(row)} | {m:+.3g} {unit} | {tag} | {status} |"


# Figures.

def plt():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def save(ctx, fig, name, caption, run):
    """Write OUT/ds_NAME.png with its generator and run in the PNG's text fields; refuse one over the size limit."""
    import io

    path = ctx.out / f"ds_{name}.png"
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI,
                metadata={"Software": "python3 -m lacmix.datasheet (generated)", "Description": f"{caption}. Runs: {run}"})
    plt().close(fig)
    if buffer.tell() > PNG_LIMIT:
        raise Missing(f"{path}: {buffer.tell()} bytes, over the {PNG_LIMIT} of a datasheet figure")
    ctx.figures.append((path, buffer.getvalue()))
    return f"![{name}]({path.name})\n\n*Figure: {caption}. Made by python3 -m lacmix.datasheet.*"


def gain_runs(folder):
    """[(frf Hz, prf dBm, post.log values with the deck's arf_v, notes, folder)] of every gain run under
    FOLDER/spec/gain/."""
    base = Path(folder) / "spec" / "gain"
    runs = sorted(p for p in base.glob("*") if p.is_dir())
    if not runs:
        raise Missing(f"{base}: no run folders")
    out = []
    for run in runs:
        point = post.gain_run(run)
        values = point["figures"]
        for name in ("gain_avail_db", "cm_drift_mv"):
            log_value(values, name, run / "post.log")
        if "arf_v" in values:
            raise Missing(f"{run / 'post.log'}: an arf_v beside the deck's own")
        values["arf_v"] = point["arf"]  # each side's source amplitude, which gain_avail_db is referred to
        out.append((point["frf"], point["prf"], values, point["notes"], run))
    return out


def p1db_dbm(powers, gains):
    """(P1dB in dBm, words) from a power sweep, by lacmix.twotone's p1db_dbm (the gain 1 dB under
    its value at the sweep's lowest power). A gain of None is an unsettled run: the sweep is read
    only up to it. P1dB is None where the sweep does not reach it."""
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
        return None, f"not reached up to {p[-1]:g} dBm (the sweep's end)"
    k = next(i for i in range(1, settled) if p[i] >= value)
    return value, f"between the points at {p[k - 1]:g} and {p[k]:g} dBm"


def source_emf_v(prf_dbm):
    """Differential peak EMF of the 100 ohm RF source for an available power in dBm."""
    return np.sqrt(800.0 * 10 ** ((np.asarray(prf_dbm, float) - 30.0) / 10.0))


def model_folder(ctx):
    return only_folder(ctx.datasheet / "model" / "spec" / "model", "tt*", "the model run at tt")


def model_band(ctx):
    folder = model_folder(ctx)
    return folder, read_fit(folder / "fit.json"), read_csv(folder / "model_band.csv", ("frf_hz", "gain_db"))


def model_sweep(ctx):
    folder = model_folder(ctx)
    sweep = read_csv(folder / "model_psweep.csv", ("prf_dbm", "gain_db", "gain_avail_db", "vif_v"))
    return folder, sweep, p1db_dbm(sweep["prf_dbm"], list(sweep["gain_db"]))


def model_twotone(ctx):
    folder = model_folder(ctx)
    path = folder / "fit.json"
    fit = read_fit(path)
    two = fit.get("twotone")
    if not isinstance(two, dict):
        raise Missing(f"{path}: no twotone")
    for key in ("prf_dbm", "fund_v", "im3_v"):
        if key not in two or (key != "prf_dbm" and len(two[key]) != 2):
            raise Missing(f"{path}: twotone has no {key}" + (" pair" if key != "prf_dbm" else ""))
    return folder, two, fit_figure(fit, "iip3_dbm", path)


def figure_band(ctx):
    values = ctx.values()
    pyplot = plt()
    fig, ax = pyplot.subplots(figsize=(6.4, 3.8))
    row = next(r for r in ctx.rows if r["name"] == "conversion_gain")
    folders, drawn_corners, series = [], [], {}
    band = gain_runs(ctx.datasheet / "band")
    for frf, _, vals, _, run in band:
        log_value(vals, "gain_db", run / "post.log")
    extra = [(b[0], b[2]["gain_db"]) for b in band]
    for corner in ctx.corners:
        found = values.get(("conversion_gain", corner))
        if not found:
            continue
        points = sorted((float(dict(c.split("=") for c in cond)["frf"]), v) for cond, v, _, _ in found)
        for cond, _, _, _ in found:
            folders += run_folder(ctx.signoff, "gain", corner, cond)
        series[corner] = points
    for corner, points in series.items():
        line = sorted(points + extra) if corner == "tt" else points
        ax.plot([f / 1e9 for f, _ in line], [v for _, v in line], "-", color=f"C{ctx.corners.index(corner)}", lw=1)
        ax.plot([f / 1e9 for f, _ in points], [v for _, v in points], "o", ms=4, color=f"C{ctx.corners.index(corner)}",
                label=f"{corner}, sign-off")
        drawn_corners.append(corner)
    if not drawn_corners:
        raise Missing(f"{ctx.signoff / 'spec' / 'values.csv'}: no conversion_gain values")
    tag_signoff = one_tag(folders)
    tag_band = one_tag([run for *_, run in band])
    ax.plot([b[0] / 1e9 for b in band], [b[2]["gain_db"] for b in band], "s", color="k", mfc="none", label="tt, datasheet band runs")
    model = ctx.model_part(model_band)
    if model:
        ax.plot(model[2]["frf_hz"] / 1e9, model[2]["gain_db"], "--", color="k", label="tt, Verilog-A model")
    ax.axhline(row["min"], color="r", lw=0.8)
    ax.text(2.401, row["min"] + 0.1, f"conversion_gain >= {row['min']:g} dB", color="r", fontsize=8)
    ax.set_xlabel("f_RF (GHz), f_LO = f_RF - 4 MHz")
    ax.set_ylabel("conversion gain, pins (dB)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    caption = (f"Conversion gain against f_RF, RF -40 dBm. Points: the sign-off run (`signoff run signoff/lacmix.toml`), "
               f"corners {', '.join(drawn_corners)}, {tag_signoff[0]} ({tag_signoff[1]}); squares: datasheet runs "
               f"{ctx.datasheet / 'band'} (bench gain, tt), {tag_band[0]} ({tag_band[1]}); " +
               (f"dashed: the model run {model[0]} (model, parameters fitted on: {model[1]['netlist']})" if model else
                "the model: not available"))
    return save(ctx, fig, "band", caption, f"sign-off {ctx.signoff}; {ctx.datasheet / 'band'}; {model[0] if model else 'no model'}")


def figure_compression(ctx):
    runs = gain_runs(ctx.datasheet / "psweep")
    if len({round(r[0]) for r in runs}) != 1:
        raise Missing(f"{ctx.datasheet / 'psweep'}: the runs are at more than one f_RF")
    runs.sort(key=lambda r: r[1])
    prf = np.array([r[1] for r in runs])
    gain = [r[2].get("gain_db") for r in runs]
    avail = np.array([r[2]["gain_avail_db"] for r in runs])
    settled = np.array([g is not None for g in gain])
    tag = one_tag([r[4] for r in runs])
    p1, how = p1db_dbm(prf, gain)
    model = ctx.model_part(model_sweep)
    mp1 = None
    if model:
        sweep, (mp1, mhow) = model[1], model[2]
    pyplot = plt()
    fig, (ax1, ax2) = pyplot.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    ax1.plot(prf[settled], [g for g in gain if g is not None], "o-", label="transistors, gain_db")
    if (~settled).any():
        ax1.plot(prf[~settled], np.full((~settled).sum(), 0.04), "x", color="C3", transform=ax1.get_xaxis_transform(),
                 label="transistors, run unsettled (no gain_db)")
    if model:
        ax1.plot(sweep["prf_dbm"], sweep["gain_db"], "--", color="k", label="model, gain_db")
    for value, color, who in ((p1, "C0", "transistors"), (mp1, "k", "model")):
        if value is not None:
            ax1.axvline(value, color=color, lw=0.8, ls=":", label=f"P1dB, {who}: {value:.1f} dBm")
    ax1.set_ylabel("gain, pins (dB)")
    ax1.grid(alpha=0.3)
    ax1.legend(fontsize=7, loc="lower left")
    # lacmix.post refers gain_avail_db to arf_v, each side's source amplitude (half the differential EMF).
    vif = 10 ** (avail / 20) * np.array([r[2]["arf_v"] for r in runs])
    ax2.semilogy(prf[settled], vif[settled], "o-", label="transistors")
    if (~settled).any():
        ax2.semilogy(prf[~settled], vif[~settled], "o", mfc="none", color="C3", label="transistors, run unsettled")
    if model:
        ax2.semilogy(sweep["prf_dbm"], sweep["vif_v"], "--", color="k", label="model")
    ax2.set_xlabel(f"available RF power (dBm), f_RF {runs[0][0] / 1e9:g} GHz")
    ax2.set_ylabel("IF amplitude, differential peak (V)")
    ax2.grid(alpha=0.3, which="both")
    ax2.legend(fontsize=7)
    fig.tight_layout()
    unsettled = ", ".join(f"{r[1]:g} dBm (drift {r[2]['cm_drift_mv']:.3g} mV)" for r, s in zip(runs, settled) if not s)
    p1_text = f"{p1:.2f} dBm ({how})" if p1 is not None else how
    mp1_text = (f"{mp1:.2f} dBm ({mhow})" if mp1 is not None else mhow) if model else ""
    caption = (f"Gain and IF output against available RF power at tt, f_RF {runs[0][0] / 1e9:g} GHz. Transistors: datasheet runs "
               f"{ctx.datasheet / 'psweep'} (bench gain), {tag[0]} ({tag[1]}); IF amplitude = 10^(gain_avail_db/20) x arf_v, the "
               f"source amplitude of each side (half the differential EMF) to which the bench refers gain_avail_db; "
               f"P1dB {p1_text}" + (f"; unsettled runs, no gain_db: {unsettled}" if unsettled else "") +
               (f". Model: {model[0]} (model), P1dB {mp1_text}" if model else ". The model: not available"))
    return save(ctx, fig, "compression", caption, f"{ctx.datasheet / 'psweep'}; {model[0] if model else 'no model'}"), p1, how


def twotone_runs(datasheet):
    """(chosen two-tone folder, its TMAX text, the floor folder, words on the folders not used)."""
    candidates = []
    for folder in sorted(Path(datasheet).glob("twotone_*")):
        step = spice_number(folder.name[len("twotone_"):])
        if folder.is_dir() and step is not None:
            candidates.append((step, folder))
    if not candidates:
        raise Missing(f"{Path(datasheet) / 'twotone_*'}: no two-tone run folder")
    candidates.sort()
    skipped = []
    for step, folder in candidates:
        runs = sorted(p for p in (folder / "spec" / "twotone").glob("tt*") if p.is_dir())
        log = runs[0] / "post.log" if len(runs) == 1 else None
        if log is None or not log.is_file() or "iip3_dbm" not in read_log(log)[0]:
            skipped.append(f"{folder.name} (no iip3_dbm in a spec/twotone/tt*/post.log)")
            continue
        tmax = folder.name[len("twotone_"):]
        floor = only_folder(Path(datasheet) / f"floor_{tmax}" / "spec" / "twotone", "tt*", f"the floor run of twotone_{tmax}")
        return runs[0], tmax, floor, skipped
    raise Missing(f"{Path(datasheet)}: no two-tone run gave iip3_dbm: {'; '.join(skipped)}")


def tone_lines(ax, prf, fund, im3, iip3, style, who):
    """Slope 1 through the fundamental and slope 3 through the product at prf; their crossing is IIP3."""
    f_db, i_db = 20 * math.log10(fund), 20 * math.log10(im3)
    crossing = prf + (f_db - i_db) / 2
    if abs(crossing - iip3) > 0.2:
        raise MeasureError(f"{who}: the lines through the tones cross at {crossing:.2f} dBm, not the run's iip3_dbm {iip3:.2f}")
    x = np.linspace(prf - 15, crossing + 5, 50)
    ax.plot(x, f_db + (x - prf), style, color="C0", lw=1)
    ax.plot(x, i_db + 3 * (x - prf), style, color="C3", lw=1)
    ax.plot([prf], [f_db], "o", color="C0", mfc="none" if style != "-" else "C0")
    ax.plot([prf], [i_db], "o", color="C3", mfc="none" if style != "-" else "C3")
    ax.axvline(iip3, color="grey", lw=0.8, ls=style, label=f"IIP3, {who}: {iip3:.1f} dBm")
    return f_db + (iip3 - prf)


def larger_product(fund, im3):
    """(fundamental, product) on the side of the larger third-order product (3 MHz beside 4, 6 beside 5)."""
    side = measure.intercept_side(im3)
    return fund[side], im3[side]


def figure_twotone(ctx):
    run, tmax, floor_run, skipped = twotone_runs(ctx.datasheet)
    values, _ = read_log(run / "post.log")
    log = run / "post.log"
    prf = log_value(values, "prf_dbm", log)
    fund = [log_value(values, n, log) for n in ("fund_lo_v", "fund_hi_v")]
    im3 = [log_value(values, n, log) for n in ("im3_lo_v", "im3_hi_v")]
    iip3 = log_value(values, "iip3_dbm", log)
    floor_values, _ = read_log(floor_run / "post.log")
    floor = [log_value(floor_values, n, floor_run / "post.log") for n in ("floor_lo_v", "floor_hi_v")]
    above = min(20 * math.log10(im3[0] / floor[0]), 20 * math.log10(im3[1] / floor[1]))
    tag = one_tag([run, floor_run])
    model = ctx.model_part(model_twotone)
    pyplot = plt()
    fig, ax = pyplot.subplots(figsize=(6.4, 4.0))
    tone_lines(ax, prf, *larger_product(fund, im3), iip3, "-", "transistors")
    if model:
        two, miip3 = model[1], model[2]
        tone_lines(ax, float(two["prf_dbm"]), *larger_product(two["fund_v"], two["im3_v"]), miip3, "--", "model")
    floor_db = 20 * math.log10(max(floor))
    bottom = min([20 * math.log10(max(im3))] + ([20 * math.log10(max(model[1]["im3_v"]))] if model else [])) - 40
    if floor_db >= bottom:
        ax.axhline(floor_db, color="grey", lw=0.8, ls=":")
        ax.text(0.01, floor_db + 1, "transistors' numerical floor (one tone)", color="grey", fontsize=7,
                transform=ax.get_yaxis_transform())
    else:
        ax.set_ylim(bottom=bottom)
        ax.text(0.99, 0.02, f"transistors' numerical floor (one tone): {floor_db:.0f} dBV, below the axes", color="grey",
                fontsize=7, ha="right", transform=ax.transAxes)
    ax.plot([], [], "-", color="C0", label="fundamental (4 or 5 MHz), slope 1")
    ax.plot([], [], "-", color="C3", label="third-order product (3 or 6 MHz), slope 3")
    ax.plot([], [], " ", label="solid: transistors; dashed: model")
    ax.set_xlabel("available power of each RF tone (dBm), tones 2.454 and 2.455 GHz")
    ax.set_ylabel("IF tone, differential peak (dBV)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    trust = "" if above >= 30 else f" (under 30 dB: the transistors' products are not clear of the simulator's numerical floor)"
    caption = (f"Two-tone at tt, LO 2.450 GHz. Transistors: {run.parent.parent.parent.name} (step cap {tmax}, the smallest of the "
               f"two-tone runs that gave a figure" + (f"; not used: {'; '.join(skipped)}" if skipped else "") +
               f"), {tag[0]} ({tag[1]}), IIP3 {iip3:.2f} dBm from the larger product; the products stand {above:.1f} dB over "
               f"the one-tone floor run {floor_run.parent.parent.parent.name}{trust}. " +
               (f"Model: {model[0]} (model), IIP3 {model[2]:.2f} dBm" if model else "The model: not available"))
    return save(ctx, fig, "twotone", caption, f"{run}; {floor_run}; {model[0] if model else 'no model'}")


def figure_offset(ctx):
    row = next(r for r in ctx.rows if r["name"] == "if_offset")
    corner = row["corners"][0]
    base = ctx.signoff / "spec" / "offset"
    folders = sorted(base.glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not folders:
        raise Missing(f"{base / (corner + '_sample_*')}: no sample folders")
    got, lost = [], []
    for folder in folders:
        values, _ = read_log(folder / "post.log")
        (got.append(values["vos_mv"]) if "vos_mv" in values else lost.append(folder.name))
    if len(got) < 2:
        raise MeasureError(f"{base}: {len(got)} samples gave vos_mv, too few for a sigma")
    vos = np.array(got)
    sigma = float(np.std(vos, ddof=1))
    recorded = ctx.values().get(("if_offset", corner))
    if not recorded or not math.isclose(recorded[0][1], sigma, rel_tol=1e-4):
        raise Missing(f"{ctx.signoff / 'spec' / 'values.csv'}: if_offset at {corner} is "
                      f"{recorded[0][1] if recorded else 'absent'}, not the sigma {sigma:.6g} of the samples' vos_mv")
    tag = one_tag(folders)
    pyplot = plt()
    fig, ax = pyplot.subplots(figsize=(6.4, 3.4))
    ax.hist(vos, bins=max(5, 2 * int(math.sqrt(len(vos)))), color="C0", alpha=0.8)
    ax.set_xlabel("IF differential offset vos_mv (mV), LO running")
    ax.set_ylabel("seeds")
    ax.grid(alpha=0.3)
    ax.text(0.98, 0.95, f"{len(vos)} of {len(folders)} seeds gave a value\nmean {vos.mean():.3g} mV\nsigma {sigma:.3g} mV "
            f"(limit {row['max']:g} mV)", ha="right", va="top", transform=ax.transAxes, fontsize=8)
    fig.tight_layout()
    caption = (f"IF offset of the mismatch seeds at {corner}, sign-off run (`signoff run signoff/lacmix.toml`, bench offset), "
               f"{tag[0]} ({tag[1]}): {len(vos)} of {len(folders)} seeds gave a value" +
               (f" (none from {', '.join(lost)})" if lost else "") + f"; sigma {sigma:.3g} mV (sample sigma, as the sign-off's)")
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
    final_ib = log_value(figures, "ibias_final_ua", folder / "post.log")
    if not math.isclose(log_value(figures, "t_wake_us", folder / "post.log"), t_wake, rel_tol=1e-5):
        raise Missing(f"{folder / 'post.log'}: t_wake_us is not the {t_wake:g} us of the sign-off's values.csv at {corner}")
    path = folder / "wake.txt"
    data = measure.read_wrdata(need_file(path))
    t = measure.column(data, "time", path)
    cm = 0.5 * (measure.column(data, "v(ifp)", path) + measure.column(data, "v(ifn)", path))
    ib = np.abs(measure.column(data, "iprobe", path)) * 1e6
    tc, cms = measure.moving_mean(t, cm, 2.0 / flo)
    tb, ibs = measure.moving_mean(t, ib, 2.0 / flo)
    tag = one_tag([folder])
    pyplot = plt()
    fig, (ax1, ax2) = pyplot.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    keep = slice(None, None, max(1, len(tc) // 4000))
    ax1.plot(tc[keep] * 1e6, cms[keep], lw=1)
    ax1.axhspan(final_cm - 0.010, final_cm + 0.010, color="C2", alpha=0.2, label="final +- 10 mV")
    ax1.set_ylabel("IF common mode (V)")
    ax2.plot(tb[keep] * 1e6, ibs[keep], lw=1, color="C1")
    ax2.axhspan(final_ib * 0.98, final_ib * 1.02, color="C2", alpha=0.2, label="final +- 2 %")
    ax2.set_ylabel("bias current (uA)")
    ax2.set_xlabel("time (us); PD released at %.2g us" % (release * 1e6))
    for ax in (ax1, ax2):
        ax.axvline(release * 1e6, color="k", lw=0.6, ls=":")
        ax.axvline((release + t_wake * 1e-6) * 1e6, color="C3", lw=0.8)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="lower right")
    for ax in (ax1, ax2):
        ax.axvline((release * 1e6 + row["max"]), color="r", lw=0.8, ls="--")
        ax.set_xlim(0, release * 1e6 + 1.3 * row["max"])
    ax1.text(release * 1e6 + row["max"], 0.3, f" limit {row['max']:g} us", color="r", fontsize=8, transform=ax1.get_xaxis_transform())
    ax1.text((release + t_wake * 1e-6) * 1e6, 0.5, f" t_wake {t_wake:.3g} us", color="C3", fontsize=8, transform=ax1.get_xaxis_transform())
    fig.tight_layout()
    caption = (f"Wake-up at {corner}, the slowest corner ({t_wake:.3g} us after the release, limit {row['max']:g} us): IF common "
               f"mode and bias current, each averaged over 2 LO periods, with the row's bands about the final values (the run "
               f"goes on to {t[-1] * 1e6:.2g} us); sign-off run "
               f"(`signoff run signoff/lacmix.toml`, bench wakeup), {tag[0]} ({tag[1]})")
    return save(ctx, fig, "wakeup", caption, str(folder))


def loop_gain(folder):
    """(frequency, loop gain) of a cmloop run: the two injections' return ratios (as tb_cmloop.sp
    defines them) combined by measure.middlebrook."""
    voltage = measure.read_wrdata(need_file(folder / "ac_v.txt"))
    current = measure.read_wrdata(need_file(folder / "ac_i.txt"))
    frequency = measure.column(voltage, "frequency", folder / "ac_v.txt")
    if not np.allclose(frequency, measure.column(current, "frequency", folder / "ac_i.txt")):
        raise MeasureError(f"{folder}: the two injections were run at different frequencies")
    tv = -measure.complex_column(voltage, "v(vgo)", folder / "ac_v.txt") / measure.complex_column(voltage, "v(vgi)", folder / "ac_v.txt")
    into_vgi = -measure.complex_column(current, "ivinj", folder / "ac_i.txt")
    return frequency, measure.middlebrook(tv, (1.0 - into_vgi) / into_vgi)


def figure_cmloop(ctx):
    corners = [c for c in ctx.corners if ctx.values().get(("cm_phase_margin", c))]
    if not corners:
        raise Missing(f"{ctx.signoff / 'spec' / 'values.csv'}: no cm_phase_margin values")
    pyplot = plt()
    fig, (ax1, ax2) = pyplot.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    folders, margins = [], []
    for corner in corners:
        folder = ctx.signoff / "spec" / "cmloop" / corner
        frequency, loop = loop_gain(folder)
        pm, ugf, _ = measure.phase_margin(frequency, loop)
        post, _ = read_log(folder / "post.log")
        logged = log_value(post, "pm_deg", folder / "post.log")
        if abs(pm - logged) > 0.01:
            raise MeasureError(f"{folder}: the loop gain read here gives {pm:.4f} deg, the run's post.log {logged:.4f}")
        phase = np.degrees(np.unwrap(np.angle(loop)))
        phase -= 360.0 * round(phase[0] / 360.0)
        ax1.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=corner, lw=1)
        ax2.semilogx(frequency, phase, lw=1)
        ax2.plot([ugf], [pm - 180], "o", ms=3, color=ax1.lines[-1].get_color())
        folders.append(folder)
        margins.append(f"{corner} {pm:.1f} deg at {ugf / 1e6:.2f} MHz")
    tag = one_tag(folders)
    ax1.axhline(0, color="k", lw=0.6)
    ax1.set_ylabel("loop gain (dB)")
    ax1.legend(fontsize=7)
    ax2.axhline(-180, color="k", lw=0.6)
    ax2.set_ylabel("phase (deg)")
    ax2.set_xlabel("frequency (Hz)")
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    caption = (f"Common-mode loop gain (double injection, LO static in balance), sign-off run (`signoff run signoff/lacmix.toml`, "
               f"bench cmloop), {tag[0]} ({tag[1]}); phase margin at the 0 dB crossing (dots): {'; '.join(margins)}")
    return save(ctx, fig, "cmloop", caption, str(ctx.signoff / "spec" / "cmloop"))


def layout_part(ctx):
    lines = []
    for name in LAYOUT_PICTURES:
        path = need_file(ROOT / "doc" / name)
        lines.append(f"![{name[len('layout_'):-4]}]({os.path.relpath(path, ctx.out)})")
    return ("The drawn core (transconductor, coupling capacitors, switching quad and OTA; the layout pictures committed "
            "with the cells):\n\n" + "\n\n".join(lines))


def header(ctx):
    report = json.loads(need_file(ctx.signoff / "report.json").read_text())
    for key in ("verdict", "version"):
        if key not in report:
            raise Missing(f"{ctx.signoff / 'report.json'}: no {key}")
    return report


def model_netlists(ctx):
    """The netlists that the sign-off's model bench fitted the model on, with their corners."""
    found = {}
    for corner in ctx.corners:
        fit, _ = ctx.fit(corner)
        found.setdefault(fit["netlist"], []).append(corner)
    return "; ".join(f"{netlist} ({', '.join(corners)})" for netlist, corners in found.items())


def describe_runs(ctx, missing):
    """One line per datasheet run folder: what it holds, read from its decks; a part that cannot be
    read is listed in `missing` and its line says so."""

    def gain_sweep(name):
        runs = gain_runs(ctx.datasheet / name)
        tag = one_tag([r[4] for r in runs])
        powers = sorted({r[1] for r in runs})
        freqs = sorted({r[0] for r in runs})
        return (f"- `{ctx.datasheet / name}`: `signoff sim` of bench gain at tt, f_RF {', '.join(f'{f / 1e9:g}' for f in freqs)} GHz, "
                f"RF {', '.join(f'{p:g}' for p in powers)} dBm (from each run's deck); {tag[0]} ({tag[1]}).")

    def twotone():
        run, tmax, floor, _ = twotone_runs(ctx.datasheet)
        tag = one_tag([run, floor])
        return f"- `{run}` and `{floor}`: `signoff sim` of bench twotone at tt, step cap {tmax}, two tones and one tone; {tag[0]} ({tag[1]})."

    def model():
        folder = model_folder(ctx)
        fit = read_fit(folder / "fit.json")
        return f"- `{folder}`: `signoff sim` of bench model at tt with sweep=1; model (Verilog-A), fitted on: {fit['netlist']}."

    lines = []
    for what, function, args in (("psweep", gain_sweep, ("psweep",)), ("band", gain_sweep, ("band",)),
                                 ("two-tone", twotone, ()), ("model", model, ())):
        try:
            lines.append(function(*args))
        except (Missing, MeasureError) as error:
            missing.append(str(error))
            lines.append(f"- {what}: not available ({error}).")
    return lines


def build(ctx, partial):
    """The markdown, and the list of what was missing."""
    missing = ctx.missing

    def part(function, *args):
        try:
            return function(*args)
        except (Missing, MeasureError, OSError) as error:
            missing.append(str(error))
            return None

    report = part(header, ctx)
    fitted = part(model_netlists, ctx)
    runs = part(describe_runs, ctx, missing)
    rows = part(table, ctx, missing)
    compression = part(figure_compression, ctx)
    figures = [part(figure_band, ctx), compression[0] if compression else None, part(figure_twotone, ctx),
               part(figure_offset, ctx), part(figure_wakeup, ctx), part(figure_cmloop, ctx), part(layout_part, ctx)]
    missing = list(dict.fromkeys(missing))
    ctx.missing = missing
    if missing and not partial:
        return None, missing
    absent = "*Not available: an input of this part is missing or unreadable (listed at the top).*"
    command = f"python3 -m lacmix.datasheet --signoff {ctx.signoff} --datasheet {ctx.datasheet} --out {ctx.out}"
    first = (f"*Generated by `{command}` from the sign-off run {ctx.signoff} and the datasheet runs under {ctx.datasheet}; "
             f"regenerate it, do not edit it.*")
    if missing:
        first = "*INCOMPLETE (inputs missing, listed below).* " + first
    text = [first, "", "# lacmix datasheet", ""]
    if missing:
        text += ["Missing or unreadable inputs:", ""] + [f"- {m}" for m in missing] + [""]
    text += [
        "lacmix is a hard-macro downconversion mixer for the low-IF receiver of a 2.4 GHz radio (Bluetooth Low Energy and "
        "802.15.4) on IHP SG13G2: 2.40-2.48 GHz to a 4 MHz IF, from a 0.9-1.1 V supply over -20 to 85 C, with a "
        "power-down pin. It is an ac-coupled, double-balanced folded-switching mixer: an NMOS common-source transconductor "
        "with inductive source degeneration feeds cap_cmim coupling capacitors into a PMOS switching quad whose DC comes "
        "from VDD through fold inductors; an RC IF load with a PMOS-input OTA holding its common mode, and a constant-gm "
        "bias with start-up and power-down, complete it. The gate, degeneration and fold inductors are outside the drawn "
        "core. The LO is 0 dBm from a 100 ohm differential source; the IF drives the input pair of an IF amplifier.",
        "",
        "## Runs",
        "",
        "Tags: *extracted* = the assembled core (lacmix_core, its five cells drawn and joined) simulated from the "
        "extraction of its layout (capacitance only), or a cell's block bench on the cell's own extraction; "
        "*schematic* = a run with a drawn cell on its schematic; "
        "*model* = the Verilog-A model. Each tag is read from the run's cells.spice.",
        "",
    ]
    if report:
        text.append(f"- `{ctx.signoff}`: `signoff run signoff/lacmix.toml` (signoff {report['version']}), verdict "
                    f"{report['verdict']}; the table and figures 1, 4, 5 and 6; the model rows from its model bench's "
                    f"fit.json at each corner" + (f", the model fitted on: {fitted}" if fitted else "") + ". Netlists of its "
                    f"runs read for the table: " + "; ".join(f"{tag} ({words}) for {', '.join(sorted(benches))}"
                                                        for (tag, words), benches in sorted(ctx.netlists.items())) + ".")
    text += (runs or [absent]) + ["", "## Specification and project rows", "",
                                  "Each row at each corner: the worst value over the row's conditions (f_RF), its limit, "
                                  "the margin in the row's unit (positive where met) and the netlist tag. Stretch rows "
                                  "gate nothing; the noise figure is an estimate from .noise on the blocks.", "",
                                  rows or absent, ""]
    if compression:
        p1, how = compression[1], compression[2]
        text += ["Input 1 dB compression point at tt, transistors (where gain_db, at the pins, is 1 dB under its value at the "
                 "sweep's lowest power; settled runs only): " +
                 (f"{p1:.2f} dBm available ({how})." if p1 is not None else f"{how}."), ""]
    names = ["Gain over the band", "Gain and IF output against input power", "Two-tone intercept", "IF offset over the seeds",
             "Wake-up", "Common-mode loop", "Drawn core"]
    for number, (name, body) in enumerate(zip(names, figures), 1):
        text += [f"## {number}. {name}", "", body or absent, ""]
    return "\n".join(text).rstrip() + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lacmix.datasheet", description=__doc__.split("\n\n")[0])
    parser.add_argument("--signoff", default="build/signoff/lacmix")
    parser.add_argument("--datasheet", default="build/datasheet")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--partial", action="store_true", help="write what can be read, marked INCOMPLETE; still exit 1")
    args = parser.parse_args(argv)
    ctx = Context(args.signoff, args.datasheet, args.out, args.partial)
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
