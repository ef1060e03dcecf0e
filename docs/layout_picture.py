"""Picture of a drawn cell for the datasheet: its layers, block outlines and names, a scale bar,
and its pins where the LEF abstract puts them.

    python3 docs/layout_picture.py GDS OUT.png [--lef LEF] [--block NAME=X0,Y0,X1,Y1 ...]
                                   [--instances CELL=NAME ...] [--title TEXT]

--block gives a block's box in um; --instances takes the box of every top-level instance of
CELL (one outline each, named NAME). Bad input exits 2 with the reason, and no picture is written.
"""
import argparse
import io
import math
import re
import sys
from pathlib import Path

# drawn layers (GDS layer, datatype): colour, name; implants, wells and cuts are left out
LAYERS = [((65, 20), "#7fbf7f", "diff"), ((66, 20), "#d96b6b", "poly"), ((67, 20), "#b78fd1", "li"),
          ((68, 20), "#6f9fd8", "met1"), ((69, 20), "#d8b25a", "met2"), ((70, 20), "#5fc0b5", "met3"),
          ((71, 20), "#a07850", "met4"), ((89, 44), "#c8c8c8", "mim")]
PIN_COLOUR = "#d62728"
BLOCK_COLOUR = "#202020"


class PictureError(Exception):
    pass


def read_gds(path):
    import klayout.db as db
    if not Path(path).is_file():
        raise PictureError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"{path}: not a readable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{path}: {len(tops)} top cells; a picture needs one")
    return layout, tops[0]


def layer_polygons(layout, top):
    """{(layer, datatype): [point lists in um]}, flattened and merged."""
    import klayout.db as db
    out = {}
    for (number, datatype), _, _ in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        out[(number, datatype)] = [[(p.x * layout.dbu, p.y * layout.dbu) for p in poly.each_point_hull()]
                                   for poly in region.each()]
    return out


def instance_blocks(top, pairs):
    """Boxes of the top-level instances of each CELL, named NAME."""
    blocks = []
    present = sorted({inst.cell.name for inst in top.each_inst()})
    for cell, name in pairs:
        boxes = [inst.dbbox() for inst in top.each_inst() if inst.cell.name == cell]
        if not boxes:
            raise PictureError(f"--instances {cell}={name}: no top-level instance of {cell} "
                               f"(top-level cells: {', '.join(present)})")
        for box in boxes:
            blocks.append((name, (box.left, box.bottom, box.right, box.top)))
    return blocks


LEF_UNITS = re.compile(r"^\s*DATABASE\s+MICRONS\s+(\d+)\s*;")


