from primitives import Canvas, pack, strings

# matching
# R3 and R4 of both sides are 10 kOhm res_high_po_0p69 stripes in one array, cut into pairs of
# stripes laid out in five blocks [3p 4p 3n 4n 4n 3n 4p 3p]. Each block is symmetric about its own
# centre, so all four strings share one centroid, which matches R4 with R3 and the p side with the
# n side. The three units that R4 has over R3 on each side sit at the array's centre as
# [4p | 4n 4n | 4p 4p | 4n], which leaves either R4 27 nm off the common centroid. One dummy stripe
# closes each end.
# C2 is twenty 1.6 pF units in five columns of four, P N N N P with one P unit in the second column
# and its image in the fourth, so the pattern is symmetric about the array's centre and both sides
# share that centroid in both directions. Each of the two P units links to the P column beside it.
# Narrow dummy strips of capm edge the array at the unit gap.
BLOCK = ["r3p", "r4p", "r3n", "r4n", "r4n", "r3n", "r4p", "r3p"]
EXTRA = [("r4p", 1), ("r4n", 2), ("r4p", 2), ("r4n", 1)]
PAIRS = [(string, 2) for string in BLOCK]
ENDS = {"r3p": ("inp", "sump"), "r4p": ("refp", "sump"), "r3n": ("inn", "sumn"), "r4n": ("refn", "sumn")}
NAMES, RES = strings(PAIRS * 2 + PAIRS[:4] + EXTRA + PAIRS[4:] + PAIRS * 2, ENDS, 20.12)
RES["dummy"] = ("vss", "vss", 20.12, 1)
ARRAY = ["dummy"] + NAMES + ["dummy"]

P, N = ("sump", "outp"), ("sumn", "outn")
COLUMNS = [[P] * 4, [N, P, N, N], [N] * 4, [N, N, P, N], [P] * 4]

WEST = ["inp", "refp", "inn", "refn"]
EAST = ["outp", "sump", "sumn", "outn"]
RES_PITCH = 1250
TRACK_PITCH = 600
FRAME = 4200
SIDE, GAP = 28130, 2000

cell = Canvas("rc2", res=RES)
width = 2 * FRAME + len(COLUMNS) * (SIDE + GAP) - GAP

# resistor array in its tap ring, centred under the capacitors
span = (sum(RES[name][3] for name in ARRAY) - 1) * RES_PITCH
array_left = (width - span) // 20 * 10
floor = 710
top_y = floor + 1200 + 4160 + 20120
cell.ring(array_left - 2000, floor, array_left + span + 2000, top_y + 1000, "psdm", -1)
cell.stripes(ARRAY, array_left, top_y, RES_PITCH, floor, width=690)

# links and the west ports packed onto the lower tracks, the east ports above them
# The ports of each side run from the edge to the furthest drop of any of them, so that pairs carry
# tracks of equal length.
spans = {}
for net, x, _, _ in cell.drops:
    low, high = spans.get(net, (x, x))
    spans[net] = min(low, x), max(high, x)
inner = max(spans[net][1] for net in WEST)
outer = FRAME + SIDE // 40 * 10
reach = {net: (300, inner) for net in WEST} | {net: (outer, width - 300) for net in EAST}
spans |= reach
tracks = pack({net: reach for net, reach in spans.items() if net not in EAST}) + [[net] for net in EAST]
base = top_y + 2200

# capacitors over the channel
mim_bottom = base + (len(tracks) - 1) * TRACK_PITCH + 6600
frame = cell.mim_grid(COLUMNS, FRAME, mim_bottom, SIDE, GAP)
track_y, _ = cell.channel(tracks, base, TRACK_PITCH, reach=reach)

# vss ring on met1
cell.box("met1", 0, 0, width, floor)
cell.box("met1", 0, 0, 2000, frame[1] + 200)
cell.box("met1", width - 2000, 0, width, frame[1] + 200)

# labels
cell.label("vss", "met1", 1000, floor // 2)
for net in WEST:
    cell.label(net, "met2", 100, track_y[net])
for net in EAST:
    cell.label(net, "met2", width - 100, track_y[net])

cell.write("doc/rc2_layout.png", (1000, 1000))
