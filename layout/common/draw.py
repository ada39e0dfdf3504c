import math
from pathlib import Path

import gdstk

from .layers import layer, snap

METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
AREA = {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24, "met5": 4.0}

# cut above each metal: name, size, spacing, enclosure by the metal below and by the one above
CUTS = {
    "li1": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.085, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.09, 0.09),
    "met4": ("via4", 0.8, 0.8, 0.19, 0.31),
}

# substrate and well taps
TAP_WIDTH = 0.29
LICON = 0.17
LICON_PITCH = 0.34
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.18


def rect(cell, name, x0, y0, x1, y1):
    """A rectangle on a kit layer ("met2", "capm", "tap", "nwell", "met3.pin"), corners snapped to 5 nm."""
    number, datatype = layer(name)
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    shape = gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)
    cell.add(shape)
    return shape


def wire(cell, metal, points, width=None):
    """A Manhattan wire through points, width centred, each segment running half a width past its ends."""
    width = width or WIDTH[metal]
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire segment ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
        rect(cell, metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def cut_array(cell, name, size, spacing, x0, y0, x1, y1):
    pitch = size + spacing
    columns = max(1, math.floor((x1 - x0 + spacing) / pitch + 1e-9))
    rows = max(1, math.floor((y1 - y0 + spacing) / pitch + 1e-9))
    left = snap((x0 + x1) / 2 - (columns * pitch - spacing) / 2)
    bottom = snap((y0 + y1) / 2 - (rows * pitch - spacing) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, name, x, y, x + size, y + size)
    return left, bottom, left + columns * pitch - spacing, bottom + rows * pitch - spacing


def metal_box(cell, metal, x0, y0, x1, y1):
    """Draws the box, grown about its centre until it meets the metal's least width and area."""
    width = max(x1 - x0, WIDTH[metal])
    height = max(y1 - y0, WIDTH[metal])
    if width * height < AREA[metal]:
        side = math.ceil(math.sqrt(AREA[metal]) / 0.005) * 0.005
        width, height = max(width, side), max(height, AREA[metal] / max(width, side))
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    return rect(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via_stack(cell, x, y, bottom, top, width=0.0, height=0.0):
    """Cuts from metal bottom up to metal top at (x, y), as many as fit in width by height (at least one)."""
    lower, upper = METALS.index(bottom), METALS.index(top)
    if lower >= upper:
        raise ValueError(f"no via from {bottom} up to {top}")
    for level in range(lower, upper):
        below, above = METALS[level], METALS[level + 1]
        name, size, spacing, enclose_below, enclose_above = CUTS[below]
        margin = max(enclose_below, enclose_above)
        span = (max(width - 2 * margin, size), max(height - 2 * margin, size))
        x0, y0, x1, y1 = cut_array(cell, name, size, spacing,
                                   x - span[0] / 2, y - span[1] / 2, x + span[0] / 2, y + span[1] / 2)
        metal_box(cell, below, x0 - enclose_below, y0 - enclose_below, x1 + enclose_below, y1 + enclose_below)
        metal_box(cell, above, x0 - enclose_above, y0 - enclose_above, x1 + enclose_above, y1 + enclose_above)


def label(cell, metal, x, y, text):
    """A port label on a metal at (x, y); ports are labelled in the top cell, on metal drawn there."""
    number, datatype = layer(f"{metal}.label")
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def tap_ring(cell, x0, y0, x1, y1, well="p", width=TAP_WIDTH):
    """A tap ring just outside the box, on li1 and met1: p taps the substrate, n taps an n-well that
    covers the box and the ring. Returns the ring's outer box."""
    if well not in ("p", "n"):
        raise ValueError("a tap ring is p (substrate) or n (n-well)")
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    implant = "psdm" if well == "p" else "nsdm"
    grow = IMPLANT_ENCLOSURE
    for side in sides:
        rect(cell, "tap", *side)
        rect(cell, "li1", *side)
        rect(cell, "met1", *side)
        rect(cell, implant, side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow)
    if well == "n":
        grow = NWELL_ENCLOSURE
        rect(cell, "nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)

    # contacts stop a width short of each corner
    inset = (width - LICON) / 2
    _, mcon, mcon_spacing, _, _ = CUTS["li1"]
    for horizontal in sides[:2]:
        cut_array(cell, "licon1", LICON, LICON_PITCH - LICON,
                  horizontal[0] + width, horizontal[1] + inset, horizontal[2] - width, horizontal[3] - inset)
        cut_array(cell, "mcon", mcon, mcon_spacing,
                  horizontal[0] + width, horizontal[1] + inset, horizontal[2] - width, horizontal[3] - inset)
    for vertical in sides[2:]:
        cut_array(cell, "licon1", LICON, LICON_PITCH - LICON,
                  vertical[0] + inset, vertical[1] + width, vertical[2] - inset, vertical[3] - width)
        cut_array(cell, "mcon", mcon, mcon_spacing,
                  vertical[0] + inset, vertical[1] + width, vertical[2] - inset, vertical[3] - width)
    return outer


def boxes(item, name):
    """Bounding boxes (x0, y0, x1, y1) of the shapes on one layer of a cell or a placed reference,
    in the coordinates of the cell that holds it, sorted by x and then y."""
    number, datatype = layer(name)
    found = []
    for polygon in item.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


def write(library, path):
    names = [cell.name for cell in library.cells]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"cells named twice: {', '.join(repeated)}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
