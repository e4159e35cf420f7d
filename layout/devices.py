import math

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "m1": (68, 20),
    "via1": (68, 44),
    "m2": (69, 20),
    "via2": (69, 44),
    "m3": (70, 20),
    "via3": (70, 44),
    "m4": (71, 20),
    "capm": (89, 44),
    "lvtn": (125, 44),
}

PIN_LAYERS = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

METALS = ["li", "m1", "m2", "m3", "m4"]

# cut size, spacing, enclosure below (min, opposite sides), enclosure above
CUTS = {
    "mcon": (0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via1": (0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "via3": (0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}
CUT_BETWEEN = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}
MIN_AREA = {"li": 0.0561, "m1": 0.083, "m2": 0.0676, "m3": 0.24, "m4": 0.24}
MIN_WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}


def snap(value):
    return round(value / GRID) * GRID


def box(x0, y0, x1, y1):
    return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return box(rect.left - dx, rect.bottom - dy, rect.right + dx, rect.top + dy)


def positions(low, high, size, space):
    """Starts of as many cuts of size and space as fit in [low, high], centred."""
    count = int(math.floor((high - low + space) / (size + space) + 1e-6))
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = low + (high - low - span) / 2
    return [snap(start + index * (size + space)) for index in range(count)]


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.indices = {}

    def layer(self, name):
        if name not in self.indices:
            number, datatype = LAYERS.get(name) or PIN_LAYERS[name[:-4]]
            self.indices[name] = self.layout.layer(number, datatype)
        return self.indices[name]

    def rect(self, name, rect):
        self.cell.shapes(self.layer(name)).insert(rect)
        return rect

    def wire(self, name, x0, y0, x1, y1, width=None):
        """A horizontal or vertical wire between two points, square ends reaching past each point by half its width."""
        half = (width or MIN_WIDTH[name]) / 2
        return self.rect(name, box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))

    def cut_array(self, cut, region):
        size, space = CUTS[cut][0], CUTS[cut][1]
        xs = positions(region.left, region.right, size, space)
        ys = positions(region.bottom, region.top, size, space)
        for x in xs:
            for y in ys:
                self.rect(cut, box(x, y, x + size, y + size))
        return len(xs) * len(ys)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """Cuts from metal bottom up to metal top centred on (x, y), with landing pads that meet the area rules."""
        low, high = METALS.index(bottom), METALS.index(top)
        pads = []
        for level in range(low, high):
            lower, upper = METALS[level], METALS[level + 1]
            cut = CUT_BETWEEN[(lower, upper)]
            size, space, below, above = CUTS[cut]
            width = columns * size + (columns - 1) * space
            height = rows * size + (rows - 1) * space
            core = box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
            self.cut_array(cut, core)
            for name, enclosure in ((lower, below), (upper, above)):
                if rows >= columns:
                    pad = grow(core, enclosure[0], enclosure[1])
                else:
                    pad = grow(core, enclosure[1], enclosure[0])
                pad = self.fit_area(name, pad)
                self.rect(name, pad)
                pads.append(pad)
        return pads

    def fit_area(self, name, pad):
        width = max(pad.width(), MIN_WIDTH[name])
        height = max(pad.height(), MIN_WIDTH[name])
        while width * height < MIN_AREA[name] + 1e-6:
            if width <= height:
                width += 2 * GRID
            else:
                height += 2 * GRID
        centre = pad.center()
        return box(centre.x - width / 2, centre.y - height / 2, centre.x + width / 2, centre.y + height / 2)

    def label(self, metal, text, rect):
        self.rect(metal + ".pin", rect)
        self.cell.shapes(self.layer(metal + ".pin")).insert(db.DText(text, rect.center().x, rect.center().y))



