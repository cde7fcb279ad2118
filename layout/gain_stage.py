"""Layout of gain_stage, sized from its schematic."""
import os
import sys

import devices as dv

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "gain_stage.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "gain_stage.gds")

RING = 0.34
MARGIN = 0.45
HEAD = 0.62


def split_rows(fingers, rows):
    sizes = [fingers // rows] * rows
    for i in (1, 0, 2)[:fingers % rows]:
        sizes[i] += 1
    return sizes


def bands(y, w, names):
    """Equal met2 or met3 bands over a row of width w, 0.3 in from its edges."""
    height = (w - 0.6 - 0.35 * (len(names) - 1)) / len(names)
    if height < 0.37:
        raise ValueError(f"fingers of {w} um leave no room for {len(names)} straps")
    return {name: (y + 0.3 + i * (height + 0.35), y + 0.3 + i * (height + 0.35) + height)
            for i, name in enumerate(names)}


def centred_bands(y, w, middle):
    """vss, tail and vss2 bands over a tail row of width w, the tail band centred on
    middle as far as the row allows."""
    height = (w - 0.6 - 2 * 0.35) / 3
    low = min(max(middle - height / 2, y + 0.3 + 0.37 + 0.35), y + w - 0.3 - 0.37 - 0.35 - height)
    return {"vss": (y + 0.3, low - 0.35), "tail": (low, low + height), "vss2": (low + height + 0.35, y + w - 0.3)}


def draw(schematic=SCHEMATIC):
    devices = dv.read_sizes(schematic)
    m1, m2, m3, m4 = (devices[k] for k in ("XM1", "XM2", "XM3", "XM4"))
    load, other_load = devices["XR1"], devices["XR2"]
    if (m1["model"], m1["w"], m1["l"], m1["nf"]) != (m2["model"], m2["w"], m2["l"], m2["nf"]):
        raise ValueError("the input devices differ")
    if (load["w"], load["l"]) != (other_load["w"], other_load["l"]):
        raise ValueError("the loads differ")
    if m3["nf"] != 1 or m3["l"] != m4["l"] or m3["w"] > m4["w"] / m4["nf"]:
        raise ValueError("the tail mirror is drawn as one diode finger of its length, no wider than its fingers")

    d = dv.Drawing("gain_stage")
    pair_l, pair_w, pair_nf = m1["l"], m1["w"] / m1["nf"], int(m1["nf"])
    mirror_l, mirror_w = m3["l"], m3["w"]
    tail_w, tail_nf = m4["w"] / m4["nf"], int(m4["nf"])
    if pair_nf % 4:
        raise ValueError("the pair is drawn ABBA in drain-sharing finger pairs, so nf must be a multiple of 4")
    if tail_nf % 2:
        raise ValueError("the tail fingers are split evenly between the two sides")

    # input pair: finger pairs in ABBA order, dummies tied to tail at both ends
    order = "ABBA" * (pair_nf // 4)
    gate_net = {"A": "inp", "B": "inn"}
    drain_net = {"A": "outn", "B": "outp"}
    pair_gates, pair_nets = [None], ["tail", "tail"]
    for device in order:
        pair_gates += [gate_net[device]] * 2
        pair_nets += [drain_net[device], "tail"]
    pair_gates.append(None)
    pair_nets.append("tail")
    pair_length = dv.row_length(pair_l, len(pair_gates))
    riser_x = pair_length / 2 + 0.75
    center = pair_length / 2 + 1.4

    # Contacts are 152 ohm each and the extraction leaves them out, so each end of a load
    # segment gets four rows (about 2.7 ohm an end, 4.5% of a load over its four ends).
    segment = load["l"] / 2
    load_w = load["w"]
    rows = 4
    head = dv.generic_po_head(rows)
    gap = 0.5
    quad_half = gap + 2 * head + segment
    quad_height = 2 * load_w + 3 * 1.6 + 2 * 1.0 + 2 * MARGIN

    # tail rows on each side of the pair, the diode alone under it; the row count that gives
    # the smaller block wins
    def floorplan(count):
        side_rows = split_rows(tail_nf // 2, count)
        side_length = max(dv.row_length(mirror_l, n + 2) for n in side_rows)
        side_inner = center + RING + 1.0 + MARGIN
        half = max(side_inner + side_length + 0.8, quad_half + 1.0)

        # from the top: level with the pair, ..., level with the diode's bottom; gates down,
        # so that the lowest rows' heads and the diode's share one ibias level
        row_bottom = [MARGIN + HEAD]
        for _ in side_rows[1:]:
            row_bottom.insert(0, row_bottom[0] + tail_w + 1.4)
        diode_top = row_bottom[-1] + mirror_w + HEAD
        lowest_pair = diode_top + MARGIN + RING + MARGIN + HEAD
        level = row_bottom[0] + tail_w / 2 - pair_w / 2
        if count > 1:
            row_bottom[0] += max(0, lowest_pair - level)
            pair_bottom = row_bottom[0] + tail_w / 2 - pair_w / 2
        else:
            pair_bottom = max(lowest_pair, level)
        band_top = max(row_bottom[0] + tail_w, pair_bottom + pair_w) + HEAD + MARGIN
        area = 2 * half * (band_top + quad_height)
        return area, side_rows, side_inner + side_length / 2, half, row_bottom, pair_bottom, band_top

    # Rows of fewer than five fingers leave the tail and ibias risers no room apart.
    counts = [n for n in (1, 2, 3) if tail_nf // 2 >= 5 * n]
    _, side_rows, side_center, half, row_bottom, pair_bottom, band_top = min(floorplan(n) for n in counts)
    split_y = pair_bottom - HEAD - MARGIN - RING

    # input pair
    pair = dv.nmos_row(d, -pair_length / 2, pair_bottom, pair_w, pair_l, pair_gates, pair_nets,
                       flavour=m1["model"], sides={"inp": "top", "inn": "bottom"})
    pair_band = bands(pair_bottom, pair_w, ["outp", "tail", "outn"])
    indices = {net: [i for i, n in enumerate(pair_nets) if n == net] for net in ("tail", "outn", "outp")}
    tail_strap = dv.strap(d, pair, indices["tail"], *pair_band["tail"])
    output_straps = {}
    for net, sign in (("outn", 1), ("outp", -1)):
        y1, y2 = pair_band[net]
        for i in indices[net]:
            strip = pair.strips[i]
            dv.via(d, (strip[0], y1, strip[2], y2), "met1", "met2")
            sx = (strip[0] + strip[2]) / 2
            dv.via(d, (sx - 0.185, y1, sx + 0.185, y2), "met2", "met3")
        far = sign * (riser_x + 0.2)
        near = pair.strips[indices[net][0 if sign > 0 else -1]][0 if sign > 0 else 2]
        output_straps[net] = d.box("met3", (min(near, far), y1, max(near, far), y2))
    inp_strap, inn_strap = pair.heads["inp"], pair.heads["inn"]
    d.box("met1", (inp_strap[0], inn_strap[1], inp_strap[2], inn_strap[3]))

    # diode under the pair, its ibias strap level with the bottom tail rows' straps
    diode_length = dv.row_length(mirror_l, 3)
    diode = dv.nmos_row(d, -diode_length / 2, row_bottom[-1], mirror_w, mirror_l,
                        [None, "ibias", None], ["vss", "vss", "ibias", "ibias"],
                        flavour=m3["model"], sides={"ibias": "bottom"})
    pad = diode.heads["ibias"]
    drain = diode.strips[2]
    d.box("met1", (drain[0], pad[3] - 0.01, drain[2], drain[1]))
    d.box("met1", (pad[0], pad[1], diode.strips[3][2], pad[3]))
    d.box("met1", (drain[0], drain[1], diode.strips[3][2], drain[1] + 0.3))
    for strip in diode.strips[:2]:
        d.box("met1", (strip[0], strip[3], strip[2], split_y + RING))
    ibias_y = (pad[1], pad[3])

    # tail rows, mirrored left and right
    for sign in (1, -1):
        tail_bands = []
        ibias_pads = []
        for k, fingers in enumerate(side_rows):
            nets = ["vss" if i % 2 == 0 else "tail" for i in range(fingers + 1)]
            if sign < 0:
                nets.reverse()
            nets = [nets[0]] + nets + [nets[-1]]
            gates = [None] + ["ibias"] * fingers + [None]
            length = dv.row_length(mirror_l, fingers + 2)
            x = sign * side_center - length / 2
            row = dv.nmos_row(d, x, row_bottom[k], tail_w, mirror_l, gates, nets,
                              flavour=m4["model"], sides={"ibias": "bottom"})
            if k == 0:
                row_band = centred_bands(row_bottom[k], tail_w, (tail_strap[1] + tail_strap[3]) / 2)
            else:
                row_band = bands(row_bottom[k], tail_w, ["vss", "tail", "vss2"])
            tail_ids = [i for i, n in enumerate(nets) if n == "tail"]
            vss_ids = [i for i, n in enumerate(nets) if n == "vss"]
            tail_bands.append((dv.strap(d, row, tail_ids, *row_band["tail"]), tail_ids, row))
            for name in ("vss", "vss2"):
                band = dv.strap(d, row, vss_ids, *row_band[name])
                bus_x = sign * (half + RING / 2)
                d.box("met2", (min(band[0], bus_x), band[1], max(band[2], bus_x), band[3]))
            ibias_pads.append(row.heads["ibias"])

        # tail: the pair's strap straight across to the top row, met3 risers down through the others
        top_tail = tail_bands[0][0]
        ty = (tail_strap[1] + tail_strap[3]) / 2
        height = min(top_tail[3] - top_tail[1], tail_strap[3] - tail_strap[1])
        inner = top_tail[0] if sign > 0 else top_tail[2]
        edge = tail_strap[2] if sign > 0 else tail_strap[0]
        d.box("met2", (min(inner, edge), ty - height / 2, max(inner, edge), ty + height / 2))
        bottom_ids, bottom_row = tail_bands[-1][1], tail_bands[-1][2]
        for fraction in (0.25, 0.75) if len(tail_bands) > 1 else ():
            rx = bottom_row.strip_x[bottom_ids[int(fraction * (len(bottom_ids) - 1) + 0.5)]]
            d.box("met3", (rx - 0.2, tail_bands[-1][0][1], rx + 0.2, tail_bands[0][0][3]))
            for band, _, _ in tail_bands:
                dv.via(d, (rx - 0.2, band[1], rx + 0.2, band[3]), "met2", "met3")

        # ibias: the bottom row's strap to the diode on met2, a met3 riser up through the others
        near = ibias_pads[-1][0] if sign > 0 else ibias_pads[-1][2]
        rx = near + sign * 0.3
        dv.via(d, (rx - 0.25, ibias_y[0], rx + 0.25, ibias_y[1]), "met1", "met3" if len(side_rows) > 1 else "met2")
        d.box("met2", (min(0, rx), ibias_y[0], max(0, rx), ibias_y[1]))
        if len(side_rows) > 1:
            d.box("met3", (rx - 0.25, ibias_y[0], rx + 0.25, ibias_pads[0][3]))
        for pad in ibias_pads[:-1]:
            dv.via(d, (rx - 0.25, pad[1], rx + 0.25, pad[3]), "met1", "met3")
    dv.via(d, (-0.25, ibias_y[0], 0.25, ibias_y[1]), "met1", "met2")

    # loads: two series segments each, cross-coupled in a quad
    quad_bottom = band_top + RING + MARGIN + 1.0 + 1.6
    top_row = quad_bottom + load_w + 1.6
    left_x = -(gap + head + segment)
    right_x = gap + head
    b2 = dv.res_generic_po(d, left_x, quad_bottom, load_w, segment, rows, horizontal=True)
    a2 = dv.res_generic_po(d, right_x, quad_bottom, load_w, segment, rows, horizontal=True)
    a1 = dv.res_generic_po(d, left_x, top_row, load_w, segment, rows, horizontal=True)
    b1 = dv.res_generic_po(d, right_x, top_row, load_w, segment, rows, horizontal=True)
    for y in (quad_bottom - 1.6 - 1.0, top_row + load_w + 1.6):
        d.box("poly", (-quad_half, y, quad_half, y + 1.0))
    quad_top = top_row + load_w + 1.6 + 1.0 + MARGIN

    # jumpers: A on met1, B on met2, crossing between the rows
    jump = (quad_bottom + load_w + 0.55, quad_bottom + load_w + 1.05)
    a_in, a_out = a1[1], a2[0]
    d.box("met1", (a_in[0], jump[0], a_in[2], a_in[1]))
    d.box("met1", (a_in[0], jump[0], a_out[2], jump[1]))
    d.box("met1", (a_out[0], a_out[3], a_out[2], jump[1]))
    b_in, b_out = b1[0], b2[1]
    dv.via(d, b_in, "met1", "met2")
    dv.via(d, b_out, "met1", "met2")
    d.box("met2", (b_in[0], jump[0], b_in[2], b_in[1]))
    d.box("met2", (b_out[0], jump[0], b_in[2], jump[1]))
    d.box("met2", (b_out[0], b_out[3], b_out[2], jump[1]))

    # guard rings: one around the block, bars between the quad, the pair, the diode and the sides
    top_bar = (-half, band_top, half, band_top + RING)
    ring = dv.ptap_ring(d, (-half, 0, half, quad_top))
    dv.ptap_bar(d, top_bar)
    for sign in (1, -1):
        dv.ptap_bar(d, (min(sign * center, sign * (center + RING)), 0,
                        max(sign * center, sign * (center + RING)), band_top))
    dv.ptap_bar(d, (-center, split_y, center, split_y + RING))

    # dummy poly of the quad tied to the ring
    for y in (quad_bottom - 1.6 - 1.0, top_row + load_w + 1.6):
        tie = (-quad_half - 0.6, y + 0.5 - 0.2, -quad_half, y + 0.5 + 0.2)
        d.box("poly", (tie[0], y, tie[2] + 0.01, y + 1.0))
        d.box("licon", (tie[0] + 0.1, y + 0.415, tie[0] + 0.27, y + 0.585))
        d.box("npc", (tie[0], y + 0.315, tie[0] + 0.37, y + 0.685))
        d.box("li", (-half - RING, y + 0.415, tie[0] + 0.35, y + 0.585))

    # supplies
    rail_bottom = d.box("met2", (-half - RING, -RING - 0.6, half + RING, 0.26))
    dv.via(d, ring[0], "met1", "met2", vertical=False)
    rail_top = d.box("met2", (-half - RING, quad_top - 0.26, half + RING, quad_top + RING + 0.6))
    for sign in (1, -1):
        x = sign * (half + RING / 2)
        d.box("met2", (x - 0.5, -RING, x + 0.5, band_top + RING))
        dv.via(d, (min(sign * half, x + sign * RING / 2), 0, max(sign * half, x + sign * RING / 2), band_top),
               "met1", "met2")
    for pad in (a1[0], b1[1]):
        dv.via(d, pad, "met1", "met2")
        d.box("met2", (pad[0], pad[3], pad[2], rail_top[1] + 0.1))

    # outputs on met3 over the top bar, down the risers into the output straps
    out_y = (band_top - 0.05, band_top + RING + 0.05)
    for net, pad, sign in (("outn", a2[1], 1), ("outp", b2[0], -1)):
        dv.via(d, pad, "met1", "met3")
        px = (pad[0] + pad[2]) / 2
        d.box("met3", (px - 0.25, out_y[0], px + 0.25, pad[3]))
        strap = output_straps[net]
        rx = sign * riser_x
        d.box("met3", (min(px, rx) - 0.2, out_y[0], max(px, rx) + 0.2, out_y[1]))
        d.box("met3", (rx - 0.2, strap[1], rx + 0.2, out_y[1]))
        d.label("met3", (px + rx) / 2, (out_y[0] + out_y[1]) / 2, net)

    # port labels
    d.label("met2", 0, (rail_top[1] + rail_top[3]) / 2, "vdd")
    d.label("met2", 0, (rail_bottom[1] + rail_bottom[3]) / 2, "vss")
    d.label("met1", 0, (ibias_y[0] + ibias_y[1]) / 2, "ibias")
    d.label("met1", (inp_strap[0] + inp_strap[2]) / 2, (inp_strap[1] + inp_strap[3]) / 2, "inp")
    d.label("met1", (inp_strap[0] + inp_strap[2]) / 2, (inn_strap[1] + inn_strap[3]) / 2, "inn")
    return d


if __name__ == "__main__":
    dv.write_cell(draw(), sys.argv[1] if len(sys.argv) > 1 else OUTPUT)
