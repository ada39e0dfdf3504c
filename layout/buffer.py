import math
import sys

import gdstk

import common
from common import Risers, Strip, Tracks, ring, via1

RING = 0.29
WELL_GAP = 1.9
GROUP_GAP = 1.2
DUMMY_GAP = 0.4

library = common.new_library()
top = library.new_cell("buffer_core")
wires = Risers(top)


def units(order, drains, gates, source, dummies=True):
    """Regions and gates of two-finger units that share their drain, between dummies tied to the source."""
    regions, fingers = ([source, source], ["="]) if dummies else ([source], [])
    for letter in order:
        regions += [drains[letter], source]
        fingers += [gates[letter]] * 2
    return (regions + [source], fingers + ["="]) if dummies else (regions, fingers)


def device(kind, finger, l, nf=1, **options):
    return common.mosfet(library, kind, round(finger * nf, 6), l, nf, guard=0, **options)


def single(kind, w, l, drain, gate, source):
    """A one-finger device with its gate contact below, so that its stripes reach tracks above."""
    return device(kind, w, l, 1, topc=0), [drain, source], [gate]


def dummy(kind, finger, l):
    """A dummy finger on a diffusion of its own, shorted to vss. An n pair's dummies are kept off its
    tail this way, because a dummy shorted to the tail would hang its gate capacitance there."""
    return device(kind, finger, l, 1), ["vss", "vss"], ["="]


def stack(strips, x, y):
    """Places strips one under another, the first with its top left corner at (x, y)."""
    for strip in strips:
        y -= strip.height
        strip.place(top, x, y)
    return y


# mirrors and pbias units
mirror = Strip(library, "buffer_mirrors")
mirror.add(device("pfet_01v8", 8, 1.67, 10), *units("ABBA", {"A": "cpl", "B": "cp"}, {"A": "mirror", "B": "mirror"}, "vdd"))
mirror.add(device("pfet_01v8", 10, 1, 10), *units("ABBA", {"A": "rtl", "B": "rtr"}, {"A": "rmirror", "B": "rmirror"}, "vdd"))
mirror.add(device("pfet_01v8_lvt", 5, 1, 10), *units("ABCD", {"A": "ncas", "B": "nfold", "C": "vhn", "D": "clamp_g"},
                                                      dict.fromkeys("ABCD", "pbias"), "vdd"))
mirror.finish(["vdd", "cpl", "cp", "rtl", "rtr", "ncas", "nfold", "vhn", "clamp_g"], top=["mirror", "rmirror"], bottom=["pbias"])

# p cascodes, switches, pcas diode
cascode = Strip(library, "buffer_pcascodes")
for source, drain in (("cpl", "mirror"), ("cp", "gp"), ("rtl", "rmirror"), ("rtr", "gmctl")):
    cascode.add(device("pfet_01v8_lvt", 10, 0.5, 2), [source, drain, source], ["pcas", "pcas"])
for drain in ("tcopy", "mirror", "rmirror"):
    cascode.add(*single("pfet_01v8", 1, 0.15, drain, "bias_en", "vdd"))
cascode.add(*single("pfet_01v8_lvt", 1, 2, "pcas", "pcas", "vdd"))
cascode.finish(["cpl", "cp", "gp", "rtl", "rtr", "gmctl", "vdd", "tcopy", "mirror", "rmirror", "pcas"],
               top=["pcas"], bottom=["bias_en", "pcas"])

# p tail copies in common centroid
tails = Strip(library, "buffer_ptails")
tails.add(device("pfet_01v8_lvt", 12.5, 1, 36),
          *units("ABCDDCBAEABCDDCBA", {"A": "ptail", "B": "tcopy", "C": "tsrc", "D": "rsrc", "E": "msrc"},
                 {"A": "pbias", "B": "tcopy", "C": "tcopy", "D": "pbias", "E": "pbias"}, "vdd"))
tails.finish(["vdd", "ptail", "tcopy", "tsrc", "rsrc", "msrc"], top=["pbias"], bottom=["tcopy"])

upper = [mirror, cascode, tails]
left = RING
stack(upper, left, 0.0)
pmos = ring(top, upper, "n", "vdd")


