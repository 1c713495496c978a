from primitives import RING, SD, Canvas, nm

LENGTH = 150
PITCH = LENGTH + SD

# matching
# The gates into outp (xphp and xphn from vrefh, xplp and xpln from vrefl) fill the left half. Their
# twins into outn (xnhp and xnhn, xnlp and xnln) are its mirror image about x = 0, with y and yb
# exchanged, so outp and outn see the same on-resistance and the same charge injection.
# islands of the left half: start x (nm), finger width (um), nets from left to right, gate, gate contact end
PMOS = {
    "xplp": (-4360, 0.42, ["vrefl", "outp"], "y", -1),
    "xphp": (-3230, 3, ["vrefh", "outp", "vrefh", "outp", "vrefh"], "yb", 1),
}
NMOS = {
    "xpln": (-4360, 1, ["vrefl", "outp", "vrefl"], "yb", -1),
    "xphn": (-2250, 0.42, ["vrefh", "outp"], "y", -1),
}
RIGHT = {"outp": "outn", "y": "yb", "yb": "y"}

# channel: met2 tracks named by the left half's net, centre y and width (nm)
# Every drop is met1, PMOS from above and NMOS from below. A PMOS drop shares its x only with an NMOS
# drop of its own net or one that ends on a lower track. vrefh and vrefl run on 0.8 um of met2.
TRACKS = {"vrefh": (-900, 800), "outp": (-1650, 300), "y": (-2130, 300), "yb": (-2610, 300), "vrefl": (-3360, 800)}
TWIST = 500

PMOS_EDGE = 0
NMOS_EDGE = -4000
HALF_WIDTH = 5260

cell = Canvas("dac_switch")
drops = []


def box(side, layer, x0, y0, x1, y1):
    cell.box(layer, side * x0, y0, side * x1, y1)


def cuts(side, layer, x0, y0, x1, y1, size, space):
    x0, x1 = sorted((side * x0, side * x1))
    y0, y1 = sorted((y0, y1))
    cell.cuts(layer, x0, y0, x1, y1, size, space)


def device(side, start, edge, facing, width, nets, gate, pad):
    """Fingers of one gate on one diffusion from its channel-side edge, growing in y by facing."""
    width = nm(width)
    end = start + SD + (len(nets) - 1) * PITCH
    far = edge + facing * width
    box(side, "diff", start, edge, end, far)

    # The fingers are joined by a strap on the channel side and contacted beyond the island's end,
    # because a 0.15 um finger leaves no room for a contact between the source and drain columns.
    strap = edge - facing * 350
    head = (end if pad > 0 else start) + pad * 335
    for k in range(len(nets) - 1):
        x = start + SD + k * PITCH
        box(side, "poly", x, far + facing * 130, x + LENGTH, strap)
    box(side, "poly", min(start + SD, head), strap - 100, max(end - SD, head), strap + 100)
    box(side, "poly", head - 165, strap - 135, head + 165, strap + 135)
    cuts(side, "licon", head - 85, strap - 85, head + 85, strap + 85, 170, 170)
    box(side, "li", head - 165, strap - 95, head + 165, strap + 95)
    cuts(side, "mcon", head - 85, strap - 85, head + 85, strap + 85, 170, 190)
    box(side, "met1", head - 145, strap - 115, head + 145, strap + 115)
    box(side, "npc", head - 185, strap - 185, head + 185, strap + 185)
    drops.append((gate, side, head, strap, 145))

    low, high = sorted((edge, far))
    for k, net in enumerate(nets):
        x = start + SD // 2 + k * PITCH
        cuts(side, "licon", x - 85, low + 90, x + 85, high - 90, 170, 170)
        box(side, "li", x - 85, low + 45, x + 85, high - 45)
        cuts(side, "mcon", x - 85, low + 125, x + 85, high - 125, 170, 190)
        drops.append((net, side, x, far - facing * 65, 130))


# devices, both halves
for side in (1, -1):
    for start, width, nets, gate, pad in PMOS.values():
        device(side, start, PMOS_EDGE, 1, width, nets, gate, pad)
    for start, width, nets, gate, pad in NMOS.values():
        device(side, start, NMOS_EDGE, -1, width, nets, gate, pad)

# implants over each row
pmos_top = PMOS_EDGE + max(nm(width) for _, width, *_ in PMOS.values())
nmos_bottom = NMOS_EDGE - max(nm(width) for _, width, *_ in NMOS.values())
outer = -min(start for start, *_ in [*PMOS.values(), *NMOS.values()]) + 125
cell.box("psdm", -outer, PMOS_EDGE - 125, outer, pmos_top + 125)
cell.box("nsdm", -outer, NMOS_EDGE + 125, outer, nmos_bottom - 125)

# drops onto the tracks
spans = {}
for net, side, x, pin, half in drops:
    level = TRACKS[net][0]
    box(side, "met1", x - half, pin, x + half, level)
    cell.via("via1", side * x, level, ["met1"])
    key = net, net if side > 0 else RIGHT.get(net, net)
    low, high = spans.get(key, (side * x, side * x))
    spans[key] = min(low, side * x), max(high, side * x)

# y and yb change tracks at the centre, y on met3 and yb on met2, so each wire is the mirror image
# of the other and outp and outn couple to the same net. Track ends at the crossing are cut back to
# met2 spacing.
spans["y", "y"] = spans["y", "y"][0], -TWIST
spans["yb", "yb"] = spans["yb", "yb"][0], 0
spans["y", "yb"] = 0, spans["y", "yb"][1]
spans["yb", "y"] = TWIST, spans["yb", "y"][1]
ends = {("y", "y"): (300, 185), ("yb", "yb"): (300, 150), ("y", "yb"): (150, 300), ("yb", "y"): (185, 300)}
for (track, net), (low, high) in spans.items():
    level, width = TRACKS[track]
    left, right = ends.get((track, net), (300, 300))
    cell.box("met2", low - left, level - width // 2, high + right, level + width // 2)
t1, t2 = TRACKS["y"][0], TRACKS["yb"][0]
cell.box("met2", -150, t2 - 150, 150, t1 + 150)
cell.via("via2", -TWIST, t1, ["met3"])
cell.via("via2", TWIST, t2, ["met3"])
cell.box("met3", -TWIST - 165, t1 - 185, 165, t1 + 185)
cell.box("met3", -165, t2 - 185, 165, t1 + 185)
cell.box("met3", -165, t2 - 185, TWIST + 165, t2 + 185)

# n-well with its n-tap ring round the PMOS, p-tap ring round the NMOS
vdd_rail = cell.ring(-HALF_WIDTH, PMOS_EDGE - 885, HALF_WIDTH, pmos_top + 530, "nsdm", 1)
cell.box("nwell", -HALF_WIDTH - RING - 200, PMOS_EDGE - 885 - RING - 200, HALF_WIDTH + RING + 200, pmos_top + 530 + RING + 200)
vss_rail = cell.ring(-HALF_WIDTH, nmos_bottom - 400, HALF_WIDTH, NMOS_EDGE + 885, "psdm", -1)

# labels
for (track, net), (low, high) in spans.items():
    if track in (net, "outp"):
        cell.label(net, "met2", (low + high) // 2 if track.startswith("vref") else low, TRACKS[track][0])
cell.label("vdd", "met1", -HALF_WIDTH, vdd_rail)
cell.label("vss", "met1", -HALF_WIDTH, vss_rail)

cell.write("doc/dac_switch_layout.png", (1000, 900))
