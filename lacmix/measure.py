# ----------------------------------------------------------------------------
# measure.py   figures from simulator output
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """Raised where the data cannot give the figure, in place of a stand-in value."""


# ============================================================================
# ngspice wrdata files
# ============================================================================

def read_wrdata(path):
    """{column name: array} of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector comes as NAME.re and NAME.im.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the simulation wrote no data")

    # ngspice writes no # lines, but the test cases note their source in them
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    rows = lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: a row has another number of columns than the header ({len(names)})")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: a value is not a number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns, seen = {}, {}
    for index, name in enumerate(names):
        name = name.lower()
        if name in seen:  # the second column of a complex vector
            columns[name + ".re"] = columns.pop(name)
            columns[name + ".im"] = data[:, index]
        else:
            columns[name] = data[:, index]
        seen[name] = seen.get(name, 0) + 1
    if any(count > 2 for count in seen.values()):
        raise MeasureError(f"{path}: a column name stands more than twice")
    return columns


def column(columns, name, path="the data"):
    key = name.lower()
    if key not in columns:
        raise MeasureError(f"{path} has no column {name} (only: {', '.join(columns)})")
    return columns[key]


def complex_column(columns, name, path="the data"):
    return column(columns, name + ".re", path) + 1j * column(columns, name + ".im", path)


# ============================================================================
# Windows and tones
# ============================================================================

def whole_periods(length, frequencies, tolerance=1e-6):
    """Raise unless a window of this length holds a whole number of periods of each frequency."""
    for frequency in frequencies:
        periods = length * frequency
        if abs(periods - round(periods)) > tolerance * max(1.0, periods) or round(periods) < 1:
            raise MeasureError(f"a window of {length:g} s holds {periods:.6f} periods of {frequency:g} Hz, not a whole number")


def window(t, y, t0, t1):
    """The uniformly spaced samples with t0 <= t < t1; raise where the data do not cover the window evenly."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 4:
        raise MeasureError("time and value need equal lengths of at least 4 samples")
    if t[0] > t0 + 1e-15 or t[-1] < t1 - 2 * (t[1] - t[0]):
        raise MeasureError(f"the data span {t[0]:.4g}-{t[-1]:.4g} s and do not cover the window {t0:.4g}-{t1:.4g} s")
    step = np.diff(t)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * np.mean(step):
        raise MeasureError("the samples are not uniformly spaced (linearize the data before writing it)")
    dt = np.mean(step)
    start = int(round((t0 - t[0]) / dt))
    count = int(round((t1 - t0) / dt))
    if start < 0 or start + count > len(t):
        raise MeasureError("the window runs past the data")
    return t[start:start + count], y[start:start + count]


def tone(t, y, frequency, t0, t1):
    """The complex DFT amplitude (peak) of y at this frequency over [t0, t1), which must hold whole periods."""
    whole_periods(t1 - t0, [frequency])
    tw, yw = window(t, y, t0, t1)
    if 1.0 / (tw[1] - tw[0]) < 4 * frequency:
        raise MeasureError(f"{1 / (tw[1] - tw[0]):.4g} samples a second are too few for a tone at {frequency:.4g} Hz")
    return 2.0 / len(yw) * np.sum(yw * np.exp(-2j * np.pi * frequency * tw))


def amplitude(t, y, frequency, t0, t1):
    return float(abs(tone(t, y, frequency, t0, t1)))


def mean_over(t, y, t0, t1):
    return float(np.mean(window(t, y, t0, t1)[1]))


def drift(t, y, t0, t1):
    """The change of y's mean from the first half of the window to the second."""
    middle = 0.5 * (t0 + t1)
    return mean_over(t, y, middle, t1) - mean_over(t, y, t0, middle)


def db(ratio):
    if not ratio > 0:
        raise MeasureError(f"a ratio of {ratio} has no value in dB")
    return 20.0 * math.log10(ratio)


# ============================================================================
# Third-order intercept
# ============================================================================

def intercept_side(products):
    """Which of the two third-order products (2 f1 - f2 beside f1, 2 f2 - f1 beside f2) is the larger."""
    if len(products) != 2:
        raise MeasureError("a two-tone run has two third-order products")
    return 0 if products[0] >= products[1] else 1


def iip3_dbm(prf_dbm, fundamentals, products):
    """IIP3 in dBm from the larger third-order product and its fundamental (the lower intercept)."""
    k = intercept_side(products)
    if not (fundamentals[k] > 0 and products[k] > 0):
        raise MeasureError("a two-tone run needs positive tone amplitudes")
    return prf_dbm + db(fundamentals[k] / products[k]) / 2.0


# ============================================================================
# RF match
# ============================================================================

def s11_db(frequency, z, z0=100.0):
    """|S11| in dB of the impedance z against z0, through scikit-rf."""
    import skrf

    z = np.asarray(z, complex)
    if z.ndim != 1 or len(z) != len(frequency) or len(z) < 2:
        raise MeasureError("S11 needs an impedance at each of at least two frequencies")
    if not np.all(np.isfinite(z)):
        raise MeasureError("the impedance has a value that is not finite")
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency, float), unit="hz"),
                           s=skrf.network.z2s(z.reshape(-1, 1, 1), z0=z0), z0=z0)
    return network.s_db[:, 0, 0]


# ============================================================================
# Settling
# ============================================================================

