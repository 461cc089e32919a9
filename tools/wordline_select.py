#!/usr/bin/env python3
"""Wordlines that the row decoder selects wrongly, from the waveforms that bench/rowdec_select.sp writes.

The file holds time, the supply, AQ0 to AQ3 and WL0 to WL15 in columns. The access phase is
the low half of each clock period (CLK rises at whole periods from time 0). In each access
phase the address is read from AQ against half the supply. A wordline other than the
addressed one that goes above half the supply there counts as wrong, once for each phase,
and an addressed wordline that stays below counts as missed.
"""
import math
import os
import sys

import numpy as np

PERIOD = 200e-9
WORDS = 16
COLUMNS = ["time", "v(vdd)"] + [f"v(aq{bit})" for bit in range(4)] + [f"v(wl{word})" for word in range(WORDS)]


class WaveformError(ValueError):
    pass


def read_waveforms(path):
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = [name.lower() for name in lines[0]]
    if names != COLUMNS:
        raise WaveformError(f"{path}: columns {' '.join(lines[0])}, expected {' '.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    data = np.array(rows)
    if len(data) < 10:
        raise WaveformError(f"{path}: {len(data)} points, at least 10 needed")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time falls")
    return data


def select_errors(data, period=PERIOD):
    """Return (wrong, missed, highest unaddressed wordline in volts, access phases seen)."""
    time = data[:, 0]
    half = data[0, 1] / 2
    address = sum((data[:, 2 + bit] > half).astype(int) << bit for bit in range(4))
    wordlines = data[:, 6:]
    phases = int(math.floor(time[-1] / period + 1e-6))
    if phases < 1:
        raise WaveformError(f"the run ends at {time[-1]:.3g} s, before the first access phase ends")
    wrong = missed = 0
    highest = 0.0
    for phase in range(phases):
        start = phase * period + period / 2
        inside = (time >= start) & (time < (phase + 1) * period)
        if np.count_nonzero(inside) < 2:
            raise WaveformError(f"access phase {phase} holds fewer than two points")
        words = np.unique(address[inside])
        if len(words) != 1:
            raise WaveformError(f"the address changes inside access phase {phase}")
        word = int(words[0])
        peaks = wordlines[inside].max(axis=0)
        others = np.delete(peaks, word)
        wrong += int(np.count_nonzero(others > half))
        missed += int(peaks[word] < half)
        highest = max(highest, float(others.max()))
    return wrong, missed, highest, phases


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        data = read_waveforms(os.path.join(folder, "wordlines.txt"))
        wrong, missed, highest, phases = select_errors(data)
    except WaveformError as error:
        print(f"wordline_select: {error}", file=sys.stderr)
        return 1
    print(f"access_phases = {phases}")
    print(f"wrong_wordlines = {wrong}")
    print(f"missed_wordlines = {missed}")
    print(f"decode_errors = {wrong + missed}")
    print(f"unaddressed_wl_mv = {highest * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
