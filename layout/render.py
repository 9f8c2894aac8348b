import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds="build/gds/ota_core.gds", png="doc/ota_core_layout.png"):
    source = ROOT / gds
    if not source.is_file() or not LAYERS.is_file():
        raise SystemExit(f"render.py: missing {source if not source.is_file() else LAYERS}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(source), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / png), 900, 900)
    print(f"{png}: {(ROOT / png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(*sys.argv[1:])
