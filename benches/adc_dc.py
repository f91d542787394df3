#!/usr/bin/env python3
# ==============================================================================
# adc_dc.py             Converter DC bench with trim and figures
# ==============================================================================

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from casvet import measure, trim  # noqa: E402
from casvet.measure import MeasurementError  # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
PERIOD = 5e-9
# vbc carries about 25 pF and settles to 1 mV 3.6 us after power-up
RESET = 4.1e-6
CYCLES = 20
SETTLE = 4
MEASURED = 64
INPUT = 0.307
IDEAL_CODE = 127.5 + INPUT / measure.LSB

# instants within a conversion, from the rising edge of smp (cycle 0)
BEFORE_SHARE = 2.0 * PERIOD - 0.3e-9
AFTER_SHARE = 3.0 * PERIOD - 0.3e-9
DURING_SHARE = 2.5 * PERIOD

# instants against the edges they follow or precede
AFTER_DONE = 0.2e-9
BEFORE_WRITE_END = 0.2e-9

# windows in cycles from the rising edge of smp, and the least arming time
RELEASE_WINDOW = (9, 14)
NEXT_SHARE_WINDOW = (20, 23)
CHAIN_END = 22
ARMING = 1e-9

# ------------------------------------------------------------------------------
# Saved nodes
# ------------------------------------------------------------------------------
LOGIC_NODES = ["v(smp_l)", "v(chop_l)", "v(drp_l)", "v(drn_l)", "v(share1_l)", "v(share2a_l)",
               "v(share2b_l)", "v(write1_l)", "v(pre_l)", "v(start_l)",
               "v(xcore.doneab)", "v(xcore.donebc)", "v(xcore.donec)"]
DONE_NODES = ("v(xcore.doneab)", "v(xcore.donebc)", "v(xcore.donec)")
ANALOG_NODES = ["v(xcore.topp)", "v(xcore.topn)", "v(xcore.abp)", "v(xcore.abn)",
                "v(xcore.bcp)", "v(xcore.bcn)", "v(xcore.outp)", "v(xcore.outn)",
                "v(xcore.xbank.c1x)", "v(xcore.xbank.c1y)", "v(xcore.xbank.c2ax)",
                "v(xcore.xbank.c2ay)", "v(xcore.xbank.c2bx)", "v(xcore.xbank.c2by)",
                "v(xcore.xstc.xcore.out_mirror_p)", "v(xcore.xstc.xcore.out_mirror_n)"]
NODES = LOGIC_NODES + ANALOG_NODES


# ------------------------------------------------------------------------------
# Phase order
# ------------------------------------------------------------------------------
def crossings(table, vdd):
    """Rising and falling mid-supply crossings of every logic node."""
    time = table["time"]
    return {name: (measure.rising_edges(time, table[name], vdd / 2),
                   measure.falling_edges(time, table[name], vdd / 2))
            for name in LOGIC_NODES}


def phase_edges(edges, begin):
    """Bank, residue and chain edges of the conversion whose sampling starts at begin; None if absent."""
    def find(name, window, rising):
        rises, falls = edges[name]
        first, last = (begin + cycle * PERIOD for cycle in window)
        return measure.first_within(rises if rising else falls, first, last)

    residue = [find(name, RELEASE_WINDOW, False) for name in ("v(drp_l)", "v(drn_l)")]
    return {
        "residue": min((value for value in residue if value is not None), default=None),
        "release": find("v(share1_l)", RELEASE_WINDOW, False),
        "write_on": find("v(write1_l)", RELEASE_WINDOW, True),
        "pre_end": find("v(pre_l)", RELEASE_WINDOW, False),
        "start": find("v(start_l)", RELEASE_WINDOW, True),
        "write_end": find("v(write1_l)", NEXT_SHARE_WINDOW, False),
        "share": find("v(share1_l)", NEXT_SHARE_WINDOW, True),
    }


