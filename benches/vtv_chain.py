# ==============================================================================
# vtv_chain.py          Stage drifts from the chain bench's two runs
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from casvet.trim import SimulationError, chain_drift


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        drifts = chain_drift(log.read_text())
    except (OSError, SimulationError, ValueError) as problem:
        print(f"vtv_chain failed: {problem}", file=sys.stderr)
        return 1
    for name, value in drifts.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