def contact_column(canvas, x0, x1, y0, y1, with_metal=True, licons=True):
    """licon, li, mcon and met1 on a strip of diffusion or tap from x0 to x1 and y0 to y1."""
    centre = (x0 + x1) / 2
    cuts = licons
    licons = positions(y0 + 0.06, y1 - 0.06, 0.17, 0.17)
    for y in licons if cuts else []:
        canvas.rect("licon", box(centre - 0.085, y, centre + 0.085, y + 0.17))
    mcons = positions(y0 + 0.06, y1 - 0.06, 0.17, 0.19) if with_metal else licons
    li = box(centre - 0.085, min(licons[0] - 0.08, mcons[0]), centre + 0.085, max(licons[-1] + 0.25, mcons[-1] + 0.17))
    canvas.rect("li", li)
    if not with_metal:
        return li
    for y in mcons:
        canvas.rect("mcon", box(centre - 0.085, y, centre + 0.085, y + 0.17))
    m1 = box(centre - 0.115, mcons[0] - 0.06, centre + 0.115, mcons[-1] + 0.17 + 0.06)
    canvas.rect("m1", m1)
    return m1


class Placed:
    """A device cell placed in a parent, with its terminals in the parent's coordinates."""

    def __init__(self, device, transform):
        self.device, self.transform = device, transform
        self.bbox = transform * device.bbox

    def __getattr__(self, name):
        value = getattr(self.device, name)
        if isinstance(value, db.DBox):
            return self.transform * value
        if isinstance(value, list):
            return [self.transform * item for item in value]
        return value


class Mosfet:
    """nfet_01v8 or pfet_01v8 with nf vertical gates, in a cell of its own with its diffusion from (0, 0).

    Columns alternate source and drain, sources first. Sources are strapped on a met1 bus below the diffusion,
    drains on a met2 strap across the middle of the fingers and gates on a met1 bar above."""

    SD = 0.36
    cache = {}

    def __new__(cls, layout, kind, w, l, nf, short_drains=False, threshold=None):
        if threshold not in (None, "lvt"):
            raise ValueError("unknown threshold %r" % threshold)
        key = (id(layout), kind, w, l, nf, short_drains, threshold)
        if key not in cls.cache:
            device = super().__new__(cls)
            device.build(layout, kind, w, l, nf, short_drains, threshold)
            cls.cache[key] = device
        return cls.cache[key]

    def build(self, layout, kind, w, l, nf, short_drains, threshold=None):
        name = "%sfet_w%s_l%s_nf%d" % (kind, ("%g" % w).replace(".", "p"), ("%g" % l).replace(".", "p"), nf)
        if short_drains:
            name += "_short"
        if threshold:
            name += "_" + threshold
        canvas = self.canvas = Canvas(layout, name)
        self.finger = snap(w / nf)
        self.l, self.nf = l, nf
        pitch = self.SD + l
        width = (nf + 1) * self.SD + nf * l
        top = self.finger
        self.diff = canvas.rect("diff", box(0, 0, width, top))
        canvas.rect("nsdm" if kind == "n" else "psdm", grow(self.diff, 0.125))

        self.columns = []
        for index in range(nf + 1):
            left = index * pitch
            # a short drain carries met1 only where its via lands, which keeps the node's sidewall capacitance low
            if short_drains and index % 2:
                middle = self.finger / 2
                contact_column(canvas, left, left + self.SD, 0, top, with_metal=False)
                self.columns.append(contact_column(canvas, left, left + self.SD, middle - 0.8, middle + 0.8, licons=False))
            else:
                self.columns.append(contact_column(canvas, left, left + self.SD, 0, top))
        sources = self.columns[0::2]
        drains = self.columns[1::2]

        # gates and their contact bar
        gates = []
        for index in range(nf):
            left = index * pitch + self.SD
            gates.append(canvas.rect("poly", box(left, -0.2, left + l, top + 0.2)))
        if threshold == "lvt":
            canvas.rect("lvtn", box(gates[0].left - 0.18, -0.18, gates[-1].right + 0.18, top + 0.18))
        bar_left, bar_right = gates[0].left, gates[-1].right
        if bar_right - bar_left < 0.37:
            middle = (bar_left + bar_right) / 2
            bar_left, bar_right = middle - 0.185, middle + 0.185
        bar = canvas.rect("poly", box(bar_left, top + 0.2, bar_right, top + 0.53))
        licons = positions(bar.left + 0.05, bar.right - 0.05, 0.17, 0.17)
        for xl in licons:
            canvas.rect("licon", box(xl, top + 0.28, xl + 0.17, top + 0.45))
        canvas.rect("npc", box(licons[0] - 0.1, top + 0.18, licons[-1] + 0.27, top + 0.55))
        gate_li = canvas.rect("li", box(licons[0] - 0.08, top + 0.28, licons[-1] + 0.25, top + 0.45))
        mcons = positions(gate_li.left + 0.06, gate_li.right - 0.06, 0.17, 0.19)
        for xm in mcons:
            canvas.rect("mcon", box(xm, top + 0.28, xm + 0.17, top + 0.45))
        self.gate = canvas.rect("m1", box(min(mcons[0] - 0.06, bar.left), top + 0.25, max(mcons[-1] + 0.23, bar.right), top + 0.48))

        # source bus below the diffusion
        bus_top = -0.3
        for column in sources:
            canvas.rect("m1", box(column.left, bus_top, column.right, column.bottom))
        self.source = canvas.rect("m1", box(sources[0].left, bus_top - 0.4, sources[-1].right, bus_top))

        # drain strap across the fingers
        middle = self.finger / 2
        rows = max(1, min(4, int((self.finger - 0.6) / 0.64)))
        strap = []
        for column in drains:
            pad = canvas.via("m1", "m2", column.center().x, middle, rows=rows)[-1]
            strap.append(canvas.rect("m2", box(pad.center().x - 0.16, pad.bottom, pad.center().x + 0.16, pad.top)))
        self.drain = canvas.rect("m2", box(strap[0].left, strap[0].bottom, strap[-1].right, strap[0].top))
        self.bbox = box(0, -0.7, width, top + 0.55)

    def place(self, parent, x, y, flip_x=False, flip_y=False, rotate=False):
        """Places the device with the lower left corner of its outline at (x, y)."""
        code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(flip_x, flip_y)]
        transform = db.DTrans(code)
        if rotate:
            transform = db.DTrans(db.DTrans.R90) * transform
        outline = transform * self.bbox
        transform = db.DTrans(snap(x - outline.left), snap(y - outline.bottom)) * transform
        parent.cell.insert(db.DCellInstArray(self.canvas.cell.cell_index(), transform))
        return Placed(self, transform)


