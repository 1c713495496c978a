from primitives import GAP, RING, Canvas, nm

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
# PMOS loads xm3a/xm4a: d2 [4a 3a | 3a 4a] d2, common centroid with dummies, the mirror of the input
# row, so d1 and d2 each get three diffusion contacts and the same number of drops.
# xm3b/xm4b: mirrored pair sharing its vdd source.
# CMFB pair xmc1/xmc2: ABBA with dummies. xm8/xm9 and xm6/xm7 sit symmetrically about the pairs,
# and the PMOS row is shifted to put the loads over the input pair.
# Dummies are diffusions of their own with every terminal on the supply, so LVS drops them.
INPUT = ["xm1c", "xm1", "xm2", "xm2c", "xm2c", "xm2", "xm1", "xm1c"]
LOADS = ["xm4a", "xm3a", "xm3a", "xm4a"]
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
    ("d2", LOADS),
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
# The nets of each pair sit on neighbouring tracks between neighbours of the same kind (d1 and d2
# between ctrl and ctrlg, zp and zn with no neighbour over their length), so they carry the same wiring.
TRACKS = [
    ["ibias", "s1", "vq"], ["ctail", "s2"], ["cdump", "zp"], ["vcm", "inp", "zn"], ["inn"], ["tail"],
    ["nbias", "sp5"], ["cms"], ["pbias"], ["vbc"], ["ctrl"], ["d1"], ["d2"], ["ctrlg"], ["outp"], ["outn"],
]
PROBES = ["ctrl", "ctrlg", "tail"]

TRACK_PITCH = 600
RES_PITCH = 830
SMALL_PITCH = 2000

cell = Canvas("opamp", MOS, RES, MIM)

# lower half: NMOS row and resistor arrays inside one p-tap ring
nmos_left, nmos_right = 2000, 2000 + cell.row_length(NMOS_ROW)
nmos_bottom = -2000 - max(nm(MOS[fingers[0]][1]) for _, fingers in NMOS_ROW)
sense_left = nmos_right + 2000
small_left = sense_left + sum(RES[name][3] for name in SENSE_ARRAY) * RES_PITCH + 2200
small_right = small_left + (sum(RES[name][3] for name in SMALL_ARRAY) - 1) * SMALL_PITCH
floor = min(nmos_bottom - 1500, -2000 - cell.array_depth(SENSE_ARRAY) - 1200, -2000 - cell.array_depth(SMALL_ARRAY) - 1200)
vss_rail = cell.ring(1000, floor, small_right + 2000, -1000, "psdm", -1)

x = nmos_left
for start, fingers in NMOS_ROW:
    x = cell.island(x, -2000, 1, start, fingers, "vss", vss_rail, "met1") + GAP
cell.box("nsdm", nmos_left - 125, -2000 + 125, nmos_right + 125, nmos_bottom - 125)
cell.stripes(SENSE_ARRAY, sense_left, -2000, RES_PITCH, floor)
cell.stripes(SMALL_ARRAY, small_left, -2000, SMALL_PITCH, floor)

# channel
channel_top = 500 + (len(TRACKS) - 1) * TRACK_PITCH + 400

# upper half: PMOS row in its n-well ring, MIMs beside it
pmos_left = nmos_left + cell.middle(NMOS_ROW, INPUT) - cell.middle(PMOS_ROW, LOADS)
pmos_right = pmos_left + cell.row_length(PMOS_ROW)
pmos_edge = channel_top + 2200
pmos_top = pmos_edge + max(nm(MOS[fingers[0]][1]) for _, fingers in PMOS_ROW)
stack_y = channel_top + 1000
vdd_rail = cell.ring(pmos_left - 1000, channel_top + RING, pmos_right + 1000, pmos_top + 1500, "nsdm", 1)
cell.box("nwell", pmos_left - 1000 - RING - 200, channel_top - 200, pmos_right + 1000 + RING + 200, pmos_top + 1500 + RING + 200)
x = pmos_left
for start, fingers in PMOS_ROW:
    x = cell.island(x, pmos_edge, -1, start, fingers, "vdd", vdd_rail, "stack") + GAP
cell.box("psdm", pmos_left - 125, pmos_edge - 125, pmos_right + 125, pmos_top + 125)

plates = {}
x = pmos_right + 1000 + RING + 200 + 2500
for name in MIM_ROW:
    plates[name] = cell.mim(name, x, channel_top + 3000)
    x += nm(MIM[name][2]) + 2000

# top plate vias, one line for each MIM
cell.plate_vias(plates["xcsp"])
cell.plate_vias(plates["xccp"])
cell.plate_vias(plates["xccn"])
cell.plate_vias(plates["xcsn"])

# drops onto the tracks
# s2 and zn have shorter runs than s1 and zp, so their tracks are drawn as long as their partners'.
ends = {net: (min(x for name, x, _, _ in cell.drops if name == net), max(x for name, x, _, _ in cell.drops if name == net))
        for net in ("s1", "zp", "zn")}
reach = {"s2": ends["s1"], "zn": (ends["zn"][1] - (ends["zp"][1] - ends["zp"][0]), ends["zn"][1])}
track_y, spans = cell.channel(TRACKS, 500, TRACK_PITCH, stack_y, reach)

# labels
for net in ["inp", "inn", "outp", "outn", "vcm", "ibias"] + PROBES:
    cell.label(net, "met2", spans[net][0], track_y[net])
cell.label("vdd", "met1", pmos_left - 1000, vdd_rail)
cell.label("vss", "met1", 1000, vss_rail)

cell.write("doc/opamp_layout.png")
