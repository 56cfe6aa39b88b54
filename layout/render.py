#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/ota.gds"
PNG = ROOT / "doc/ota_layout.png"

# Drawing layers, lowest first: GDS layer, colour, fill pattern
STYLE = [
    ((64, 20), 0x8c8c8c, 1), ((65, 20), 0x2aa02a, 0), ((65, 44), 0x1e6e1e, 0),
    ((125, 44), 0xd4a017, 1), ((66, 20), 0xd62728, 0), ((67, 20), 0x9467bd, 2),
    ((68, 20), 0x1f77b4, 2), ((69, 20), 0xe377c2, 2), ((70, 20), 0x17becf, 2),
    ((89, 44), 0xbcbd22, 1), ((71, 20), 0xff7f0e, 3),
]


def main(gds=GDS, png=PNG, pixels=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    view.set_config("text-font", "0")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for (layer, datatype), colour, pattern in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    for layer in (68, 69, 70, 71):
        labels = lay.LayerPropertiesNode()
        labels.source = f"{layer}/5@1"
        labels.frame_color = labels.fill_color = 0x000000
        view.insert_layer(view.end_layers(), labels)
    view.max_hier()
    view.zoom_fit()
    # Labels run rightwards from their anchor, so the margin leaves room for those at the right edge.
    box = view.active_cellview().cell.dbbox().enlarged(9, 2)
    height = int(pixels * box.height() / box.width())
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), pixels, height, 0, 0, 0, box, False)
    print(f"{Path(png).relative_to(ROOT)}: {pixels} x {height} px, {Path(png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(*sys.argv[1:2])
