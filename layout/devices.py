# Device primitives of the drawn blocks

import argparse
import math
import pathlib
import re
import statistics

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]

# GDS layers, as the kit's Magic tech file reads them
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, POLY_RES, LICON, NPC = (66, 20), (66, 13), (66, 44), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, MET4_RES = (70, 20), (70, 44), (71, 20), (71, 13)
CAPM = (89, 44)
SUBCUT = (81, 53)
MET3_LABEL = (70, 5)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Sizes in nm, on the 5 nm grid
CUT, CUT_SPACE, MCON_SPACE = 170, 170, 190
END_REGION, INNER_REGION, BARE_REGION = 290, 280, 250
WIDE_REGION = 620
DIFF_SPACE = 270
STRIP = 260
CONTACT_Y = 300
DIFF_Y = CONTACT_Y + 385
TRACK, TRACK_SPACE = 320, 180
WIDE_TRACK, WIDE_TRACK_SPACE = 3000, 300
TRUNK, TRUNK_SPACE = 400, 300
TAP_HALF = 450
M4_WIDTH, M4_PITCH = 400, 700
VIA3_CUT, VIA3_SPACE = 200, 200
CAPM_VIA, CAPM_METAL3 = 140, 200


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return 5 * round(value / 5)


def read_cell(name, folder, instance, nets):
    """Devices of .subckt NAME in FOLDER/NAME.spice, placed as INSTANCE on the core's NETS:
    {device: (model, nets, sizes)}, with inner nets named INSTANCE/NET."""
    text = (folder / f"{name}.spice").read_text()
    body = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S)
    if not body:
        raise SystemExit(f"{name}: no subcircuit in {folder}")
    lines = body.group(0).splitlines()
    outer = dict(zip(lines[0].split()[2:], nets))
    devices = {}
    for line in lines[1:-1]:
        line = re.split(r"[;$]", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        plain = [word for word in words if "=" not in word]
        sizes = {key.lower(): float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
        subcircuit = plain[0][0] in "xX"
        ends, model = (plain[1:-1], plain[-1]) if subcircuit else (plain[1:3], plain[3])
        devices[plain[0]] = (model, [outer.get(net, f"{instance}/{net}") for net in ends], sizes)
    return devices


def read_block(name, folder):
    """Ports and devices of a block drawn on its own, with its inner nets under their own names."""
    text = (pathlib.Path(folder) / f"{name}.spice").read_text()
    head = re.search(rf"^\.subckt {name}\s+(.*)$", text, re.M)
    if not head:
        raise SystemExit(f"{name}: no subcircuit in {folder}")
    ports = [word for word in head.group(1).split() if "=" not in word]
    devices = read_cell(name, pathlib.Path(folder), "", ports)
    for device, (kind, nets, sizes) in devices.items():
        devices[device] = (kind, [net.lstrip("/") for net in nets], sizes)
    return ports, devices


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layout.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, cell, layer, x1, y1, x2, y2, size, space):
        """Fill the box with square cuts, centred, at least one."""
        columns = max(1, (x2 - x1 + space) // (size + space))
        rows = max(1, (y2 - y1 + space) // (size + space))
        x0 = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        y0 = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * (size + space), y0 + row * (size + space)
                self.box(cell, layer, x, y, x + size, y + size)
        return columns * rows

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, cell, layer, text, x, y):
        """A port's label on its drawn metal layer."""
        self.label(cell, LABEL[layer], text, x, y)

    def write(self, cell, out, png=None):
        """Write the GDS file of a top cell and, if asked, its picture."""
        out = pathlib.Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(out))
        box = cell.dbbox()
        print(f"{cell.name}: {box.width():.1f} x {box.height():.1f} um, wrote {out}")
        if png:
            import plot
            plot.picture(str(out), str(png))


class Block:
    """A cell and the terminals that its channels strap: up (sources, drains, resistor ends) and down (gates).
    Each terminal that carries a device's DC current is also kept in terminals, keyed by its place and net, with
    its strap's width, its mcon count, its shares of the devices' currents and, for a MOS region, the side of its
    track, since a gate of the same net can sit at the same place. transistors counts the drawn MOS fingers other
    than dummies by model, width and length, as metal.transistors counts an extraction."""

    def __init__(self, drawing, name):
        self.cell = drawing.cell(name)
        self.up, self.down, self.drawn = [], [], {}
        self.terminals, self.transistors = {}, {}
        self.width = self.height = self.x = self.y = 0


class Row(Block):
    """Islands side by side with their bottoms aligned. A row given a tap takes a tap column at each end and
    between islands, at most 12 um apart, for rows too tall for the tap strips above and below."""

    def __init__(self, drawing, name, islands, tap=None):
        super().__init__(drawing, name)
        tall = max(island["width"] for island in islands)
        self.height = DIFF_Y + tall + 200
        x = last = 0
        for number, island in enumerate(islands):
            if tap and (number == 0 or x - last > 12000):
                x = tap_column(drawing, self, x, tall, *tap) + DIFF_SPACE
                last = x
            x = mos(drawing, self, x, island) + DIFF_SPACE
        if tap:
            x = tap_column(drawing, self, x, tall, *tap) + DIFF_SPACE
        self.width = x - DIFF_SPACE


def tap_column(drawing, row, x, height, kind, net):
    """Draw a contacted tap as tall as the row's islands, strapped up like a source; returns its right edge."""
    cell, width, side = row.cell, 410, DIFF_SPACE // 2
    centre = x + width // 2
    drawing.box(cell, TAP, x, DIFF_Y, x + width, DIFF_Y + height)
    drawing.box(cell, NSDM if kind == "n" else PSDM, x - side, DIFF_Y - 125, x + width + side, DIFF_Y + height + 125)
    if kind == "n":
        drawing.box(cell, NWELL, x - 180, DIFF_Y - 180, x + width + 180, DIFF_Y + height + 180)
    licons = (height - 240 + CUT_SPACE) // (CUT + CUT_SPACE)
    licon_y = DIFF_Y + (height - (2 * licons - 1) * CUT) // 2
    for count in range(licons):
        y = licon_y + 2 * CUT * count
        drawing.box(cell, LICON, centre - 85, y, centre + 85, y + CUT)
    li_low, li_high = licon_y - 80, licon_y + (2 * licons - 1) * CUT + 80
    drawing.box(cell, LI, centre - 85, li_low, centre + 85, li_high)
    mcons = (li_high - li_low + MCON_SPACE) // (CUT + MCON_SPACE)
    mcon_y = snap(li_low + (li_high - li_low - mcons * CUT - (mcons - 1) * MCON_SPACE) / 2)
    for count in range(mcons):
        y = mcon_y + (CUT + MCON_SPACE) * count
        drawing.box(cell, MCON, centre - 85, y, centre + 85, y + CUT)
    drawing.box(cell, MET1, centre - STRIP // 2, mcon_y - 60, centre + STRIP // 2, row.height)
    row.up.append((centre, net))
    return x + width


def mos(drawing, row, x, island):
    """Draw an island of fingers with its left edge at x and return its right edge. Sources and drains
    are strapped in m1 up to the row's top, gates contacted below the island and strapped down to y = 0."""
    cell, width, model = row.cell, island["width"], island["model"]
    gates, regions = island["gates"], island["regions"]
    pfet = "pfet" in model
    top = DIFF_Y + width

    # pair gates of one net
    lone, index = [], 0
    while index < len(gates):
        paired = index + 1 < len(gates) and gates[index + 1][0] == gates[index][0]
        lone += [False, False] if paired else [True]
        index += 2 if paired else 1

    # place regions and fingers; two lone contacts side by side need a wider region between them
    edges, cursor = [], x
    for index, net in enumerate(regions):
        if index in (0, len(regions) - 1):
            size = END_REGION
        else:
            size = WIDE_REGION if net in island.get("wide", ()) else INNER_REGION if net else BARE_REGION
            if lone[index - 1] and lone[index]:
                before, after = gates[index - 1][1], gates[index][1]
                size = max(size, 540 - (before + after) // 2,
                           210 + (max(before, 270) - before + max(after, 270) - after) // 2)
                size = 10 * math.ceil(size / 10)
        edges.append((cursor, cursor + size))
        if index < len(gates):
            cursor += size + gates[index][1]
    end = edges[-1][1]

    # draw diffusion, implant, well and marker
    side = DIFF_SPACE // 2
    drawing.box(cell, DIFF, x, DIFF_Y, end, top)
    drawing.box(cell, PSDM if pfet else NSDM, x - side, DIFF_Y - 125, end + side, top + 125)
    if pfet:
        drawing.box(cell, NWELL, x - 180, DIFF_Y - 180, end + 180, top + 180)
    if model.endswith("_lvt"):
        drawing.box(cell, LVTN, x - 180, DIFF_Y - 180, end + 180, top + 180)

    # contact sources and drains
    licons = (width - 120 + CUT_SPACE) // (CUT + CUT_SPACE)
    licon_y = DIFF_Y + (width - (2 * licons - 1) * CUT) // 2
    li_low, li_high = licon_y - 80, licon_y + (2 * licons - 1) * CUT + 80
    mcons = (li_high - li_low + MCON_SPACE) // (CUT + MCON_SPACE)
    mcon_y = snap(li_low + (li_high - li_low - mcons * CUT - (mcons - 1) * MCON_SPACE) / 2)
    island["centres"], island["halves"] = [None] * len(regions), [None] * len(regions)
    island["strap"] = mcon_y - 60
    for index, net in enumerate(regions):
        if not net:
            continue
        low, high = edges[index]
        if index == 0:
            centre = low + 145
        elif index == len(regions) - 1:
            centre = high - 145
        else:
            centre = (low + high) // 2

        # a wide region takes two columns of contacts
        double = high - low >= WIDE_REGION and 0 < index < len(regions) - 1
        if double:
            licon_columns, mcon_columns, li_half, half = (-170, 170), (-180, 180), 265, 295
        else:
            licon_columns, mcon_columns, li_half, half = (0,), (0,), 85, STRIP // 2
        half = island.get("straps", {}).get(net, 2 * half) // 2
        island["centres"][index], island["halves"][index] = centre, half
        for count in range(licons):
            y = licon_y + 2 * CUT * count
            for shift in licon_columns:
                drawing.box(cell, LICON, centre + shift - 85, y, centre + shift + 85, y + CUT)
        drawing.box(cell, LI, centre - li_half, li_low, centre + li_half, li_high)
        for count in range(mcons):
            y = mcon_y + (CUT + MCON_SPACE) * count
            for shift in mcon_columns:
                drawing.box(cell, MCON, centre + shift - 85, y, centre + shift + 85, y + CUT)
        drawing.box(cell, MET1, centre - half, mcon_y - 60, centre + half, row.height)
        row.up.append((centre, net))

        # share of each neighbouring finger's current
        shares = []
        for finger in (index - 1, index):
            if 0 <= finger < len(gates):
                drain, source = island["ends"][finger]
                if drain != source and net in (drain, source):
                    shares.append((island["names"][finger], island["shares"][finger]))
        if shares:
            row.terminals[(centre, net)] = {"strap": 2 * half, "mcons": mcons * len(mcon_columns), "shares": shares,
                                            "side": "up"}
            if net in island.get("straps", {}):
                row.terminals[(centre, net)]["drop"] = 2 * half

    # draw gate fingers
    for index, (net, length) in enumerate(gates):
        drawing.box(cell, POLY, edges[index][1], CONTACT_Y - 165, edges[index][1] + length, top + 150)

    # join pairs by a poly bar, one contact each
    pads, index = [], 0
    while index < len(gates):
        left, net = edges[index][1], gates[index][0]
        if lone[index]:
            right = left + gates[index][1]
            centre = snap((left + right) / 2)
            pads.append((min(left, centre - 135), max(right, centre + 135), centre, net))
            index += 1
        else:
            right = edges[index + 1][1] + gates[index + 1][1]
            pads.append((left, right, (edges[index + 1][0] + edges[index + 1][1]) // 2, net))
            index += 2
    for number, (left, right, centre, net) in enumerate(pads):
        if number and left - pads[number - 1][1] < 210:
            raise SystemExit(f"{row.cell.name}: gate contacts of {net} too close")
        drawing.box(cell, POLY, left, CONTACT_Y - 165, right, CONTACT_Y + 165)
        drawing.box(cell, LICON, centre - 85, CONTACT_Y - 85, centre + 85, CONTACT_Y + 85)
        drawing.box(cell, LI, centre - 185, CONTACT_Y - 85, centre + 185, CONTACT_Y + 85)
        drawing.box(cell, MCON, centre - 85, CONTACT_Y - 85, centre + 85, CONTACT_Y + 85)
        drawing.box(cell, MET1, centre - STRIP // 2, 0, centre + STRIP // 2, CONTACT_Y + 145)
        row.down.append((centre, net))
    drawing.box(cell, NPC, pads[0][2] - 185, CONTACT_Y - 185, pads[-1][2] + 185, CONTACT_Y + 185)

    for name, count in island["fingers"].items():
        row.drawn[name] = row.drawn.get(name, 0) + count * width
    for (drain, source), (_, length) in zip(island["ends"], gates):
        if drain != source:
            key = f"{model} w={width / 1000:g} l={length / 1000:g}"
            row.transistors[key] = row.transistors.get(key, 0) + 1
    return end


def drawn_widths(blocks, devices):
    """What the blocks drew of each device, summed; stops where a MOS's drawn width differs from the schematic."""
    drawn = {}
    for block in blocks:
        for name, amount in block.drawn.items():
            drawn[name] = drawn.get(name, 0) + amount
    for name, (kind, nets, sizes) in devices.items():
        if "fet" in kind and drawn.get(name) != nm(sizes["w"]):
            raise SystemExit(f"{name}: {drawn.get(name, 0) / 1000} um drawn of {sizes['w']} um")
    return drawn


def passives(name, devices):
    """The MIM plates and poly resistors of a block that holds nothing else."""
    plates = {device: value for device, value in devices.items() if value[0] == "sky130_fd_pr__cap_mim_m3_1"}
    resistors = {device: value for device, value in devices.items() if value[0] == "sky130_fd_pr__res_generic_po"}
    if len(plates) + len(resistors) != len(devices):
        raise SystemExit(f"{name}: a device that is neither a MIM plate nor a poly resistor")
    return plates, resistors


def island(devices, fingers, width=None):
    """An island of (device, source on the left) fingers, each sharing a region with the next. The caller may
    add "straps", {net: width}, for regions whose m1 strap and drop are wider than STRIP."""
    gates, regions, counts, model, feeds, shares, ends = [], [], {}, None, [], [], []
    for name, source_left in fingers:
        kind, nets, sizes = devices[name]
        drain, gate, source = nets[:3]
        finger = width or nm(sizes["w"] / sizes.get("nf", 1))
        if model and (kind != model or finger != first):
            raise SystemExit(f"{name}: one island holds one model and one finger width")
        model, first = kind, finger
        left, right = (source, drain) if source_left else (drain, source)
        if regions and regions[-1] != left:
            raise SystemExit(f"{name}: its {left} does not meet {regions[-1]}")
        if not regions:
            regions.append(left)
        gates.append((gate, nm(sizes["l"])))
        regions.append(right)
        feeds.append(len(regions) - (2 if source_left else 1))
        counts[name] = counts.get(name, 0) + 1
        shares.append(finger / nm(sizes["w"]))
        ends.append((drain, source))
    return {"model": model, "width": first, "gates": gates, "regions": regions, "fingers": counts,
            "names": [name for name, _ in fingers], "feeds": feeds, "shares": shares, "ends": ends}


def bare_series(devices, chosen):
    """Leave out the contacts of a series node that only its two fingers touch."""
    uses = {}
    for kind, nets, _ in devices.values():
        for net in (nets[:3] if "fet" in kind else nets):
            uses[net] = uses.get(net, 0) + 1
    regions = chosen["regions"]
    for index in range(1, len(regions) - 1):
        if uses.get(regions[index]) == 2:
            regions[index] = None
    return chosen


def spread(main, extra):
    """The main items with the extra ones spread evenly among them."""
    order = list(main)
    for number, item in enumerate(extra):
        order.insert(round((number + 0.5) * len(main) / len(extra)) + number, item)
    return order


def with_dummy(devices, like):
    """Add a dummy finger like a finger of device like, shorted to its source, which LVS drops."""
    kind, nets, sizes = devices[like]
    devices["dummy"] = (kind, [nets[2]] * 4, {"w": sizes["w"] / sizes.get("nf", 1), "l": sizes["l"]})


def pairs_of(names, counts):
    """Fingers in pairs around each drain, the devices taking turns; raises on an odd count."""
    left, order, turn = dict(counts), [], 0
    if any(count % 2 for count in left.values()):
        raise SystemExit(f"{', '.join(names)}: an odd finger count here")
    while any(left.values()):
        name = names[turn % len(names)]
        turn += 1
        if left[name]:
            order += [(name, True), (name, False)]
            left[name] -= 2
    return order


def poly_resistor(drawing, name, device, longest):
    """A res_generic_po snake drawn as the kit's generator draws one, its turns marked too, with a poly
    contact at each end. Magic counts a corner square as half a square, so the straight runs are chosen
    to give the schematic's length."""
    kind, nets, sizes = device
    block = Block(drawing, f"{name}_row")
    cell, width, length = block.cell, nm(sizes["w"]), nm(sizes["l"])
    gap, pad = 500, 700
    count = max(2, math.ceil(length / longest))
    count += count % 2
    straight = length + (count - 1) * (width - gap)
    piece = 5 * math.ceil(straight / count / 5)
    last = straight - piece * (count - 1)
    x0, y0 = 2 * pad, 400
    x1 = x0 + piece

    # draw runs and turns
    for number in range(count):
        y = y0 + number * (width + gap)
        low = x1 - last if number == count - 1 else x0
        for layer in (POLY, POLY_RES):
            drawing.box(cell, layer, low, y, x1, y + width)
            if number + 1 < count:
                side = x1 - width if number % 2 == 0 else x0
                drawing.box(cell, layer, side, y, side + width, y + 2 * width + gap)
    top = y0 + (count - 1) * (width + gap)
    block.height = top + width + 600
    block.width = x1 + pad

    # contact both ends; the lower end's strap steps aside to pass the upper end
    for pad_x, pad_y, net, shift in ((x0, y0, nets[0], 540), (x1 - last, top, nets[1], 0)):
        centre, middle = pad_x - pad // 2, pad_y + width // 2
        drawing.box(cell, POLY, pad_x - pad, pad_y, pad_x, pad_y + width)
        drawing.box(cell, LICON, centre - 85, middle - 85, centre + 85, middle + 85)
        drawing.box(cell, NPC, centre - 185, middle - 185, centre + 185, middle + 185)
        drawing.box(cell, LI, centre - 85, middle - 185, centre + 85, middle + 185)
        drawing.box(cell, MCON, centre - 85, middle - 85, centre + 85, middle + 85)
        drawing.box(cell, MET1, centre - shift - STRIP // 2, middle - 145, centre + STRIP // 2, middle + 145)
        drawing.box(cell, MET1, centre - shift - STRIP // 2, middle - 145, centre - shift + STRIP // 2, block.height)
        block.up.append((centre - shift, net))
        block.terminals[(centre - shift, net)] = {"strap": STRIP, "mcons": 1, "shares": [(name, 1.0)]}
    if piece * (count - 1) + last - (count - 1) * (width - gap) == length:
        block.drawn[name] = length
    return block


def meander(drawing, cell, x0, y0, length, longest):
    """A met4 resistor of straight marked runs joined by unmarked turns, both ends at the left. The marked
    runs add up to the length; the last is shorter by under 5 nm a run. Returns the middles of both ends
    and the top. It takes four runs at least, because the pads that join two ends a pitch apart would touch."""
    count = max(4, math.ceil(length / longest))
    count += count % 2
    piece = 5 * math.ceil(length / count / 5)
    runs = [piece] * (count - 1) + [length - piece * (count - 1)]
    x1 = x0 + piece
    for number, run in enumerate(runs):
        y = y0 + number * M4_PITCH
        drawing.box(cell, MET4, x0, y, x1, y + M4_WIDTH)
        drawing.box(cell, MET4_RES, x1 - run, y, x1, y + M4_WIDTH)
        if number + 1 < count:
            side = x1 if number % 2 == 0 else x0 - M4_WIDTH
            drawing.box(cell, MET4, side, y, side + M4_WIDTH, y + M4_PITCH + M4_WIDTH)
    top = y0 + (count - 1) * M4_PITCH
    return (x0, y0 + M4_WIDTH // 2), (x0, top + M4_WIDTH // 2), top + M4_WIDTH


def mim(drawing, cell, x, y, w, l, pitch=None):
    """A cap_mim_m3_1 plate of w x l with its lower left corner at (x, y): capm, the met4 top plate over it
    with via3 cuts (every pitch in both directions if given, else packed) and the met3 bottom plate around
    it. Via2 must stay 0.1 um off the capm, so the bottom plate is reached beside it. Returns the capm box."""
    drawing.box(cell, CAPM, x, y, x + w, y + l)
    drawing.box(cell, MET4, x, y, x + w, y + l)
    drawing.box(cell, MET3, x - CAPM_METAL3, y - CAPM_METAL3, x + w + CAPM_METAL3, y + l + CAPM_METAL3)
    inner = (x + CAPM_VIA, y + CAPM_VIA, x + w - CAPM_VIA, y + l - CAPM_VIA)
    if pitch is None:
        drawing.cuts(cell, VIA3, *inner, VIA3_CUT, VIA3_SPACE)
    else:
        for cx in range(inner[0], inner[2] - VIA3_CUT + 1, pitch):
            for cy in range(inner[1], inner[3] - VIA3_CUT + 1, pitch):
                drawing.box(cell, VIA3, cx, cy, cx + VIA3_CUT, cy + VIA3_CUT)
    return (x, y, x + w, y + l)


def poly_bar(drawing, cell, x, y, w, l, vertical=False):
    """A straight res_generic_po of w x l: the marked body from (x, y) along x (or along y if vertical) and
    a contacted head at each end, a column of licons across the width under an m1 strap. Returns the two
    heads' m1 boxes, the one at (x, y) first."""
    head, margin = 700, 150
    along = [(x - head, x), (x + l, x + l + head)]
    body = (x, y, x + l, y + w)
    heads = [(low, y, high, y + w) for low, high in along]
    licons = max(1, (w - 2 * margin + CUT_SPACE) // (CUT + CUT_SPACE))
    first = y + (w - licons * CUT - (licons - 1) * CUT_SPACE) // 2
    last = first + licons * CUT + (licons - 1) * CUT_SPACE
    mcons = max(1, (last - first + 160 + MCON_SPACE - 60) // (CUT + MCON_SPACE))
    mcon_first = snap(y + (w - mcons * CUT - (mcons - 1) * MCON_SPACE) / 2)
    straps = []
    shapes = [(POLY, *body), (POLY_RES, *body)]
    for low, high in along:
        centre = (low + high) // 2
        shapes.append((POLY, low, y, high, y + w))
        shapes.append((NPC, centre - 185, first - 100, centre + 185, last + 100))
        for number in range(licons):
            level = first + number * (CUT + CUT_SPACE)
            shapes.append((LICON, centre - 85, level, centre + 85, level + CUT))
        shapes.append((LI, centre - 85, first - 80, centre + 85, last + 80))
        for number in range(mcons):
            level = mcon_first + number * (CUT + MCON_SPACE)
            shapes.append((MCON, centre - 85, level, centre + 85, level + CUT))
        strap = (centre - STRIP // 2, min(first - 80, mcon_first - 60), centre + STRIP // 2,
                 max(last + 80, mcon_first + mcons * CUT + (mcons - 1) * MCON_SPACE + 60))
        shapes.append((MET1, *strap))
        straps.append(strap)
    for layer, x1, y1, x2, y2 in shapes:
        if vertical:
            x1, y1, x2, y2 = x + (y1 - y), y + (x1 - x), x + (y2 - y), y + (x2 - x)
        drawing.box(cell, layer, x1, y1, x2, y2)
    if vertical:
        straps = [(x + (y1 - y), y + (x1 - x), x + (y2 - y), y + (x2 - x)) for x1, y1, x2, y2 in straps]
    return straps


def tap_rail(drawing, cell, x1, x2, y, kind="p"):
    """A contacted tap strip centred on y from x1 to x2 under its m1 rail."""
    drawing.box(cell, TAP, x1, y - 205, x2, y + 205)
    drawing.box(cell, NSDM if kind == "n" else PSDM, x1 - 125, y - 330, x2 + 125, y + 330)
    for size, space, margin, layer in ((CUT, CUT_SPACE, 120, LICON), (CUT, MCON_SPACE, 200, MCON)):
        count = (x2 - x1 - 2 * margin + space) // (size + space)
        start = x1 + (x2 - x1 - count * size - (count - 1) * space) // 2
        for number in range(count):
            x = start + number * (size + space)
            drawing.box(cell, layer, x, y - 85, x + size, y + 85)
    drawing.box(cell, LI, x1 + 40, y - 85, x2 - 40, y + 85)
    drawing.box(cell, MET1, x1 + 100, y - 145, x2 - 100, y + 145)


def tap_strip(drawing, cell, x1, x2, y):
    """A p tap rail with via1 and m2 over it and via2 up to an m3 strip of the same size. Returns the m3 box."""
    tap_rail(drawing, cell, x1, x2, y)
    drawing.cuts(cell, VIA1, x1 + 200, y - 75, x2 - 200, y + 75, 150, 170)
    drawing.box(cell, MET2, x1 + 100, y - 200, x2 - 100, y + 200)
    drawing.cuts(cell, VIA2, x1 + 200, y - 100, x2 - 200, y + 100, 200, 200)
    drawing.box(cell, MET3, x1 + 100, y - 200, x2 - 100, y + 200)
    return (x1 + 100, y - 200, x2 - 100, y + 200)


def write_rated(drawing, top, pieces, transistors, out, png=None):
    """Write the GDS file and, beside it, the current-density pieces with the devices that each carries, and the
    finger counts."""
    import json
    import metal
    print(f"{top.name}: {len(pieces)} current-density pieces")
    out = pathlib.Path(out)
    drawing.write(top, out, png)
    record = {"gds": metal.digest(out), "transistors": transistors, "density": metal.carried(pieces)}
    out.with_name(out.stem + "_metal.json").write_text(json.dumps(record, indent=1) + "\n")


def arguments(name):
    """The command line of a block's script: the cells' folder, the GDS file and its picture."""
    parser = argparse.ArgumentParser(description=f"Draw {name} into a GDS file.")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the schematics")
    parser.add_argument("--out", default=str(ROOT / f"build/layout/{name}.gds"))
    parser.add_argument("--png", help="also draw a picture of the layout here")
    return parser.parse_args()


# assembly

class Stack:
    """The top cell: blocks stacked bottom to top, each between its gate channel below and its source and
    drain channel above, tap strips between them, and an m3 trunk for each net that leaves a channel.
    Nets named in track_width and trunk_width get wider straps than the default; a track_width key of (block's
    cell name, net, side) sets one track alone."""

    def __init__(self, drawing, name, left, right, track_width=None, trunk_width=None):
        self.drawing = drawing
        self.top = drawing.cell(name)
        self.left, self.right = left, right
        self.track_width, self.trunk_width = track_width or {}, trunk_width or {}
        self.tracks, self.rails, self.taps, self.blocks = {}, {}, [], []
        self.well = self.height = 0

    def stack(self, items):
        y = 0
        for item in items:
            if item == "well":
                y += 600
                self.well = y
            elif isinstance(item, tuple):
                kind, net = item
                y += TAP_HALF
                self.taps.append((kind, net, y))
                self.rails.setdefault(net, []).append(y)
                y += TAP_HALF
            else:
                y = self.channel(item, item.down, y, "down")
                item.y = y
                self.blocks.append(item)
                self.top.insert(db.CellInstArray(item.cell.cell_index(), db.Trans(item.x, y)))
                y = self.channel(item, item.up, y + item.height, "up")
        self.height = y

    def channel(self, block, terminals, y, side):
        """One m2 track a net, ordered by the terminals' mean position, supplies outermost; returns the far edge."""
        if not terminals:
            return y
        places = {}
        for x, net in terminals:
            places.setdefault(net, []).append(x + block.x)
        nets = sorted(places, key=lambda net: (net in ("vdd", "vss"), statistics.mean(places[net])))
        if side == "down":
            nets.reverse()
        y += TRACK_SPACE
        for net in nets:
            height = self.track_width.get((block.cell.name, net, side), self.track_width.get(net, TRACK))

            # m2 over 3 um wide keeps 0.28 um from other m2
            wide = height > WIDE_TRACK
            y += WIDE_TRACK_SPACE - TRACK_SPACE if wide else 0
            self.tracks.setdefault(net, []).append({"y": y + height // 2, "h": height, "xs": places[net],
                                                    "block": block, "side": side})
            y += height + (WIDE_TRACK_SPACE if wide else TRACK_SPACE)
        return y

    def draw(self, trunks):
        drawing, top = self.drawing, self.top

        # draw tracks, their drops from the terminals and their joints to the trunks
        for net, tracks in self.tracks.items():
            for track in tracks:
                block, xs, y, h = track["block"], track["xs"], track["y"], track["h"]
                low, high = min(xs) - 300, max(xs) + 300
                if net in trunks:
                    x, w = trunks[net]["x"], trunks[net]["w"]
                    low, high = min(low, x - w // 2 - 150), max(high, x + w // 2 + 150)
                    track["joint"] = drawing.cuts(top, VIA2, x - w // 2 + 65, y - h // 2 + 60, x + w // 2 - 65,
                                                  y + h // 2 - 60, 200, 200)
                drawing.box(top, MET2, low, y - h // 2, high, y + h // 2)
                edge = block.y + (block.height if track["side"] == "up" else 0)

                # a track over 0.8 um tall takes a column of via1 cuts from each drop
                rows = max(1, (h - 170 + 170) // 320)
                reach = 160 + (rows - 1) * 160
                end = y + reach if track["side"] == "up" else y - reach
                track["via1"] = rows
                for x in xs:
                    terminal = block.terminals.get((x - block.x, net), {})
                    half = (terminal.get("drop", STRIP) if terminal.get("side", track["side"]) == track["side"]
                            else STRIP) // 2
                    drawing.box(top, MET1, x - half, edge, x + half, end)
                    for row in range(rows):
                        middle = y + (2 * row - rows + 1) * 160
                        drawing.box(top, VIA1, x - 75, middle - 75, x + 75, middle + 75)

        # draw taps and trunks
        for kind, net, y in self.taps:
            self.tap(kind, y, trunks.get(net))
        for trunk in trunks.values():
            x, w = trunk["x"], trunk["w"]
            drawing.box(top, MET3, x - w // 2, trunk["low"], x + w // 2, trunk["high"])

    def density(self, currents, ports, trunks):
        """Current-density pieces of the drops, tracks, joints and trunks: each terminal carries its shares of
        the devices' loads (metal.Load, or mA), a track the larger sum on either side of its trunk joint (half its
        sum without a trunk), a joint its track's sum, and a trunk the sum of its tracks for a port and half that
        inside."""
        import metal
        pieces, along = [], {}
        for net, tracks in self.tracks.items():
            for number, track in enumerate(tracks):
                block = track["block"]
                loads = []
                for x in track["xs"]:
                    # a gate pad can sit under a drain of its own net, as in a diode, and carries no current
                    terminal = block.terminals.get((x - block.x, net))
                    if terminal is None or terminal.get("side", track["side"]) != track["side"]:
                        continue
                    missing = [name for name, _ in terminal["shares"] if name not in currents]
                    if missing:
                        raise SystemExit(f"{self.top.name}: no current for {', '.join(missing)}")
                    current = sum(share * currents[name] for name, share in terminal["shares"])
                    loads.append((x, current))
                    where = f"{net} at {x / 1000:.2f} um, {block.cell.name}"
                    pieces += [{"name": f"{where} drop", "kind": "met1", "width": terminal.get("drop", STRIP),
                                "current": current},
                               {"name": f"{where} contacts", "kind": "mcon", "cuts": terminal["mcons"],
                                "current": current},
                               {"name": f"{where} via1", "kind": "via1", "cuts": track.get("via1", 1),
                                "current": current}]
                total = sum(current for _, current in loads)
                if not total:
                    continue
                where = f"{net} track {number} of {block.cell.name}"
                if net in trunks:
                    joint = trunks[net]["x"]
                    carried = metal.larger(sum(c for x, c in loads if x < joint),
                                           sum(c for x, c in loads if x >= joint))
                    pieces.append({"name": f"{where} joint", "kind": "via2", "cuts": track["joint"],
                                   "current": total})
                    along[net] = along.get(net, 0) + total
                else:
                    carried = total / 2
                pieces.append({"name": where, "kind": "met2", "width": track["h"], "current": carried})
        for net, total in along.items():
            pieces.append({"name": f"{net} trunk", "kind": "met3", "width": trunks[net]["w"],
                           "current": total if net in ports else total / 2})
        return pieces

    def transistors(self):
        """The stacked blocks' MOS fingers other than dummies, by model, width and length."""
        found = {}
        for block in self.blocks:
            for key, number in block.transistors.items():
                found[key] = found.get(key, 0) + number
        return found

    def pins(self, ports, trunks):
        """Label each port on its trunk."""
        for port in ports:
            if port not in trunks:
                raise SystemExit(f"port {port} has no trunk")
            trunk = trunks[port]
            self.drawing.pin(self.top, MET3, port, trunk["x"], (trunk["low"] + trunk["high"]) // 2)

    def tap(self, kind, y, trunk):
        """A contacted tap strip across the core with its m1 rail, tied to the supply's trunk."""
        drawing, top = self.drawing, self.top
        tap_rail(drawing, top, self.left, self.right, y, kind)
        if trunk:
            x, w = trunk["x"], trunk["w"]
            drawing.cuts(top, VIA1, x - w // 2 + 100, y - 75, x + w // 2 - 100, y + 75, 150, 170)
            drawing.box(top, MET2, x - w // 2, y - 200, x + w // 2, y + 200)
            drawing.cuts(top, VIA2, x - w // 2 + 65, y - 135, x + w // 2 - 65, y + 135, 200, 200)


def place_trunks(core, ports, fixed, extra, blocked):
    """One m3 trunk for each net with more than one track, a tap rail, a port or a resistor end, at the
    free place nearest the median of its terminals, clear of the blocked m3."""
    spans, wanted = {}, {}
    for net, tracks in core.tracks.items():
        for track in tracks:
            spans.setdefault(net, []).extend([track["y"] - track["h"] // 2, track["y"] + track["h"] // 2])
            wanted.setdefault(net, []).extend(track["xs"])
    for net, ys in core.rails.items():
        spans.setdefault(net, []).extend(y + side for y in ys for side in (-200, 200))
    for net, ys in extra.items():
        spans.setdefault(net, []).extend(ys)
    chosen = [net for net in spans if net in ports or net in fixed or net in extra or len(spans[net]) > 2]
    chosen.sort(key=lambda net: (net not in fixed, -core.trunk_width.get(net, TRUNK), net))
    trunks = {}

    def free(x, w, low, high):
        return all(other["low"] - 400 >= high or low >= other["high"] + 400
                   or abs(other["x"] - x) >= (other["w"] + w) // 2 + TRUNK_SPACE
                   for other in [*trunks.values(), *blocked])

    for net in chosen:
        w = core.trunk_width.get(net, TRUNK)
        low, high = min(spans[net]) - 200, max(spans[net]) + 200
        if net in fixed:
            x = fixed[net]
        else:
            goal = snap(statistics.median(wanted[net]))
            x = next(goal + sign * step for step in range(0, 10 ** 6, 50) for sign in (1, -1)
                     if core.left + w // 2 <= goal + sign * step <= core.right - w // 2
                     and free(goal + sign * step, w, low, high))
        trunks[net] = {"x": x, "w": w, "low": low, "high": high}
    return trunks


def count(drawing, cell, layer, x1, y1, x2, y2):
    """Cuts of a layer within a box of a cell, its children included."""
    shapes = db.Region(cell.begin_shapes_rec(drawing.layout.layer(*layer)))
    return (shapes & db.Region(db.Box(x1, y1, x2, y2))).count()
