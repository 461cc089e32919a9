#!/usr/bin/env python3
"""Read static noise margin from the three open-loop curves that bench/read_snm.sp writes.

Curve A is Q against the forced QB of the stacked inverter. Curves up and down are QB
against the forced Q of the Schmitt inverter, swept up (the branch that holds a stored 0)
and down (the branch that holds a stored 1). Each lobe's margin is the side of the
largest square between the curves, found along the diagonal after a 45 degree rotation.
"""
import math
import os
import sys

import numpy as np


class CurveError(ValueError):
    pass


def read_curve(path):
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if number == 1 and not _is_number(fields[0]):
                continue
            if len(fields) != 2 or not all(_is_number(field) for field in fields):
                raise CurveError(f"{path}:{number}: expected two numbers, got {line.strip()!r}")
            rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 10:
        raise CurveError(f"{path}: {len(rows)} points, at least 10 needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: values that are not finite")
    return data[:, 0], data[:, 1]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _rotated(x, y):
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    order = np.argsort(u)
    return u[order], v[order]


def lobe_margins(forced_qb, q, forced_q_up, qb_up, forced_q_down, qb_down):
    """Return (margin of the stored-0 lobe, margin of the stored-1 lobe) in volts.

    A lobe that is missing reads zero or less.
    """
    ua, va = _rotated(q, forced_qb)
    margins = []
    for forced, response, sign in ((forced_q_up, qb_up, -1), (forced_q_down, qb_down, 1)):
        ub, vb = _rotated(forced, response)
        low = max(ua[0], ub[0])
        high = min(ua[-1], ub[-1])
        if high <= low:
            raise CurveError("curves share no range")
        if sign < 0:
            grid = np.linspace(low, min(high, 0.0), 400)
        else:
            grid = np.linspace(max(low, 0.0), high, 400)
        difference = np.interp(grid, ua, va) - np.interp(grid, ub, vb)
        margins.append(float(np.max(sign * difference)) / math.sqrt(2))
    return margins[0], margins[1]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        forced_qb, q = read_curve(os.path.join(folder, "snm_a.txt"))
        up_q, up_qb = read_curve(os.path.join(folder, "snm_up.txt"))
        down_q, down_qb = read_curve(os.path.join(folder, "snm_down.txt"))
        zero, one = lobe_margins(forced_qb, q, up_q, up_qb, down_q, down_qb)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm0_mv = {zero * 1e3:.3f}")
    print(f"snm1_mv = {one * 1e3:.3f}")
    print(f"snm_mv = {min(zero, one) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
