# sonde-ram array plot
# Generates doc/sonde_array.png from build/gds/sonde_array.gds (make layout first).

import os
import pathlib

import klayout.db as db
import klayout.lay as lay
import numpy

from sonde_array import HEIGHT, REPLICA_ON_PORTS, TAP_WIDTH, WIDTH, column_origins

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "sonde_array.gds"
TARGET = ROOT / "doc" / "sonde_array.png"
LAYER_PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

PANEL = (760, 740)
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (31, 0), (8, 25), (10, 25)}


def panel(box, labels):
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if labels else "false")
    view.max_hier()

    # Keep the layers that tell the cell apart
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(layer, properties)
        layer.next()

    view.zoom_box(box)
    pixels = view.get_pixels(*PANEL)
    # The byte stream starts with its width and height
    return numpy.frombuffer(pixels.to_bytes(), dtype=numpy.uint32)[2:].reshape(PANEL[1], PANEL[0])


def main():
    print(f"plotting {GDS.relative_to(ROOT)}")
    layout = db.Layout()
    layout.read(str(GDS))
    whole = layout.cell("sonde_array").dbbox().enlarged(1.0, 1.0)

    # Close-up of the replica column and its taps, two rows on each side of the last on-port
    cells, _taps, replica = column_origins()
    split = REPLICA_ON_PORTS * HEIGHT
    detail = db.DBox(cells[-2] - 0.3, split - 2 * HEIGHT - 0.4, replica + WIDTH + TAP_WIDTH + 0.3, split + 2 * HEIGHT + 0.4)

    picture = numpy.hstack([panel(whole, False), panel(detail, True)])
    height, width = picture.shape
    stream = numpy.concatenate([numpy.array([width, height], dtype=numpy.uint32), picture.ravel()])
    pixels = lay.PixelBuffer.from_bytes(stream.tobytes())
    pixels.write_png(str(TARGET))
    print(f"wrote {TARGET.relative_to(ROOT)} ({width} x {height}, {TARGET.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
