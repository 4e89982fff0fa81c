# KILAR front-end layout

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

OUT_DIR = sys.argv[1] if len(sys.argv) > 1 else "build/gds"

layout = db.Layout()
layout.dbu = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {"Metal2": (10, 2), "Metal3": (30, 2)}
TEXT_LAYERS = {"Metal2": (10, 25), "Metal3": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# Rows and tracks, in um
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.26
COLUMN_WIDTH = 0.4
GAP = 0.6
NMOS_W, NMOS_L = 2.0, 2.0
PMOS_W, PMOS_L = 2.0, 1.0
CAP_SIDE = 48.0
C2_SIDE = 38.0


def layer(name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(cell, name, x1, x2, y, width):
    box(cell, name, x1, y - width / 2, x2, y + width / 2)


def vline(cell, name, x, y1, y2, width):
    box(cell, name, x - width / 2, y1, x + width / 2, y2)


def via(cell, x, y, lower, upper, pads=True):
    """Stack of 0.19 um cuts from metal `lower` up to metal `upper`, with 0.4 um pads."""
    for level in range(METALS.index(lower), METALS.index(upper)):
        box(cell, CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if pads:
            for metal in (METALS[level], METALS[level + 1]):
                box(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def port(cell, name, metal, x, y):
    # Keep the pin as narrow as a track, since the input tracks lie at minimum pitch
    pad = db.DBox(x - 0.2, y - 0.15, x + 0.2, y + 0.15)
    cell.shapes(layer(metal)).insert(pad)
    cell.shapes(layout.layer(*PIN_LAYERS[metal])).insert(pad)
    text = layout.layer(*TEXT_LAYERS[metal])
    cell.shapes(text).insert(db.DText(name, db.DTrans(x, y)))


def place(cell, pcell, x, y):
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, y)))


def mos_row(cell, device, w, l, units, x0, y0, pitch):
    """Draw a row of single-finger units with a gate pad below each.

    units is a list of (gate, left, right) nets. Returns the x of each unit's
    left strip, right strip and gate."""
    pcell = layout.create_cell(device, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": 1})
    columns = []
    for index, _ in enumerate(units):
        x = x0 + index * pitch
        place(cell, pcell, x, y0)

        # Add the gate contact below the channel
        box(cell, "GatPoly", x + 0.34, y0 - 0.70, x + 0.34 + l, y0 - 0.18)
        cx = x + 0.44
        while cx + 0.16 <= x + 0.34 + l - 0.10 + 1e-6:
            box(cell, "Cont", cx, y0 - 0.60, cx + 0.16, y0 - 0.44)
            cx += 0.36
        box(cell, "Metal1", x + 0.39, y0 - 0.65, x + 0.29 + l, y0 - 0.39)
        columns.append((x + 0.15, x + 0.34 + l + 0.19, x + 0.34 + l / 2))
    return columns


def stubs(cell, units, columns, y0, w, tracks, rail_y):
    """Run each strip up to its track (with a via) or up to the rail."""
    for (gate, left, right), (x_left, x_right, _) in zip(units, columns):
        for net, x in ((left, x_left), (right, x_right)):
            if net in tracks:
                vline(cell, "Metal1", x, y0 + w / 2, tracks[net] + 0.15, STUB_WIDTH)
                via(cell, x, tracks[net], "Metal1", "Metal2", pads=False)
            else:
                vline(cell, "Metal1", x, y0 + w / 2, rail_y, STUB_WIDTH)


def tracks_span(cell, units, columns, tracks, ends):
    """Draw each M2 track from its first strip to its end column."""
    for net, y in tracks.items():
        xs = [x for (g, left, right), (xl, xr, _) in zip(units, columns)
              for n, x in ((left, xl), (right, xr)) if n == net]
        x_end = ends.get(net, max(xs))
        hline(cell, "Metal2", min(xs) - 0.15, max(max(xs), x_end) + 0.2, y, TRACK_WIDTH)
        if net in ends:
            via(cell, x_end, y, "Metal2", "Metal3")


def ota(cell, x0, y_nmos, y_pmos, inp, inn):
    """Draw one ota5t and return its M3 column x and the gate track ends."""

    # Place the pair, tail and dummies common-centroid
    nmos_units = [("VSS", "VSS", "VSS"), ("VBN", "VSS", "TAIL"), (inp, "TAIL", "MIR"),
                  (inn, "TAIL", "OUT"), (inn, "OUT", "TAIL"), (inp, "MIR", "TAIL"),
                  ("VBN", "TAIL", "VSS"), ("VSS", "VSS", "VSS")]
    nmos_pitch = 2 * 0.34 + NMOS_L + GAP
    nmos_cols = mos_row(cell, "nmos", NMOS_W, NMOS_L, nmos_units, x0, y_nmos, nmos_pitch)
    row_right = x0 + (len(nmos_units) - 1) * nmos_pitch + 2 * 0.34 + NMOS_L
    mirror_x = row_right + 1.0
    out_x = row_right + 2.0

    # Place the mirror and dummies common-centroid over the pair
    pmos_units = [("VDD", "VDD", "VDD"), ("MIR", "VDD", "MIR"), ("MIR", "VDD", "OUT"),
                  ("MIR", "OUT", "VDD"), ("MIR", "MIR", "VDD"), ("VDD", "VDD", "VDD")]
    pmos_pitch = 2 * 0.34 + PMOS_L + GAP
    pmos_width = (len(pmos_units) - 1) * pmos_pitch + 2 * 0.34 + PMOS_L
    pmos_x0 = (x0 + row_right) / 2 - pmos_width / 2
    pmos_cols = mos_row(cell, "pmos", PMOS_W, PMOS_L, pmos_units, pmos_x0, y_pmos, pmos_pitch)
    box(cell, "pSD", pmos_x0 - 0.18, y_pmos - 0.30, pmos_x0 + pmos_width + 0.18, y_pmos + PMOS_W + 0.30)

    # Wire the NMOS drains and sources
    nmos_tracks = {"TAIL": y_nmos + 2.6, "MIR": y_nmos + 3.2, "OUT": y_nmos + 3.8}
    stubs(cell, nmos_units, nmos_cols, y_nmos, NMOS_W, nmos_tracks, y_nmos + 4.6)
    tracks_span(cell, nmos_units, nmos_cols, nmos_tracks, {"MIR": mirror_x, "OUT": out_x})

    # Wire the PMOS drains and sources
    pmos_tracks = {"MIR": y_pmos + 2.6, "OUT": y_pmos + 3.2}
    stubs(cell, pmos_units, pmos_cols, y_pmos, PMOS_W, pmos_tracks, y_pmos + 4.2)
    tracks_span(cell, pmos_units, pmos_cols, pmos_tracks, {"MIR": mirror_x, "OUT": out_x})

    # Tie the NMOS gates to their tracks, the dummies to the rail
    gate_tracks = {"VBN": y_nmos - 1.2, inp: y_nmos - 1.8, inn: y_nmos - 2.4}
    gate_ends = {}
    for (gate, _, _), (_, _, x) in zip(nmos_units, nmos_cols):
        if gate == "VSS":
            vline(cell, "Metal1", x, y_nmos - 0.5, y_nmos - 3.0, STUB_WIDTH)
        else:
            vline(cell, "Metal1", x, y_nmos - 0.5, gate_tracks[gate] - 0.15, STUB_WIDTH)
            via(cell, x, gate_tracks[gate], "Metal1", "Metal2", pads=False)
            low, high = gate_ends.get(gate, (x, x))
            gate_ends[gate] = (min(low, x), max(high, x))

    # Tie the PMOS gates to the mirror node, the dummies to the rail
    mirror_gates = [x for (gate, _, _), (_, _, x) in zip(pmos_units, pmos_cols) if gate == "MIR"]
    hline(cell, "Metal1", mirror_gates[0] - 0.2, mirror_gates[-1] + 0.2, y_pmos - 0.52, 0.26)
    via(cell, mirror_gates[-1], y_pmos - 0.52, "Metal1", "Metal2", pads=False)
    hline(cell, "Metal2", mirror_gates[-1] - 0.15, mirror_x + 0.2, y_pmos - 0.52, TRACK_WIDTH)
    via(cell, mirror_x, y_pmos - 0.52, "Metal2", "Metal3")
    for (gate, _, _), (_, _, x) in zip(pmos_units, pmos_cols):
        if gate == "VDD":
            vline(cell, "Metal1", x, y_pmos - 0.5, y_pmos - 1.2, STUB_WIDTH)

    # Join the mirror node between the rows
    vline(cell, "Metal3", mirror_x, y_nmos + 3.0, y_pmos + 2.8, COLUMN_WIDTH)
    return out_x, gate_tracks, gate_ends


def tie_strips(cell, x_left, x_right, rails):
    """Place a substrate tie strip at each VSS rail and a well tie strip at each VDD rail."""
    strip = x_right - 0.5 - (x_left + 0.5)
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{strip:.2f}u", "l": "0.8u"})
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{strip:.2f}u", "l": "1u"})
    for y in rails["VSS"]:
        place(cell, ptap, x_left + 0.5, y)
    for y in rails["VDD"]:
        place(cell, ntap, x_left + 0.5, y)


def cap_tab(cell, x, y_cap, y_tab):
    """Bring a MIM top plate down to Metal4 beside the bottom plate."""
    box(cell, "TopMetal1", x - 1.0, y_cap + 4.0, x + 1.0, y_tab - 0.7)
    box(cell, "TopVia1", x - 0.21, y_tab - 0.21, x + 0.21, y_tab + 0.21)
    box(cell, "Metal5", x - 0.6, y_tab - 0.6, x + 0.6, y_tab + 0.6)
    via(cell, x, y_tab, "Metal4", "Metal5")


def lowpass():
    cell = layout.create_cell("lowpass")
    y_nmos, y_pmos = 3.6, 11.5

    # Draw the two OTAs side by side
    mid_x, gates1, ends1 = ota(cell, 0.0, y_nmos, y_pmos, "IN", "BACK1")
    out_x, gates2, ends2 = ota(cell, 29.0, y_nmos, y_pmos, "MID", "BACK2")
    x_left, x_vss, x_vdd = -3.5, -2.5, -1.5
    x_right = out_x + 1.5

    # Draw the substrate and well ties across both OTAs
    rails = {"VSS": [y_nmos - 3.6, y_nmos + 4.3], "VDD": [y_pmos - 2.0, y_pmos + 3.7]}
    tie_strips(cell, x_left, x_right, rails)
    box(cell, "NWell", x_left + 0.2, y_pmos - 2.3, x_right - 0.2, y_pmos + 5.0)

    # Join the rails on the left
    for y in rails["VSS"]:
        via(cell, x_vss, y + 0.4, "Metal1", "Metal3")
    for y in rails["VDD"]:
        via(cell, x_vdd, y + 0.5, "Metal1", "Metal3")
    vline(cell, "Metal3", x_vdd, rails["VDD"][0] + 0.3, rails["VDD"][1] + 0.7, COLUMN_WIDTH)

    # Run the gate tracks
    # VBN is one track under both OTAs, and the second OTA's input runs left to the first output.
    y_vbn = gates1["VBN"]
    hline(cell, "Metal2", x_left, ends2["VBN"][1] + 0.15, y_vbn, TRACK_WIDTH)
    for net in ("IN", "BACK1"):
        hline(cell, "Metal2", x_left, ends1[net][1] + 0.15, gates1[net], TRACK_WIDTH)
    hline(cell, "Metal2", mid_x - 0.2, ends2["MID"][1] + 0.15, gates2["MID"], TRACK_WIDTH)
    via(cell, mid_x, gates2["MID"], "Metal2", "Metal3")
    hline(cell, "Metal2", ends2["BACK2"][0] - 0.15, x_right, gates2["BACK2"], TRACK_WIDTH)

    # Place the capacitors above, C1 as two units beside C2
    y_cap = 24.0
    x_caps = [-2.0, -2.0 + CAP_SIDE + 2.0, -2.0 + 2 * (CAP_SIDE + 2.0)]
    # C2 is drawn smaller by the comparator's input capacitance
    for x, side in zip(x_caps, (CAP_SIDE, CAP_SIDE, C2_SIDE)):
        place(cell, layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"}), x, y_cap)
    box(cell, "Metal5", x_caps[0] - 0.6, y_cap - 0.6, x_caps[-1] + CAP_SIDE + 0.6, y_cap + CAP_SIDE + 0.6)

    # Tie the bottom plates to VSS
    vline(cell, "Metal3", x_vss, rails["VSS"][0] + 0.2, y_cap - 1.5, COLUMN_WIDTH)
    via(cell, x_vss, y_cap - 1.5, "Metal3", "Metal5")
    box(cell, "Metal5", x_vss - 0.3, y_cap - 1.8, x_vss + 0.3, y_cap)

    # Join the C1 top plates to the first output
    y_mid_bus, y_out_bus = y_cap - 3.2, y_cap - 5.5
    tab_c1b, tab_c2 = x_caps[1] + 22.0, x_caps[2] + 12.0
    cap_tab(cell, mid_x, y_cap, y_mid_bus)
    cap_tab(cell, tab_c1b, y_cap, y_mid_bus)
    hline(cell, "Metal4", mid_x - 0.2, tab_c1b + 0.2, y_mid_bus, 0.6)
    vline(cell, "Metal3", mid_x, gates2["MID"] - 0.2, y_mid_bus + 0.2, COLUMN_WIDTH)
    via(cell, mid_x, y_mid_bus, "Metal3", "Metal4")

    # Join the C2 top plate to the output
    cap_tab(cell, tab_c2, y_cap, y_out_bus)
    hline(cell, "Metal4", out_x - 0.2, tab_c2 + 0.2, y_out_bus, 0.6)
    vline(cell, "Metal3", out_x, y_nmos + 3.6, y_out_bus + 0.2, COLUMN_WIDTH)
    via(cell, out_x, y_out_bus, "Metal3", "Metal4")

    # Label the ports
    port(cell, "IN", "Metal2", x_left + 0.2, gates1["IN"])
    port(cell, "BACK1", "Metal2", x_left + 0.2, gates1["BACK1"])
    port(cell, "VBN", "Metal2", x_left + 0.2, y_vbn)
    port(cell, "BACK2", "Metal2", x_right - 0.2, gates2["BACK2"])
    port(cell, "OUT", "Metal3", out_x, y_nmos + 8.0)
    port(cell, "VSS", "Metal3", x_vss, rails["VSS"][0] + 0.4)
    port(cell, "VDD", "Metal3", x_vdd, rails["VDD"][0] + 0.5)
    return cell


def short_gate(cell, columns, y0):
    """Widen the gate contact of minimum-length units, which mos_row leaves without a cut."""
    for _, _, x in columns:
        box(cell, "GatPoly", x - 0.18, y0 - 0.70, x + 0.18, y0 - 0.30)
        box(cell, "Cont", x - 0.08, y0 - 0.60, x + 0.08, y0 - 0.44)
        box(cell, "Metal1", x - 0.13, y0 - 0.65, x + 0.13, y0 - 0.39)


def comparator():
    cell = layout.create_cell("comparator")
    y_nmos = 3.6
    y_pmos = y_nmos + 12.8
    x_left, x_vss, x_vdd = -3.5, -2.5, -1.5

    # Place the tail, then the pair and dummies common-centroid
    tail_units = [("VBN", "VSS", "TAIL")]
    tail_cols = mos_row(cell, "nmos", 2.0, 2.0, tail_units, 0.0, y_nmos, 0)
    pair_units = [("VSS", "VSS", "VSS"),
                  ("AMPP", "TAIL", "A"), ("AMPN", "TAIL", "B"), ("AMPN", "TAIL", "B"), ("AMPP", "TAIL", "A"),
                  ("AMPP", "A", "TAIL"), ("AMPN", "B", "TAIL"), ("AMPN", "B", "TAIL"), ("AMPP", "A", "TAIL"),
                  ("VSS", "VSS", "VSS")]
    pair_pitch = 2 * 0.34 + 3.0 + GAP
    pair_x0 = 2 * 0.34 + 2.0 + GAP
    pair_cols = mos_row(cell, "nmos", 5.0, 3.0, pair_units, pair_x0, y_nmos, pair_pitch)
    pair_right = pair_x0 + (len(pair_units) - 1) * pair_pitch + 2 * 0.34 + 3.0

    # Place the second stage and inverter beside the pair
    x_a, x_b = pair_right + 1.0, pair_right + 2.0
    stage_x0 = pair_right + 3.0
    stage_pitch = 2 * 0.34 + 1.0 + GAP
    inverter_x = stage_x0 + 3 * stage_pitch + 2 * 0.34 + 1.0 + GAP
    x_mirror, x_stage, x_out = inverter_x + 1.8, inverter_x + 2.8, inverter_x + 3.8
    x_right = x_out + 1.0
    mirror_units = [("VSS", "VSS", "VSS"), ("MIRROR", "VSS", "MIRROR"), ("MIRROR", "STAGE", "VSS"),
                    ("VSS", "VSS", "VSS")]
    mirror_cols = mos_row(cell, "nmos", 0.5, 1.0, mirror_units, stage_x0, y_nmos, stage_pitch)
    inverter_n = [("STAGE", "VSS", "OUT")]
    inverter_n_cols = mos_row(cell, "nmos", 1.0, 0.13, inverter_n, inverter_x, y_nmos, 1.0)
    short_gate(cell, inverter_n_cols, y_nmos)

    # Place the loads and dummies common-centroid over the pair
    load_units = [("VDD", "VDD", "VDD"),
                  ("B", "VDD", "A"), ("A", "VDD", "A"), ("B", "VDD", "B"), ("A", "VDD", "B"),
                  ("A", "B", "VDD"), ("B", "B", "VDD"), ("A", "A", "VDD"), ("B", "A", "VDD"),
                  ("VDD", "VDD", "VDD")]
    load_pitch = 2 * 0.34 + 2.0 + GAP
    load_width = (len(load_units) - 1) * load_pitch + 2 * 0.34 + 2.0
    load_x0 = (pair_x0 + pair_right) / 2 - load_width / 2
    load_cols = []
    for index, unit in enumerate(load_units):
        # Draw the cross-coupled units 3 um wide, the diodes and dummies 1.5 um
        w = 1.5 if unit[0] in unit[1:] else 3.0
        load_cols += mos_row(cell, "pmos", w, 2.0, [unit], load_x0 + index * load_pitch, y_pmos, 0)
    box(cell, "pSD", load_x0 - 0.18, y_pmos - 0.30, load_x0 + load_width + 0.18, y_pmos + 3.3)
    side_units = [("VDD", "VDD", "VDD"), ("A", "MIRROR", "VDD"), ("B", "VDD", "STAGE"), ("VDD", "VDD", "VDD")]
    side_cols = mos_row(cell, "pmos", 1.0, 1.0, side_units, stage_x0, y_pmos, stage_pitch)
    inverter_p = [("STAGE", "VDD", "OUT")]
    inverter_p_cols = mos_row(cell, "pmos", 2.0, 0.13, inverter_p, inverter_x, y_pmos, 1.0)
    short_gate(cell, inverter_p_cols, y_pmos)
    box(cell, "pSD", stage_x0 - 0.18, y_pmos - 0.30, inverter_x + 0.99, y_pmos + 2.30)

    # Wire the NMOS drains and sources
    ends = {"A": x_a, "B": x_b, "MIRROR": x_mirror, "STAGE": x_stage, "OUT": x_out}
    nmos_units = tail_units + pair_units + mirror_units + inverter_n
    nmos_cols = tail_cols + pair_cols + mirror_cols + inverter_n_cols
    # Keep TAIL between A and B, so that the two sides see the same coupling
    nmos_tracks = {"A": y_nmos + 5.6, "TAIL": y_nmos + 6.2, "B": y_nmos + 6.8,
                   "MIRROR": y_nmos + 5.6, "STAGE": y_nmos + 6.2, "OUT": y_nmos + 6.8}
    for units, cols, w in ((tail_units, tail_cols, 2.0), (pair_units, pair_cols, 5.0),
                           (mirror_units, mirror_cols, 0.5), (inverter_n, inverter_n_cols, 1.0)):
        stubs(cell, units, cols, y_nmos, w, nmos_tracks, y_nmos + 7.6)
    tracks_span(cell, nmos_units, nmos_cols, nmos_tracks, ends)

    # Wire the PMOS drains and sources
    pmos_units = load_units + side_units + inverter_p
    pmos_cols = load_cols + side_cols + inverter_p_cols
    # Keep A and B one track apart here and under the row, which cuts their coupling
    pmos_tracks = {"A": y_pmos + 2.6, "B": y_pmos + 3.8, "MIRROR": y_pmos + 2.6, "STAGE": y_pmos + 3.2,
                   "OUT": y_pmos + 3.8}
    stubs(cell, load_units, load_cols, y_pmos, 1.0, pmos_tracks, y_pmos + 4.8)
    stubs(cell, side_units, side_cols, y_pmos, 1.0, pmos_tracks, y_pmos + 4.8)
    stubs(cell, inverter_p, inverter_p_cols, y_pmos, 2.0, pmos_tracks, y_pmos + 4.8)
    tracks_span(cell, pmos_units, pmos_cols, pmos_tracks, ends)

    # Tie the gates to their tracks, the dummies to the rails
    gate_rows = [(nmos_units, nmos_cols, y_nmos, "VSS", y_nmos - 3.0,
                  {"VBN": y_nmos - 1.2, "AMPP": y_nmos - 1.8, "AMPN": y_nmos - 2.4, "STAGE": y_nmos - 1.2}),
                 (pmos_units, pmos_cols, y_pmos, "VDD", y_pmos - 3.2,
                  {"A": y_pmos - 1.2, "B": y_pmos - 2.4, "STAGE": y_pmos - 1.8})]
    gate_ends = {}
    for units, cols, y0, rail, rail_y, tracks in gate_rows:
        for (gate, _, _), (_, _, x) in zip(units, cols):
            if gate == rail:
                vline(cell, "Metal1", x, y0 - 0.5, rail_y, STUB_WIDTH)
            elif gate in tracks:
                vline(cell, "Metal1", x, y0 - 0.5, tracks[gate] - 0.15, STUB_WIDTH)
                via(cell, x, tracks[gate], "Metal1", "Metal2", pads=False)
                low, high = gate_ends.get((y0, gate), (x, x))
                gate_ends[(y0, gate)] = (min(low, x), max(high, x))

    # Run the gate tracks to the preamplifier's columns and the VBN port
    x_port, x_ampp, x_ampn, x_vbn = x_left - 4.5, x_left - 1.0, x_left - 2.0, x_left - 3.0
    for net, x_start in (("VBN", x_port), ("AMPP", x_ampp), ("AMPN", x_ampn)):
        hline(cell, "Metal2", x_start - 0.2, gate_ends[(y_nmos, net)][1] + 0.15, gate_rows[0][5][net], TRACK_WIDTH)
    for y0, net, y, x_end in ((y_nmos, "STAGE", y_nmos - 1.2, x_stage), (y_pmos, "A", y_pmos - 1.2, x_a),
                              (y_pmos, "B", y_pmos - 2.4, x_b), (y_pmos, "STAGE", y_pmos - 1.8, x_stage)):
        low, high = gate_ends[(y0, net)]
        hline(cell, "Metal2", min(low, x_end) - 0.15, max(high, x_end) + 0.2, y, TRACK_WIDTH)
        via(cell, x_end, y, "Metal2", "Metal3")

    # Join the mirror gates to the mirror column
    mirror_gates = [x for (gate, _, _), (_, _, x) in zip(mirror_units, mirror_cols) if gate == "MIRROR"]
    hline(cell, "Metal1", mirror_gates[0] - 0.2, mirror_gates[-1] + 0.2, y_nmos - 0.52, 0.26)
    via(cell, mirror_gates[-1], y_nmos - 0.52, "Metal1", "Metal2", pads=False)
    hline(cell, "Metal2", mirror_gates[-1] - 0.15, x_mirror + 0.2, y_nmos - 0.52, TRACK_WIDTH)
    via(cell, x_mirror, y_nmos - 0.52, "Metal2", "Metal3")

    # Join each node between the rows
    columns = {x_a: (y_nmos + 5.6, y_pmos + 2.6), x_b: (y_nmos + 6.8, y_pmos + 3.8),
               x_mirror: (y_nmos - 0.52, y_pmos + 2.6), x_stage: (y_nmos - 1.2, y_pmos + 3.2),
               x_out: (y_nmos + 6.8, y_pmos + 3.8)}
    for x, (y1, y2) in columns.items():
        vline(cell, "Metal3", x, y1 - 0.2, y2 + 0.2, COLUMN_WIDTH)

    # Draw the substrate and well ties
    rails = {"VSS": [y_nmos - 3.6, y_nmos + 7.3], "VDD": [y_pmos - 3.9, y_pmos + 4.3]}
    tie_strips(cell, x_left, x_right, rails)
    for y in rails["VSS"]:
        via(cell, x_vss, y + 0.4, "Metal1", "Metal3")
    for y in rails["VDD"]:
        via(cell, x_vdd, y + 0.5, "Metal1", "Metal3")
    box(cell, "NWell", x_left + 0.2, y_pmos - 4.2, x_right - 0.2, y_pmos + 5.6)
    vline(cell, "Metal3", x_vss, rails["VSS"][0] + 0.2, rails["VSS"][1] + 0.6, COLUMN_WIDTH)
    vline(cell, "Metal3", x_vdd, rails["VDD"][0] + 0.3, rails["VDD"][1] + 0.7, COLUMN_WIDTH)

    # Draw the preamplifier below
    y_vss_low, y_vdd_line = preamplifier(cell, x_port, x_ampp, x_ampn, x_vbn, x_vss, x_vdd,
                                         gate_rows[0][5], rails["VDD"][1] + 2.3)
    vline(cell, "Metal3", x_vss, y_vss_low + 0.2, rails["VSS"][0] + 0.6, COLUMN_WIDTH)
    vline(cell, "Metal3", x_vdd, rails["VDD"][1] + 0.3, y_vdd_line + 0.2, COLUMN_WIDTH)

    # Label the ports
    port(cell, "VBN", "Metal2", x_port, gate_rows[0][5]["VBN"])
    port(cell, "OUT", "Metal3", x_out, y_nmos + 9.0)
    port(cell, "VSS", "Metal3", x_vss, rails["VSS"][0] + 0.4)
    port(cell, "VDD", "Metal3", x_vdd, rails["VDD"][0] + 0.5)
    return cell


def preamplifier(cell, x_port, x_ampp, x_ampn, x_vbn, x_vss, x_vdd, stage_gates, y_vdd_line):
    """Draw the comparator's preamplifier under the hysteresis stage.

    Returns the y of its substrate tie and of the VDD line that feeds its loads."""
    y_row = -75.0
    w, l = 72.0, 5.0

    # Place the tail, then the pair and dummies common-centroid
    tail_units = [("VBN", "VSS", "PTAIL")]
    tail_cols = mos_row(cell, "nmos", 4.0, 2.0, tail_units, 0.0, y_row, 0)
    pair_units = [("VSS", "VSS", "VSS"), ("INP", "PTAIL", "AMPN"), ("INN", "PTAIL", "AMPP"),
                  ("INN", "AMPP", "PTAIL"), ("INP", "AMPN", "PTAIL"), ("VSS", "VSS", "VSS")]
    # Leave room between the units for a substrate tie: the middle of a 72 um unit lies 36 um
    # from the ties above and below, and the kit's latch-up rule LU.b allows 20 um from any
    # part of N+ diffusion
    gap = 1.2
    pitch = 2 * 0.34 + l + gap
    x0 = 2 * 0.34 + 2.0 + GAP
    pair_cols = mos_row(cell, "nmos", w, l, pair_units, x0, y_row, pitch)
    x_row_right = x0 + (len(pair_units) - 1) * pitch + 2 * 0.34 + l

    # Wire the drains and sources to tracks above the row, the dummies to the stage's VSS rail
    tracks = {"PTAIL": y_row + w + 1.0, "AMPN": y_row + w + 1.6, "AMPP": y_row + w + 2.2}
    units, cols = tail_units + pair_units, tail_cols + pair_cols
    stubs(cell, tail_units, tail_cols, y_row, 4.0, tracks, 0.4)
    stubs(cell, pair_units, pair_cols, y_row, w, tracks, 0.4)
    tracks_span(cell, units, cols, tracks, {})
    for net, x in (("AMPN", x_ampn), ("AMPP", x_ampp)):
        hline(cell, "Metal2", x - 0.2, x_row_right, tracks[net], TRACK_WIDTH)
        via(cell, x, tracks[net], "Metal2", "Metal3")

    # Tie the gates to tracks under the row, the dummies to the tie below
    gate_tracks = {"VBN": y_row - 1.2, "INP": y_row - 1.8, "INN": y_row - 2.4}
    y_tie = y_row - 3.6
    gate_ends = {}
    for (gate, _, _), (_, _, x) in zip(units, cols):
        if gate == "VSS":
            vline(cell, "Metal1", x, y_row - 0.5, y_tie + 0.6, STUB_WIDTH)
        else:
            vline(cell, "Metal1", x, y_row - 0.5, gate_tracks[gate] - 0.15, STUB_WIDTH)
            via(cell, x, gate_tracks[gate], "Metal1", "Metal2", pads=False)
            gate_ends[gate] = max(gate_ends.get(gate, x), x)
    for net, y in gate_tracks.items():
        hline(cell, "Metal2", x_port - 0.2, gate_ends[net] + 0.15, y, TRACK_WIDTH)
    via(cell, x_vbn, gate_tracks["VBN"], "Metal2", "Metal3")
    via(cell, x_vbn, stage_gates["VBN"], "Metal2", "Metal3")
    vline(cell, "Metal3", x_vbn, gate_tracks["VBN"] - 0.2, stage_gates["VBN"] + 0.2, COLUMN_WIDTH)

    # Place the loads to the left, each end to its output column or the VDD column
    x_res, x_supply = x_port - 62.0, x_port - 64.0
    reached = {x_ampp: [tracks["AMPP"], stage_gates["AMPP"]], x_ampn: [tracks["AMPN"], stage_gates["AMPN"]]}
    supply_ys = []
    for y, net, x_column in ((-3.0, "AMPP", x_ampp), (-31.0, "AMPN", x_ampn)):
        via(cell, x_column, stage_gates[net], "Metal2", "Metal3")
        supply, output = resistor(cell, 48.56, 4, x_res, y, w=5.0)
        via(cell, output.x, output.y, "Metal1", "Metal2", pads=False)
        hline(cell, "Metal2", output.x - 0.2, x_column + 0.2, output.y, TRACK_WIDTH)
        via(cell, x_column, output.y, "Metal2", "Metal3")
        reached[x_column].append(output.y)
        hline(cell, "Metal1", x_supply - 0.2, supply.x + 0.13, supply.y, TRACK_WIDTH)
        via(cell, x_supply, supply.y, "Metal1", "Metal3")
        supply_ys.append(supply.y)
    for x, ys in reached.items():
        vline(cell, "Metal3", x, min(ys) - 0.2, max(ys) + 0.2, COLUMN_WIDTH)

    # Feed the loads from the stage's VDD column over the top
    vline(cell, "Metal3", x_supply, min(supply_ys) - 0.2, y_vdd_line + 0.2, COLUMN_WIDTH)
    hline(cell, "Metal2", x_supply - 0.2, x_vdd + 0.2, y_vdd_line, TRACK_WIDTH)
    via(cell, x_supply, y_vdd_line, "Metal2", "Metal3")
    via(cell, x_vdd, y_vdd_line, "Metal2", "Metal3")

    # Draw the substrate tie along the bottom, and one up each gap between the units, its
    # Metal1 run down to the bottom tie
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{x_row_right - x_supply + 1.0:.2f}u", "l": "0.8u"})
    place(cell, ptap, x_supply - 0.5, y_tie)
    y_gap_tie = y_tie + 1.2
    gap_tie = layout.create_cell("ptap1", "SG13_dev", {"w": "0.3u", "l": f"{y_row + w - y_gap_tie:.2f}u"})
    for index in range(1, len(pair_units)):
        x = x0 + index * pitch - gap / 2
        place(cell, gap_tie, x - 0.15, y_gap_tie)
        vline(cell, "Metal1", x, y_tie + 0.4, y_gap_tie + 0.5, STUB_WIDTH)
    via(cell, x_vss, y_tie + 0.4, "Metal1", "Metal3")

    # Label the inputs
    for net in ("INP", "INN"):
        port(cell, net, "Metal2", x_port, gate_tracks[net])
    return y_tie, y_vdd_line


def resistor(cell, l, bends, x, y, w=0.5):
    """Place an rhigh with its strips along x and return its left and right contacts."""
    pcell = layout.create_cell("rhigh", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": bends})
    trans = db.DTrans(x, y) * db.DTrans.R270
    cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
    pins = db.Region(pcell.begin_shapes_rec(layout.layer(8, 2)))
    contacts = [trans * pin.bbox().center().to_dtype(layout.dbu) for pin in pins.each()]
    return sorted(contacts, key=lambda point: point.x)


def envelope_detector():
    cell = layout.create_cell("envelope_detector")
    y_mos = 3.6
    y_vbp, y_gate = 1.7, 2.3
    y_track, y_vdd = y_mos + 10.8, y_mos + 11.4
    y_tab = y_vdd + 1.6
    y_cap = y_tab + 3.2
    x_left, x_right = -2.0, 80.5
    x_vss, x_gate = 35.9, 36.8

    # Place the gate resistor under the coupling capacitor
    vbin, gate = resistor(cell, 32.88, 2, 0.6, 3.91)

    # Place the follower in its own well, tied to HOLD on the right
    x_follower = 38.0
    follower = mos_row(cell, "pmos", 10.0, 0.5, [("GATE", "VSS", "HOLD")], x_follower, y_mos, 0)[0]
    hold_tap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "10u"})
    place(cell, hold_tap, x_follower + 1.9, y_mos)
    hline(cell, "Metal1", follower[1] - 0.08, x_follower + 2.0, y_mos + 5.0, TRACK_WIDTH)
    box(cell, "NWell", x_follower - 0.6, y_mos - 1.0, x_follower + 3.3, y_mos + 10.5)

    # Place the pull-up in the VDD well, tied on the right
    x_pullup = 43.8
    pullup = mos_row(cell, "pmos", 4.8, 2.0, [("VBP", "HOLD", "VDD")], x_pullup, y_mos, 0)[0]
    vdd_tap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "4.8u"})
    place(cell, vdd_tap, x_pullup + 3.4, y_mos)
    hline(cell, "Metal1", pullup[1] - 0.08, x_pullup + 3.5, y_mos + 2.4, TRACK_WIDTH)
    box(cell, "NWell", x_pullup - 0.6, y_mos - 1.0, x_pullup + 4.8, y_mos + 5.3)

    # Place the output resistor beside the pull-up
    hold, env = resistor(cell, 10.88, 2, 50.3, 8.0)

    # Run the strips up to the VSS, HOLD and VDD tracks
    ends = [(follower[0], y_track), (follower[1], y_track), (pullup[0], y_track), (pullup[1], y_vdd)]
    for x, y in ends:
        vline(cell, "Metal1", x, y_mos + 2.4, y + 0.15, STUB_WIDTH)
        via(cell, x, y, "Metal1", "Metal2", pads=False)
    hline(cell, "Metal2", x_vss - 0.2, follower[0] + 0.15, y_track, TRACK_WIDTH)
    hline(cell, "Metal2", follower[1] - 0.15, hold.x + 0.2, y_track, TRACK_WIDTH)
    hline(cell, "Metal2", pullup[1] - 0.15, x_right, y_vdd, TRACK_WIDTH)

    # Run the gates down to their tracks
    for x, y in ((follower[2], y_gate), (pullup[2], y_vbp)):
        vline(cell, "Metal1", x, y_mos - 0.5, y - 0.15, STUB_WIDTH)
        via(cell, x, y, "Metal1", "Metal2", pads=False)
    via(cell, gate.x, gate.y, "Metal1", "Metal2", pads=False)
    hline(cell, "Metal2", gate.x - 0.15, follower[2] + 0.15, y_gate, TRACK_WIDTH)
    hline(cell, "Metal2", x_left, pullup[2] + 0.15, y_vbp, TRACK_WIDTH)
    via(cell, vbin.x, vbin.y, "Metal1", "Metal2", pads=False)
    hline(cell, "Metal2", x_left, vbin.x + 0.15, vbin.y, TRACK_WIDTH)

    # Draw the substrate tie along the bottom
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{x_right - x_left - 1.0:.2f}u", "l": "0.8u"})
    place(cell, ptap, x_left + 0.5, 0.0)
    for x in (x_left + 1.0, x_vss, x_right - 1.5):
        via(cell, x, 0.4, "Metal1", "Metal3")
    vline(cell, "Metal3", x_vss, 0.2, y_track + 0.2, COLUMN_WIDTH)
    via(cell, x_vss, y_track, "Metal2", "Metal3")

    # Place the coupling, hold and smoothing capacitors above, the first on its own plate
    caps = [(0.0, 36.5), (38.5, 22.3), (62.8, 16.3)]
    for x, side in caps:
        cmim = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
        place(cell, cmim, x, y_cap)
    x_smooth, side = caps[2]
    box(cell, "Metal5", caps[1][0] - 0.6, y_cap - 0.6, x_smooth + side + 0.6, y_cap + side + 0.6)

    # Tie the hold and smoothing bottom plates to VSS on the right
    x_plate = x_right - 1.5
    vline(cell, "Metal3", x_plate, 0.2, y_cap - 1.3, COLUMN_WIDTH)
    via(cell, x_plate, y_cap - 1.5, "Metal3", "Metal5")
    box(cell, "Metal5", x_plate - 0.3, y_cap - 1.8, x_plate + 0.3, y_cap)

    # Join the coupling bottom plate to the gate
    # The gate column stays left of every HOLD and ENV wire, so the carrier reaches only the gate.
    via(cell, x_gate, y_gate, "Metal2", "Metal3")
    vline(cell, "Metal3", x_gate, y_gate - 0.2, y_cap - 1.3, COLUMN_WIDTH)
    via(cell, x_gate, y_cap - 1.5, "Metal3", "Metal5")
    box(cell, "Metal5", x_gate - 0.3, y_cap - 1.8, x_gate + 0.3, y_cap)

    # Bring the coupling top plate out to RFIN on the left
    x_rfin = 3.0
    cap_tab(cell, x_rfin, y_cap, y_tab)
    via(cell, x_rfin, y_tab, "Metal3", "Metal4")
    hline(cell, "Metal3", x_left, x_rfin + 0.2, y_tab, TRACK_WIDTH)

    # Join the hold top plate to the follower, pull-up and output resistor
    cap_tab(cell, hold.x, y_cap, y_tab)
    via(cell, hold.x, y_tab, "Metal3", "Metal4")
    via(cell, hold.x, hold.y, "Metal1", "Metal3")
    via(cell, hold.x, y_track, "Metal2", "Metal3")
    vline(cell, "Metal3", hold.x, hold.y - 0.2, y_tab + 0.2, COLUMN_WIDTH)

    # Join the smoothing top plate to ENV
    x_tab = x_smooth + 3.2
    cap_tab(cell, x_tab, y_cap, y_tab)
    hline(cell, "Metal4", env.x - 0.2, x_tab + 0.2, y_tab, 0.6)
    via(cell, env.x, y_tab, "Metal3", "Metal4")
    via(cell, env.x, env.y, "Metal1", "Metal3")
    vline(cell, "Metal3", env.x, env.y - 0.2, y_tab + 0.2, COLUMN_WIDTH)
    hline(cell, "Metal2", env.x - 0.2, x_right, env.y, TRACK_WIDTH)

    # Label the ports
    port(cell, "RFIN", "Metal3", x_left + 0.2, y_tab)
    port(cell, "VBIN", "Metal2", x_left + 0.2, vbin.y)
    port(cell, "VBP", "Metal2", x_left + 0.2, y_vbp)
    port(cell, "VSS", "Metal3", x_left + 1.0, 0.4)
    port(cell, "ENV", "Metal2", x_right - 0.2, env.y)
    port(cell, "VDD", "Metal2", x_right - 0.2, y_vdd)
    return cell


