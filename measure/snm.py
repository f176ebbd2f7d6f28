"""Butterfly SNM, N-curve margins and the worst-of-n estimate for the CAM cell."""

import math
import os

# numpy's OpenBLAS starts a thread on every core at import, and they spin for a while: about
# half a CPU second for each run of these scripts, on curves that need no BLAS at all
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402


class SweepError(Exception):
    """A sweep file is missing, short, garbled or not usable."""


MIN_POINTS = 20


# sweep files

def read_sweep(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays, one per requested column name, plus the
    scale under the key "scale".
    """
    if not os.path.isfile(path):
        raise SweepError(f"{path}: sweep file is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise SweepError(f"{path}: sweep file is empty")

    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise SweepError(f"{path}: columns {missing} not in header {header}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SweepError(f"{path}:{number}: expected {len(header)} fields, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number in {fields}") from None
    if len(rows) < MIN_POINTS:
        raise SweepError(f"{path}: only {len(rows)} points, need at least {MIN_POINTS}")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SweepError(f"{path}: NaN or infinite value in the sweep")
    scale = table[:, 0]
    if not np.all(np.diff(scale) > 0):
        raise SweepError(f"{path}: sweep variable is not strictly increasing")

    columns = {"scale": scale}
    for name in names:
        columns[name] = table[:, header.index(name)]
    return columns


# butterfly

def butterfly_lobes(x, out_a, out_b, points=4001):
    """Largest square in each lobe of a butterfly plot, in volts.

    Curve A is (x, out_a(x)) and curve B is mirrored, (out_b(y), y), both
    from the same input sweep x. In coordinates turned by 45 degrees each
    curve becomes a single-valued function v(u); the diagonal of the
    largest square in a lobe is the largest vertical gap between them, and
    the side is that gap over sqrt(2). A lobe that does not exist comes
    out as zero or below.
    """
    x = np.asarray(x, dtype=float)
    out_a = np.asarray(out_a, dtype=float)
    out_b = np.asarray(out_b, dtype=float)
    if not (len(x) == len(out_a) == len(out_b)) or len(x) < MIN_POINTS:
        raise SweepError("butterfly: curves are short or of unequal length")
    for name, values in (("input", x), ("curve A", out_a), ("curve B", out_b)):
        if not np.all(np.isfinite(values)):
            raise SweepError(f"butterfly: NaN in {name}")
    if not np.all(np.diff(x) > 0):
        raise SweepError("butterfly: input sweep is not strictly increasing")

    root2 = math.sqrt(2.0)
    u_a = (x - out_a) / root2
    v_a = (x + out_a) / root2
    u_b = (out_b - x) / root2
    v_b = (out_b + x) / root2
    order = np.argsort(u_b)
    u_b, v_b = u_b[order], v_b[order]
    if not (np.all(np.diff(u_a) > 0) and np.all(np.diff(u_b) > 0)):
        raise SweepError("butterfly: a transfer curve rises, so it is not an inverter")

    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if high <= low:
        raise SweepError("butterfly: the two curves do not overlap")
    grid = np.linspace(low, high, points)
    gap = np.interp(grid, u_b, v_b) - np.interp(grid, u_a, v_a)
    return float(np.max(gap) / root2), float(np.max(-gap) / root2)


def butterfly_snm(x, out_a, out_b):
    """Static noise margin: the smaller of the two lobes, in volts."""
    return min(butterfly_lobes(x, out_a, out_b))


# N-curve

def ncurve_margins(v, current):
    """SVNM (V) and SINM (A) from an N-curve.

    current is injected into the node, counted positive. Sweeping the node
    up from the low state, the curve must cross zero three times, rising
    through the first (the low stable point), falling through the second
    (the metastable point) and rising through the third (the high stable
    point). SVNM is the voltage between the first two zeros and SINM the
    peak current between them.
    """
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(v) != len(current) or len(v) < MIN_POINTS:
        raise SweepError("N-curve: short or unequal vectors")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(current))):
        raise SweepError("N-curve: NaN in the sweep")
    if not np.all(np.diff(v) > 0):
        raise SweepError("N-curve: node voltage is not strictly increasing")

    sign = np.sign(current)
    nonzero = np.nonzero(sign)[0]
    zeros = []
    for first, second in zip(nonzero[:-1], nonzero[1:]):
        if sign[first] != sign[second]:
            step = current[second] - current[first]
            fraction = -current[first] / step
            zeros.append((v[first] + fraction * (v[second] - v[first]),
                          first, second, sign[second] > 0))
    if len(zeros) != 3:
        raise SweepError(f"N-curve: expected three zeros, found {len(zeros)}")
    rising = [zero[3] for zero in zeros]
    if rising != [True, False, True]:
        raise SweepError("N-curve: zeros cross in the wrong direction, "
                         "so the current sign is flipped (injected current must count positive)")

    svnm = zeros[1][0] - zeros[0][0]
    inside = current[zeros[0][2]:zeros[1][1] + 1]
    sinm = float(np.max(inside))
    return float(svnm), sinm


# worst-of-n estimate

def expected_maximum(n, points=20001):
    """Expected maximum of n independent standard normal samples."""
    if n < 1:
        raise ValueError("n must be at least 1")
    z = np.linspace(-10.0, 10.0, points)
    pdf = np.exp(-0.5 * z * z) / math.sqrt(2.0 * math.pi)
    cdf = 0.5 * (1.0 + np.array([math.erf(value / math.sqrt(2.0)) for value in z]))
    density = n * pdf * cdf ** (n - 1)
    return float(np.trapezoid(z * density, z) if hasattr(np, "trapezoid") else np.trapz(z * density, z))


def worst_of_n(mean, sigma, n):
    """Expected worst of n samples of a margin: mean less k(n) sigma."""
    return mean - expected_maximum(n) * sigma