# pairs and replicas, a well each
def quad(name, drains, gates, source, finger, l, kind="pfet_01v8_lvt"):
    rows = []
    for index, order in enumerate(("AB", "BA")):
        row = Strip(library, f"buffer_{name}{index}")
        row.add(device(kind, finger, l, 6), *units(order, drains, gates, source))
        row.finish([source, drains["A"], drains["B"]], top=[gates["A"]], bottom=[gates["B"]])
        rows.append(row)
    return rows


wells = [
    (quad("ppair", {"A": "cnl", "B": "cn"}, {"A": "inn", "B": "inp"}, "ptail", 8, 2), "ptail"),
    ([Strip(library, "buffer_monitor")], "msrc"),
    (quad("tpref", {"A": "rl", "B": "rr"}, {"A": "vhp", "B": "vlp"}, "rsrc", 8, 2), "rsrc"),
    (quad("tp", {"A": "rl", "B": "rr"}, {"A": "vlp", "B": "vhp"}, "tsrc", 8, 2), "tsrc"),
]
monitor = wells[1][0][0]
monitor.add(device("pfet_01v8_lvt", 8, 2, 4), ["msrc", "msrc", "mdrain", "msrc", "msrc"], ["=", "inp", "inp", "="])
monitor.finish(["msrc", "mdrain"], bottom=["inp"])

pairs_top = pmos[1] - WELL_GAP
x = 0.0
pairs = {}
for rows, body in wells:
    stack(rows, x + RING, pairs_top - RING)
    outer = ring(top, rows, "n", body)
    pairs[body] = rows
    x = outer[2] + WELL_GAP
pairs_bottom = min(strip.outline[1] for rows, _ in wells for strip in rows) - RING


# n pair beside tn
npairs = []
for index, order in enumerate(("AB", "BA")):
    row = Strip(library, f"buffer_npair{index}")
    for finger, l, drains, gates, source in ((3.75, 2, ("cpl", "cp"), ("inn", "inp"), "ntail_s"),
                                             (7.5, 4, ("rtl", "rtr"), ("vln", "vhn"), "tnsrc")):
        row.add(*dummy("nfet_01v8_lvt", finger, l))
        row.add(device("nfet_01v8_lvt", finger, l, 4), *units(order, dict(zip("AB", drains)), dict(zip("AB", gates)),
                                                             source, dummies=False), gap=DUMMY_GAP)
        row.add(*dummy("nfet_01v8_lvt", finger, l), gap=DUMMY_GAP)
    row.finish(["vss", "ntail_s", "cpl", "cp", "tnsrc", "rtl", "rtr"], top=["inn", "vln"], bottom=["inp", "vhn"])
    npairs.append(row)

# n tails interleaved
ntails = Strip(library, "buffer_ntails")
regions, gates = ["ntail_s", "vss"], ["ntail"]
for letter in "BABABABAB":
    regions += ["ntail_s" if letter == "A" else "tnsrc", "vss"]
    gates += ["ntail", "ntail"]
ntails.add(*dummy("nfet_01v8", 2, 2))
ntails.add(device("nfet_01v8", 2, 2, len(gates)), regions, gates, gap=DUMMY_GAP)
ntails.add(*dummy("nfet_01v8", 2, 2), gap=DUMMY_GAP)
ntails.finish(["vss", "ntail_s", "tnsrc"], top=["ntail"])

# fold sources of both stages
folds = []
for index, (order, replica) in enumerate((("AB", "ABA"), ("BA", "BAB"))):
    row = Strip(library, f"buffer_fold{index}")
    row.add(device("nfet_01v8", 7.5, 5, 6), *units(order, {"A": "cnl", "B": "cn"}, {"A": "nfold", "B": "nfold"}, "vss"))
    row.add(device("nfet_01v8", 7, 2, 8), *units(replica, {"A": "rl", "B": "rr"}, {"A": "nbias", "B": "nbias"}, "vss"))
    if index == 0:
        row.add(device("nfet_01v8", 3, 4, 1), ["nfold", "vss"], ["nfold"])
    else:
        row.add(device("nfet_01v8", 3, 2, 1), ["pcas", "vss"], ["nbias"])
    row.finish(["cnl", "cn", "vss", "nfold", "pcas", "rl", "rr"], top=["nfold", "nbias"])
    folds.append(row)

# n cascodes around the monitor mirror
ncascode = Strip(library, "buffer_ncascodes")
for source, drain in (("cnl", "mirror"), ("cn", "gn")):
    ncascode.add(device("nfet_01v8", 10, 0.5, 1), [drain, source], ["ncas"])
