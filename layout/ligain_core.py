# ligain_core layout

import json
import math
import pathlib
import re

import klayout.db as db

import metal
from devices import *

CASCODE_FINGER = 16000
STAGE_GAP = 3600
# vss_rf pin bar below the first tap strip, 4 um tall for both stages' return at 125 C
PIN = (-3550, 450)
LIFT_EDGE = 100
LIFT_STRAP = 400
# gain drains' m1, as wide as the spacing to the two-column sources allows
DRAIN_STRAP = 320
SUBSTRATE_CUT = (81, 53)
M4_RESISTOR = "sky130_fd_pr__res_generic_m4"

# Straps of the nets that carry the chain, pass and supply currents, sized for the kit's current density at 125 C
TRACK_WIDTH = {"vdd": 800, "vss": 800, "pass_out": 4400, "d1": 600, "d2": 600, "g1": 800,
               ("gm_row", "d1", "up"): 4400, ("gm_row", "d2", "up"): 4400,
               ("gm_row", "xgm/vrep1", "up"): 1280, ("gm_row", "xgm/vrep2", "up"): 1280,
               ("cascode_row", "vrep", "up"): 1400, ("cascode_row", "xdac/yf", "up"): 800,
               ("cascode_row", "xdac/y4", "up"): 800, ("pass_row", "vdd", "up"): 8000}
TRUNK_WIDTH = {"vdd": 4000, "vss": 2000, "vss_rf": 1000, "pass_out": 4000, "d1": 2400, "d2": 2400, "g1": 1000,
               "vrep": 800, "xgm/vrep1": 800, "xgm/vrep2": 800, "xdac/yf": 800, "xdac/y4": 800, "xdac/y3": 800}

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
        chosen["wide"] = {"vss_rf"}
        chosen["straps"] = {gm[name][1][0]: DRAIN_STRAP for name in (main, replica)}
    return made


