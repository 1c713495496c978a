from primitives import GAP, RING, SD, Canvas, nm

# transistors: model, finger width and length (um), drain, gate, source
MOS = {
    "xm1": ("nfet_01v8", 4, 2, "n1", "n1", "vss"),
    "xm2": ("nfet_01v8", 4, 2, "p", "n1", "nr"),
    "xm3": ("pfet_01v8_lvt", 8, 4, "n1", "p", "vdd"),
    "xm4": ("pfet_01v8_lvt", 8, 4, "p", "p", "vdd"),
    "xm5": ("pfet_01v8_lvt", 8, 4, "ibias_op1", "p", "vdd"),
    "xm6": ("pfet_01v8_lvt", 8, 4, "ibias_op2", "p", "vdd"),
    "xm7": ("pfet_01v8_lvt", 8, 4, "ibias_cmp", "p", "vdd"),
    "xm8": ("pfet_01v8_lvt", 1, 4, "t", "p", "vdd_start"),
    "xm9": ("nfet_01v8", 0.42, 4, "t", "s", "vss"),
    "xm10": ("pfet_01v8", 0.42, 4, "s", "t", "vdd_start"),
    "xm11": ("nfet_01v8", 4, 2, "s", "n1", "vss"),
    "xm12": ("pfet_01v8", 0.42, 1, "n1", "t", "vdd_start"),
    "dummy_n": ("nfet_01v8", 4, 2, "vss", "vss", "vss"),
    "dummy_p": ("pfet_01v8_lvt", 8, 4, "vdd", "vdd", "vdd"),
}

# res_high_po: top net, bottom net, length (um), stripes (in series, folded for xr1)
RES = {
    "xr1": ("nr", "vss", 42.5, 6),
    "xr2": ("vrefh", "vh1", 100, 8),
    "xr3": ("vh1", "vh2", 100, 8),
    "xr4": ("vh2", "vcm_out", 100, 8),
    "xr5": ("vcm_out", "vl2", 100, 8),
    "xr6": ("vl2", "vl1", 100, 8),
    "xr7": ("vl1", "vrefl", 100, 8),
    "dummy_unit": ("vss", "vss", 12.5, 1),
}

# cap_mim_m3_1: top plate, bottom plate, side (um)
MIM = {
    "xc1": ("t", "vss", 8),
    "xc2": ("s", "vdd", 6),
}

# placement and matching
# Mirror row, one interdigitated row of 8/4 fingers with lvt dummies at both ends: xm3/xm4 as an
# ABBA diffusion n1 [3 4 | 4 3] n1, the copies xm5/xm6 as a second ABBA and xm7 as a pair on its
# own drain. Every finger has a vdd source beside it, so each copy sees the mirror's surroundings.
# xm2 is four units of xm1's 4/2: the row B B | A | B B is common centroid, with dummies at the ends.
# Dummies are diffusions of their own with every terminal on the supply, so LVS drops them.
MIRROR_ROW = [
    ("vdd", ["dummy_p"]),
    ("ibias_op1", ["xm5", "xm6", "xm6", "xm5"]),
    ("n1", ["xm3", "xm4", "xm4", "xm3"]),
    ("ibias_cmp", ["xm7", "xm7"]),
    ("vdd", ["dummy_p"]),
]
CORE_ROW = [
    ("vss", ["dummy_n"]),
    ("nr", ["xm2", "xm2"]),
    ("vss", ["xm1"]),
    ("nr", ["xm2", "xm2"]),
    ("vss", ["dummy_n"]),
]
# start-up latch: its nmos in a ring of its own, its pmos beside the mirror with the two MIMs over them
LATCH_NMOS = [("vss", ["xm11"]), ("vss", ["xm9"])]
LATCH_PMOS = [("vdd_start", ["xm10"]), ("vdd_start", ["xm8"]), ("vdd_start", ["xm12"])]
# xr1: one res_high_po_1p41 folded into six stripes between dummy stripes
# vcm divider: each 100 um unit as eight stripes, the upper (xr2-xr4) and lower (xr5-xr7) halves
# interleaved A B B A A B between dummies, so a gradient moves both halves alike
DIVIDER = ["dummy_unit", "xr2", "xr5", "xr6", "xr3", "xr4", "xr7", "dummy_unit"]

TRACKS = [
    ["nr", "t"], ["ibias_op1", "s"], ["ibias_op2", "ibias_cmp", "vl1", "vrefl"], ["vrefh", "vh1", "vdd_start"],
    ["vcm_out"], ["vss"], ["n1"], ["p"],
]
TRACK_PITCH = 600
RES_PITCH = 830
WIDE_PITCH = 2000
MARGIN = 1000

