# run with klayout -zz -r tools/layout/render.py, or with $PYTHON_EXE where the klayout module is installed
import os
from pathlib import Path

try:
    import pya as lay
except ImportError:
    import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LAYOUT = ROOT / "build" / "gds" / "lna_core.gds"
IMAGE = ROOT / "doc" / "img" / "lna_core_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH = 1000

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(LAYOUT), True)
view.load_layer_props(str(PROPERTIES))
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
IMAGE.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(IMAGE), WIDTH, height)
print(f"{IMAGE.relative_to(ROOT)} {WIDTH} x {height}, {IMAGE.stat().st_size // 1024} kB")
