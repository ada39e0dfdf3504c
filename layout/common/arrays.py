import gdstk

from .draw import CUTS, IMPLANT_ENCLOSURE, LICON, LICON_PITCH, TAP_WIDTH, boxes, cut_array, rect, tap_ring
from .layers import snap

PITCH = 0.5
TRACK = 0.32
STUB = 0.2
SEGMENT_GAP = 1.0
RING_CLEARANCE = 0.45
VIA_REACH = 0.16


def via1(cell, x, y, upright=True):
    """A via from met1 to a met2 track, its met1 wider along the stripe or stub it sits on (upright) or
    along a gate contact row."""
    cut, long, short = 0.15, 0.32, 0.26
    rect(cell, "via", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
    across, along = (short, long) if upright else (long, short)
    rect(cell, "met1", x - across / 2, y - along / 2, x + across / 2, y + along / 2)


def cuts(cell, name, x, y, width, size=0.2, space=0.2, enclosure=0.1):
    """A row of cuts centred at (x, y), as many as fit in width less the enclosure on both sides."""
    half = width / 2 - enclosure
    cut_array(cell, name, size, space, x - half, y - size / 2, x + half, y + size / 2)


def tap_bar(cell, x0, x1, y, well="p"):
    """A horizontal tap between two rows of devices inside a tap ring, on li1 and met1, ends on the ring."""
    half = TAP_WIDTH / 2
    for name in ("tap", "li1", "met1"):
        rect(cell, name, x0, y - half, x1, y + half)
    grow = IMPLANT_ENCLOSURE
    rect(cell, "psdm" if well == "p" else "nsdm", x0 - grow, y - half - grow, x1 + grow, y + half + grow)
    inset = (TAP_WIDTH - LICON) / 2
    mcon, mcon_spacing = CUTS["li1"][1:3]
    cut_array(cell, "licon1", LICON, LICON_PITCH - LICON, x0 + TAP_WIDTH, y - half + inset, x1 - TAP_WIDTH, y + half - inset)
    cut_array(cell, "mcon", mcon, mcon_spacing, x0 + TAP_WIDTH, y - half + inset, x1 - TAP_WIDTH, y + half - inset)


class Segment:
    """One kit MOSFET cell of nf fingers in a strip, with a net for each diffusion region (nf + 1)
    and for each gate (nf). A gate of "=" is a dummy tied to the outer region beside it."""

    def __init__(self, device, regions, gates):
        self.device = device
        self.regions = list(regions)
        self.gates = list(gates)
        diffusion = boxes(device, "diff")
        if len(diffusion) != 1:
            raise ValueError(f"{device.name} has {len(diffusion)} diffusions")
        self.diffusion = diffusion[0]
        low, high = self.diffusion[1], self.diffusion[3]
        metal = boxes(device, "met1")
        self.stripes = sorted((box for box in metal if box[1] < high and box[3] > low), key=lambda box: box[0])
        self.top_pads = [box for box in metal if box[1] >= high]
        self.bottom_pads = [box for box in metal if box[3] <= low]
        fingers = len(self.stripes) - 1
        if len(self.regions) != fingers + 1 or len(self.gates) != fingers:
            raise ValueError(f"{device.name} has {fingers} fingers: give {fingers + 1} regions and {fingers} gates")
        for index, gate in enumerate(self.gates):
            if gate == "=":
                outer = 0 if index == 0 else fingers
                inner = 1 if index == 0 else fingers - 1
                if index not in (0, fingers - 1) or self.regions[outer] != self.regions[inner]:
                    raise ValueError(f"{device.name}: a tied dummy sits at an end, between two regions of one net")

    def pads(self, index, side):
        left = (self.stripes[index][0] + self.stripes[index][2]) / 2
        right = (self.stripes[index + 1][0] + self.stripes[index + 1][2]) / 2
        found = [box for box in (self.top_pads if side == "top" else self.bottom_pads)
                 if left < (box[0] + box[2]) / 2 < right]
        return found[0] if found else None


class Strip:
    """A row of kit MOSFET cells on one centre line, wired by met2 tracks: one per diffusion net over the
    diffusion and one per gate net in a channel above or below. A track may take a via anywhere across
    the strip's box, and is drawn from its first via to its last once the wiring is done. A segment with
    no gate contacts on one side reaches tracks on that side through its stripes."""

    def __init__(self, library, name):
        self.library = library
        self.cell = library.new_cell(name)
        self.segments = []
        self.right = 0.0
        self.origin = (0.0, 0.0)
        self.span = None
        self.marks = {}

    def add(self, device, regions, gates, gap=SEGMENT_GAP):
        segment = Segment(device, regions, gates)
        (x0, _), (x1, _) = device.bounding_box()
        left = self.right + (gap if self.segments else 0.0)
        segment.offset = snap(left - x0)
        self.right = left + (x1 - x0)
        self.segments.append(segment)
        self.cell.add(gdstk.Reference(device, (segment.offset, 0)))
        return segment

    def finish(self, tracks, top=(), bottom=(), widths=None, shift=0.0, room=0.0, clearance=RING_CLEARANCE):
        widths = widths or {}
        tracks, top, bottom = list(tracks), list(top), list(bottom)
        rows = {net: snap(shift + (index - (len(tracks) - 1) / 2) * PITCH) for index, net in enumerate(tracks)}
        # gate channels start at the contact rows, or past the diffusion tracks where those run further out
        top_row = max([(pad[1] + pad[3]) / 2 for segment in self.segments for pad in segment.top_pads]
                      + [max(rows.values(), default=0) + PITCH]) if top else 0
        bottom_row = min([(pad[1] + pad[3]) / 2 for segment in self.segments for pad in segment.bottom_pads]
                         + [min(rows.values(), default=0) - PITCH]) if bottom else 0
        upper = {net: snap(top_row + index * PITCH) for index, net in enumerate(top)}
        lower = {net: snap(bottom_row - index * PITCH) for index, net in enumerate(bottom)}
        reach = [0.0, 0.0]

        # regions onto their tracks, through the stripe itself or its extension past a free side
        for segment in self.segments:
            for stripe, net in zip(segment.stripes, segment.regions):
                if net not in rows:
                    raise ValueError(f"{self.cell.name}: no track for region net {net}")
                x, y = segment.offset + (stripe[0] + stripe[2]) / 2, rows[net]
                if y > stripe[3] - VIA_REACH + 1e-9 and not segment.top_pads:
                    rect(self.cell, "met1", segment.offset + stripe[0], stripe[3] - 0.1, segment.offset + stripe[2], y)
                    reach[1] = max(reach[1], y + VIA_REACH)
                elif y < stripe[1] + VIA_REACH - 1e-9 and not segment.bottom_pads:
                    rect(self.cell, "met1", segment.offset + stripe[0], y, segment.offset + stripe[2], stripe[1] + 0.1)
                    reach[0] = min(reach[0], y - VIA_REACH)
                elif not stripe[1] + VIA_REACH - 1e-9 <= y <= stripe[3] - VIA_REACH + 1e-9:
                    raise ValueError(f"{self.cell.name}: track {net} at {y} misses a stripe of {segment.device.name}")
                via1(self.cell, x, y)
                self.marks.setdefault((net, y), []).append(x)

        # gates onto their channel tracks, from top, bottom or both
        for segment in self.segments:
            for index, net in enumerate(segment.gates):
                if net == "=":
                    self.tie(segment, index)
                    continue
                joined = 0
                for side, channel in (("top", upper), ("bottom", lower)):
                    pad = segment.pads(index, side)
                    if net in channel and pad:
                        x = segment.offset + (pad[0] + pad[2]) / 2
                        y = (pad[1] + pad[3]) / 2
                        if abs(y - channel[net]) > 1e-6:
                            rect(self.cell, "met1", x - STUB / 2, min(y, channel[net]), x + STUB / 2, max(y, channel[net]))
                            via1(self.cell, x, channel[net])
                        else:
                            via1(self.cell, x, y, upright=False)
                        self.marks.setdefault((net, channel[net]), []).append(x)
                        joined += 1
                if not joined:
                    raise ValueError(f"{self.cell.name}: gate {index} of {segment.device.name} reaches no {net} track")

        # extent of the devices, the stubs and the stripe extensions, with room for a tap ring
        extent = [min(segment.offset + segment.device.bounding_box()[0][0] for segment in self.segments),
                  min(segment.device.bounding_box()[0][1] for segment in self.segments),
                  max(segment.offset + segment.device.bounding_box()[1][0] for segment in self.segments),
                  max(segment.device.bounding_box()[1][1] for segment in self.segments)]
        extent[1] = min(extent[1], reach[0] - 0.1, *(y - TRACK / 2 - 0.1 for y in lower.values()))
        extent[3] = max(extent[3], reach[1] + 0.1, *(y + TRACK / 2 + 0.1 for y in upper.values()))
        self.box = tuple(snap(value) for value in (extent[0] - clearance - room, extent[1] - clearance,
                                                   extent[2] + clearance, extent[3] + clearance))
        self.local = []
        for channel in (rows, upper, lower):
            self.local += [(net, y, widths.get(net, TRACK)) for net, y in channel.items()]
        return self

    def mark(self, net, y, x):
        """Notes a via at (x, y) of the holding cell on the net's track, which draw_tracks will cover."""
        key = (net, snap(y - self.origin[1]))
        self.marks.setdefault(key, []).append(snap(x - self.origin[0]))

    def draw_tracks(self):
        """Draws each track from its first via to its last, once every via is placed."""
        for net, y, width in self.local:
            xs = self.marks.get((net, snap(y)))
            if xs:
                rect(self.cell, "met2", min(xs) - 0.2, y - width / 2, max(xs) + 0.2, y + width / 2)

    def tie(self, segment, index):
        """Joins a dummy's gate to the outer region beside it with met1 over the gate contact row."""
        outer = segment.stripes[0 if index == 0 else -1]
        side, pad = next((side, segment.pads(index, side)) for side in ("top", "bottom") if segment.pads(index, side))
        x0, x1 = min(outer[0], pad[0]), max(outer[2], pad[2])
        rect(self.cell, "met1", segment.offset + x0, pad[1], segment.offset + x1, pad[3])
        if side == "top":
            rect(self.cell, "met1", segment.offset + outer[0], outer[3] - 0.1, segment.offset + outer[2], pad[3])
        else:
            rect(self.cell, "met1", segment.offset + outer[0], pad[1], segment.offset + outer[2], outer[1] + 0.1)

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]

    def place(self, top, x, y):
        """Places the strip with the lower left corner of its box at (x, y)."""
        self.origin = (snap(x - self.box[0]), snap(y - self.box[1]))
        top.add(gdstk.Reference(self.cell, self.origin))
        return self

    @property
    def outline(self):
        x, y = self.origin
        return (snap(self.box[0] + x), snap(self.box[1] + y), snap(self.box[2] + x), snap(self.box[3] + y))

    def ys(self, net):
        """Heights of a net's tracks in the cell that holds the strip."""
        return [snap(y + self.origin[1]) for name, y, _ in self.local if name == net]

    def reach(self):
        """The x range that every track of the strip covers."""
        box = self.span or self.outline
        return box[0], box[2]


