# Layout plot

import os
import struct
import sys
import zlib

import klayout.lay as lay

HIDDEN = {"npc.drawing", "nsdm.drawing", "psdm.drawing", "hvtp.drawing", "areaid.standardc"}


def name_generator(path, generator):
    """Add a PNG text chunk that names the script that drew the image."""
    with open(path, "rb") as image:
        data = image.read()
    text = b"Software\0" + generator.encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    header_end = 8 + 8 + 13 + 4
    with open(path, "wb") as image:
        image.write(data[:header_end] + chunk + data[header_end:])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
    layout, image = sys.argv[1:]
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # Load the layout with the kit's colours
    print(f"plot: reading {layout}")
    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(properties)
    view.max_hier()

    # Hide the implant and marker layers
    for layer in view.each_layer():
        if layer.source_name in HIDDEN or not layer.visible:
            layer.visible = False
    view.zoom_fit()

    # Write a small image
    view.save_image(image, 960, 560)
    name_generator(image, "layout/plot.py")
    print(f"plot: wrote {image}, {os.path.getsize(image) // 1024} kB")


if __name__ == "__main__":
    main()
