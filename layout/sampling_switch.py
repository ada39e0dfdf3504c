import math
import sys
from collections import defaultdict

import gdstk

import common

# device, w, l, fingers, and the nets on drain, gate, source and body, as in the schematic
MOS = {
    "xsw": ("nfet_01v8", 12, 0.15, 2, "vin gate hold well"),
    "xpair_hold": ("nfet_01v8", 0.84, 0.15, 1, "hold bottom well well"),
    "xpair_in": ("nfet_01v8", 0.42, 0.15, 1, "pair_mid hold well well"),
    "xpair_in_on": ("nfet_01v8", 0.42, 0.15, 1, "vin gate pair_mid well"),
    "xpair_mid_off": ("nfet_01v8", 0.42, 0.15, 1, "pair_mid gate_low well well"),
    "xweak": ("nfet_01v8", 0.42, 2, 1, "vin gate well well"),
    "xwell_off": ("nfet_01v8", 1, 0.15, 1, "well release vss vss"),
    "xpedestal": ("pfet_01v8_lvt", 1, 1, 1, "hold release hold vdd"),
    "xin": ("nfet_01v8", 2, 0.15, 1, "vin gate bottom bottom"),
    "xbottom_off": ("nfet_01v8", 8, 0.15, 1, "bottom bottom_low vss vss"),
    "xcharge": ("nfet_01v8_lvt", 6, 0.15, 1, "charge_supply charge_supply top bottom"),
    "xcharge_feed": ("pfet_01v8", 2, 0.5, 1, "charge_supply vss charge_on vdd"),
    "xcharge_bleed": ("nfet_01v8", 0.42, 1, 1, "charge_supply charge_supply charge_mid vss"),
    "xcharge_bleed2": ("nfet_01v8", 0.42, 1, 1, "charge_mid charge_mid vss vss"),
    "xcharge_clamp": ("nfet_01v8", 0.42, 0.15, 1, "charge_supply charge_off vss vss"),
    "xpass": ("pfet_01v8_lvt", 0.7, 0.35, 1, "gate pass_gate top top"),
    "xpass_off": ("pfet_01v8_lvt", 1.26, 0.35, 1, "pass_gate gate top top"),
    "xpass_on": ("nfet_01v8", 0.42, 0.15, 1, "pass_gate gate bottom bottom"),
    "xstart_cas": ("nfet_01v8", 2, 0.15, 1, "pass_gate cascode_gate start_stack start_stack"),
    "xstart_on": ("nfet_01v8", 0.42, 0.15, 1, "start_stack start vss vss"),
    "xtie": ("nfet_01v8", 2, 0.15, 1, "gate pass_gate bottom bottom"),
    "xdis_cas": ("nfet_01v8", 1, 0.15, 1, "gate cascode_gate discharge discharge"),
    "xdis": ("nfet_01v8", 0.42, 1, 1, "discharge discharge_on vss vss"),
    "xdis_low": ("nfet_01v8", 0.42, 0.5, 1, "discharge release vss vss"),
    "xdis_clamp": ("nfet_01v8", 1, 0.15, 1, "discharge settled vss vss"),
    "xsense": ("nfet_01v8", 2, 0.15, 1, "gate cascode_gate gate_sense discharge"),
    "xcascode_up": ("pfet_01v8", 0.42, 8, 1, "cascode_gate vss vdd vdd"),
    "xcascode_down": ("nfet_01v8", 0.42, 8, 1, "cascode_gate cascode_gate cascode_mid vss"),
    "xcascode_down2": ("nfet_01v8", 0.42, 8, 1, "cascode_mid cascode_mid vss vss"),
}

