# ==============================================================================
# plot_vtv_core.py      Renders the built core GDS to doc/vtv_core_layout.png
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT       = Path(__file__).resolve().parents[1]
GDS        = ROOT / "build/gds/vtv_core.gds"
PNG        = ROOT / "doc/vtv_core_layout.png"
LAYER_FILE = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH      = 1200
HEIGHT     = 1000


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYER_FILE))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(PNG), WIDTH, HEIGHT)
    print(f"wrote {PNG} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
