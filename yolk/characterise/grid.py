"""Table axes, and the midpoints kept where a table bends sharply."""

import numpy as np

# input transition, 20 % to 80 %, in ns
SLEW_FIRST, SLEW_LAST = 0.01, 1.5
# output load per unit of drive, in pF
LOAD_FIRST, LOAD_LAST = 0.00025, 0.03
POINTS = 7

# a midpoint is kept where straight interpolation misses it by more than this share
BEND = 0.02
# absolute floor of the share, in ns, so that 0.1 ps on a 2 ps delay is no bend
BEND_FLOOR = 0.004
# midpoints kept per axis at most
ADDED = 3


class GridError(ValueError):
    pass


def geometric(first, last, count=POINTS):
    if not 0 < first < last or count < 2:
        raise GridError(f"no geometric axis from {first} to {last} in {count} points")
    return [float(value) for value in np.geomspace(first, last, count)]


def slews():
    return geometric(SLEW_FIRST, SLEW_LAST)


def loads(drive):
    if drive <= 0:
        raise GridError(f"drive {drive} is not positive")
    return geometric(LOAD_FIRST * drive, LOAD_LAST * drive)


def refined(axis):
    """The axis with the geometric midpoint of each interval between its points."""
    fine = [axis[0]]
    for low, high in zip(axis, axis[1:]):
        if not high > low:
            raise GridError(f"axis {axis} does not rise")
        fine += [float(np.sqrt(low * high)), high]
    return fine


def bends(fine_axis, tables, axis):
    """{midpoint index on the fine axis: share by which interpolation misses it}.

    tables are arrays over the fine grid (slew by load). Only the base rows of
    the other axis are looked at, because only they are sure to stay.
    """
    x = np.asarray(fine_axis)
    found = {}
    for middle in range(1, len(x) - 1, 2):
        worst = 0.0
        for table in tables:
            values = np.asarray(table, float)
            if axis == 1:
                values = values.T
            if values.shape[0] != len(x):
                raise GridError(f"a table of {values.shape[0]} rows does not fit an axis of {len(x)}")
            for column in range(0, values.shape[1], 2):
                low, mid, high = values[middle - 1, column], values[middle, column], values[middle + 1, column]
                straight = low + (high - low) * (x[middle] - x[middle - 1]) / (x[middle + 1] - x[middle - 1])
                worst = max(worst, abs(mid - straight) / (abs(mid) + BEND_FLOOR))
        found[middle] = worst
    return found


def kept(fine_axis, tables, axis, limit=ADDED, threshold=BEND):
    """Fine-axis indices of the final axis: every base point and the sharpest bends past the threshold."""
    shares = bends(fine_axis, tables, axis)
    sharp = sorted((index for index, share in shares.items() if share > threshold),
                   key=lambda index: (-shares[index], index))[:limit]
    return sorted(set(range(0, len(fine_axis), 2)) | set(sharp))