# kit cells, left to right, with the net on each pin that is wired
LOGIC = [
    ("tapvpwrvgnd_1", {}),
    ("inv_1", {"A": "bias_en", "Y": "sleep"}),
    ("and2_1", {"A": "clk", "B": "bias_en", "X": "track"}),
    ("inv_1", {"A": "track", "Y": "track_b"}),
    ("dlygate4sd3_1", {"A": "track_b", "X": "track_delay"}),
    ("dlygate4sd3_1", {"A": "track_delay", "X": "track_late"}),
    ("or2_1", {"A": "track_b", "B": "track_late", "X": "discharge_on"}),
    ("tapvpwrvgnd_1", {}),
    ("o21a_1", {"A1": "track", "A2": "sleep", "B1": "gate_low", "X": "start"}),
    ("and2_1", {"A": "gate_low", "B": "discharge_on", "X": "release"}),
    ("buf_2", {"A": "release", "X": "strobe"}),
    ("dlygate4sd3_1", {"A": "gate_low", "X": "gate_low_late"}),
    ("and2_1", {"A": "release", "B": "gate_low_late", "X": "settled"}),
    ("o21a_1", {"A1": "gate_low_late", "A2": "sleep", "B1": "gate_low", "X": "bottom_low"}),
    ("nor3_1", {"A": "gate_sense", "Y": "gate_low"}),
    ("inv_1", {"A": "charge_on", "Y": "charge_off"}),
    ("nand2_1", {"A": "sleep", "B": "gate_low", "Y": "charge_on"}),
    ("tapvpwrvgnd_1", {}),
]

# pin positions for mcon access, kept clear of the rails
PINS = {
    "inv_1": {"A": (0.445, 1.19), "Y": (0.905, 1.19)},
    "and2_1": {"A": (0.23, 1.19), "B": (1.15, 1.19), "X": (2.07, 1.53)},
    "dlygate4sd3_1": {"A": (0.23, 1.19), "X": (3.47, 1.19)},
    "or2_1": {"A": (1.15, 1.19), "B": (0.23, 1.19), "X": (2.07, 1.87)},
    "nor3_1": {"A": (1.615, 1.19), "Y": (0.235, 2.21)},
    "o21a_1": {"A1": (2.53, 1.53), "A2": (2.07, 1.19), "B1": (1.15, 1.19), "X": (0.23, 1.87)},
    "nand2_1": {"A": (1.145, 1.19), "B": (0.225, 1.19), "Y": (0.685, 1.19)},
    "buf_2": {"A": (0.23, 1.19), "X": (1.145, 1.87)},
}
ROW_HEIGHT = 2.72

# device rows: pfets (r1), isolated p-wells (r2), substrate nfets turned over (r3)
R1 = ["xpedestal", "xpass", "xpass_off", "xcharge_feed", "xcascode_up"]
WELLS = [
    ("well", ["xsw", "xpair_hold", "xpair_in", "xpair_in_on", "xpair_mid_off", "xweak"]),
    ("bottom", ["xin", "xpass_on", "xtie", "xcharge"]),
    ("discharge", ["xdis_cas", "xsense"]),
    ("start_stack", ["xstart_cas"]),
]
# pfets that share an n-well and its tap ring, drawn without their own rings
SHARED = {"xpass": "top", "xpass_off": "top", "xcharge_feed": "vdd", "xcascode_up": "vdd"}

R3 = ["xwell_off", "xcascode_down2", "xcascode_down", "xbottom_off", "xcharge_clamp", "xcharge_bleed",
      "xcharge_bleed2", "xdis", "xdis_low", "xdis_clamp", "xstart_on"]

