# ==============================================================================
# assembly.py           Residue chain figures inside the assembled converter
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from casvet import measure, steering, trim
from casvet.measure import MeasurementError
from casvet.steering import SteeringError

ROOT     = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "vtv_assembly.sp"

# ------------------------------------------------------------------------------
# Conversion plan
# ------------------------------------------------------------------------------
# Times in ns. Conversion k samples from LEAD_NS + k*PERIOD_NS, and each phase
# moves at the clock edge on which casvet_ctrl moves it.
CYCLE_NS      = 5.0
PERIOD_NS     = 20 * CYCLE_NS
LEAD_NS       = 5.0
EDGE_NS       = 0.1
SAMPLE_END    = 7.5
SHARE_ON      = 10.0
RELEASE       = 55.0
PRE_END       = 60.0
WRITE_ON      = 57.5
START_ON      = 62.5
WRITE_OFF     = PERIOD_NS + 7.5
START_OFF     = PERIOD_NS + 52.5
SOURCE_CHANGE = 20.0
COMMON_MODE   = 0.60

# Each run starts as a conversion's pre leaves the stages, with pre high until
# RESET_PRE. With pre low at the operating point the detectors' gates float,
# and the operating point failed for some mismatch seeds.
RESET_PRE     = 2.0

# Conversion 0 brings the bias lines into their periodic state, conversion 1
# is measured, and conversion 2 shares what conversion 1 wrote. Each run
# carries the signs of its first two levels and the phase of the logic's
# parity, so that conversion 1 runs in either chop state and the C1 and C2
# plates of the last share vary apart.
MEASURED      = 1
LEVEL_MV      = 2.2
RUNS          = ((1, 1, 0), (-1, -1, 0), (1, -1, 1), (-1, 1, 1))
STOP_NS       = LEAD_NS + 2 * PERIOD_NS + 3 * CYCLE_NS

# A mismatch sample converts once at each sign of the residue, in one chop
# state, and stops once stage C's output has been read. The first share holds
# about 0.64 of the sampled level, so 6.3 mV leaves a residue of about 4 mV.
MISMATCH_RUNS = ((1, 1, 0, 6.3), (-1, -1, 0, 6.3))
MISMATCH_STOP = LEAD_NS + START_ON + 6 * CYCLE_NS

# instants against the edges they follow or precede, in s
AFTER_DONE    = 0.5e-9
BEFORE_WRITE  = 0.2e-9
BEFORE_SHARE  = 0.3e-9
AFTER_SHARE   = CYCLE_NS * 1e-9 - 0.3e-9
START_WINDOW  = 5e-9
FREEZE_WINDOW = 1e-9

STAGES        = ("a", "b", "c")
CORE_PATHS    = {"a": "xcore.xsta.xcore", "b": "xcore.xstb.xcore", "c": "xcore.xstc.xcore"}
RAIL          = "v(xcore.vsteer)"
PHASES        = ("smp", "share1", "share2a", "share2b", "write1", "write2a", "write2b", "chop", "pre", "start")

NODES = ["v(vdda)", "v(celsius)",
         "v(xcore.topp)", "v(xcore.topn)", "v(xcore.abp)", "v(xcore.abn)", "v(xcore.bcp)", "v(xcore.bcn)",
         "v(xcore.outp)", "v(xcore.outn)", "v(xcore.doneab)", "v(xcore.donebc)", "v(xcore.donec)",
         "v(xcore.start)", "v(xcore.chop)", "v(smp_l)", "v(share1_l)", "v(write1_l)",
         "v(xcore.xbank.c1x)", "v(xcore.xbank.c1y)", "v(xcore.xbank.c2ax)", "v(xcore.xbank.c2ay)",
         "v(xcore.xbank.c2bx)", "v(xcore.xbank.c2by)", RAIL,
         *(f"v(xcore.xst{stage}.out_on_{side})" for stage in STAGES for side in ("p", "n"))]
DONE_NODES = {"a": "v(xcore.doneab)", "b": "v(xcore.donebc)", "c": "v(xcore.donec)"}
OUTPUTS    = {"a": "ab", "b": "bc", "c": "out"}