def ring(cell, strips, well="p", body="vss"):
    """One tap ring around strips placed one above another, with a tap bar between each two of them.
    Tracks may then take vias out to the ring, and the ring takes its body net from each strip's body
    track on both sides. Returns the outer box."""
    outlines = [strip.outline for strip in strips]
    inner = (min(box[0] for box in outlines), min(box[1] for box in outlines),
             max(box[2] for box in outlines), max(box[3] for box in outlines))
    outer = tap_ring(cell, *inner, well=well)
    for lower, upper in zip(sorted(outlines, key=lambda box: box[1]), sorted(outlines, key=lambda box: box[1])[1:]):
        tap_bar(cell, inner[0], inner[2], (lower[3] + upper[1]) / 2, well)
    side = inner[0] - outer[0]
    for strip in strips:
        strip.span = outer
        for net, y, width in strip.local:
            y = snap(y + strip.origin[1])
            if net == body:
                for x in (outer[0] + side / 2, outer[2] - side / 2):
                    via1(cell, x, y)
                    strip.mark(net, y, x)
    return outer


class Risers:
    """Vertical met3 wires that join a net's met2 tracks in several strips, and met4 wires across them.
    Cuts sit on the wires themselves, which are wide enough to enclose them. Each wire keeps its
    spacing from every other wire on its layer that it does not overlap."""

    SPACE = 0.3
    END = 0.2

    def __init__(self, cell):
        self.cell = cell
        self.taken = {"met3": [], "met4": []}

    def block(self, metal, box, net=None):
        self.taken[metal].append((box, net))

    def free(self, metal, box, net, ignore=()):
        space = self.SPACE
        for (x0, y0, x1, y1), other in self.taken[metal]:
            if other in ignore:
                continue
            near = box[0] < x1 + space and x0 < box[2] + space and box[1] < y1 + space and y0 < box[3] + space
            joined = other == net and box[0] <= x1 and x0 <= box[2] and box[1] <= y1 and y0 <= box[3]
            if near and not joined:
                return False
        return True

    def riser(self, net, strips, near=None, more=(), width=0.4, span=None, step=0.05):
        """A met3 wire at the free x nearest to near, within the reach of every strip's tracks, with a
        via down to each of the net's tracks that it crosses. more adds heights to reach."""
        low = max([strip.reach()[0] for strip in strips] + ([span[0]] if span else [])) + 1.0
        high = min([strip.reach()[1] for strip in strips] + ([span[1]] if span else [])) - 1.0
        heights = [y for strip in strips for y in strip.ys(net)]
        if not heights and not more:
            raise ValueError(f"no {net} track in the strips given")
        bottom, top = min(heights + list(more)) - self.END, max(heights + list(more)) + self.END
        if (top - bottom) * width < 0.3:
            bottom, top = (bottom + top) / 2 - 0.15 / width, (bottom + top) / 2 + 0.15 / width
        near = (low + high) / 2 if near is None else near
        candidates = sorted((snap(low + step * index) for index in range(int((high - low) / step) + 1)),
                            key=lambda x: (abs(x - near), x))
        for x in candidates:
            box = (x - width / 2, bottom, x + width / 2, top)
            if self.free("met3", box, net):
                break
        else:
            raise ValueError(f"no room for a {net} riser between {low} and {high}")
        self.block("met3", box, net)
        rect(self.cell, "met3", *box)
        for strip in strips:
            for y in strip.ys(net):
                cuts(self.cell, "via2", x, y, width, enclosure=0.065)
                if hasattr(strip, "mark"):
                    strip.mark(net, y, x - width / 2 + 0.2)
                    strip.mark(net, y, x + width / 2 - 0.2)
        return x, bottom, top

    def across(self, net, y, xs, vias=None, width=0.4):
        """A met4 wire at height y through xs, with a via down to the risers at vias (default: every x)."""
        box = (min(xs) - self.END, y - width / 2, max(xs) + self.END, y + width / 2)
        if not self.free("met4", box, net):
            raise ValueError(f"the {net} met4 wire at {y} meets another net")
        self.block("met4", box, net)
        rect(self.cell, "met4", *box)
        for x in xs if vias is None else vias:
            cuts(self.cell, "via3", x, y, width, enclosure=0.09)

    def level(self, net, near, x0, x1, width=0.4, step=0.05):
        """The free height nearest to near for a met4 wire of net from x0 to x1."""
        for index in range(4000):
            y = snap(near + (index + 1) // 2 * step * (1 if index % 2 else -1))
            box = (x0 - self.END, y - width / 2, x1 + self.END, y + width / 2)
            if self.free("met4", box, net):
                return y
        raise ValueError(f"no free height for {net} near {near}")


class Tracks:
    """Met2 tracks drawn one by one over a common x range, for terminals that are not in a strip."""

    def __init__(self, cell, x0, x1):
        self.cell = cell
        self.range = (snap(x0), snap(x1))
        self.found = []

    def add(self, net, y, width=TRACK):
        rect(self.cell, "met2", self.range[0], y - width / 2, self.range[1], y + width / 2)
        self.found.append((net, snap(y)))
        return self

    def ys(self, net):
        return [y for name, y in self.found if name == net]

    def reach(self):
        return self.range