# routing channels from c0 over the pfets down to c3 over the kit cells, tracks listed from the top,
# with "/" between nets that share one, and shield for the vss track between hold and vin
CHANNELS = {
    "c0": ["release", "pass_gate", "gate", "vss"],
    "c1": ["vdd", "charge_on", "top", "hold", "gate", "pass_gate", "charge_supply", "cascode_gate", "bottom", "gate_low"],
    "c2": ["hold", "shield", "vin", "pair_mid/gate_sense", "gate", "pass_gate", "top", "well", "bottom",
           "charge_supply", "discharge", "start_stack", "cascode_gate", "cascode_mid/charge_mid", "vss"],
    "c3": ["charge_off", "release", "bottom_low", "start", "discharge_on", "settled", "gate_low", "gate_sense",
           "charge_on", "sleep", "track/gate_low_late", "track_b/strobe", "clk/track_delay/track_late", "bias_en"],
}
PITCH = {"met2": 0.55, "met3": 0.8}
TRACK = {"met2": 0.2, "met3": 0.3}
GAP = 0.4
PFET_GAP = 0.6
HOLE = 0.3
STRIP = 1.5
RING_GAP = 0.2
RING = RING_GAP + common.draw.TAP_WIDTH
NWELL_TAP = 0.18
DNWELL_SPACE = 4.5

library = common.new_library()
top = library.new_cell("sampling_switch")
placed = {}
accesses = defaultdict(list)
met3_only = defaultdict(list)
channel_y = {}
channel_layer = {"c0": "met2", "c1": "met2", "c2": "met2", "c3": "met3"}


def device(name):
    """Gate contacted on one side only, so the strips leave on the other; the ring's left side on met1."""
    kind, w, l, fingers, _ = MOS[name]
    if name in SHARED:
        return common.mosfet(library, kind, w, l, fingers, botc=0, guard=0)
    return common.mosfet(library, kind, w, l, fingers, botc=0, viagl=100)


def width(name):
    (x0, _), (x1, _) = device(name).bounding_box()
    return x1 - x0


def height(name):
    (_, y0), (_, y1) = device(name).bounding_box()
    return y1 - y0


def place(name, x, y, flip=False):
    """Device centred on x, its top (or, turned over, its bottom) at y, so gates face up (or down)."""
    cell = device(name)
    (_, y0), (_, y1) = cell.bounding_box()
    origin = (common.snap(x), common.snap(y + y1 if flip else y - y1))
    placed[name] = gdstk.Reference(cell, origin, x_reflection=flip)
    top.add(placed[name])


def terminals(name):
    """Met1 of a placed device: its ring's side, its gate pads and its diffusion strips, left to right."""
    reference = placed[name]
    diff = common.boxes(reference, "diff")[0]
    metal = common.boxes(reference, "met1")
    ring = None if name in SHARED else min(metal, key=lambda box: box[0])
    rest = [box for box in metal if box != ring]
    pads = [box for box in rest if box[1] >= diff[3] or box[3] <= diff[1]]
    strips = sorted(box for box in rest if box not in pads)
    return ring, pads, strips


def track(channel, net):
    for index, names in enumerate(CHANNELS[channel]):
        if net in names.split("/"):
            return channel_y[channel] - index * PITCH[channel_layer[channel]]
    raise KeyError(f"{net} has no track in {channel}")


def drop(channel, net, box, line=0.23):
    """Met1 from a terminal to the net's track, with a via up to the track's metal."""
    x0, y0, x1, y1 = box
    x = (x0 + x1) / 2
    y = track(channel, net)
    common.rect(top, "met1", x - line / 2, min(y, y0), x + line / 2, max(y, y1))

    # a terminal next to another on the same track joins its via, since two cuts would overlap
    near = [other for other in accesses[channel, net] if abs(other - x) < 0.5]
    if near:
        common.rect(top, "met1", min(x, near[0]) - line / 2, y - 0.16, max(x, near[0]) + line / 2, y + 0.16)
        return
    common.via_stack(top, x, y, "met1", channel_layer[channel])
    accesses[channel, net].append(x)


def riser(net, x, ends, layer="met3", reach=None):
    """A vertical wire on layer between the net's tracks in the channels named in ends, or up to reach."""
    ys = [track(channel, net) for channel in ends] + ([reach] if reach is not None else [])
    half = TRACK["met3"] / 2
    common.rect(top, layer, x - half, min(ys), x + half, max(ys))
    for channel, y in zip(ends, ys):
        if channel_layer[channel] != layer:
            common.via_stack(top, x, y, channel_layer[channel], layer)
        accesses[channel, net].append(x)
        if channel_layer[channel] == "met3":
            met3_only[channel, net].append(x)


