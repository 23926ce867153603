# ----------------------------------------------------------------------------
# crossings.py   crossing figures beside their row limits
# ----------------------------------------------------------------------------
"""Figures of `make crossings` as one table.

    python3 -m lacmix.crossings build/crossings    Markdown table; exit 1 if a figure or run is missing or failed
    python3 -m lacmix.crossings --corners          the crossings' names with commas, for signoff sim --corner
"""

import re
import sys
import tomllib
from pathlib import Path

from .measure import MeasureError
from .post import echoed, post_log

ROOT      = Path(__file__).parent.parent
SIGNOFF   = ROOT / "signoff"
CONFIG    = ROOT / "crossings" / "lacmix_crossings.toml"
# configurations with rows on these figures
ROW_FILES = ["lacmix.limits.toml", "lacmix.toml", "lacmix_gm.toml", "lacmix_quad.toml", "lacmix_ota.toml"]

# bench, figure, unit
FIGURES = [
    ("gmcell_op",    "i_d_ma",            "mA"),
    ("quadcell_op",  "i_switch_ua",       "uA"),
    ("quadcell_op",  "vg_v",              "V"),
    ("quad_cmloop",  "vcm_static_v",      "V"),
    ("quad_cmloop",  "dc_loop_gain_db",   "dB"),
    ("quad_cmloop",  "pm_deg",            "deg"),
    ("ota_gm",       "gm_ota_us",         "uS"),
    ("ota_gm",       "i_pd_vg_ua",        "uA"),
    ("bias_startup", "ibias_ua",          "uA"),
    ("bias_startup", "ibias_min_ua",      "uA"),
    ("bias_startup", "vref_v",            "V"),
    ("bias_wake",    "t_bias_us",         "us"),
    ("bias_ramp",    "ibias_ramp_min_ua", "uA"),
    ("fold_tank",    "f_peak_ghz",        "GHz"),
    ("fold_tank",    "z_band_ohm",        "ohm"),
    ("s11",          "s11_max_db",        "dB"),
    ("cmloop",       "vg_static_v",       "V"),
    ("cmloop",       "if_cm_static_v",    "V"),
    ("cmloop",       "ota_pair_vsd_v",    "V"),
    ("cmloop",       "dc_loop_gain_db",   "dB"),
    ("cmloop",       "pm_deg",            "deg"),
    ("gain",         "gain_db",           "dB"),
    ("gain",         "cm_drift_mv",       "mV"),
    ("gain",         "if_cm_v",           "V"),
    ("gain",         "vg_v",              "V"),
    ("gain",         "if_amp_headroom_v", "V"),
]

# ngspice messages of an unfinished run
FAILED = re.compile(r"(?im)^\s*error\b|timestep too small|simulation\(s\) aborted")


def crossings(config=CONFIG):
    """The crossings' names, in the configuration's order (its own corners, not the included file's)."""
    return [corner["name"] for corner in tomllib.loads(Path(config).read_text()).get("corner", [])]


def rows(files=None, folder=SIGNOFF):
    """{(bench, figure): [row, ...]} of the rows that judge one run at a time (no seeds)."""
    found = {}
    for name in files or ROW_FILES:
        for row in tomllib.loads((Path(folder) / name).read_text()).get("spec", []):
            if row.get("samples") or "." not in row.get("figure", ""):
                continue
            found.setdefault(tuple(row["figure"].split(".", 1)), []).append(row)
    return found


def limit_text(row):
    bounds = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    text = f"{row['name']} " + " and ".join(bound for bound in bounds if bound)
    return text + " (stretch)" * bool(row.get("stretch"))


def outside(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def run_folders(root, bench, corner):
    """The run folders of BENCH at CORNER in any group: CORNER itself, or CORNER_ with --at values."""
    return sorted(path for path in Path(root).glob(f"*/spec/{bench}/*")
                  if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))