cell = Canvas("bias", MOS, RES, MIM)


def row(x, edge, facing, islands, supply, rail, style):
    for start, fingers in islands:
        right = cell.island(x, edge, facing, start, fingers, supply, rail, style)
        width, length = nm(MOS[fingers[0]][1]), nm(MOS[fingers[0]][2])
        if width < 600:
            # a 0.42 um diffusion holds one cut, so its li and met1 are grown to that cut's enclosures
            low, high = sorted((edge, edge - facing * width))
            for k in range(len(fingers) + 1):
                centre = x + SD // 2 + k * (length + SD)
                cell.box("li", centre - 165, low + 45, centre + 165, high - 45)
                cell.box("met1", centre - 150, low + 60, centre + 150, high - 60)
        x = right + GAP
    return x - GAP


def depth(islands):
    return max(nm(MOS[fingers[0]][1]) for _, fingers in islands)


# lower half: rings of the core pair, the latch nmos and the divider; xr1 under the core pair
core_left = RING + MARGIN
core_right = core_left + cell.row_length(CORE_ROW)
core_floor = -2000 - depth(CORE_ROW) - 1500
vss_rail = cell.ring(RING, core_floor, core_right + MARGIN, -1000, "psdm", -1)
row(core_left, -2000, 1, CORE_ROW, "vss", vss_rail, "met1")
cell.box("nsdm", core_left - 125, -2000 + 125, core_right + 125, core_floor + 1500 - 125)

latch_left = core_right + MARGIN + 2 * RING + MARGIN
latch_right = latch_left + cell.row_length(LATCH_NMOS)
latch_rail = cell.ring(latch_left - MARGIN, core_floor, latch_right + MARGIN, -1000, "psdm", -1)
row(latch_left, -2000, 1, LATCH_NMOS, "vss", latch_rail, "met1")
cell.box("nsdm", latch_left - 125, -2000 + 125, latch_right + 125, -2000 - depth(LATCH_NMOS) - 125)

divider_left = latch_right + MARGIN + 2 * RING + 1500
divider_right = divider_left + (sum(RES[name][3] for name in DIVIDER) - 1) * RES_PITCH
divider_floor = -2000 - cell.array_depth(DIVIDER) - 1200
cell.ring(divider_left - 1500, divider_floor, divider_right + 1500, -1000, "psdm", -1)
cell.stripes(DIVIDER, divider_left, -2000, RES_PITCH, divider_floor)

# xr1's ring shares its top side with the bottom of the core pair's ring
# Magic counts each poly bridge of the fold as one pitch of length, so the stripes carry the rest.
folds = RES["xr1"][3]
body = (nm(RES["xr1"][2]) - (folds - 1) * WIDE_PITCH) // folds // 10 * 10
RES["dummy_wide"] = ("vss", "vss", (body - 670) / 1000, 1)
wide_top = core_floor - 2 * RING - 1000
wide_left = RING + 1800
wide_right = wide_left + (folds + 1) * WIDE_PITCH
wide_floor = wide_top - 2080 - body - 1410 - 1200
cell.ring(RING, wide_floor, wide_right + 1800, wide_top + 1000, "psdm", -1)
cell.stripes(["dummy_wide"], wide_left, wide_top, WIDE_PITCH, wide_floor, width=1410)
cell.serpentine("xr1", wide_left + WIDE_PITCH, wide_top, WIDE_PITCH, body)
cell.stripes(["dummy_wide"], wide_right, wide_top, WIDE_PITCH, wide_floor, width=1410)

# xr1 reaches the xm2 sources on met2 under the core pair's rail
drop = next(d for d in cell.drops if d[0] == "nr" and d[2] < core_floor)
cell.drops.remove(drop)
source = core_left + cell.island_length(CORE_ROW[0][1]) + GAP + 170
jog = (core_floor - 2 * RING + wide_top) // 2
cell.via("via1", drop[1], drop[2], ["met1", "met2"])
cell.box("met2", drop[1] - 150, drop[2], drop[1] + 150, jog + 150)
cell.box("met2", min(drop[1], source) - 150, jog - 150, max(drop[1], source) + 150, jog + 150)
cell.box("met2", source - 150, jog - 150, source + 150, core_floor + 1500 + 300)
cell.via("via1", source, core_floor + 1500 + 300, ["met2"])