ncascode.add(device("nfet_01v8_lvt", 7.5, 2, 12), *units("BBABB", {"A": "mdrain", "B": "tcopy"}, dict.fromkeys("AB", "mdrain"), "vss"))
for source, drain in (("rl", "rmirror"), ("rr", "gmctl")):
    ncascode.add(device("nfet_01v8", 10, 0.5, 1), [drain, source], ["ncas"])
ncascode.finish(["vss", "cnl", "mirror", "cn", "gn", "rl", "rmirror", "rr", "gmctl", "mdrain", "tcopy"],
                top=["ncas"], bottom=["mdrain"])

# clamp, switches and diodes
nmisc = Strip(library, "buffer_nmisc")
for drain in ("gmctl", "ntail", "clamp_g", "nfold"):
    nmisc.add(*single("nfet_01v8", 1, 0.15, drain, "enable_b", "vss"))
nmisc.add(*single("nfet_01v8", 0.5, 1, "vdd", "clamp_g", "gmctl"))
nmisc.add(*single("nfet_01v8", 1, 6, "ncas", "ncas", "vss"))
nmisc.add(device("nfet_01v8", 5, 1, 2), ["clamp_d", "clamp_g", "clamp_d"], ["clamp_g", "clamp_g"])
nmisc.add(device("nfet_01v8_lvt", 5, 1, 2), ["vss", "vlp", "vss"], ["vlp", "vlp"])
nmisc.add(device("nfet_01v8", 5, 2, 8), ["vss", "clamp_d"] * 4 + ["vss"], ["clamp_d"] * 8)
nmisc.finish(["clamp_d", "vlp", "vss", "gmctl", "ntail", "clamp_g", "nfold", "vdd", "ncas"], shift=1.5,
             bottom=["enable_b", "clamp_g", "vlp", "ncas", "clamp_d"])

lower = [*npairs, ntails, *folds, ncascode, nmisc]
stack(lower, left, pairs_bottom - GROUP_GAP - RING)
nmos = ring(top, lower, "p", "vss")


# output stage
column = pmos[2] + WELL_GAP

outp = Strip(library, "buffer_outp")
outp.add(device("pfet_01v8", 5, 0.15, 14), ["vdd", "vdd"] + ["out", "vdd"] * 6 + ["bp1"], ["="] + ["gp"] * 12 + ["bp1"])
for drain in ("gp", "vbp"):
    outp.add(*single("pfet_01v8", 1, 0.15, drain, "bias_en", "vdd"))
outp.finish(["out", "bp1", "vdd", "gp", "vbp"], top=["gp", "bp1"], bottom=["gp", "bp1", "bias_en"], room=4.0)

classp = Strip(library, "buffer_classp")
classp.add(device("pfet_01v8_lvt", 6, 0.5, 2), ["gp", "gn", "gp"], ["vbp", "vbp"])
classp.add(*single("pfet_01v8_lvt", 2, 0.5, "vbp", "vbp", "bp1"))
classp.add(device("pfet_01v8_lvt", 5, 1, 2), ["vdd", "vbn", "vdd"], ["pbias", "pbias"])
classp.finish(["gp", "gn", "vdd", "vbn", "vbp", "bp1"], bottom=["vbp", "pbias"], room=4.0)

outn = Strip(library, "buffer_outn")
outn.add(device("nfet_01v8", 2, 0.15, 6), ["vss", "vss", "out", "vss", "out", "vss", "vss"], ["=", "gn", "gn", "gn", "gn", "="])
outn.add(*single("nfet_01v8", 0.67, 0.15, "bn1", "bn1", "vss"))
for drain in ("gn", "vbn"):
    outn.add(*single("nfet_01v8", 1, 0.15, drain, "enable_o", "vss"))
outn.finish(["out", "vss", "bn1", "gn", "vbn"], shift=0.5, top=["gn"], bottom=["gn", "bn1", "enable_o"], room=4.0)

classn = Strip(library, "buffer_classn")
classn.add(device("nfet_01v8_lvt", 3, 0.5, 2), ["gn", "gp", "gn"], ["vbn", "vbn"])
classn.add(*single("nfet_01v8_lvt", 1, 0.5, "vbn", "vbn", "bn1"))
classn.add(device("nfet_01v8", 3, 2, 1), ["vbp", "vss"], ["nbias"])
classn.finish(["gp", "gn", "vss", "vbp", "vbn", "bn1"], bottom=["vbn", "nbias"], room=4.0)