def settling_time(t, y, final, band, start):
    """Seconds from start to the last exit from final +- band, or 0 if there is none.

    A signal still outside the band at its last sample has not settled and raises.
    """
    t, y = np.asarray(t, float), np.asarray(y, float)
    keep = t >= start
    if keep.sum() < 2:
        raise MeasureError("no samples after the start")
    t, y = t[keep], y[keep]
    outside = np.abs(y - final) > band
    if outside[-1]:
        raise MeasureError(f"the signal is still outside its band at the end ({y[-1]:.6g} against {final:.6g} +- {band:.3g})")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate the crossing into the band
    y0, y1 = y[last] - final, y[last + 1] - final
    edge = band if y0 > 0 else -band
    fraction = (y0 - edge) / (y0 - y1) if y0 != y1 else 0.0
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def moving_mean(t, y, length):
    """y averaged over a sliding window of this length (in time), on uniform samples."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    dt = np.mean(np.diff(t))
    count = max(1, int(round(length / dt)))
    if count > len(y):
        raise MeasureError("the averaging window is longer than the data")
    kernel = np.ones(count) / count
    smooth = np.convolve(y, kernel, mode="valid")
    return t[count - 1:], smooth


# ============================================================================
# Loop gain
# ============================================================================

def middlebrook(tv, ti):
    """The loop gain from the voltage- and current-injection return ratios of a double injection."""
    tv, ti = np.asarray(tv, complex), np.asarray(ti, complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, loop):
    """(margin in deg, unity-gain frequency in Hz, DC gain in dB) of a return ratio.

    The return ratio is positive at low frequency for negative feedback.
    """
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if len(frequency) < 3 or frequency.shape != loop.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop gain needs at least three rising frequencies")
    if not np.all(np.isfinite(loop)):
        raise MeasureError("the loop gain has a value that is not finite")
    if loop[0].real <= 0:
        raise MeasureError(f"the loop gain at {frequency[0]:.3g} Hz is {loop[0]:.3g}: not negative feedback")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * round(phase[0] / 360.0)
    # first 0 dB crossing from above
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if magnitude[0] < 0 or not len(below):
        raise MeasureError("the loop gain never crosses 0 dB from above")
    k = below[0]
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_f = np.log10(frequency[k]) + fraction * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
    at = phase[k] + fraction * (phase[k + 1] - phase[k])
    return 180.0 + float(at), float(10 ** log_f), float(magnitude[0])


# ============================================================================
# Raw files and terminal voltages
# ============================================================================

def read_raw(path):
    """{vector name: array} from an ngspice binary raw file of real vectors (`write FILE`)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the simulation wrote no data")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' section; not an ngspice binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex vectors are not read here")
    try:
        nvars, npoints = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header gives no number of variables or points") from None
    if len(names) != nvars:
        raise MeasureError(f"{path}: the header lists {len(names)} variables, not {nvars}")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != nvars * npoints or npoints < 1:
        raise MeasureError(f"{path}: {data.size} values, not {nvars} x {npoints}")
    data = data.reshape(npoints, nvars)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def _spice_lines(text):
    """Logical lines of a SPICE netlist: continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def devices(text, models, others=()):
    """[(path, [terminal nodes])] of every instance of MODELS, flattened as ngspice names them.

    Any model that is neither listed, a subcircuit of the text nor in OTHERS raises MeasureError.
    """
    models, others = {m.lower() for m in models}, {m.lower() for m in others}
    subckts, top, current, globals_ = {}, [], None, {"0"}
    for line in _spice_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif head == ".global":
            globals_.update(w.lower() for w in words[1:])
        elif head.startswith("x"):
            (subckts[current][1] if current else top).append(words)

    found = []

    def expand(lines, prefix, mapping):
        for words in lines:
            tokens = [w for w in words[1:] if "=" not in w]
            name, nodes, model = words[0].lower(), [t.lower() for t in tokens[:-1]], tokens[-1].lower()
            path = f"{prefix}{name}"
            # inner nodes as PATH.node; ground and globals keep their names
            flat = [mapping.get(n, n if (n in globals_ or not prefix) else f"{prefix}{n}") for n in nodes]
            if model in models:
                found.append((path, flat))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(flat):
                    raise MeasureError(f"{path}: {len(flat)} nodes for subcircuit {model} of {len(ports)} ports")
                expand(body, f"{path}.", dict(zip(ports, flat)))
            elif model not in others:
                raise MeasureError(f"{path}: model {model} is neither a listed device nor a subcircuit of the netlist")

    expand(top, "", {})
    return found


def largest_terminal_voltage(vectors, found):
    """(volts, device path, terminal pair) of the largest |v(a) - v(b)| between terminals of FOUND."""
    best = (-1.0, "", "")
    for path, nodes in found:
        waves = []
        for node in nodes:
            if node in ("0", "gnd"):
                waves.append(None)
                continue
            key = f"v({node})"
            if key not in vectors:
                raise MeasureError(f"{path}: no saved voltage of node {node}")
            waves.append(vectors[key])
        for i in range(len(nodes)):
            for j in range(i + 1, len(nodes)):
                a, b = waves[i], waves[j]
                if a is None and b is None:
                    continue
                diff = (a if a is not None else 0.0) - (b if b is not None else 0.0)
                peak = float(np.max(np.abs(diff)))
                if peak > best[0]:
                    best = (peak, path, f"{nodes[i]}-{nodes[j]}")
    if best[0] < 0:
        raise MeasureError("no device terminals to measure")
    return best
