# ligain_cmp layout

import os
import pathlib
import re

import klayout.db as db

import metal
from devices import *

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
INVERTER, TAP_CELL = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"
PAIR_FINGER, STAGE_FINGER, LOAD_FINGER, MIRROR_FINGER = 10000, 10000, 5000, 2500
SEGMENTS = 4
BAR_GAP, HEAD, BAR_MARGIN = 500, 700, 300

# The nmos row's vss track carries the whole block's 0.24 mA, more than one via2 cut takes at 125 C, so the
# vss trunk is wide enough for two cuts at every joint.
TRUNK_WIDTH = {"vss": 800}

# rows of the block

def centroid(first, second, count):
    """Pairs of fingers of two devices in the order ABBA, repeated: each device's centre lies in the middle."""
    if count % 4:
        raise SystemExit(f"{first}, {second}: {count} pairs do not make whole ABBA groups")
    return [first if number % 4 in (0, 3) else second for number in range(count)]


def paired(order):
    """Fingers in pairs around each device's drain, sources shared between pairs."""
    return [finger for name in order for finger in ((name, True), (name, False))]


def fingers_of(devices, name, finger):
    width = nm(devices[name][2]["w"])
    if width % finger:
        raise SystemExit(f"{name}: {width / 1000} um is no whole number of {finger / 1000} um fingers")
    return width // finger


def closed(devices, like, fingers, finger=None):
    """An island with a dummy finger at both ends, tied to the source of device like."""
    with_dummy(devices, like)
    chosen = island(devices, [("dummy", True)] + fingers + [("dummy", True)], finger)
    del devices["dummy"]
    return chosen


def drop_dummies(row):
    row.drawn.pop("dummy", None)
    return row


def pair_row(drawing, devices):
    """The input pair in 10 um fingers, the two devices' drain pairs in ABBA groups (common centroid in one
    dimension) between a dummy at each end. The dummies' gates sit on the tail, so they are shorted."""
    count = fingers_of(devices, "xma", PAIR_FINGER)
    if fingers_of(devices, "xmb", PAIR_FINGER) != count or count % 2:
        raise SystemExit("xma, xmb: the pair must have equal, even finger counts")
    order = centroid("xma", "xmb", count)
    return drop_dummies(Row(drawing, "pair_row", [closed(devices, "xma", paired(order), PAIR_FINGER)]))


def tail_islands(devices):
    """The ten tail units and their diode in one island: the preamplifier's eight around the second stage's
    two, and the diode at the end with its drain outward, beside a dummy on its own diffusion."""
    units = [name for name, (kind, nets, sizes) in devices.items()
             if "fet" in kind and nets[1] == "biasg" and nets[2] == "vss"]
    units.sort(key=lambda name: int(re.sub(r"\D", "", name) or 0))
    tail1 = [name for name in units if devices[name][1][0] == "tail1"]
    tail2 = [name for name in units if devices[name][1][0] == "tail2"]
    diode = [name for name in units if devices[name][1][0] == "biasg"]
    if len(tail1) % 4 or len(tail2) != 2 or len(diode) != 1:
        raise SystemExit("tail units: expected four pairs a side of the preamplifier and one pair and a diode")
    half = len(tail1) // 2
    order = tail1[:half] + tail2 + tail1[half:]
    fingers = [(name, number % 2 == 0) for number, name in enumerate(order)] + [(diode[0], True)]
    with_dummy(devices, tail1[0])
    islands = [island(devices, [("dummy", True)] + fingers), island(devices, [("dummy", True)])]
    del devices["dummy"]
    return islands


def stage_islands(devices):
    """The second stage's pair in 10 um fingers, CDDC, and the nmos mirror in 2.5 um fingers, ABBA, each
    between dummies."""
    count = fingers_of(devices, "xmc", STAGE_FINGER) // 2
    stage = closed(devices, "xmc", paired(centroid("xmc", "xmd", 2 * count)), STAGE_FINGER)
    count = fingers_of(devices, "xmnx", MIRROR_FINGER) // 2
    mirror = closed(devices, "xmnx", paired(centroid("xmnx", "xmno", 2 * count)), MIRROR_FINGER)
    return [stage, mirror]