def capacitor(w, x, y, plate, sheet):
    """A cap_mim_m3_1 with its top left corner at (x, y). Returns its met4 plate, its met4 strip and its met3 sheet."""
    unit = common.mim_cap(library, w, w)
    (x0, y0), (x1, y1) = unit.bounding_box()
    origin = (common.snap(x - x0), common.snap(y - y1))
    placed = gdstk.Reference(unit, origin)
    top.add(placed)
    plate_box, strip_box = sorted(common.boxes(placed, "met4"), key=lambda box: box[0])
    sheet_box = common.boxes(placed, "met3")[0]
    wires.block("met4", plate_box, plate)
    wires.block("met4", strip_box, sheet)
    wires.block("met3", (sheet_box[0] - 0.1, sheet_box[1] - 0.1, sheet_box[2] + 0.1, sheet_box[3] + 0.1), sheet)

    # other met3 keeps 1.34 um from the capm plate, so the keepout grows by that less the spacing
    (x0, y0, x1, y1), = common.boxes(placed, "capm")
    grow = 1.34 - wires.SPACE
    wires.block("met3", (x0 - grow, y0 - grow, x1 + grow, y1 + grow), f"{sheet}, near a capacitor")
    return plate_box, strip_box, sheet_box


LANE = 7.0
stack([outp, classp], column + RING, 0.0 - RING)
output_p = ring(top, [outp, classp], "n", "vdd")
stack([outn, classn], column + RING, output_p[1] - GROUP_GAP - RING)
output_n = ring(top, [outn, classn], "p", "vss")
y = 0.0
miller = []
for index in range(2):
    miller.append(capacitor(16.1, max(output_p[2], output_n[2]) + 1.5, y, "cn", "out"))
    y = miller[-1][2][1] - GROUP_GAP
output_bottom = min(output_n[1], y)

# replica unbalance resistors
# xr2 is five of the 62 um units in series, and a dummy unit lies at each side of the bank
resistor = common.res_high_po(library, 1, 62, guard=0)
(res_left, res_bottom), (res_right, res_top) = resistor.bounding_box()
length, pitch = res_top - res_bottom, res_right - res_left
bank_top = nmos[1] - GROUP_GAP - RING - 0.5
bank_units = 9
rows = []
for index in range(bank_units):
    rows.append((common.snap(left + 0.5 + length / 2), common.snap(bank_top - pitch / 2 - index * pitch)))
    top.add(gdstk.Reference(resistor, rows[-1], rotation=math.pi / 2))
inner = (left, bank_top - bank_units * pitch - 0.5, left + length + 1.0, bank_top + 0.5)
bank = common.tap_ring(top, *inner)

# terminal heads
head = common.boxes(resistor, "met1")[-1]
pads = {}
for index, (x, y) in enumerate(rows):
    pads[index, "left"] = (x - head[3], y + head[0], x - head[1], y + head[2])
    pads[index, "right"] = (x + head[1], y + head[0], x + head[3], y + head[2])

# implants joined across the bank
for name in ("psdm", "npc"):
    found = common.boxes(top, name)
    bank_boxes = [box for box in found if inner[0] <= box[0] and box[2] <= inner[2] and inner[1] <= box[1] and box[3] <= inner[3]]
    common.rect(top, name, min(b[0] for b in bank_boxes), min(b[1] for b in bank_boxes),
                max(b[2] for b in bank_boxes), max(b[3] for b in bank_boxes))

# series joins, alternating ends
for index, side in ((1, "right"), (2, "left"), (3, "right"), (4, "left"), (5, "right"), (6, "left")):
    upper_pad, lower_pad = pads[index, side], pads[index + 1, side]
    common.rect(top, "met1", upper_pad[0], lower_pad[1], upper_pad[2], upper_pad[3])

# dummies to the ring
for index in (0, bank_units - 1):
    for side in ("left", "right"):
        pad = pads[index, side]
        if side == "left":
            common.rect(top, "met1", inner[0] - 0.1, pad[1], pad[2], pad[3])
        else:
            common.rect(top, "met1", pad[0], pad[1], inner[2] + 0.1, pad[3])

# bank ring to vss
bank_middle = rows[4][1]
bank_tracks = Tracks(top, bank[0], bank[2]).add("vss", bank_middle)
for x in (bank[0] + RING / 2, bank[2] - RING / 2):
    common.via_stack(top, x, bank_middle, "met1", "met2")

