import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/opamp.gds"
PNG = ROOT / "doc/opamp_layout.png"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
TEXT = {"met1": (68, 5), "met2": (69, 5)}

# transistors: model, finger width and length (um), drain, gate, source
MOS = {
    "xmb0": ("nfet_01v8", 2, 2, "ibias", "ibias", "vss"),
    "xmb1": ("nfet_01v8", 2, 2, "pbias", "ibias", "vss"),
    "xmb2": ("pfet_01v8_lvt", 8, 2, "pbias", "pbias", "vdd"),
    "xmb3": ("pfet_01v8_lvt", 8, 2, "nbias", "pbias", "vdd"),
    "xmb4": ("nfet_01v8", 8, 1, "nbias", "nbias", "vss"),
    "xmb5": ("pfet_01v8_lvt", 8, 2, "vbc", "pbias", "vdd"),
    "xmb6": ("nfet_01v8_lvt", 12, 1, "vq", "vq", "tail"),
    "xm1": ("nfet_01v8_lvt", 12, 1, "s1", "inp", "tail"),
    "xm2": ("nfet_01v8_lvt", 12, 1, "s2", "inn", "tail"),
    "xm1c": ("nfet_01v8_lvt", 12, 1, "d1", "vbc", "s1"),
    "xm2c": ("nfet_01v8_lvt", 12, 1, "d2", "vbc", "s2"),
    "xm5": ("nfet_01v8", 8, 1, "tail", "nbias", "vss"),
    "xm3a": ("pfet_01v8_lvt", 12, 2, "d1", "pbias", "vdd"),
    "xm4a": ("pfet_01v8_lvt", 12, 2, "d2", "pbias", "vdd"),
    "xm3b": ("pfet_01v8_lvt", 4, 1, "d1", "ctrlg", "vdd"),
    "xm4b": ("pfet_01v8_lvt", 4, 1, "d2", "ctrlg", "vdd"),
    "xm6": ("pfet_01v8_lvt", 12, 1, "outp", "d1", "vdd"),
    "xm7": ("pfet_01v8_lvt", 12, 1, "outn", "d2", "vdd"),
    "xm8": ("nfet_01v8", 8, 1, "outp", "nbias", "vss"),
    "xm9": ("nfet_01v8", 8, 1, "outn", "nbias", "vss"),
    "xmc1": ("nfet_01v8_lvt", 6, 1, "ctrl", "cms", "ctail"),
    "xmc2": ("nfet_01v8_lvt", 6, 1, "cdump", "vcm", "ctail"),
    "xmc3": ("pfet_01v8_lvt", 8, 1, "ctrl", "ctrl", "vdd"),
    "xmc4": ("pfet_01v8_lvt", 8, 1, "cdump", "cdump", "vdd"),
    "xmc5": ("nfet_01v8", 8, 1, "ctail", "nbias", "vss"),
    "dummy_n12": ("nfet_01v8_lvt", 12, 1, "vss", "vss", "vss"),
    "dummy_n6": ("nfet_01v8_lvt", 6, 1, "vss", "vss", "vss"),
    "dummy_p12": ("pfet_01v8_lvt", 12, 2, "vdd", "vdd", "vdd"),
}

# res_high_po_0p35: top net, bottom net, length (um), stripes in series
RES = {
    "xrbc": ("vbc", "vq", 19, 2),
    "xrzp": ("d1", "zp", 2.2, 1),
    "xrzn": ("d2", "zn", 2.2, 1),
    "xrctl": ("ctrl", "ctrlg", 1, 1),
    "dummy_sense": ("vss", "vss", 12.25, 1),
    "dummy_small": ("vss", "vss", 2.2, 1),
}
for side, output in (("p", "outp"), ("n", "outn")):
    chain = [output] + [f"s{side}{k}" for k in range(1, 10)] + ["cms"]
    for k in range(1, 11):
        RES[f"xrs{side}{k}"] = (chain[k - 1], chain[k], 49, 4)

# cap_mim_m3_1: top plate, bottom plate, side (um)
MIM = {
    "xcsp": ("cms", "outp", 8),
    "xccp": ("zp", "outp", 27.2),
    "xccn": ("zn", "outn", 27.2),
    "xcsn": ("cms", "outn", 8),
}

