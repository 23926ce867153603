# ----------------------------------------------------------------------------
# merge.py   extracted netlist clean-up for simulation
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

MOS      = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED   = ("w", "ad", "as", "pd", "ps")
# summed, and free to differ between fingers (end fingers have less junction)
JUNCTION = ("ad", "as", "pd", "ps")
UNIT     = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * UNIT.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


# ============================================================================
# Finger joining
# ============================================================================

def same_value(a, b):
    """Two parameter values agree: equal as numbers where both are numbers, else as text."""
    if a is None or b is None:
        return a is b
    try:
        x, y = number(a), number(b)
    except MergeError:
        return a.lower() == b.lower()
    return x == y or abs(x - y) <= 1e-9 * max(abs(x), abs(y))


def check_agree(group, name, model, params, key):
    """Refuse a finger that differs from its group's first in anything but orientation."""
    first = group["name"]
    nets = sorted(key[2]) * (2 if len(key[2]) == 1 else 1)
    where = f"gate {key[0]}, body {key[1]}, between {nets[0]} and {nets[1]}"
    if model != group["model"]:
        raise MergeError(f"{first} and {name} stand in parallel ({where}) but differ in model: "
                         f"{group['model']} against {model}; fingers are joined only when they agree in all but orientation")
    rest = group["rest"]
    for field in sorted(set(rest) | set(params)):
        if field in JUNCTION:
            continue
        if not same_value(rest.get(field), params.get(field)):
            raise MergeError(f"{first} and {name} stand in parallel ({where}) but differ in {field}: "
                             f"{rest.get(field, '(none)')} against {params.get(field, '(none)')}; "
                             f"fingers are joined only when they agree in all but orientation")


# Magic writes each MOS finger as its own device, about 2.5 times the
# schematic's device count, and the transient benches pay as much again.
# Parallel fingers (same gate, body and diffusion pair, either orientation)
# are joined into one ng device, as LVS and the kit's model see them. The
# kit's ng device is ng equal fingers, so a group whose fingers differ in
# anything but orientation and junction terms is refused. A joined device
# draws one Monte Carlo mismatch sample, as the schematic's device does.

def merge(text):
    """Returns (text, fingers read, devices written) with parallel MOS fingers joined."""
    out, groups, order, fingers, dummies = [], {}, [], 0, 0
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() in MOS:
            name, d, g, s, b, model = words[:6]
            params = {}
            for word in words[6:]:
                if "=" not in word:
                    raise MergeError(f"{name}: an unnamed parameter '{word}'")
                key, value = word.split("=", 1)
                params[key.lower()] = value
            if params.get("ng", "1") not in ("1", "1.0") or params.get("m", "1") not in ("1", "1.0"):
                raise MergeError(f"{name}: already has ng or m; only single fingers are joined")
            fingers += 1

            # A shorted dummy carries no channel current, so it is no finger.
            if d == g == s:
                out.append(line)
                dummies += 1
                continue
            key = (g, b, frozenset((d, s)))
            if key not in groups:
                groups[key] = {"name": name, "model": model.lower(), "d": d, "s": s, "ng": 0,
                               "sums": dict.fromkeys(SUMMED, 0.0), "rest": params}
                order.append(key)
                out.append(key)
            group = groups[key]
            check_agree(group, name, model.lower(), params, key)
            swapped = d != group["d"]
            for field in SUMMED:
                source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(field, field) if swapped else field
                group["sums"][field] += number(params.get(source, "0"))
            group["ng"] += 1
        else:
            out.append(line)

    # joined devices in place of their first finger
    lines = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            model, g, b = group["model"], item[0], item[1]
            sums = group["sums"]
            rest = "".join(f" {k}={v}" for k, v in group["rest"].items() if k not in SUMMED + ("ng", "m", "l"))
            lines.append(
                f"{group['name']} {group['d']} {g} {group['s']} {b} {model} w={sums['w']:.6g} l={group['rest'].get('l')} "
                f"ng={group['ng']} m=1 ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g}{rest}"
            )
        else:
            lines.append(item)
    return "\n".join(lines) + "\n", fingers, len(order) + dummies


# ============================================================================
# Small couplings
# ============================================================================

# Hundreds of small couplings between inner nets (resistor bar joints, device
# strips) filled the sparse matrix's factors and made each time step three
# times slower. Those under the floor that join no two ports go to VSS at both
# ends, so each node keeps its total capacitance. Couplings between ports (the
# RF, LO and IF nets) all stay.
COUPLING_FLOOR = 1e-15
RESISTORS      = ("rsil",)


def inert(words):
    """True for a device with every terminal on one net (no voltage, so leaving it out is exact)."""
    if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() in MOS:
        return len(set(words[1:5])) == 1
    if len(words) >= 5 and words[0][0] in "xX" and words[4].lower() in RESISTORS:
        return len(set(words[1:4])) == 1
    return False


def ground_small_couplings(text, floor=COUPLING_FLOOR, ground="VSS"):
    """Returns (text, couplings moved, devices left out) with small couplings moved to GROUND."""
    out, moved, left, ports, grounded = [], 0, 0, set(), {}
    for line in logical_lines(text):
        words = line.split()
        if inert(words):
            left += 1
            continue
        if words and words[0].lower() == ".subckt":
            ports = set(words[2:])
        if words and words[0].lower() == ".ends" and grounded:
            for k, (net, value) in enumerate(sorted(grounded.items())):
                out.append(f"Cground{k} {net} {ground} {value:.6g}")
            grounded = {}
        if len(words) >= 4 and words[0][0] in "cC" and ground not in words[1:3] and words[1] != words[2]:
            value = number(words[3])
            if value < floor and not (words[1] in ports and words[2] in ports):
                if ground not in ports:
                    raise MergeError(f"{words[0]}: no {ground} port to move it to")
                for net in words[1:3]:
                    grounded[net] = grounded.get(net, 0.0) + value
                moved += 1
                continue
        out.append(line)
    return "\n".join(out) + "\n", moved, left


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m lacmix.merge EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        print(f"error: {source}: no such file (make the extraction first)", file=sys.stderr)
        return 1
    try:
        text, fingers, devices = merge(source.read_text())
    except MergeError as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    if not any(line.split()[0].upper().startswith("X") for line in text.splitlines() if line.split()):
        print(f"error: {source}: no device found", file=sys.stderr)
        return 1
    try:
        text, moved, left = ground_small_couplings(text)
    except MergeError as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(
        f"* Generated by `python3 -m lacmix.merge {source} {target}`: {fingers} MOS fingers joined into {devices} devices; "
        f"{moved} couplings under 1 fF that join no two ports moved to VSS; {left} devices with every terminal "
        f"on one net left out; every other line as extracted\n" + text)
    print(f"{target}: {fingers} MOS fingers into {devices} devices, {moved} small couplings to VSS, {left} inert devices left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
