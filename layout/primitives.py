import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# rules and pitches (nm)
SD = 340
GAP = 1200
RING = 410
VIAS = {"via1": (150, ("met1", 55, 85), ("met2", 55, 85)),
        "via2": (200, ("met2", 40, 85), ("met3", 65, 85)),
        "via3": (200, ("met3", 60, 90), ("met4", 65, 90))}


def nm(value):
    return round(value * 1000)


def strings(order, ends, unit):
    """Series strings of res_high_po units cut into segments and laid out in order.

    order lists (string, stripes) from left to right and ends gives each string's (first, last) net.
    Each segment continues from the link that the string's segment before it left, so the result
    reads as names and RES entries for stripes().
    """
    total = {string: sum(1 for name, _ in order if name == string) for string in ends}
    seen, names, res = {}, [], {}
    for string, count in order:
        k = seen[string] = seen.get(string, 0) + 1
        first, last = ends[string]
        upper = first if k == 1 else f"{string}_{k - 1}"
        lower = last if k == total[string] else f"{string}_{k}"
        names.append(f"{string}.{k}")
        res[names[-1]] = (upper, lower, unit * count, count)
    return names, res


def pack(spans, gap=1200):
    """Nets onto as few channel tracks as their spans allow, each track from the left."""
    tracks, ends = [], []
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1]):
        free = next((k for k, end in enumerate(ends) if end + gap < x0), None)
        if free is None:
            tracks.append([])
            ends.append(0)
            free = len(tracks) - 1
        tracks[free].append(net)
        ends[free] = x1
    return tracks


