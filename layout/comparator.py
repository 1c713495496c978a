from primitives import GAP, RING, SD, Canvas, nm

# transistors: model, finger width and length (um), drain, gate, source
MOS = {
    "xmb": ("nfet_01v8", 2, 2, "ibias", "ibias", "vss"),
    "xmc": ("nfet_01v8", 2, 2, "pb", "ibias", "vss"),
    "xmnb": ("nfet_01v8", 10, 1, "nb", "nb", "vss"),
    "xmt": ("nfet_01v8", 10, 1, "tail", "nb", "vss"),
    "xm1": ("nfet_01v8_lvt", 2, 0.5, "outa", "gp", "tail"),
    "xm2": ("nfet_01v8_lvt", 2, 0.5, "outb", "gn", "tail"),
    "xm9": ("nfet_01v8", 1, 0.5, "mir", "mir", "vss"),
    "xm10": ("nfet_01v8", 1, 0.5, "out", "mir", "vss"),
    "xsph": ("nfet_01v8", 1, 0.15, "fbp", "y", "vrefl"),
    "xspl": ("nfet_01v8", 1, 0.15, "fbp", "yb", "vss"),
    "xsnl": ("nfet_01v8", 1, 0.15, "fbn", "y", "vss"),
    "xsnh": ("nfet_01v8", 1, 0.15, "fbn", "yb", "vrefl"),
    "xi1n": ("nfet_01v8", 0.5, 0.15, "sp", "out", "vss"),
    "xi2n": ("nfet_01v8", 1, 0.15, "sn", "sp", "vss"),
    "xi3n": ("nfet_01v8", 2, 0.15, "y", "sn", "vss"),
    "xi4n": ("nfet_01v8", 2, 0.15, "yb", "sp", "vss"),
    "xmpb": ("pfet_01v8_lvt", 2, 1, "pb", "pb", "vdd"),
    "xmpc": ("pfet_01v8_lvt", 2, 1, "nb", "pb", "vdd"),
    "xm3": ("pfet_01v8_lvt", 2, 0.5, "outa", "outa", "vdd"),
    "xm4": ("pfet_01v8_lvt", 2, 0.5, "outb", "outb", "vdd"),
    "xm5": ("pfet_01v8_lvt", 1.5, 0.5, "outa", "outb", "vdd"),
    "xm6": ("pfet_01v8_lvt", 1.5, 0.5, "outb", "outa", "vdd"),
    "xm7": ("pfet_01v8_lvt", 2, 0.5, "mir", "outa", "vdd"),
    "xm8": ("pfet_01v8_lvt", 2, 0.5, "out", "outb", "vdd"),
    "xi1p": ("pfet_01v8", 1, 0.15, "sp", "out", "vdd"),
    "xi2p": ("pfet_01v8", 2, 0.15, "sn", "sp", "vdd"),
    "xi3p": ("pfet_01v8", 4, 0.15, "y", "sn", "vdd"),
    "xi4p": ("pfet_01v8", 4, 0.15, "yb", "sp", "vdd"),
    "dummy_n": ("nfet_01v8_lvt", 2, 0.5, "vss", "vss", "vss"),
    "dummy_p": ("pfet_01v8_lvt", 2, 0.5, "vdd", "vdd", "vdd"),
}

# hysteresis network, res_high_po_0p35: left top net, right top net, length (um), two 25 um stripes
# Units sit in the order p n n p p n n p p | n n p p n n p p n, so each side is the mirror of the
# other and each rin lies beside the centroid of its rf units. Pairs of one side share an li joint at
# the top, and the other links run on tracks above the array.
UNITS = [
    ("xrfp5", "fp5", "fp4"), ("xrfn4", "fn4", "fn3"), ("xrfn3", "fn3", "fn2"), ("xrfp6", "fp5", "fp6"),
    ("xrfp7", "fp6", "fp7"), ("xrfn2", "fn2", "fn1"), ("xrfn1", "fn1", "gn"), ("xrfp8", "fp7", "fbp"),
    ("xrinp", "gp", "inp"), ("xrinn", "inn", "gn"), ("xrfn8", "fbn", "fn7"), ("xrfp1", "gp", "fp1"),
    ("xrfp2", "fp1", "fp2"), ("xrfn7", "fn7", "fn6"), ("xrfn6", "fn6", "fn5"), ("xrfp3", "fp2", "fp3"),
    ("xrfp4", "fp3", "fp4"), ("xrfn5", "fn4", "fn5"),
]
RES = {name: (left, right, 50, 2) for name, left, right in UNITS}
RES["dummy"] = ("vss", "vss", 25, 1)
ARRAY = ["dummy"] + [name for name, _, _ in UNITS] + ["dummy"]
LINKS = [["fp4"], ["fn4"], ["fp5", "fp7", "fn7", "fn5"], ["fn2", "fp2"]]

