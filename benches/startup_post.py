#!/usr/bin/env python3
import math
import os
import sys

import measure

TRACE_NAME = "startup.dat"
BAND = 0.02             # of the final tail current
SUPPLY_FRACTION = 0.9   # of the final supply
HOLD = 100e-6           # s, the current must stay in band at least this long before the end
MIN_CURRENT = 10e-9     # A, a smaller final current means the bias never started


class SettleError(Exception):
    pass


# TRACE READING

def read_trace(path):
    """Rows of time, supply and mirrored current, read by the channel benches' own reader."""
    try:
        table = measure.read_table(path)
        columns = [measure.column(table, name) for name in ("time", "v(vdd)", "iref")]
    except measure.MeasureError as error:
        raise SettleError(str(error)) from None
    return [list(row) for row in zip(*columns)]


# SETTLING TIME

def crossing(t1, y1, t2, y2, level):
    if y2 == y1:
        return t2
    return t1 + (level - y1) * (t2 - t1) / (y2 - y1)


def supply_time(rows):
    level = SUPPLY_FRACTION * rows[-1][1]
    for index, (time, supply, _) in enumerate(rows):
        if supply >= level:
            if index == 0:
                return time
            previous = rows[index - 1]
            return crossing(previous[0], previous[1], time, supply, level)
    raise SettleError("supply never reaches its final value")


def entry_time(rows, band=BAND, hold=HOLD, min_current=MIN_CURRENT):
    final = rows[-1][2]
    if abs(final) < min_current:
        raise SettleError(f"final current {final:.3e} A is below {min_current:.0e} A")
    limit = band * abs(final)

    outside = [index for index, row in enumerate(rows) if abs(row[2] - final) > limit]
    if not outside:
        entry = rows[0][0]
    else:
        last = outside[-1]
        before, after = rows[last], rows[last + 1]
        edge = final + math.copysign(limit, before[2] - final)
        entry = crossing(before[0], before[2], after[0], after[2], edge)

    if rows[-1][0] - entry < hold:
        raise SettleError(f"current still outside the band {(rows[-1][0] - entry) * 1e6:.1f} us before the end")
    return entry


def settle_time(rows, **limits):
    return max(0.0, entry_time(rows, **limits) - supply_time(rows))


# MAIN

def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("startup_post: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, TRACE_NAME)

    try:
        settle = settle_time(read_trace(path))
    except (OSError, SettleError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {settle * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
