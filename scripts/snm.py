import math
import os
import sys

import numpy as np

CURVES = "snm_curves.txt"
COLUMNS = ["v-sweep", "v(q)", "v(qb)"]

# a half cell's output may rise by this much against the sweep and still count as falling
RISE_TOLERANCE = 0.005

# differences below this are solver noise, not a lobe
FLOOR = 1e-6


class ButterflyError(Exception):
    pass


def read_curves(path):
    if not os.path.isfile(path):
        raise ButterflyError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ButterflyError(f"{path}: empty")
    if lines[0] != COLUMNS:
        raise ButterflyError(f"{path}: header {' '.join(lines[0])!r}, expected {' '.join(COLUMNS)!r}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise ButterflyError(f"{path}:{number}: {len(fields)} columns, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ButterflyError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ButterflyError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) < 10:
        raise ButterflyError(f"{path}: {len(rows)} points, too few for a butterfly")

    data = np.array(rows)
    sweep, q, qb = data[:, 0], data[:, 1], data[:, 2]
    if np.any(np.diff(sweep) <= 0):
        raise ButterflyError(f"{path}: the input sweep does not rise steadily")
    return sweep, q, qb


def falling(sweep, output, name):
    span = sweep[-1] - sweep[0]
    rise = np.max(output - np.minimum.accumulate(output))
    if rise > RISE_TOLERANCE:
        raise ButterflyError(f"{name} rises by {rise * 1e3:.1f} mV along the sweep, not an inverter")
    if output[0] - output[-1] < 0.5 * span:
        raise ButterflyError(f"{name} falls by {(output[0] - output[-1]) * 1e3:.1f} mV only, not an inverter")
    return np.minimum.accumulate(output)


def lobes(sweep, q, qb):
    """Sides of the largest squares in the two lobes, (q high, q low), in volts.

    The plane is (QB, Q). The left half gives Q = f(QB) and the right half QB = g(Q). In axes turned
    by 45 degrees, u = (x - y)/sqrt(2) and v = (x + y)/sqrt(2), both curves are single-valued in u.
    The diagonal of the largest square in a lobe is the widest gap in v between them, and its side
    is that gap over sqrt(2).
    """
    q = falling(sweep, q, "v(q)")
    qb = falling(sweep, qb, "v(qb)")

    left_u = (sweep - q) / math.sqrt(2)
    left_v = (sweep + q) / math.sqrt(2)
    right_u = (qb - sweep)[::-1] / math.sqrt(2)
    right_v = (qb + sweep)[::-1] / math.sqrt(2)

    # both are polylines, so the widest gap lies on a breakpoint of one of them
    low = max(left_u[0], right_u[0])
    high = min(left_u[-1], right_u[-1])
    if not low < high:
        raise ButterflyError("the two curves do not overlap")
    u = np.unique(np.concatenate([left_u, right_u, [low, high]]))
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, right_u, right_v) - np.interp(u, left_u, left_v)

    # the q-high lobe is where the left curve lies beyond the right one, at the smaller u
    sign = np.where(gap > FLOOR, 1, np.where(gap < -FLOOR, -1, 0))
    best = {1: None, -1: None}
    start = 0
    for index in range(1, len(u) + 1):
        if index == len(u) or sign[index] != sign[start]:
            if sign[start] != 0:
                segment = slice(start, index)
                peak = int(np.argmax(np.abs(gap[segment]))) + start
                if best[sign[start]] is None or abs(gap[peak]) > abs(gap[best[sign[start]]]):
                    best[sign[start]] = peak
            start = index

    if best[-1] is None:
        raise ButterflyError("the lobe with Q high is absent")
    if best[1] is None:
        raise ButterflyError("the lobe with Q low is absent")
    if u[best[-1]] >= u[best[1]]:
        raise ButterflyError("the curves cross once only, so one lobe is absent")
    return abs(gap[best[-1]]) / math.sqrt(2), abs(gap[best[1]]) / math.sqrt(2)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("snm: SIGNOFF_DIR is not set")
    try:
        high, low = lobes(*read_curves(os.path.join(folder, CURVES)))
    except ButterflyError as error:
        sys.exit(f"snm: {error}")
    print(f"lobe_high_mv = {high * 1e3:.2f}")
    print(f"lobe_low_mv = {low * 1e3:.2f}")
    print(f"rsnm_mv = {min(high, low) * 1e3:.2f}")


if __name__ == "__main__":
    main()
