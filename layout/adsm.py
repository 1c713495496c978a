import klayout.db as db

from primitives import ROOT, Canvas

cell = Canvas("adsm")
METALS = ["met1", "met2", "met3", "met4"]
CUTS = {"via1": (150, 170), "via2": (200, 200), "via3": (200, 200)}


def box(layer, x0, y0, x1, y1):
    cell.box(layer, x0, y0, x1, y1)


def wire(layer, width, *points):
    """Straight segments through the points, each grown by half the width at both ends."""
    half = width // 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        assert x0 == x1 or y0 == y1, f"{layer} from {x0, y0} to {x1, y1} is not straight"
        box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def stack(x, y, upright=True):
    """A met2 pin reached from met4: via2 and via3 on one met3 pad long enough for its minimum area."""
    cell.via("via2", x, y, ["met2"])
    cell.via("via3", x, y, ["met4"])
    if upright:
        box("met3", x - 165, y - 370, x + 165, y + 370)
    else:
        box("met3", x - 370, y - 165, x + 370, y + 165)


def drop(x, y):
    """met4 down to a met3 track."""
    cell.via("via3", x, y, ["met3", "met4"])


def pillar(x0, y0, x1, y1, low, high):
    """Arrays of cuts from metal low to metal high over the box, which every metal between covers."""
    for level in range(METALS.index(low), METALS.index(high)):
        kind = f"via{level + 1}"
        cell.cuts(kind, x0 + 100, y0 + 100, x1 - 100, y1 - 100, *CUTS[kind])
    for metal in METALS[METALS.index(low):METALS.index(high) + 1]:
        box(metal, x0, y0, x1, y1)


SIZES = {}


def size(name):
    if name not in SIZES:
        layout = db.Layout()
        layout.read(str(ROOT / f"build/layout/{name}.gds"))
        SIZES[name] = layout.top_cell().bbox()
    return SIZES[name]


def at(pins, name):
    return pins[name][1], pins[name][2]


# floorplan
# One column of the four large cells, each op-amp under its passive network: op-amp 1 with its pins
# west and rc1 mirrored to face it, op-amp 2 mirrored with its pins east and rc2 facing it. Each
# integrator's summing nodes and outputs thus stay in one side channel; out1 climbs the west channel
# to rc2's inputs and out2 the east channel to the comparator. The bias and the comparator share the
# top row, with the DAC switches inside the comparator's north-west corner.
# The top row is wider than the column and sets the west channel's width. WEST is the least it may
# be, which keeps ibias2's via stack in the bias clear of the bias's met3 riser.
RING_WIDTH = 1200
RING_GAP = 400
EDGE = 2 * RING_WIDTH + RING_GAP + 300
WEST = 13100
EAST = 6200
ROW = 300
MID = 5100
SPLIT = 2200

top_width = size("bias").width() + SPLIT + size("comparator").width() - EAST
column_w = EDGE + max(WEST, top_width - size("rc1").width())
opamp1_box, opamp1 = cell.place("opamp", column_w, EDGE)
rc1_box, rc1 = cell.place("rc1", column_w, opamp1_box.top + ROW, turn=2, mirror=True)
column_e = rc1_box.right
opamp2_box, opamp2 = cell.place("opamp", column_e - opamp1_box.width(), rc1_box.top + ROW, turn=2, mirror=True)
rc2_box, rc2 = cell.place("rc2", column_e - size("rc2").width(), opamp2_box.top + ROW)

top_row = rc2_box.top + MID
bias_box, bias = cell.place("bias", EDGE, top_row)
comparator_box, comparator = cell.place("comparator", column_e + EAST - size("comparator").width(), top_row)
assert comparator_box.left - bias_box.right >= SPLIT, "no room for the gap between the bias and the comparator"
# The comparator holds nothing above its PMOS row's vdd rail, which ends 25.72 um up, west of its y
# line at 53 um, so the DAC switches sit in that corner, their p-tap ring 1 um over the rail, and the
# top row is no taller than the bias.
dac_bottom = comparator_box.bottom + 26720
dac1_box, dac1 = cell.place("dac_switch", comparator_box.left + 1000, dac_bottom)
dac2_box, dac2 = cell.place("dac_switch", dac1_box.right + 1500, dac_bottom)
# each switch's stubs are placed from its centre line, on which its reference pins lie
dac1_x, dac2_x = dac1["vrefl"][1], dac2["vrefl"][1]

width = column_e + EAST + EDGE
height = max(bias_box.top, comparator_box.top, dac1_box.top) + EDGE

