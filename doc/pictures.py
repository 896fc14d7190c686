"""Draws the layout pictures of doc/primitives.rst from the built gallery (doc/pictures/*.png)."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cedprim import gallery, mos  # noqa: E402

# layer: fill colour, drawn hatched
STYLE = {
    (64, 20): (0x9e9e9e, True), (65, 20): (0x2e9e2e, False), (65, 44): (0x2a9a9a, False),
    (66, 20): (0xd62020, False), (67, 20): (0x9f7fe0, False), (68, 20): (0x3060f0, True),
    (69, 20): (0xe060c0, True), (70, 20): (0x30c0c0, True), (71, 20): (0xc0c020, True),
    (125, 44): (0xf0a000, True), (64, 18): (0x6a4a8a, True), (72, 20): (0x60a0ff, True),
    (97, 44): (0xff8040, False), (71, 44): (0x202020, False), (86, 20): (0xa0a0a0, True),
}


def pictures():
    """(picture name, cell name) of every picture in the note."""
    def pair_named(pattern):
        return gallery.pair_cell_name(next(cell for cell in gallery.PAIRS
                                           if cell.pattern == pattern and cell.device == "nfet_01v8" and cell.w == 2.0))
    return [
        ("pair_interdigitated", pair_named("interdigitated")),
        ("pair_centroid", pair_named("centroid")),
        ("pair_quad", pair_named("quad")),
        ("mirror", gallery.mirror_cell_name(gallery.MIRROR_BENCH)),
        ("mim_array", gallery.capacitor_name(gallery.Capacitor(10.0, 10.0, 2, 2, True))),
        ("hipo_string", gallery.string_name(gallery.String(2.0, 4, True))),
        ("pocket", mos.mos_name(*gallery.POCKETS[0]) + "_pocket"),
    ]


def draw(gds, png, width=1000, height=560):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        style = STYLE.get((properties.source_layer, properties.source_datatype))
        properties.visible = style is not None
        if style:
            properties.fill_color = properties.frame_color = style[0]
            properties.dither_pattern = 5 if style[1] else 0
        view.set_layer_properties(layers, properties)
        layers.next()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="layout pictures of the primitives note")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "primitives"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "pictures"))
    args = parser.parse_args(argv)
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    for picture, cell in pictures():
        gds = Path(args.gds) / f"{cell}.gds"
        if not gds.is_file():
            print(f"pictures: {gds} is not built (run make)", file=sys.stderr)
            return 1
        draw(gds, output / f"{picture}.png")
        print(f"{picture}.png from {cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