@dataclass(frozen=True)
class Run:
    first_sign: int
    second_sign: int
    phase: int
    level_mv: float = LEVEL_MV

    @property
    def label(self):
        signs = "".join("p" if sign > 0 else "n" for sign in (self.first_sign, self.second_sign))
        return f"run_{signs}{self.phase}"

    def parity(self, conversion):
        """The logic's parity in a conversion: 0 shares and writes C2a, 1 C2b."""
        return (conversion + self.phase) % 2

    def chop(self, conversion):
        """Chop during a conversion's chain. casvet_ctrl toggles chop at the
        release and parity at the sampling edge, so the chain of a conversion of
        parity 0 runs with chop high. Conversion -1 is the state before the first."""
        return (conversion + self.phase + 1) % 2

    def levels_mv(self):
        return (self.first_sign * self.level_mv, self.second_sign * self.level_mv, 0.0)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def conversion_start(conversion):
    return LEAD_NS + conversion * PERIOD_NS


def phase_intervals(run, conversions=3):
    """High intervals of every phase in ns, and each phase's level at time zero."""
    intervals = {name: [] for name in PHASES}
    for conversion in range(conversions):
        begin = conversion_start(conversion)
        half = "share2a" if run.parity(conversion) == 0 else "share2b"
        written = "write2a" if run.parity(conversion) == 0 else "write2b"
        intervals["smp"].append((begin, begin + SAMPLE_END))
        intervals["share1"].append((begin + SHARE_ON, begin + RELEASE))
        intervals[half].append((begin + SHARE_ON, begin + RELEASE))
        intervals["pre"].append((begin + RELEASE, begin + PRE_END))
        intervals["write1"].append((begin + WRITE_ON, begin + WRITE_OFF))
        intervals[written].append((begin + WRITE_ON, begin + WRITE_OFF))
        intervals["start"].append((begin + START_ON, begin + START_OFF))
        if run.chop(conversion):
            intervals["chop"].append((begin + RELEASE, begin + RELEASE + PERIOD_NS))
    initial = {name: 0 for name in PHASES}
    intervals["pre"].append((0.0, RESET_PRE))
    initial["pre"] = 1
    if run.chop(-1):
        intervals["chop"].insert(0, (0.0, conversion_start(0) + RELEASE))
        initial["chop"] = 1
    return intervals, initial


def pwl_points(intervals, initial):
    """PWL text of a phase that is high over each interval, with EDGE_NS edges.
    Abutting intervals merge into one high stretch."""
    merged = []
    for begin, end in sorted(intervals):
        if end <= begin:
            raise ValueError(f"an interval from {begin} ns to {end} ns is empty")
        if merged and begin <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((begin, end))
    points = [(0.0, initial)]
    for begin, end in merged:
        if begin > 0:
            points += [(begin, 0), (begin + EDGE_NS, 1)]
        points += [(end, 1), (end + EDGE_NS, 0)]
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("phase edges overlap")
    return " ".join(f"{time:g}n {{{level}*vdd}}" for time, level in points)


def phase_sources(run):
    intervals, initial = phase_intervals(run)
    lines = []
    for name in PHASES:
        lines.append(f"vphase_{name} {name}_board 0 pwl({pwl_points(intervals[name], initial[name])})")
        lines.append(f"xphase_{name} {name}_l {name}_board vdda 0 sg13g2_buf_1")
    return "\n".join(lines)


def source_waveforms(levels_mv):
    """Board sources that take each conversion's level SOURCE_CHANGE ns before it samples."""
    points_p, points_n = [], []
    for conversion, level in enumerate(levels_mv):
        half = level * 1e-3 / 2
        begin = 0.0 if conversion == 0 else conversion_start(conversion) - SOURCE_CHANGE + EDGE_NS
        end = conversion_start(conversion + 1) - SOURCE_CHANGE
        for time in (begin, end):
            points_p.append(f"{time:g}n {COMMON_MODE + half:.6f}")
            points_n.append(f"{time:g}n {COMMON_MODE - half:.6f}")
    return " ".join(points_p), " ".join(points_n)


def vector_lines(command, vectors):
    return command + "".join(f"\n+    {vector}" for vector in vectors)


