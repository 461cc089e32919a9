"""Measurements that tools/model_bench.py takes from its block simulations: tables written by
ngspice, crossings, EKV fits, thresholds of pass and fail scans, and the model's parameter file."""
import math
import re

import numpy as np

BOLTZMANN_EV = 8.617333e-5  # V/K
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class FitError(ValueError):
    pass


# TABLES

def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays for the wanted column names (lower case)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error}") from None
    if len(lines) < 3:
        raise FitError(f"{path}: fewer than two rows")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise FitError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: values that are not finite")
    table = {}
    for name in columns:
        if name.lower() not in names:
            raise FitError(f"{path}: no column {name}")
        table[name] = data[:, names.index(name.lower())]
    return table


def parse_measures(text, wanted):
    """Values of the wanted "name = number" lines of a log; every one must be present and finite."""
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in wanted:
            try:
                number = float(match.group(2))
            except ValueError:
                raise FitError(f"{match.group(1)} did not resolve: {line.strip()}") from None
            if not math.isfinite(number):
                raise FitError(f"{match.group(1)} is not finite: {line.strip()}")
            values[match.group(1).lower()] = number
    missing = [name for name in wanted if name not in values]
    if missing:
        raise FitError("missing from the output: " + ", ".join(missing))
    return values


# CURVES

def crossing(x, y, level, rising=True):
    """First x at which y crosses level in the given direction, interpolated linearly."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    for index in range(1, len(y)):
        before, after = y[index - 1], y[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            return float(x[index - 1] + share * (x[index] - x[index - 1]))
    direction = "rise" if rising else "fall"
    raise FitError(f"the curve does not {direction} through {level:g}")


def value_at(x, y, where):
    """y at x = where, interpolated linearly; x must span where."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if where < x[0] or where > x[-1]:
        raise FitError(f"{where:g} lies outside the sweep {x[0]:g} to {x[-1]:g}")
    return float(np.interp(where, x, y))


def ekv(overdrive, slope):
    """ln(1 + exp(x))^2 with x = overdrive / (2 slope), as the model computes it."""
    x = np.asarray(overdrive, dtype=float) / (2.0 * slope)
    return np.where(x > 40.0, x * x, np.log1p(np.exp(np.minimum(x, 40.0))) ** 2)


def fit_ekv(gate, current, full, floor_share=1e-3):
    """Threshold and slope voltage n kT/q of I = I(full) ekv(gate - vt) / ekv(full - vt).

    Points below floor_share of the current at gate = full are left out, and the fit is
    least squares on the logarithm. Returns (current at full, threshold, slope)."""
    gate = np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    at_full = value_at(gate, current, full)
    if at_full <= 0:
        raise FitError("no current at full drive")
    keep = (current >= floor_share * at_full) & (gate <= full + 1e-9)
    if np.count_nonzero(keep) < 5:
        raise FitError("fewer than five points above the floor")
    gate, log_current = gate[keep], np.log(current[keep])

    def error(threshold, slope):
        model = np.log(at_full * ekv(gate - threshold, slope) / ekv(full - threshold, slope))
        return float(np.sum((model - log_current) ** 2))

    best = None
    thresholds = np.arange(-0.3, full + 0.4, 0.01)
    slopes = np.arange(0.012, 0.2, 0.004)
    for _ in range(3):
        for threshold in thresholds:
            for slope in slopes:
                score = error(threshold, slope)
                if best is None or score < best[0]:
                    best = (score, threshold, slope)
        _, centre, middle = best
        step_t = (thresholds[1] - thresholds[0]) / 5
        step_s = (slopes[1] - slopes[0]) / 5
        thresholds = np.arange(centre - 5 * step_t, centre + 5.5 * step_t, step_t)
        slopes = np.arange(max(0.005, middle - 5 * step_s), middle + 5.5 * step_s, step_s)
    _, threshold, slope = best
    return at_full, float(threshold), float(slope)


