import math
import sys

import gdstk

import common

UNIT = 15.8
GAP = 1.6
SPINE = 2.6
RING = 0.5
RING_SPACE = 0.5
MARGIN = 0.3

library = common.new_library()
unit = common.mim_cap(library, w=UNIT, l=UNIT)
top = library.new_cell("hold_cap")

# unit edges, as the kit's generator drew them
capm_left, capm_bottom, _, _ = common.boxes(unit, "capm")[0]
plate, strip = sorted(common.boxes(unit, "met4"), key=lambda box: box[0])
sheet_right = common.boxes(unit, "met3")[0][2]

# 2 x 2 common centroid, each unit turned so that its top plate faces the centre
x = common.snap(GAP / 2 - capm_left)
y = common.snap(GAP / 2 - capm_bottom)
placements = [
    ((x, y), 0, False),
    ((-x, y), math.pi, True),
    ((x, -y), 0, True),
    ((-x, -y), math.pi, False),
]
for origin, rotation, reflection in placements:
    top.add(gdstk.Reference(unit, origin, rotation=rotation, x_reflection=reflection))

# shield ring on bot, through the units' bottom-plate strips
ring_inner = y + plate[3] + RING_SPACE
ring_outer = ring_inner + RING
edge = ring_outer + MARGIN
for side in (1, -1):
    common.rect(top, "met4", side * (x + strip[0]), -ring_outer, side * (x + strip[2]), ring_outer)
    for end in (1, -1):
        common.rect(top, "met4", side * (SPINE / 2 + RING_SPACE), end * ring_inner,
                    side * (x + strip[2]), end * ring_outer)

# bottom plates as one met3 sheet under the whole array
common.rect(top, "met3", -(x + sheet_right), -edge, x + sheet_right, edge)

# top plates joined by one spine down the centre, reachable from both ends
common.rect(top, "met4", -SPINE / 2, -edge, SPINE / 2, edge)

common.label(top, "met4", 0, -edge + MARGIN, "top")
common.label(top, "met4", x + (strip[0] + strip[2]) / 2, 0, "bot")
common.write(library, sys.argv[1])
