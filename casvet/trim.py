# ==============================================================================
# trim.py               V-T-V gain measurement and trim code choice
# ==============================================================================

import math
import os
import re
import subprocess
from collections import deque
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from casvet.measure import MeasurementError, read_table
from casvet.steering import RAIL, SteeringError, SteeringFigures, find_devices, probe_vectors, steering_figures

ROOT = Path(__file__).resolve().parents[1]
GAIN_TEMPLATE = ROOT / "benches" / "vtv_gain.sp"
MISMATCH_TEMPLATE = ROOT / "benches" / "vtv_mismatch.sp"

TARGET_GAIN    = 2.00
UNTRIMMED_CODE = 3
CODES          = range(8)
TRIM_VDD       = 1.20
TRIM_TEMP      = 27.0
LEVELS_MV      = (-6.0, -2.0, 2.0, 6.0)
SMALL_MV       = (-0.6, 0.6)
MISMATCH_MV    = (-6.0, 6.0)
COMMON_MODE    = 0.60
PERIOD_NS      = 40
CHANGE_NS      = 10
START_NS       = 17.5
CHAIN_NS       = 47.5
MAX_STEP       = "0.1n"
TRACKING       = 0.01
TRACKING_MV    = 1.0

# The span runs every code at +/-6 mV alone, five conversions against nine, to
# hold its run time. At code 3 (tt) that read 1.9901 against 1.9929 over all four
# levels, so every code is measured on the same levels.
SWEEP_MV       = (-6.0, 6.0)
SIMULATORS     = 2

# blocks that the drawn core's own configuration does not list, taken from
# their schematics and the kit's standard-cell netlist
FIXTURE_CELLS  = ("vtv_timing", "vtv_bias", "bootstrap_switch", "strongarm", "residue_bank")
KIT_CELLS      = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimulationError(RuntimeError):
    pass


@dataclass
class GainMeasurement:
    gain: float
    inputs: list
    outputs: list
    stage_time_ns: float
    signs: list = None
    gain_small: float = None
    steering: SteeringFigures = None


@dataclass
class TrimSpan:
    low_pct: float
    high_pct: float
    step_pct: float


@dataclass
class TrimResult:
    gain_untrimmed: float
    code: int
    gain: float
    stage_time_ns: float
    gain_small: float = None
    drift_pct: float = None
    steering: SteeringFigures = None


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------
def trim_factor(code):
    if code not in CODES:
        raise ValueError(f"trim code {code!r} is outside 0..7")
    return 0.93 + 0.02 * code


def predicted_gain(gain_untrimmed, code):
    return gain_untrimmed * trim_factor(code) / trim_factor(UNTRIMMED_CODE)


def pick_code(gain_untrimmed):
    """Code whose predicted gain is nearest the target. A tie goes to the lower code."""
    if not isinstance(gain_untrimmed, (int, float)) or not math.isfinite(gain_untrimmed) or gain_untrimmed <= 0:
        raise ValueError(f"untrimmed gain {gain_untrimmed!r} is not a positive number")
    errors = [(round(abs(predicted_gain(gain_untrimmed, code) - TARGET_GAIN), 12), code) for code in CODES]
    return min(errors)[1]


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} {value!r} is not a positive number")
    return float(value)


def trim_span(gains):
    """Span and step of the trim from the gain at every code, in percent of the mid-range gain.

    The mid-range gain is the mean of codes 3 and 4. Low is how far code 0 sits
    below it and high how far code 7 sits above it, so a trim that works
    backwards gives negative spans. Step is the largest difference between
    adjacent codes in either direction."""
    if sorted(gains) != list(CODES):
        raise ValueError(f"a span needs the gain at codes 0..7, got codes {sorted(gains)}")
    values = [_positive(gains[code], f"gain at code {code}") for code in CODES]
    middle = (values[3] + values[4]) / 2
    steps = [abs(upper - lower) for lower, upper in zip(values, values[1:])]
    return TrimSpan(low_pct=100 * (middle - values[0]) / middle,
                    high_pct=100 * (values[-1] - middle) / middle,
                    step_pct=100 * max(steps) / middle)


