import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
GAP_UM = 10.0


def merged(paths):
    """Both cells side by side in one layout, so that one image shows them to the same scale."""
    layout = db.Layout()
    top = layout.create_cell("ota_and_cmfb")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(str(path))
        source = part.top_cell()
        box = source.dbbox()
        target = layout.create_cell(source.name)
        target.copy_tree(source)
        shift = db.DCplxTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + GAP_UM
    return layout


def main(paths, output):
    if not paths or not all(Path(p).is_file() for p in paths):
        raise SystemExit(f"missing layout: {' '.join(map(str, paths))}")
    scratch = Path(output).with_suffix(".gds")
    merged(paths).write(str(scratch))
    view = lay.LayoutView()
    view.load_layout(str(scratch), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image_with_options(str(output), 1200, 600, 0, 2, 0, db.DBox(), False)
    scratch.unlink()


if __name__ == "__main__":
    main(sys.argv[1:-1], sys.argv[-1])