def strap(net, layer, points, width=0.3):
    """A wire of net that belongs to no track."""
    common.wire(top, layer, points, width=width)


def stack(net, x, y, bottom, upper):
    """Vias of net that belong to no track."""
    common.via_stack(top, x, y, bottom, upper)


def draw_tracks():
    """Each net's track from its first access to its last; pads closer than a spacing are filled between."""
    for (channel, net), xs in accesses.items():
        layer = channel_layer[channel]
        y = track(channel, net)
        half = TRACK[layer] / 2
        if max(xs) > min(xs):
            common.rect(top, layer, min(xs), y - half, max(xs), y + half)
        xs = sorted(xs)
        for left, right in zip(xs, xs[1:]):
            if right - left < 1.0:
                if left not in met3_only[channel, net] and right not in met3_only[channel, net]:
                    common.rect(top, "met2", left, y - 0.185, right, y + 0.185)
                if layer == "met3":
                    common.rect(top, "met3", left, y - 0.245, right, y + 0.245)


def nets(name):
    return dict(zip("dgsb", MOS[name][4].split()))


def wire_device(name, gate_channel, strip_channel):
    ring, pads, strips = terminals(name)
    on = nets(name)
    if ring:
        drop(strip_channel, on["b"], ring)
    drop(strip_channel, on["d"], strips[0])
    drop(strip_channel, on["s"], strips[-1])
    if gate_channel:
        drop(gate_channel, on["g"], pads[0])