def drift_percent(gain, reference):
    """Gain at the corner against the gain at 27 C and 1.20 V, minus one, in percent."""
    if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain):
        raise ValueError(f"gain {gain!r} is not a finite number")
    return 100 * (gain / _positive(reference, "reference gain") - 1)


def fit_gain(inputs, outputs):
    """Least-squares slope of output against input over at least three points."""
    if len(inputs) != len(outputs):
        raise ValueError(f"{len(inputs)} inputs against {len(outputs)} outputs")
    if len(inputs) < 3:
        raise ValueError(f"a gain needs at least three points, got {len(inputs)}")
    if not all(math.isfinite(value) for value in list(inputs) + list(outputs)):
        raise ValueError("a point is not a finite number")
    count = len(inputs)
    mean_in = sum(inputs) / count
    mean_out = sum(outputs) / count
    spread = sum((x - mean_in) ** 2 for x in inputs)
    if spread < count * 1e-8:
        raise ValueError("the input levels do not differ, so no slope can be fitted")
    return sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / spread


def fit_chopped_gain(inputs, outputs, signs):
    """Common slope of both chop states, each state with its own offset.

    A sign of -1 marks a point taken with the inputs swapped, whose output must
    fall as the input rises. A state whose own slope has the wrong sign means
    that chop does not swap the inputs, and fails."""
    if not len(inputs) == len(outputs) == len(signs):
        raise ValueError(f"{len(inputs)} inputs, {len(outputs)} outputs and {len(signs)} chop signs")
    if not all(math.isfinite(value) for value in list(inputs) + list(outputs)):
        raise ValueError("a point is not a finite number")
    if any(sign not in (1, -1) for sign in signs):
        raise ValueError(f"chop signs must be +1 or -1, got {sorted(set(signs))}")
    numerator = denominator = 0.0
    for state in (1, -1):
        group = [(x, y) for x, y, sign in zip(inputs, outputs, signs) if sign == state]
        if len(group) < 2:
            raise ValueError(f"chop state {state:+d} has {len(group)} points, and a gain needs two in each state")
        mean_in = sum(x for x, _ in group) / len(group)
        mean_out = sum(y for _, y in group) / len(group)
        covariance = sum((x - mean_in) * (y - mean_out) for x, y in group)
        spread = sum((x - mean_in) ** 2 for x, _ in group)
        if spread < len(group) * 1e-12:
            raise ValueError(f"the inputs of chop state {state:+d} do not differ")
        if covariance * state <= 0:
            raise ValueError(f"chop state {state:+d} has a slope of {covariance / spread:.4g}, "
                             "so chop does not swap the inputs")
        numerator += state * covariance
        denominator += spread
    return numerator / denominator