def read_lef_pins(path, macro=None):
    """({pin: [(layer, x0, y0, x1, y1)]}, SIZE, ORIGIN) of one MACRO of a LEF file, in the GDS's um."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PictureError(f"{path}: cannot read: {error}") from None
    pins, size, origin = {}, None, (0.0, 0.0)
    current_macro = pin = layer = None
    in_port = False
    for number, line in enumerate(lines, 1):
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        key = words[0].upper()
        try:
            if key == "MACRO":
                current_macro = words[1]
            elif current_macro and macro and current_macro != macro:
                continue
            elif key == "SIZE" and pin is None:
                size = (float(words[1]), float(words[3]))
            elif key == "ORIGIN" and pin is None:
                origin = (float(words[1]), float(words[2]))
            elif key == "PIN":
                pin = words[1]
                pins.setdefault(pin, [])
            elif key == "PORT":
                in_port = True
            elif key == "LAYER" and in_port:
                layer = words[1]
            elif key == "RECT" and in_port and pin:
                x0, y0, x1, y1 = (float(w) for w in words[1:5])
                pins[pin].append((layer, x0, y0, x1, y1))
            elif key == "END" and len(words) > 1 and pin and words[1] == pin:
                pin, in_port = None, False
            elif key == "END" and in_port and len(words) == 1:
                in_port = False
        except (IndexError, ValueError):
            raise PictureError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    if not any(pins.values()):
        raise PictureError(f"{path}: no PIN with a PORT RECT" + (f" in MACRO {macro}" if macro else ""))
    # Magic writes the RECTs in the cell's own coordinates, the GDS's, and ORIGIN as the shift
    # that puts the bounding box's lower left at 0, 0 (tests/cases/layout_tiny.lef)
    return pins, size, origin


def scale_bar_um(width_um):
    """A round length near a fifth of the width: 1, 2 or 5 times a power of ten."""
    target = width_um / 5
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


def draw(layout, top, blocks, pins, title, width_in=6.5):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Rectangle

    box = top.dbbox()
    polygons = layer_polygons(layout, top)
    aspect = box.height() / box.width()
    fig, ax = plt.subplots(figsize=(width_in, min(width_in * aspect + 0.8, 11)), dpi=110)
    handles = []
    for (key, colour, name) in LAYERS:
        if polygons.get(key):
            ax.add_collection(PolyCollection(polygons[key], facecolors=colour, edgecolors="none",
                                             alpha=0.55, linewidths=0))
            handles.append(Rectangle((0, 0), 1, 1, facecolor=colour, alpha=0.55, label=name))
    for name, (x0, y0, x1, y1) in blocks:
        ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, edgecolor=BLOCK_COLOUR,
                               linewidth=1.4, linestyle="--"))
        ax.text((x0 + x1) / 2, (y0 + y1) / 2, name, ha="center", va="center", fontsize=9,
                weight="bold", color=BLOCK_COLOUR,
                bbox=dict(facecolor="white", edgecolor="none", alpha=0.8, pad=1.5))
    for name, rects in sorted(pins.items()):
        for layer, x0, y0, x1, y1 in rects:
            ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor=PIN_COLOUR, edgecolor=PIN_COLOUR))
        if rects:
            _, x0, y0, x1, y1 = rects[0]
            ax.annotate(name, ((x0 + x1) / 2, (y0 + y1) / 2), xytext=(3, 3), textcoords="offset points",
                        fontsize=7, color=PIN_COLOUR, weight="bold")
    bar = scale_bar_um(box.width())
    margin = 0.06 * box.width()
    bx, by = box.left + margin * 0.3, box.bottom - margin
    ax.plot([bx, bx + bar], [by, by], color="black", linewidth=3, solid_capstyle="butt")
    ax.text(bx + bar / 2, by - margin * 0.25, f"{bar:g} um", ha="center", va="top", fontsize=8)
    ax.set_xlim(box.left - margin, box.right + margin)
    ax.set_ylim(box.bottom - 2 * margin, box.top + margin)
    ax.set_aspect("equal")
    ax.set_xticks([])
    ax.set_yticks([])
    for side in ax.spines.values():
        side.set_visible(False)
    ax.set_title(f"{title}: {box.width():.1f} x {box.height():.1f} um", fontsize=10)
    if pins:
        handles.append(Rectangle((0, 0), 1, 1, facecolor=PIN_COLOUR, label="pin (LEF)"))
    ax.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    fig.tight_layout()
    return fig


def png_bytes(fig, colours=64):
    """The figure as a PNG of at most `colours` colours (a quarter of the size, the same picture)."""
    from PIL import Image
    raw = io.BytesIO()
    fig.savefig(raw, format="png", bbox_inches="tight", pad_inches=0.1)
    raw.seek(0)
    image = Image.open(raw).convert("RGB").quantize(colors=colours, method=Image.Quantize.MEDIANCUT,
                                                    dither=Image.Dither.NONE)
    out = io.BytesIO()
    image.save(out, format="PNG", optimize=True)
    return out.getvalue()


def parse_block(text):
    m = re.fullmatch(r"([^=]+)=(-?[\d.]+),(-?[\d.]+),(-?[\d.]+),(-?[\d.]+)", text)
    if not m:
        raise PictureError(f"--block '{text}': expected NAME=X0,Y0,X1,Y1 in um")
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    if not (x1 > x0 and y1 > y0):
        raise PictureError(f"--block '{text}': X1 must exceed X0 and Y1 Y0")
    return m[1], (x0, y0, x1, y1)


def picture(gds, out, lef=None, blocks=(), instances=(), title=None):
    layout, top = read_gds(gds)
    boxes = list(blocks) + instance_blocks(top, instances)
    pins = read_lef_pins(lef, top.name)[0] if lef else {}
    data = png_bytes(draw(layout, top, boxes, pins, title or top.name))
    Path(out).write_bytes(data)
    return top.name, len(boxes), sorted(pins)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_picture.py", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--lef", help="the cell's LEF abstract: its pins are drawn where it puts them")
    parser.add_argument("--block", action="append", default=[], metavar="NAME=X0,Y0,X1,Y1")
    parser.add_argument("--instances", action="append", default=[], metavar="CELL=NAME")
    parser.add_argument("--title")
    args = parser.parse_args(argv)
    try:
        blocks = [parse_block(b) for b in args.block]
        pairs = []
        for item in args.instances:
            if "=" not in item:
                raise PictureError(f"--instances '{item}': expected CELL=NAME")
            pairs.append(tuple(item.split("=", 1)))
        name, count, pins = picture(args.gds, args.out, args.lef, blocks, pairs, args.title)
    except PictureError as error:
        print(f"layout_picture: {error}", file=sys.stderr)
        return 2
    print(f"layout_picture: {args.out}: {name}, {count} blocks, {len(pins)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
