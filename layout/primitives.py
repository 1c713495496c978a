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


class Canvas:
    """One top cell, with the device tables that its islands, stripes and MIMs are drawn from.

    mos: name -> (model, finger width um, length um, drain, gate, source)
    res: name -> (top net, bottom net, length um, stripes in series), res_high_po_0p35
    mim: name -> (top plate, bottom plate, side um), cap_mim_m3_1
    Every pin that is left for routing goes into drops as (net, x, y, style).
    """

    def __init__(self, name, mos=None, res=None, mim=None):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.mos, self.res, self.mims = mos or {}, res or {}, mim or {}
        self.drops = []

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

    def island(self, x, edge, facing, start, fingers, supply, rail, style):
        """One diffusion of fingers from x, its channel-side edge at edge; returns its right end.

        The net at the left end is start, and each finger continues from the net before it. A terminal
        on supply goes straight to the rail at y = rail on met1; the others become drops.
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
            else:
                self.drops.append((net, centre, (low + high) // 2, style))

        for k, name in enumerate(fingers):
            gate = self.mos[name][4]
            x0 = x + SD + k * (length + SD)
            side, direction = (back, -facing) if gate == supply else (edge, facing)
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