def pin(net, x, y, wide=False):
    """mcon and via on a kit cell's li1 pin; wide keeps a pin next to a rail clear of it."""
    across, along = (0.32, 0.26) if wide else (0.26, 0.32)
    common.rect(top, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    common.rect(top, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for metal in ("met1", "met2"):
        common.rect(top, metal, x - across / 2, y - along / 2, x + across / 2, y + along / 2)


def logic_pin(net, x, kind, name):
    """A kit cell's pin at x taken up to its track; the three inputs of the nor3 are joined on met1."""
    px, py = PINS[kind][name]
    pin(net, x + px, py, wide=py > 2)
    y = track("c3", net)
    common.rect(top, "met2", x + px - 0.1, py, x + px + 0.1, y)
    common.via_stack(top, x + px, y, "met2", "met3")
    accesses["c3", net].append(x + px)
    if kind == "nor3_1" and name == "A":
        for px, py in [(0.235, 1.19), (0.695, 1.53)]:
            common.rect(top, "mcon", x + px - 0.085, py - 0.085, x + px + 0.085, py + 0.085)
        common.rect(top, "met1", x + 0.09, 1.075, x + 1.76, 1.305)
        common.rect(top, "met1", x + 0.58, 1.075, x + 0.81, 1.675)


def jumper(name):
    """Gate to drain over met2, for a diode-connected device with a long gate."""
    _, pads, strips = terminals(name)
    pad, strip = pads[0], strips[0]
    gate_x = pad[0] + 0.3
    gate_y = (pad[1] + pad[3]) / 2
    strip_x = (strip[0] + strip[2]) / 2
    strip_y = (strip[1] + strip[3]) / 2
    common.via_stack(top, gate_x, gate_y, "met1", "met2")
    common.via_stack(top, strip_x, strip_y, "met1", "met2")
    common.wire(top, "met2", [(gate_x, gate_y), (gate_x, strip_y), (strip_x, strip_y)], width=0.2)


def pfet_group(names, left, upper):
    """Pfets side by side, in one n-well with an n-tap ring on li1 whose outer box starts at left and ends
    at upper. Returns that box."""
    x = left + RING
    for name in names:
        place(name, x + width(name) / 2, upper - RING)
        x += width(name) + PFET_GAP
    lower = upper - RING - max(height(name) for name in names)
    tap = common.draw.TAP_WIDTH
    ring = common.n_tap_ring(top, left + tap, lower - RING_GAP, x - PFET_GAP + RING_GAP, upper - tap)
    common.rect(top, "nwell", ring[0] - NWELL_TAP, ring[1] - NWELL_TAP, ring[2] + NWELL_TAP, ring[3] + NWELL_TAP)
    return ring


def ring_tap(net, x, y, channel):
    """A contact on an n-tap ring of li1, taken to the net's track."""
    common.li1_contact(top, x, y)
    drop(channel, net, (x - 0.145, y - 0.145, x + 0.145, y + 0.145))


# rows, from the kit cells up
X0 = 0.0
channel_y["c3"] = 3.6 + (len(CHANNELS["c3"]) - 1) * PITCH["met3"]
r3_bottom = channel_y["c3"] + 0.6
r3_top = r3_bottom + max(height(name) for name in R3)
channel_y["c2"] = r3_top + 0.4 + (len(CHANNELS["c2"]) - 1) * PITCH["met2"]
r2_top = channel_y["c2"] + 0.4 + max(height(name) for _, names in WELLS for name in names)
channel_y["c1"] = r2_top + 0.6 + (len(CHANNELS["c1"]) - 1) * PITCH["met2"]
r1_bottom = r2_top + HOLE + 1.1 + DNWELL_SPACE + 0.1
r1_top = r1_bottom + max(height(name) + (2 * RING + 2 * NWELL_TAP if name in SHARED else 0) for name in R1)
channel_y["c0"] = r1_top + 0.4 + (len(CHANNELS["c0"]) - 1) * PITCH["met2"]

# isolated p-wells, each around its own devices
x = X0
pwells = {}
for net, names in WELLS:
    left = x
    x += HOLE
    for name in names:
        place(name, x + width(name) / 2, r2_top)
        x += width(name) + GAP
    x += HOLE - GAP
    pwells[net] = (left, r2_top - max(height(name) for name in names) - HOLE, x, r2_top + HOLE)
    x += STRIP
deep, ring = common.deep_nwell(top, list(pwells.values()))

x = X0 - 1
for name in R3:
    place(name, x + width(name) / 2, r3_bottom, flip=True)
    x += width(name) + GAP

# pfets: pass_gate of xpass_off right above that of xtie, the shared n-wells 1.27 um apart
place("xpedestal", X0 + 5.5, r1_top)
pass_left = placed["xtie"].origin[0] + 0.32 - PFET_GAP - width("xpass") - width("xpass_off") / 2 - RING
pass_ring = pfet_group(["xpass", "xpass_off"], pass_left, r1_top - NWELL_TAP)
feed_ring = pfet_group(["xcharge_feed", "xcascode_up"], pass_ring[2] + 2 * NWELL_TAP + 1.27, r1_top - NWELL_TAP)

# wiring of the rows
for name in R1:
    wire_device(name, "c0", "c1")
for _, names in WELLS:
    for name in names:
        if name != "xsw":
            wire_device(name, "c1", "c2")
for name in R3:
    if nets(name)["g"] == nets(name)["d"]:
        jumper(name)
        wire_device(name, None, "c2")
    else:
        wire_device(name, "c3", "c2")

# switch: vin on the outer strips, hold alone on the middle one and out to the left on met3, gate from both ends
ring_box, pads, strips = terminals("xsw")
drop("c2", "well", ring_box)
drop("c2", "vin", strips[2])
drop("c2", "gate", pads[0])
drop("c1", "gate", pads[1])
middle = (strips[0][1] + strips[0][3]) / 2
outer = [(box[0] + box[2]) / 2 for box in (strips[0], strips[2])]
for x in outer:
    stack("vin", x, middle + 1.2, "met1", "met2")
strap("vin", "met2", [(outer[0], middle + 1.2), (outer[1], middle + 1.2)], width=0.2)
hold_x = X0 - 0.8
centre = (strips[1][0] + strips[1][2]) / 2
stack("hold", centre, middle - 1.2, "met1", "met3")
strap("hold", "met3", [(centre, middle - 1.2), (hold_x, middle - 1.2)])

# deep n-well taps, from the gaps between the p-wells up to vdd
gaps = [((first[2] + second[0]) / 2) for first, second in zip(list(pwells.values()), list(pwells.values())[1:])]
for x in [ring[0] + 0.3, gaps[0], ring[2] - 0.3]:
    ring_tap("vdd", x, ring[3] - common.draw.TAP_WIDTH / 2, "c1")
for name, ring_box in [("xpass", pass_ring), ("xcharge_feed", feed_ring)]:
    ring_tap(SHARED[name], placed[name].origin[0] + width(name) / 2 + 0.3, ring_box[1] + 0.145, "c1")

# risers between the channels
riser("hold", hold_x, ["c2", "c1"])
riser("gate", gaps[0] - 0.4, ["c2", "c1"])
riser("gate_low", gaps[0] + 0.4, ["c3", "c1"], "met4")
riser("pass_gate", gaps[1] - 0.4, ["c2", "c1"])
riser("bottom", gaps[1] + 0.4, ["c2", "c1"])
column = placed["xpass_off"].origin[0]
riser("charge_supply", column - 0.19, ["c2", "c1"])
riser("top", column + 0.71, ["c2", "c1"])
riser("gate_sense", placed["xsense"].origin[0] + 1.3, ["c2", "c3"], "met4")
riser("charge_on", column + 2.51, ["c3", "c1"], "met4")
riser("release", X0 - 2.5, ["c3", "c0"], "met4")
riser("pass_gate", column - 1.15, ["c1", "c0"])
riser("gate", column + 1.6, ["c1", "c0"])

# kit cells, each input and output taken up to its track
x = X0 - 1
for kind, wired in LOGIC:
    cell = common.standard_cell(library, f"sky130_fd_sc_hd__{kind}")
    top.add(gdstk.Reference(cell, (x, 0)))
    for name, net in wired.items():
        logic_pin(net, x, kind, name)
    (x0, _), (x1, _) = cell.bounding_box()
    x += x1 - x0 - 0.38
logic_right = x

# boost capacitor: two units turned to face each other, plates joined by a met4 spine, one met3 sheet below
unit = common.mim_cap(library, w=17.5, l=17.5)
capm_left = common.boxes(unit, "capm")[0][0]
sheet = common.boxes(unit, "met3")[0]
strip = max(common.boxes(unit, "met4"), key=lambda box: box[0])
centre = 18.5
caps_y = channel_y["c0"] + 1.6 - sheet[1]
top.add(gdstk.Reference(unit, (centre + 0.8 - capm_left, caps_y)),
        gdstk.Reference(unit, (centre - 0.8 + capm_left, caps_y), rotation=math.pi))
reach = centre + 0.8 - capm_left + sheet[2]
common.rect(top, "met3", 2 * centre - reach, caps_y + sheet[1], reach, caps_y + sheet[3])
common.rect(top, "met4", centre - 1.3, caps_y + sheet[1], centre + 1.3, caps_y + sheet[3])
riser("top", centre, ["c1"], "met4", reach=caps_y + sheet[1] + 1)
right_strip = centre + 0.8 - capm_left + (strip[0] + strip[2]) / 2
riser("bottom", right_strip, ["c1"], "met4", reach=caps_y + sheet[1] + 1)

# pedestal capacitor, turned so that its release strip faces the release riser
pedestal = common.mim_cap(library, w=1.7, l=1.7, wmin=1, lmin=1)
pedestal_y = r1_bottom + 0.3 - common.boxes(pedestal, "met3")[0][1]
top.add(gdstk.Reference(pedestal, (X0 + 1.0, pedestal_y), rotation=math.pi))
plate = min(common.boxes(pedestal, "met4"), key=lambda box: box[0])
release_strip = max(common.boxes(pedestal, "met4"), key=lambda box: box[0])
plate_x = X0 + 1.0 - (plate[0] + plate[2]) / 2
riser("hold", plate_x, ["c1"], "met4", reach=pedestal_y)
strap("release", "met4", [(X0 - 2.5, pedestal_y), (X0 + 1.0 - (release_strip[0] + release_strip[2]) / 2, pedestal_y)])

# cascode gate decoupling, plate on cascode_gate and sheet on vdd
decap = common.mim_cap(library, w=10, l=10)
decap_sheet = common.boxes(decap, "met3")[0]
decap_x = reach + 1.6 - decap_sheet[0]
decap_y = caps_y + sheet[1] - decap_sheet[1]
top.add(gdstk.Reference(decap, (decap_x, decap_y)))
plate_x = decap_x + common.boxes(decap, "capm")[0][0] + 1.0
riser("cascode_gate", plate_x, ["c2", "c1"], "met4", reach=decap_y + 1)
decap_strip = max(common.boxes(decap, "met4"), key=lambda box: box[0])
vdd_x = decap_x + (decap_strip[0] + decap_strip[2]) / 2
riser("vdd", vdd_x, ["c1"], "met4", reach=decap_y + 1)
strap("vdd", "met4", [(vdd_x, ROW_HEIGHT), (vdd_x, track("c1", "vdd"))])
strap("vdd", "met1", [(logic_right, ROW_HEIGHT), (vdd_x, ROW_HEIGHT)], width=0.48)
stack("vdd", vdd_x, ROW_HEIGHT, "met1", "met4")

# guard ring on vss around the block, ports brought out through it
(left, bottom), (right, upper) = top.bounding_box()
outer = common.tap_ring(top, left - 0.6, bottom - 0.6, right + 0.6, upper + 0.6)
edge_left, edge_right = outer[0], outer[2]
for channel, net in [("c2", "vin"), ("c3", "clk"), ("c3", "bias_en")]:
    accesses[channel, net].append(edge_left)
for channel in ("c0", "c2"):
    accesses[channel, "vss"].append(edge_right - 0.145)
    stack("vss", edge_right - 0.145, track(channel, "vss"), "met1", "met2")
strap("vss", "met1", [(edge_left, 0), (edge_right, 0)], width=0.48)
hold_y = track("c2", "hold")
strap("hold", "met3", [(edge_left, hold_y), (hold_x, hold_y)])

# vss shield between the hold and vin tracks, tied to the guard ring
shield_y = track("c2", "shield")
shield_end = max(accesses["c2", "hold"]) + 1.0
common.rect(top, "met2", edge_left, shield_y - TRACK["met2"] / 2, shield_end, shield_y + TRACK["met2"] / 2)
stack("vss", edge_left + 0.145, shield_y, "met1", "met2")
draw_tracks()

for channel, net in [("c2", "vin"), ("c3", "clk"), ("c3", "bias_en")]:
    common.label(top, channel_layer[channel], edge_left + 0.3, track(channel, net), net)
for channel, net in [("c2", "well"), ("c2", "bottom"), ("c2", "discharge"), ("c2", "start_stack"), ("c3", "strobe")]:
    common.label(top, channel_layer[channel], max(accesses[channel, net]), track(channel, net), net)
common.label(top, "met3", edge_left + 0.3, hold_y, "hold")
common.label(top, "met4", vdd_x, ROW_HEIGHT + 2, "vdd")
common.label(top, "met1", edge_left + 0.145, ROW_HEIGHT + 2, "vss")

common.write(library, sys.argv[1])
