# ==============================================================================
# measure.py            Figures of the converter from transistor runs
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

LSB           = 2.0 / 256
IDEAL_EF      = 0.95
MIN_SPAN      = 0.5e-3
MAX_CONDITION = 100.0


class MeasurementError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------
def print_log_figures(bench, figures_of, errors):
    """A deck's post script: figures_of(the text of $SIGNOFF_DIR/run.log)
    printed as 'name = value', and 0; or 1 with the reason, where reading the
    log or a figure fails with one of errors."""
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        figures = figures_of(log.read_text())
    except (OSError, *errors) as problem:
        print(f"{bench} failed: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no simulator table at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"empty simulator table {path}")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: data[:, header.index(name)] for name in [header[0], *names]}


def meas_value(log, name):
    """The value of one ngspice measure from a run log; it must appear exactly once."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)", re.M)
    found = pattern.findall(log)
    if len(found) != 1:
        raise MeasurementError(f"measure {name} found {len(found)} times in the log")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"measure {name} reads '{found[0]}'") from None
    return finite(name, value)


def read_code_log(path):
    """Conversions logged by the control wrapper: time in ns, code, late flag."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no code log at {path}")
    conversions = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            time, code, late = float(fields[0]), int(fields[1]), int(fields[2])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}:{number}: unreadable conversion '{line}'") from None
        if len(fields) != 3 or not 0 <= code <= 255 or late not in (0, 1):
            raise MeasurementError(f"{path}:{number}: unreadable conversion '{line}'")
        conversions.append((time, code, late))
    if not conversions:
        raise MeasurementError(f"{path} logs no conversion")
    return conversions


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def rising_edges(time, value, level):
    """Times at which value crosses level upwards, by linear interpolation."""
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, value, level):
    return rising_edges(time, -value, -level)


def first_edge(time, value, level, start, stop, rising=True):
    """The first crossing of level within [start, stop], or None."""
    edges = rising_edges(time, value, level) if rising else falling_edges(time, value, level)
    return first_within(edges, start, stop)


def first_within(edges, start, stop):
    """The first of a sorted array of edge times within [start, stop], or None."""
    inside = edges[(edges >= start) & (edges <= stop)]
    return float(inside[0]) if inside.size else None


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, value)


def average(time, value, start, stop):
    """Mean of a waveform over [start, stop], trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("averaging window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return area / (stop - start)


# ------------------------------------------------------------------------------
# Converter figures
# ------------------------------------------------------------------------------
def code_error(codes, ideal):
    """Mean code and its distance from the ideal code, in LSB."""
    if len(codes) == 0:
        raise MeasurementError("no codes to average")
    mean = float(np.mean(codes))
    return mean, abs(mean - ideal)


def fit(target, regressors, nuisances, what):
    """Least-squares slopes of target on the named regressors, with nuisance columns beside them.

    A regressor that spans less than MIN_SPAN, or a design matrix whose condition
    number with unit-norm columns exceeds MAX_CONDITION, fails the fit: a stuck loop
    gives nearly collinear columns and a slope that means nothing.
    """
    target = np.asarray(target, dtype=float)
    names = list(regressors)
    columns = [np.asarray(regressors[name], dtype=float) for name in names]
    columns += [np.asarray(column, dtype=float) for column in nuisances]
    if target.ndim != 1 or any(column.shape != target.shape for column in columns):
        raise MeasurementError(f"{what}: the columns differ in length")
    if not all(np.all(np.isfinite(column)) for column in (target, *columns)):
        raise MeasurementError(f"{what}: a sample is not a finite number")
    if target.size <= len(columns):
        raise MeasurementError(f"{what}: {target.size} conversions for {len(columns)} terms")

    for name, column in zip(names, columns):
        span = float(np.ptp(column))
        if span < MIN_SPAN:
            raise MeasurementError(f"{what}: the {name} spans {span * 1e3:.3f} mV, "
                                   f"under {MIN_SPAN * 1e3:.1f} mV")

    matrix = np.column_stack(columns)
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        raise MeasurementError(f"{what}: a column is zero")
    condition = np.linalg.cond(matrix / norms)
    if not condition <= MAX_CONDITION:
        raise MeasurementError(f"{what}: condition number {condition:.3g} exceeds {MAX_CONDITION:g}")

    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return coefficients[:len(names)]


def chop_signs(level, vdd):
    """+1 where chop is low (direct), -1 where it is high (swapped)."""
    level = np.asarray(level, dtype=float)
    if not np.all(np.abs(level - vdd / 2) >= vdd / 4):
        raise MeasurementError("chop was sampled between its levels")
    return np.where(level > vdd / 2, -1.0, 1.0)


def stage_gain(output, stage_input, chop, what):
    """Output over input of one stage across the conversions, with a constant and a chop-sign column."""
    chop = np.asarray(chop, dtype=float)
    ones = np.ones(chop.shape)
    return float(fit(output, {"input difference": stage_input}, [ones, chop], what)[0])


def residue_gain(plate, residue, chop):
    """G1: the written C1 plate voltage over the top-plate residue, with a constant and a chop-sign column."""
    chop = np.asarray(chop, dtype=float)
    ones = np.ones(chop.shape)
    return float(fit(plate, {"top-plate residue": residue}, [ones, chop], "G1 fit")[0])


def share_taps(step, first_plate, second_plate):
    """Taps k1 and k2 of the top-plate step at the share on the C1 and shared C2 plate voltages.

    A constant takes the sampled input's share. Ideally k1 = 2*K_EF and k2 = -K_EF,
    since the C2 half is shared reversed.
    """
    ones = np.ones(np.shape(step))
    plates = {"C1 plate voltage": first_plate, "C2 plate voltage": second_plate}
    first, second = fit(step, plates, [ones], "share fit")
    return float(first), float(second)


def ef_product(g1, first_tap, second_tap, ideal=IDEAL_EF):
    """G1*K_EF through the tap further from the ideal: G1*k1/2 or -G1*k2."""
    candidates = (g1 * first_tap / 2, -g1 * second_tap)
    return max(candidates, key=lambda value: abs(value - ideal))


def largest_fall(before, after):
    """The largest drop from before to after over the conversions."""
    fall = np.asarray(before, dtype=float) - np.asarray(after, dtype=float)
    if fall.size == 0 or not np.all(np.isfinite(fall)):
        raise MeasurementError("no usable conversions to take a fall from")
    return float(np.max(fall))


def smallest_headroom(outputs, drains):
    """The smallest output-to-drain voltage over both sides and all conversions."""
    margins = [np.asarray(output, dtype=float) - np.asarray(drain, dtype=float)
               for output, drain in zip(outputs, drains, strict=True)]
    if not margins or any(margin.size == 0 or not np.all(np.isfinite(margin)) for margin in margins):
        raise MeasurementError("no usable conversions to take a headroom from")
    return float(min(np.min(margin) for margin in margins))


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    return value