def bias_islands(devices):
    """The nbias unit and its switch, the bias off switch and the enable inverter's nmos."""
    islands = [island(devices, [("xmref", True), ("xmref", False)], nm(devices["xmref"][2]["w"]) // 2),
               island(devices, [("xmrefsw", False)]), island(devices, [("xmboff", False)]),
               island(devices, [("xmenn", False)])]
    return islands


def load_islands(devices):
    """The second stage's loads and mirrors in 5 um fingers. Each half of the row holds a pair of every
    device and the second half mirrors the first, so all four share one centre; a dummy closes each end.
    The bias diode and its copy stand beside them in the same low-Vt implant."""
    count = fingers_of(devices, "xmpa", LOAD_FINGER) // 2
    half = ["xmpa1", "xmpb", "xmpa", "xmpb1"] * (count // 2)
    loads = closed(devices, "xmpa", paired(half + half[::-1]), LOAD_FINGER)
    bias = island(devices, [("xmpdiode", False), ("xmpcopy", True)])
    return [loads, bias]


def logic_islands(devices):
    """The enable inverter's pmos, the hold device and the keeper's four long devices in series."""
    keeper = bare_series(devices, island(devices, [(f"xmk{number}", False) for number in range(4)]))
    return [keeper, island(devices, [("xmhold", False)]), island(devices, [("xmenp", False)])]


def load_bank(drawing, devices):
    """Both preamplifier loads as SEGMENTS straight bars each in series, ABBA across the bank so that both
    loads share one centre, and a dummy bar of plain poly at each end tied to vdd. Each bar's heads reach
    the channel below and above, and the channels' tracks chain the bars. Each join between bars is a node
    with its own wiring capacitance, and eight 100 um bars a load doubled the time of a whole-circuit search,
    so the loads take four bars of 200 um."""
    block = Block(drawing, "load_bank")
    loads = ["xra", "xrb"]
    sizes = {(devices[name][2]["w"], devices[name][2]["l"]) for name in loads}
    if len(sizes) != 1:
        raise SystemExit("xra, xrb: the loads must be of one size")
    width, length = (nm(value) for value in sizes.pop())
    piece = length // SEGMENTS
    if piece * SEGMENTS != length or piece % 5:
        raise SystemExit(f"loads: {length / 1000} um does not split into {SEGMENTS} bars on the grid")
    order = ["dummy"] + centroid(*loads, 2 * SEGMENTS) + ["dummy"]
    pitch, bottom = width + BAR_GAP, BAR_MARGIN + HEAD
    block.height = bottom + piece + HEAD + BAR_MARGIN
    block.width = len(order) * pitch - BAR_GAP
    seen = {name: 0 for name in loads}
    for place, name in enumerate(order):
        x = place * pitch
        middle = x + width // 2
        if name == "dummy":
            dummy_bar(drawing, block, x, width, piece)
            continue

        # a bar's ends: in below on even pieces, above on odd ones
        number = seen[name]
        seen[name] += 1
        nets = devices[name][1]
        inward = nets[0] if number == 0 else f"{name}_{number}"
        outward = nets[1] if number == SEGMENTS - 1 else f"{name}_{number + 1}"
        low, high = (inward, outward) if number % 2 == 0 else (outward, inward)
        straps = poly_bar(drawing, block.cell, x, bottom, width, piece, vertical=True)
        drawing.box(block.cell, MET1, middle - STRIP // 2, 0, middle + STRIP // 2, straps[0][3])
        drawing.box(block.cell, MET1, middle - STRIP // 2, straps[1][1], middle + STRIP // 2, block.height)
        block.down.append((middle, low))
        block.up.append((middle, high))
        for net, strap in zip((low, high), straps):
            mcons = count(drawing, block.cell, MCON, *strap)
            block.terminals[(middle, net)] = {"strap": STRIP, "mcons": mcons, "shares": [(name, 1.0)]}
        block.drawn[name] = block.drawn.get(name, 0) + piece
    block.bar_width = width
    return block


def dummy_bar(drawing, block, x, width, piece):
    """Plain poly of a bar's full size, with one contact to vdd below."""
    cell, middle, bottom = block.cell, x + width // 2, BAR_MARGIN
    drawing.box(cell, POLY, x, bottom, x + width, bottom + piece + 2 * HEAD)
    centre = bottom + HEAD // 2
    drawing.box(cell, NPC, middle - 185, centre - 185, middle + 185, centre + 185)
    drawing.box(cell, LICON, middle - 85, centre - 85, middle + 85, centre + 85)
    drawing.box(cell, LI, middle - 85, centre - 165, middle + 85, centre + 165)
    drawing.box(cell, MCON, middle - 85, centre - 85, middle + 85, centre + 85)
    drawing.box(cell, MET1, middle - STRIP // 2, 0, middle + STRIP // 2, centre + 145)
    block.down.append((middle, "vdd"))


def kit_cells(drawing):
    """Copy the kit's inverter and tap cell into the drawing, and return the inverter's pin order and
    transistors."""
    library = db.Layout()
    library.read(str(KIT / "gds/sky130_fd_sc_hd.gds"))
    for name in (INVERTER, TAP_CELL):
        drawing.cell(name).copy_tree(library.cell(name))
    text = (KIT / "spice/sky130_fd_sc_hd.spice").read_text()
    pins = re.search(rf"^\.subckt {INVERTER} (.*)$", text, re.M).group(1).split()
    return pins, metal.transistors(text, INVERTER)


def inverter_block(drawing, devices):
    """The kit's inverter beside the kit's tap cell, which ties its well and substrate to its rails. A and Y
    rise on m2 across the vdd rail to m1 stubs at the top edge; the rails leave by m1 straps."""
    names = [name for name, (kind, nets, sizes) in devices.items() if kind == INVERTER]
    if len(names) != 1:
        raise SystemExit(f"ligain_cmp: {len(names)} instances of {INVERTER}")
    order, transistors = kit_cells(drawing)
    pins = dict(zip(order, devices[names[0]][1]))
    if pins["VNB"] != pins["VGND"] or pins["VPB"] != pins["VPWR"]:
        raise SystemExit(f"{names[0]}: its wells must sit on its rails")
    block = Block(drawing, "inverter_row")
    block.transistors = transistors
    cell, base, tap_width = block.cell, 240, 460
    cell.insert(db.CellInstArray(drawing.layout.cell(TAP_CELL).cell_index(), db.Trans(0, base)))
    cell.insert(db.CellInstArray(drawing.layout.cell(INVERTER).cell_index(), db.Trans(tap_width, base)))
    # the stubs keep 0.14 um of m1 space above the vdd rail
    stub = base + 2960 + 140 + 160
    block.width, block.height = tap_width + 1380, stub + 235

    # contact A and Y on their li, lift them to m2 and up to stubs at the top edge
    for pin, x, y, pad in (("A", 445, 1190, (295, 595)), ("Y", 935, 1190, (790, 1080))):
        x, y = x + tap_width, y + base
        drawing.box(cell, MCON, x - 85, y - 85, x + 85, y + 85)
        drawing.box(cell, MET1, pad[0] + tap_width, y - 160, pad[1] + tap_width, y + 160)
        drawing.box(cell, VIA1, x - 75, y - 75, x + 75, y + 75)
        drawing.box(cell, MET2, x - 130, y - 160, x + 130, stub + 160)
        drawing.box(cell, VIA1, x - 75, stub - 75, x + 75, stub + 75)
        drawing.box(cell, MET1, x - STRIP // 2, stub - 160, x + STRIP // 2, block.height)
        block.up.append((x, pins[pin]))

    # leave by the rails
    middle = tap_width // 2
    drawing.box(cell, MET1, middle - STRIP // 2, base + 2720, middle + STRIP // 2, block.height)
    drawing.box(cell, MET1, middle - STRIP // 2, 0, middle + STRIP // 2, base)
    block.up.append((middle, pins["VPWR"]))
    block.down.append((middle, pins["VGND"]))
    block.drawn[names[0]] = 1
    return block


def main():
    args = arguments("ligain_cmp")
    ports, devices = read_block("ligain_cmp", args.cells)
    print(f"ligain_cmp: {len(devices)} devices in the schematic")

    # draw the rows
    drawing = Drawing()
    bank = load_bank(drawing, devices)
    pair = pair_row(drawing, devices)
    nmos = drop_dummies(Row(drawing, "nmos_row", bias_islands(devices) + tail_islands(devices)
                            + stage_islands(devices)))
    inverter = inverter_block(drawing, devices)
    pmos = drop_dummies(Row(drawing, "pmos_row", load_islands(devices) + logic_islands(devices)))
    blocks = [bank, pair, nmos, inverter, pmos]
    width = max(block.width for block in blocks)
    for block in blocks:
        block.x = snap((width - block.width) / 2)
    print("ligain_cmp: " + ", ".join(f"{block.cell.name} {block.width / 1000:.1f} um" for block in blocks))

    # check the drawn sizes against the schematic
    drawn = drawn_widths(blocks, devices)
    for name, (kind, nets, sizes) in devices.items():
        if "res_generic_po" in kind and (drawn.get(name) != nm(sizes["l"]) or bank.bar_width != nm(sizes["w"])):
            raise SystemExit(f"{name}: not drawn at its size")
        if kind == INVERTER and drawn.get(name) != 1:
            raise SystemExit(f"{name}: not placed")

    # stack the rows, nmos below the well
    left, right = -3000, width + 3000
    top = Stack(drawing, "ligain_cmp", left, right, trunk_width=TRUNK_WIDTH)
    top.stack([("p", "vss"), bank, ("p", "vss"), pair, ("p", "vss"), nmos, ("p", "vss"), inverter, ("p", "vss"), "well", ("n", "vdd"), pmos, ("n", "vdd")])

    # place the trunks, the supplies at the edges
    fixed = {"vss": left + 1500, "vdd": right - 1500}
    trunks = place_trunks(top, set(ports), fixed, {}, [])
    top.draw(trunks)

    # cover the pmos rows with the well
    drawing.box(top.top, NWELL, left - 400, top.well, right + 400, top.height + 400)

    # label the ports on their trunks
    top.pins(ports, trunks)

    # name what the DC paths carry, the load bars' heads among the rows' terminals
    pieces = top.density(metal.loads(devices), ports, trunks)

    # write the GDS and the pieces beside it
    write_rated(drawing, top.top, pieces, top.transistors(), args.out, args.png)


if __name__ == "__main__":
    main()
