"""Layout of ftd_stage, sized from its schematic."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "ftd_stage.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "ftd_stage.gds")

RING = 0.34
MARGIN = 0.45
HEAD = 0.62
DUMMY_HEAD = 0.5
GROUP_GAP = 0.7
CHANNEL = 0.9
FAR_LANE = 0.6
RISER = 1.4
SLOT = 2.1
RESISTOR_PITCH = 1.2
CAP_FINGER = 28.0
CAP_ROWS = (("vbq", 54), ("vcas", 50), ("vbq", 54), ("tgate", 11, "vbq", 42))
# Magic's LU.2: every N diffusion within 15 um of a p-tap
TAP_REACH = 15.0

# Riser slots over the doubler core, (side, k) at side * (SLOT/2 + k SLOT). cp takes
# the mirror image of cn's slots, so that the two outputs see the same wiring.
CN_SLOTS = ((-1, 0), (-1, 4), (1, 5), (1, 9))
SOURCE_SLOTS = {"sa": (1, 6), "sb": (3, 8)}
VSS_SLOTS = (0, 2, 5, 7)

# Cascode groups, left to right: a common centroid, and the mirror image of itself
# with n and p exchanged
CASCODE_ORDER = "PNNPNPPN"
JUMPER = 2.2
LOAD_GAP = 6.0
# Neither the kit's res_generic_po model nor the extraction has the loads' end resistance,
# so their heads carry as many contact rows as still lower it. The poly between rows keeps
# the current in the first few, and six rows come within 1% of any larger number.
LOAD_CONTACT_ROWS = 6
RETURN_SPLIT = 1.0


def alike(devices, names, keys=("model", "w", "l", "nf")):
    first = devices[names[0]]
    for name in names[1:]:
        if any(devices[name][k] != first[k] for k in keys):
            raise ValueError(f"{names[0]} and {name} differ")
    return first


def row_length(l, fingers):
    return dv.LICON + 0.12 + fingers * (l + 2 * dv.GATE_CONTACT_SPACE + dv.LICON)


def slot_x(side, k):
    return side * (SLOT / 2 + k * SLOT)


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def stack_bands(y, heights):
    """met2 bands over a row from y + 0.3, 0.35 apart, bottom to top."""
    spans, bottom = {}, y + 0.3
    for net, height in heights:
        spans.setdefault(net, []).append((bottom, bottom + height))
        bottom += height + 0.35
    return spans


def band(d, rows, net, span, reach=()):
    """A met2 band over every strip of net in rows that spans it, joined to each through
    via1, and stretched over the x positions in reach."""
    xs = list(reach)
    for row in rows:
        for strip, strip_net in zip(row.strips, row.nets):
            if strip_net == net and strip[1] <= span[0] and span[1] <= strip[3]:
                dv.via(d, (strip[0], span[0], strip[2], span[1]), "met1", "met2")
                xs += [strip[0], strip[2]]
    return d.box("met2", (min(xs), span[0], max(xs), span[1]))


def riser(d, x, y1, y2, landings, width=RISER):
    """A met3 riser with via2 down to each met2 band that it lands on."""
    d.box("met3", (x - width / 2, y1, x + width / 2, y2))
    for low, high in landings:
        dv.via(d, (x - width / 2, low, x + width / 2, high), "met2", "met3")


def spans_of(boxes):
    return [(b[1], b[3]) for b in boxes]


def draw(schematic=SCHEMATIC):
    devices = dv.read_sizes(schematic)
    pair = alike(devices, ["XM1", "XM2", "XM3", "XM4"])
    cascode = alike(devices, ["XMCN", "XMCP"])
    tail = alike(devices, ["XMTA", "XMTB"])
    load = alike(devices, ["XRLN", "XRLP"], ("model", "w", "l"))
    coupling = alike(devices, ["XCP", "XCN"], ("model", "w", "l"))
    return_feed = alike(devices, ["XRP", "XRN"], ("model", "w", "l"))
    diode = devices["XMB"]
    resistors = {name: devices[name]["l"] for name in ("XRC", "XRG23", "XRB", "XRT")}
    caps = {"vcas": devices["XCC"], "vbq": devices["XCB"], "tgate": devices["XCT"]}

    pair_w, pair_l, pair_nf = pair["w"] / pair["nf"], pair["l"], int(pair["nf"])
    if pair_nf % 2:
        raise ValueError("the doubler devices are split evenly over two rows")
    cascode_w, cascode_l, cascode_nf = cascode["w"] / cascode["nf"], cascode["l"], int(cascode["nf"])
    group = cascode_nf // 4
    if cascode_nf % 4 or group % 2:
        raise ValueError("each cascode is drawn as four groups of an even finger count")
    tail_w, tail_l, tail_nf = tail["w"] / tail["nf"], tail["l"], int(tail["nf"])
    if tail_nf % 24:
        raise ValueError("each tail is drawn as ABBA finger pairs in three rows, the middle one halved")
    if diode["nf"] != 1 or diode["l"] != tail_l or diode["w"] > tail_w:
        raise ValueError("the tail diode is drawn as one finger of the tails' length, no wider than theirs")
    diode_w = diode["w"]
    cap_l = caps["vbq"]["l"]
    for net, cap in caps.items():
        fingers = sum(n for row in CAP_ROWS for g, n in zip(row[::2], row[1::2]) if g == net)
        if cap["model"] != "nfet_01v8" or cap["l"] != cap_l or abs(fingers * CAP_FINGER - cap["w"]) > 1e-6:
            raise ValueError(f"the {net} capacitor does not fill its rows of {CAP_FINGER} um fingers")

    d = dv.Drawing("ftd_stage")
    pair_pitch = pair_l + 2 * dv.GATE_CONTACT_SPACE + dv.LICON
    units = tail_nf // 3
    half_units = units // 2
    full_length = row_length(tail_l, 2 * units + 2)
    half_length = row_length(tail_l, 2 * half_units + 2)
    diode_length = row_length(tail_l, 3)
    group_length = row_length(cascode_l, group)
    series_span = 2 * RESISTOR_PITCH + 0.35
    mim_gap = 2.5
    return_x = mim_gap + coupling["w"] + 1.8

    # widths
    stack_half = max(full_length / 2, half_length + GROUP_GAP + diode_length / 2,
                     len(CASCODE_ORDER) * (group_length + GROUP_GAP) / 2,
                     return_x + series_span + 0.46) + MARGIN + 0.1
    column_left = stack_half + RING
    resistor_x = column_left + MARGIN + 0.6
    # two met3 lanes up the column; the second carries tgate low down and vcas higher up
    lanes_x = {"vbq": resistor_x + 5.2, "tgate": resistor_x + 6.6, "vcas": resistor_x + 6.6}
    column_right = resistor_x + 7.6
    caps_left = column_right + RING + MARGIN
    caps_right = caps_left + max(row_length(cap_l, sum(row[1::2])) for row in CAP_ROWS) + MARGIN

    # tail rows: ABBA finger pairs on shared vss strips, the diode in the middle row
    def tail_nets(count):
        nets = ["vss", "vss"]
        for unit in ("ABBA" * count)[:count]:
            nets += ["sa" if unit == "A" else "sb", "vss"]
        return nets + ["vss"]

    rail_top = 2.6
    # the middle row has the diode's head below it, the others only dummy heads
    tail_bottoms = [rail_top + 0.3 + DUMMY_HEAD]
    tail_bottoms.append(tail_bottoms[0] + tail_w + HEAD + 2 * MARGIN + RING + HEAD)
    tail_bottoms.append(tail_bottoms[1] + tail_w + HEAD + 2 * MARGIN + RING + DUMMY_HEAD)
    tail_bars = [tail_bottoms[1] - HEAD - MARGIN - RING, tail_bottoms[2] - DUMMY_HEAD - MARGIN - RING]
    tail_rows = []
    for k, y in enumerate(tail_bottoms):
        if k == 1:
            gap = diode_length / 2 + GROUP_GAP
            pieces = [dv.nmos_row(d, x0, y, tail_w, tail_l, [None] + ["tgate"] * (2 * half_units) + [None],
                                  tail_nets(half_units), sides={"tgate": "top"})
                      for x0 in (-gap - half_length, gap)]
            pieces.append(dv.nmos_row(d, -diode_length / 2, y, diode_w, tail_l, [None, "ibias", None],
                                      ["vss", "vss", "ibias", "ibias"], sides={"ibias": "bottom"}))
            tail_rows.append(pieces)
        else:
            tail_rows.append([dv.nmos_row(d, -full_length / 2, y, tail_w, tail_l,
                                          [None] + ["tgate"] * (2 * units) + [None], tail_nets(units),
                                          sides={"tgate": "top"})])
    tail_top = tail_bottoms[2] + tail_w + HEAD

    # doubler core: two rows, the second a half turn of the first moved three fingers
    # left, so that M1's fingers line up and both rows share one row of input heads
    core_bar = tail_top + MARGIN
    y2 = core_bar + RING + MARGIN + HEAD + FAR_LANE
    y1 = y2 + pair_w + CHANNEL
    gates1 = [None] + ["in", "g23", "vbq", "g23"] * (pair_nf // 2) + [None]
    nets1 = ["sa", "sa"] + ["cn", "sb", "cp", "sa"] * (pair_nf // 2) + ["sa"]
    x1 = -row_length(pair_l, len(gates1)) / 2 + 1.5 * pair_pitch
    lanes = {"in": (CHANNEL - 0.67) / 2, "vbq": FAR_LANE}
    row1 = dv.nmos_row(d, x1, y1, pair_w, pair_l, gates1, nets1, flavour=pair["model"],
                       sides={"in": "bottom", "g23": "top", "vbq": "top"}, lanes=lanes, islands=("in",))
    row2 = dv.nmos_row(d, x1 - 3 * pair_pitch, y2, pair_w, pair_l, gates1[::-1], nets1[::-1],
                       flavour=pair["model"], sides={"in": "top", "g23": "bottom", "vbq": "bottom"}, lanes=lanes,
                       islands=("in",))

    # cascodes: eight groups. They carry no dummy fingers, as a dummy tied to cn or cp
    # loads the cascode source by a whole finger's gate and costs some 12% of bandwidth.
    cascode_bar = row1.extent[3] + MARGIN
    cascode_bottom = cascode_bar + RING + MARGIN + HEAD
    groups = []
    for k, kind in enumerate(CASCODE_ORDER):
        source, drain = ("cn", "dn") if kind == "N" else ("cp", "dp")
        x0 = (k - len(CASCODE_ORDER) / 2) * (group_length + GROUP_GAP) + GROUP_GAP / 2
        groups.append(dv.nmos_row(d, x0, cascode_bottom, cascode_w, cascode_l, ["vcas"] * group,
                                  [source] + [drain, source] * (group // 2),
                                  flavour=cascode["model"], sides={"vcas": "bottom"}))
    cascode_top = cascode_bottom + cascode_w + 0.13

    # loads: a cross-coupled quad of series halves, drawn across the page. The n load
    # runs top left then bottom right, the p load top right then bottom left, each from
    # vdd at its outer end, so that the two are mirror images and share one centroid.
    load_bar = cascode_top + MARGIN
    half = load["l"] / 2
    load_bottom = load_bar + RING + MARGIN + 2.0
    rows_y = (load_bottom, load_bottom + load["w"] + 1.0)
    load_head = dv.generic_po_head(LOAD_CONTACT_ROWS)
    across = dv.Reflected(d, "transpose")
    load_pads = {}
    for row, y in zip(("bottom", "top"), rows_y):
        for side in (-1, 1):
            x0 = LOAD_GAP / 2 + load_head if side > 0 else -LOAD_GAP / 2 - load_head - half
            pads = dv.res_generic_po(across, y, x0, load["w"], half, rows=LOAD_CONTACT_ROWS)
            left, right = (dv.transpose(pad) for pad in pads)
            load_pads[row, side] = {"inner": left if side > 0 else right, "outer": right if side > 0 else left}
    load_top = rows_y[1] + load["w"]

    # jumpers: in at the inner end of a top half, down the centre, out to the other
    # side's bottom half; n in the upper slot of each row, p in the lower one
    for net, side, slot in (("dn", -1, 1), ("dp", 1, 0)):
        spans = []
        for y in rows_y:
            low = y + 0.3 if slot == 0 else y + load["w"] - 0.3 - JUMPER
            spans.append((low, low + JUMPER))
        x = -side * 1.5
        start_pad, end_pad = load_pads["top", side]["inner"], load_pads["bottom", -side]["inner"]
        for pad, (low, high) in ((start_pad, spans[1]), (end_pad, spans[0])):
            d.box("met1", (min(pad[0], x - JUMPER / 2), low, max(pad[2], x + JUMPER / 2), high))
            dv.via(d, (x - JUMPER / 2, low, x + JUMPER / 2, high), "met1", "met2")
        d.box("met2", (x - JUMPER / 2, spans[0][0], x + JUMPER / 2, spans[1][1]))

    # dummy strips above and below the quad
    quad_half = LOAD_GAP / 2 + 2 * load_head + half
    dummies = [(load_bottom - 1.5, load_bottom - 0.5), (load_top + 0.5, load_top + 1.5)]
    for low, high in dummies:
        d.box("poly", (-quad_half, low, quad_half, high))
    load_top = dummies[1][1]

    # vdd rail over the loads; met1 stays inside the stack's ring
    vdd_rail = (-stack_half, load_top + 0.45, resistor_x + 3.0, load_top + 4.45)
    inner_rail = (-stack_half + 0.5, vdd_rail[1], stack_half - 0.5, vdd_rail[3])
    d.box("met2", vdd_rail)
    d.box("met1", inner_rail)
    d.cuts("via1", inner_rail, 0.15, 0.17, 0.085, 0.085)
    for side in (-1, 1):
        pad = load_pads["top", side]["outer"]
        outward = (pad[0] - 1.6, pad[2]) if side < 0 else (pad[0], pad[2] + 1.6)
        d.box("met1", (outward[0], pad[1], outward[1], vdd_rail[1] + 0.1))

    # dummy strips tied down to the ring below and up to the rail above
    for (low, high), reach in zip(dummies, (load_bar, vdd_rail[1] + 0.1)):
        for side in (-1, 1):
            x = side * (quad_half - 0.6)
            placed = d.cuts("licon", (x - 0.3, low + 0.2, x + 0.3, high - 0.2), dv.LICON, dv.LICON_SPACE, 0, 0)
            d.box("npc", dv.grow(placed, 0.1))
            if reach < low:
                d.box("li", (placed[0] - 0.08, reach, placed[2] + 0.08, placed[3] + 0.08))
            else:
                pad = d.box("li", (placed[0] - 0.08, placed[1] - 0.08, placed[2] + 0.08, placed[3] + 0.08))
                d.cuts("mcon", pad, 0.17, 0.19, 0, 0)
                d.box("met1", (pad[0] - 0.05, pad[1] - 0.05, pad[2] + 0.05, reach))

    # coupling capacitors above the rail, bottom plates reached on met3 from below
    mim_y = vdd_rail[3] + 1.2
    plates = {net: dv.cap_mim_m3_1(d, x, mim_y, coupling["w"], coupling["l"], strip=False)[0]
              for net, x in (("outn", -mim_gap - coupling["w"]), ("outp", mim_gap))}

    # return resistors outside the capacitors, three segments each, output end lowest
    return_bottom = mim_y + 0.3 + 2.08
    return_ends = {}
    for net, drawing, unmap in (("outn", d, lambda box: box), ("outp", dv.Reflected(d, "mirror"), dv.mirror)):
        first, last = dv.res_high_po_series(drawing, -return_x - 0.35, return_bottom, return_feed["l"], 3,
                                            -RESISTOR_PITCH)
        return_ends[net] = (unmap(first), unmap(last))
    return_y = mim_y + coupling["l"] + 0.2 + 1.5
    top_inner = return_y + 0.9

    # riser positions, which the narrower tail and cascode bands stretch to reach
    riser_xs = {"cn": [], "cp": [], "sa": [], "sb": [], "vss": []}
    for side, k in CN_SLOTS:
        riser_xs["cn"].append(side * slot_x(1, k))
        riser_xs["cp"].append(-side * slot_x(1, k))
    for net, slots in SOURCE_SLOTS.items():
        riser_xs[net] += [slot_x(side, k) for k in slots for side in (-1, 1)]
    riser_xs["vss"] = [slot_x(side, k) for k in VSS_SLOTS for side in (-1, 1)]
    riser_reach = {net: [x + sign * RISER / 2 for x in xs for sign in (-1, 1)] for net, xs in riser_xs.items()}
    load_risers = {}
    for net, side in (("dn", 1), ("dp", -1)):
        pad = load_pads["bottom", side]["outer"]
        load_risers[net] = (pad[0], pad[0] + JUMPER) if side > 0 else (pad[2] - JUMPER, pad[2])

    # core bands: sa, which follows the input most closely, widest and next to the channel
    narrow = 0.4
    wide = pair_w - 0.6 - 3 * 0.35 - 3 * narrow
    core_bands = {}
    for row, order, toward in ((row1, ("sa", "cn", "cp", "sb"), 1), (row2, ("sb", "cp", "cn", "sa"), -1)):
        spans = stack_bands(row.diff[1], [(net, wide if net == "sa" else narrow) for net in order])
        low, high = spans["sa"][0]
        spans["sa"] = [(low + 0.3, high) if toward > 0 else (low, high - 0.3)]
        for net, span in spans.items():
            core_bands.setdefault(net, []).append(band(d, [row], net, span[0]))
    tail_bands = {}
    tail_band_height = (tail_w - 0.6 - 3 * 0.35) / 4
    for k, y in enumerate(tail_bottoms):
        spans = stack_bands(y, [(net, tail_band_height) for net in ("vss", "sa", "sb", "vss")])
        for net, net_spans in spans.items():
            for span in net_spans:
                tail_bands.setdefault(net, []).append(band(d, tail_rows[k], net, span, riser_reach[net]))
    mim_riser_x = plates["outn"][0] + 0.6
    cascode_bands = {}
    # cascode bands: the two drains kept apart, as their coupling counts twice, and tall
    # enough for two via1 on every drain strip
    spans = stack_bands(cascode_bottom, [("cn", 0.84), ("cp", 0.84), ("dp", 0.64)])
    top_band = cascode_bottom + cascode_w - 0.3
    spans["dn"] = [(top_band - 0.64, top_band)]
    for net, net_spans in spans.items():
        reach = {"dn": (mim_riser_x - 0.5,) + load_risers["dn"], "dp": (-mim_riser_x + 0.5,) + load_risers["dp"],
                 "cn": riser_reach["cn"], "cp": riser_reach["cp"]}[net]
        cascode_bands[net] = [band(d, groups, net, span, reach) for span in net_spans]

    # risers: drains up to the cascodes, sources down to the tails, vss down to the rail
    for net in ("cn", "cp"):
        lands = spans_of(core_bands[net]) + spans_of(cascode_bands[net])
        for x in riser_xs[net]:
            riser(d, x, min(l[0] for l in lands), max(l[1] for l in lands), lands)
    for net in SOURCE_SLOTS:
        lands = spans_of(core_bands[net]) + spans_of(tail_bands[net])
        for x in riser_xs[net]:
            riser(d, x, min(l[0] for l in lands), max(l[1] for l in lands), lands)
    vss_rail = (-stack_half - RING, -RING, stack_half + RING, rail_top)
    lands = spans_of(tail_bands["vss"])
    for x in riser_xs["vss"]:
        riser(d, x, vss_rail[1], max(l[1] for l in lands), lands)

    # loads down into the cascode drains, drains up into the capacitors' bottom plates
    for net, side in (("dn", 1), ("dp", -1)):
        pad = load_pads["bottom", side]["outer"]
        x_low, x_high = load_risers[net]
        landing = dv.via(d, (x_low, pad[1], x_high, pad[1] + JUMPER), "met1", "met3")
        lands = spans_of(cascode_bands[net])
        riser(d, (x_low + x_high) / 2, lands[0][0], landing[3], lands, width=JUMPER)
    for net, x in (("dn", mim_riser_x), ("dp", -mim_riser_x)):
        lands = spans_of(cascode_bands[net])
        riser(d, x, lands[0][0], mim_y, lands, width=1.0)

    # input: a met2 strap along the channel, over the heads' own met1 pads, out to the left
    # edge. met1 stays off the channel, where it would face every strip end of both rows.
    in_y = y1 - CHANNEL / 2
    for pad1, pad2 in zip(row1.pads["in"], row2.pads["in"]):
        d.cuts("via1", (pad1[0], in_y - 0.15, pad1[2], in_y + 0.15), 0.15, 0.17, 0.085, 0.055)
    in_wire = d.box("met2", (-stack_half - RING - 0.8, in_y - 0.15, row1.heads["in"][2], in_y + 0.15))

    # g23 and vbq lanes of both rows joined beyond the core's right end
    core_right = max(row1.extent[2], row2.extent[2])
    joins = {"g23": core_right + 0.6, "vbq": core_right + 1.5}
    for net, x in joins.items():
        pads = (row1.heads[net], row2.heads[net])
        for pad in pads:
            d.box("met1", (pad[2] - 0.1, pad[1], x + 0.3, pad[3]))
            dv.via(d, (x - 0.3, pad[1], x + 0.3, pad[3]), "met1", "met2")
        d.box("met2", (x - 0.3, pads[1][1], x + 0.3, pads[0][3]))

    # vcas: one strap under the cascode groups
    vcas_pads = [g.heads["vcas"] for g in groups]
    vcas_strap = d.box("met1", (vcas_pads[0][0], vcas_pads[0][1], stack_half - 0.3, vcas_pads[0][3]))

    # tail gates: straps extended to a met3 riser at the right end
    tgate_x = stack_half - 1.0
    tgate_pads = []
    for pieces in tail_rows:
        pads = [p.heads["tgate"] for p in pieces if "tgate" in p.heads]
        strap_box = (min(p[0] for p in pads), pads[0][1], tgate_x + 0.4, pads[0][3])
        d.box("met1", strap_box)
        dv.via(d, (tgate_x - 0.4, strap_box[1], tgate_x + 0.4, strap_box[3]), "met1", "met3")
        tgate_pads.append(strap_box)
    d.box("met3", (tgate_x - 0.4, tgate_pads[0][1], tgate_x + 0.4, tgate_pads[-1][3]))

    # diode: gate and drain joined, ibias along the middle row's lower side
    diode_row = tail_rows[1][2]
    ibias_pad = diode_row.heads["ibias"]
    drain = diode_row.strips[2]
    d.box("met1", (drain[0], ibias_pad[1], drain[2], drain[1] + 0.3))
    d.box("met1", (drain[0], drain[1], diode_row.strips[3][2], drain[1] + 0.6))
    ibias_line = d.box("met1", (ibias_pad[0], ibias_pad[1], stack_half - 0.3, ibias_pad[3]))

    # resistor column: tail-gate filter, g23 bias and vb filter, cascode-gate filter
    rt_bottom = rail_top + 0.2 + 2.08
    rt_first, rt_last = dv.res_high_po_series(d, resistor_x, rt_bottom, resistors["XRT"], 2, RESISTOR_PITCH)
    rg_bottom = row2.heads["g23"][1] + 1.0
    rg_first, rg_last = dv.res_high_po_series(d, resistor_x, rg_bottom, resistors["XRG23"], 3, RESISTOR_PITCH)
    rb_bottom = rg_bottom + resistors["XRG23"] / 3 - resistors["XRB"]
    rb_first, rb_last = dv.res_high_po(d, resistor_x + 3 * RESISTOR_PITCH, rb_bottom, resistors["XRB"])
    rc_bottom = vdd_rail[1] - resistors["XRC"] / 3
    rc_first, rc_last = dv.res_high_po_series(d, resistor_x, rc_bottom, resistors["XRC"], 3, RESISTOR_PITCH)
    if rc_first[1] < rg_last[3] + 1.4:
        raise ValueError("the cascode-gate filter runs into the g23 resistor")

    # capacitor rows from the bottom, heads towards the bars that they share, and a tap
    # bar along both ends of every row for LU.2. Any height that the stack leaves over
    # goes above the top row's bar.
    row_height = CAP_FINGER + HEAD + 2 * MARGIN
    if row_height > 2 * TAP_REACH:
        raise ValueError(f"capacitor fingers of {CAP_FINGER} um leave their middles beyond LU.2's reach")
    bars = [k * (row_height + RING) + row_height for k in range(len(CAP_ROWS))]
    spare = top_inner - bars[-1]
    if abs(spare) < dv.EPSILON:
        bars.pop()
    elif spare < RING + 1.0:
        raise ValueError(f"the capacitor rows do not fit the stack's height ({spare:.2f} um over)")
    cap_heads = {}
    for k, runs in enumerate(CAP_ROWS):
        index = len(CAP_ROWS) - 1 - k
        low = 0 if index == 0 else bars[index - 1] + RING
        high = low + row_height
        heads_up = index == 0
        y = high - MARGIN - HEAD - CAP_FINGER if heads_up else low + MARGIN + HEAD
        gates = []
        for net, count in zip(runs[::2], runs[1::2]):
            gates += [net] * count
        row = dv.nmos_row(d, caps_left, y, CAP_FINGER, cap_l, gates, ["vss"] * (len(gates) + 1),
                          sides={net: "top" if heads_up else "bottom" for net in runs[::2]})
        for strip in row.strips:
            reach = low if heads_up else high
            d.box("met1", (strip[0], min(reach, strip[1]), strip[2], max(reach, strip[3])))
        for net, pad in row.heads.items():
            cap_heads.setdefault(net, []).append((index, pad))

    # rings: one round the block, bars between the regions
    dv.ptap_ring(d, (-stack_half, 0, caps_right, top_inner))
    for y in tail_bars + [core_bar, cascode_bar, load_bar]:
        dv.ptap_bar(d, (-stack_half, y, stack_half, y + RING))
    dv.ptap_bar(d, (stack_half, 0, stack_half + RING, top_inner))
    dv.ptap_bar(d, (column_right, 0, column_right + RING, top_inner))
    for y in bars:
        dv.ptap_bar(d, (column_right + RING, y, caps_right, y + RING))

    # vss rail under the tails
    d.box("met2", vss_rail)
    d.box("met3", vss_rail)
    d.cuts("via1", (vss_rail[0], -RING, vss_rail[2], 0), 0.15, 0.17, 0.085, 0.055)
    d.cuts("via2", vss_rail, 0.2, 0.2, 0.085, 0.085)

    # small nets across the column: met2 across, met3 up the lanes
    drops = []

    def drop(x, y, bottom="met1", top="met3", size=0.4):
        # A stub next to a via stack already there is bridged to it, as a second stack
        # would overlap the first.
        for other in drops:
            if abs(other[0] - x) < 2 * size and abs(other[1] - y) < 2 * size + 0.2:
                return d.box(bottom, (x - size, min(y, other[1]) - 0.2, x + size, max(y, other[1]) + 0.2))
        drops.append((x, y))
        return dv.via(d, (x - size, y - size, x + size, y + size), bottom, top)

    def pad_via(pad, y_low, y_high, top="met2"):
        x = middle(pad)[0]
        return dv.via(d, (x - 0.2, y_low, x + 0.2, y_high), "met1", top)

    def lane(net, y_low, y_high):
        x = lanes_x[net]
        return d.box("met3", (x - 0.4, y_low - 0.4, x + 0.4, y_high + 0.4))

    def cap_feed(net, pad):
        y = middle(pad)[1]
        d.box("met2", (lanes_x[net] - 0.4, y - 0.2, pad[0] + 0.6, y + 0.2))
        dv.via(d, (pad[0], y - 0.2, pad[0] + 0.6, y + 0.2), "met1", "met2")
        drop(lanes_x[net], y, "met2", "met3")
        return y

    # g23 to its resistor on met3, over the vbq join
    g23_y = middle(row2.heads["g23"])[1]
    g23_start = joins["g23"]
    drop(g23_start, g23_y, "met2", "met3", 0.3)
    d.box("met3", (g23_start - 0.3, g23_y - 0.3, resistor_x + 0.4, g23_y + 0.3))
    d.box("met1", (rg_first[0], g23_y - 0.4, rg_first[2], rg_first[3]))
    drop(resistor_x + 0.175, g23_y, "met1", "met3", 0.3)

    # vbq: core, g23 and vb resistors, capacitor rows
    vbq_y = middle(row1.heads["vbq"])[1]
    d.box("met2", (joins["vbq"] - 0.3, vbq_y - 0.2, lanes_x["vbq"] + 0.4, vbq_y + 0.2))
    drop(lanes_x["vbq"], vbq_y, "met2", "met3")
    d.box("met1", (rg_last[0], rg_last[1], rb_last[2], rg_last[1] + 0.4))
    top_y = rg_last[1] + 0.2
    d.box("met2", (rg_last[0], top_y - 0.2, lanes_x["vbq"] + 0.4, top_y + 0.2))
    pad_via(rb_last, top_y - 0.2, top_y + 0.2)
    drop(lanes_x["vbq"], top_y, "met2", "met3")
    # the lowest row's vbq run sits behind the tgate run, so it joins the row above
    # across their shared bar instead of the lane
    vbq_pads = dict(cap_heads["vbq"])
    lowest, above = vbq_pads.pop(0), vbq_pads[1]
    jumper_x = lowest[0] + 1.0
    d.box("met2", (jumper_x, middle(lowest)[1] - 0.2, jumper_x + 0.6, middle(above)[1] + 0.2))
    for pad in (lowest, above):
        dv.via(d, (jumper_x, middle(pad)[1] - 0.2, jumper_x + 0.6, middle(pad)[1] + 0.2), "met1", "met2")
    vbq_levels = [vbq_y, top_y] + [cap_feed("vbq", pad) for pad in vbq_pads.values()]
    vbq_lane = lane("vbq", min(vbq_levels), max(vbq_levels))

    # vcas: cascode strap, filter resistor and its capacitor row
    vcas_y = middle(vcas_strap)[1]
    dv.via(d, (stack_half - 1.1, vcas_strap[1], stack_half - 0.3, vcas_strap[3]), "met1", "met2")
    d.box("met2", (stack_half - 1.1, vcas_strap[1], lanes_x["vcas"] + 0.4, vcas_strap[3]))
    drop(lanes_x["vcas"], vcas_y, "met2", "met3")
    rc_y = middle(rc_first)[1]
    d.box("met2", (rc_first[0], rc_y - 0.2, lanes_x["vcas"] + 0.4, rc_y + 0.2))
    pad_via(rc_first, rc_y - 0.2, rc_y + 0.2)
    drop(lanes_x["vcas"], rc_y, "met2", "met3")
    vcas_levels = [vcas_y, rc_y] + [cap_feed("vcas", pad) for _, pad in cap_heads["vcas"]]
    lane("vcas", min(vcas_levels), max(vcas_levels))
    pad_via(rc_last, vdd_rail[1], rc_last[3])

    # tail gates: riser, filter resistor and capacitor run. The top row's strap leaves
    # the column's met2 clear of the ibias line and of the vbq feed into the capacitors.
    tgate_y = middle(tgate_pads[-1])[1]
    d.box("met2", (tgate_x - 0.4, tgate_y - 0.2, lanes_x["tgate"] + 0.4, tgate_y + 0.2))
    drop(lanes_x["tgate"], tgate_y, "met2", "met3")
    rt_y = rt_last[1] + 0.4
    d.box("met2", (rt_last[0], rt_y - 0.2, lanes_x["tgate"] + 0.4, rt_y + 0.2))
    pad_via(rt_last, rt_y - 0.2, rt_y + 0.2)
    drop(lanes_x["tgate"], rt_y, "met2", "met3")
    tgate_levels = [tgate_y, rt_y] + [cap_feed("tgate", pad) for _, pad in cap_heads["tgate"]]
    lane("tgate", min(tgate_levels), max(tgate_levels))

    # ibias: diode line to the filter resistor
    ibias_y = middle(ibias_line)[1]
    dv.via(d, (stack_half - 1.1, ibias_line[1], stack_half - 0.3, ibias_line[3]), "met1", "met2")
    d.box("met2", (stack_half - 1.1, ibias_line[1], rt_first[2] + 0.2, ibias_line[3]))
    d.box("met2", (rt_first[0] - 0.2, rt_first[1], rt_first[2] + 0.2, ibias_line[3]))
    pad_via(rt_first, rt_first[1], rt_first[1] + 0.6)

    # outputs: capacitor top plates to the return resistors on met4
    for net, (first, last) in return_ends.items():
        sign = -1 if net == "outn" else 1
        stack_box = (first[0] - 0.2, first[1], first[2] + 0.2, first[1] + 1.2)
        dv.via(d, stack_box, "met1", "met4")
        plate = plates[net]
        inside = plate[2] - 1.0 if sign > 0 else plate[0] + 1.0
        d.box("met4", (min(stack_box[0], inside), stack_box[1], max(stack_box[2], inside), stack_box[3]))

    # return lines over the capacitors, one a side, split at the centre
    return_lines = {}
    for net, (first, last) in return_ends.items():
        sign = -1 if net == "outn" else 1
        ends = (sign * RETURN_SPLIT / 2, sign * (return_x + series_span))
        return_lines[net] = d.box("met2", (min(ends), return_y - 0.3, max(ends), return_y + 0.3))
        d.box("met1", (last[0], last[1], last[2], return_y + 0.3))
        pad_via(last, return_y - 0.3, return_y + 0.3)

    # port labels
    d.label("met2", in_wire[0] + 0.3, middle(in_wire)[1], "in")
    d.label("met2", -stack_half + 1.0, middle(vdd_rail)[1], "vdd")
    d.label("met2", -stack_half + 1.0, middle(vss_rail)[1], "vss")
    for net, port in (("outn", "retn"), ("outp", "retp")):
        d.label("met2", *middle(return_lines[net]), port)
    for net, plate in plates.items():
        d.label("met4", *middle(plate), net)
    d.label("met2", stack_half + RING / 2, ibias_y, "ibias")
    d.label("met1", *middle(rb_first), "vb")
    d.label("met3", lanes_x["vbq"], middle(vbq_lane)[1], "vbq")
    return d


if __name__ == "__main__":
    dv.write_cell(draw(), sys.argv[1] if len(sys.argv) > 1 else OUTPUT)