def check_tracking(levels_mv, tracked, sources):
    """Every sampled level within 1 % of the source, or 1 % of 1 mV near zero."""
    for index, (level, top, source) in enumerate(zip(levels_mv, tracked, sources)):
        if abs(source - level * 1e-3) > 1e-6:
            raise SimulationError(f"conversion {index}: the source read {source * 1e3:.4f} mV, the deck asked for {level} mV")
        allowed = TRACKING * max(abs(level), TRACKING_MV) * 1e-3
        if abs(top - source) > allowed:
            raise SimulationError(f"conversion {index}: the top plates held {top * 1e3:.4f} mV against {source * 1e3:.4f} mV "
                                  f"at the end of sampling, beyond {allowed * 1e6:.1f} uV")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def override_header(text, vdd, temp):
    """The corner header with its temperature and supply replaced."""
    lines = text.splitlines()
    temps = [i for i, line in enumerate(lines) if re.match(r"\s*\.temp\s", line, re.I)]
    supplies = [i for i, line in enumerate(lines) if re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    if len(temps) != 1 or len(supplies) != 1:
        raise SimulationError(f"the header has {len(temps)} .temp and {len(supplies)} vdd lines, expected one of each")
    lines[temps[0]] = f".temp {temp:g}"
    lines[supplies[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


def conversion_levels(levels_mv):
    """A settling conversion at 0 V, then the levels forward and back.

    Chop toggles every conversion, so the way back meets each level in the
    other chop state, whatever the number of levels."""
    return [0.0] + list(levels_mv) + list(reversed(levels_mv))


def source_waveforms(levels_mv):
    """Board sources that move to each conversion's level 10 ns before its sampling."""
    points_p, points_n = [], []
    for index, level in enumerate(levels_mv):
        start = max(index * PERIOD_NS - CHANGE_NS, 0)
        end = (index + 1) * PERIOD_NS - CHANGE_NS - 1
        half = level * 1e-3 / 2
        for time in (start, end):
            points_p.append(f"{time}n {COMMON_MODE + half:.6f}")
            points_n.append(f"{time}n {COMMON_MODE - half:.6f}")
    return " ".join(points_p), " ".join(points_n)


def probe_lines(vectors, table):
    """Control lines that save the probed vectors and write them to table."""
    if not vectors:
        return "", ""
    names = [RAIL] + sorted(set(vectors))
    listed = "".join(f"\n+    {name}" for name in names)
    return f"save{listed}", f"set wr_singlescale\nset wr_vecnames\nwrdata {table}{listed}"


def fixture_files():
    """Schematics of the blocks that the drawn core's configuration does not
    list, and the kit's standard cells."""
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set, so the kit's standard cells cannot be included")
    files = [ROOT / "spice" / f"{cell}.spice" for cell in FIXTURE_CELLS] + [Path(os.environ["PDK_ROOT"]) / KIT_CELLS]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SimulationError(f"fixture files missing: {', '.join(missing)}")
    return files


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def defined_blocks(text):
    """Lower-case names of the subcircuits that a netlist defines."""
    return {name.lower() for name in _SUBCKT.findall(text)}


def check_fixtures(netlist_text, fixtures):
    """A fixture must not define a block that the netlist already holds."""
    held = defined_blocks(netlist_text)
    for path in fixtures:
        doubled = sorted(held & defined_blocks(Path(path).read_text()))
        if doubled:
            raise SimulationError(f"the netlist already holds {', '.join(doubled)}, which fixture {path} defines again")


def fill_fields(text, fields):
    """A template with each @NAME@ replaced by fields[NAME], and the sorted
    names of the fields still unfilled."""
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    return text, sorted(set(re.findall(r"@[A-Z_0-9]+@", text)))


def render_deck(header_path, netlist_path, code, levels_mv=LEVELS_MV, template=None, probes=None,
                probe_table="steering.txt", fixtures=()):
    """The gain deck for the conversions of conversion_levels(levels_mv), with
    the probe vectors saved to probe_table and the fixture files included."""
    text = (template or GAIN_TEMPLATE.read_text())
    trim_factor(code)
    conversions = conversion_levels(levels_mv)
    source_p, source_n = source_waveforms(conversions)
    probe_save, probe_write = probe_lines(list((probes or {}).values()), probe_table)
    if fixtures and "@FIXTURES@" not in text:
        raise SimulationError("the template has no place for fixture files")
    if probes and ("@PROBE_SAVE@" not in text or "@PROBE_WRITE@" not in text):
        raise SimulationError("the template has no place for the steering probes")
    fields = {
        "HEADER": str(header_path), "NETLIST": str(netlist_path), "ROOT": str(ROOT),
        "TRIM2": str(code >> 2 & 1), "TRIM1": str(code >> 1 & 1), "TRIM0": str(code & 1),
        "SOURCE_P": source_p, "SOURCE_N": source_n, "MAXSTEP": MAX_STEP,
        "COUNT": str(len(conversions)), "STOP": f"{len(conversions) * PERIOD_NS}n",
        "PERIOD": f"{PERIOD_NS:g}", "START": f"{START_NS:g}", "START_WIDTH": f"{PERIOD_NS - 10.2:g}",
        "CHOP_WIDTH": f"{PERIOD_NS - 0.1:g}", "CHOP_PERIOD": f"{2 * PERIOD_NS:g}",
        "FIXTURES": "\n".join(f".include {path}" for path in fixtures),
        "PROBE_SAVE": probe_save, "PROBE_WRITE": probe_write,
    }
    text, left = fill_fields(text, fields)
    if left:
        raise SimulationError(f"the gain template has unfilled fields {left}")
    return text


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------
_FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                      r"is not available|no such vector|cannot open|meas\w*\s.*failed", re.I | re.M)
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def raise_on_failure(text):
    """Raise with the first line of a simulator log that reports a failure."""
    failure = _FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.start())]
        raise SimulationError(f"ngspice reported: {line.strip()}")