def in_order(phases):
    if None in phases.values():
        return False
    return (phases["residue"] < phases["release"] < phases["write_on"]
            and phases["release"] < phases["start"]
            and phases["pre_end"] + ARMING <= phases["start"]
            and phases["write_end"] < phases["share"])


def order_violations(table, starts, vdd):
    """Conversions whose bank, residue and chain phases are out of order.

    The residue unit must switch before the bank is released, and the bank must
    be released before it is written and before stage A starts. Stage A must
    start at least ARMING after pre ends, so its detectors are armed before
    I_DAC flows, and the write must end before the next share. A missing edge
    counts as a violation.
    """
    edges = crossings(table, vdd)
    return sum(not in_order(phase_edges(edges, begin)) for begin in starts)


def check_cosimulation(log):
    """The logic must have run: d_cosim goes on without it when its image fails to load."""
    for sign in ("Unable to open input file", "mismatched XSPICE/co-simulator", "time reversal"):
        if sign in log:
            raise MeasurementError(f"the co-simulated logic did not run cleanly: '{sign}' in the log")


_SIMULATOR_ERROR = re.compile(
    r"^\s*(?:error|fatal)\b(?!\s*=)|^\s*error:|timestep too small|simulation\(s\) aborted|"
    r"interrupted due to error|no such command|is not a valid .* line, ignored|undefined parameter|"
    r"unable to open|cannot open|too (?:few|many) parameters|no such vector|"
    r"could not find node|unknown node|measure\s+\S+\s+failed|meas\w*\s.*failed!",
    re.I | re.M)


