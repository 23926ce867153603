# ----------------------------------------------------------------------------
# coupling.py   RF node coupling from the core's extraction
# ----------------------------------------------------------------------------
"""usage: python3 -m lacmix.coupling build/extracted/lacmix_core.spice [lef/lacmix_core.lef]"""

import re
import sys
from pathlib import Path

from lacmix.merge import logical_lines, number

VICTIMS    = (("DP", "DN"), ("SBP", "SBN"))
AGGRESSORS = (("LOP", "LON"), ("IFP", "IFN"))


class CouplingError(Exception):
    pass


def capacitances(text):
    """{frozenset((a, b)): farads} summed over the C lines of a netlist."""
    table = {}
    for line in logical_lines(text):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or len(fields) < 4:
            continue
        a, b = fields[1], fields[2]
        if a == b:
            continue
        key = frozenset((a, b))
        table[key] = table.get(key, 0.0) + number(fields[3])
    return table


def between(table, a, b):
    return table.get(frozenset((a, b)), 0.0)


def pair_figures(table, victim, aggressor):
    (p, n), (ap, an) = victim, aggressor
    c = {(v, a): between(table, v, a) for v in (p, n) for a in (ap, an)}
    # differential victim against a differential, then a common-mode aggressor
    # (C_cd is zero for a mirror-symmetric layout)
    dd = c[p, ap] - c[p, an] - c[n, ap] + c[n, an]
    cd = c[p, ap] + c[p, an] - c[n, ap] - c[n, an]
    return c, dd, cd


def lef_area(text):
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not match:
        raise CouplingError("no SIZE line in the LEF")
    return float(match.group(1)), float(match.group(2))


def report(text, lef=None):
    table = capacitances(text)
    nets = {n for key in table for n in key}

    # victim and aggressor pairs
    lines = []
    for victim in VICTIMS:
        for aggressor in AGGRESSORS:
            missing = [n for n in victim + aggressor if n not in nets]
            if missing:
                raise CouplingError(f"no capacitor on {', '.join(missing)}: not the core's extraction")
            c, dd, cd = pair_figures(table, victim, aggressor)
            cells = "  ".join(f"C({v},{a}) = {c[v, a] * 1e15:.4f} fF" for v, a in c)
            lines.append(f"{victim[0]}/{victim[1]} from {aggressor[0]}/{aggressor[1]}: {cells}")
            lines.append(f"  C_dd = {dd * 1e15:.4f} fF  C_cd = {cd * 1e15:.4f} fF")

    # core area from the LEF's SIZE line
    if lef is not None:
        width, height = lef_area(lef)
        lines.append(f"core {width:.2f} um x {height:.2f} um = {width * height / 1e6:.4f} mm2")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        lef = Path(argv[2]).read_text() if len(argv) == 3 else None
        print(report(Path(argv[1]).read_text(), lef))
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