def averager_row(cell, device, y0, groups, x_end, above, below, ends, rail_above, rail_below):
    """Draw a row of unit groups ending at x_end, with its tracks above and gate tracks below.

    groups is a list of (w, l, units). Nets listed in ends run on to an M3 column there."""
    width = sum(len(units) * (0.68 + l + GAP) for _, l, units in groups) - GAP
    x = x_end - width
    all_units, all_columns = [], []
    for w, l, units in groups:
        pitch = 0.68 + l + GAP
        columns = mos_row(cell, device, w, l, units, x, y0, pitch)
        stubs(cell, units, columns, y0, w, above, rail_above)

        # Widen the gate pad where the gate is too short for a contact
        if l < 0.3:
            for _, _, gate_x in columns:
                box(cell, "GatPoly", gate_x - 0.2, y0 - 0.70, gate_x + 0.2, y0 - 0.34)
                box(cell, "Cont", gate_x - 0.08, y0 - 0.60, gate_x + 0.08, y0 - 0.44)
                box(cell, "Metal1", gate_x - 0.13, y0 - 0.65, gate_x + 0.13, y0 - 0.39)
        all_units += units
        all_columns += columns
        x += len(units) * pitch
    if device == "pmos":
        tallest = max(w for w, _, _ in groups)
        box(cell, "pSD", x_end - width - 0.18, y0 - 0.30, x_end + 0.18, y0 + tallest + 0.30)
    tracks_span(cell, all_units, all_columns, above, ends)

    # Tie the gates to their tracks, the dummies to the rail below
    spans = {}
    for (gate, _, _), (_, _, x) in zip(all_units, all_columns):
        if gate in below:
            vline(cell, "Metal1", x, y0 - 0.5, below[gate] - 0.15, STUB_WIDTH)
            via(cell, x, below[gate], "Metal1", "Metal2", pads=False)
            spans.setdefault(gate, []).append(x)
        else:
            vline(cell, "Metal1", x, y0 - 0.5, rail_below + 0.4, STUB_WIDTH)
    for net, y in below.items():
        xs = spans[net] + [ends[net]] if net in ends else spans[net]
        hline(cell, "Metal2", min(xs) - 0.15, max(xs) + 0.2, y, TRACK_WIDTH)
        if net in ends:
            via(cell, ends[net], y, "Metal2", "Metal3")