def tap(canvas, kind, x0, y0, x1, y1, well=True):
    """A substrate (p) or well (n) tap strip with contacts, strapped on met1."""
    rect = canvas.rect("tap", box(x0, y0, x1, y1))
    canvas.rect("psdm" if kind == "p" else "nsdm", grow(rect, 0.125))
    if kind == "n" and well:
        canvas.rect("nwell", grow(rect, 0.18))
    horizontal = rect.width() > rect.height()
    if horizontal:
        licons = positions(x0 + 0.06, x1 - 0.06, 0.17, 0.17)
        yc = (y0 + y1) / 2
        for x in licons:
            canvas.rect("licon", box(x, yc - 0.085, x + 0.17, yc + 0.085))
        mcons = positions(x0 + 0.06, x1 - 0.06, 0.17, 0.19)
        canvas.rect("li", box(min(licons[0] - 0.08, mcons[0]), yc - 0.085, max(licons[-1] + 0.25, mcons[-1] + 0.17), yc + 0.085))
        for x in mcons:
            canvas.rect("mcon", box(x, yc - 0.085, x + 0.17, yc + 0.085))
        return canvas.rect("m1", box(mcons[0] - 0.06, yc - 0.115, mcons[-1] + 0.23, yc + 0.115))
    return contact_column(canvas, x0, x1, y0, y1)


