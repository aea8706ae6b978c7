"""Render the top cell of each GDS file with KLayout into a small PNG for the reference manual."""

import argparse
import os
import pathlib
import re
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

from .stream import Unreadable, check_stream

WIDTH = 640
MIN_HEIGHT = 120
MAX_HEIGHT = 640
BORDER = 12              # pixels of background around the cell
OVERSAMPLING = 2
BACKGROUND = 0xFFFFFFFF
KIT_LAYERS = pathlib.Path("sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
IEND = struct.pack(">I", 0) + b"IEND" + struct.pack(">I", zlib.crc32(b"IEND"))

VIEW_CONFIG = {
    "background-color": "#ffffff",
    "grid-visible": "false",
    "grid-show-ruler": "false",
}


class Unusable(Exception):
    pass


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Unusable("PDK_ROOT is not set, so the kit's layer properties cannot be found "
                       "(set it or give --layers)")
    return pathlib.Path(root) / KIT_LAYERS


def check_layers(path):
    if not path.is_file():
        raise Unusable(f"layer properties file {path} not found")
    view = lay.LayoutView()
    try:
        view.load_layer_props(str(path))
    except RuntimeError as error:
        raise Unusable(f"layer properties file {path} is unreadable ({reason(error)})") from None
    if not list(view.each_layer()):
        raise Unusable(f"layer properties file {path} holds no layers")


def reason(error):
    """KLayout's message on one line, without the name of the method that raised it."""
    return re.sub(r" in \w+\.\w+$", "", " ".join(str(error).split()))


def open_view(path, layers):
    try:
        check_stream(path)
    except Unreadable as error:
        raise Unusable(str(error)) from None

    view = lay.LayoutView()
    for name, value in VIEW_CONFIG.items():
        view.set_config(name, value)
    try:
        view.load_layout(str(path), False)
    except RuntimeError as error:
        raise Unusable(f"unreadable GDS ({reason(error)})") from None

    tops = view.cellview(0).layout().top_cells()
    if not tops:
        raise Unusable("no top cell")
    if len(tops) > 1:
        raise Unusable(f"{len(tops)} top cells ({', '.join(cell.name for cell in tops)})")
    if tops[0].dbbox().empty():
        raise Unusable(f"top cell {tops[0].name} is empty")

    view.load_layer_props(str(layers))
    view.max_hier()
    return view


def frame(box, width):
    """Picture height and the drawn box, which has exactly the picture's aspect ratio."""
    inner = width - 2 * BORDER
    height = round(box.height() * inner / box.width()) + 2 * BORDER
    height = min(max(height, MIN_HEIGHT), MAX_HEIGHT)
    pitch = max(box.width() / inner, box.height() / (height - 2 * BORDER))
    centre = box.center()
    half_width = width * pitch / 2
    half_height = height * pitch / 2
    return height, db.DBox(centre.x - half_width, centre.y - half_height,
                           centre.x + half_width, centre.y + half_height)


def render(path, layers, width=WIDTH):
    view = open_view(path, layers)
    cell = view.cellview(0).cell
    height, target = frame(cell.dbbox(), width)

    # linewidth and resolution 0 scale lines and stipples with the oversampling
    pixels = view.get_pixels_with_options(width, height, 0, OVERSAMPLING, 0, target)
    background = lay.PixelBuffer(width, height)
    background.fill(BACKGROUND)
    if pixels == background:
        raise Unusable(f"picture of {cell.name} is blank (no shape is on a layer of the layer properties file)")
    return pixels.to_png_data(), height


def add_text(png, keyword, text):
    """The PNG with a tEXt chunk placed just before IEND."""
    if not png.startswith(PNG_SIGNATURE) or not png.endswith(IEND):
        raise ValueError("not a PNG ending in IEND")
    body = keyword.encode("latin-1") + b"\x00" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    return png[:-len(IEND)] + chunk + IEND


def source_name(path):
    """The path as the comment gives it, relative to the working folder or else the bare name."""
    try:
        return path.resolve().relative_to(pathlib.Path.cwd().resolve()).as_posix()
    except ValueError:
        return path.name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m receivercells.pictures", description=__doc__)
    parser.add_argument("gds", nargs="+", type=pathlib.Path, help="GDS files, one top cell each")
    parser.add_argument("--out", default="doc/pictures", type=pathlib.Path)
    parser.add_argument("--layers", type=pathlib.Path,
                        help="layer properties file (default: $PDK_ROOT/" + KIT_LAYERS.as_posix() + ")")
    parser.add_argument("--width", default=WIDTH, type=int, help=f"picture width in pixels (default: {WIDTH})")
    args = parser.parse_args(argv)
    if args.width < 2 * BORDER + 16:
        parser.error(f"--width must be at least {2 * BORDER + 16}")

    try:
        layers = args.layers or kit_layers()
        check_layers(layers)
    except Unusable as error:
        print(f"pictures: {error}", file=sys.stderr)
        return 1

    status = 0
    for path in args.gds:
        try:
            png, height = render(path, layers, args.width)
        except Unusable as error:
            print(f"pictures: {path}: {error}", file=sys.stderr, flush=True)
            status = 1
            continue
        png = add_text(png, "Comment", f"generated by make pictures from {source_name(path)}")
        args.out.mkdir(parents=True, exist_ok=True)
        picture = args.out / f"{path.stem}.png"
        picture.write_bytes(png)
        print(f"{picture} {args.width} x {height} px, {len(png)} bytes", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
