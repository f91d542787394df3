# ==============================================================================
# legs.py               Weights of the I_OUT trim legs from their DC currents
# ==============================================================================
# benches/vtv_legs.sp holds one core at each trim code with both I_OUT legs
# steered into held outputs and prints each leg's current. A code step is the
# current that one more code adds; the trim is as even as its steps are, so the
# figure is each step's distance from the mean step, as a fraction of it.

import math
import re

from casvet.trim import CODES, UNTRIMMED_CODE

SIDES = ("p", "n")
LINE = re.compile(r"^leg_current\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class LegError(ValueError):
    pass


def parse_leg_currents(text):
    """{side: [current at code 0 .. 7]} from the bench's log."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            if line.strip().startswith("leg_current"):
                raise LegError(f"unreadable leg line: {line.strip()!r}")
            continue
        side, code, value = match.groups()
        if side not in SIDES or not code.isdigit() or int(code) not in CODES:
            raise LegError(f"leg line names no side and code of the trim: {line.strip()!r}")
        try:
            current = float(value)
        except ValueError:
            raise LegError(f"leg line carries no number: {line.strip()!r}") from None
        if not math.isfinite(current):
            raise LegError(f"leg line carries no finite current: {line.strip()!r}")
        key = (side, int(code))
        if key in found:
            raise LegError(f"leg current of side {side} at code {code} is printed twice")
        found[key] = current
    missing = [f"{side}{code}" for side in SIDES for code in CODES if (side, code) not in found]
    if missing:
        raise LegError(f"the log lacks leg currents {missing}")
    return {side: [found[(side, code)] for code in CODES] for side in SIDES}


def step_errors(currents):
    """Each code step's distance from the mean step, as a fraction of the mean."""
    if len(currents) != len(CODES):
        raise LegError(f"{len(currents)} leg currents, the trim has {len(CODES)} codes")
    if min(currents) <= 0:
        raise LegError("a leg current is not positive, so the legs did not run into the output")
    mean = (currents[-1] - currents[0]) / (len(currents) - 1)
    if mean <= 0:
        raise LegError("the current does not rise from code 0 to code 7")
    return [(high - low) / mean - 1 for low, high in zip(currents, currents[1:])]


def leg_figures(legs):
    """The largest step error over both sides, and the mean step in percent of
    the current at the untrimmed code."""
    errors = [error for side in SIDES for error in step_errors(legs[side])]
    steps = [100 * (legs[side][-1] - legs[side][0]) / (len(CODES) - 1) / legs[side][UNTRIMMED_CODE]
             for side in SIDES]
    return {"trim_leg_dnl": max(abs(error) for error in errors), "trim_leg_step_pct": sum(steps) / len(steps)}