def check_simulator(log, run):
    """Every error line voids the run, since ngspice often prints one and carries on."""
    found = _SIMULATOR_ERROR.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:log.find("\n", found.start())]
        raise MeasurementError(f"the {run} run reported: {line.strip()}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def compile_logic(workdir):
    image = workdir / "ctrl.vvp"
    sources = [ROOT / "rtl" / "casvet_ctrl.sv", ROOT / "benches" / "ctrl_cosim.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    return image


# ------------------------------------------------------------------------------
# Power-up and restart
# ------------------------------------------------------------------------------
# The converter run takes over from the power-up run 100 ns before reset is
# released, while the logic is still held in reset, so the logic's state
# needs no transfer. Times in the converter run count from that instant.
RESTART       = RESET - 100e-9
POWERUP_STEP  = 2e-9
CLOCK_LEAD    = 97.5e-9
EDGE          = 100e-12
MARK_LEAD     = 5e-12
HIGH_TIME     = 2.4e-9
RESTART_LINE  = ".include @INITIAL@"


def board_edges(first_clock, release, stop):
    """d_source table of the clock and reset_n at the mid-swing of the board's edges."""
    if not 0 <= first_clock < stop or not 0 <= release < stop:
        raise MeasurementError(f"clock from {first_clock:g} s and release at {release:g} s do not fit before {stop:g} s")

    # events on a femtosecond grid, so that coincident edges share one line
    def grid(time):
        return round(time * 1e15)

    rises = {grid(first_clock + cycle * PERIOD + EDGE / 2)
             for cycle in range(int(np.ceil((stop - first_clock) / PERIOD)))}
    falls = {rise + grid(EDGE + HIGH_TIME) for rise in rises}
    released = grid(release + EDGE / 2)
    lines = []
    clock, reset_n = 0, 0
    for instant in sorted({0, released, *rises, *falls}):
        clock = 1 if instant in rises else 0 if instant in falls else clock
        reset_n = int(instant >= released)
        lines.append(f"{instant * 1e-15:.6e} {clock}s {reset_n}s")
    return "\n".join(lines) + "\n"


def read_final_voltages(raw_path, instant):
    """Node voltages at the last point of an ASCII raw file, which must lie at instant."""
    try:
        text = Path(raw_path).read_text()
    except OSError as problem:
        raise MeasurementError(f"the power-up run left no raw file: {problem}") from None
    header, found, values = text.partition("\nValues:\n")
    if not found:
        raise MeasurementError(f"{raw_path} holds no values")
    counts = re.findall(r"^No\. (Variables|Points): (\d+)", header, re.M)
    counts = {name: int(number) for name, number in counts}
    if set(counts) != {"Variables", "Points"} or counts["Points"] < 1:
        raise MeasurementError(f"{raw_path} has no variable or point count")
    listed = header.partition("\nVariables:\n")[2].splitlines()
    variables = [line.split() for line in listed if line.strip()]
    if len(variables) != counts["Variables"] or any(len(entry) < 3 for entry in variables):
        raise MeasurementError(f"{raw_path} lists {len(variables)} variables against {counts['Variables']}")
    numbers = values.split()
    width = counts["Variables"] + 1
    if len(numbers) != width * counts["Points"]:
        raise MeasurementError(f"{raw_path} holds {len(numbers)} numbers, {width * counts['Points']} expected")
    last = [float(number) for number in numbers[-width + 1:]]
    if variables[0][1] != "time" or abs(last[0] - instant) > 1e-12:
        raise MeasurementError(f"{raw_path} ends at {last[0]:g} s, not at the restart instant {instant:g} s")
    voltages = {}
    for (_, name, kind, *_), value in zip(variables, last):
        if kind == "voltage" and "#" not in name:
            voltages[re.sub(r"^v\((.*)\)$", r"\1", name)] = value
    if not voltages:
        raise MeasurementError(f"{raw_path} holds no node voltage")
    return voltages


def initial_conditions(voltages):
    return "".join(f".ic v({name})={value:.9e}\n" for name, value in sorted(voltages.items()))


def fill(text, fields):
    for key, value in fields.items():
        text = text.replace(key, value)
    if re.search(r"@[A-Z0-9]+@", text):
        raise MeasurementError("adc_dc.sp holds a field that the bench does not fill")
    return text


def common_fields(header, netlist, image, code):
    return {
        "@HEADER@": str(header),
        "@NETLIST@": str(netlist),
        "@ROOT@": str(ROOT),
        "@VVP@": image.name,
        "@TRIM2@": str((code >> 2) & 1),
        "@TRIM1@": str((code >> 1) & 1),
        "@TRIM0@": str(code & 1),
        "@VDIFF@": f"{INPUT}",
    }


def write_powerup_deck(workdir, header, netlist, image, code):
    """The circuit part of adc_dc.sp with ramped sources, run at coarse steps up to the restart."""
    text = (ROOT / "benches" / "adc_dc.sp").read_text()
    circuit, found, _ = text.partition(RESTART_LINE)
    if not found:
        raise MeasurementError(f"adc_dc.sp has no line '{RESTART_LINE}'")
    (workdir / "powerup_edges.txt").write_text("0 0s 0s\n")
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "save all",
        f"tran {POWERUP_STEP:.4e} {RESTART:.4e} {RESTART - 5 * POWERUP_STEP:.4e} {POWERUP_STEP:.4e}",
        "rusage all",
        "set filetype=ascii",
        "write powerup.raw",
        ".endc",
        ".end",
    ])
    fields = common_fields(header, netlist, image, code) | {
        "@RISEN@": "0",
        "@EDGES@": "powerup_edges.txt",
        "@MARKS@": f"{RESTART:.4e}",
    }
    deck = workdir / "powerup.cir"
    deck.write_text(fill(circuit, fields) + control + "\n")
    return deck