def at_trim_conditions(vdd, temp):
    """Whether a supply and temperature are the trim's 1.20 V and 27 C."""
    return abs(vdd - TRIM_VDD) < 1e-6 and abs(temp - TRIM_TEMP) < 1e-3


def parse_log(text, count):
    """Points (input, output, stage time, tracked, source, chop), supply and
    temperature from a gain run. Anything missing or garbled raises."""
    raise_on_failure(text)
    points = {}
    for match in re.finditer(r"^point_(\d+) = (.*?)\s*$", text, re.M):
        values = match.group(2).split()
        if len(values) != 6:
            raise SimulationError(f"point line without six values: {match.group(0)!r}")
        if not all(re.fullmatch(_NUMBER, value) for value in values):
            raise SimulationError(f"garbled point line: {match.group(0)!r}")
        index = int(match.group(1))
        if index in points:
            raise SimulationError(f"point {index} printed twice")
        points[index] = tuple(float(value) for value in values)
    if sorted(points) != list(range(count)):
        raise SimulationError(f"expected points 0..{count - 1}, found {sorted(points)}")
    figures = {}
    for name in ("sim_vdd", "sim_temp"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1 or not re.fullmatch(_NUMBER, found[0]):
            raise SimulationError(f"{name} missing or garbled: {found!r}")
        figures[name] = float(found[0])
    ordered = [points[index] for index in range(count)]
    return [list(column) for column in zip(*ordered)], figures


CHAIN_STAGES = ("a", "b", "c")


def _single_figure(text, name):
    found = re.findall(rf"^{name} = (.*?)\s*$", text, re.M)
    if not found:
        return None
    if len(found) > 1 or not re.fullmatch(_NUMBER, found[0]):
        raise SimulationError(f"{name} printed {len(found)} times or garbled: {found!r}")
    return float(found[0])


def chain_drift(text):
    """Each stage's drift in percent from the chain's log: its gain at the corner
    against its gain in the reference run at 27 C and 1.20 V. Where the corner
    already sits at 27 C and 1.20 V the deck runs once, and that run is its own
    reference."""
    raise_on_failure(text)
    gains = [f"gain_{stage}" for stage in CHAIN_STAGES]
    own = {name: _single_figure(text, name) for name in gains + ["sim_vdd", "sim_temp"]}
    reference = {name: _single_figure(text, f"reference_{name}") for name in gains + ["vdd", "temp"]}
    missing = [name for name, value in own.items() if value is None]
    if missing:
        raise SimulationError(f"the chain log lacks {missing}")
    if all(value is None for value in reference.values()):
        if not at_trim_conditions(own["sim_vdd"], own["sim_temp"]):
            raise SimulationError(f"the chain ran at {own['sim_vdd']} V and {own['sim_temp']} C "
                                  "and printed no reference run")
        reference = {name: own[name] for name in gains} | {"vdd": own["sim_vdd"], "temp": own["sim_temp"]}
    if any(value is None for value in reference.values()):
        raise SimulationError(f"the reference run printed only part of its figures: {reference}")
    if not at_trim_conditions(reference["vdd"], reference["temp"]):
        raise SimulationError(f"the reference run ran at {reference['vdd']} V and {reference['temp']} C, "
                              f"expected {TRIM_VDD} V and {TRIM_TEMP} C")
    try:
        return {f"drift_{stage}_pct": drift_percent(own[f"gain_{stage}"], reference[f"gain_{stage}"])
                for stage in CHAIN_STAGES}
    except ValueError as problem:
        raise SimulationError(f"the chain's gains give no drift: {problem}") from None


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_ngspice(deck_path, log_path):
    deck_path = Path(deck_path).resolve()
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                            capture_output=True, text=True, env=os.environ.copy())
    log = result.stdout + result.stderr
    Path(log_path).write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
    return log