terminals = {"vhn": (1, "left"), "vln": (1, "right"), "vhp": (6, "left"), "vlp": (7, "right")}
ends = {}
for net, (index, side) in terminals.items():
    pad = pads[index, side]
    centre = ((pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)
    common.via_stack(top, *centre, "met1", "met2")
    reach = (centre[0] - 0.2, centre[0] + 14) if side == "left" else (centre[0] - 14, centre[0] + 0.2)
    ends[net] = Tracks(top, *reach).add(net, centre[1])


def inverter(x, y, a, y_net):
    """A kit inv_1 with a tap cell on its right, lower left corner at (x, y). Its input leaves to the
    left and its output to the right, each on a met2 track."""
    cells = [common.standard_cell(library, name) for name in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__tapvpwrvgnd_1")]
    top.add(gdstk.Reference(cells[0], (x, y)))
    top.add(gdstk.Reference(cells[1], (x + 1.38, y)))
    common.via_stack(top, x + 0.445, y + 1.19, "li1", "met1")
    common.rect(top, "met1", x + 0.345, y + 0.6, x + 0.545, y + 1.19)
    common.via_stack(top, x + 0.445, y + 0.6, "met1", "met2")
    common.via_stack(top, x + 0.905, y + 1.6, "li1", "met1")
    common.via_stack(top, x + 0.905, y + 1.6, "met1", "met2")
    for rail in (0.0, 2.72):
        for offset in (0.23, 1.15, 1.61):
            common.via_stack(top, x + offset, y + rail, "met1", "met2")
    pins = Tracks(top, x - 8.0, x + 0.6).add(a, y + 0.6)
    output = Tracks(top, x + 0.75, x + 9.0).add(y_net, y + 1.6)
    rails = Tracks(top, x - 8.0, x + 9.0).add("vss", y).add("vdd", y + 2.72)
    return pins, output, rails


# enables and decoupling capacitors
side = max(nmos[2], max(strip.outline[2] for strip in pairs["tsrc"]) + RING) + WELL_GAP
y = output_bottom - GROUP_GAP - 2.96
enable_output = inverter(side + 1.0, y, "bias_en", "enable_o")
y -= 4.5
enable_input = inverter(side + 1.0, y, "bias_en", "enable_b")
y -= GROUP_GAP
loop_cap = capacitor(15, side + LANE, y, "gmctl", "vss")
y = loop_cap[2][1] - GROUP_GAP
ncas_cap = capacitor(22.4, side + LANE, y, "ncas", "vss")
y = ncas_cap[2][1] - GROUP_GAP
pcas_cap = capacitor(22.4, side + LANE, y, "pcas", "vdd")


# wiring
holders = [mirror, cascode, tails, *(strip for rows, _ in wells for strip in rows), *lower,
           outp, classp, outn, classn, *ends.values(), bank_tracks, *enable_output, *enable_input]
risers = {}


def connect(net, width=0.4, near=None, among=None):
    """One met3 riser for each group of strips whose tracks share enough of an x range, met4 between
    the groups."""
    among = [holder for holder in (among or holders) if holder.ys(net)]
    groups = []
    for holder in sorted(among, key=lambda holder: -max(holder.ys(net))):
        low, high = holder.reach()
        overlaps = [(min(group[2], high) - max(group[1], low), index) for index, group in enumerate(groups)]
        best = max(overlaps, default=(0, None))
        if best[0] >= 3.0:
            group = groups[best[1]]
            group[:] = [group[0] + [holder], max(group[1], low), min(group[2], high)]
        else:
            groups.append([[holder], low, high])
    try:
        return link(net, groups, width, near)
    except ValueError:
        if all(len(group[0]) == 1 for group in groups):
            raise
        return link(net, [[[holder], *holder.reach()] for group in groups for holder in group[0]], width, near)


def link(net, groups, width, near):
    links = []
    for (first, a0, a1), (second, b0, b1) in zip(groups, groups[1:]):
        above = [y for holder in first for y in holder.ys(net)]
        below = [y for holder in second for y in holder.ys(net)]
        overlap = (max(min(above), min(below)), min(max(above), max(below)))
        if overlap[0] <= overlap[1]:
            middle = sum(overlap) / 2
        else:
            # the wider group's riser runs out to the narrower group, where lanes are scarcer
            middle = min(above) if a1 - a0 < b1 - b0 else max(below)
        links.append(wires.level(net, middle, min(a0, b0), max(a1, b1)))
    placed = []
    for index, (group, _, _) in enumerate(groups):
        more = [links[k] for k in (index - 1, index) if 0 <= k < len(links)]
        placed.append(wires.riser(net, group, near=near, more=more, width=width))
    for index, y in enumerate(links):
        wires.across(net, y, [placed[index][0], placed[index + 1][0]])
    risers.setdefault(net, []).extend(placed)
    return placed


def strap(net, riser, box):
    """A met3 strap the height of a capacitor's sheet from a riser across to the sheet."""
    x, _, _ = riser
    band = (min(x - 0.5, box[0]), box[1], box[0] + 0.5, box[3])
    if not wires.free("met3", band, net, ignore=[f"{net}, near a capacitor"]):
        raise ValueError(f"no room for the {net} strap at {box}")
    # a strap this large needs 0.4 um from other met3
    wires.block("met3", (band[0] - 0.1, band[1] - 0.1, band[2], band[3] + 0.1), net)
    common.rect(top, "met3", *band)


def plate(net, box, among):
    """A met4 wire from a new riser of net to a capacitor's plate, halfway up the plate."""
    y = wires.level(net, (box[1] + box[3]) / 2, min(holder.reach()[0] for holder in among), box[0] + 1.0)
    x, _, _ = wires.riser(net, among, near=box[0], more=[y])
    wires.across(net, y, [x, box[0] + 1.0], vias=[x])


# output and miller sheets
middles = [(boxes[2][1] + boxes[2][3]) / 2 for boxes in miller]
out = wires.riser("out", [outp, outn], near=max(output_p[2], output_n[2]), more=middles, width=1.0)
risers["out"] = [out]
for boxes in miller:
    strap("out", out, boxes[2])

# supplies and capacitor sheets
lane_vss = wires.riser("vss", [*enable_output[2:], *enable_input[2:]], near=side + LANE - 0.8,
                       more=[ncas_cap[2][1] + 2])
for boxes in (loop_cap, ncas_cap):
    strap("vss", lane_vss, boxes[2])
lane_vdd = wires.riser("vdd", [*enable_output[2:], *enable_input[2:]], near=side + LANE - 2.0, more=[pcas_cap[2][3] - 2])
strap("vdd", lane_vdd, pcas_cap[2])
connect("vdd", width=0.6)
connect("vss", width=0.6)

# capacitor plates
for capacitor_boxes in miller:
    plate("cn", capacitor_boxes[0], pairs["ptail"])
plate("gmctl", loop_cap[0], [ncascode])
plate("pcas", pcas_cap[0], [folds[1]])
plate("ncas", ncas_cap[0], [nmisc])

# hold node between vss shields
boundary = (pairs["ptail"][0].outline[2] + pairs["msrc"][0].outline[0]) / 2
for x, bottom, top_y in connect("inp", near=boundary):
    if top_y - bottom > 5:
        for offset in (-0.7, 0.7):
            wires.riser("vss", npairs, near=x + offset, more=[bottom, top_y])

nets = sorted({net for holder in holders for net, *_ in getattr(holder, "local", None) or holder.found})
first = ["inn", "cn", "cp", "cpl", "cnl", "gp", "gn", "mirror"]
for net in first + [net for net in nets if net not in first + ["inp", "out", "vdd", "vss"]]:
    connect(net)

for holder in holders:
    if isinstance(holder, Strip):
        holder.draw_tracks()

# substrate guard ring
(x0, y0), (x1, y1) = top.bounding_box()
guard = common.tap_ring(top, x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)
common.rect(top, "met2", guard[0], bank_middle - 0.16, bank[0] + 0.5, bank_middle + 0.16)
via1(top, guard[0] + RING / 2, bank_middle)

# core turned a quarter, wider than tall
block = library.new_cell("buffer")
block.add(gdstk.Reference(top, rotation=math.pi / 2))

# ports on the longest risers
for net in ("inp", "inn", "out", "gmctl", "ntail", "pbias", "nbias", "bias_en", "vdd", "vss"):
    x, y0, y1 = max(risers[net], key=lambda riser: riser[2] - riser[1])
    x, y = -(y0 + y1) / 2, x
    common.rect(block, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    common.label(block, "met3", x, y, net)

common.write(library, sys.argv[1])
