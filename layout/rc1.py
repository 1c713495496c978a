from primitives import Canvas, pack, strings

P, N = ("sump", "outp"), ("sumn", "outn")
WEST = ["inp", "refp", "inn", "refn"]
EAST = ["outp", "sump", "sumn", "outn"]
UNIT = 20.12
RES_PITCH = 1250
TRACK_PITCH = 600
FRAME = 4200
SIDE, GAP = 28130, 2000


def network(name, order, ends, columns):
    """A resistor array under a grid of MIM units, its inputs west and its outputs east.

    order and ends are as for strings(), and columns lists the MIM units' nets as for mim_grid().
    """
    names, res = strings(order, ends, UNIT)
    res["dummy"] = ("vss", "vss", UNIT, 1)
    array = ["dummy"] + names + ["dummy"]
    cell = Canvas(name, res=res)
    width = 2 * FRAME + len(columns) * (SIDE + GAP) - GAP

    # resistor array in its tap ring, centred under the capacitors
    span = (sum(res[stripe][3] for stripe in array) - 1) * RES_PITCH
    array_left = (width - span) // 20 * 10
    floor = 710
    top_y = floor + 1200 + 4160 + 20120
    cell.ring(array_left - 2000, floor, array_left + span + 2000, top_y + 1000, "psdm", -1)
    cell.stripes(array, array_left, top_y, RES_PITCH, floor, width=690)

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
    frame = cell.mim_grid(columns, FRAME, mim_bottom, SIDE, GAP)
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
    return cell


if __name__ == "__main__":
    # matching
    # R1 and R2 of both sides are 10 kOhm res_high_po_0p69 stripes in one array, cut into pairs of
    # stripes laid out in five blocks [1p 2p 1n 2n 2n 1n 2p 1p]. Each block is symmetric about its own
    # centre, so all four strings share one centroid, which matches R1 with R2 and the p side with the
    # n side. One dummy stripe closes each end.
    # C1 is ten 1.6 pF units in the columns P N X N P, X being a P unit under an N unit, which puts both
    # sides' centroids on the array's centre line and 0.2 of a pitch apart across it. Narrow dummy strips
    # of capm edge the array at the unit gap.
    BLOCK = ["r1p", "r2p", "r1n", "r2n", "r2n", "r1n", "r2p", "r1p"]
    ENDS = {"r1p": ("inp", "sump"), "r2p": ("refp", "sump"), "r1n": ("inn", "sumn"), "r2n": ("refn", "sumn")}
    COLUMNS = [[P, P], [N, N], [P, N], [N, N], [P, P]]
    network("rc1", [(string, 2) for string in BLOCK] * 5, ENDS, COLUMNS).write("doc/rc1_layout.png")
