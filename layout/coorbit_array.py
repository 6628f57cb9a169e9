# Coorbit bitcell and array layout

import math
import os

import pya

# device sizes in um (width, length), as in cells/coorbit_cell.sp
SIZES = {
    "MPL": (0.15, 0.30), "MPR": (0.15, 0.30),
    "MNL": (0.30, 0.13), "MNR": (0.30, 0.13),
    "MAL": (0.15, 0.13), "MAR": (0.15, 0.13),
    "MTL": (0.30, 0.13), "MTR": (0.30, 0.13),
    "MRA": (0.50, 0.13), "MRD": (0.50, 0.13), "MRF": (0.50, 0.13),
}

ROWS = 16
COLUMNS = 16
CELL_WIDTH = 4.0

LAYERS = {
    "NWell": (31, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
}

# kit rules in um
CONT = 0.16            # Cnt.a
VIA = 0.19             # V1.a, V2.a
POLY_ENCLOSURE = 0.07  # Cnt.d
POLY_SPACE = 0.18      # Gat.b
ENDCAP = 0.18          # Gat.c
METAL1_SPACE = 0.18    # M1.b
RAIL = 0.30

output = globals().get("out", "build/gds")
images = globals().get("images", "")


# contact centre to contact centre across one gate, as the PCell draws it
def pitch(name):
    width, length = SIZES[name]
    gap = 0.11 if width >= 0.3 - 1e-6 else 0.14   # Cnt.f, or Cnt.c + Gat.d beside a narrow finger
    return CONT + 2 * gap + length


# height of a contact column and of its Metal1 (the PCell widens a narrow finger to 0.3 um there)
def pad(name):
    return max(SIZES[name][0], 0.3)


def metal1_pad(name):
    return SIZES[name][0] if SIZES[name][0] >= 0.3 - 1e-6 else 0.26


# width that gives a Metal1 pad of this height the minimum area (M1.d), with some margin
def minimum_width(height):
    return max(0.16, math.ceil(0.093 / height / 0.01) * 0.01)


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(pya.DBox(left, bottom, right, top))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(pya.DText(text, pya.DTrans(x, y)))


def pin(cell, metal, text, x, y):
    box(cell, metal + ".pin", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    label(cell, metal + ".pin", text, x, y)


# place one transistor with its left contact column centred on (left_contact, centre)
def device(cell, name, kind, left_contact, centre):
    width, length = SIZES[name]
    variant = cell.layout().create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": "1"})
    cell.insert(pya.DCellInstArray(variant.cell_index(),
                                   pya.DTrans(left_contact - 0.15, centre - pad(name) / 2)))


def tap(cell, kind, width, left, bottom):
    variant = cell.layout().create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": "0.78u"})
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(left, bottom)))


