# ==============================================================================
# vtv_assembly.py       Residue chain figures inside the assembled converter
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from casvet import assembly, trim
from casvet.measure import MeasurementError


def main(arguments):
    if arguments not in ([], ["mismatch"]):
        print(f"vtv_assembly: unknown arguments {arguments}", file=sys.stderr)
        return 2
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # one mismatch sample at the untrimmed code
    if arguments == ["mismatch"]:
        gains = assembly.measure_mismatch(header, netlist, workdir / "mismatch", trim.UNTRIMMED_CODE, vdd, temp)
        for name, value in gains.items():
            print(f"{name} = {value:.5f}")
        return 0

    # the procedure's code for this process, from stage A at 27 C and 1.20 V
    untrimmed, code = trim.search_code(header, netlist, workdir / "trim")
    print(f"trim_code = {code}")
    print(f"gain_untrimmed = {untrimmed.gain:.5f}")

    found = assembly.measure_assembly(header, netlist, workdir / "chain", code, vdd, temp)
    for name, value in found.items():
        if value is None:
            print(f"vtv_assembly: no {name}: a lagging side never carried 99 % of its leg before freeze",
                  file=sys.stderr)
        else:
            print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasurementError, trim.SimulationError, ValueError) as problem:
        print(f"vtv_assembly failed: {problem}", file=sys.stderr)
        sys.exit(1)