def render_deck(header, netlist, code, run, table, probes, stop_ns=STOP_NS):
    text = TEMPLATE.read_text()
    trim.trim_factor(code)
    source_p, source_n = source_waveforms(run.levels_mv())
    vectors = NODES + sorted(set(probes.values()))
    fields = {
        "HEADER": str(header), "NETLIST": str(netlist), "ROOT": str(ROOT),
        "TRIM2": str(code >> 2 & 1), "TRIM1": str(code >> 1 & 1), "TRIM0": str(code & 1),
        "SOURCE_P": source_p, "SOURCE_N": source_n, "PHASE_SOURCES": phase_sources(run),
        "STOP": f"{stop_ns:g}n", "SAVE": vector_lines("save", vectors),
        "WRITE": vector_lines(f"wrdata {table}", vectors),
    }
    text, left = trim.fill_fields(text, fields)
    if left:
        raise MeasurementError(f"the assembly template has unfilled fields {left}")
    return text


def stage_probes(netlist_text):
    """Probe vectors of every stage's I_OUT legs, keyed by (stage, device, quantity)."""
    try:
        devices = steering.find_devices(netlist_text)
    except SteeringError as problem:
        raise MeasurementError(str(problem)) from None
    probes = {}
    for stage in STAGES:
        for key, vector in steering.probe_vectors(devices, CORE_PATHS[stage]).items():
            probes[(stage, *key)] = vector
    return probes


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
@dataclass
class RunFigures:
    run: Run
    chop: float
    residue: float
    outputs: dict
    written: float
    share_step: float
    first_plate: float
    second_plate: float
    steering: dict


def differential(table, name, instants):
    return (measure.sample(table["time"], table[f"v(xcore.{name}p)"], instants)
            - measure.sample(table["time"], table[f"v(xcore.{name}n)"], instants))


def plate(table, name, instant):
    return float(measure.sample(table["time"], table[f"v(xcore.xbank.{name}x)"], [instant])[0]
                 - measure.sample(table["time"], table[f"v(xcore.xbank.{name}y)"], [instant])[0])


def chain_instants(table, vdd, conversion):
    """Stage A's start and each stage's done in one conversion, in s."""
    time = table["time"]
    begin = conversion_start(conversion) * 1e-9
    nominal = begin + START_ON * 1e-9
    start = measure.first_edge(time, table["v(xcore.start)"], vdd / 2, nominal - START_WINDOW, nominal + START_WINDOW)
    if start is None:
        raise MeasurementError(f"stage A did not start in conversion {conversion}")
    found = {"start": start}
    previous = start
    for stage in STAGES:
        done = measure.first_edge(time, table[DONE_NODES[stage]], vdd / 2, previous,
                                  begin + (PERIOD_NS + SHARE_ON) * 1e-9)
        if done is None:
            raise MeasurementError(f"stage {stage.upper()} did not freeze before the next share "
                                   f"in conversion {conversion}")
        found[stage] = done
        previous = done
    return found


def freeze_instant(table, vdd, stage, begin, done):
    """The instant at which freeze starts to end a stage's pulses: the first
    fall of either side's out_on after the stage starts, within FREEZE_WINDOW
    of its done. The output gates have not moved yet then, so each leg is read
    as its pulse left it."""
    falls = [measure.first_edge(table["time"], table[f"v(xcore.xst{stage}.out_on_{side})"], vdd / 2, begin,
                                done + FREEZE_WINDOW, rising=False) for side in ("p", "n")]
    falls = [fall for fall in falls if fall is not None]
    if not falls:
        raise MeasurementError(f"stage {stage.upper()}'s pulses did not end within "
                               f"{FREEZE_WINDOW * 1e9:g} ns of its done")
    if abs(min(falls) - done) > FREEZE_WINDOW:
        raise MeasurementError(f"stage {stage.upper()}'s pulses ended {(min(falls) - done) * 1e9:+.3f} ns "
                               "from its done")
    return min(falls)


def stage_outputs(table, instants, settled):
    """Each stage's output difference: stages A and B AFTER_DONE after their
    done, as the next stage starts from them, and stage C at the instant
    settled, once its output and the bank have shared their charge, which is
    what the bank holds at the end of its write."""
    if settled < instants["c"] + AFTER_DONE:
        raise MeasurementError(f"stage C is read {(settled - instants['c']) * 1e9:+.3f} ns from its done, "
                               "before its output has settled")
    reads = {"a": instants["a"] + AFTER_DONE, "b": instants["b"] + AFTER_DONE, "c": settled}
    return {stage: float(differential(table, OUTPUTS[stage], [reads[stage]])[0]) for stage in STAGES}


