# ==============================================================================
# vtv_legs.py           Trim leg figures from the DC leg bench's log
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from casvet.legs import LegError, leg_figures, parse_leg_currents


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        figures = leg_figures(parse_leg_currents(log.read_text()))
    except (OSError, LegError) as problem:
        print(f"vtv_legs failed: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