def poly_contact(cell, x, y):
    half = CONT / 2 + POLY_ENCLOSURE
    box(cell, "GatPoly", x - half, y - half, x + half, y + half)
    box(cell, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


def via_stack(cell, x, y, top):
    box(cell, "Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    box(cell, "Metal2", x - 0.15, y - 0.24, x + 0.15, y + 0.24)
    if top == "Metal3":
        box(cell, "Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def draw_cell(layout):
    cell = layout.create_cell("coorbit_cell")
    middle = CELL_WIDTH / 2

    # set the write row: tail, access and pull-down on each side of the shared VSS column
    c3 = middle
    c2 = c3 - pitch("MNL")
    c1 = c2 - pitch("MAL")
    c0 = c1 - pitch("MTL")
    c4 = c3 + pitch("MNR")
    c5 = c4 + pitch("MAR")
    c6 = c5 + pitch("MTR")

    # set the pull-ups on each side of the shared VDDA column
    p1 = middle
    p0 = p1 - pitch("MPL")
    p2 = p1 + pitch("MPR")

    # set the read stack with the driver's gate right under MNR's, so that Q reaches it in poly
    read_gate = (c3 + c4) / 2
    r1 = read_gate - pitch("MRD") / 2
    r2 = read_gate + pitch("MRD") / 2
    read_bitline = r1 - pitch("MRA")
    read_vss = r2 + pitch("MRF")

    # set the Metal2 tracks, with room for a via pad between RBL and each write bitline
    wblb_x = read_bitline - 0.94
    wbl_x = 2 * middle - wblb_x
    left_via_x = (wblb_x + read_bitline) / 2
    right_via_x = (read_bitline + wbl_x) / 2

    # plan the read stack and the wordline contacts above the VSS rail at y = 0
    read_width = max(SIZES[name][0] for name in ("MRA", "MRD", "MRF"))
    read_pad = max(pad(name) for name in ("MRA", "MRD", "MRF"))
    strip_bottom = POLY_SPACE / 2
    strip_top = strip_bottom + 0.13
    read_y = max(strip_top + POLY_SPACE + ENDCAP + read_width / 2,
                 RAIL / 2 + METAL1_SPACE + read_pad / 2)
    read_top = read_y + read_pad / 2
    jog_bottom = read_top + METAL1_SPACE
    jog_top = jog_bottom + 0.16
    wwl_y = max(jog_top + METAL1_SPACE + 0.145,
                read_y + read_width / 2 + ENDCAP + POLY_SPACE + 0.15)
    rwl_y = RAIL / 2 + METAL1_SPACE + 0.225

    # plan the write row, the two cross-coupling levels and the pull-ups
    write_pad = max(pad(name) for name in ("MTL", "MAL", "MNL", "MNR", "MAR", "MTR"))
    write_bottom = wwl_y + 0.145 + METAL1_SPACE
    write_y = write_bottom + write_pad / 2
    write_top = write_bottom + write_pad
    level_a = write_top + 0.185 + 0.145
    level_b = level_a + 2 * (CONT / 2 + POLY_ENCLOSURE) + POLY_SPACE
    pull_width = max(SIZES["MPL"][0], SIZES["MPR"][0])
    pull_pad = max(pad("MPL"), pad("MPR"))
    pull_bottom = level_b + 0.13 + METAL1_SPACE
    pull_y = pull_bottom + pull_pad / 2
    pull_top = pull_bottom + pull_pad

    # plan the ntap, centred on the VDDA rail at y = height (pSD.i and pSD.d1, Act.b)
    ntap_bottom = max(pull_y + pull_width / 2 + 0.30 + 0.03, pull_top + 0.21)
    height = round((ntap_bottom + 0.39) / 0.005) * 0.005
    nwell_bottom = pull_bottom - 0.31   # NW.c

    # The ntap's buried layer must clear the write row by 1 um (NBL.e). The wells of two mirrored
    # rows merge, and must stay under 2.99 um, where the deck derives a buried layer of its own.
    assert ntap_bottom - 0.24 - write_top >= 1.0, "ntap buried layer too close to the write row"
    assert 2 * (height - nwell_bottom) < 2.99, "merged N-well too tall"

    # place the transistors
    device(cell, "MTL", "nmos", c0, write_y)
    device(cell, "MAL", "nmos", c1, write_y)
    device(cell, "MNL", "nmos", c2, write_y)
    device(cell, "MNR", "nmos", c3, write_y)
    device(cell, "MAR", "nmos", c4, write_y)
    device(cell, "MTR", "nmos", c5, write_y)
    device(cell, "MPL", "pmos", p0, pull_y)
    device(cell, "MPR", "pmos", p1, pull_y)
    device(cell, "MRA", "nmos", read_bitline, read_y)
    device(cell, "MRD", "nmos", r1, read_y)
    device(cell, "MRF", "nmos", r2, read_y)

    # place the ntap on the VDDA rail and the ptap left of the RWL contact (Cnt.e, Gat.d)
    tap(cell, "ntap1", 1.0, middle - 0.5, ntap_bottom)
    rwl_x = min(left_via_x, read_bitline - 0.15 - 0.165 - CONT / 2)
    ptap_right = rwl_x - 0.15 - 0.075
    tap(cell, "ptap1", 0.78, ptap_right - 0.78, 0.20)

    # draw the N-well strip up to the VDDA rail, where the mirrored row continues it
    box(cell, "NWell", 0, nwell_bottom, CELL_WIDTH, height)

    # draw the rails
    box(cell, "Metal1", 0, -RAIL / 2, CELL_WIDTH, RAIL / 2)
    box(cell, "Metal1", 0, height - RAIL / 2, CELL_WIDTH, height + RAIL / 2)

    # join the pull-up source to the ntap and rail
    box(cell, "Metal1", p1 - 0.08, pull_y, p1 + 0.08, height)

    # run the tail sources out to VSS columns on the cell edges, shared with the next cell
    box(cell, "Metal1", -0.08, write_bottom, c0 + 0.08, write_top)
    box(cell, "Metal1", -0.08, 0, 0.08, write_top)
    box(cell, "Metal1", c6 - 0.08, write_bottom, CELL_WIDTH + 0.08, write_top)
    box(cell, "Metal1", CELL_WIDTH - 0.08, 0, CELL_WIDTH + 0.08, write_top)

    # tie the ptap to the left VSS column and rail
    box(cell, "Metal1", -0.08, 0, ptap_right - 0.14, 0.20 + 0.69)

    # take the pull-down source down to the read stack's foot and the rail
    box(cell, "Metal1", c3 - 0.08, jog_bottom, c3 + 0.08, write_y)
    box(cell, "Metal1", c3 - 0.08, jog_bottom, read_vss + 0.08, jog_top)
    box(cell, "Metal1", read_vss - 0.08, 0, read_vss + 0.08, jog_top)

    # widen the Metal1 on XL, XR, R1 and R2 to the minimum area
    write_metal = max(metal1_pad(name) for name in ("MTL", "MAL"))
    inner = minimum_width(write_metal)
    box(cell, "Metal1", c1 + 0.08 - inner, write_y - write_metal / 2, c1 + 0.08, write_y + write_metal / 2)
    write_metal = max(metal1_pad(name) for name in ("MTR", "MAR"))
    inner = minimum_width(write_metal)
    box(cell, "Metal1", c5 - 0.08, write_y - write_metal / 2, c5 - 0.08 + inner, write_y + write_metal / 2)
    read_metal = max(metal1_pad(name) for name in ("MRA", "MRD", "MRF"))
    inner = minimum_width(read_metal)
    box(cell, "Metal1", r1 - inner / 2, read_y - read_metal / 2, r1 + inner / 2, read_y + read_metal / 2)
    box(cell, "Metal1", r2 - inner / 2, read_y - read_metal / 2, r2 + inner / 2, read_y + read_metal / 2)

    # bridge the gates: QB joins MNL and MPL, Q joins MNR and MPR and runs down to MRD
    qb_left = min((c2 + c3) / 2 - SIZES["MNL"][1] / 2, (p0 + p1) / 2 - SIZES["MPL"][1] / 2)
    qb_right = max((c2 + c3) / 2 + SIZES["MNL"][1] / 2, (p0 + p1) / 2 + SIZES["MPL"][1] / 2)
    q_left = min((c3 + c4) / 2 - SIZES["MNR"][1] / 2, (p1 + p2) / 2 - SIZES["MPR"][1] / 2)
    q_right = max((c3 + c4) / 2 + SIZES["MNR"][1] / 2, (p1 + p2) / 2 + SIZES["MPR"][1] / 2)
    box(cell, "GatPoly", qb_left, write_top + 0.07, qb_right, pull_bottom - 0.07)
    box(cell, "GatPoly", q_left, write_top + 0.07, q_right, pull_bottom - 0.07)
    box(cell, "GatPoly", read_gate - SIZES["MRD"][1] / 2, read_y, read_gate + SIZES["MRD"][1] / 2, write_y)

    # contact the QB gate on the lower level and the Q gate on the upper one
    qb_contact = q_left - POLY_SPACE - 0.15
    q_contact = qb_right + POLY_SPACE + 0.15
    box(cell, "GatPoly", qb_left, level_a - 0.15, qb_contact + 0.15, level_a + 0.15)
    poly_contact(cell, qb_contact, level_a)
    box(cell, "GatPoly", q_contact - 0.15, level_b - 0.15, q_right, level_b + 0.15)
    poly_contact(cell, q_contact, level_b)

    # wire Q from the pull-down drain over the upper level to the Q gate and the pull-up drain
    box(cell, "Metal1", c2 - 0.08, write_bottom, c2 + 0.08, level_b + 0.13)
    box(cell, "Metal1", c2 - 0.08, level_b - 0.13, q_contact + 0.08, level_b + 0.13)
    box(cell, "Metal1", p0 - 0.08, level_b - 0.13, c2 + 0.08, pull_top - 0.02)

    # wire QB as the mirror image, over the lower level to the QB gate
    box(cell, "Metal1", c4 - 0.08, write_bottom, c4 + 0.08, level_b + 0.13)
    box(cell, "Metal1", qb_contact - 0.08, level_a - 0.13, c4 + 0.08, level_a + 0.13)
    box(cell, "Metal1", c4 - 0.08, level_b - 0.13, p2 + 0.08, pull_top - 0.02)

    # bring the tail gates up to the write bitlines
    for gate, bitline in (((c0 + c1) / 2, wblb_x), ((c5 + c6) / 2, wbl_x)):
        box(cell, "GatPoly", gate - 0.065, write_y, gate + 0.065, level_a)
        poly_contact(cell, gate, level_a)
        box(cell, "Metal1", min(gate - 0.08, bitline - 0.155), level_a - 0.145,
            max(gate + 0.08, bitline + 0.155), level_a + 0.145)
        box(cell, "Via1", bitline - VIA / 2, level_a - VIA / 2, bitline + VIA / 2, level_a + VIA / 2)

    # bring each access gate down to WWL through a via stack of its own
    for gate, via in (((c1 + c2) / 2, left_via_x), ((c4 + c5) / 2, right_via_x)):
        box(cell, "GatPoly", gate - 0.065, wwl_y, gate + 0.065, write_y)
        poly_contact(cell, gate, wwl_y)
        box(cell, "Metal1", min(gate - 0.08, via - 0.105), wwl_y - 0.145,
            max(gate + 0.08, via + 0.105), wwl_y + 0.145)
        via_stack(cell, via, wwl_y, "Metal3")

    # join the RWL gates by a poly strip under the stack and take it up to RWL
    access_gate = (read_bitline + r1) / 2
    foot_gate = (r2 + read_vss) / 2
    box(cell, "GatPoly", rwl_x - 0.15, strip_bottom, foot_gate + 0.065, strip_top)
    box(cell, "GatPoly", access_gate - 0.065, strip_bottom, access_gate + 0.065, read_y)
    box(cell, "GatPoly", foot_gate - 0.065, strip_bottom, foot_gate + 0.065, read_y)
    box(cell, "GatPoly", rwl_x - 0.15, strip_bottom, rwl_x + 0.15, rwl_y + 0.15)
    poly_contact(cell, rwl_x, rwl_y)
    box(cell, "Metal1", min(rwl_x, left_via_x) - 0.105, rwl_y - 0.225,
        max(rwl_x, left_via_x) + 0.105, rwl_y + 0.225)
    via_stack(cell, left_via_x, rwl_y, "Metal3")

    # land RBL on the read access drain
    rbl_metal = max(read_metal, 0.35)
    box(cell, "Metal1", read_bitline - 0.145, read_y - rbl_metal / 2, read_bitline + 0.145, read_y + rbl_metal / 2)
    box(cell, "Via1", read_bitline - VIA / 2, read_y - VIA / 2, read_bitline + VIA / 2, read_y + VIA / 2)

    # run the bitlines on Metal2 and the wordlines on Metal3 across the cell
    for x in (wblb_x, read_bitline, wbl_x):
        box(cell, "Metal2", x - 0.1, 0, x + 0.1, height)
    box(cell, "Metal3", 0, wwl_y - 0.1, CELL_WIDTH, wwl_y + 0.1)
    box(cell, "Metal3", 0, rwl_y - 0.1, CELL_WIDTH, rwl_y + 0.1)

    # label the ports, and the storage nodes that the benches force and probe
    pin(cell, "Metal3", "WWL", 0.2, wwl_y)
    pin(cell, "Metal3", "RWL", 0.2, rwl_y)
    pin(cell, "Metal2", "WBL", wbl_x, 0.3)
    pin(cell, "Metal2", "WBLB", wblb_x, 0.3)
    pin(cell, "Metal2", "RBL", read_bitline, 0.3)
    pin(cell, "Metal1", "VDDA", 0.3, height)
    pin(cell, "Metal1", "VSS", CELL_WIDTH - 0.5, 0)
    label(cell, "Metal1.text", "Q", c2, (write_top + level_a) / 2)
    label(cell, "Metal1.text", "QB", c4, (level_a + level_b) / 2)

    plan = {"height": height, "wwl_y": wwl_y, "rwl_y": rwl_y,
            "bitlines": {"WBL": wbl_x, "WBLB": wblb_x, "RBL": read_bitline}}
    return cell, plan


def draw_array(layout, cell, plan):
    array = layout.create_cell("coorbit_array")
    height = plan["height"]
    width = COLUMNS * CELL_WIDTH

    # step the cell, even rows upright and odd rows mirrored about their shared rails
    step_x = pya.DVector(CELL_WIDTH, 0)
    step_y = pya.DVector(0, 2 * height)
    array.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, 0), step_x, step_y, COLUMNS, ROWS // 2))
    array.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M0, 0, 2 * height),
                                    step_x, step_y, COLUMNS, ROWS // 2))

    # join the VSS rails by a Metal2 strap on the left and the VDDA rails by one on the right
    for rail in range(ROWS + 1):
        y = rail * height
        if rail % 2 == 0:
            box(array, "Metal1", -2.4, y - RAIL / 2, 0, y + RAIL / 2)
            vias = (-2.2, -1.7)
        else:
            box(array, "Metal1", width, y - RAIL / 2, width + 2.4, y + RAIL / 2)
            vias = (width + 1.7, width + 2.2)
        for x in vias:
            box(array, "Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    box(array, "Metal2", -2.4, -RAIL / 2, -1.5, ROWS * height + RAIL / 2)
    box(array, "Metal2", width + 1.5, height - RAIL / 2, width + 2.4, (ROWS - 1) * height + RAIL / 2)

    # label the wordlines on the left edge, the bitlines on the bottom edge and the supplies
    for row in range(ROWS):
        base, sign = (row * height, 1) if row % 2 == 0 else ((row + 1) * height, -1)
        pin(array, "Metal3", f"WWL{row}", 0.6, base + sign * plan["wwl_y"])
        pin(array, "Metal3", f"RWL{row}", 0.6, base + sign * plan["rwl_y"])
    for column in range(COLUMNS):
        for name, x in plan["bitlines"].items():
            pin(array, "Metal2", f"{name}{column}", column * CELL_WIDTH + x, 0.6)
    pin(array, "Metal2", "VSS", -1.95, ROWS * height / 2)
    pin(array, "Metal2", "VDDA", width + 1.95, ROWS * height / 2)
    return array


def write(layout, cell, path):
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    options.write_context_info = False
    layout.write(path, options)
    print(f"coorbit_array.py: wrote {path}")


def snapshot(layout, cell, path, pixels, texts):
    view = pya.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = cell.name
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("text-visible", "true" if texts else "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, pixels, pixels)
    print(f"coorbit_array.py: wrote {path}")


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
cell, plan = draw_cell(layout)
array = draw_array(layout, cell, plan)
print(f"coorbit_array.py: cell {CELL_WIDTH:.3f} x {plan['height']:.3f} um, "
      f"array {COLUMNS * CELL_WIDTH:.3f} x {ROWS * plan['height']:.3f} um of cells")

os.makedirs(output, exist_ok=True)
write(layout, cell, os.path.join(output, "coorbit_cell.gds"))
write(layout, array, os.path.join(output, "coorbit_array.gds"))
if images:
    os.makedirs(images, exist_ok=True)
    snapshot(layout, cell, os.path.join(images, "layout_cell.png"), 600, True)
    snapshot(layout, array, os.path.join(images, "layout_array.png"), 700, False)
