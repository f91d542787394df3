# ==============================================================================
# vtv_trim.py           Trim, fixed-code and mismatch benches for the V-T-V stage
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from casvet.trim import (CODES, MISMATCH_MV, MISMATCH_TEMPLATE, UNTRIMMED_CODE, SimulationError, fixture_files,
                         measure_gain, run_span, run_trim)

FIXTURES_FLAG = "--fixtures"


def fixed_code(arguments):
    """The code of 'code N', or None for any other arguments."""
    if len(arguments) != 2 or arguments[0] != "code" or not arguments[1].isdigit():
        return None
    code = int(arguments[1])
    return code if code in CODES else None


def main(arguments):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"]) / "trim"
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # The drawn core's own configuration lists the core alone, so the blocks
    # around it come in as fixtures from their schematics.
    fixtures = ()
    if FIXTURES_FLAG in arguments:
        arguments = [argument for argument in arguments if argument != FIXTURES_FLAG]
        try:
            fixtures = fixture_files()
        except SimulationError as problem:
            print(f"vtv_trim: {problem}", file=sys.stderr)
            return 1

    code = fixed_code(arguments)
    if arguments not in ([], ["mismatch"], ["span"]) and code is None:
        print(f"vtv_trim: unknown arguments {arguments}", file=sys.stderr)
        return 2

    def one_gain(failure, code, label, **options):
        try:
            result = measure_gain(header, netlist, workdir, code, vdd, temp, label, fixtures=fixtures, **options)
        except (SimulationError, ValueError) as problem:
            print(f"{failure}: {problem}", file=sys.stderr)
            return 1
        print(f"gain = {result.gain:.5f}")
        print(f"stage_a_time_ns = {result.stage_time_ns:.3f}")
        return 0

    # one code at the header's own corner
    if code is not None:
        return one_gain(f"vtv_trim failed at code {code}", code, f"code_{code}")

    # one seed at code 3, the header's own corner
    if arguments == ["mismatch"]:
        return one_gain("vtv_mismatch failed", UNTRIMMED_CODE, "mismatch", levels_mv=MISMATCH_MV,
                        template=MISMATCH_TEMPLATE.read_text())

    # every code at 27 C and 1.20 V for the header's process
    if arguments == ["span"]:
        try:
            gains, span = run_span(header, netlist, workdir, fixtures=fixtures)
        except (SimulationError, ValueError) as problem:
            print(f"vtv_trim_span failed: {problem}", file=sys.stderr)
            return 1
        for sweep_code, gain in sorted(gains.items()):
            print(f"gain_at_code_{sweep_code} = {gain:.5f}")
        print(f"trim_span_low_pct = {span.low_pct:.4f}")
        print(f"trim_span_high_pct = {span.high_pct:.4f}")
        print(f"trim_step_pct = {span.step_pct:.4f}")
        return 0

    try:
        result = run_trim(header, netlist, workdir, vdd, temp, fixtures=fixtures)
    except (SimulationError, ValueError) as problem:
        print(f"vtv_trim failed: {problem}", file=sys.stderr)
        return 1

    print(f"gain_untrimmed = {result.gain_untrimmed:.5f}")
    print(f"trim_code = {result.code}")
    print(f"gain = {result.gain:.5f}")
    print(f"gain_small = {result.gain_small:.5f}")
    print(f"stage_a_time_ns = {result.stage_time_ns:.3f}")
    print(f"drift_pct = {result.drift_pct:.4f}")

    # A figure that a conversion could not give is left out, so its row fails
    # as unmeasured while the others are still judged.
    steering = result.steering
    if steering is None:
        print("vtv_trim failed: the trimmed run gave no steering figures", file=sys.stderr)
        return 1
    for name, unit in (("steer_margin", "ns"), ("leg_match", "pct"), ("leg_settle", "pct"), ("iout_margin", "v"),
                       ("iout_mirror_margin", "v"), ("rail_droop", "mv")):
        value = getattr(steering, f"{name}_{unit}")
        if value is None:
            print(f"vtv_trim: no {name}_{unit}", file=sys.stderr)
        else:
            print(f"{name}_{unit} = {value:.4f}")
    for note in steering.notes:
        print(f"vtv_trim: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