# placement and matching
# Input pair: tail [1 1 2 2] tail and tail [2 2 1 1] tail, common centroid between lvt dummies,
# so that outa and outb have two shared drain contacts each.
# Cross-coupled pair [5 6 6 5] and diode loads [4 3 3 4]: interdigitated, each symmetric about its
# centre, between dummies right over the input pair.
# Output stage: [7 8 8 7] above and mir [9 10 10 9] mir below, beside the loads and the pair, with
# the first inverter next to it, so outa, outb, mir and out stay within the preamp's own columns.
# Tail mirror: [t t nb nb t t] with the diode at the centre, on the far side of the pair.
# Level switches: [sph][spl] [snl][snh] next to the array, the n half the mirror of the p half with
# y and yb exchanged.
# Dummies are diffusions of their own with every terminal on the supply, so LVS drops them.
# The 0.15 um devices have their gate contact beside the diffusion, which keeps the drops apart.
ASIDE = {"xsph", "xspl", "xsnl", "xsnh", "xi1n", "xi2n", "xi3n", "xi4n", "xi1p", "xi2p", "xi3p", "xi4p"}
PAIR_A = ["xm1", "xm1", "xm2", "xm2"]
PAIR_B = ["xm2", "xm2", "xm1", "xm1"]
NMOS_ROW = [
    ("ibias", ["xmb", "xmc"]),
    ("vss", ["xmt", "xmt", "xmnb", "xmnb", "xmt", "xmt"]),
    ("vss", ["dummy_n"]), ("tail", PAIR_A), ("tail", PAIR_B), ("vss", ["dummy_n"]),
    ("mir", ["xm9", "xm10", "xm10", "xm9"]),
    ("sp", ["xi1n"]), ("sn", ["xi2n"]), ("y", ["xi3n"]), ("yb", ["xi4n"]),
    ("vrefl", ["xsph"]), ("fbp", ["xspl"]), ("vss", ["xsnl"]), ("fbn", ["xsnh"]),
]
PMOS_ROW = [
    ("pb", ["xmpb", "xmpc"]),
    ("vdd", ["dummy_p"]), ("outa", ["xm5", "xm6", "xm6", "xm5"]), ("outb", ["xm4", "xm3", "xm3", "xm4"]),
    ("vdd", ["dummy_p"]),
    ("mir", ["xm7", "xm8", "xm8", "xm7"]),
    ("sp", ["xi1p"]), ("sn", ["xi2p"]), ("y", ["xi3p"]), ("yb", ["xi4p"]),
]

# Each PMOS contact of the preamp and of the inverters lies over an NMOS contact of its own net,
# and the two drops meet in one straight met1 wire across the channel. The input pair and the
# preamp's PMOS devices have their gate heads on the far side of their rows, so gp, gn and tail run
# under the NMOS row and outa and outb over the PMOS row, and no gate drop lies beside a preamp drain.
# The preamp's PMOS sources meet a met2 bar below the row, which reaches the rail through the
# dummies, because vdd straps beside the drops of outa and outb above the row loaded them most.
# The cross-coupled pair shares its back edge with the loads, which keeps its drops short.
BAR = {"xm3", "xm4", "xm5", "xm6", "xm7", "xm8"}
CORE = {"xm3", "xm4", "xm5", "xm6", "xm7", "xm8", "dummy_p", "xi1p", "xi2p", "xi3p", "xi4p"}
FAR = {"gp", "gn", "outa", "outb"}

# routing channel: one met2 track for each group of nets, from the bottom up
# Nets whose spans do not meet share a track. gp and gn lie three tracks apart, because coupling
# between them slows the comparator, and each has its own feedback node on the track below.
# sp and sn are kept apart for the same reason, sp beside gp, which it follows.
TRACKS = [
    ["ibias", "mir", "sp", "fbp"], ["pb", "gp"], ["nb"], ["vrefl"], ["out", "fbn"], ["gn"], ["sn"],
    ["yb", "inp"], ["y", "inn"],
]