def mirrored(islands):
    for chosen in islands:
        for key in ("gates", "regions", "names", "shares", "ends"):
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
    sources = sorted(x for x, net in block.up if net == "vss_rf")
    strap = plans[0][0]["strap"]
    for pad, net in block.down:
        if net == "vss_rf":
            left, right = max(x for x in sources if x < pad), min(x for x in sources if x > pad)
            drawing.box(block.cell, MET1, left - STRIP // 2, CONTACT_Y - 145, right + STRIP // 2, strap + 100)

    # sources up through their plate, which the core joins from above
    for stage in block.stages:
        for chosen in stage["islands"]:
            for net, x, half in zip(chosen["regions"], chosen["centres"], chosen["halves"]):
                if net == "vss_rf":
                    drawing.cuts(block.cell, VIA1, x - half + 60, strap + 85, x + half - 60, block.height - 85,
                                 150, 170)
        stage["plate"] = (stage["left"], strap, stage["right"], block.height)
        drawing.box(block.cell, MET2, *stage["plate"])
    block.up = [(x, net) for x, net in block.up if net != "vss_rf"]
    block.down = [(x, net) for x, net in block.down if net != "vss_rf"]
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


def metal_paths(drawing, core, gm_block, trunks, plates, pin):
    """Pieces of metal and cuts from each stage's sources to the vss_rf pin, and from the g1 port to stage 1's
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


def return_pieces(drawing, core, gm_block, plates, pin, currents):
    """Current-density pieces of each stage's return: every source region's strap, mcons and via1 cuts into its
    m2 plate, the plate's via2 cuts and both plates, each with the current that the stage returns, and the pin bar
    between the plates with both stages' current, as a return joined at one end of the pin would draw it."""
    cell, pieces, total = gm_block.cell, [], 0.0
    for number, (stage, plate) in enumerate(zip(gm_block.stages, plates), 1):
        name, returned = f"stage{number}", 0.0
        for chosen in stage["islands"]:
            for net, x, half in zip(chosen["regions"], chosen["centres"], chosen["halves"]):
                terminal = gm_block.terminals.get((x, net))
                if net != "vss_rf" or terminal is None:
                    continue
                current = sum(share * currents[device] for device, share in terminal["shares"])
                returned += current
                cuts = count(drawing, cell, VIA1, x - half, stage["plate"][1], x + half, gm_block.height)
                where = f"{name} source at {(gm_block.x + x) / 1000:.2f} um"
                pieces += [{"name": f"{where} strap", "kind": "met1", "width": terminal["strap"], "current": current},
                           {"name": f"{where} contacts", "kind": "mcon", "cuts": terminal["mcons"], "current": current},
                           {"name": f"{where} via1", "kind": "via1", "cuts": cuts, "current": current}]
        x1, y1, x2, y2 = plate
        cuts = count(drawing, core.top, VIA2, x1, y1, x2, y2)
        pieces += [{"name": f"{name} m2 plate", "kind": "met2", "width": x2 - x1, "current": returned},
                   {"name": f"{name} plate via2", "kind": "via2", "cuts": cuts, "current": returned},
                   {"name": f"{name} m3 plate", "kind": "met3", "width": x2 - x1, "current": returned}]
        total += returned
    pieces.append({"name": "vss_rf pin bar", "kind": "met3", "width": pin[3] - pin[1], "current": total})
    return pieces


def lift_pieces(gm, ends, joints, trunks, currents):
    """Current-density pieces of the replicas' met4 lifts: each run, each end's strap and via3 pad, and the trunk
    from each lift down to its replica, which carries the replica's whole current."""
    pieces = []
    for ((x, y), net, name), (_, _, cuts) in zip(ends, joints):
        current = currents[name]
        pieces += [{"name": f"{name} end on {net} strap", "kind": "met4", "width": LIFT_STRAP, "current": current},
                   {"name": f"{name} end on {net} via3", "kind": "via3", "cuts": cuts, "current": current}]
        if net == gm[name][1][1]:
            pieces.append({"name": f"{net} trunk below {name}", "kind": "met3", "width": trunks[net]["w"],
                           "current": current})
    for name in sorted({name for _, _, name in ends}):
        pieces.append({"name": f"{name} runs", "kind": "met4", "width": M4_WIDTH, "current": currents[name]})
    return pieces


def main():
    args = arguments("ligain_core")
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
    lifts, edge = {}, LIFT_EDGE
    for net in sorted({net for kind, nets, _ in gm.values() if kind == M4_RESISTOR for net in nets}):
        lifts[net] = edge + TRUNK_WIDTH.get(net, TRUNK) // 2
        edge += TRUNK_WIDTH.get(net, TRUNK) + TRUNK_SPACE
    edge -= TRUNK_SPACE
    gm_block.x = edge + 500
    width = max(row.x + row.width for row in rows)
    resistor = poly_resistor(drawing, "xrbias", dac["xrbias"], width - 3000)
    blocks = rows + [resistor]
    print("ligain_core: " + ", ".join(f"{block.cell.name} {block.width / 1000:.1f} um" for block in blocks))

    # check the drawn sizes against the schematic
    devices = {**gm, **passes, **dac}
    drawn = drawn_widths(blocks, devices)
    for name, (kind, nets, sizes) in devices.items():
        if "res_generic_po" in kind and drawn.get(name) != nm(sizes["l"]):
            raise SystemExit(f"{name}: not drawn at its length")

    # stack the rows, nmos below the well
    left, right = -3000, width + 3000
    core = Stack(drawing, "ligain_core", left, right, TRACK_WIDTH, TRUNK_WIDTH)
    items = [("p", "vss_rf"), gm_block, ("p", "vss_rf"), resistor, ("p", "vss"), mirror, ("p", "vss"), logic_n,
             ("p", "vss"), "well", ("n", "vdd"), logic_p, ("n", "vdd")]
    for row in [cascode, *arrays, passing]:
        items += [row, ("n", "vdd")]
    core.stack(items)

    # draw the replica resistors in met4 over the mirror and logic rows
    start, y, ends = edge + 700, mirror.y + 1000, []
    for name in sorted(gm):
        kind, nets, sizes = gm[name]
        if kind != M4_RESISTOR:
            continue
        if nm(sizes["w"]) != M4_WIDTH:
            raise SystemExit(f"{name}: drawn at w = {M4_WIDTH / 1000} um only")
        first, last, high = meander(drawing, core.top, start, y, nm(sizes["l"]), width - start - 1000)
        ends += [(first, nets[0], name), (last, nets[1], name)]
        y = high + 1000

    # place the trunks, the resistors' ones left of the meanders
    extra = {}
    for (x, y), net, _ in ends:
        extra.setdefault(net, []).extend([y - 500, y + 500])
    plates = [(gm_block.x + stage["left"], PIN[0], gm_block.x + stage["right"], gm_block.y + gm_block.height - 420)
              for stage in gm_block.stages]
    fixed = {"vss": left + 1500, "vdd": right - 2500, "vss_rf": plates[-1][2] + TRUNK_WIDTH["vss_rf"] // 2, **lifts}
    pin = (plates[0][0], PIN[0], plates[-1][2] + TRUNK_WIDTH["vss_rf"], PIN[1])
    # m3 over 3 um wide keeps 0.4 um from other m3, so the plates and the pin are blocked with 0.1 um more
    blocked = [{"x": (x1 + x2) / 2, "w": x2 - x1 + 200, "low": y1, "high": y2} for x1, y1, x2, y2 in plates + [pin]]
    trunks = place_trunks(core, set(ports), fixed, extra, blocked)
    core.draw(trunks)

    # return each stage through its own m3 plate straight down to the vss_rf pin along the bottom edge
    for (x1, y1, x2, y2), stage in zip(plates, gm_block.stages):
        drawing.box(core.top, MET3, x1, y1, x2, y2)
        drawing.cuts(core.top, VIA2, x1 + 85, gm_block.y + stage["plate"][1] + 85, x2 - 85, y2 - 65, 200, 200)
    drawing.box(core.top, MET3, *pin)

    # strap the resistor ends to their trunks, each through a pad of four via3 cuts
    joints = []
    for (x, y), net, name in ends:
        middle, half = trunks[net]["x"], trunks[net]["w"] // 2
        drawing.box(core.top, MET4, middle - half, y - LIFT_STRAP // 2, x, y + LIFT_STRAP // 2)
        drawing.box(core.top, MET4, middle - half, y - half, middle + half, y + half)
        cuts = drawing.cuts(core.top, VIA3, middle - half + 65, y - half + 65, middle + half - 65, y + half - 65,
                            VIA3_CUT, VIA3_SPACE)
        joints.append((name, net, cuts))

    # cover the pmos rows with the well
    drawing.box(core.top, NWELL, left - 400, core.well, right + 400, core.height + 400)

    # Mark the substrate of the gain row and its two vss_rf tap strips as a region of its own, because the
    # extraction would otherwise join vss_rf to vss through the substrate. It ends halfway between the upper
    # vss_rf strip and the resistor row, clear of the wells that Magic grows around the taps.
    upper = max(y for kind, net, y in core.taps if net == "vss_rf")
    drawing.box(core.top, SUBSTRATE_CUT, left - 400, 0, right + 400, upper + TAP_HALF)

    # label the ports on their trunks
    for port in ports:
        if port not in trunks:
            raise SystemExit(f"port {port} has no trunk")
        trunk = trunks[port]
        spot = (trunk["x"], (trunk["low"] + trunk["high"]) // 2)
        if port == "vss_rf":
            spot = ((plates[0][2] + plates[1][0]) // 2, (pin[1] + pin[3]) // 2)
        drawing.label(core.top, MET3_LABEL, port, *spot)

    # metal of the stages' returns and of g1
    paths, fingers = metal_paths(drawing, core, gm_block, trunks, plates, pin)
    for corner in metal.CORNER_FILES:
        unit = metal.units(corner)
        print(f"ligain_core: metal at res {corner}, 27 C: "
              + ", ".join(f"{name} {metal.resistance(pieces, unit):.3f} ohm" for name, pieces in paths.items()))

    # Name the devices whose currents each DC path carries. The density bench simulates those currents and rates
    # the pieces, so the drawing holds no current of its own.
    currents = metal.loads(devices)
    pieces = core.density(currents, set(ports), trunks)
    pieces += return_pieces(drawing, core, gm_block, plates, pin, currents)
    pieces += lift_pieces(gm, ends, joints, trunks, currents)
    print(f"ligain_core: {len(pieces)} current-density pieces")

    # write the GDS and the paths beside it
    out = pathlib.Path(args.out)
    drawing.write(core.top, out, args.png)
    record = {"gds": metal.digest(out), "fingers": fingers, "paths": paths, "transistors": core.transistors(),
              "density": metal.carried(pieces)}
    out.with_name(out.stem + "_metal.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