# supply ring, vss outside and vdd inside, both on met3; every leaf's rails run out to it on met1
ring = {}
for k, net in enumerate(["vss", "vdd"]):
    inner = k * (RING_WIDTH + RING_GAP)
    x0, y0, x1, y1 = inner, inner, width - inner, height - inner
    box("met3", x0, y0, x1, y0 + RING_WIDTH)
    box("met3", x0, y1 - RING_WIDTH, x1, y1)
    box("met3", x0, y0, x0 + RING_WIDTH, y1)
    box("met3", x1 - RING_WIDTH, y0, x1, y1)
    ring[net] = (x0 + RING_WIDTH // 2, x1 - RING_WIDTH // 2, y1 - RING_WIDTH // 2)


def rail(x, y, net, side):
    """A leaf's met1 rail carried west (side -1) or east (+1) to its ring."""
    end = ring[net][0 if side < 0 else 1]
    box("met1", min(x, end), y - 300, max(x, end), y + 300)
    pillar(end - 500, y - 300, end + 500, y + 300, "met1", "met3")


for pins, side in ((opamp1, -1), (opamp2, 1), (bias, -1)):
    rail(*at(pins, "vss"), "vss", side)
    rail(*at(pins, "vdd"), "vdd", side)
rail(*at(comparator, "vss"), "vss", 1)
for box_ in (rc1_box, rc2_box):
    rail(box_.left + 1000, box_.bottom + 355, "vss", -1)

# side channels
# One met3 track for each net, reached on met2 from the pins beside it. The summing nodes keep to
# met4 next to the cells, between vss shields, and no y, yb or DAC output runs in a channel beside them.
# vcm, a high-impedance divider tap, lies at the far side from the DAC outputs, beside an op-amp output.
TRACK = 400
west_tracks = ["ibias1", "ibias2", "dac2n", "dac2p", "dac1n", "dac1p", "out1n", "out1p", "vcm"]
east_tracks = ["ibias2", "vcm", "out2n", "out2p"]
track = {("w", net): column_w - 4000 - k * 800 for k, net in enumerate(west_tracks)}
track.update({("e", net): column_e + 3800 + k * 700 for k, net in enumerate(east_tracks)})
reach = {}


def extend(key, y):
    low, high = reach.get(key, (y, y))
    reach[key] = min(low, y), max(high, y)


def tap(side, net, x, y):
    """met2 from a pin at (x, y) to its track, and the via up to it."""
    key = side, net
    wire("met2", 300, (x, y), (track[key], y))
    cell.via("via2", track[key], y, ["met2", "met3"])
    extend(key, y)


def summing(side, rc, opamp):
    """The summing nodes from the passives down the side channel and over the op-amp to its inputs.

    Each runs on met4 between vss shields, sump and sumn each in its own C; op-amp inp takes sumn and
    inn takes sump, as in integrator.spice. The rc's pins are carried on met2 to stacks outside it.
    """
    s = -1 if side == "w" else 1
    edge = column_w if side == "w" else column_e
    sump, sumn = at(rc, "sump"), at(rc, "sumn")
    inp, inn = at(opamp, "inp"), at(opamp, "inn")
    inp_stack, inn_stack = inp[0] - s * 300, inn[0] - s * 2300
    low, high = inp[1] - 650, inn[1] + 650
    middle = (low + high) // 2
    top = sumn[1] + 1000
    stack(inp_stack, inp[1])
    stack(inn_stack, inn[1])
    p, n = edge + s * 1300, edge + s * 2600
    wire("met2", 300, sump, (p, sump[1]))
    wire("met2", 300, sumn, (n, sumn[1]))
    stack(p, sump[1])
    stack(n, sumn[1])
    wire("met4", 300, (p, sump[1]), (p, high), (inn_stack, high), (inn_stack, inn[1]))
    wire("met4", 300, (n, sumn[1]), (n, low), (inp_stack, low), (inp_stack, inp[1]))
    end = inp_stack + s * 700
    for offset, level in ((650, high + 650), (1950, middle), (3250, low - 650)):
        wire("met4", 300, (edge + s * offset, top), (edge + s * offset, level), (end, level))
    # the shields meet above the stacks and run out to the vss ring
    outer = ring["vss"][0 if side == "w" else 1]
    wire("met4", 300, (edge + s * 650, top), (outer, top))
    pillar(outer - 500, top - 300, outer + 500, top + 300, "met3", "met4")


summing("w", rc1, opamp1)
summing("e", rc2, opamp2)

# integrator outputs, to their own passives, and on to the next stage
for name, net in (("outp", "out1p"), ("outn", "out1n")):
    tap("w", net, *at(opamp1, name))
    tap("w", net, *at(rc1, name))
for name, net in (("outp", "out2p"), ("outn", "out2n")):
    tap("e", net, *at(opamp2, name))
    tap("e", net, *at(rc2, name))
tap("w", "out1p", *at(rc2, "inp"))
tap("w", "out1n", *at(rc2, "inn"))

# out2 climbs on met4 over the comparator's east end, which has no met3 or met4, onto its input pins
for name, net in (("inp", "out2p"), ("inn", "out2n")):
    x, y = track["e", net], at(comparator, name)[1]
    low = comparator_box.bottom - 500
    drop(x, low)
    extend(("e", net), low)
    wire("met4", 300, (x, low), (x, y))
    stack(x, y)

# bias currents and the common-mode reference into the op-amps
tap("w", "ibias1", *at(opamp1, "ibias"))
tap("w", "vcm", *at(opamp1, "vcm"))
tap("e", "ibias2", *at(opamp2, "ibias"))
tap("e", "vcm", *at(opamp2, "vcm"))

# bias outputs
# They come down on met4 over the bias's own lower half, which has no met3 or met4, from via stacks
# inside free stretches of their tracks.
bias_x = bias_box.left + 200
for name, net in (("ibias_op1", "ibias1"), ("ibias_op2", "ibias2")):
    x, y = track["w", net], at(bias, name)[1]
    stack(x, y)
    wire("met4", 300, (x, y), (x, top_row - 4250))
    drop(x, top_row - 4250)
    extend(("w", net), top_row - 4250)
x, y = bias_x + 47000, at(bias, "vcm_out")[1]
stack(x, y)
wire("met4", 300, (x, y), (x, top_row - 4900), (track["w", "vcm"], top_row - 4900))
drop(track["w", "vcm"], top_row - 4900)
extend(("w", "vcm"), top_row - 4900)
x, y = bias_x + 52000, at(bias, "ibias_cmp")[1]
# the comparator has no met4, so ibias_cmp climbs over its west end and drops onto its pin there
target = at(comparator, "ibias")
stack(x, y)
wire("met4", 300, (x, y), (x, top_row - 900), (target[0], top_row - 900), target)
stack(*target)

# crossing to the east channel
# Op-amp 2's current and vcm and the first DAC's outputs cross over op-amp 2's NMOS half, which has
# no met3 or met4, below its channel, so they never pass sum2. vcm and ibias2 keep 2.5 um from the
# DAC lines, so the reference steps couple little into them.
base = opamp2_box.bottom
for net, level in (("vcm", 13000), ("ibias2", 10500)):
    y = base + level
    drop(track["w", net], y)
    drop(track["e", net], y)
    wire("met4", 400, (track["w", net], y), (track["e", net], y))
    extend(("w", net), y)
    extend(("e", net), y)

# the first DAC is crossed: its outn feeds refp and its outp refn
for net, level, offset, name in (("dac1n", 8000, 1700, "refn"), ("dac1p", 7000, 1000, "refp")):
    y = base + level
    x = column_e + offset
    pin = at(rc1, name)
    drop(track["w", net], y)
    extend(("w", net), y)
    wire("met4", 400, (track["w", net], y), (x, y))
    wire("met4", 300, (x, y), (x, pin[1]))
    stack(x, pin[1], upright=False)
    wire("met2", 300, (x, pin[1]), pin)

# DAC switches
# Each pin is reached by a via stack on its own track inside the cell, which has no met4, and leaves
# on met4: the references north, y, yb and the outputs south over the comparator, which has none.
# The cell has no met3 in its top 6 um or its bottom 3 um, so the reference lines run over its top
# and y and yb under its bottom.
DAC_STUBS = {"vrefl": (-4200, "n"), "vrefh": (-3000, "n"), "y": (-3500, "s"), "yb": (-2800, "s"),
             "outp": (-1800, "s"), "outn": (2000, "s")}
levels = {"y": dac_bottom + 300, "yb": dac_bottom + 1000}
band = {"dac1p": top_row - 1300, "dac1n": top_row - 2050, "dac2p": top_row - 2800,
        "dac2n": top_row - 3550}
lines = {"vrefh": dac1_box.top - 3600, "vrefl": dac1_box.top - 1200}
outputs = {(1, "outn"): "dac1p", (1, "outp"): "dac1n", (2, "outp"): "dac2p", (2, "outn"): "dac2n"}
for index, (pins, origin) in enumerate(((dac1, dac1_x), (dac2, dac2_x)), 1):
    for name, (offset, way) in DAC_STUBS.items():
        x, y = origin + offset, pins[name][2]
        stack(x, y, upright=name != "vrefh")
        if way == "n":
            end = lines[name]
        elif name in levels:
            end = levels[name]
        else:
            net = outputs[index, name]
            end = band[net]
            wire("met3", TRACK, (x, end), (track["w", net], end))
            extend(("w", net), end)
        wire("met4", 300, (x, y), (x, end))
        drop(x, end)

# dac2 into rc2's reference inputs
tap("w", "dac2p", *at(rc2, "refp"))
tap("w", "dac2n", *at(rc2, "refn"))

# y leaves the comparator's north edge on met3 and turns back down its own line to its level, and yb
# leaves the south edge, from where it climbs on met4 over the comparator, which has none, and passes
# over y's line before it drops. Each runs west under the DAC switches to their stubs on its own level,
# and both stay in the top row, far from the summing nodes.
gap = [bias_box.right + 500, bias_box.right + 1500]
exits = {"vrefh": dac2_x + 3000, "vrefl": dac2_x + 4500, "y": dac2_x + 6200, "yb": dac2_x + 7400}
west_stub = {net: dac1_x + DAC_STUBS[net][0] for net in ("y", "yb")}
below = comparator_box.bottom - 500
x, y = at(comparator, "y")
wire("met3", 330, (x, y), (x, levels["y"]), (west_stub["y"], levels["y"]))
x, y = at(comparator, "yb")
wire("met3", 330, (x, y), (x, below))
cell.via("via3", x, below, ["met3", "met4"])
turn = at(comparator, "y")[0] - 800
wire("met4", 300, (x, below), (x, levels["yb"]), (turn, levels["yb"]))
drop(turn, levels["yb"])
wire("met3", 330, (turn, levels["yb"]), (west_stub["yb"], levels["yb"]))

# vrefl joins the bias's east end in the gap and runs under the comparator to its south pin, then
# rises in the gap on met4 over the vrefh line to its own
x, y = at(bias, "vrefl")
wire("met2", 300, (x, y), (gap[0], y))
cell.via("via2", gap[0], y, ["met2", "met3"])
drop(gap[0], y)
wire("met4", 400, (gap[0], y), (gap[0], lines["vrefl"]))
drop(gap[0], lines["vrefl"])
x, y = at(comparator, "vrefl")
wire("met3", 330, (x, y), (x, below), (gap[0], below))
wire("met3", 400, (gap[0], below), (gap[0], at(bias, "vrefl")[1]))

# references
# Two 2 um met3 lines over the DAC switches, fed from the north edge, so the switches' sources see
# little resistance. The lines lie below the top of the bias, whose east end holds met3 and met4 up
# to 37.8 um, so the bias's vrefh rises on met4 over its PMOS row, which has none, runs east along the
# bias's top edge, 0.9 um clear of its met4, and comes down in the gap onto its line.
x, y = at(bias, "vrefh")
over = bias_box.top - 900
stack(x, y)
wire("met4", 300, (x, y), (x, over), (gap[1], over), (gap[1], lines["vrefh"]))
drop(gap[1], lines["vrefh"])
wire("met3", 2000, (gap[1], lines["vrefh"]), (exits["vrefh"], lines["vrefh"]))
wire("met3", 2000, (gap[0], lines["vrefl"]), (exits["vrefl"], lines["vrefl"]))

# vdd for the comparator and the bias's start-up latch
# The latch's pin joins the comparator's PMOS rail on met1 in the gap, and the rail rises on met4 to
# the ring east of the DAC switches, so the comparator's supply current never flows in the bias's rails.
x, y = at(bias, "vdd_start")
wire("met2", 300, (x, y), (gap[1], y))
cell.via("via1", gap[1], y, ["met1", "met2"])
x, y = at(comparator, "vdd")
wire("met1", 300, (gap[1], at(bias, "vdd_start")[1]), (gap[1], y))
box("met1", gap[1] - 150, y - 300, x, y + 300)
riser = comparator_box.left + 40000
pillar(riser - 400, y - 300, riser + 400, y + 300, "met1", "met4")
wire("met4", 600, (riser, y), (riser, ring["vdd"][2]))
pillar(riser - 400, ring["vdd"][2] - 500, riser + 400, ring["vdd"][2] + 500, "met3", "met4")

# DAC supplies, from their rails' east ends up to the rings
# vss turns north on met1 before its pillar, which would otherwise land on the y and yb lines
for net, offset, rise in (("vdd", 9000, 0), ("vss", 10500, 1500)):
    y = dac1[net][2]
    x = dac2_x + offset
    box("met1", dac1_box.left + 300, y - 355, x, y + 355)
    box("met1", x - 400, y - 355, x + 400, y + rise + 355)
    y += rise
    pillar(x - 400, y - 355, x + 400, y + 355, "met1", "met4")
    wire("met4", 600, (x, y), (x, ring[net][2]))
    pillar(x - 400, ring[net][2] - 500, x + 400, ring[net][2] + 500, "met3", "met4")

# tracks, each as long as its taps
for (side, net), (low, high) in reach.items():
    wire("met3", TRACK, (track[side, net], low), (track[side, net], high))

# ports: the inputs at the east edge straight into rc1, references and outputs at the north edge
terminals = {"vdd": [], "vss": []}
for name, net in (("inp", "vinp"), ("inn", "vinn")):
    x, y = at(rc1, name)
    wire("met2", 300, (x, y), (width - 150, y))
    terminals[net] = [("met2", db.Box(width - 1000, y - 150, width, y + 150))]
for net, level in (("vrefh", lines["vrefh"]), ("vrefl", lines["vrefl"]), ("y", levels["y"]), ("yb", levels["yb"])):
    x = exits[net]
    drop(x, level)
    wire("met4", 400, (x, level), (x, height - 200))
    terminals[net] = [("met4", db.Box(x - 200, height - 1000, x + 200, height))]
for k, net in enumerate(["vss", "vdd"]):
    inner = k * (RING_WIDTH + RING_GAP)
    x0, y0, x1, y1 = inner, inner, width - inner, height - inner
    for side in ((x0, y0, x1, y0 + RING_WIDTH), (x0, y1 - RING_WIDTH, x1, y1), (x0, y0 + RING_WIDTH, x0 + RING_WIDTH, y1 - RING_WIDTH),
                 (x1 - RING_WIDTH, y0 + RING_WIDTH, x1, y1 - RING_WIDTH)):
        terminals[net].append(("met3", db.Box(*side)))
for net, shapes in terminals.items():
    layer, shape = shapes[0]
    cell.label(net, layer, shape.center().x, shape.center().y)

# inner nets that the benches probe
for net in ("out1p", "out1n"):
    cell.label(net, "met3", track["w", net], reach["w", net][0])
for net in ("out2p", "out2n"):
    cell.label(net, "met3", track["e", net], reach["e", net][0])

# abstract: each port's shapes as its pin, every other metal as one obstruction less the pins
DIRECTIONS = {"vinp": "INPUT", "vinn": "INPUT", "vrefh": "INPUT", "vrefl": "INPUT", "y": "OUTPUT", "yb": "OUTPUT",
              "vdd": "INOUT", "vss": "INOUT"}
USES = {"vdd": "POWER", "vss": "GROUND"}
die = db.Box(0, 0, width, height)
text = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "MACRO adsm", "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;", "  FOREIGN adsm 0 0 ;", f"  SIZE {width / 1000:.3f} BY {height / 1000:.3f} ;"]
for net, shapes in terminals.items():
    text += [f"  PIN {net}", f"    DIRECTION {DIRECTIONS[net]} ;", f"    USE {USES.get(net, 'SIGNAL')} ;", "    PORT"]
    for layer, shape in shapes:
        text += [f"      LAYER {layer} ;", "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*(v / 1000 for v in (
            shape.left, shape.bottom, shape.right, shape.top)))]
    text += ["    END", f"  END {net}"]
text.append("  OBS")
for layer in ("li1", "met1", "met2", "met3", "met4"):
    free = db.Region(die) - db.Region([shape for shapes in terminals.values() for metal, shape in shapes if metal == layer])
    text.append(f"    LAYER {layer} ;")
    for piece in free.decompose_trapezoids_to_region().each():
        b = piece.bbox()
        text.append("      RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
text += ["  END", "END adsm", "", "END LIBRARY", ""]
(ROOT / "build/layout/adsm.lef").write_text("\n".join(text))

# area
# the DAC switches lie inside the comparator's box, so the cells' boxes are counted as their union
placed = [opamp1_box, opamp2_box, rc1_box, rc2_box, comparator_box, bias_box, dac1_box, dac2_box]
cells = db.Region(placed).merged().area() / 1e6
total = width * height / 1e6
print(f"adsm {width / 1000:.2f} x {height / 1000:.2f} um = {total:.0f} um2; placed cells {cells:.0f} um2; "
      f"wiring and spacing {100 * (1 - cells / total):.1f} %")

cell.write("doc/adsm_layout.png", (1000, 1400))
