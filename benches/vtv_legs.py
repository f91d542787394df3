# ==============================================================================
# vtv_legs.py           Trim leg figures from the DC leg bench's log
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from casvet.legs import LegError, leg_figures, parse_leg_currents
from casvet.measure import print_log_figures


def main():
    return print_log_figures("vtv_legs", lambda text: leg_figures(parse_leg_currents(text)), (LegError,))


if __name__ == "__main__":
    sys.exit(main())
