#!/usr/bin/env python3
import math
import os
import sys

INV1_FILE = "snm_inv1.txt"
INV2_FILE = "snm_inv2.txt"
MIN_POINTS = 20
SWEEP_NOISE = 1e-4
GRID_POINTS = 4001


class CurveError(Exception):
    pass


def read_curve(path, forced):
    """Return the (q, qb) points of one sweep, in sweep order.

    forced names the column that the sweep drives, "v(q)" or "v(qb)". It must
    rise from the first row to the last, within the forcing resistor's drop, or
    the file is not the sweep it claims to be.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}")
    if not lines:
        raise CurveError(f"{path}: empty")

    header = [name.lower() for name in lines[0]]
    if "v(q)" not in header or "v(qb)" not in header:
        raise CurveError(f"{path}: header lacks v(q) and v(qb)")
    q_column = header.index("v(q)")
    qb_column = header.index("v(qb)")

    points = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise CurveError(f"{path}: line {number} has {len(fields)} fields, not {len(header)}")
        try:
            q, qb = float(fields[q_column]), float(fields[qb_column])
        except ValueError:
            raise CurveError(f"{path}: line {number} is not numeric")
        if not (math.isfinite(q) and math.isfinite(qb)):
            raise CurveError(f"{path}: line {number} is not finite")
        points.append((q, qb))
    if len(points) < MIN_POINTS:
        raise CurveError(f"{path}: {len(points)} points, at least {MIN_POINTS} needed")

    driven = [point[0] if forced == "v(q)" else point[1] for point in points]
    if any(later < earlier - SWEEP_NOISE for earlier, later in zip(driven, driven[1:])):
        raise CurveError(f"{path}: {forced} does not rise through the sweep")
    if driven[-1] <= driven[0]:
        raise CurveError(f"{path}: {forced} does not move")
    return points


def rotated(points):
    """Points in the frame turned by 45 degrees, sorted by u = (q - qb)/sqrt(2)."""
    turned = [((q - qb) / math.sqrt(2), (q + qb) / math.sqrt(2)) for q, qb in points]
    turned.sort()
    return turned


def interpolate(curve, u):
    low, high = 0, len(curve) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if curve[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, v0), (u1, v1) = curve[low], curve[high]
    if u1 == u0:
        return max(v0, v1)
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def lobes(inv1, inv2):
    """Side of the largest square in each lobe, in volts.

    inv1 holds qb = f(q) and inv2 holds q = g(qb). Along a line of slope +1 the
    distance between the curves, over sqrt(2), is the side of the square whose
    opposite corners touch them, and the largest over all such lines is the lobe.
    inv1 lies above inv2 in the lobe with q low and below it in the other, so the
    first value is the lobe that holds a 0. A side at or below zero means no lobe.
    """
    first, second = rotated(inv1), rotated(inv2)
    start = max(first[0][0], second[0][0])
    stop = min(first[-1][0], second[-1][0])
    if stop <= start:
        raise CurveError("the curves share no range")
    zero_lobe = one_lobe = -math.inf
    for step in range(GRID_POINTS):
        u = start + (stop - start) * step / (GRID_POINTS - 1)
        gap = (interpolate(first, u) - interpolate(second, u)) / math.sqrt(2)
        zero_lobe = max(zero_lobe, gap)
        one_lobe = max(one_lobe, -gap)
    return zero_lobe, one_lobe


def hold_snm(folder):
    inv1 = read_curve(os.path.join(folder, INV1_FILE), "v(q)")
    inv2 = read_curve(os.path.join(folder, INV2_FILE), "v(qb)")
    return min(lobes(inv1, inv2))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        snm = hold_snm(folder)
    except CurveError as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1
    print(f"hold_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
