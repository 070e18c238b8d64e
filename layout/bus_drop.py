#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bus_drop.py  Estimates the array's source and drain bus drops
# ---------------------------------------------------------------------------
# Extraction is capacitance only, so the bus drops are estimated here on a
# 1 um grid of each plane, with the layers below it in parallel along their
# own direction. The current leaves every power unit's via stack and enters
# the plane over a square at the array centre.
import sys

import numpy as np

# ---------------------------------------------------------------------------
# Array and sheet resistances (um, Ohm/sq)
# ---------------------------------------------------------------------------
PITCH_X, PITCH_Y = 5.92, 10.4
PLANE_X, PLANE_Y = (5.92, 320.08), (9.05, 207.45)
INNER_DUMMIES = {(1, 1), (1, 53), (19, 1), (19, 53), (10, 1), (10, 53)}
SENSE = (10, 27)
CURRENT = 0.05
STEP = 1.0

MET2, MET3, MET4, MET5 = 0.125, 0.047, 0.047, 0.0285
STRIPE_SHARE = 3.75 / PITCH_Y
COLUMN_SHARE = 2.55 / PITCH_X
HOLE_SHARE = 1 - 2.75 * 2.8 / (PITCH_X * PITCH_Y)


def parallel(*sheets):
    return 1 / sum(1 / sheet for sheet in sheets)


# source on met5, drain on met4 with a hole round every source island
BUSES = {
    "source": (parallel(MET5, MET2 / STRIPE_SHARE), parallel(MET5, MET3 / COLUMN_SHARE)),
    "drain":  (parallel(MET4 / HOLE_SHARE, MET2 / STRIPE_SHARE),
               parallel(MET4 / HOLE_SHARE, MET3 / COLUMN_SHARE)),
}


def units():
    for row in range(1, 20):
        for column in range(1, 54):
            if (row, column) not in INNER_DUMMIES and (row, column) != SENSE:
                yield column * PITCH_X + 2.9, row * PITCH_Y + 4.0


def drops(sheet_x, sheet_y, feed):
    nx = int(round((PLANE_X[1] - PLANE_X[0]) / STEP))
    ny = int(round((PLANE_Y[1] - PLANE_Y[0]) / STEP))
    xs = PLANE_X[0] + (np.arange(nx) + 0.5) * STEP
    ys = PLANE_Y[0] + (np.arange(ny) + 0.5) * STEP
    centre_x, centre_y = sum(PLANE_X) / 2, sum(PLANE_Y) / 2
    fixed = (np.abs(xs[None, :] - centre_x) <= feed / 2) & (np.abs(ys[:, None] - centre_y) <= feed / 2)

    # sinks
    places = [(int((y - PLANE_Y[0]) / STEP), int((x - PLANE_X[0]) / STEP)) for x, y in units()]
    sink = np.zeros((ny, nx))
    for j, i in places:
        sink[j, i] += CURRENT / len(places)

    def apply(v):
        out = np.zeros_like(v)
        d = v[:, 1:] - v[:, :-1]
        out[:, 1:] += d / sheet_x
        out[:, :-1] -= d / sheet_x
        d = v[1:, :] - v[:-1, :]
        out[1:, :] += d / sheet_y
        out[:-1, :] -= d / sheet_y
        out[fixed] = v[fixed]
        return out

    # conjugate gradients, with the feed held at 0 V
    b = sink.copy()
    b[fixed] = 0
    v = np.zeros_like(b)
    r = b - apply(v)
    p = r.copy()
    rs = (r * r).sum()
    for _ in range(50000):
        ap = apply(p)
        alpha = rs / (p * ap).sum()
        v += alpha * p
        r -= alpha * ap
        new = (r * r).sum()
        if new < 1e-32:
            break
        p = r + new / rs * p
        rs = new
    else:
        raise RuntimeError("the plane solution did not converge")
    values = np.array([v[j, i] for j, i in places])
    return values.mean(), values.max()


def main(argv):
    feeds = [float(value) for value in argv[1:]] or [20.0]
    print(f"{'feed um':>8} {'bus':>7} {'mean mV':>8} {'worst mV':>9}")
    for feed in feeds:
        for name, (sheet_x, sheet_y) in BUSES.items():
            mean, worst = drops(sheet_x, sheet_y, feed)
            print(f"{feed:8.0f} {name:>7} {mean * 1e3:8.3f} {worst * 1e3:9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
