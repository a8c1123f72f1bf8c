"""Draw build/layout/pfd_pump.gds into doc/plots/layout_pfd_pump.png (run with $PYTHON_EXE)."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# GDS layer, fill colour, frame colour, dither pattern
LAYERS = [
    ((31, 0), 0x80c080, 0x408040, 1),   # NWell
    ((1, 0), 0x00c000, 0x008000, 0),    # Activ
    ((5, 0), 0xe00000, 0xa00000, 0),    # GatPoly
    ((128, 0), 0xff8000, 0xc06000, 0),  # PolyRes
    ((8, 0), 0x4060ff, 0x2040c0, 1),    # Metal1
    ((10, 0), 0xc0a000, 0x807000, 1),   # Metal2
    ((30, 0), 0x00c0c0, 0x008080, 1),   # Metal3
    ((50, 0), 0xc000c0, 0x800080, 1),   # Metal4
    ((67, 0), 0x808080, 0x404040, 2),   # Metal5
    ((36, 0), 0x602000, 0x401000, 2),   # MIM
    ((126, 0), 0xa0a0a0, 0x606060, 2),  # TopMetal1
]


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build/layout/pfd_pump.gds"
    png = Path(argv[2]) if len(argv) > 2 else ROOT / "doc/plots/layout_pfd_pump.png"
    if not gds.is_file():
        sys.exit(f"plot: {gds} not found, run layout/build.sh first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1400, 1400)
    size = png.stat().st_size
    if size > 600_000:
        sys.exit(f"plot: {png} is {size} bytes, more than a doc plot should be")
    print(f"plot: {png} ({size} bytes)")


if __name__ == "__main__":
    main(sys.argv)
