# ----------------------------------------------------------------------------
# results.py   results table from a signoff run's values
# ----------------------------------------------------------------------------
"""Markdown table of each row's limit and worst value at each corner.

    python3 -m lacmix.results build/signoff/lacmix/spec/values.csv "signoff run signoff/lacmix.toml, 2026-12-22"
"""

import csv
import sys
import tomllib
from pathlib import Path

SIGNOFF = Path(__file__).parent.parent / "signoff"
LIMITS  = SIGNOFF / "lacmix.limits.toml"
PROJECT = SIGNOFF / "lacmix.toml"


def limit_text(row):
    parts = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    text = " and ".join(part for part in parts if part) + f" {row.get('unit', '')}"
    if row.get("samples"):
        text = f"{row.get('statistic', 'each')} {text.strip()} over {row['samples']} seeds"
    return text.strip() + " (stretch)" * bool(row.get("stretch"))


def worst(row, values):
    """Worst value over the row's conditions (such as f_RF) at one corner."""
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    return max(values, key=abs)


def table(values_csv, run):
    spec = tomllib.loads(LIMITS.read_text())
    corners = [corner["name"] for corner in spec["corner"]]
    # specification's rows, then the project's own
    own = [dict(row, name=row["name"] + " (project's own)", key=row["name"]) for row in tomllib.loads(PROJECT.read_text()).get("spec", [])]
    found, netlists = {}, set()
    with open(values_csv, newline="") as handle:
        for line in csv.DictReader(line for line in handle if not line.startswith("#")):
            corner = line["where"].replace(",", " ").split()[0]
            found.setdefault((line["row"], corner), []).append(float(line["value"]))
            netlists.add(line["netlist"])

    # A row or corner with no value says so, and nothing is filled in.
    lines = [f"Run: {run}; netlist: {', '.join(sorted(netlists)) or 'none'}.", "",
             "| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for row in spec["spec"] + own:
        cells = []
        for corner in corners:
            values = found.get((row.get("key", row["name"]), corner))
            if values and row.get("samples"):
                cells.append(f"{values[0]:.4g}")  # signoff writes the statistic itself
            elif values:
                cells.append(f"{worst(row, values):.4g}")
            elif row.get("corners") and corner not in row["corners"]:
                cells.append("")
            else:
                cells.append("not measured")
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    if not Path(argv[1]).is_file():
        print(f"error: {argv[1]}: no such file; run signoff first", file=sys.stderr)
        return 1
    print(table(argv[1], argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
