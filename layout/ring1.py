import os
import sys

import pya

# device sizes, as in cells/ring1.spice
NMOS_UNIT = {"w": "4u", "l": "6u"}
PMOS_UNIT = {"w": "6u", "l": "6u"}
NSWITCH = {"w": "1u", "l": "0.13u"}
PSWITCH = {"w": "2u", "l": "0.13u"}
LOAD = {"w": "15.5u", "l": "15.5u"}

# drawn extents that follow from the sizes above, in um
NMOS_W, NMOS_L = 4.0, 6.0
PMOS_W, PMOS_L = 6.0, 6.0
NSWITCH_W, PSWITCH_W = 1.0, 2.0
LOAD_SIDE = 15.5

STAGES = 7
UNIT_GAP = 1.0
STAGE_PITCH = 20.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
BAND_PITCH = 1.8
RISER_WIDTH = 0.3

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal4": (50, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal4": (50, 25)}

# row orders, centred on the diode and the bias diode; a and b units of a stage mirror about the centre
NMOS_ROW = (["dummy"] + [f"starve{k}a" for k in range(STAGES)] + ["diode0", "diode1", "bias_leg", "diode2", "diode3"]
            + [f"starve{k}b" for k in reversed(range(STAGES))] + ["dummy"])
PMOS_ROW = (["dummy"] + [f"starve{k}a" for k in range(STAGES)] + ["bias_diode"]
            + [f"starve{k}b" for k in reversed(range(STAGES))] + ["dummy"])


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.library = pya.Library.library_by_name("SG13_dev")
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, layer, x1, x2, y, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"no PCell {name}")
            self.variants[key] = cell.cell_index()
        self.top.insert(pya.DCellInstArray(self.variants[key], pya.DTrans(x, y)))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}, x, y)

        # the stack's own pads in the middle layers are under the minimum metal area
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        for layer in metals[metals.index(bottom) + 1:metals.index(top)]:
            self.box(layer, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def poly_contact(self, x, y):
        self.box("GatPoly", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.18, y - 0.18, x + 0.18, y + 0.18)

    def label(self, layer, text, x, y, half=0.1):
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(pya.DBox(x - half, y - half, x + half, y + half))
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(pya.DText(text, pya.DTrans(x, y)))


def gate_head(drawing, x, length, y_edge, direction):
    """poly head beside the channel with a row of contacts, its metal centred at the returned y"""
    centre = y_edge + direction * 0.38
    drawing.box("GatPoly", x + 0.34, y_edge, x + 0.34 + length, y_edge + direction * 0.6)
    position = x + 0.34 + 0.3
    while position + 0.16 <= x + 0.34 + length - 0.3:
        drawing.box("Cont", position, centre - 0.08, position + 0.16, centre + 0.08)
        position += 0.4
    return centre


def tap(drawing, x1, x2, y, implant):
    drawing.box("Activ", x1, y - 0.3, x2, y + 0.3)
    if implant:
        drawing.box("pSD", x1 - 0.2, y - 0.5, x2 + 0.2, y + 0.5)
    position = x1 + 0.2
    while position + 0.16 <= x2 - 0.2:
        drawing.box("Cont", position, y - 0.08, position + 0.16, y + 0.08)
        position += 0.4
    drawing.hline("Metal1", x1, x2, y, 0.5)


def draw(output):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring1")
    drawing = Drawing(layout, top)

    nmos_pitch = NMOS_L + 0.68 + UNIT_GAP
    pmos_pitch = PMOS_L + 0.68 + UNIT_GAP
    width = len(NMOS_ROW) * nmos_pitch
    pmos_left = (width - len(PMOS_ROW) * pmos_pitch) / 2
    stage_left = (width - (STAGES - 1) * STAGE_PITCH) / 2
    stage_x = [stage_left + k * STAGE_PITCH for k in range(STAGES)]
    left, right = -3.0, width + 3.0

    # vertical plan
    ptap_y = 0.3
    nmos_tracks = {"PB": 1.6}
    nmos_tracks.update({f"source_n{k}": 1.6 + (k + 1) * TRACK_PITCH for k in range(STAGES)})
    nmos_y = max(nmos_tracks.values()) + 1.2
    nswitch_y = nmos_y + NMOS_W + 2.3
    band = [nswitch_y + NSWITCH_W + 1.5 + BAND_PITCH / 2 + k * BAND_PITCH for k in range(STAGES)]
    pswitch_y = band[-1] + BAND_PITCH / 2 + 1.6
    pmos_y = pswitch_y + PSWITCH_W + 1.8
    pmos_tracks = {f"source_p{k}": pmos_y + PMOS_W + 1.0 + k * TRACK_PITCH for k in range(STAGES)}
    ntap_y = max(pmos_tracks.values()) + 1.0

    # substrate and well ties
    tap(drawing, left, right, ptap_y, True)
    tap(drawing, left, right, ntap_y, False)
    drawing.box("NWell", left - 0.6, pswitch_y - 1.0, right + 0.6, ntap_y + 0.9)
    drawing.label("Metal1", "VSS", left + 0.5, ptap_y)
    drawing.label("Metal1", "VDD", left + 0.5, ntap_y)

    # nmos mirror row, gates on IIN above, drains to the tracks below
    gate_y = None
    for slot, name in enumerate(NMOS_ROW):
        x = slot * nmos_pitch
        drawing.pcell("nmos", dict(NMOS_UNIT, ng="1"), x, nmos_y)
        source, drain = x + 0.15, x + 0.68 + NMOS_L - 0.15
        if name == "dummy":
            centre = gate_head(drawing, x, NMOS_L, nmos_y, -1)
            drawing.box("Metal1", x + 0.07, centre - 0.14, x + NMOS_L + 0.61, centre + 0.14)
            drawing.vline("Metal1", source, ptap_y, nmos_y, 0.16)
            drawing.vline("Metal1", drain, ptap_y, nmos_y, 0.16)
            continue
        gate_y = gate_head(drawing, x, NMOS_L, nmos_y + NMOS_W, 1)
        drawing.vline("Metal1", source, ptap_y, nmos_y, 0.16)
        if name.startswith("diode"):
            drawing.vline("Metal1", drain, nmos_y + NMOS_W, gate_y, 0.16)
            continue
        net = "PB" if name == "bias_leg" else f"source_n{name[6]}"
        drawing.vline("Metal1", drain, nmos_tracks[net], nmos_y, 0.16)
        drawing.via("Metal1", "Metal2", drain, nmos_tracks[net])
    drawing.hline("Metal1", left, right, gate_y, 0.28)
    drawing.label("Metal1", "IIN", left + 0.5, gate_y)

    # pmos mirror row, gates on PB below, drains to the tracks above
    for slot, name in enumerate(PMOS_ROW):
        x = pmos_left + slot * pmos_pitch
        drawing.pcell("pmos", dict(PMOS_UNIT, ng="1"), x, pmos_y)
        source, drain = x + 0.15, x + 0.68 + PMOS_L - 0.15
        if name == "dummy":
            centre = gate_head(drawing, x, PMOS_L, pmos_y + PMOS_W, 1)
            drawing.box("Metal1", x + 0.07, centre - 0.14, x + PMOS_L + 0.61, centre + 0.14)
            drawing.vline("Metal1", source, pmos_y + PMOS_W, ntap_y, 0.16)
            drawing.vline("Metal1", drain, pmos_y + PMOS_W, ntap_y, 0.16)
            continue
        pb_y = gate_head(drawing, x, PMOS_L, pmos_y, -1)
        drawing.vline("Metal1", source, pmos_y + PMOS_W, ntap_y, 0.16)
        if name == "bias_diode":
            drawing.vline("Metal1", drain, pb_y, pmos_y, 0.16)
            continue
        net = f"source_p{name[6]}"
        drawing.vline("Metal1", drain, pmos_y + PMOS_W, pmos_tracks[net], 0.16)
        drawing.via("Metal1", "Metal2", drain, pmos_tracks[net])
    drawing.hline("Metal1", pmos_left - 0.5, right, pb_y, 0.28)

    # PB from the bias leg up to the pmos gates
    pb_x = right - 1.0
    drawing.hline("Metal2", 0, pb_x + 0.2, nmos_tracks["PB"], TRACK_WIDTH)
    drawing.via("Metal2", "Metal3", pb_x, nmos_tracks["PB"])
    drawing.vline("Metal3", pb_x, nmos_tracks["PB"], pb_y, RISER_WIDTH)
    drawing.via("Metal1", "Metal3", pb_x, pb_y)

    # starve tracks, spanning both units and the stage
    for net, y in list(nmos_tracks.items()) + list(pmos_tracks.items()):
        if net == "PB":
            continue
        k = int(net[-1])
        row, row_left, pitch, unit_l = ((NMOS_ROW, 0, nmos_pitch, NMOS_L) if net.startswith("source_n")
                                        else (PMOS_ROW, pmos_left, pmos_pitch, PMOS_L))
        drains = [row_left + slot * pitch + 0.68 + unit_l - 0.15
                  for slot, name in enumerate(row) if name in (f"starve{k}a", f"starve{k}b")]
        riser = stage_x[k] + 0.15
        drawing.hline("Metal2", min(drains + [riser]) - 0.2, max(drains + [riser]) + 0.2, y, TRACK_WIDTH)
        drawing.via("Metal2", "Metal3", riser, y)

    # stages, all alike; ring node tracks in the band span the whole array
    gate_x = -1.2
    for k in range(STAGES):
        x = stage_x[k]
        drawing.pcell("nmos", dict(NSWITCH, ng="1"), x, nswitch_y)
        drawing.pcell("pmos", dict(PSWITCH, ng="1"), x, pswitch_y)

        # sources down and up to the starve tracks
        n_source = nswitch_y - 0.5
        drawing.vline("Metal1", x + 0.15, n_source - 0.1, nswitch_y, 0.16)
        drawing.via("Metal1", "Metal3", x + 0.15, n_source)
        drawing.vline("Metal3", x + 0.15, nmos_tracks[f"source_n{k}"], n_source, RISER_WIDTH)
        p_source = pswitch_y + PSWITCH_W + 0.5
        drawing.vline("Metal1", x + 0.15, pswitch_y + PSWITCH_W, p_source + 0.1, 0.16)
        drawing.via("Metal1", "Metal3", x + 0.15, p_source)
        drawing.vline("Metal3", x + 0.15, p_source, pmos_tracks[f"source_p{k}"], RISER_WIDTH)

        # gates to the input riser
        n_gate = nswitch_y + NSWITCH_W + 0.6
        drawing.box("GatPoly", x + 0.34, nswitch_y + NSWITCH_W, x + 0.47, n_gate + 0.1)
        drawing.hline("GatPoly", x + gate_x, x + 0.47, n_gate, 0.2)
        drawing.poly_contact(x + gate_x, n_gate)
        drawing.via("Metal1", "Metal3", x + gate_x, n_gate)
        p_gate = pswitch_y - 0.6
        drawing.box("GatPoly", x + 0.34, pswitch_y, x + 0.47, p_gate - 0.1)
        drawing.hline("GatPoly", x + gate_x, x + 0.47, p_gate, 0.2)
        drawing.poly_contact(x + gate_x, p_gate)
        drawing.via("Metal1", "Metal3", x + gate_x, p_gate)
        drawing.vline("Metal3", x + gate_x, n_gate, p_gate, RISER_WIDTH)
        drawing.via("Metal3", "Metal4", x + gate_x, band[k])

        # output riser joins both drains
        n_drain = nswitch_y + NSWITCH_W / 2
        p_drain = pswitch_y + PSWITCH_W / 2
        drawing.via("Metal1", "Metal3", x + 0.66, n_drain)
        drawing.via("Metal1", "Metal3", x + 0.66, p_drain)
        drawing.vline("Metal3", x + 0.66, n_drain, p_drain, RISER_WIDTH)
        drawing.via("Metal3", "Metal4", x + 0.66, band[(k + 1) % STAGES])

    band_left = stage_x[0] + gate_x - 2.0
    band_right = stage_x[-1] + STAGE_PITCH - 1.0
    for k in range(STAGES):
        drawing.hline("Metal4", band_left, band_right, band[k], TRACK_WIDTH)
        drawing.label("Metal4", f"N{k}", band_left + 0.3, band[k], half=0.1)

    # VSS shields between the node tracks, so that every node sees the same neighbours
    shield_x = band_left - 1.0
    shields = [y - BAND_PITCH / 2 for y in band] + [band[-1] + BAND_PITCH / 2]
    for y in shields:
        drawing.hline("Metal4", shield_x - 0.2, band_right, y, TRACK_WIDTH)
        drawing.via("Metal3", "Metal4", shield_x, y)
    drawing.vline("Metal3", shield_x, ptap_y, shields[-1], RISER_WIDTH)
    drawing.via("Metal1", "Metal3", shield_x, ptap_y)

    # loads in one row above the stages, bottom plates on VSS, top plates to the node tracks
    load_bottom = (band[0] + band[-1]) / 2 - LOAD_SIDE / 2
    plate_top = load_bottom + LOAD_SIDE + 0.6
    bus_y = plate_top + 2.0
    for k in range(STAGES):
        x = stage_x[k] + 0.5
        drawing.pcell("cmim", LOAD, x, load_bottom)
        drawing.box("Metal5", x + LOAD_SIDE / 2 - 1.0, plate_top, x + LOAD_SIDE / 2 + 1.0, bus_y)
        contact_x = x + LOAD_SIDE + 1.4
        y = band[(k + 1) % STAGES]
        drawing.box("TopMetal1", x + LOAD_SIDE - 1.0, y - 0.82, contact_x, y + 0.82)
        drawing.via("Metal4", "TopMetal1", contact_x, y, columns=2)
    bus_left = stage_x[0] - 2.0
    drawing.hline("Metal5", bus_left, stage_x[-1] + LOAD_SIDE + 1.0, bus_y, 1.0)
    drawing.vline("Metal5", bus_left, ptap_y, bus_y + 0.5, 1.0)
    drawing.via("Metal1", "Metal5", bus_left, ptap_y, columns=2)

    top.flatten(-1, True)
    layout.write(output)
    box = top.dbbox()
    print(f"ring1: {box.width():.2f} x {box.height():.2f} um")


draw(output if "output" in globals() else sys.argv[-1])
