# ligain_core layout

import argparse
import json
import math
import pathlib
import re
import statistics

import klayout.db as db

import metal

ROOT = pathlib.Path(__file__).resolve().parents[1]

# GDS layers, as the kit's Magic tech file reads them
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, POLY_RES, LICON, NPC = (66, 20), (66, 13), (66, 44), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, MET4_RES = (70, 20), (70, 44), (71, 20), (71, 13)
MET3_LABEL = (70, 5)

# Sizes in nm, on the 5 nm grid
CUT, CUT_SPACE, MCON_SPACE = 170, 170, 190
END_REGION, INNER_REGION, BARE_REGION = 290, 280, 250
WIDE_REGION = 620
DIFF_SPACE = 270
STRIP = 260
CONTACT_Y = 300
DIFF_Y = CONTACT_Y + 385
TRACK, TRACK_SPACE = 320, 180
TRUNK, TRUNK_SPACE = 400, 300
TAP_HALF = 450
M4_WIDTH, M4_PITCH = 400, 700
CASCODE_FINGER = 16000
STAGE_GAP = 3600
GM_SHIFT = 2700
PIN = (50, 450)

# Straps of the nets that carry the chain, pass and supply currents
TRACK_WIDTH = {"vdd": 800, "vss": 800, "pass_out": 1600, "d1": 600, "d2": 600, "g1": 800}
TRUNK_WIDTH = {"vdd": 2000, "vss": 2000, "pass_out": 2000, "d1": 800, "d2": 800, "g1": 1000}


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
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        plain = [word for word in words if "=" not in word]
        sizes = {key.lower(): float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
        subcircuit = plain[0][0] in "xX"
        ends, model = (plain[1:-1], plain[-1]) if subcircuit else (plain[1:3], plain[3])
        devices[plain[0]] = (model, [outer.get(net, f"{instance}/{net}") for net in ends], sizes)
    return devices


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

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))


class Block:
    """A cell and the terminals that its channels strap: up (sources, drains, resistor ends) and down (gates)."""

    def __init__(self, drawing, name):
        self.cell = drawing.cell(name)
        self.up, self.down, self.drawn = [], [], {}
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
    return end


def island(devices, fingers, width=None):
    """An island of (device, source on the left) fingers, each sharing a region with the next."""
    gates, regions, counts, model, feeds = [], [], {}, None, []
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
    return {"model": model, "width": first, "gates": gates, "regions": regions, "fingers": counts,
            "names": [name for name, _ in fingers], "feeds": feeds}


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


# rows of the core