def write_deck(workdir, header, netlist, image, code, vdd, conversions=SETTLE + MEASURED + 1):
    """The converter run, from the restart instant to half a conversion after the last one."""
    stop = RESET - RESTART + (conversions + 0.5) * CYCLES * PERIOD
    half = vdd / 2
    first_clock = RESET - RESTART - CLOCK_LEAD
    (workdir / "edges.txt").write_text(board_edges(first_clock, RESET - RESTART, stop))
    measures = "\n".join([
        f"meas tran t_begin when v(smp_l)={half} rise={SETTLE + 1}",
        f"meas tran t_end when v(smp_l)={half} rise={min(conversions, SETTLE + MEASURED + 1)}",
        "meas tran q_vdda integ i(vvdda) from=$&t_begin to=$&t_end",
        "meas tran q_vref integ i(vvref) from=$&t_begin to=$&t_end",
    ])
    fields = common_fields(header, netlist, image, code) | {
        "@RISEN@": "1",
        "@EDGES@": "edges.txt",
        "@MARKS@": f"{first_clock + EDGE / 2 - MARK_LEAD:.6e}",
        "@INITIAL@": str(workdir / "initial.ic"),
        "@TABLE@": str(workdir / "nodes.txt"),
        "@MEASURES@": measures,
        "@STOP@": f"{stop:.4e}",
    }
    deck = workdir / "adc_dc.cir"
    deck.write_text(fill((ROOT / "benches" / "adc_dc.sp").read_text(), fields))
    return deck


def run_converter(workdir, header, netlist, code, vdd, conversions=SETTLE + MEASURED + 1):
    """Power-up, restart and converter runs. Returns the converter run's log and each run's seconds."""
    image = compile_logic(workdir)
    seconds = {}

    began = time.monotonic()
    deck = write_powerup_deck(workdir, header, netlist, image, code)
    log = trim.run_ngspice(deck, workdir / "powerup.log")
    check_simulator(log, "power-up")
    check_cosimulation(log)
    voltages = read_final_voltages(workdir / "powerup.raw", RESTART)
    (workdir / "initial.ic").write_text(initial_conditions(voltages))
    seconds["powerup"] = time.monotonic() - began

    began = time.monotonic()
    (workdir / "ctrl_cosim.log").unlink(missing_ok=True)
    deck = write_deck(workdir, header, netlist, image, code, vdd, conversions)
    log = trim.run_ngspice(deck, workdir / "adc_dc.log")
    check_simulator(log, "converter")
    check_cosimulation(log)
    seconds["converter"] = time.monotonic() - began
    return log, seconds


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def chain_instants(edges, begins):
    """Stage A's start, each stage's done and the end of the write in every conversion."""
    names = ("start", "done_a", "done_b", "done_c", "write_end")
    instants = {name: [] for name in names}
    for number, begin in enumerate(begins):
        phases = phase_edges(edges, begin)
        if phases["start"] is None:
            raise MeasurementError(f"stage A did not start in measured conversion {number}")
        if phases["write_end"] is None:
            raise MeasurementError(f"the write did not end in measured conversion {number}")
        found = [phases["start"]]
        for stage, node in zip("ABC", DONE_NODES):
            done = measure.first_within(edges[node][0], found[-1], begin + CHAIN_END * PERIOD)
            if done is None:
                raise MeasurementError(f"stage {stage} did not freeze before the share "
                                       f"in measured conversion {number}")
            found.append(done)
        found.append(phases["write_end"])
        for name, value in zip(names, found):
            instants[name].append(value)
    return {name: np.array(values) for name, values in instants.items()}


