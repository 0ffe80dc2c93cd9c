"""Butterfly-curve squares of a cross-coupled pair.

The noise margin is the side of the largest square that fits inside a lobe
of the butterfly (E. Seevinck, F. List, J. Lohstroh, "Static-Noise Margin
Analysis of MOS SRAM Cells", IEEE JSSC 22(5), 1987, and "Robustness analysis
in SRAM bit cells", section II. Methodology).

Each curve is one sweep in which one storage node is forced from 0 to vdd
and the other is read. The first curve forces node a and reads node b, the
second forces b and reads a, and both are drawn in the plane x = v(a),
y = v(b).
"""

import numpy as np

MIN_POINTS = 21
ENDPOINT_TOLERANCE = 0.01
SPAN_TOLERANCE = 0.1


class SweepError(ValueError):
    pass


def check_sweep(forced, response, vdd):
    forced = np.asarray(forced, dtype=float)
    response = np.asarray(response, dtype=float)
    if vdd <= 0:
        raise SweepError(f"supply {vdd} V is not positive")
    if forced.ndim != 1 or response.shape != forced.shape:
        raise SweepError(f"sweep shapes differ: {forced.shape} forced, {response.shape} read")
    if forced.size < MIN_POINTS:
        raise SweepError(f"sweep has {forced.size} points, fewer than {MIN_POINTS}")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(response))):
        raise SweepError("sweep holds a value that is not a finite number")
    if np.any(np.diff(forced) <= 0):
        raise SweepError("forced voltage does not rise at every point")
    if forced[0] > ENDPOINT_TOLERANCE * vdd or forced[-1] < (1 - ENDPOINT_TOLERANCE) * vdd:
        raise SweepError(f"sweep covers {forced[0]:.4g} to {forced[-1]:.4g} V, not 0 to {vdd:.4g} V")
    if response.min() < -SPAN_TOLERANCE * vdd or response.max() > (1 + SPAN_TOLERANCE) * vdd:
        raise SweepError(f"read voltage leaves the rails ({response.min():.4g} to {response.max():.4g} V)")
    return forced, response


def _diagonal(x, y, what):
    # position along the 45 degree lines x - y = c, which must rise monotonically
    offset = x - y
    if np.any(np.diff(offset) <= 0):
        raise SweepError(f"{what} curve is not a falling transfer curve")
    return offset


def diagonal_gap(first, second, vdd):
    """Offsets c and gaps x2(c) - x1(c) along the lines x - y = c.

    Both curves are piecewise linear, so the gap is too, and its extremes
    lie on the union of the breakpoints that is returned.
    """
    a_forced, b_read = check_sweep(*first, vdd)
    b_forced, a_read = check_sweep(*second, vdd)

    offset_first = _diagonal(a_forced, b_read, "first")
    offset_second = _diagonal(a_read[::-1], b_forced[::-1], "second")

    low = max(offset_first[0], offset_second[0])
    high = min(offset_first[-1], offset_second[-1])
    if high <= low:
        raise SweepError("the two curves share no diagonal")
    grid = np.union1d(offset_first, offset_second)
    grid = grid[(grid >= low) & (grid <= high)]

    x_first = np.interp(grid, offset_first, a_forced)
    x_second = np.interp(grid, offset_second, a_read[::-1])
    return grid, x_second - x_first


def lobe_sides(first, second, vdd):
    """Signed square sides of the lobes (a high, a low), in volts.

    A positive side is the largest square inside that lobe. Where the lobe
    is missing the side is negative, and its size is the smallest square
    that fits between the curves where the lobe would be. The search for
    each lobe starts from the deepest point of the other lobe, to keep out
    the slivers between the curves beyond the stable points.
    """
    _, gap = diagonal_gap(first, second, vdd)
    high = gap[int(np.argmin(gap)):].max()
    low = (-gap[:int(np.argmax(gap)) + 1]).max()
    return float(high), float(low)


def hold_snm(first, second, vdd):
    """Side of the largest square in the smaller lobe, negative if the pair is monostable."""
    return min(lobe_sides(first, second, vdd))


def write_margin(first, second, vdd):
    """Side of the smallest square between the curves of a cell being written.

    With the write wordline high the access device pulls the cell towards
    the new state, so the lobe of the old state is the smaller one. A
    positive margin means that lobe is gone and the cell flips, and a
    negative one is the side of the square still left in the old lobe.

    Squares are only sought within the swept range. Where the read curve of
    the written node ends on the axis before the curves close in, the
    smallest square has a corner at that end, which is the usual case for
    this cell.
    """
    return -min(lobe_sides(first, second, vdd))