# placement and matching
# Each island is one diffusion: the net at its left end, then its fingers from left to right.
# Input pair and cascodes: one row d1 [1c 1 | 2 2c | 2c 2 | 1 1c] d1, common centroid (ABBA) with
# lvt dummies on both sides, so the stacked input and cascode fingers share their gradients.
# PMOS loads xm3a/xm4a: ABBA with dummies; xm3b/xm4b: mirrored pair sharing its vdd source.
# CMFB pair xmc1/xmc2: ABBA with dummies. xm8/xm9 and xm6/xm7 sit symmetrically about the pairs,
# and the PMOS row is shifted to put the loads over the input pair.
# Dummies are diffusions of their own with every terminal on the supply, so LVS drops them.
INPUT = ["xm1c", "xm1", "xm2", "xm2c", "xm2c", "xm2", "xm1", "xm1c"]
LOADS = ["xm3a", "xm4a", "xm4a", "xm3a"]
NMOS_ROW = [
    ("ibias", ["xmb0", "xmb1"]),
    ("nbias", ["xmb4", "xmc5", "xmc5"]),
    ("vss", ["dummy_n6"]),
    ("ctrl", ["xmc1", "xmc2", "xmc2", "xmc1"]),
    ("vss", ["dummy_n6"]),
    ("vss", ["xm8"] * 4),
    ("vss", ["dummy_n12"]),
    ("d1", INPUT),
    ("vss", ["dummy_n12"]),
    ("vss", ["xm9"] * 4),
    ("vss", ["xm5"] * 5),
    ("tail", ["xmb6"]),
]
PMOS_ROW = [
    ("pbias", ["xmb2", "xmb3", "xmb3", "xmb5", "xmb5", "xmb2"]),
    ("ctrl", ["xmc3", "xmc4"]),
    ("d1", ["xm3b", "xm4b"]),
    ("vdd", ["xm6"] * 4),
    ("vdd", ["dummy_p12"]),
    ("d1", LOADS),
    ("vdd", ["dummy_p12"]),
    ("vdd", ["xm7"] * 4),
]
# Sense resistors: 4 stripes for each 49 um unit, the two chains in ABBA order (outp, outn, outn,
# outp) between dummies. Miller resistors are a mirrored pair between dummies.
SENSE_ARRAY = (["dummy_sense"] + [f"xrsp{k}" for k in range(1, 6)] + [f"xrsn{k}" for k in range(1, 11)]
               + [f"xrsp{k}" for k in range(6, 11)] + ["dummy_sense"])
SMALL_ARRAY = ["dummy_small", "xrzp", "xrzn", "dummy_small", "xrbc", "xrctl", "dummy_small"]
MIM_ROW = ["xcsp", "xccp", "xccn", "xcsn"]

# routing channel between the rows: one met2 track for each group of nets, from the bottom up
# Drops from below (NMOS, resistors) are met1 and drops from above (PMOS, MIMs) are met3, so they never meet.
TRACKS = [
    ["ibias", "s1", "vq"], ["ctail", "s2", "zp"], ["cdump", "inp", "sp5"], ["vcm", "inn", "zn"], ["tail"],
    ["nbias"], ["cms"], ["pbias"], ["ctrl"], ["ctrlg"], ["vbc"], ["d1"], ["d2"], ["outp"], ["outn"],
]
PROBES = ["ctrl", "ctrlg", "tail"]

# rules and pitches (nm)
SD = 340
GAP = 1200
RING = 410
TRACK_PITCH = 600
RES_PITCH = 830
SMALL_PITCH = 2000
VIAS = {"via1": (150, ("met1", 55, 85), ("met2", 55, 85)),
        "via2": (200, ("met2", 40, 85), ("met3", 65, 85)),
        "via3": (200, ("met3", 60, 90), ("met4", 65, 90))}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("opamp")
drops = []