class Resistor:
    """sky130_fd_pr__res_high_po of width w and length l, the length being that of its 66/13 marker.

    The body runs along y from the lower contact head to the upper one. Each head carries 0.19 by 2.0 um contacts
    as Magic draws them, li and met1. RPM, PSDM and NPC are drawn by the caller over a whole array."""

    HEAD = 2.08

    def __init__(self, canvas, w, l, x, y):
        self.w, self.l = w, l
        self.body = box(x, y + self.HEAD, x + w, y + self.HEAD + l)
        self.poly = canvas.rect("poly", box(x, y, x + w, self.body.top + self.HEAD))
        canvas.rect("polyres", self.body)
        self.heads = []
        for start in (y, self.body.top):
            if start == y:
                cut_low, cut_high = y + 0.08, self.body.bottom
                li = box(x, y, x + w, self.body.bottom + 0.08)
            else:
                cut_low, cut_high = self.body.top, self.body.top + 2.0
                li = box(x, self.body.top - 0.08, x + w, self.body.top + self.HEAD)
            for xs in positions(x + 0.08, x + w - 0.08, 0.19, 0.52):
                canvas.rect("licon", box(xs, cut_low, xs + 0.19, cut_high))
            canvas.rect("li", li)
            inner = grow(li, -0.09, -0.12)
            canvas.cut_array("mcon", inner)
            mcons = positions(inner.left, inner.right, 0.17, 0.19)
            left, right = mcons[0] - 0.03, mcons[-1] + 0.2
            if right - left < 0.14:
                left, right = li.left, li.right
            self.heads.append(canvas.rect("m1", box(min(left, li.left + 0.03), li.bottom + 0.06, max(right, li.right - 0.03), li.top - 0.06)))
        self.bottom, self.top = self.heads

    @staticmethod
    def implants(canvas, resistors):
        extent = db.DBox()
        for resistor in resistors:
            extent += resistor.poly
        canvas.rect("rpm", grow(extent, 0.2))
        canvas.rect("psdm", grow(extent, 0.125))
        canvas.rect("npc", grow(extent, 0.095))


def resistor_chain(canvas, w, lengths, x, y, pitch):
    """Series segments side by side along x, joined alternately at the top and bottom heads on met1."""
    segments = []
    for index, length in enumerate(lengths):
        segments.append(Resistor(canvas, w, length, x + index * pitch, y))
    for index in range(len(segments) - 1):
        first, second = segments[index], segments[index + 1]
        side = "top" if index % 2 == 0 else "bottom"
        a, b = getattr(first, side), getattr(second, side)
        canvas.rect("m1", box(a.left, a.bottom, b.right, a.top))
        canvas.rect("li", box(a.left, a.bottom, b.right, a.top))
    return segments


class Mim:
    """sky130_fd_pr__cap_mim_m3_1 of w by l with its lower left capm corner at (x, y).

    The met4 top plate covers the capm and a via3 array. The met3 bottom plate surrounds the capm by margin."""

    def __init__(self, canvas, w, l, x, y, margin=0.14, plate=True, fingers=0):
        self.capm = canvas.rect("capm", box(x, y, x + w, y + l))
        self.bottom = grow(self.capm, margin)
        if plate:
            canvas.rect("m3", self.bottom)
        inner = grow(self.capm, -0.14)
        if not fingers:
            canvas.cut_array("via3", inner)
            self.top = canvas.rect("m4", self.capm)
            return

        # a comb of met4 fingers from a bar along the top edge, because met4 edges over the plate margin and
        # the contact array add to the output node what a full plate would
        bar = box(inner.left, inner.top - 0.2, inner.right, inner.top)
        canvas.cut_array("via3", bar)
        self.top = canvas.rect("m4", grow(bar, 0.065))
        for index in range(fingers):
            centre = inner.left + (index + 0.5) * inner.width() / fingers
            column = box(centre - 0.1, inner.bottom, centre + 0.1, bar.bottom - 0.2)
            canvas.cut_array("via3", column)
            canvas.rect("m4", box(centre - 0.165, column.bottom - 0.065, centre + 0.165, self.top.top))
