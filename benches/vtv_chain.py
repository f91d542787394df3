# ==============================================================================
# vtv_chain.py          Stage drifts from the chain bench's two runs
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from casvet.measure import print_log_figures
from casvet.trim import SimulationError, chain_drift


def main():
    return print_log_figures("vtv_chain", chain_drift, (SimulationError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