def averager():
    cell = layout.create_cell("averager")
    dummy_n, dummy_p = ("VSS", "VSS", "VSS"), ("VDD", "VDD", "VDD")

    # Stack the rows between the ties, each with its gate tracks below and tracks above
    y_ptap = [0.0, 5.1, 11.4, 23.7]
    y_ntap = [25.3, 43.8, 49.1]
    y_mirror, y_cascode, y_follower = 2.4, 7.5, 15.6
    y_pair, y_bias = 29.7, 46.4
    x_rows = 88.52
    nets = ["G3", "S4", "D1", "VTH", "FM", "FO", "FT", "TAIL", "PB", "VBN", "ACQ", "BACK", "AVG"]
    columns = {net: x_rows + 1.0 + index for index, net in enumerate(nets)}
    reached = {}

    def row(device, y0, groups, above, below, rail_above, rail_below):
        ends = {net: columns[net] for net in list(above) + list(below) if net in columns}
        for net in ends:
            reached.setdefault(net, []).extend(
                y for y in (above.get(net), below.get(net)) if y is not None)
        averager_row(cell, device, y0, groups, x_rows, above, below, ends, rail_above, rail_below)

    def tracks(y0, w, nets_above):
        return {net: y0 + w + 0.6 * (index + 1) for index, net in enumerate(nets_above)}

    def gates(y0, nets_below):
        return {net: y0 - 1.2 - 0.6 * index for index, net in enumerate(nets_below)}

    # Draw the mirror and its cascodes, each pair side by side with mirrored sources
    # End these rows with 2 um dummies, because dummies of the full 40 and 20 um length would
    # double the row width.
    row("nmos", y_mirror,
        [(1.0, 2.0, [dummy_n]), (1.0, 40.0, [("G3", "VSS", "G3"), ("G3", "S4", "VSS")]),
         (1.0, 2.0, [dummy_n])],
        tracks(y_mirror, 1.0, ["G3", "S4"]), gates(y_mirror, ["G3"]),
        y_ptap[1] + 0.3, y_ptap[0])
    row("nmos", y_cascode,
        [(1.0, 2.0, [dummy_n]), (1.0, 20.0, [("D1", "G3", "D1"), ("D1", "VTH", "S4")]),
         (1.0, 2.0, [dummy_n])],
        tracks(y_cascode, 1.0, ["G3", "S4", "D1", "VTH"]), gates(y_cascode, ["D1"]),
        y_ptap[2] + 0.3, y_ptap[1])

    # Draw the bias mirror input, the follower's tail and switches, and its pair by the columns
    row("nmos", y_follower,
        [(0.5, 2.0, [("VBN", "PB", "VSS")]), (4.0, 2.0, [("VBN", "VSS", "FS")]),
         (1.0, 0.13, [("ACQ", "FS", "FT")]), (4.0, 0.5, [("ACQ", "VTH", "FO")]),
         (4.0, 4.0, [dummy_n, ("AVG", "FM", "FT"), ("BACK", "FT", "FO"), dummy_n])],
        tracks(y_follower, 4.0, ["FM", "FT", "FO", "VTH", "FS", "PB"]),
        gates(y_follower, ["AVG", "BACK", "ACQ", "VBN"]),
        y_ptap[3] + 0.3, y_ptap[2])

    # Draw the follower's pull-ups and mirror, then the input pair as ABBA ABBA
    pair = []
    for _ in range(2):
        pair += [("AVG", "TAIL", "D1"), ("BACK", "TAIL", "VTH"), ("BACK", "VTH", "TAIL"),
                 ("AVG", "D1", "TAIL")]
    row("pmos", y_pair,
        [(0.5, 0.5, [("ACQ", "VDD", "FO"), ("ACQ", "FT", "VDD")]),
         (2.0, 2.0, [dummy_p, ("FM", "VDD", "FM"), ("FM", "FO", "VDD"), dummy_p]),
         (10.0, 2.5, [dummy_p] + pair + [dummy_p])],
        tracks(y_pair, 10.0, ["TAIL", "D1", "VTH", "FM", "FO", "FT"]),
        gates(y_pair, ["AVG", "BACK", "FM", "ACQ"]),
        y_ntap[1] + 0.5, y_ntap[0])

    # Draw the tail mirror with its output unit in the middle
    diodes = [("PB", "VDD", "PB"), ("PB", "PB", "VDD")] * 3
    row("pmos", y_bias,
        [(1.0, 4.0, [dummy_p] + diodes + [("PB", "VDD", "TAIL")] + diodes[::-1] + [dummy_p])],
        tracks(y_bias, 1.0, ["PB", "TAIL"]), gates(y_bias, ["PB"]),
        y_ntap[2] + 0.5, y_ntap[1])

    # Draw the substrate and well ties
    x_left, x_vss, x_vdd = -3.5, -2.5, -1.5
    x_right = columns["AVG"] + 1.5
    tie_strips(cell, x_left, x_right, {"VSS": y_ptap, "VDD": y_ntap})
    for y in y_ptap:
        via(cell, x_vss, y + 0.4, "Metal1", "Metal3")
    for y in y_ntap:
        via(cell, x_vdd, y + 0.5, "Metal1", "Metal3")
    box(cell, "NWell", x_left + 0.2, y_ntap[0] - 0.3, x_right - 0.2, y_ntap[-1] + 1.3)
    vline(cell, "Metal3", x_vdd, y_ntap[0] + 0.3, y_ntap[-1] + 0.7, COLUMN_WIDTH)

    # Place the threshold capacitor as four units, the pre-average capacitor beside them
    # The 40.775 um units hold the 10 pF of one 81.6 um square with their extra edge.
    y_cap = y_ntap[-1] + 8.9
    y_tab = y_cap - 3.2
    side = 40.775
    x_units = [-2.0, side]
    y_units = [y_cap, y_cap + side + 2.0]
    unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    for x in x_units:
        for y in y_units:
            place(cell, unit, x, y)
    x_avg = columns["AVG"]
    x_small = x_avg - 14.5
    small = layout.create_cell("cmim", "SG13_dev", {"w": "16u", "l": "16u"})
    place(cell, small, x_small, y_cap)
    top = y_units[-1] + side
    box(cell, "Metal5", x_units[0] - 0.6, y_cap - 0.6, x_units[-1] + side + 0.6, top + 0.6)
    box(cell, "Metal5", x_units[0] - 0.6, y_cap - 0.6, x_small + 16.6, y_cap + 16.6)

    # Join the threshold units' top plates in a ring
    middle_x = x_units[1] - 1.0
    middle_y = y_units[1] - 1.0
    half = round(side / 2, 2)
    for y in y_units:
        box(cell, "TopMetal1", middle_x - 2.0, y + half - 2.0, middle_x + 2.0, y + half + 2.0)
    for x in x_units:
        box(cell, "TopMetal1", x + half - 2.0, middle_y - 2.0, x + half + 2.0, middle_y + 2.0)

    # Tie the bottom plates to VSS
    vline(cell, "Metal3", x_vss, y_ptap[0] + 0.2, y_cap - 1.5, COLUMN_WIDTH)
    via(cell, x_vss, y_cap - 1.5, "Metal3", "Metal5")
    box(cell, "Metal5", x_vss - 0.3, y_cap - 1.8, x_vss + 0.3, y_cap)

    # Join the threshold top plates to VTH
    x_vth = columns["VTH"]
    tab_vth = x_units[1] + side - 4.0
    cap_tab(cell, tab_vth, y_cap, y_tab)
    hline(cell, "Metal4", tab_vth - 0.2, x_vth + 0.2, y_tab, 0.6)
    reached["VTH"].append(y_tab)
    via(cell, x_vth, y_tab, "Metal3", "Metal4")

    # Stand the resistor above the small capacitor
    # Three bends put both ends at its foot, and the leg length is the one in the schematic.
    y_res = y_cap + 19.5
    x_res = x_avg - 0.25
    resistor = layout.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": "58.74u", "b": 3})
    place(cell, resistor, x_res, y_res)
    y_avg_end, x_in, y_in = y_res - 0.28, x_res + 2.29, y_res - 0.30
    via(cell, x_avg, y_avg_end, "Metal1", "Metal2", pads=False)
    via(cell, x_avg, y_avg_end, "Metal2", "Metal3")
    via(cell, x_in, y_in, "Metal1", "Metal2", pads=False)
    box(cell, "Metal2", x_in - 0.2, y_in - 0.2, x_in + 0.2, y_in + 0.2)

    # Join AVG to the small capacitor and the resistor
    cap_tab(cell, x_avg, y_cap, y_tab)
    via(cell, x_avg, y_tab, "Metal3", "Metal4")
    reached["AVG"].append(y_avg_end)

    # Run the columns
    for net, ys in reached.items():
        vline(cell, "Metal3", columns[net], min(ys) - 0.2, max(ys) + 0.2, COLUMN_WIDTH)

    # Label the ports
    port(cell, "IN", "Metal2", x_in, y_in)
    for net in ("VTH", "BACK", "ACQ", "VBN"):
        port(cell, net, "Metal3", columns[net], max(reached[net]))
    port(cell, "VSS", "Metal3", x_vss, y_ptap[0] + 0.4)
    port(cell, "VDD", "Metal3", x_vdd, y_ntap[0] + 0.5)
    return cell


# Build and write the cells
os.makedirs(OUT_DIR, exist_ok=True)
for name, draw in (("lowpass", lowpass), ("comparator", comparator),
                   ("envelope_detector", envelope_detector), ("averager", averager)):
    print(f"drawing {name}")
    top = draw()
    path = os.path.join(OUT_DIR, f"{name}.gds")
    top.write(path)
    bounds = top.dbbox()
    print(f"wrote {path}, {bounds.width():.1f} x {bounds.height():.1f} um")
