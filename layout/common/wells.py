import gdstk

from .draw import CUTS, IMPLANT_ENCLOSURE, LICON, LICON_PITCH, TAP_WIDTH, cut_array, rect
from .layers import layer, snap

# deep n-well rules
NWELL_OUTSIDE = 0.4
NWELL_INSIDE = 1.03
TAP_INSET = 0.3


def deep_nwell(cell, pwells, margin=1.1):
    """Deep n-well under the isolated p-wells (boxes), in an n-well that covers the rest of it and reaches
    0.4 um past its edge, with an n-tap ring on li1 around the p-wells. Returns (deep n-well box, ring's
    outer box); the ring is left on li1 so that wiring on met1 can cross it."""
    x0 = min(box[0] for box in pwells)
    y0 = min(box[1] for box in pwells)
    x1 = max(box[2] for box in pwells)
    y1 = max(box[3] for box in pwells)
    if margin < NWELL_INSIDE or margin < TAP_INSET + TAP_WIDTH + 0.18:
        raise ValueError(f"a margin of {margin} um leaves no room for the n-well and its tap ring")
    deep = (x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    rect(cell, "dnwell", *deep)

    outer = gdstk.rectangle((snap(deep[0] - NWELL_OUTSIDE), snap(deep[1] - NWELL_OUTSIDE)),
                            (snap(deep[2] + NWELL_OUTSIDE), snap(deep[3] + NWELL_OUTSIDE)))
    holes = [gdstk.rectangle((snap(box[0]), snap(box[1])), (snap(box[2]), snap(box[3]))) for box in pwells]
    number, datatype = layer("nwell")
    cell.add(*gdstk.boolean(outer, holes, "not", layer=number, datatype=datatype))

    ring = n_tap_ring(cell, x0 - TAP_INSET, y0 - TAP_INSET, x1 + TAP_INSET, y1 + TAP_INSET)
    return deep, ring


def n_tap_ring(cell, x0, y0, x1, y1, width=TAP_WIDTH):
    """An n-tap ring on li1 just outside the box, for an n-well drawn by the caller. Returns its outer box."""
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    grow = IMPLANT_ENCLOSURE
    for side in sides:
        rect(cell, "tap", *side)
        rect(cell, "li1", *side)
        rect(cell, "nsdm", side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow)

    inset = (width - LICON) / 2
    for x_from, y_from, x_to, y_to in sides[:2]:
        cut_array(cell, "licon1", LICON, LICON_PITCH - LICON, x_from + width, y_from + inset, x_to - width, y_to - inset)
    for x_from, y_from, x_to, y_to in sides[2:]:
        cut_array(cell, "licon1", LICON, LICON_PITCH - LICON, x_from + inset, y_from + width, x_to - inset, y_to - width)
    return outer


def li1_contact(cell, x, y):
    """One mcon from li1 up to a met1 pad at (x, y), for taps and rings drawn on li1 alone."""
    name, size, _, _, enclosure = CUTS["li1"]
    half = size / 2
    rect(cell, name, x - half, y - half, x + half, y + half)
    rect(cell, "met1", x - half - enclosure, y - half - enclosure, x + half + enclosure, y + half + enclosure)