def nm(value):
    return round(value * 1000)


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cuts(layer, x0, y0, x1, y1, size, space):
    count_x = max(1, (x1 - x0 + space) // (size + space))
    count_y = max(1, (y1 - y0 + space) // (size + space))
    left = x0 + ((x1 - x0 - count_x * size - (count_x - 1) * space) // 10) * 5
    bottom = y0 + ((y1 - y0 - count_y * size - (count_y - 1) * space) // 10) * 5
    for i in range(count_x):
        for j in range(count_y):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(layer, x, y, x + size, y + size)


def via(kind, x, y, pads=("met1", "met2", "met3", "met4")):
    size, *metals = VIAS[kind]
    half = size // 2
    box(kind, x - half, y - half, x + half, y + half)
    for metal, across, along in metals:
        if metal in pads:
            box(metal, x - half - across, y - half - along, x + half + across, y + half + along)


def contact_column(centre, y0, y1):
    cuts("licon", centre - 85, y0 + 130, centre + 85, y1 - 130, 170, 170)
    box("li", centre - 85, y0 + 50, centre + 85, y1 - 50)
    cuts("mcon", centre - 85, y0 + 130, centre + 85, y1 - 130, 170, 190)
    box("met1", centre - 130, y0 + 70, centre + 130, y1 - 70)


def gate_head(x0, x1, edge, facing):
    """Poly contact beyond the diffusion edge, facing +1 (up) or -1 (down); returns the met1 pad's far end."""
    near, far = edge + facing * 250, edge + facing * 420
    box("poly", x0, edge, x1, edge + facing * 500)
    cuts("licon", x0 + 80, min(near, far), x1 - 80, max(near, far), 170, 170)
    box("li", x0, near, x1, far)
    centre = (x0 + x1) // 2
    box("mcon", centre - 85, near, centre + 85, far)
    box("met1", centre - 130, near - facing * 60, centre + 130, far + facing * 60)
    box("npc", x0 - SD // 2, edge + facing * 150, x1 + SD // 2, edge + facing * 520)
    return near - facing * 60


def island(x, edge, facing, start, fingers, supply, rail, style):
    """One diffusion of fingers from x, its channel-side edge at edge; returns its right end."""
    model, width, length = MOS[fingers[0]][:3]
    width, length = nm(width), nm(length)
    assert all(MOS[name][:3] == MOS[fingers[0]][:3] for name in fingers)
    back = edge - facing * width
    right = x + SD + len(fingers) * (length + SD)
    box("diff", x, edge, right, back)
    if model.endswith("lvt"):
        box("lvtn", x - 250, edge + facing * 250, right + 250, back - facing * 250)

    nets = [start]
    for name in fingers:
        drain, _, source = MOS[name][3:]
        assert nets[-1] in (drain, source), f"{name} does not continue {nets[-1]}"
        nets.append(source if nets[-1] == drain else drain)

    low, high = min(edge, back), max(edge, back)
    for k, net in enumerate(nets):
        centre = x + SD // 2 + k * (length + SD)
        contact_column(centre, low, high)
        if net == supply:
            box("met1", centre - 130, (low + high) // 2, centre + 130, rail)
        else:
            drops.append((net, centre, (low + high) // 2, style))

    for k, name in enumerate(fingers):
        gate = MOS[name][4]
        x0 = x + SD + k * (length + SD)
        side, direction = (back, -facing) if gate == supply else (edge, facing)
        box("poly", x0, edge + facing * 150, x0 + length, back - facing * 150)
        pad = gate_head(x0, x0 + length, side, direction)
        if gate == supply:
            box("met1", x0 + length // 2 - 130, pad, x0 + length // 2 + 130, rail)
        else:
            drops.append((gate, x0 + length // 2, pad, style))
    return right


def ring(x0, y0, x1, y1, implant, rail_side):
    """Tap ring outside the box, with its met1 rail on the top or bottom side; returns the rail's centre."""
    for sx0, sy0, sx1, sy1 in ((x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
                               (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)):
        box("tap", sx0, sy0, sx1, sy1)
        box("li", sx0, sy0, sx1, sy1)
        box(implant, sx0 - 125, sy0 - 125, sx1 + 125, sy1 + 125)
    cuts("licon", x0 - RING + 120, y0 - RING + 120, x1 + RING - 120, y0 - 120, 170, 170)
    cuts("licon", x0 - RING + 120, y1 + 120, x1 + RING - 120, y1 + RING - 120, 170, 170)
    cuts("licon", x0 - RING + 120, y0 + 60, x0 - 120, y1 - 60, 170, 170)
    cuts("licon", x1 + 120, y0 + 60, x1 + RING - 120, y1 - 60, 170, 170)
    rail_y0, rail_y1 = (y0 - RING, y0) if rail_side < 0 else (y1, y1 + RING)
    cuts("mcon", x0 - RING + 120, rail_y0 + 120, x1 + RING - 120, rail_y1 - 120, 170, 190)
    box("met1", x0 - RING, rail_y0 - 300 * (rail_side < 0), x1 + RING, rail_y1 + 300 * (rail_side > 0))
    return (rail_y0 + rail_y1) // 2


def stripes(names, x, top_y, pitch, floor):
    """A res_high_po_0p35 array from x with its poly tops at top_y; dummies are tied to the ring at floor."""
    heads = []
    for name in names:
        upper, lower, length, count = RES[name]
        body = nm(length / count)
        nets = [upper] + [f"{name}.{k}" for k in range(1, count)] + [lower]
        for k in range(count):
            heads.append((x, body, *((nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k]))))
            x += pitch

    bottom = min(top_y - 4160 - body for _, body, _, _ in heads)
    for n, (centre, body, upper, lower) in enumerate(heads):
        box("poly", centre - 175, top_y, centre + 175, top_y - 4160 - body)
        box("polyres", centre - 175, top_y - 2080, centre + 175, top_y - 2080 - body)
        for end, low, high, net in ((2, top_y - 2080, top_y - 80, upper), (3, top_y - 4080 - body, top_y - 2080 - body, lower)):
            box("licon", centre - 95, low, centre + 95, high)
            box("li", centre - 175, low - 80, centre + 175, high + 80)
            joined = [other for other in (n - 1, n + 1) if 0 <= other < len(heads) and heads[other][end] == net]
            for other in joined:
                box("li", centre, low - 80, heads[other][0], high + 80)
            if net == "vss":
                box("li", centre - 175, high, centre + 175, top_y + 1000) if end == 2 else box("li", centre - 175, low, centre + 175, floor)
            elif not joined:
                cuts("mcon", centre - 85, low + 100, centre + 85, high - 100, 170, 190)
                box("met1", centre - 130, low + 40, centre + 130, high - 40)
                if end == 2:
                    drops.append((net, centre, high - 40, "met1"))
                else:
                    # the lower end returns beside its stripe, towards the neighbouring dummy
                    turn = centre - pitch // 2 if n > 0 and heads[n - 1][2] == "vss" else centre + pitch // 2
                    middle = (low + high) // 2
                    box("met1", centre, middle - 130, turn, middle + 130)
                    box("met1", turn - 130, middle - 130, turn + 130, top_y - 80)
                    drops.append((net, turn, top_y - 80, "met1"))

    first, last = heads[0][0], heads[-1][0]
    for layer, grow_x, grow_y in (("rpm", 635, 200), ("psdm", 635, 200), ("npc", 270, 95)):
        box(layer, first - grow_x, top_y + grow_y, last + grow_x, bottom - grow_y)
    return last


def array_depth(names):
    return 4160 + max(nm(RES[name][2] / RES[name][3]) for name in names)


def mim(name, x0, y0):
    """A MIM whose bottom plate stub and top plate lead hang down to the channel; returns the area for its plate vias."""
    plate, lower, side = MIM[name]
    side = nm(side)
    x1, y1 = x0 + side, y0 + side
    box("capm", x0, y0, x1, y1)
    box("met3", x0 - 200, y0 - 200, x1 + 200, y1 + 200)
    box("met4", x0 + 150, y0 + 150, x1 - 150, y1 - 150)
    stub = x0 + side // 4
    box("met3", stub - 300, y0 - 200, stub + 300, y0 - 400)
    drops.append((lower, stub, y0 - 300, "met3"))

    # The top plate lead lands on met3 1.4 um below the plate, outside the bottom plate spacing (capm.2b).
    lead = x1 - side // 4
    box("met4", lead - 500, y0 + 1000, lead + 500, y0 - 2400)
    box("met3", lead - 400, y0 - 2400, lead + 400, y0 - 1600)
    cuts("via3", lead - 310, y0 - 2310, lead + 310, y0 - 1690, 200, 200)
    drops.append((plate, lead, y0 - 2000, "met3"))
    return x0 + 300, y0 + 300, x1 - 300, y1 - 300


def plate_vias(area):
    cuts("via3", *area, 200, 600)


def island_length(fingers):
    return SD + len(fingers) * (nm(MOS[fingers[0]][2]) + SD)


def row_length(row):
    return sum(island_length(fingers) for _, fingers in row) + GAP * (len(row) - 1)


def middle(row, fingers):
    index = [island[1] for island in row].index(fingers)
    return row_length(row[:index]) + GAP * (index > 0) + island_length(fingers) // 2


def label(text, layer, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, x, y))


# lower half: NMOS row and resistor arrays inside one p-tap ring
nmos_left, nmos_right = 2000, 2000 + row_length(NMOS_ROW)
nmos_bottom = -2000 - max(nm(MOS[fingers[0]][1]) for _, fingers in NMOS_ROW)
sense_left = nmos_right + 2000
small_left = sense_left + sum(RES[name][3] for name in SENSE_ARRAY) * RES_PITCH + 2200
small_right = small_left + (sum(RES[name][3] for name in SMALL_ARRAY) - 1) * SMALL_PITCH
floor = min(nmos_bottom - 1500, -2000 - array_depth(SENSE_ARRAY) - 1200, -2000 - array_depth(SMALL_ARRAY) - 1200)
vss_rail = ring(1000, floor, small_right + 2000, -1000, "psdm", -1)

x = nmos_left
for start, fingers in NMOS_ROW:
    x = island(x, -2000, 1, start, fingers, "vss", vss_rail, "met1") + GAP
box("nsdm", nmos_left - 125, -2000 + 125, nmos_right + 125, nmos_bottom - 125)
stripes(SENSE_ARRAY, sense_left, -2000, RES_PITCH, floor)
stripes(SMALL_ARRAY, small_left, -2000, SMALL_PITCH, floor)

# channel
track_y = {net: 500 + k * TRACK_PITCH for k, group in enumerate(TRACKS) for net in group}
channel_top = 500 + (len(TRACKS) - 1) * TRACK_PITCH + 400

# upper half: PMOS row in its n-well ring, MIMs beside it
pmos_left = nmos_left + middle(NMOS_ROW, INPUT) - middle(PMOS_ROW, LOADS)
pmos_right = pmos_left + row_length(PMOS_ROW)
pmos_edge = channel_top + 2200
pmos_top = pmos_edge + max(nm(MOS[fingers[0]][1]) for _, fingers in PMOS_ROW)
stack_y = channel_top + 1000
vdd_rail = ring(pmos_left - 1000, channel_top + RING, pmos_right + 1000, pmos_top + 1500, "nsdm", 1)
box("nwell", pmos_left - 1000 - RING - 200, channel_top - 200, pmos_right + 1000 + RING + 200, pmos_top + 1500 + RING + 200)
x = pmos_left
for start, fingers in PMOS_ROW:
    x = island(x, pmos_edge, -1, start, fingers, "vdd", vdd_rail, "stack") + GAP
box("psdm", pmos_left - 125, pmos_edge - 125, pmos_right + 125, pmos_top + 125)

plates = {}
x = pmos_right + 1000 + RING + 200 + 2500
for name in MIM_ROW:
    plates[name] = mim(name, x, channel_top + 3000)
    x += nm(MIM[name][2]) + 2000

# top plate vias, one line for each MIM
plate_vias(plates["xcsp"])
plate_vias(plates["xccp"])
plate_vias(plates["xccn"])
plate_vias(plates["xcsn"])

# drops onto the tracks
# A via on a track gets no met2 pad, since the track encloses it and two close pads would leave a notch.
spans = {}
for net, x, y, style in drops:
    level = track_y[net]
    if style == "met1":
        box("met1", x - 130, y, x + 130, level)
        via("via1", x, level, ["met1"])
    elif style == "stack":
        box("met1", x - 130, y, x + 130, stack_y)
        via("via1", x, stack_y)
        via("via2", x, stack_y)
        box("met3", x - 165, stack_y, x + 165, level)
        via("via2", x, level, ["met3"])
    else:
        box("met3", x - 300, y, x + 300, level)
        via("via2", x, level, ["met3"])
    low, high = spans.get(net, (x, x))
    spans[net] = min(low, x), max(high, x)
for group in TRACKS:
    ends = sorted(spans[net] for net in group)
    assert all(left[1] + 1200 < right[0] for left, right in zip(ends, ends[1:])), f"track {group} overlaps"
    for net in group:
        box("met2", spans[net][0] - 300, track_y[net] - 150, spans[net][1] + 300, track_y[net] + 150)

# labels
for net in ["inp", "inn", "outp", "outn", "vcm", "ibias"] + PROBES:
    label(net, "met2", spans[net][0], track_y[net])
label("vdd", "met1", pmos_left - 1000, vdd_rail)
label("vss", "met1", 1000, vss_rail)

GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))

# picture for the documents, implants and cuts hidden
view = lay.LayoutView()
view.load_layout(str(GDS))
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
if properties.exists():
    view.load_layer_props(str(properties))
shown = {"nwell", "diff", "tap", "poly", "li", "met1", "met2", "met3", "met4", "capm", "rpm"}
for entry in view.each_layer():
    entry.visible = any((entry.source_layer, entry.source_datatype) == LAYERS[name] for name in shown)
view.max_hier()
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), 1600, 700)