# The input pair lies one contact pitch west of its loads, so that its drains lie under theirs.
# The east contact of each PMOS island then has no partner and rises straight to its track. The
# gap east of the pair's dummy, where gp and gn rise, takes the pitch back.
PITCH = nm(MOS["xm1"][2]) + SD
PAIR = NMOS_ROW.index(("tail", PAIR_A))
SHIFT = {PAIR: -PITCH, PAIR + 3: PITCH}

# tracks under the NMOS row and over the PMOS row, from the bottom up
# outb takes the lower track, because it drives y's falling edge through xm8, the slower edge at
# the ss corners.
UNDER = [["gn"], ["tail"], ["gp"]]
OVER = [["outb"], ["outa"]]

# The tracks start over the p-tap ring and end just below the n-well ring, close to both rows.
BASE = -1000
TRACK_PITCH = 600
RES_PITCH = 830

cell = Canvas("comparator", MOS, RES)


def route(tracks, base, pitch, *args, until=None):
    taken = [drop for drop in cell.drops if drop[0] in sum(tracks, []) and (until is None or drop[1] < until)]
    drops = cell.drops
    cell.drops = taken
    result = cell.channel(tracks, base, pitch, *args)
    cell.drops = [drop for drop in drops if drop not in taken]
    return result


def levels(tracks, base):
    return {net: base + k * TRACK_PITCH for k, group in enumerate(tracks) for net in group}


def place(row, x, edge, facing, supply, rail, style, core_style=None, shift={}, bar=None):
    for k, (start, fingers) in enumerate(row):
        x += shift.get(k, 0)
        kind = core_style if fingers[0] in CORE and core_style else style
        if fingers[0] in ASIDE:
            x = cell.short_finger(x, edge, facing, start, fingers[0], supply, rail, kind) + GAP
        elif fingers[0] in BAR and bar:
            inset = nm(MOS["xm3"][1]) - nm(MOS[fingers[0]][1])
            x = cell.island(x, edge - facing * inset, facing, start, fingers, supply, bar, kind, FAR) + GAP
        else:
            x = cell.island(x, edge, facing, start, fingers, supply, rail, kind, FAR) + GAP


# NMOS row in its p-tap ring, with room for the risers at its east end
nmos_left, nmos_right = 2000, 2000 + cell.row_length(NMOS_ROW)
nmos_bottom = -2000 - max(nm(MOS[fingers[0]][1]) for _, fingers in NMOS_ROW)
floor = nmos_bottom - 1500
vss_rail = cell.ring(1000, floor, nmos_right + 3400, -1000, "psdm", -1)
place(NMOS_ROW, nmos_left, -2000, 1, "vss", vss_rail, "met1", shift=SHIFT)
cell.box("nsdm", nmos_left - 125, -2000 + 125, nmos_right + 125, nmos_bottom - 125)

# channel
channel_top = BASE + (len(TRACKS) - 1) * TRACK_PITCH

# PMOS row in its n-well ring, each island of the preamp over its NMOS partner
dummy = nmos_left + cell.row_length(NMOS_ROW[:2]) + GAP
pmos_left = dummy - cell.island_length(PMOS_ROW[0][1]) - GAP
pmos_right = pmos_left + cell.row_length(PMOS_ROW)
pmos_edge = channel_top + 1500
pmos_top = pmos_edge + max(nm(MOS[fingers[0]][1]) for _, fingers in PMOS_ROW)
stack_y = pmos_edge - 900
ring_bottom = pmos_edge - 740
vdd_rail = cell.ring(pmos_left - 1000, ring_bottom, pmos_right + 1000, pmos_top + 1500, "nsdm", 1)
cell.box("nwell", pmos_left - 1000 - RING - 200, ring_bottom - RING - 200, pmos_right + 1000 + RING + 200, pmos_top + 1500 + RING + 200)
bar_y = pmos_edge - 370
place(PMOS_ROW, pmos_left, pmos_edge, -1, "vdd", vdd_rail, "stack", "met1", bar=bar_y)
cell.box("psdm", pmos_left - 125, pmos_edge - 125, pmos_right + 125, pmos_top + 125)

