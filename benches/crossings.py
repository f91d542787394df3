# ==============================================================================
# crossings.py          Crossing runs of each block's shortest bench
# ==============================================================================

import csv
import json
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from casvet.crossings import (CrossingError, Outcome, assess, corner, corner_table, figure_text,
                              load_configuration, rows_of)

CONFIGURATION = "signoff/casvet.toml"
ASSEMBLY      = "signoff/crossings/vtv_assembly.toml"
OUTPUT        = Path("build/crossings")
CROSS_CONFIG  = OUTPUT / "crossings.toml"
PARALLEL_RUNS = 2

BLOCKS = [
    ("front end and CDAC", ["frontend_settle", "top_parasitic"]),
    ("comparator",         ["comparator"]),
    ("residue bank",       ["bank_share"]),
    ("V-T-V stage A",      ["vtv_trim"]),
]
ASSEMBLY_BENCH = "vtv_assembly"
TRIM_CODES   = (0, 7)
TRIM_BENCHES = [f"vtv_code{code}" for code in TRIM_CODES]

# Stage A at the trim's end codes. No row reads them, so they live in the
# crossing configuration and stay out of CI.
TRIM_CELLS = ["vtv_core", "vtv_timing", "vtv_bias", "bootstrap_switch", "strongarm", "residue_bank",
              "sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_nand2_2",
              "sg13g2_nor2_1", "sg13g2_nor2_2", "sg13g2_and2_1", "sg13g2_dlygate4sd3_1"]
TRIM_BENCH_TABLES = "".join(
    f'\n[[bench]]\nname    = "vtv_code{code}"\ncommand = "python3 benches/vtv_trim.py code {code}"\n'
    f'minutes = 15\ncell    = {json.dumps(TRIM_CELLS)}\n'
    for code in TRIM_CODES)


@dataclass(frozen=True)
class Crossing:
    name: str
    text: str
    corner: str
    at: tuple = ()
    own_config: bool = False
    config: str = CONFIGURATION


CROSSINGS = [
    Crossing("slow_hot",          "ss, 1.08 V, 85 C, wcs passives",  "slow", (("temp", 85),)),
    Crossing("fast_low_supply",   "ff, 1.08 V, 85 C, bcs passives",  "fast", (("vdd", 1.08),)),
    Crossing("fast_cold",         "ff, 1.32 V, -40 C, bcs passives", "fast", (("temp", -40),)),
    Crossing("fast_wcs_passives", "ff, 1.32 V, 85 C, wcs passives",  "fast_wcs_passives", own_config=True),
]
TRIM_CROSSINGS = [
    Crossing("slow", "ss, 1.08 V, -40 C, wcs passives", "slow", own_config=True),
    Crossing("fast", "ff, 1.32 V, 85 C, bcs passives",  "fast", own_config=True),
]


@dataclass
class Case:
    block: str
    bench: str
    crossing: Crossing
    command: list
    rows: list
    missing: str = ""
    outcome: Outcome = None
    minutes: float = 0.0

    @property
    def name(self):
        return f"{self.bench}.{self.crossing.name}"


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def crossing_config(configuration):
    """The fast corner with the slow corner's passives, in a configuration of its own
    so that no CI row runs at it."""
    entry = corner(configuration, "fast")
    slow = corner(configuration, "slow")
    entry.update(name="fast_wcs_passives", res=slow["res"], cap=slow["cap"])
    entry.pop("lib", None)
    return f'include = "{CONFIGURATION}"\n\n' + corner_table(entry) + "\n" + TRIM_BENCH_TABLES


def command_of(bench, crossing):
    config = str(CROSS_CONFIG) if crossing.own_config else crossing.config
    command = ["signoff", "sim", "-j", "1", "--out", str(OUTPUT / "runs" / f"{bench}.{crossing.name}"),
               config, bench, "--corner", crossing.corner]
    for name, value in crossing.at:
        command += ["--at", f"{name}={value:g}"]
    return command


def cases(configuration):
    found = []
    for block, names in BLOCKS:
        for bench in names:
            for crossing in CROSSINGS:
                found.append(Case(block, bench, crossing, command_of(bench, crossing), rows_of(configuration, bench)))
    for bench in TRIM_BENCHES:
        for crossing in TRIM_CROSSINGS:
            found.append(Case("V-T-V stage A, trim code", bench, crossing, command_of(bench, crossing),
                              rows_of(configuration, bench)))
    return found


