# ==============================================================================
# steering.py           I_OUT steering figures of a V-T-V stage
# ==============================================================================

import math
import re
from dataclasses import dataclass, field

import numpy as np

SIDES       = ("p", "n")
CORE_PATH   = "xsta.xcore"
CORE_CELL   = "vtv_core"
MODEL       = "sg13_lv_nmos"
PSP_DEVICE  = "nsg13_lv_nmos"
RAIL        = "v(vsteer)"

# channel ends of each probed device, either way round, and what is read
ROLES = {
    "out_cascode":  (("out{side}", "out_mirror_{side}"), ("ids", "vds", "vdss")),
    "dump_cascode": (("vdd", "out_mirror_{side}"),      ("ids",)),
    "out_mirror":   (("out_mirror_{side}", "vss"),      ("vds", "vdss")),
}

STEERED        = 0.99
PULSE_START    = 0.5
FLAT_SPAN      = 100e-12
FLAT_TOLERANCE = 0.005
SLOPE_SPAN     = 20e-12
KICK_RATE      = 0.5e9
GRID           = 5e-12
RAIL_LEAD      = 0.1e-9
AFTER_DONE     = 2e-9


FIGURES = ("steer_margin_ns", "leg_match_pct", "leg_settle_pct", "iout_margin_v", "iout_mirror_margin_v",
           "rail_droop_mv")


class SteeringError(RuntimeError):
    pass


@dataclass
class SteeringFigures:
    steer_margin_ns: float
    leg_match_pct: float
    leg_settle_pct: float
    iout_margin_v: float
    iout_mirror_margin_v: float
    rail_droop_mv: float
    notes: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Devices in the netlist