def stage_islands(gm, main, replica):
    """One stage left to right from its inner edge: its replica's pairs spread among its pairs, an odd finger
    of each at the island's ends with its drain outward, and a dummy at both ends. A dummy beside a drain
    stands on its own diffusion."""
    with_dummy(gm, main)
    counts = {name: int(gm[name][2].get("nf", 1)) for name in (main, replica)}
    order = spread([main] * (counts[main] // 2), [replica] * (counts[replica] // 2))
    fingers = [finger for name in order for finger in ((name, True), (name, False))]
    odd = sorted((name for name, count in counts.items() if count % 2), key=lambda name: name != replica)
    if odd:
        fingers.insert(0, (odd[0], False))
    if len(odd) > 1:
        fingers.append((odd[1], True))

    # close both ends with a dummy, on its own diffusion where the end is a drain
    islands = []
    if fingers[0][1]:
        fingers.insert(0, ("dummy", True))
    else:
        islands.append([("dummy", True)])
    if fingers[-1][1]:
        islands += [fingers, [("dummy", True)]]
    else:
        islands.append(fingers + [("dummy", True)])
    made = [island(gm, chosen) for chosen in islands]
    for chosen in made:
        chosen["wide"] = {"vss"}
    return made


def mirrored(islands):
    for chosen in islands:
        for key in ("gates", "regions", "names"):
            chosen[key].reverse()
        last = len(chosen["regions"]) - 1
        chosen["feeds"] = [last - region for region in reversed(chosen["feeds"])]
    return islands[::-1]


def gm_row(drawing, gm):
    """Stage 1 mirrored on the left and stage 2 on the right, a gap between them for the trunks that cross
    the row. Each stage's sources rise through their own m2 plate; the dummies' gates are tied to their own
    regions in m1."""
    block = Block(drawing, "gm_row")
    plans = [mirrored(stage_islands(gm, "xm1", "xrep1")), stage_islands(gm, "xm2", "xrep2")]
    block.height = DIFF_Y + max(chosen["width"] for plan in plans for chosen in plan) + 200
    block.stages, x = [], 0
    for number, plan in enumerate(plans):
        left = x
        for chosen in plan:
            chosen["left"] = x
            x = mos(drawing, block, x, chosen) + DIFF_SPACE
        block.stages.append({"left": left, "right": x - DIFF_SPACE, "islands": plan})
        x += STAGE_GAP - DIFF_SPACE if number == 0 else 0
    block.width = x - DIFF_SPACE
    del gm["dummy"], block.drawn["dummy"]

    # tie each dummy's gate pad to the straps of its two regions
    sources = sorted(x for x, net in block.up if net == "vss")
    strap = plans[0][0]["strap"]
    for pad, net in block.down:
        if net == "vss":
            left, right = max(x for x in sources if x < pad), min(x for x in sources if x > pad)
            drawing.box(block.cell, MET1, left - STRIP // 2, CONTACT_Y - 145, right + STRIP // 2, strap + 100)

    # sources up through their plate, which the core joins from above
    for stage in block.stages:
        for chosen in stage["islands"]:
            for net, x, half in zip(chosen["regions"], chosen["centres"], chosen["halves"]):
                if net == "vss":
                    drawing.cuts(block.cell, VIA1, x - half + 60, strap + 85, x + half - 60, block.height - 85,
                                 150, 170)
        stage["plate"] = (stage["left"], strap, stage["right"], block.height)
        drawing.box(block.cell, MET2, *stage["plate"])
    block.up = [(x, net) for x, net in block.up if net != "vss"]
    block.down = [(x, net) for x, net in block.down if net != "vss"]
    return block


def pass_row(drawing, cell):
    islands = []
    for name in sorted(cell, key=lambda name: int(re.sub(r"\D", "", name) or 0)):
        count = int(cell[name][2].get("nf", 1))
        islands.append(island(cell, [(name, finger % 2 == 0) for finger in range(count)]))
    return Row(drawing, "pass_row", islands)


def mirror_row(drawing, dac):
    chains = [[("xmn0c", False), ("xmn0", False), ("xmn1", True), ("xmn1c", True)],
              [("xmn2c", False), ("xmn2", False), ("xmnt", True), ("xmntc", True)]]
    return Row(drawing, "mirror_row", [bare_series(dac, island(dac, chain)) for chain in chains])


def bits(dac):
    return sorted({int(name[3]) for name in dac if re.fullmatch(r"xmp\dc", name)}, reverse=True)


def logic_rows(drawing, dac):
    nmos, pmos = [], []
    for bit in bits(dac):
        nmos.append(island(dac, [(f"xmn{bit}t", False), (f"xmn{bit}e", True)]))
        nmos.append(island(dac, [(f"xmn{bit}i", True)]))
        pmos.append(island(dac, [(f"xmp{bit}i", False), (f"xmp{bit}h", True)]))
        pmos.append(island(dac, [(f"xmp{bit}k", True)]))
        pmos.append(island(dac, [(f"xmp{bit}t", False), (f"xmp{bit}e", True)]))
    nmos += [island(dac, [(name, True)]) for name in ("xmnti", "xmn1s", "xmn2s", "xmnts")]
    pmos += [island(dac, [("xmpti", True)]), island(dac, [("xmpoffx", False), ("xmpoffc", True)]),
             island(dac, [("xmpts", True)])]
    return Row(drawing, "logic_n_row", nmos), Row(drawing, "logic_p_row", pmos)


def cascode_rows(drawing, dac):
    """Cascodes in 16 um fingers, a narrower one as a single finger; a bit's two cascodes share its source,
    their pairs taking turns."""
    def fingers(names):
        return {name: max(1, nm(dac[name][2]["w"]) // CASCODE_FINGER) for name in names}

    def drawn(names):
        counts = fingers(names)
        width = nm(dac[names[0]][2]["w"]) // counts[names[0]]
        if set(counts.values()) == {1}:
            order = [(names[0], False), (names[1], True)] if len(names) == 2 else [(names[0], False)]
            return island(dac, order, width)
        return island(dac, pairs_of(names, counts), width)

    islands = [drawn(["xmpfc"]), drawn(["xmprc"]), island(dac, [("xmpb", True)])]
    islands += [drawn([f"xmp{bit}c", f"xmp{bit}d"]) for bit in bits(dac)]
    return Row(drawing, "cascode_row", islands, ("n", dac["xmpfc"][1][3]))


def array_rows(drawing, dac, rows=4):
    """Unit cells in slots of two fingers around a shared source. Each output's units lie in pairs about
    the array's centre, the smallest outputs innermost, with a dummy finger at each end of a row."""
    reference = dac["xmpr0"]
    units = {}
    for name, (kind, nets, sizes) in dac.items():
        if kind == reference[0] and nets[1] == reference[1][1] and sizes == reference[2]:
            units.setdefault(nets[0], []).append(name)
    with_dummy(dac, "xmpr0")

    # pair each output's units, an odd one with a dummy
    pairs = []
    for net, names in sorted(units.items(), key=lambda item: (len(item[1]), item[0])):
        names = sorted(names, key=lambda name: int(re.sub(r"\D", "", name[4:]) or 0))
        while len(names) >= 2:
            pairs.append((names.pop(0), names.pop(0)))
        if names:
            pairs.append((names.pop(), "dummy"))
    slots = math.ceil(len(pairs) / rows)
    pairs += [("dummy", "dummy")] * (rows * slots - len(pairs))

    # seat the pairs about the centre, nearest places first
    pitch_x, pitch_y, finger = 3130, 9000, 1280
    centre = ((slots - 1) * pitch_x + finger) / 2, (rows - 1) * pitch_y / 2
    places = sorted(((row, slot, side) for row in range(rows) for slot in range(slots) for side in (0, 1)),
                    key=lambda place: ((place[1] * pitch_x + place[2] * finger - centre[0]) ** 2
                                       + (place[0] * pitch_y - centre[1]) ** 2, place))
    seat = {}
    for one, other in pairs:
        place = next(place for place in places if place not in seat)
        seat[place] = one
        seat[(rows - 1 - place[0], slots - 1 - place[1], 1 - place[2])] = other

    # draw the rows
    made = []
    for row in range(rows):
        islands = [island(dac, [("dummy", True)])]
        for slot in range(slots):
            islands.append(island(dac, [(seat[(row, slot, 0)], False), (seat[(row, slot, 1)], True)]))
        islands.append(island(dac, [("dummy", True)]))
        made.append(Row(drawing, f"array_row{row}", islands))
        del made[-1].drawn["dummy"]
    del dac["dummy"]
    return made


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
    if piece * (count - 1) + last - (count - 1) * (width - gap) == length:
        block.drawn[name] = length
    return block


def meander(drawing, cell, x0, y0, length, longest):
    """A met4 resistor of straight marked runs joined by unmarked turns, both ends at the left. The marked
    runs add up to the length; the last is shorter by under 5 nm a run. Returns the middles of both ends
    and the top."""
    count = max(2, math.ceil(length / longest))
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


# assembly

class Core:
    """The top cell: blocks stacked bottom to top, each between its gate channel below and its source and
    drain channel above, tap strips between them, and an m3 trunk for each net that leaves a channel."""

    def __init__(self, drawing, name, left, right):
        self.drawing = drawing
        self.top = drawing.cell(name)
        self.left, self.right = left, right
        self.tracks, self.rails, self.taps = {}, {}, []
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
            height = TRACK_WIDTH.get(net, TRACK)
            self.tracks.setdefault(net, []).append({"y": y + height // 2, "h": height, "xs": places[net],
                                                    "block": block, "side": side})
            y += height + TRACK_SPACE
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
                    drawing.cuts(top, VIA2, x - w // 2 + 65, y - h // 2 + 60, x + w // 2 - 65, y + h // 2 - 60,
                                 200, 200)
                drawing.box(top, MET2, low, y - h // 2, high, y + h // 2)
                edge = block.y + (block.height if track["side"] == "up" else 0)
                end = y + 160 if track["side"] == "up" else y - 160
                for x in xs:
                    drawing.box(top, MET1, x - STRIP // 2, edge, x + STRIP // 2, end)
                    drawing.box(top, VIA1, x - 75, y - 75, x + 75, y + 75)

        # draw taps and trunks
        for kind, net, y in self.taps:
            self.tap(kind, y, trunks.get(net))
        for trunk in trunks.values():
            x, w = trunk["x"], trunk["w"]
            drawing.box(top, MET3, x - w // 2, trunk["low"], x + w // 2, trunk["high"])

    def tap(self, kind, y, trunk):
        """A contacted tap strip across the core with its m1 rail, tied to the supply's trunk."""
        drawing, top = self.drawing, self.top
        left, right = self.left, self.right
        drawing.box(top, TAP, left, y - 205, right, y + 205)
        drawing.box(top, NSDM if kind == "n" else PSDM, left - 125, y - 330, right + 125, y + 330)
        for size, space, margin, layer in ((CUT, CUT_SPACE, 120, LICON), (CUT, MCON_SPACE, 200, MCON)):
            count = (right - left - 2 * margin + space) // (size + space)
            start = left + (right - left - count * size - (count - 1) * space) // 2
            for number in range(count):
                x = start + number * (size + space)
                drawing.box(top, layer, x, y - 85, x + size, y + 85)
        drawing.box(top, LI, left + 40, y - 85, right - 40, y + 85)
        drawing.box(top, MET1, left + 100, y - 145, right - 100, y + 145)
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
    chosen.sort(key=lambda net: (net not in fixed, -TRUNK_WIDTH.get(net, TRUNK), net))
    trunks = {}

    def free(x, w, low, high):
        return all(other["low"] - 400 >= high or low >= other["high"] + 400
                   or abs(other["x"] - x) >= (other["w"] + w) // 2 + TRUNK_SPACE
                   for other in [*trunks.values(), *blocked])

    for net in chosen:
        w = TRUNK_WIDTH.get(net, TRUNK)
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


def metal_paths(drawing, core, gm_block, trunks, plates, pin):
    """Pieces of metal and cuts from each stage's sources to the vss pin, and from the g1 port to stage 1's
    gate contacts, as weights on the kit's ohms a square and ohms a cut.

    Path model: a stage sees the mean lift of its sources weighted by their currents. Each source region
    carries the share of the stage's current that its fingers feed, through its mcons and via1s in parallel;
    li and the m1 strap carry it only across the cuts, which lie along the same strap, so they count as
    nothing, and so does the m2 plate, which its via2s cover evenly. A region's cuts count as their share
    squared over their number. The m3 plate is fed evenly over its via2 rows and counts its metal down to
    the pin whole and the fed rows a third. g1 is read the same way: the trunk from the label, the via2s of
    its joint, the track fed to its pads (a third of their span, the rest whole), and each pad's via1, m1 drop
    and mcon in parallel. Drawn widths are used, and the licons belong to the devices."""
    cell, y0 = gm_block.cell, gm_block.y
    paths, fingers = {}, {}
    for number, (stage, plate) in enumerate(zip(gm_block.stages, plates), 1):
        name = f"stage{number}"
        feeds = {}
        for chosen in stage["islands"]:
            for finger, region in zip(chosen["names"], chosen["feeds"]):
                if finger != "dummy":
                    key = chosen["centres"][region], chosen["halves"][region]
                    feeds[key] = feeds.get(key, 0) + 1
        total = sum(feeds.values())
        fingers[name] = sum(chosen["fingers"].get(f"xm{number}", 0) for chosen in stage["islands"])
        pieces = {"mcon": 0.0, "via1": 0.0}
        for (x, half), share in feeds.items():
            for kind, layer in (("mcon", MCON), ("via1", VIA1)):
                cuts = count(drawing, cell, layer, x - half, stage["plate"][1], x + half, gm_block.height)
                if not cuts:
                    raise SystemExit(f"{name}: no {kind} on the source at {x / 1000} um")
                pieces[kind] += (share / total) ** 2 / cuts
        paths[name] = [{"name": f"{name} source {kind}", "kind": kind, "weight": weight}
                       for kind, weight in pieces.items()]
        x1, y1, x2, y2 = plate
        band = db.Region(core.top.shapes(drawing.layout.layer(*VIA2))) & db.Region(db.Box(x1, y1, x2, y2))
        if band.is_empty():
            raise SystemExit(f"{name}: no via2 on its plate")
        low, high = band.bbox().bottom, band.bbox().top
        paths[name] += [{"name": f"via2 {plate}", "kind": "via2", "weight": 1 / band.count()},
                        {"name": f"met3 {plate}", "kind": "met3",
                         "weight": metal.fed_length(pin[3], low, high) / (x2 - x1)}]
    paths["shared"] = metal.shared(paths["stage1"], paths["stage2"])

    # g1 from its label to stage 1's gate contacts
    tracks = core.tracks["g1"]
    if len(tracks) != 1:
        raise SystemExit(f"g1: {len(tracks)} tracks where one was drawn")
    track, trunk = tracks[0], trunks["g1"]
    y, h, x, w = track["y"], track["h"], trunk["x"], trunk["w"]
    joint = count(drawing, core.top, VIA2, x - w // 2, y - h // 2, x + w // 2, y + h // 2)
    pads = sorted(track["xs"])
    share = 1 / len(pads)
    pieces = {"via1": 0.0, "met1": 0.0, "mcon": 0.0}
    for pad in pads:
        inner = pad - gm_block.x
        cuts = {"via1": count(drawing, core.top, VIA1, pad - 100, y - 100, pad + 100, y + 100),
                "mcon": count(drawing, cell, MCON, inner - 100, CONTACT_Y - 100, inner + 100, CONTACT_Y + 100)}
        for kind, number in cuts.items():
            if not number:
                raise SystemExit(f"g1: no {kind} at the pad at {pad / 1000} um")
            pieces[kind] += share ** 2 / number
        pieces["met1"] += share ** 2 * (y0 + CONTACT_Y - y) / STRIP
    paths["g1"] = [{"name": "g1 trunk", "kind": "met3", "weight": abs((trunk["low"] + trunk["high"]) / 2 - y) / w},
                   {"name": "g1 joint", "kind": "via2", "weight": 1 / joint},
                   {"name": "g1 track", "kind": "met2", "weight": metal.fed_length(x, pads[0], pads[-1]) / h}]
    paths["g1"] += [{"name": f"g1 pads {kind}", "kind": kind, "weight": weight} for kind, weight in pieces.items()]
    return paths, fingers


def main():
    parser = argparse.ArgumentParser(description="Draw ligain_core into a GDS file.")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the schematics")
    parser.add_argument("--out", default=str(ROOT / "build/layout/ligain_core.gds"))
    args = parser.parse_args()
    folder = pathlib.Path(args.cells)

    # read the schematics as the core places them
    text = (folder / "ligain_core.spice").read_text()
    ports = re.search(r"^\.subckt ligain_core (.*)$", text, re.M).group(1).split()
    placed = {words[-1]: (words[0], words[1:-1]) for words in map(str.split, re.findall(r"^x.*$", text, re.M))}
    gm, passes, dac = (read_cell(name, folder, *placed[name]) for name in ("ligain_gm", "ligain_pass", "ligain_dac"))
    print(f"ligain_core: {len(gm) + len(passes) + len(dac)} devices in the schematic")

    # draw the rows
    drawing = Drawing()
    gm_block = gm_row(drawing, gm)
    mirror = mirror_row(drawing, dac)
    logic_n, logic_p = logic_rows(drawing, dac)
    cascode = cascode_rows(drawing, dac)
    arrays = array_rows(drawing, dac)
    passing = pass_row(drawing, passes)
    rows = [gm_block, mirror, logic_n, logic_p, cascode, *arrays, passing]
    # shift the gain row clear of the replica lifts' trunks at the left edge
    gm_block.x = GM_SHIFT
    width = max(row.x + row.width for row in rows)
    resistor = poly_resistor(drawing, "xrbias", dac["xrbias"], width - 3000)
    blocks = rows + [resistor]
    print("ligain_core: " + ", ".join(f"{block.cell.name} {block.width / 1000:.1f} um" for block in blocks))

    # check the drawn sizes against the schematic
    drawn = {}
    for block in blocks:
        for name, amount in block.drawn.items():
            drawn[name] = drawn.get(name, 0) + amount
    for cell in (gm, passes, dac):
        for name, (kind, nets, sizes) in cell.items():
            if "fet" in kind and drawn.get(name) != nm(sizes["w"]):
                raise SystemExit(f"{name}: {drawn.get(name, 0) / 1000} um drawn of {sizes['w']} um")
            if "res_generic_po" in kind and drawn.get(name) != nm(sizes["l"]):
                raise SystemExit(f"{name}: not drawn at its length")

    # stack the rows, nmos below the well
    left, right = -3000, width + 3000
    core = Core(drawing, "ligain_core", left, right)
    items = [("p", "vss"), gm_block, ("p", "vss"), resistor, ("p", "vss"), mirror, ("p", "vss"), logic_n,
             ("p", "vss"), "well", ("n", "vdd"), logic_p, ("n", "vdd")]
    for row in [cascode, *arrays, passing]:
        items += [row, ("n", "vdd")]
    core.stack(items)

    # draw the replica resistors in met4 over the mirror and logic rows
    start, y, ends = 3000, mirror.y + 1000, []
    for name in sorted(gm):
        kind, nets, sizes = gm[name]
        if kind != "sky130_fd_pr__res_generic_m4":
            continue
        if nm(sizes["w"]) != M4_WIDTH:
            raise SystemExit(f"{name}: drawn at w = {M4_WIDTH / 1000} um only")
        first, last, high = meander(drawing, core.top, start, y, nm(sizes["l"]), width - start - 1000)
        ends += [(first, nets[0]), (last, nets[1])]
        y = high + 1000

    # place the trunks, the resistors' ones left of the meanders
    extra = {}
    for (x, y), net in ends:
        extra.setdefault(net, []).extend([y - 300, y + 300])
    fixed = {"vss": left + 1500, "vdd": right - 1500}
    for number, net in enumerate(sorted(extra)):
        fixed[net] = 500 + number * (TRUNK + TRUNK_SPACE)
    plates = [(gm_block.x + stage["left"], PIN[0], gm_block.x + stage["right"], gm_block.y + gm_block.height - 420)
              for stage in gm_block.stages]
    pin = (fixed["vss"] - TRUNK_WIDTH["vss"] // 2, PIN[0], plates[-1][2], PIN[1])
    # m3 over 3 um wide keeps 0.4 um from other m3, so the plates and the pin are blocked with 0.1 um more
    blocked = [{"x": (x1 + x2) / 2, "w": x2 - x1 + 200, "low": y1, "high": y2} for x1, y1, x2, y2 in plates + [pin]]
    trunks = place_trunks(core, set(ports), fixed, extra, blocked)
    core.draw(trunks)

    # return each stage through its own m3 plate straight down to the vss pin along the bottom edge
    for (x1, y1, x2, y2), stage in zip(plates, gm_block.stages):
        drawing.box(core.top, MET3, x1, y1, x2, y2)
        drawing.cuts(core.top, VIA2, x1 + 85, gm_block.y + stage["plate"][1] + 85, x2 - 85, y2 - 65, 200, 200)
    drawing.box(core.top, MET3, *pin)

    # strap the resistor ends to their trunks
    for (x, y), net in ends:
        middle = trunks[net]["x"]
        drawing.box(core.top, MET4, middle - 200, y - 200, x, y + 200)
        drawing.box(core.top, VIA3, middle - 100, y - 100, middle + 100, y + 100)

    # cover the pmos rows with the well
    drawing.box(core.top, NWELL, left - 400, core.well, right + 400, core.height + 400)

    # label the ports on their trunks
    for port in ports:
        if port not in trunks:
            raise SystemExit(f"port {port} has no trunk")
        trunk = trunks[port]
        spot = (trunk["x"], (trunk["low"] + trunk["high"]) // 2)
        if port == "vss":
            spot = ((plates[0][2] + plates[1][0]) // 2, (pin[1] + pin[3]) // 2)
        drawing.label(core.top, MET3_LABEL, port, *spot)

    # metal of the stages' returns and of g1
    paths, fingers = metal_paths(drawing, core, gm_block, trunks, plates, pin)
    for corner in metal.CORNER_FILES:
        unit = metal.units(corner)
        print(f"ligain_core: metal at res {corner}, 27 C: "
              + ", ".join(f"{name} {metal.resistance(pieces, unit):.3f} ohm" for name, pieces in paths.items()))

    # write the GDS and the paths beside it
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    record = {"gds": metal.digest(out), "fingers": fingers, "paths": paths}
    out.with_name(out.stem + "_metal.json").write_text(json.dumps(record, indent=1) + "\n")
    box = core.top.dbbox()
    print(f"ligain_core: {box.width():.1f} x {box.height():.1f} um, {len(trunks)} trunks, wrote {out}")


if __name__ == "__main__":
    main()