def figures(workdir, log, vdd, vref):
    conversions = measure.read_code_log(workdir / "ctrl_cosim.log")
    if len(conversions) < SETTLE + MEASURED:
        raise MeasurementError(f"{len(conversions)} conversions logged, {SETTLE + MEASURED} needed")
    measured = conversions[SETTLE:SETTLE + MEASURED]
    codes = [code for _, code, _ in measured]
    mean_code, error = measure.code_error(codes, IDEAL_CODE)
    late = sum(flag for _, _, flag in measured)

    table = measure.read_table(workdir / "nodes.txt", NODES)
    time = table["time"]
    edges = crossings(table, vdd)
    starts = edges["v(smp_l)"][0]
    if len(starts) < SETTLE + MEASURED + 1:
        raise MeasurementError(f"{len(starts)} sampling phases found, {SETTLE + MEASURED + 1} needed")
    begins = starts[SETTLE:SETTLE + MEASURED]
    chain = chain_instants(edges, begins)

    def at(name, instants):
        return measure.sample(time, table[name], instants)

    def difference(name, instants):
        return at(f"v(xcore.{name}p)", instants) - at(f"v(xcore.{name}n)", instants)

    def plates(name, instants):
        return at(f"v(xcore.xbank.{name}x)", instants) - at(f"v(xcore.xbank.{name}y)", instants)

    # stage gains in place
    chop = measure.chop_signs(at("v(chop_l)", chain["start"]), vdd)
    residue = difference("top", chain["start"])
    stage_a = chop * difference("ab", chain["done_a"] + AFTER_DONE)
    gain_a = measure.stage_gain(stage_a, residue, chop, "stage A gain fit")
    gain_b = measure.stage_gain(difference("bc", chain["done_b"] + AFTER_DONE),
                                difference("ab", chain["done_a"]), chop, "stage B gain fit")
    gain_c = measure.stage_gain(difference("out", chain["done_c"] + AFTER_DONE),
                                difference("bc", chain["done_b"]), chop, "stage C gain fit")

    # G1 and the share taps
    written = plates("c1", chain["write_end"] - BEFORE_WRITE_END)
    g1 = measure.residue_gain(written, residue, chop)

    before = begins + BEFORE_SHARE
    step = difference("top", begins + AFTER_SHARE) - difference("top", before)
    half_a = at("v(share2a_l)", begins + DURING_SHARE) > vdd / 2
    half_b = at("v(share2b_l)", begins + DURING_SHARE) > vdd / 2
    if np.any(half_a == half_b):
        raise MeasurementError("a share connected both C2 halves or neither")
    second_plate = np.where(half_a, plates("c2a", before), plates("c2b", before))
    k1, k2 = measure.share_taps(step, plates("c1", before), second_plate)

    # stage C common mode and headroom
    def common(instants):
        return (at("v(xcore.outp)", instants) + at("v(xcore.outn)", instants)) / 2

    fall = measure.largest_fall(common(chain["done_b"]), common(chain["done_c"]))
    headroom = measure.smallest_headroom(
        (at("v(xcore.outp)", chain["done_c"]), at("v(xcore.outn)", chain["done_c"])),
        (at("v(xcore.xstc.xcore.out_mirror_p)", chain["done_c"]),
         at("v(xcore.xstc.xcore.out_mirror_n)", chain["done_c"])))

    charge_vdda = measure.meas_value(log, "q_vdda")
    charge_vref = measure.meas_value(log, "q_vref")
    window = measure.meas_value(log, "t_end") - measure.meas_value(log, "t_begin")
    power = -(charge_vdda * vdd + charge_vref * vref) / window

    return {
        "code_error_lsb": error,
        "mean_code": mean_code,
        "ef_product": measure.ef_product(g1, k1, k2),
        "g1": g1,
        "k1": k1,
        "k2": k2,
        "gain_a": gain_a,
        "gain_b": gain_b,
        "gain_c": gain_c,
        "chain_gain": gain_a * gain_b * gain_c,
        "stage_c_cm_fall_v": fall,
        "stage_c_headroom_v": headroom,
        "analog_power_uw": power * 1e6,
        "late_flags": late,
        "order_violations": order_violations(table, begins, vdd),
    }


def main():
    workdir = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))

    began = time.monotonic()
    # The converter needs only the code, so the gain at the corner is left to vtv_trim.
    untrimmed, code = trim.search_code(header, netlist, workdir / "trim")
    print(f"trim_code = {code}")
    print(f"gain_untrimmed = {untrimmed.gain:.5f}")
    trim_seconds = time.monotonic() - began

    log, seconds = run_converter(workdir, header, netlist, code, vdd)
    for name, value in figures(workdir, log, vdd, vref).items():
        measure.finite(name, value)
        print(f"{name} = {value:.6g}")

    print(f"trim_minutes = {trim_seconds / 60:.2f}")
    print(f"powerup_minutes = {seconds['powerup'] / 60:.2f}")
    print(f"converter_minutes = {seconds['converter'] / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, trim.SimulationError, subprocess.CalledProcessError) as problem:
        print(f"adc_dc failed: {problem}", file=sys.stderr)
        sys.exit(1)
