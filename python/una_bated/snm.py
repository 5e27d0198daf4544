"""Read noise margin from butterfly curves"""
import math
from pathlib import Path

import numpy as np

MIN_POINTS = 10
SPAN_TOLERANCE = 0.02


class CurveError(ValueError):
    """A butterfly curve file that cannot be measured."""


def read_curve(path, vdd):
    """Return (forced, response) from a two-column wrdata file of a DC sweep."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such curve file")

    # Parse every line strictly, so a cut or mixed-up file stops here
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) < 2:
            raise CurveError(f"{path}:{number}: expected two columns, got {len(values)}")
        rows.append(values[:2])
    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, at least {MIN_POINTS} are needed")

    # Check the sweep itself
    data = np.array(rows)
    forced, response = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: the curve holds a NaN or infinite value")
    if np.any(np.diff(forced) <= 0):
        raise CurveError(f"{path}: the forced voltage does not rise monotonically")
    if forced[0] > SPAN_TOLERANCE * vdd or forced[-1] < (1 - SPAN_TOLERANCE) * vdd:
        raise CurveError(
            f"{path}: the sweep covers {forced[0]:.3f} to {forced[-1]:.3f} V, not 0 to {vdd:.3f} V")
    return forced, response


def _rotate(x, y, path):
    """Map a curve onto u = (x - y)/sqrt 2, v = (x + y)/sqrt 2, with u rising."""
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    if u[-1] < u[0]:
        u, v = u[::-1], v[::-1]
    if np.any(np.diff(u) <= 0):
        raise CurveError(f"{path}: the curve folds back across the 45 degree diagonal")
    return u, v


def lobe_sides(forced_q, forced_qb, vdd):
    """Return the largest square side in each lobe: (q low, q high), in volts.

    forced_q holds (q, qb) with q swept, forced_qb holds (qb, q) with qb swept.
    A closed lobe gives zero.
    """
    q_a, qb_a = forced_q
    qb_b, q_b = forced_qb
    u_a, v_a = _rotate(q_a, qb_a, "curve with q forced")
    u_b, v_b = _rotate(q_b, qb_b, "curve with qb forced")

    # Compare both curves along every 45 degree line they share
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if high - low < 0.5 * vdd:
        raise CurveError("the two curves share too little of the diagonal to form a butterfly")
    u = np.union1d(u_a, u_b)
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)

    # Split the lobes at the crossing nearest the centre, the metastable point
    middle = 0.0
    crossings = np.nonzero(gap[:-1] * gap[1:] <= 0)[0]
    if crossings.size:
        k = crossings[np.argmin(np.abs(u[crossings]))]
        step = gap[k] - gap[k + 1]
        middle = u[k] if step == 0 else u[k] + (u[k + 1] - u[k]) * gap[k] / step
    q_low = np.append(gap[u <= middle], 0.0)
    q_high = np.append(-gap[u >= middle], 0.0)

    # The square diagonal lies along v, so its side is the gap over sqrt 2
    return float(q_low.max() / math.sqrt(2)), float(q_high.max() / math.sqrt(2))


def read_snm(path_forced_q, path_forced_qb, vdd):
    """Return (snm, sides) in volts from the two curve files; snm is the smaller lobe."""
    forced_q = read_curve(path_forced_q, vdd)
    forced_qb = read_curve(path_forced_qb, vdd)
    sides = lobe_sides(forced_q, forced_qb, vdd)
    return min(sides), sides