class Canvas:
    """One top cell, with the device tables that its islands, stripes and MIMs are drawn from.

    mos: name -> (model, finger width um, length um, drain, gate, source)
    res: name -> (top net, bottom net, length um, stripes in series), res_high_po_0p35
    mim: name -> (top plate, bottom plate, side um), cap_mim_m3_1
    Every pin that is left for routing goes into drops as (net, x, y, style), and every diffusion
    contact strapped to its rail goes into straps as (x, rail).
    """

    def __init__(self, name, mos=None, res=None, mim=None):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.mos, self.res, self.mims = mos or {}, res or {}, mim or {}
        self.drops = []
        self.straps = []

    # shapes

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        count_x = max(1, (x1 - x0 + space) // (size + space))
        count_y = max(1, (y1 - y0 + space) // (size + space))
        left = x0 + ((x1 - x0 - count_x * size - (count_x - 1) * space) // 10) * 5
        bottom = y0 + ((y1 - y0 - count_y * size - (count_y - 1) * space) // 10) * 5
        for i in range(count_x):
            for j in range(count_y):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def via(self, kind, x, y, pads=("met1", "met2", "met3", "met4")):
        size, *metals = VIAS[kind]
        half = size // 2
        self.box(kind, x - half, y - half, x + half, y + half)
        for metal, across, along in metals:
            if metal in pads:
                self.box(metal, x - half - across, y - half - along, x + half + across, y + half + along)

    def label(self, text, layer, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, x, y))

    # transistors

    def contact_column(self, centre, y0, y1):
        self.cuts("licon", centre - 85, y0 + 130, centre + 85, y1 - 130, 170, 170)
        self.box("li", centre - 85, y0 + 50, centre + 85, y1 - 50)
        self.cuts("mcon", centre - 85, y0 + 130, centre + 85, y1 - 130, 170, 190)
        self.box("met1", centre - 130, y0 + 70, centre + 130, y1 - 70)

    def gate_head(self, x0, x1, edge, facing):
        """Poly contact beyond the diffusion edge, facing +1 (up) or -1 (down); returns the met1 pad's far end."""
        near, far = edge + facing * 250, edge + facing * 420
        self.box("poly", x0, edge, x1, edge + facing * 500)
        self.cuts("licon", x0 + 80, min(near, far), x1 - 80, max(near, far), 170, 170)
        self.box("li", x0, near, x1, far)
        centre = (x0 + x1) // 2
        self.box("mcon", centre - 85, near, centre + 85, far)
        self.box("met1", centre - 130, near - facing * 60, centre + 130, far + facing * 60)
        self.box("npc", x0 - SD // 2, edge + facing * 150, x1 + SD // 2, edge + facing * 520)
        return near - facing * 60

    def island(self, x, edge, facing, start, fingers, supply, rail, style, far=()):
        """One diffusion of fingers from x, its channel-side edge at edge; returns its right end.

        The net at the left end is start, and each finger continues from the net before it. A terminal
        on supply goes straight to the rail at y = rail on met1; the others become drops. Gates on
        supply or on a net in far have their heads on the back edge.
        """
        model, width, length = self.mos[fingers[0]][:3]
        width, length = nm(width), nm(length)
        assert all(self.mos[name][:3] == self.mos[fingers[0]][:3] for name in fingers)
        back = edge - facing * width
        right = x + SD + len(fingers) * (length + SD)
        self.box("diff", x, edge, right, back)
        if model.endswith("lvt"):
            self.box("lvtn", x - 250, edge + facing * 250, right + 250, back - facing * 250)

        nets = [start]
        for name in fingers:
            drain, _, source = self.mos[name][3:]
            assert nets[-1] in (drain, source), f"{name} does not continue {nets[-1]}"
            nets.append(source if nets[-1] == drain else drain)

        low, high = min(edge, back), max(edge, back)
        for k, net in enumerate(nets):
            centre = x + SD // 2 + k * (length + SD)
            self.contact_column(centre, low, high)
            if net == supply:
                self.box("met1", centre - 130, (low + high) // 2, centre + 130, rail)
                self.straps.append((centre, rail))
            else:
                self.drops.append((net, centre, (low + high) // 2, style))

        for k, name in enumerate(fingers):
            gate = self.mos[name][4]
            x0 = x + SD + k * (length + SD)
            side, direction = (back, -facing) if gate == supply or gate in far else (edge, facing)
            self.box("poly", x0, edge + facing * 150, x0 + length, back - facing * 150)
            pad = self.gate_head(x0, x0 + length, side, direction)
            if gate == supply:
                self.box("met1", x0 + length // 2 - 130, pad, x0 + length // 2 + 130, rail)
            else:
                self.drops.append((gate, x0 + length // 2, pad, style))
        return right

    def short_finger(self, x, edge, facing, start, name, supply, rail, style):
        """One device with a gate too short for gate_head, as a diffusion of its own from x; returns its right end.

        The gate rises past the diffusion edge and runs on poly under the right-hand drop to a contact
        460 nm beyond the diffusion, in the gap before the next island, so the pad clears both drops
        (also as met3 stacks).
        """
        model, width, length, drain, gate, source = self.mos[name]
        width, length = nm(width), nm(length)
        back = edge - facing * width
        right = x + 2 * SD + length
        self.box("diff", x, edge, right, back)
        if model.endswith("lvt"):
            self.box("lvtn", x - 250, edge + facing * 250, right + 250, back - facing * 250)
        low, high = min(edge, back), max(edge, back)
        for centre, net in ((x + SD // 2, start), (right - SD // 2, source if start == drain else drain)):
            self.contact_column(centre, low, high)
            if net == supply:
                self.box("met1", centre - 130, (low + high) // 2, centre + 130, rail)
                self.straps.append((centre, rail))
            else:
                self.drops.append((net, centre, (low + high) // 2, style))

        pad = right + 460
        self.box("poly", x + SD, back - facing * 150, x + SD + length, edge + facing * 400)
        self.box("poly", x + SD, edge + facing * 200, pad, edge + facing * 400)
        self.box("poly", pad - 165, edge + facing * 200, pad + 165, edge + facing * 570)
        self.box("licon", pad - 85, edge + facing * 300, pad + 85, edge + facing * 470)
        self.box("li", pad - 85, edge + facing * 220, pad + 85, edge + facing * 550)
        self.box("mcon", pad - 85, edge + facing * 300, pad + 85, edge + facing * 470)
        self.box("met1", pad - 130, edge + facing * 240, pad + 130, edge + facing * 530)
        self.box("npc", pad - 185, edge + facing * 200, pad + 185, edge + facing * 570)
        self.drops.append((gate, pad, edge + facing * 240, style))
        return right

    def island_length(self, fingers):
        return SD + len(fingers) * (nm(self.mos[fingers[0]][2]) + SD)

    def row_length(self, row):
        return sum(self.island_length(fingers) for _, fingers in row) + GAP * (len(row) - 1)

    def middle(self, row, fingers):
        index = [island[1] for island in row].index(fingers)
        return self.row_length(row[:index]) + GAP * (index > 0) + self.island_length(fingers) // 2

    def ring(self, x0, y0, x1, y1, implant, rail_side):
        """Tap ring outside the box, with its met1 rail on the top or bottom side; returns the rail's centre."""
        for sx0, sy0, sx1, sy1 in ((x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
                                   (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)):
            self.box("tap", sx0, sy0, sx1, sy1)
            self.box("li", sx0, sy0, sx1, sy1)
            self.box(implant, sx0 - 125, sy0 - 125, sx1 + 125, sy1 + 125)
        self.cuts("licon", x0 - RING + 120, y0 - RING + 120, x1 + RING - 120, y0 - 120, 170, 170)
        self.cuts("licon", x0 - RING + 120, y1 + 120, x1 + RING - 120, y1 + RING - 120, 170, 170)
        self.cuts("licon", x0 - RING + 120, y0 + 60, x0 - 120, y1 - 60, 170, 170)
        self.cuts("licon", x1 + 120, y0 + 60, x1 + RING - 120, y1 - 60, 170, 170)
        rail_y0, rail_y1 = (y0 - RING, y0) if rail_side < 0 else (y1, y1 + RING)
        self.cuts("mcon", x0 - RING + 120, rail_y0 + 120, x1 + RING - 120, rail_y1 - 120, 170, 190)
        self.box("met1", x0 - RING, rail_y0 - 300 * (rail_side < 0), x1 + RING, rail_y1 + 300 * (rail_side > 0))
        return (rail_y0 + rail_y1) // 2

    # resistors

    def stripes(self, names, x, top_y, pitch, floor, width=350):
        """A res_high_po array from x with its poly tops at top_y; dummies are tied to the ring at floor.

        Each named resistor is drawn as its count of stripes in series. Ends of neighbouring stripes on
        one net are joined on li; the other ends become met1 drops at the array's top edge.
        width is the poly width in nm: 350 for res_high_po_0p35, 1410 for res_high_po_1p41.
        Returns the last stripe's centre.
        """
        half, slots = width // 2, max(1, (width + 10) // 360)
        heads = []
        for name in names:
            upper, lower, length, count = self.res[name]
            body = nm(length / count)
            nets = [upper] + [f"{name}.{k}" for k in range(1, count)] + [lower]
            for k in range(count):
                heads.append((x, body, *((nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k]))))
                x += pitch

        bottom = min(top_y - 4160 - body for _, body, _, _ in heads)
        for n, (centre, body, upper, lower) in enumerate(heads):
            self.box("poly", centre - half, top_y, centre + half, top_y - 4160 - body)
            self.box("polyres", centre - half, top_y - 2080, centre + half, top_y - 2080 - body)
            for end, low, high, net in ((2, top_y - 2080, top_y - 80, upper),
                                        (3, top_y - 4080 - body, top_y - 2080 - body, lower)):
                for slot in range(slots):
                    offset = (2 * slot - slots + 1) * 180
                    self.box("licon", centre + offset - 95, low, centre + offset + 95, high)
                self.box("li", centre - half, low - 80, centre + half, high + 80)
                joined = [other for other in (n - 1, n + 1) if 0 <= other < len(heads) and heads[other][end] == net]
                for other in joined:
                    self.box("li", centre, low - 80, heads[other][0], high + 80)
                if net == "vss":
                    if end == 2:
                        self.box("li", centre - half, high, centre + half, top_y + 1000)
                    else:
                        self.box("li", centre - half, low, centre + half, floor)
                elif not joined:
                    self.cuts("mcon", centre - half + 90, low + 100, centre + half - 90, high - 100, 170, 190)
                    self.box("met1", centre - half + 45, low + 40, centre + half - 45, high - 40)
                    if end == 2:
                        self.drops.append((net, centre, high - 40, "met1"))
                    else:
                        # the lower end returns beside its stripe, towards the neighbouring dummy
                        turn = centre - pitch // 2 if n > 0 and heads[n - 1][2] == "vss" else centre + pitch // 2
                        middle = (low + high) // 2
                        self.box("met1", centre, middle - 130, turn, middle + 130)
                        self.box("met1", turn - 130, middle - 130, turn + 130, top_y - 80)
                        self.drops.append((net, turn, top_y - 80, "met1"))

        first, last = heads[0][0], heads[-1][0]
        for layer, grow_x, grow_y in (("rpm", 635, 200), ("psdm", 635, 200), ("npc", 270, 95)):
            self.box(layer, first - grow_x - half + 175, top_y + grow_y, last + grow_x + half - 175, bottom - grow_y)
        return last

    def serpentine(self, name, x, top_y, pitch, body, width=1410):
        """One res_high_po resistor folded into its count of stripes from x, its poly tops at top_y.

        Each stripe has body nm of resistor down to the bottom joint, and poly bridges join the
        stripes in turn at the bottom and at the top. Both ends are heads at the top, so the count
        must be even; a vss end is tied on li to the ring 1 um above top_y, the other becomes a
        met1 drop. A folded resistor keeps a single pair of contacts, where stripes in series would
        each add a contact resistance. Returns the bottom edge of the poly.
        """
        upper, lower, _, count = self.res[name]
        assert count % 2 == 0, f"{name} needs an even count of stripes"
        half, slots = width // 2, max(1, (width + 10) // 360)
        joint, base = top_y - 2080, top_y - 2080 - body
        last = x + (count - 1) * pitch
        for layer in ("poly", "polyres"):
            for k in range(count):
                self.box(layer, x + k * pitch - half, joint, x + k * pitch + half, base)
            for k in range(count - 1):
                low, high = (base - width, base) if k % 2 == 0 else (joint, joint + width)
                self.box(layer, x + k * pitch - half, low, x + (k + 1) * pitch + half, high)

        for centre, net in ((x, upper), (last, lower)):
            self.box("poly", centre - half, top_y, centre + half, joint)
            for slot in range(slots):
                offset = (2 * slot - slots + 1) * 180
                self.box("licon", centre + offset - 95, joint, centre + offset + 95, top_y - 80)
            self.box("li", centre - half, joint - 80, centre + half, top_y)
            if net == "vss":
                self.box("li", centre - half, top_y - 80, centre + half, top_y + 1000)
            else:
                self.cuts("mcon", centre - half + 90, joint + 100, centre + half - 90, top_y - 180, 170, 190)
                self.box("met1", centre - half + 45, joint + 40, centre + half - 45, top_y - 120)
                self.drops.append((net, centre, top_y - 120, "met1"))

        for layer, grow_x, grow_y in (("rpm", 635, 200), ("psdm", 635, 200), ("npc", 270, 95)):
            self.box(layer, x - grow_x - half + 175, top_y + grow_y, last + grow_x + half - 175, base - width - grow_y)
        return base - width

    def array_depth(self, names):
        return 4160 + max(nm(self.res[name][2] / self.res[name][3]) for name in names)

    # capacitors

    def mim(self, name, x0, y0):
        """A MIM whose bottom plate stub and top plate lead hang down; returns the area for its plate vias."""
        plate, lower, side = self.mims[name]
        side = nm(side)
        x1, y1 = x0 + side, y0 + side
        self.box("capm", x0, y0, x1, y1)
        self.box("met3", x0 - 200, y0 - 200, x1 + 200, y1 + 200)
        self.box("met4", x0 + 150, y0 + 150, x1 - 150, y1 - 150)
        stub = x0 + side // 4
        self.box("met3", stub - 300, y0 - 200, stub + 300, y0 - 400)
        self.drops.append((lower, stub, y0 - 300, "met3"))

        # The top plate lead lands on met3 1.4 um below the plate, outside the bottom plate spacing (capm.2b).
        lead = x1 - side // 4
        self.box("met4", lead - 500, y0 + 1000, lead + 500, y0 - 2400)
        self.box("met3", lead - 400, y0 - 2400, lead + 400, y0 - 1600)
        self.cuts("via3", lead - 310, y0 - 2310, lead + 310, y0 - 1690, 200, 200)
        self.drops.append((plate, lead, y0 - 2000, "met3"))
        return x0 + 300, y0 + 300, x1 - 300, y1 - 300

    def plate_vias(self, area):
        self.cuts("via3", *area, 200, 600)

    def mim_grid(self, columns, x0, y0, side=28130, gap=2000, strip=2000):
        """cap_mim_m3_1 units in columns from (x0, y0), each column listed from the bottom as (top plate, bottom plate).

        Neighbouring units on one net share their plates. Dummy strips of capm, strip nm wide, edge
        the array at the unit gap on one vss frame of met3 over met1, and a met4 patch at each corner
        ties their tops to it. Each column leaves from its bottom unit through the lower strip, the
        bottom plate on met2 under it and the top plate on met4 over it, to met3 drops 5.8 um below
        the array; the right half of the columns is mirrored. Returns the frame's outer box.
        """
        pitch, rows = side + gap, len(columns[0])

        def net(c, r, plate):
            return columns[c][r][plate] if 0 <= c < len(columns) and 0 <= r < rows else None

        def turn(c):
            quarter = side // 40 * 10
            return quarter if 2 * c < len(columns) - 1 else side - quarter

        def linked(c, r):
            # top plates of neighbours in a row are joined only where one of them has no way down its column
            grounded = lambda c: all(net(c, k, 0) == net(c, r, 0) for k in range(r))
            return net(c + 1, r, 0) == net(c, r, 0) and not (grounded(c) and grounded(c + 1))

        for c, column in enumerate(columns):
            for r, nets in enumerate(column):
                x, y = x0 + c * pitch, y0 + r * pitch
                self.box("capm", x, y, x + side, y + side)
                self.box("met3", x - 200, y - 200, x + side + 200, y + side + 200)
                # Magic counts met4 over the plate as met4 over met3, though the capm shields it in fact,
                # so the top plate is taken up only by small met4 patches where its leads and links land.
                middle, lead = side // 20 * 10, turn(c)
                patches = [(lead, 1000)] * (r == 0 or net(c, r - 1, 0) == nets[0])
                patches += [(lead, side - 1000)] * (net(c, r + 1, 0) == nets[0])
                patches += [(1000, middle)] * (c > 0 and linked(c - 1, r))
                patches += [(side - 1000, middle)] * linked(c, r)
                for px, py in patches:
                    self.box("met4", x + px - 700, y + py - 700, x + px + 700, y + py + 700)
                    self.cuts("via3", x + px - 500, y + py - 500, x + px + 500, y + py + 500, 200, 200)
                if linked(c, r):
                    self.box("met4", x + side - 1000, y + middle - 500, x + pitch + 1000, y + middle + 500)
                if net(c, r + 1, 0) == nets[0]:
                    self.box("met4", x + lead - 500, y + side - 1000, x + lead + 500, y + pitch + 1000)
                right, above = net(c + 1, r, 1) == nets[1], net(c, r + 1, 1) == nets[1]
                if right:
                    self.box("met3", x + side + 200, y - 200, x + pitch - 200, y + side + 200)
                if above:
                    self.box("met3", x - 200, y + side + 200, x + side + 200, y + pitch - 200)
                if right and above and net(c + 1, r + 1, 1) == nets[1]:
                    self.box("met3", x + side + 200, y + side + 200, x + pitch - 200, y + pitch - 200)

        # dummy strips on their frame
        left, bottom = x0, y0
        right, top = x0 + len(columns) * pitch - gap, y0 + rows * pitch - gap
        outer = (left - gap - strip - 200, bottom - gap - strip - 200, right + gap + strip + 200, top + gap + strip + 200)
        self.box("capm", left - gap - strip, bottom - gap - strip, right + gap + strip, bottom - gap)
        self.box("capm", left - gap - strip, top + gap, right + gap + strip, top + gap + strip)
        self.box("capm", left - gap - strip, bottom, left - gap, top)
        self.box("capm", right + gap, bottom, right + gap + strip, top)
        for layer in ("met3", "met1"):
            self.box(layer, outer[0], outer[1], outer[2], bottom - gap + 200)
            self.box(layer, outer[0], top + gap - 200, outer[2], outer[3])
            self.box(layer, outer[0], outer[1], left - gap + 200, outer[3])
            self.box(layer, right + gap - 200, outer[1], outer[2], outer[3])
        for xa in (left - gap - strip, right + gap):
            xb = xa + strip
            for edge, facing in ((bottom, 1), (top, -1)):
                # edge is the side strip's end and the corner square lies beyond it, towards the long strip
                far = edge - facing * (gap + strip)
                self.box("met4", xa + 150, far + facing * 150, xb - 150, edge + facing * 1500)
                self.cuts("via3", xa + 300, min(far + facing * 300, edge - facing * (gap + 300)),
                          xb - 300, max(far + facing * 300, edge - facing * (gap + 300)), 200, 400)
                self.cuts("via3", xa + 300, min(edge + facing * 300, edge + facing * 1200),
                          xb - 300, max(edge + facing * 300, edge + facing * 1200), 200, 400)
                self.cuts("via3", xa + 300, min(edge - facing * 500, edge - facing * 1500),
                          xa + 900, max(edge - facing * 500, edge - facing * 1500), 200, 200)
                self.via("via2", xb - 500, edge - facing * 1400, ["met2"])
                self.via("via1", xb - 500, edge - facing * 600, ["met1", "met2"])
                self.box("met2", xb - 650, min(edge - facing * 1400, edge - facing * 600),
                         xb - 350, max(edge - facing * 1400, edge - facing * 600))

        # the columns' ways down
        for c, column in enumerate(columns):
            upper, lower = column[0]
            x = x0 + c * pitch
            lead, jumper = x + turn(c), x + side - turn(c)
            landing = bottom - 5800
            self.box("met3", jumper - 300, bottom - 620, jumper + 300, bottom)
            self.via("via2", jumper, bottom - 435, ["met2", "met3"])
            self.box("met2", jumper - 150, landing, jumper + 150, bottom - 435)
            self.via("via2", jumper, landing, ["met2", "met3"])
            self.box("met3", jumper - 400, landing - 400, jumper + 400, landing + 400)
            self.box("met4", lead - 500, landing - 400, lead + 500, bottom + 1000)
            self.box("met3", lead - 400, landing - 400, lead + 400, landing + 400)
            self.cuts("via3", lead - 310, landing - 310, lead + 310, landing + 310, 200, 200)
            self.drops += [(lower, jumper, landing, "met3"), (upper, lead, landing, "met3")]
        return outer

    # routing

    def channel(self, tracks, base, pitch, stack_y=None, reach=None):
        """Every drop onto its net's met2 track; tracks are groups of nets from the bottom up.

        Drops of style met1 come from below, stack (met1 to met3 at stack_y) and met3 from above, so
        the two directions never meet. reach gives a net's track a span of at least (x0, x1), so that
        the two nets of a matched pair can carry tracks of equal length. Returns each net's track y
        and its span in x.
        """
        track_y = {net: base + k * pitch for k, group in enumerate(tracks) for net in group}
        spans = {}
        # A via on a track gets no met2 pad, since the track encloses it and two close pads would leave a notch.
        for net, x, y, style in self.drops:
            level = track_y[net]
            if style == "met1":
                self.box("met1", x - 130, y, x + 130, level)
                self.via("via1", x, level, ["met1"])
            elif style == "stack":
                self.box("met1", x - 130, y, x + 130, stack_y)
                self.via("via1", x, stack_y)
                self.via("via2", x, stack_y)
                self.box("met3", x - 165, stack_y, x + 165, level)
                self.via("via2", x, level, ["met3"])
            else:
                self.box("met3", x - 300, y, x + 300, level)
                self.via("via2", x, level, ["met3"])
            low, high = spans.get(net, (x, x))
            spans[net] = min(low, x), max(high, x)
        for net, (x0, x1) in (reach or {}).items():
            spans[net] = min(spans[net][0], x0), max(spans[net][1], x1)
        for group in tracks:
            ends = sorted(spans[net] for net in group)
            assert all(left[1] + 1200 < right[0] for left, right in zip(ends, ends[1:])), f"track {group} overlaps"
            for net in group:
                self.box("met2", spans[net][0] - 300, track_y[net] - 150, spans[net][1] + 300, track_y[net] + 150)
        return track_y, spans

    # instances

    def place(self, name, x, y, turn=0, mirror=False):
        """An instance of build/layout/NAME.gds, turned by turn * 90 degrees after a mirror about the
        x axis, with the lower left corner of its box at (x, y); returns its box and its labels as
        net -> (layer, x, y).
        """
        if self.layout.has_cell(name):
            cell = self.layout.cell(name)
        else:
            source = db.Layout()
            source.read(str(ROOT / f"build/layout/{name}.gds"))
            cell = self.layout.create_cell(name)
            cell.copy_tree(source.top_cell())
        corner = cell.bbox().transformed(db.Trans(turn, mirror, 0, 0)).p1
        trans = db.Trans(turn, mirror, x - corner.x, y - corner.y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        pins = {}
        for layer, datatype in TEXT.values():
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                continue
            metal = next(name for name, pair in TEXT.items() if pair == (layer, datatype))
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    point = trans * db.Point(shape.text.x, shape.text.y)
                    pins[shape.text.string] = (metal, point.x, point.y)
        return cell.bbox().transformed(trans), pins

    # output

    def write(self, png=None, size=(1600, 700)):
        """build/layout/NAME.gds, and a picture for the documents with implants and cuts hidden."""
        gds = ROOT / f"build/layout/{self.name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds))
        if png is None:
            return gds

        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(str(gds))
        properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
        if properties.exists():
            view.load_layer_props(str(properties))
        shown = {"nwell", "diff", "tap", "poly", "li", "met1", "met2", "met3", "met4", "capm", "rpm"}
        for entry in view.each_layer():
            entry.visible = any((entry.source_layer, entry.source_datatype) == LAYERS[name] for name in shown)
        view.max_hier()
        view.zoom_fit()
        png = ROOT / png
        png.parent.mkdir(parents=True, exist_ok=True)
        view.save_image(str(png), *size)
        return gds