# vdd bar, on the sources' straps and down from the dummies' straps to the rail
bar_end = pmos_left + cell.row_length(PMOS_ROW[:6])
sources = {x for x, rail in cell.straps if rail == bar_y}
dummies = {x for x, rail in cell.straps if rail == vdd_rail and dummy < x < bar_end}
for x in dummies:
    cell.box("met1", x - 130, bar_y, x + 130, pmos_edge + 500)
for x in sources | dummies:
    cell.via("via1", x, bar_y, ["met1"])
cell.box("met2", min(sources | dummies) - 300, bar_y - 150, max(sources | dummies) + 300, bar_y + 150)

# hysteresis array in a p-tap ring of its own, as tall as the cell
array_left = max(nmos_right + 2400, pmos_right) + 1000 + 2 * RING + 1000 + 2000
array_right = array_left + (sum(RES[name][3] for name in ARRAY) - 1) * RES_PITCH
array_top = floor + 1200 + cell.array_depth(ARRAY)
cell.ring(array_left - 2000, floor, array_right + 2000, array_top + 1000, "psdm", -1)
cell.box("met1", nmos_right + 3400, vss_rail - 505, array_left - 2000, vss_rail + 205)
cell.stripes(ARRAY, array_left, array_top, RES_PITCH, floor)

# links of the array on their own tracks above it
route(LINKS, array_top + 2200, TRACK_PITCH)

# gp, gn and tail under the input pair, gp and gn rising into the channel east of its dummy
pair_back = -2000 - nm(MOS["xm1"][1])
under_base = pair_back - 1100 - (len(UNDER) - 1) * TRACK_PITCH
under, above = levels(UNDER, under_base), levels(TRACKS, BASE)
gap = nmos_left + cell.row_length(NMOS_ROW[:6]) - PITCH + (GAP + PITCH) // 2
rises = (("gn", gap - 250 - PITCH // 2), ("gp", gap + 250 + PITCH // 2))
for net, x in rises:
    cell.drops.append((net, x, above[net], "met1"))
route(UNDER, under_base, TRACK_PITCH, until=gap + GAP)
for net, x in rises:
    cell.drops.append((net, x, under[net], "met1"))

# preamp outputs over the PMOS row
route(OVER, pmos_edge + nm(MOS["xm3"][1]) + 800, 2 * TRACK_PITCH)

# drops onto the tracks
# inp and inn run from the same stripe to the east edge, ibias to the west edge, and y, yb and
# vrefl to their risers beyond the switches.
inputs = min(x for net, x, _, _ in cell.drops if net == "inp")
east = array_right + 2000 + RING
west = 1000 - RING - 125 + 300
risers = {"vrefl": nmos_right + 600, "y": nmos_right + 1400, "yb": nmos_right + 2200}
reach = {"inp": (inputs, east), "inn": (inputs, east), "ibias": (west, west)}
reach.update({net: (x, x) for net, x in risers.items()})
track_y, spans = route(TRACKS, BASE, TRACK_PITCH, stack_y, reach)

# y leaves at the top, yb and vrefl at the bottom
bounds = cell.top.bbox()
for net, x in risers.items():
    cell.via("via2", x, track_y[net], ["met3"])
    cell.box("met3", x - 165, track_y[net], x + 165, bounds.top if net == "y" else bounds.bottom)

# rails out to the west edge
cell.box("met1", bounds.left, vdd_rail - RING // 2, pmos_left - 1000, vdd_rail + RING // 2 + 300)
cell.box("met1", bounds.left, vss_rail - RING // 2 - 300, 1000, vss_rail + RING // 2)

# labels
cell.label("vdd", "met1", bounds.left + 200, vdd_rail)
cell.label("vss", "met1", bounds.left + 200, vss_rail)
cell.label("y", "met3", risers["y"], bounds.top - 200)
cell.label("yb", "met3", risers["yb"], bounds.bottom + 200)
cell.label("vrefl", "met3", risers["vrefl"], bounds.bottom + 200)
cell.label("inp", "met2", east - 200, track_y["inp"])
cell.label("inn", "met2", east - 200, track_y["inn"])
cell.label("ibias", "met2", west + 200, track_y["ibias"])

cell.write("doc/comparator_layout.png")