def saturation_voltage(drop, current, share=1.0 - math.exp(-1.0)):
    """Drop across a device at which its current first reaches share of its largest value."""
    drop = np.asarray(drop, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    order = np.argsort(drop)
    drop, current = drop[order], current[order]
    top = float(np.max(current))
    if top <= 0:
        raise FitError("no current")
    return crossing(drop, current, share * top, rising=True)


def early_voltage(drain, current, full, low_share=0.4):
    """Early voltage of a saturated device: I = I(full) (1 + (V - full) / VE), fitted by least
    squares over drain levels from low_share * full to full."""
    drain = np.asarray(drain, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    keep = (drain >= low_share * full) & (drain <= full + 1e-9)
    if np.count_nonzero(keep) < 3:
        raise FitError("fewer than three points in the saturated range")
    slope, _ = np.polyfit(drain[keep], current[keep], 1)
    at_full = value_at(drain, current, full)
    if slope <= 0:
        raise FitError("the current does not grow with the drain voltage")
    return at_full / slope


def decay_voltage(level, current, at):
    """V of I(level) = I(0) exp(-level / V), from the current at level 0 and at level at."""
    start = abs(value_at(level, current, 0.0))
    end = abs(value_at(level, current, at))
    if start <= 0 or end <= 0 or end >= start:
        raise FitError(f"the current does not fall from {start:g} to {end:g}")
    return at / math.log(start / end)


def charge_capacitance(time, current, swing):
    """Capacitance from the charge a source delivers over a swing, trapezoidal."""
    if swing == 0:
        raise FitError("zero swing")
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charge = float(np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2.0)
    return abs(charge / swing)


def threshold(values, passes, passing_above=True):
    """Boundary of a scan: the first passing value beyond the last failing one.

    values and passes are parallel lists. With passing_above, larger values pass (a pulse
    width); otherwise smaller values pass (an assist level). Fails unless the scan holds
    exactly one boundary with a fail on one side and a pass on the other."""
    if len(values) != len(passes) or len(values) < 2:
        raise FitError("a scan needs two or more points")
    pairs = sorted(zip(values, passes), reverse=not passing_above)
    outcomes = [flag for _, flag in pairs]
    if all(outcomes) or not any(outcomes):
        raise FitError("the scan holds no boundary: " + ("all pass" if all(outcomes) else "all fail"))
    first = outcomes.index(True)
    if not all(outcomes[first:]) or any(outcomes[:first]):
        raise FitError("the scan passes and fails more than once")
    return pairs[first - 1][0], pairs[first][0]


def latch_setup(leads, taken):
    """Latest SO that the output latch takes, as the smallest lead (ns before the CLK rise) down to
    which every bit was taken. leads must fall from bit to bit; the first bit must be taken."""
    if len(leads) != len(taken) or not leads:
        raise FitError("one lead per bit is needed")
    if any(later >= earlier for earlier, later in zip(leads, leads[1:])):
        raise FitError("leads must fall from bit to bit")
    if not taken[0]:
        raise FitError(f"the output latch did not take an SO {leads[0]:g} ns ahead of the rise")
    passed = taken.index(False) if not all(taken) else len(taken)
    return leads[passed - 1]


def write_grid(text, vdd):
    """Pass or fail of each (PW, AS) case from the grid run's log. A case follows its line
    "grid_case = N" and passes when q_one ends above VDD/2 and q_zero below it."""
    levels = {}
    case = None
    for line in text.splitlines():
        match = re.match(r"\s*grid_case = (\d+)\s*$", line)
        if match:
            case = int(match.group(1))
            if case in levels:
                raise FitError(f"write grid case {case} twice")
            levels[case] = {}
            continue
        match = re.match(r"\s*(q_one|q_zero)\s*=\s*(\S+)", line)
        if match:
            if case is None:
                raise FitError(f"{match.group(1)} ahead of the first case")
            try:
                levels[case][match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"write grid case {case}: {match.group(1)} did not resolve") from None
    if sorted(levels) != list(range(32)):
        raise FitError(f"write grid: {len(levels)} of 32 cases")
    grid = {}
    for case, pair in levels.items():
        if sorted(pair) != ["q_one", "q_zero"]:
            raise FitError(f"write grid case {case}: {', '.join(sorted(pair)) or 'nothing'} read")
        grid[(case // 4, case % 4)] = pair["q_one"] > vdd / 2 and pair["q_zero"] < vdd / 2
    return grid


def model_grid(text):
    """Pass or fail of each (PW, AS) case from the model testbench's lines "grid pw P as A pass"."""
    grid = {}
    for line in text.splitlines():
        match = re.match(r"\s*grid pw (\d+) as (\d+) (pass|fail)\s*$", line)
        if match:
            key = (int(match.group(1)), int(match.group(2)))
            if key in grid:
                raise FitError(f"model grid case PW {key[0]} AS {key[1]} twice")
            grid[key] = match.group(3) == "pass"
    expected = [(pw, code) for pw in range(8) for code in range(4)]
    if sorted(grid) != expected:
        raise FitError(f"model grid: {len(grid)} of 32 cases")
    return grid


def agreement(first, second):
    """Number of keys on which two grids of the same cases agree."""
    if sorted(first) != sorted(second):
        raise FitError("the grids hold different cases")
    return sum(first[key] == second[key] for key in first)


# PARAMETER FILE

def parameter_text(parameters, generator):
    """The model's parameter file: one "name value" line per parameter, SI units."""
    lines = [f"# model parameters typed out by {generator}"]
    for name, value in parameters.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"parameter {name} is {value!r}")
        lines.append(f"{name} {value:.6e}")
    return "\n".join(lines) + "\n"


def access_error_pct(model, transistor):
    if transistor <= 0 or model <= 0:
        raise FitError(f"access times must be positive: model {model:g}, transistor {transistor:g}")
    return abs(model - transistor) / transistor * 100.0


def thermal_voltage(celsius):
    return BOLTZMANN_EV * (celsius + 273.15)