# ------------------------------------------------------------------------------
def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SteeringError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_instances(text, cell=CORE_CELL):
    """Instances placed directly in one subcircuit, as (name, nodes, model)."""
    bodies, body, depth = [], None, 0
    for line in logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and len(words) > 1 and words[1].lower() == cell:
                body = []
                bodies.append(body)
        elif keyword == ".ends":
            depth -= 1
            if depth == 0:
                body = None
        elif body is not None and depth == 1 and keyword[0] == "x":
            positional = [word.lower() for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise SteeringError(f"unreadable instance in {cell}: {line!r}")
            body.append((words[0].lower(), positional[:-1], positional[-1]))
    if len(bodies) != 1:
        raise SteeringError(f"the netlist defines {cell} {len(bodies)} times, expected once")
    return bodies[0]


def find_devices(text):
    """Instance name of every probed device of both sides, found by its channel
    ends. A device that is missing or has a rival fails."""
    instances = [(name, nodes) for name, nodes, model in subcircuit_instances(text) if model == MODEL]
    for name, nodes in instances:
        if len(nodes) != 4:
            raise SteeringError(f"{name} has {len(nodes)} terminals, a MOS needs four")
    found = {}
    for role, (ends, _) in ROLES.items():
        for side in SIDES:
            wanted = {end.format(side=side) for end in ends}
            matches = [name for name, nodes in instances if {nodes[0], nodes[2]} == wanted]
            if len(matches) != 1:
                raise SteeringError(f"{len(matches)} {MODEL} devices between {' and '.join(sorted(wanted))} "
                                    f"in {CORE_CELL} ({', '.join(matches) or 'none'}), expected one for {role}_{side}")
            found[f"{role}_{side}"] = matches[0]
    return found


def probe_vectors(devices, path=CORE_PATH):
    """Simulator vector of every quantity read, keyed by (device, quantity), for
    the stage core placed at path.

    PSP reports ids, vds and vdss with the drain taken on whichever end is the
    higher, so a device drawn with its ends swapped reads the same."""
    vectors = {}
    for role, (_, quantities) in ROLES.items():
        for side in SIDES:
            key = f"{role}_{side}"
            for quantity in quantities:
                vectors[key, quantity] = f"@n.{path}.{devices[key]}.{PSP_DEVICE}[{quantity}]"
    return vectors


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def crossings(values, level, rising):
    """Grid indices just after each crossing of level."""
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return index + 1


def crossing_time(grid, values, index, level):
    """Crossing instant between grid points index - 1 and index."""
    before, after = values[index - 1], values[index]
    return grid[index - 1] + (level - before) / (after - before) * (grid[index] - grid[index - 1])


def spread(values, count):
    """Largest minus smallest value over each stretch of count points that
    ends at an index; NaN where the stretch would start before the grid."""
    result = np.full(values.size, np.nan)
    if values.size >= count:
        windows = np.lib.stride_tricks.sliding_window_view(values, count)
        result[count - 1:] = windows.max(axis=1) - windows.min(axis=1)
    return result


def last_flat(values, first, last, level, tolerance=FLAT_TOLERANCE):
    """The last index in [first, last] whose preceding FLAT_SPAN lies inside
    [first, last] and moved by at most tolerance of level, or None."""
    count = int(round(FLAT_SPAN / GRID)) + 1
    moved = spread(values, count)
    for index in range(last, first + count - 2, -1):
        if moved[index] <= tolerance * level:
            return index
    return None


def before_kick(values, rise, start, level):
    """Index at which a leg is read before its pulse: its lowest point between
    the top of its start-up edge and the first kick that raises it by more
    than KICK_RATE of level per second, or start where no kick comes first."""
    count = int(round(SLOPE_SPAN / GRID))
    rate = np.full(values.size, np.nan)
    rate[count:] = (values[count:] - values[:-count]) / SLOPE_SPAN
    falling = np.nonzero(rate[rise + count:start + 1] <= 0)[0]
    if not falling.size:
        return None
    top = rise + count + int(falling[0])
    kicks = np.nonzero(rate[top:start + 1] > KICK_RATE * level)[0]
    if not kicks.size:
        return start
    return top + int(np.argmin(values[top:top + int(kicks[0]) + 1]))


# ------------------------------------------------------------------------------
# One conversion
# ------------------------------------------------------------------------------
def conversion_figures(time, columns, start, done, freeze=None):
    """Steering figures of one conversion from the probe table.

    columns holds 'out_p', 'dump_p', 'out_n', 'dump_n' (channel currents),
    'out_margin_p', 'out_margin_n', 'mirror_margin_p', 'mirror_margin_n'
    (V_DS - V_DSAT) and 'rail'; start is the stage's start and done its done.
    The legs are read at the end of their common flat top, or at freeze
    where it is given in s, flat or not."""
    first, stop = start - RAIL_LEAD, done + AFTER_DONE
    if first < time[0] or stop > time[-1]:
        raise SteeringError(f"the stage's window {first * 1e9:.2f} ns to {stop * 1e9:.2f} ns "
                            "lies outside the simulated time")
    grid = np.arange(first, stop, GRID)
    wave = {name: np.interp(grid, time, values) for name, values in columns.items()}
    legs = {side: wave[f"out_{side}"] + wave[f"dump_{side}"] for side in SIDES}
    total = legs["p"] + legs["n"]

    # legs running: from their rise at the first trip to their collapse at freeze
    if not total.max() > 0:
        raise SteeringError("the I_OUT legs carry no current")
    level = float(np.median(total[total > 0.1 * total.max()]))
    rises, falls = crossings(total, level / 2, True), crossings(total, level / 2, False)
    if not rises.size or not falls.size or falls[-1] < rises[0]:
        raise SteeringError("the I_OUT legs never ran")
    rise, collapse = int(rises[0]), int(falls[-1])

    # Freeze is the end of the common flat top, not the collapse, because the
    # legs spike for about 0.15 ns as freeze lifts the output gates above
    # vsteer, and a reading on that edge would compare edge timing.
    if freeze is None:
        freeze = last_flat(total, rise, collapse, level)
        if freeze is None:
            raise SteeringError("the legs never ran flat before they collapsed")
    else:
        if not grid[rise] < freeze < grid[collapse]:
            raise SteeringError(f"freeze at {freeze * 1e9:.3f} ns lies outside the legs' run")
        freeze = int(np.searchsorted(grid, freeze))
    freeze_time = grid[freeze]

    # each side's pulse start; a side that never took its leg lags
    share, starts = {}, {}
    for side in SIDES:
        running = np.maximum(legs[side], 1e-12)
        share[side] = wave[f"out_{side}"] / running
        edges = crossings(share[side][rise:freeze + 1], PULSE_START, True)
        starts[side] = rise + int(edges[-1]) if edges.size else None
    if all(start is None for start in starts.values()):
        raise SteeringError("neither side took its leg before freeze")
    lead, lag = sorted(SIDES, key=lambda side: math.inf if starts[side] is None else starts[side])
    notes = []

    # lagging side steered for good
    margin = None
    steered = crossings(share[lag][rise:freeze + 1], STEERED, True)
    if share[lag][freeze] < STEERED:
        notes.append(f"the lagging side {lag} carried {100 * share[lag][freeze]:.2f} % of its leg at freeze")
    elif not steered.size:
        notes.append(f"the lagging side {lag} carried its leg from the first trip on")
    else:
        margin = (freeze_time - crossing_time(grid, share[lag], rise + int(steered[-1]), STEERED)) * 1e9

    # The out_on edge kicks the leading side's cascode gates, and its leg by
    # 20 % to 40 % for up to half a nanosecond, before its share moves, so the
    # leg is read just before that kick rather than at the share's crossing.
    at_freeze = {side: float(legs[side][freeze]) for side in SIDES}
    settled = before_kick(legs[lead], rise, starts[lead], at_freeze[lead])
    settle = None
    if settled is None:
        notes.append(f"the leading leg {lead} was still rising when its pulse started")
    else:
        settle = 100 * (float(legs[lead][settled]) / at_freeze[lead] - 1)

    # steering rail from just before start to freeze
    before = float(wave["rail"][0])
    lowest = float(wave["rail"][:freeze + 1].min())
    inside = (time > first) & (time < freeze_time)
    if inside.any():
        lowest = min(lowest, float(columns["rail"][inside].min()))

    return {
        "freeze_ns": freeze_time * 1e9,
        "leading": lead,
        "notes": notes,
        "steer_margin_ns": margin,
        "leg_match_pct": 100 * (at_freeze[lag] / at_freeze[lead] - 1),
        "lag_steered_pct": 100 * float(share[lag][freeze]),
        "out_match_pct": 100 * (float(wave[f"out_{lag}"][freeze]) / float(wave[f"out_{lead}"][freeze]) - 1),
        "leg_settle_pct": settle,
        "iout_margin_v": min(float(wave[f"out_margin_{side}"][freeze]) for side in SIDES),
        "iout_mirror_margin_v": min(float(wave[f"mirror_margin_{side}"][freeze]) for side in SIDES),
        "rail_droop_mv": 1e3 * (before - lowest),
    }


# ------------------------------------------------------------------------------
# Worst over the conversions
# ------------------------------------------------------------------------------
def largest_magnitude(values):
    return max(values, key=abs)


def worst_figures(conversions):
    """Worst of each figure over per-conversion figures. Where a magnitude is
    judged, the value of largest magnitude keeps its sign. A steer margin or a
    settling that one conversion could not give is None, with that
    conversion's note."""
    if not conversions:
        raise SteeringError("no conversion to take steering figures from")
    optional = ("steer_margin_ns", "leg_settle_pct")
    for index, figures in enumerate(conversions):
        for name in FIGURES:
            value = figures.get(name)
            if value is None and name in optional:
                continue
            if not isinstance(value, float) or not math.isfinite(value):
                raise SteeringError(f"conversion {index}: {name} is {value!r}")

    def values(name):
        found = [figures[name] for figures in conversions]
        return None if any(value is None for value in found) else found

    margins, settles = values("steer_margin_ns"), values("leg_settle_pct")
    return SteeringFigures(
        steer_margin_ns=min(margins) if margins else None,
        leg_match_pct=abs(largest_magnitude(values("leg_match_pct"))),
        leg_settle_pct=largest_magnitude(settles) if settles else None,
        iout_margin_v=min(values("iout_margin_v")),
        iout_mirror_margin_v=min(values("iout_mirror_margin_v")),
        rail_droop_mv=max(values("rail_droop_mv")),
        notes=[note for figures in conversions for note in figures.get("notes", [])],
    )


def table_columns(table, vectors, rail=RAIL):
    """Probe table columns under the names that conversion_figures reads."""
    columns = {"rail": table[rail]}
    for side in SIDES:
        columns[f"out_{side}"] = table[vectors[f"out_cascode_{side}", "ids"]]
        columns[f"dump_{side}"] = table[vectors[f"dump_cascode_{side}", "ids"]]
        for role, name in (("out_cascode", "out_margin"), ("out_mirror", "mirror_margin")):
            columns[f"{name}_{side}"] = (table[vectors[f"{role}_{side}", "vds"]]
                                         - table[vectors[f"{role}_{side}", "vdss"]])
    return columns


def steering_figures(table, vectors, windows):
    """Worst figures over the conversions, each given as (start, done) in seconds."""
    time = table["time"]
    columns = table_columns(table, vectors)
    conversions = []
    for index, (start, done) in windows:
        try:
            figures = conversion_figures(time, columns, start, done)
        except SteeringError as problem:
            raise SteeringError(f"conversion {index}: {problem}") from None
        figures["notes"] = [f"conversion {index}: {note}" for note in figures["notes"]]
        conversions.append(figures)
    return worst_figures(conversions), conversions
