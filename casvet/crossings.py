# ==============================================================================
# crossings.py          Figures and row limits of the crossing runs
# ==============================================================================

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = ()

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.maximum is not None:
            return f"max {self.maximum:g}{unit}"
        return f"min {self.minimum:g}{unit}"


@dataclass
class Judgement:
    row: Row
    result: str
    problem: str = ""


@dataclass
class Outcome:
    status: str
    problem: str = ""
    point: str = ""
    figures: dict = field(default_factory=dict)
    judgements: list = field(default_factory=list)

    @property
    def clean(self):
        return self.status == "ran" and all(judgement.result == "met" for judgement in self.judgements
                                            if not judgement.row.stretch)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def load_configuration(path, root, parents=()):
    """A configuration with its included files merged in, lists of tables added up."""
    path = Path(root) / path
    if path.resolve() in parents:
        raise CrossingError(f"{path} includes itself")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, ValueError) as problem:
        raise CrossingError(f"cannot read {path}: {problem}") from None
    included = table.pop("include", [])
    merged = {}
    for other in [included] if isinstance(included, str) else included:
        _merge(merged, load_configuration(other, root, (*parents, path.resolve())))
    return _merge(merged, table)


def _merge(into, other):
    for key, value in other.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            _merge(into[key], value)
        else:
            into[key] = value
    return into


def corner(configuration, name):
    found = [entry for entry in configuration.get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise CrossingError(f"the configuration has {len(found)} corners named {name!r}")
    return dict(found[0])


def rows_of(configuration, bench):
    """The [[spec]] rows whose figure comes from this bench and that bound it."""
    rows = []
    for entry in configuration.get("spec", []):
        source, _, figure = str(entry.get("figure", "")).partition(".")
        if source != bench:
            continue
        if not figure or ("min" not in entry and "max" not in entry):
            raise CrossingError(f"row {entry.get('name')!r} names no figure of {bench} or no limit")
        rows.append(Row(entry["name"], bench, figure.lower(), entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), bool(entry.get("stretch", False)), tuple(entry.get("corners", ()))))
    return rows


def corner_table(entry):
    """One [[corner]] entry written as TOML."""
    lines = ["[[corner]]"]
    for key, value in entry.items():
        if isinstance(value, dict):
            text = "{ " + ", ".join(f"{name} = {_toml_value(item)}" for name, item in value.items()) + " }"
        else:
            text = _toml_value(value)
        lines.append(f"{key:<7} = {text}")
    return "\n".join(lines) + "\n"


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str) and re.fullmatch(r"[\w.+ -]*", value):
        return f'"{value}"'
    raise CrossingError(f"cannot write {value!r} into a corner")


# ------------------------------------------------------------------------------
# Simulator and signoff output
# ------------------------------------------------------------------------------
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
_FAILED = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)


def read_figures(text):
    """{name: [values]} of every 'name = value' line. A failed measure or a value
    that is no number reads as nan."""
    figures = {}
    for line in text.splitlines():
        failed = _FAILED.match(line)
        if failed:
            figures.setdefault((failed[1] or failed[2]).lower(), []).append(math.nan)
            continue
        match = _FIGURE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        number = re.fullmatch(rf"({_NUMBER})(,-?0\.0*e\+00)?", match[2])
        figures.setdefault(match[1].lower(), []).append(float(number[1]) if number else math.nan)
    return figures


def find_summary(output, bench):
    """signoff sim's line for the one run of this bench: (point, text)."""
    found = re.findall(rf"^{re.escape(bench)} ([^:\n]+): (.*)$", output, re.M)
    if len(found) != 1:
        raise CrossingError(f"signoff printed {len(found)} result lines for {bench}, expected one")
    return found[0][0].strip(), found[0][1].strip()


def summary_fault(text):
    """The fault that signoff's result line reports, or "" for a list of figures."""
    word = r"\w+=(?:none|-?[\d.]+(?:e[-+]?\d+)?(?:\.\.-?[\d.]+(?:e[-+]?\d+)?)?|[-+]?inf|nan)"
    if re.fullmatch(rf"{word}(?:, {word})*(?: and \d+ more)?", text, re.I):
        return ""
    return text or "signoff printed an empty result"


def run_log(out_folder, bench):
    """The one run's log: run.log of a deck, command.log of a command."""
    folder = Path(out_folder) / "spec" / bench
    logs = sorted(folder.glob("*/run.log")) + sorted(folder.glob("*/command.log"))
    if len(logs) != 1:
        raise CrossingError(f"{folder} holds {len(logs)} run logs, expected one")
    return logs[0]


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
def judge(row, values):
    """met when every printed value lies within the row's limits."""
    if row.minimum is None and row.maximum is None:
        raise CrossingError(f"row {row.name} has no limit")
    if not values:
        raise CrossingError(f"{row.figure} was not printed")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise CrossingError(f"{row.figure} has no value")
    low = min(values)
    high = max(values)
    if row.minimum is not None and low < row.minimum:
        return "missed"
    if row.maximum is not None and high > row.maximum:
        return "missed"
    return "met"


def assess(bench, output, out_folder, rows):
    """Outcome of one signoff sim run from its printed output and its run folder."""
    try:
        point, text = find_summary(output, bench)
    except CrossingError as problem:
        return Outcome("broken", str(problem))
    fault = summary_fault(text)
    if fault:
        return Outcome("broken", fault, point)
    try:
        figures = read_figures(run_log(out_folder, bench).read_text())
    except (CrossingError, OSError) as problem:
        return Outcome("broken", str(problem), point)
    if not figures:
        return Outcome("broken", "the run printed no figure", point)

    problems = [f"{name} has no value" for name, values in figures.items()
                if not all(math.isfinite(value) for value in values)]
    judgements = []
    for row in rows:
        try:
            judgements.append(Judgement(row, judge(row, figures.get(row.figure, []))))
        except CrossingError as problem:
            judgements.append(Judgement(row, "broken", str(problem)))
            if row.figure in figures:
                continue
            problems.append(str(problem))
    return Outcome("broken" if problems else "ran", "; ".join(problems), point, figures, judgements)


def figure_text(values):
    if not all(math.isfinite(value) for value in values):
        return "none"
    if len(set(values)) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.5g}..{max(values):.5g} ({len(values)} values)"