def run_figures(table, vdd, run, probes):
    """Residue, stage outputs, written C1 plate, the next share and each stage's
    steering in the measured conversion of one run."""
    time = table["time"]
    instants = chain_instants(table, vdd, MEASURED)
    chop = float(measure.chop_signs(measure.sample(time, table["v(xcore.chop)"], [instants["start"]]), vdd)[0])
    expected = -1.0 if run.chop(MEASURED) else 1.0
    if chop != expected:
        raise MeasurementError(f"{run.label}: chop read {chop:+.0f} in the measured conversion, "
                               f"the phases set {expected:+.0f}")
    residue = float(differential(table, "top", [instants["start"]])[0])

    # the write of the measured conversion ends in the next one, before its share
    following = conversion_start(MEASURED + 1) * 1e-9
    write_end = measure.first_edge(time, table["v(write1_l)"], vdd / 2, following, following + SHARE_ON * 1e-9,
                                   rising=False)
    share = measure.first_edge(time, table["v(share1_l)"], vdd / 2, following, following + (SHARE_ON + 1) * 1e-9)
    if write_end is None or share is None:
        raise MeasurementError(f"{run.label}: the write or the share after the measured conversion is missing")
    outputs = stage_outputs(table, instants, write_end - BEFORE_WRITE)
    written = plate(table, "c1", write_end - BEFORE_WRITE)
    half = "c2a" if run.parity(MEASURED + 1) == 0 else "c2b"
    before, after = share - BEFORE_SHARE, share + AFTER_SHARE
    step = float(differential(table, "top", [after])[0] - differential(table, "top", [before])[0])

    legs = {}
    beginnings = {"a": instants["start"], "b": instants["a"], "c": instants["b"]}
    for stage in STAGES:
        vectors = {key[1:]: vector for key, vector in probes.items() if key[0] == stage}
        columns = steering.table_columns(table, vectors, RAIL)
        freeze = freeze_instant(table, vdd, stage, beginnings[stage], instants[stage])
        try:
            legs[stage] = steering.conversion_figures(time, columns, beginnings[stage], instants[stage], freeze)
        except SteeringError as problem:
            raise MeasurementError(f"{run.label}, stage {stage.upper()}: {problem}") from None
    return RunFigures(run, chop, residue, outputs, written, step, plate(table, "c1", before),
                      plate(table, half, before), legs)


# ------------------------------------------------------------------------------
# Figures over the runs
# ------------------------------------------------------------------------------
def figures(results):
    """Stage gains, G1, the share taps, G1*K_EF and each stage's worst steering
    over the runs."""
    if len(results) < 4:
        raise MeasurementError(f"{len(results)} runs, the fits need four")
    chop = np.array([result.chop for result in results])
    residue = np.array([result.residue for result in results])
    out = {stage: np.array([result.outputs[stage] for result in results]) for stage in STAGES}

    # stage A's output flips with chop; stages B and C see it as it is
    gains = {"a": measure.stage_gain(chop * out["a"], residue, chop, "stage A gain fit"),
             "b": measure.stage_gain(out["b"], out["a"], chop, "stage B gain fit"),
             "c": measure.stage_gain(out["c"], out["b"], chop, "stage C gain fit")}
    g1 = measure.residue_gain(np.array([result.written for result in results]), residue, chop)
    k1, k2 = measure.share_taps(np.array([result.share_step for result in results]),
                                np.array([result.first_plate for result in results]),
                                np.array([result.second_plate for result in results]))
    found = {f"gain_{stage}": gains[stage] for stage in STAGES}
    found |= {"chain_gain": gains["a"] * gains["b"] * gains["c"], "g1": g1, "k1": k1, "k2": k2,
              "ef_product": measure.ef_product(g1, k1, k2)}

    for stage in STAGES:
        legs = [result.steering[stage] for result in results]
        found[f"leg_match_{stage}_pct"] = abs(steering.largest_magnitude([leg["out_match_pct"] for leg in legs]))
        found[f"lag_steered_{stage}_pct"] = min(leg["lag_steered_pct"] for leg in legs)
        margins = [leg["steer_margin_ns"] for leg in legs]
        found[f"steer_margin_{stage}_ns"] = None if None in margins else min(margins)
    for name, value in found.items():
        if value is not None and not math.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number")
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def check_conditions(table, vdd, temp, label):
    """The run must have simulated the corner's supply and temperature."""
    supply = float(table["v(vdda)"][0])
    degrees = float(table["v(celsius)"][0])
    if abs(supply - vdd) > 0.01 or abs(degrees - temp) > 1e-3:
        raise MeasurementError(f"{label} ran at {supply:.4f} V and {degrees:g} C, expected {vdd} V and {temp} C")


