"""SKY130 layers and device primitives for the drawn analog cells."""
import math
import os

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_res": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
}
LABEL_LAYERS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut name: (size, spacing, enclosure below (across, along), enclosure above (across, along))
CUTS = {
    "mcon": (0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via1": (0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "via3": (0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

LICON = 0.17
LICON_SPACE = 0.17
GATE_CONTACT_SPACE = 0.055
EPSILON = 1e-6


def snap(value):
    return round(value * 200) * 5


def count(length, size, space, margin):
    # Round with an epsilon: a float just under an integer would drop a whole column.
    return max(0, int(math.floor((length - 2 * margin + space) / (size + space) + EPSILON)))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def read_sizes(path):
    """Model and sizes of every X device in a one-subcircuit SPICE file, by instance name."""
    devices = {}
    for line in open(path):
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = [w for w in words[1:] if "=" not in w][-1]
        sizes = {k.lower(): float(v) for k, v in (w.split("=", 1) for w in words if "=" in w)}
        sizes.setdefault("nf", 1)
        devices[words[0].upper()] = dict(sizes, model=model.replace("sky130_fd_pr__", ""))
    return devices


def write_cell(drawing, path):
    """Write a drawn cell to path, making its folder."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    drawing.write(path)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.index.update({"label:" + key: self.layout.layer(*pair) for key, pair in LABEL_LAYERS.items()})

    def box(self, layer, box):
        x1, y1, x2, y2 = (snap(v) for v in box)
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} box {box}")
        self.cell.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))
        return box

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index["label:" + layer]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def cuts(self, layer, box, size, space, margin_x, margin_y):
        nx = count(box[2] - box[0], size, space, margin_x)
        ny = count(box[3] - box[1], size, space, margin_y)
        if nx == 0 or ny == 0:
            raise ValueError(f"no room for {layer} in {box}")
        pitch = size + space
        # The array's origin goes on the grid, so that every cut keeps its size.
        x0 = snap((box[0] + box[2]) / 2 - (nx * pitch - space) / 2) / 1000
        y0 = snap((box[1] + box[3]) / 2 - (ny * pitch - space) / 2) / 1000
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(layer, (x, y, x + size, y + size))
        return (x0, y0, x0 + nx * pitch - space, y0 + ny * pitch - space)

    def write(self, path):
        self.layout.write(path)


# Contacts and vias

def via(d, box, bottom, top, vertical=True):
    """Metal on every layer from bottom to top over box, with a cut array between each pair."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        d.box(metal, box)
    for lower in levels[:-1]:
        name = CUT_ABOVE[lower]
        size, space, below, above = CUTS[name]
        across = max(below[0], above[0])
        along = max(below[1], above[1])
        mx, my = (across, along) if vertical else (along, across)
        d.cuts(name, box, size, space, mx, my)
    return box


# Transistors

class Row:
    """Geometry of a drawn finger row, for the cell that wires it."""

    def __init__(self):
        self.strips = []        # met1 box of each diffusion strip
        self.nets = []
        self.heads = {}         # gate net: met1 strap over its gate heads
        self.pads = {}          # gate net: met1 pad of each of its heads
        self.diff = None
        self.extent = None


def row_length(l, fingers):
    return LICON + 0.12 + fingers * (l + 2 * GATE_CONTACT_SPACE + LICON)


def nmos_row(d, x, y, w, l, gates, nets, flavour="nfet_01v8", sides=None, strap=0.4, lanes=None,
             islands=()):
    """Vertical fingers of width w and length l with shared diffusion, left edge of the
    diffusion at x and its bottom at y.

    gates[i] is the gate net of finger i, or None for a dummy whose gate is tied by li
    to its outer strip. nets[i] is the net of diffusion strip i. sides maps a gate net to
    "top" or "bottom", where its contacts and met1 strap go. lanes maps a gate net to an
    extra distance of its heads from the diffusion, so that two nets can share a side.
    Gate nets in islands keep a met1 pad on each head instead of one strap, for a strap
    on a higher metal.
    """
    sides = sides or {}
    lanes = lanes or {}
    if len(nets) != len(gates) + 1:
        raise ValueError("a row needs one more strip than fingers")
    row = Row()
    row.nets = list(nets)
    pitch = l + 2 * GATE_CONTACT_SPACE + LICON
    edge = LICON / 2 + 0.06
    strip_x = [x + edge + i * pitch for i in range(len(nets))]
    gate_x = [sx + pitch / 2 for sx in strip_x[:-1]]
    row.strip_x, row.gate_x = strip_x, gate_x
    row.diff = d.box("diff", (x, y, strip_x[-1] + edge, y + w))
    d.box("nsdm", grow(row.diff, 0.125))
    if flavour == "nfet_01v8_lvt":
        d.box("lvtn", grow(row.diff, 0.18))
    elif flavour != "nfet_01v8":
        raise ValueError(f"unknown flavour {flavour}")

    # source and drain strips
    for sx in strip_x:
        column = (sx - LICON / 2, y + 0.06, sx + LICON / 2, y + w - 0.06)
        placed = d.cuts("licon", column, LICON, LICON_SPACE, 0, 0)
        li_box = d.box("li", (sx - LICON / 2, placed[1] - 0.08, sx + LICON / 2, placed[3] + 0.08))
        d.cuts("mcon", (li_box[0], max(li_box[1], column[1]), li_box[2], min(li_box[3], column[3])),
               0.17, 0.19, 0, 0)
        row.strips.append(d.box("met1", (sx - 0.13, y, sx + 0.13, y + w)))

    # dummies take the side away from their neighbour
    dummy_side = {}
    for i, gate in enumerate(gates):
        if gate is None:
            outer = 0 if i == 0 else (len(nets) - 1 if i == len(gates) - 1 else None)
            if outer is None or nets[i] != nets[i + 1]:
                raise ValueError("a dummy sits at a row end between strips of one net")
            neighbour = gates[1] if i == 0 else gates[-2]
            dummy_side[i] = "bottom" if sides.get(neighbour, "top") == "top" else "top"

    # runs of fingers with one gate net share a poly bar
    runs = []
    for i, gate in enumerate(gates):
        if gate is not None and runs and runs[-1][0] == gate and runs[-1][2] == i - 1:
            runs[-1][2] = i
        else:
            runs.append([gate, i, i])

    top, bottom = y + w, y
    head_boxes = {"top": [], "bottom": []}
    for gate, first, last in runs:
        side = dummy_side[first] if gate is None else sides.get(gate, "top")
        sign = 1 if side == "top" else -1
        lane = lanes.get(gate, 0)
        base = y + w + lane if side == "top" else y - lane

        def span(a, b):
            return (min(base + sign * a, base + sign * b), max(base + sign * a, base + sign * b))

        left, right = gate_x[first] - l / 2, gate_x[last] + l / 2
        if right - left < LICON + 0.1:
            middle = (left + right) / 2
            left, right = middle - (LICON + 0.1) / 2, middle + (LICON + 0.1) / 2
        bar_y = span(0.17, 0.50)
        licon_y = span(0.25, 0.42)
        for i in range(first, last + 1):
            finger_y = span(-w - 0.13 - lane, 0.17)
            d.box("poly", (gate_x[i] - l / 2, finger_y[0], gate_x[i] + l / 2, finger_y[1]))
        d.box("poly", (left, bar_y[0], right, bar_y[1]))
        placed = d.cuts("licon", (left, licon_y[0], right, licon_y[1]), LICON, LICON_SPACE, 0.05, 0)
        li_box = (placed[0] - 0.08, licon_y[0], placed[2] + 0.08, licon_y[1])
        head_boxes[side].append(placed)
        if gate is None:
            sx = strip_x[0] if first == 0 else strip_x[-1]
            li_box = union(li_box, (sx - LICON / 2, li_box[1], sx + LICON / 2, li_box[3]))
            reach = span(-0.2, 0.25)
            d.box("li", (sx - LICON / 2, reach[0], sx + LICON / 2, reach[1]))
            d.box("li", li_box)
        else:
            d.box("li", li_box)
            d.cuts("mcon", li_box, 0.17, 0.19, 0.06, 0)
            pad_y = span(0.22, 0.22 + strap)
            pad = (li_box[0], pad_y[0], li_box[2], pad_y[1])
            row.heads[gate] = union(row.heads[gate], pad) if gate in row.heads else pad
            row.pads.setdefault(gate, []).append(pad)
        top = max(top, bar_y[1])
        bottom = min(bottom, bar_y[0])

    # one npc strip a side covers every gate contact there
    for side, placed in head_boxes.items():
        if placed:
            d.box("npc", grow(union(*placed), 0.1))
    for gate, pad in row.heads.items():
        for piece in (row.pads[gate] if gate in islands else [pad]):
            d.box("met1", piece)
        top, bottom = max(top, pad[3]), min(bottom, pad[1])
    for gate in row.heads:
        others = [p for g, p in row.heads.items() if g != gate]
        for other in others:
            if other[0] < row.heads[gate][2] and row.heads[gate][0] < other[2] and \
                    other[1] < row.heads[gate][3] and row.heads[gate][1] < other[3]:
                raise ValueError(f"gate straps of {gate} and another net overlap")
    row.extent = (x, bottom, row.diff[2], top)
    return row


def gate_capacitor(d, x, y, w, l, fingers, gate, plate, side="top", strap=0.4):
    """An NMOS whose diffusion strips are all one plate net, with the gate as the other plate."""
    return nmos_row(d, x, y, w, l, [gate] * fingers, [plate] * (fingers + 1),
                    sides={gate: side}, strap=strap)


def strap(d, row, indices, y1, y2):
    """A met2 strap across the row that takes the chosen strips up through via1."""
    boxes = [row.strips[i] for i in indices]
    band = d.box("met2", (min(b[0] for b in boxes), y1, max(b[2] for b in boxes), y2))
    for b in boxes:
        via(d, (b[0], y1, b[2], y2), "met1", "met2")
    return band


# Guard ring

def ptap_ring(d, box, width=0.34):
    """A p-tap ring whose inner edge is box, with li and met1 over it."""
    x1, y1, x2, y2 = box
    sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
             (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
    return [ptap_bar(d, side) for side in sides]


def ptap_bar(d, box):
    d.box("tap", box)
    d.box("psdm", grow(box, 0.125))
    horizontal = box[2] - box[0] > box[3] - box[1]
    # contacts keep 0.2 from the bar ends, clear of the crossing bar's contacts at a corner
    mx, my = (0.2, 0.06) if horizontal else (0.06, 0.2)
    d.cuts("licon", box, LICON, LICON_SPACE, mx, my)
    d.box("li", box)
    d.cuts("mcon", box, 0.17, 0.19, *((0.2, 0.03) if horizontal else (0.03, 0.2)))
    d.box("met1", box)
    return box


# Poly resistors

def generic_po_head(rows):
    """Poly beyond each end of a res_generic_po body, contacts included."""
    return 0.12 + rows * (LICON + LICON_SPACE) - LICON_SPACE + 0.08


def res_generic_po(d, x, y, w, l, rows=4, horizontal=False):
    """res_generic_po of width w and body length l from (x, y), running up the page or,
    if horizontal, to the right; returns the met1 pads of its two terminals, the one
    nearer (x, y) first."""

    def to_page(box):
        u1, v1, u2, v2 = box
        return (x + v1, y + u1, x + v2, y + u2) if horizontal else (x + u1, y + v1, x + u2, y + v2)

    def to_body(box):
        x1, y1, x2, y2 = box
        return (y1 - y, x1 - x, y2 - y, x2 - x) if horizontal else (x1 - x, y1 - y, x2 - x, y2 - y)

    def cuts(layer, box, size, space, across, along):
        margins = (along, across) if horizontal else (across, along)
        return to_body(d.cuts(layer, to_page(box), size, space, *margins))

    gap = 0.12
    head = generic_po_head(rows)
    d.box("poly", to_page((0, -head, w, l + head)))
    d.box("poly_res", to_page((0, 0, w, l)))
    pads = []
    for start, sign in ((-gap, -1), (l + gap, 1)):
        end = start + sign * (rows * (LICON + LICON_SPACE) - LICON_SPACE)
        placed = cuts("licon", (0, min(start, end), w, max(start, end)), LICON, LICON_SPACE, 0.08, 0)
        d.box("npc", to_page(grow(placed, 0.1)))
        li_box = (placed[0] - 0.08, placed[1], placed[2] + 0.08, placed[3])
        d.box("li", to_page(li_box))
        cuts("mcon", li_box, 0.17, 0.19, 0.06, 0)
        pads.append(d.box("met1", to_page((li_box[0], li_box[1] - 0.03, li_box[2], li_box[3] + 0.03))))
    return pads


def res_high_po(d, x, y, l):
    """Vertical res_high_po of width 0.35 and length l from (x, y); the kit's 2 um
    contact slots sit outside the body."""
    w = 0.35
    head = 2.08
    poly = d.box("poly", (x, y - head, x + w, y + l + head))
    d.box("poly_res", (x, y, x + w, y + l))
    d.box("rpm", grow(poly, 0.46, 0.2))
    d.box("psdm", grow(poly, 0.46, 0.2))
    d.box("npc", grow(poly, 0.095))
    pads = []
    for end, sign in ((y - head, 1), (y + l + head, -1)):
        slot_y = sorted((end + sign * 0.08, end + sign * 2.08))
        middle = x + w / 2
        d.box("licon", (middle - 0.095, slot_y[0], middle + 0.095, slot_y[1]))
        li_y = sorted((end, end + sign * 2.16))
        d.box("li", (x, li_y[0], x + w, li_y[1]))
        placed = d.cuts("mcon", (middle - 0.085, slot_y[0], middle + 0.085, slot_y[1]), 0.17, 0.19, 0, 0)
        pads.append(d.box("met1", (middle - 0.125, placed[1] - 0.065, middle + 0.125, placed[3] + 0.065)))
    return pads


def res_high_po_series(d, x, y, l, segments, pitch=1.2):
    """res_high_po of total length l in equal segments pitch apart from (x, y), to the
    left for a negative pitch, joined at alternate ends; returns the met1 pads of its two
    ends, the first segment's bottom one first. Neighbouring segments' implants overlap,
    as their spacing rules need."""
    length = l / segments
    pads = [res_high_po(d, x + k * pitch, y, length) for k in range(segments)]
    for k in range(segments - 1):
        end = 1 if k % 2 == 0 else 0
        a, b = pads[k][end], pads[k + 1][end]
        d.box("met1", (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])))
    return pads[0][0], pads[-1][1 if segments % 2 else 0]


def poly_dummy(d, box):
    d.box("poly", box)
    return box


# MIM capacitor

def cap_mim_m3_1(d, x, y, w, l, strip=True):
    """cap_mim_m3_1 with its capm at (x, y); returns the met4 top plate and the met4
    strip that reaches the met3 bottom plate on the right, or None without the strip,
    for a bottom plate wired on met3."""
    capm = d.box("capm", (x, y, x + w, y + l))
    d.box("met3", (x - 0.2, y - 0.2, x + w + (1.66 if strip else 0.2), y + l + 0.2))
    top = d.box("met4", grow(capm, -0.195))
    d.cuts("via3", grow(capm, -0.2), 0.2, 0.2, 0.2, 0.2)
    if not strip:
        return top, None
    reach = (x + w + 1.16, y - 0.14, x + w + 1.64, y + l + 0.14)
    d.box("met4", reach)
    d.cuts("via3", (x + w + 1.3, reach[1], x + w + 1.5, reach[3]), 0.2, 0.2, 0, 0.2)
    return top, reach


# Orientation

def mirror(box):
    return (-box[2], box[1], -box[0], box[3])


def transpose(box):
    return (box[1], box[0], box[3], box[2])


class Reflected:
    """Draws through to a drawing reflected across x = 0 ("mirror") or across the
    diagonal ("transpose"), so that a primitive drawn one way serves the other. Boxes
    given and returned stay in the reflected frame."""

    def __init__(self, drawing, how):
        self.drawing = drawing
        self.swap = how == "transpose"
        self.map = transpose if self.swap else mirror

    def box(self, layer, box):
        self.drawing.box(layer, self.map(box))
        return box

    def cuts(self, layer, box, size, space, margin_x, margin_y):
        margins = (margin_y, margin_x) if self.swap else (margin_x, margin_y)
        return self.map(self.drawing.cuts(layer, self.map(box), size, space, *margins))

    def label(self, layer, x, y, text):
        point = self.map((x, y, x, y))
        self.drawing.label(layer, point[0], point[1], text)