def assembly_cases(configuration):
    """The chain in the assembly at every corner of its own configuration, the
    sign-off corners first."""
    found = []
    for entry in configuration.get("corner", []):
        text = f"{entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C, {entry.get('res', 'typ')} passives"
        crossing = Crossing(entry["name"], text, entry["name"], config=ASSEMBLY)
        found.append(Case("V-T-V chain in the assembly", ASSEMBLY_BENCH, crossing,
                          command_of(ASSEMBLY_BENCH, crossing), rows_of(configuration, ASSEMBLY_BENCH)))
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(case):
    log = ROOT / OUTPUT / "logs" / f"{case.name}.log"
    if case.missing:
        case.outcome = Outcome("not run", case.missing)
        return case
    started = time.monotonic()
    try:
        done = subprocess.run(case.command, cwd=ROOT, capture_output=True, text=True)
    except OSError as problem:
        case.outcome = Outcome("broken", f"signoff did not start: {problem}")
        return case
    case.minutes = (time.monotonic() - started) / 60
    log.write_text(f"$ {' '.join(case.command)}\nexit {done.returncode}\n{done.stdout}{done.stderr}")
    case.outcome = assess(case.bench, done.stdout, ROOT / OUTPUT / "runs" / case.name, case.rows)
    if done.returncode not in (0, 1) and case.outcome.status == "ran":
        case.outcome = Outcome("broken", f"signoff exited with {done.returncode}", case.outcome.point)
    print(f"finished {case.name}: {case.outcome.status} in {case.minutes:.1f} min", flush=True)
    return case


def report(case):
    lines = [f"{case.bench} at {case.crossing.name} ({case.crossing.text}), {case.block}",
             f"  command  {' '.join(case.command)}"]
    if case.outcome.status == "not run":
        return lines + [f"  result   not run: {case.outcome.problem}"]
    result = case.outcome.status + (f": {case.outcome.problem}" if case.outcome.problem else "")
    lines.append(f"  result   {result}, {case.minutes:.1f} min, point {case.outcome.point or 'none'}")
    judged = {judgement.row.figure: judgement for judgement in case.outcome.judgements}
    for name, values in case.outcome.figures.items():
        line = f"  {name:<22} {figure_text(values):<28}"
        for judgement in case.outcome.judgements:
            if judgement.row.figure == name:
                line += f" {judgement.row.limit_text():<18} {judgement.result} ({judgement.row.name}"
                line += ", stretch)" if judgement.row.stretch else ")"
        lines.append(line.rstrip())
    for figure, judgement in judged.items():
        if figure not in case.outcome.figures:
            lines.append(f"  {figure:<22} {'not printed':<28} {judgement.row.limit_text():<18} {judgement.result} "
                         f"({judgement.row.name})")
    return lines


def write_figures(done):
    with open(ROOT / OUTPUT / "figures.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["case", "bench", "crossing", "status", "figure", "value", "row", "limit", "result"])
        for case in done:
            if not case.outcome.figures:
                table.writerow([case.name, case.bench, case.crossing.name, case.outcome.status, "", "", "", "", ""])
            for name, values in case.outcome.figures.items():
                rows = [judgement for judgement in case.outcome.judgements if judgement.row.figure == name] or [None]
                for judgement in rows:
                    table.writerow([case.name, case.bench, case.crossing.name, case.outcome.status, name,
                                    figure_text(values), judgement.row.name if judgement else "",
                                    judgement.row.limit_text() if judgement else "", judgement.result if judgement else ""])


def main(chosen):
    try:
        configuration = load_configuration(CONFIGURATION, ROOT)
        cross_text = crossing_config(configuration)
        every_case = cases(configuration) + assembly_cases(load_configuration(ASSEMBLY, ROOT))
    except CrossingError as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        return 2

    # a rerun of some benches after a change to their blocks
    if chosen:
        unknown = sorted(set(chosen) - {case.bench for case in every_case})
        if unknown:
            print(f"crossings: no crossing case runs {', '.join(unknown)}", file=sys.stderr)
            return 2
        every_case = [case for case in every_case if case.bench in chosen]

    if (ROOT / OUTPUT).exists():
        shutil.rmtree(ROOT / OUTPUT)
    (ROOT / OUTPUT / "logs").mkdir(parents=True)
    (ROOT / CROSS_CONFIG).write_text(cross_text)
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()

    # longest benches first, trim codes last
    order = sorted(every_case, key=lambda case: (case.bench in TRIM_BENCHES, case.bench != ASSEMBLY_BENCH,
                                                 case.bench != "vtv_trim", case.bench != "top_parasitic"))
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        list(pool.map(run, order))

    lines = [f"commit {commit or 'unknown'}" + (", with uncommitted changes" if changed else ""), ""]
    for case in every_case:
        lines += report(case) + [""]
    clean = [case for case in every_case if case.outcome.clean]
    lines.append(f"{len(clean)} of {len(every_case)} cases ran with every row met")
    text = "\n".join(lines) + "\n"
    (ROOT / OUTPUT / "report.txt").write_text(text)
    write_figures(every_case)
    print(text, end="")
    return 0 if len(clean) == len(every_case) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