def simulate_run(header, netlist, workdir, code, vdd, temp, run, probes, stop_ns=STOP_NS):
    """The table of one run, checked for the corner's supply and temperature."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    table = workdir / f"{run.label}.txt"
    table.unlink(missing_ok=True)
    deck = workdir / f"{run.label}.sp"
    deck.write_text(render_deck(header, Path(netlist).resolve(), code, run, table.name, probes, stop_ns))
    log = trim.run_ngspice(deck, workdir / f"{run.label}.log")
    trim.raise_on_failure(log)
    data = measure.read_table(table, NODES + sorted(set(probes.values())))
    check_conditions(data, vdd, temp, run.label)
    return data


def measure_run(header, netlist, workdir, code, vdd, temp, run, probes):
    data = simulate_run(header, netlist, workdir, code, vdd, temp, run, probes)
    return run_figures(data, vdd, run, probes)


def mismatch_figures(table, vdd, run):
    """Chop sign, residue and each stage's output in the first conversion of a mismatch run."""
    instants = chain_instants(table, vdd, 0)
    chop = float(measure.chop_signs(measure.sample(table["time"], table["v(xcore.chop)"], [instants["start"]]),
                                    vdd)[0])
    expected = -1.0 if run.chop(0) else 1.0
    if chop != expected:
        raise MeasurementError(f"{run.label}: chop read {chop:+.0f}, the phases set {expected:+.0f}")
    residue = float(differential(table, "top", [instants["start"]])[0])
    outputs = {stage: float(differential(table, OUTPUTS[stage], [instants[stage] + AFTER_DONE])[0])
               for stage in STAGES}
    return chop, residue, outputs


def mismatch_gains(results):
    """Each stage's gain as the slope between the two signs of the residue.
    Stage A's output flips with chop, so its slope takes the chop sign."""
    if len(results) != 2:
        raise MeasurementError(f"{len(results)} mismatch runs, the slopes need two")
    (chop_p, residue_p, out_p), (chop_n, residue_n, out_n) = results
    values = [residue_p, residue_n, *out_p.values(), *out_n.values()]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a mismatch run gave a value that is not a finite number")
    if chop_p != chop_n:
        raise MeasurementError("the two mismatch runs ran in different chop states")
    signs = {"a": chop_p, "b": 1.0, "c": 1.0}
    inputs = {"a": (residue_p, residue_n), "b": (out_p["a"], out_n["a"]), "c": (out_p["b"], out_n["b"])}
    gains = {}
    for stage in STAGES:
        rise = out_p[stage] - out_n[stage]
        run = inputs[stage][0] - inputs[stage][1]
        if abs(run) < 1e-4:
            raise MeasurementError(f"stage {stage.upper()}'s input moved {run * 1e3:.3f} mV between the signs")
        gains[f"gain_{stage}"] = signs[stage] * rise / run
    return gains


def measure_mismatch(header, netlist, workdir, code, vdd, temp, simulators=1):
    """Each stage's gain in the assembly at one code, for one mismatch sample."""
    def one(run):
        data = simulate_run(header, netlist, workdir, code, vdd, temp, run, {}, MISMATCH_STOP)
        return mismatch_figures(data, vdd, run)

    runs = [Run(*entry) for entry in MISMATCH_RUNS]
    results = trim.run_jobs([(run.label, lambda run=run: one(run)) for run in runs], [], simulators)
    return mismatch_gains([results[run.label] for run in runs])


def measure_assembly(header, netlist, workdir, code, vdd, temp, simulators=trim.SIMULATORS):
    """Figures of the chain in the assembly at one trim code, over the runs of RUNS."""
    probes = stage_probes(Path(netlist).read_text())
    jobs = [(run.label, lambda run=run: measure_run(header, netlist, workdir, code, vdd, temp, run, probes))
            for run in map(lambda entry: Run(*entry), RUNS)]
    results = trim.run_jobs(jobs, [], simulators)
    return figures([results[name] for name, _ in jobs])