def read_run(folder):
    """(figures, notes) of one run folder; MeasureError where the run failed or left no log."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{folder}: no run.log")
    failed = FAILED.search(log.read_text(errors="replace"))
    if failed:
        raise MeasureError(f"{log}: ngspice says '{failed.group(0).strip()}'")
    figures, notes = echoed(log), []
    if (folder / "post.log.cmd").is_file():
        more, notes = post_log(folder / "post.log")
        figures.update(more)
    return figures, notes


def netlists(root):
    """'extracted A, B; schematic C, D' from the cell netlists that the group runs simulated."""
    kinds = {"extracted": set(), "schematic": set()}
    for path in Path(root).glob("*/netlists/*.spice"):
        cell = path.name.split(".")[0]
        first = path.read_text(errors="replace").split("\n", 1)[0].lower()
        kind = "schematic" if ".schematic." in path.name else "extracted" if "extracted" in first else "schematic"
        kinds[kind].add(cell)
    return "; ".join(f"{kind} {', '.join(sorted(cells))}" for kind, cells in kinds.items() if cells) or "none found"


def runs(root, corners, figures=FIGURES):
    """{(bench, corner): (figures, notes), or 'no run' or 'failed'}, each run read once; the problems found."""
    found, problems = {}, []
    for bench in dict.fromkeys(bench for bench, _, _ in figures):
        for corner in corners:
            folders = run_folders(root, bench, corner)
            found[bench, corner] = "no run" if len(folders) != 1 else "failed"
            if len(folders) != 1:
                problems.append(f"{bench} at {corner}: {len(folders)} run folders, not one")
                continue
            try:
                found[bench, corner] = read_run(folders[0])
            except MeasureError as error:
                problems.append(f"{bench} at {corner}: {error}")
    return found, problems


def statuses(root):
    """Problems with the signoff sim calls' exit statuses (GROUP.rc beside each group's folder)."""
    # signoff sim exits 1 on a missed row too, so only other statuses are problems.
    problems = []
    for rc in sorted(root.glob("*.rc")):
        status = rc.read_text().strip()
        if status not in ("0", "1"):
            problems.append(f"{rc}: signoff sim exited {status or 'with no status'}")
    for group in sorted(path.parent.name for path in root.glob("*/spec")):
        if not (root / f"{group}.rc").is_file():
            problems.append(f"{root / group}: its signoff sim call left no exit status ({group}.rc)")
    return problems


def table(root, corners=None, judged=None, figures=FIGURES):
    """(Markdown text, problems) for the run folder ROOT: FIGURES at CORNERS, beside the JUDGED rows."""
    root = Path(root)
    corners = corners or crossings()
    judged = rows() if judged is None else judged
    found, problems = runs(root, corners, figures)
    problems = statuses(root) + problems
    misses = []
    notes = [f"{bench} at {corner}: {text}" for (bench, corner), run in found.items() if isinstance(run, tuple) for text in run[1]]
    lines = ["| Bench | Figure | Unit | Row limits | " + " | ".join(corners) + " |",
             "|---|---|---|---|" + "---|" * len(corners)]
    for bench, figure, unit in figures:
        bench_rows = judged.get((bench, figure), [])
        unit = bench_rows[0].get("unit", unit) if bench_rows else unit
        cells = []
        for corner in corners:
            run = found[bench, corner]
            if not isinstance(run, tuple):
                cells.append(run)
                continue
            if figure not in run[0]:
                problems.append(f"{bench} at {corner}: no {figure}")
                cells.append("none")
                continue
            value = run[0][figure]
            missed = [row for row in bench_rows if outside(row, value)]
            cells.append(f"**{value:.4g}**" if missed else f"{value:.4g}")
            misses += [f"{bench}.{figure} = {value:.4g} {unit} at {corner}: {limit_text(row)} {unit}" for row in missed]
        limits = "; ".join(limit_text(row) for row in bench_rows)
        lines.append(f"| {bench} | {figure} | {unit} | {limits} | " + " | ".join(cells) + " |")
    text = [f"Figures of the crossings in {root} (netlist: {netlists(root)}); a value in bold is outside a row's limit.",
            "", *lines]
    for title, items in (("Outside a row's limit", misses), ("Notes of the runs", notes), ("Problems", problems)):
        if items:
            text += ["", f"{title}:", ""] + [f"- {item}" for item in items]
    return "\n".join(text), problems


def main(argv):
    if argv[1:] == ["--corners"]:
        print(",".join(crossings()))
        return 0
    if len(argv) != 2 or argv[1].startswith("-"):
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    if not Path(argv[1]).is_dir():
        print(f"error: {argv[1]}: no such folder; run make crossings first", file=sys.stderr)
        return 1
    text, problems = table(argv[1])
    print(text)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