# channel
channel_top = 500 + (len(TRACKS) - 1) * TRACK_PITCH + 400
stack_y = channel_top + 1000
pmos_edge = channel_top + 2200
pmos_top = pmos_edge + depth(MIRROR_ROW)

# upper half: the mirror row and the latch pmos in one n-well, the MIMs over the latch pmos
mirror_left = RING + MARGIN
mirror_right = mirror_left + cell.row_length(MIRROR_ROW)
vdd_rail = cell.ring(RING, channel_top + RING, mirror_right + MARGIN, pmos_top + 1500, "nsdm", 1)
row(mirror_left, pmos_edge, -1, MIRROR_ROW, "vdd", vdd_rail, "stack")
cell.box("psdm", mirror_left - 125, pmos_edge - 125, mirror_right + 125, pmos_top + 125)

start_left = mirror_right + MARGIN + 2 * RING + MARGIN
start_right = start_left + cell.row_length(LATCH_PMOS)
mim_left = start_left + 1200
start_edge = max(start_right + MARGIN, mim_left + nm(MIM["xc1"][2]) + 1600 + nm(MIM["xc2"][2]) + 200)
cell.ring(start_left - MARGIN, channel_top + RING, start_edge, pmos_top + 1500, "nsdm", 1)
row(start_left, pmos_edge, -1, LATCH_PMOS, "vdd", vdd_rail, "stack")
cell.box("psdm", start_left - 125, pmos_edge - 125, start_right + 125, pmos_edge + depth(LATCH_PMOS) + 125)
cell.box("nwell", 0 - 200, channel_top - 200, start_edge + RING + 200, pmos_top + 1500 + RING + 200)

# unrelated met3 keeps 1.34 um from a MIM (capm.11), so the plates clear the stack vias by that much
mim_y = stack_y + 1600
xc2_left = mim_left + nm(MIM["xc1"][2]) + 1600
xc1 = cell.mim("xc1", mim_left, mim_y)
xc2 = cell.mim("xc2", xc2_left, mim_y)
cell.plate_vias(xc1)
cell.plate_vias(xc2)

# xc2's bottom plate goes up to the vdd rail, not down to the channel
drop = next(d for d in cell.drops if d[0] == "vdd")
cell.drops.remove(drop)
plate_top = mim_y + nm(MIM["xc2"][2]) + 200
tab = xc2_left + nm(MIM["xc2"][2]) // 2
cell.box("met3", tab - 300, plate_top - 100, tab + 300, vdd_rail + 200)
cell.via("via2", tab, vdd_rail, ["met2", "met3"])
cell.via("via1", tab, vdd_rail, ["met1", "met2"])

# xc1's bottom plate meets the vss track, which is tied to the divider ring's top side
tie = divider_right
cell.cuts("mcon", tie - 85, -1000 + 120, tie + 85, -1000 + RING - 120, 170, 190)
cell.box("met1", tie - 130, -1000 + 60, tie + 130, -1000 + RING - 60)
cell.drops.append(("vss", tie, -1000 + RING // 2, "met1"))

# The MIM leads land 1.4 um below the plates, down among the stack vias of the latch pmos, so
# their met3 (and xc1's bottom plate drop) must pass between those vias.
side1, side2 = nm(MIM["xc1"][2]), nm(MIM["xc2"][2])
leads = [(mim_left + side1 // 4, 765), (mim_left + side1 - side1 // 4, 865), (xc2_left + side2 - side2 // 4, 865)]
for x, clearance in leads:
    assert all(abs(x - d[1]) >= clearance for d in cell.drops if d[3] == "stack"), f"MIM lead at {x} meets a via"

# drops onto the tracks
# ibias_op2 and ibias_cmp have fewer or closer drains than ibias_op1, so their tracks are drawn as
# long as its track, and the three outputs carry alike wiring.
drains = {net: [x for name, x, _, _ in cell.drops if name == net] for net in ("ibias_op1", "ibias_cmp")}
first, last = min(drains["ibias_op1"]), max(drains["ibias_op1"])
reach = {"ibias_op2": (first, last), "ibias_cmp": (max(drains["ibias_cmp"]) - (last - first), max(drains["ibias_cmp"]))}
track_y, spans = cell.channel(TRACKS, 500, TRACK_PITCH, stack_y, reach)

# labels
for net in ["vrefh", "vrefl", "ibias_op1", "ibias_op2", "ibias_cmp", "vcm_out", "vdd_start"]:
    cell.label(net, "met2", spans[net][0], track_y[net])
cell.label("vdd", "met1", RING, vdd_rail)
cell.label("vss", "met1", RING, vss_rail)

cell.write("doc/bias_layout.png")
