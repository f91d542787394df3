# ==============================================================================
# vtv_trim.py           Trim and mismatch benches for the V-T-V stage
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from casvet.trim import (MISMATCH_MV, MISMATCH_TEMPLATE, UNTRIMMED_CODE, SimulationError, measure_gain,
                         run_trim)


def main(arguments):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"]) / "trim"
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    if arguments not in ([], ["mismatch"]):
        print(f"vtv_trim: unknown arguments {arguments}", file=sys.stderr)
        return 2

    # one seed at code 3, the header's own corner
    if arguments == ["mismatch"]:
        try:
            result = measure_gain(header, netlist, workdir, UNTRIMMED_CODE, vdd, temp, "mismatch",
                                  levels_mv=MISMATCH_MV, template=MISMATCH_TEMPLATE.read_text())
        except (SimulationError, ValueError) as problem:
            print(f"vtv_mismatch failed: {problem}", file=sys.stderr)
            return 1
        print(f"gain = {result.gain:.5f}")
        print(f"stage_a_time_ns = {result.stage_time_ns:.3f}")
        return 0

    try:
        result = run_trim(header, netlist, workdir, vdd, temp)
    except (SimulationError, ValueError) as problem:
        print(f"vtv_trim failed: {problem}", file=sys.stderr)
        return 1

    print(f"gain_untrimmed = {result.gain_untrimmed:.5f}")
    print(f"trim_code = {result.code}")
    print(f"gain = {result.gain:.5f}")
    print(f"gain_small = {result.gain_small:.5f}")
    print(f"stage_a_time_ns = {result.stage_time_ns:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