def fitted_conversions(main_count, small_count):
    """Conversion numbers of the main and the small levels in conversion_levels(main + small).
    The settling conversion is in neither."""
    count = main_count + small_count
    position = [None] + list(range(count)) + list(reversed(range(count)))
    main = [index for index in range(1, len(position)) if position[index] < main_count]
    small = [index for index in range(1, len(position)) if position[index] >= main_count]
    return main, small


def chop_signs(levels, supply):
    """+1 for chop low and -1 for chop high, from the chop levels read at start."""
    signs = []
    for index, level in enumerate(levels):
        if abs(level) < 0.1 * supply:
            signs.append(1)
        elif abs(level - supply) < 0.1 * supply:
            signs.append(-1)
        else:
            raise SimulationError(f"conversion {index}: chop sat at {level:.3f} V, neither low nor high")
    return signs


def measure_gain(header_path, netlist_path, workdir, code, vdd, temp, label, override=False,
                 levels_mv=LEVELS_MV, small_mv=(), template=None, steering=False, fixtures=()):
    """Stage A gain at one trim code over levels_mv, and over small_mv alone when given.
    With override, the header's supply and temperature are replaced. With
    steering, the I_OUT legs are probed and their figures taken over the
    fitted conversions."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header_path = Path(header_path)
    if override:
        overridden = workdir / f"{label}.header.spice"
        overridden.write_text(override_header(header_path.read_text(), vdd, temp))
        header_path = overridden
    levels = list(levels_mv) + list(small_mv)
    conversions = conversion_levels(levels)
    netlist_text = Path(netlist_path).read_text()
    check_fixtures(netlist_text, fixtures)
    probes = None
    if steering:
        try:
            probes = probe_vectors(find_devices(netlist_text))
        except SteeringError as problem:
            raise SimulationError(f"{label}: {problem}") from None
    table = workdir / f"{label}.steering.txt"
    table.unlink(missing_ok=True)
    deck = workdir / f"{label}.sp"
    deck.write_text(render_deck(header_path, Path(netlist_path).resolve(), code, levels, template, probes,
                                table.name, fixtures))
    log = run_ngspice(deck, workdir / f"{label}.log")
    (inputs, outputs, times, tracked, sources, chops), figures = parse_log(log, len(conversions))

    # the override must have reached the simulator
    if abs(figures["sim_vdd"] - vdd) > 1e-6 or abs(figures["sim_temp"] - temp) > 1e-3:
        raise SimulationError(f"{label} ran at {figures['sim_vdd']} V and {figures['sim_temp']} C, "
                              f"expected {vdd} V and {temp} C")
    check_tracking(conversions, tracked, sources)
    if not all(0 < time < CHAIN_NS for time in times):
        raise SimulationError(f"{label}: stage A times {times} ns fall outside the chain window")
    signs = chop_signs(chops, vdd)

    main_points, small_points = fitted_conversions(len(levels_mv), len(small_mv))

    def fit(indices):
        return fit_chopped_gain([inputs[i] for i in indices], [outputs[i] for i in indices], [signs[i] for i in indices])

    # steering over the fitted conversions, each from its start to its done
    legs = None
    if probes:
        windows = []
        for index in sorted(main_points + small_points):
            start = index * PERIOD_NS + START_NS
            windows.append((index, (start * 1e-9, (start + times[index]) * 1e-9)))
        try:
            legs, _ = steering_figures(read_table(table, [RAIL, *probes.values()]), probes, windows)
        except (SteeringError, MeasurementError) as problem:
            raise SimulationError(f"{label}: {problem}") from None

    return GainMeasurement(fit(main_points), inputs, outputs, max(times[1:]), signs,
                           fit(small_points) if small_points else None, legs)


def search_code(header_path, netlist_path, workdir):
    """Untrimmed gain at 27 C and 1.20 V for the header's process, and the code it picks."""
    untrimmed = measure_gain(header_path, netlist_path, workdir, UNTRIMMED_CODE, TRIM_VDD, TRIM_TEMP,
                             "untrimmed", override=True)
    return untrimmed, pick_code(untrimmed.gain)


def run_jobs(urgent, spare, simulators=SIMULATORS, follow=None):
    """Results of named simulations, at most `simulators` at once and never more
    than the machine's cores. Every urgent job starts before any spare one, and
    follow(name, result) may add urgent jobs when one finishes."""
    simulators = max(1, min(simulators, os.cpu_count() or 1))
    urgent, spare, running, results = deque(urgent), deque(spare), {}, {}
    with ThreadPoolExecutor(simulators) as pool:
        while urgent or spare or running:
            while len(running) < simulators and (urgent or spare):
                name, job = (urgent or spare).popleft()
                running[pool.submit(job)] = name
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                name = running.pop(future)
                results[name] = future.result()
                if follow:
                    urgent.extend(follow(name, results[name]))
    return results


def run_trim(header_path, netlist_path, workdir, vdd, temp, simulators=SIMULATORS, fixtures=()):
    """Untrimmed gain at 27 C and 1.20 V for the header's process, the code, the
    gain at the corner with its steering figures, and its drift."""
    def at_corner(code, label, **options):
        return lambda: measure_gain(header_path, netlist_path, workdir, code, vdd, temp, label,
                                    fixtures=fixtures, **options)

    def at_trim(code, label, **options):
        return lambda: measure_gain(header_path, netlist_path, workdir, code, TRIM_VDD, TRIM_TEMP, label,
                                    override=True, fixtures=fixtures, **options)

    # Where the corner is at 27 C and 1.20 V, the trimmed run is its own reference.
    corner_at_trim = at_trim_conditions(vdd, temp)

    def follow(name, result):
        if name != "untrimmed":
            return []
        code = pick_code(result.gain)
        jobs = [("trimmed", at_corner(code, "trimmed", small_mv=SMALL_MV, steering=True))]
        if code != UNTRIMMED_CODE and not corner_at_trim:
            jobs.append(("reference", at_trim(code, "reference")))
        return jobs

    results = run_jobs([("untrimmed", at_trim(UNTRIMMED_CODE, "untrimmed"))], [], simulators, follow)

    untrimmed, trimmed = results["untrimmed"], results["trimmed"]
    code = pick_code(untrimmed.gain)
    if corner_at_trim:
        reference = trimmed.gain
    elif code == UNTRIMMED_CODE:
        reference = untrimmed.gain
    else:
        reference = results["reference"].gain
    return TrimResult(untrimmed.gain, code, trimmed.gain, trimmed.stage_time_ns, trimmed.gain_small,
                      drift_percent(trimmed.gain, reference), trimmed.steering)


def run_span(header_path, netlist_path, workdir, simulators=SIMULATORS, fixtures=()):
    """Gain at every code at 27 C and 1.20 V for the header's process, all on the
    same levels, and the trim's span and step."""
    def at_trim(code):
        return lambda: measure_gain(header_path, netlist_path, workdir, code, TRIM_VDD, TRIM_TEMP, f"code_{code}",
                                    override=True, levels_mv=SWEEP_MV, fixtures=fixtures)

    results = run_jobs([(f"code_{code}", at_trim(code)) for code in CODES], [], simulators)
    gains = {code: results[f"code_{code}"].gain for code in CODES}
    return gains, trim_span(gains)
