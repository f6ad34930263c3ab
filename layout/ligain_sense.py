# ligain_sense layout

import itertools
import json
import pathlib

import klayout.db as db

import metal
from devices import *

PITCH = 4500
END_DUMMIES = 2
BUS = 10000
BUS_GAP = 900
BUS_CUT_SPACE = 800
PAD = 2480
LINK = 5800
TAB = 10000
TAP_PAD = 2000
PIN_INSET = 500
BUS_LAYERS = ["met2", "met3", "met4"]
POLY_UNIT = "sky130_fd_pr__res_generic_po"
MET2_RES = (69, 13)
TAP_LAYERS = {"sky130_fd_pr__res_generic_m2": (MET2, MET2_RES), "sky130_fd_pr__res_generic_m4": (MET4, MET4_RES)}


def chain_order(devices, start, end):
    """The series units from start to end, in order, with the net between each pair."""
    order, net, left = [], start, dict(devices)
    while net != end:
        step = [name for name, (_, nets, _) in left.items() if net in nets]
        if len(step) != 1:
            raise SystemExit(f"ligain_sense: the reference chain branches or breaks at {net}")
        name = step[0]
        nets = left.pop(name)[1]
        net = nets[1] if nets[0] == net else nets[0]
        order.append((name, net))
    if left:
        raise SystemExit(f"ligain_sense: {', '.join(left)} outside both the bank and the chain")
    return order


def chain_seats(count):
    """Offsets of the chain's units from the array's centre: distinct, off the centre, summing to zero, the
    nearest such set with the shortest links."""
    best = None
    for offsets in itertools.combinations([x for x in range(-count - 2, count + 3) if x], count):
        if sum(offsets):
            continue
        for order in itertools.permutations(offsets):
            links = sum(abs(a - b) for a, b in zip(order, order[1:]))
            key = (max(map(abs, order)), links, order)
            if best is None or key < best:
                best = key
    return list(best[2])


def bus(drawing, cell, x1, y1, x2, y2):
    """A strap of m2, m3 and m4 joined by via2 and via3 on a 1 um pitch."""
    for layer in (MET2, MET3, MET4):
        drawing.box(cell, layer, x1, y1, x2, y2)
    for cut in (VIA2, VIA3):
        drawing.cuts(cell, cut, x1 + 300, y1 + 300, x2 - 300, y2 - 300, 200, BUS_CUT_SPACE)


def head_pad(drawing, cell, x, width, strap, outward, up):
    """An m1 pad from a head's strap, PAD long, with via1 cuts near its far end, outward (to a bus) or inward
    (over the body, to a link). Every unit takes one at each head. Returns the pad."""
    x1, y1, x2, y2 = strap
    toward = up == outward
    if toward:
        pad = (x1, y1, x2, y1 + PAD)
        cuts = (x + 220, y1 + 880, x + width - 220, y1 + 2380)
    else:
        pad = (x1, y2 - PAD, x2, y2)
        cuts = (x + 220, y2 - 2380, x + width - 220, y2 - 880)
    drawing.box(cell, MET1, *pad)
    drawing.cuts(cell, VIA1, *cuts, 150, 170)
    return pad


def kelvin_taps(taps, ports):
    """The block's three metal tap resistors by role: the reference chain's on pass_out, and the comparator's and
    the error amplifier's on the rail, each with its sense net and drawn size."""
    top_net, bottom_net, compare_net, amplifier_net = ports[:4]
    found = {}
    for name, (kind, nets, sizes) in taps.items():
        ends = set(nets)
        if ends == {bottom_net, compare_net}:
            role, layer = "compare", MET4
        elif ends == {bottom_net, amplifier_net}:
            role, layer = "amplifier", MET4
        elif top_net in ends and len(ends) == 2 and not (ends - {top_net}) & set(ports):
            role, layer = "reference", MET2
        else:
            raise SystemExit(f"{name}: joins {' and '.join(nets)}, which is none of the block's Kelvin taps")
        if role in found:
            raise SystemExit(f"{name}: a second {role} tap")
        if TAP_LAYERS.get(kind, (None,))[0] != layer:
            raise SystemExit(f"{name}: the {role} tap is drawn as {'met2' if layer == MET2 else 'met4'}, not {kind}")
        sense = (ends - {top_net, bottom_net}).pop()
        found[role] = {"name": name, "layers": TAP_LAYERS[kind], "sense": sense, "w": nm(sizes["w"]),
                       "l": nm(sizes["l"])}
    missing = {"reference", "compare", "amplifier"} - found.keys()
    if missing:
        raise SystemExit(f"ligain_sense: no {' or '.join(sorted(missing))} tap in the schematic")
    return found


def kelvin_strip(drawing, cell, tap, x, edge, direction):
    """A tap's marked strip centred on x, from a force edge at y = edge, running up (1) or down (-1) for the
    tap's length. Returns the y of its far end."""
    far = edge + direction * tap["l"]
    for layer in tap["layers"]:
        drawing.box(cell, layer, x - tap["w"] // 2, edge, x - tap["w"] // 2 + tap["w"], far)
    return far


def stacked_shares(unit):
    """Each bus layer's share of the bus current, by its conductance."""
    total = sum(1 / unit[layer] for layer in BUS_LAYERS)
    return {layer: 1 / unit[layer] / total for layer in BUS_LAYERS}


def whole_cuts(drawing, cell, layer, box):
    """Cuts of a layer that lie wholly inside a box, so that a cut on a border counts for neither side."""
    shapes = db.Region(cell.begin_shapes_rec(drawing.layout.layer(*layer)))
    return shapes.inside(db.Region(db.Box(*box))).count()


def density_pieces(drawing, cell, pads, currents, shares, loads, buses, feed):
    """Current-density pieces of every unit's heads and of both buses and their tabs, each with the load that it
    carries at most. A head carries its unit's current. A bus layer carries its conductance share of the larger
    side's sum at the feed, except m4, which may carry that whole side near the tab where the layers below
    rise to it; the tab and the cuts under it carry both sides. The cuts over a head move the share that
    leaves m2 (or, at the chain's tap, reaches it)."""
    pieces = []

    # heads: m1 pad, contacts and via1 cuts
    for name, drawn in pads.items():
        current = currents[name]
        for pad in drawn:
            where = f"{name} head at y {pad[1] / 1000:.1f} um"
            pieces += [{"name": where, "kind": "met1", "width": pad[2] - pad[0], "current": current},
                       {"name": f"{where} contacts", "kind": "mcon", "cuts": whole_cuts(drawing, cell, MCON, pad),
                        "current": current},
                       {"name": f"{where} via1", "kind": "via1", "cuts": whole_cuts(drawing, cell, VIA1, pad),
                        "current": current}]

    # buses, tabs and the cuts between the bus layers
    for side, (x1, y1, x2, y2) in buses.items():
        larger = metal.larger(sum(current for x, current in loads[side] if x < feed),
                              sum(current for x, current in loads[side] if x >= feed))
        total = sum(current for _, current in loads[side])
        for layer in BUS_LAYERS:
            pieces.append({"name": f"{side} bus {layer}", "kind": layer, "width": y2 - y1,
                           "current": larger if layer == "met4" else shares[layer] * larger})
        footprint = (feed - TAB // 2, y1, feed + TAB // 2, y2)
        pieces += [{"name": f"{side} bus via2 under the tab", "kind": "via2",
                    "cuts": whole_cuts(drawing, cell, VIA2, footprint), "current": shares["met2"] * total},
                   {"name": f"{side} bus via3 under the tab", "kind": "via3",
                    "cuts": whole_cuts(drawing, cell, VIA3, footprint),
                    "current": (shares["met2"] + shares["met3"]) * total},
                   {"name": f"{side} tab", "kind": "met4", "width": TAB, "current": total}]
        for x, current in loads[side]:
            seat = (x - PITCH // 2, y1, x + PITCH // 2, y2)
            where = f"{side} bus at x {x / 1000:.2f} um"
            pieces += [{"name": f"{where} via2", "kind": "via2", "cuts": whole_cuts(drawing, cell, VIA2, seat),
                        "current": (1 - shares["met2"]) * current},
                       {"name": f"{where} via3", "kind": "via3", "cuts": whole_cuts(drawing, cell, VIA3, seat),
                        "current": shares["met4"] * current}]
    return pieces


def main():
    args = arguments("ligain_sense")
    ports, devices = read_block("ligain_sense", args.cells)
    top_net, bottom_net, compare_net, amplifier_net, out_net, ground = ports

    # split the poly units from the metal taps, and the units into the bank and the reference chain
    units = {name: device for name, device in devices.items() if device[0] == POLY_UNIT}
    taps = kelvin_taps({name: device for name, device in devices.items() if name not in units}, ports)
    sizes = {(nm(sizes["w"]), nm(sizes["l"])) for _, _, sizes in units.values()}
    if len(sizes) != 1:
        raise SystemExit("ligain_sense: drawn for one size of res_generic_po unit")
    (width, length), = sizes
    bank = sorted((name for name, (_, nets, _) in units.items() if set(nets) == {top_net, bottom_net}),
                  key=lambda name: int("".join(filter(str.isdigit, name))))
    chain_top = taps["reference"]["sense"]
    chain = chain_order({name: device for name, device in units.items() if name not in bank}, chain_top, out_net)
    if (len(bank) + len(chain)) % 2:
        raise SystemExit("ligain_sense: the array needs an even count of units around its centre dummy")
    print(f"ligain_sense: {len(bank)} bank units and {len(chain)} chain units of "
          f"{width / 1000} x {length / 1000} um, taps {', '.join(tap['name'] for tap in taps.values())}")

    # Matching: one row of vertical bars, so that a gradient along the bars reaches every unit alike. The chain's
    # units sit near the centre at offsets that sum to zero, and the bank fills every other seat, with one dummy
    # at the centre, so that both centroids fall on the centre seat and a gradient across the row cancels to
    # first order. Two dummy bars close each end of the row.
    half = (len(bank) + len(chain)) // 2
    seats = {offset: name for offset, (name, _) in zip(chain_seats(len(chain)), chain)}
    free = iter(bank)
    for offset in range(-half, half + 1):
        if offset and offset not in seats:
            seats[offset] = next(free)
    left = -(half + END_DUMMIES)
    drawing = Drawing()
    top = drawing.cell("ligain_sense")
    straps, drawn = {}, {}
    for offset in range(left, half + END_DUMMIES + 1):
        x = (offset - left) * PITCH
        name = seats.get(offset)
        if name is None:
            # a dummy is plain poly of the same outline, with no marker or contact, so extraction finds no device
            drawing.box(top, POLY, x, -700, x + width, length + 700)
            continue
        straps[name] = (x, poly_bar(drawing, top, x, 0, width, length, vertical=True))

    # check each marked body against the schematic
    marker = db.Region(top.shapes(drawing.layout.layer(*POLY_RES)))
    for name, (x, _) in straps.items():
        body = (marker & db.Region(db.Box(x - 100, -1000, x + width + 100, length + 1000))).bbox()
        drawn[name] = (body.width(), body.height())
    for name, (kind, nets, sizes) in units.items():
        if drawn.get(name) != (nm(sizes["w"]), nm(sizes["l"])):
            raise SystemExit(f"{name}: not drawn at its size")

    # pads: the bank's heads reach outward to the buses, the chain's heads inward to its links and its taps
    drops, pads = [], {name: [] for name in units}
    for name in bank:
        x, (low, high) = straps[name]
        pads[name].append(head_pad(drawing, top, x, width, high, True, True))
        pads[name].append(head_pad(drawing, top, x, width, low, True, False))
        drops.append(x + width // 2)
    inner = {}
    for number, (name, after) in enumerate(chain):
        x, (low, high) = straps[name]
        before = chain_top if number == 0 else chain[number - 1][1]
        heads = {True: before, False: after} if number % 2 == 0 else {True: after, False: before}
        for up, net in heads.items():
            pads[name].append(head_pad(drawing, top, x, width, high if up else low, False, up))
            inner.setdefault(net, []).append((x, up))
    cuts = {count(drawing, top, VIA1, *pad) for drawn_pads in pads.values() for pad in drawn_pads}
    if len(cuts) != 1:
        raise SystemExit(f"ligain_sense: the heads' pads hold {sorted(cuts)} via1 cuts, where the ratio needs one count")

    # buses over the heads, from the first unit's edge to the last
    x_low, x_high = min(x for x, _ in straps.values()), max(x for x, _ in straps.values()) + width
    top_bus = (x_low, length + BUS_GAP, x_high, length + BUS_GAP + BUS)
    bottom_bus = (x_low, -BUS_GAP - BUS, x_high, -BUS_GAP)
    bus(drawing, top, *top_bus)
    bus(drawing, top, *bottom_bus)

    # links between chain units over the bodies, the chain's top lifted to its tap on the top bus, and the
    # output's pad lifted to m3 for its pin
    link_squares, reference, links = 0.0, [], []
    tap = straps[chain[0][0]][0] + width // 2
    for net, places in inner.items():
        ys = {up for _, up in places}
        if len(ys) != 1:
            raise SystemExit(f"{net}: joins a top head to a bottom head")
        up = ys.pop()
        y1, y2 = (length - 200 - LINK, length - 200) if up else (200, 200 + LINK)
        xs = [x for x, _ in places]
        drawing.box(top, MET2, min(xs), y1, max(xs) + width, y2)
        if len(places) == 2:
            link_squares += abs(xs[0] - xs[1]) / LINK
            links.append({"name": f"chain link {net}", "kind": "met2", "width": LINK})
        elif net == chain_top:
            strip = kelvin_strip(drawing, top, taps["reference"], tap, top_bus[1], -1)
            if strip < y2 or not up:
                raise SystemExit(f"{taps['reference']['name']}: does not fit between the chain's top and the bus")
            drawing.box(top, MET2, min(xs), y2, max(xs) + width, strip)
            links.append({"name": f"chain top {net}", "kind": "met2", "width": width})
            links.append({"name": f"{taps['reference']['name']} tap", "kind": "met2", "width": taps["reference"]["w"]})
        elif net == out_net:
            x = xs[0]
            drawing.box(top, MET3, x, y1, x + width, y2)
            drawing.cuts(top, VIA2, x + 300, y1 + 300, x + width - 300, y2 - 300, 200, 200)
            cuts = count(drawing, top, VIA2, x, y1, x + width, y2)
            reference.append({"name": "reference pin via2", "kind": "via2", "weight": 1 / cuts})
            links.append({"name": "reference pin via2", "kind": "via2", "cuts": cuts})
            links.append({"name": "reference pin", "kind": "met3", "width": width})
            drawing.pin(top, MET3, out_net, x + width // 2, (y1 + y2) // 2)
        else:
            raise SystemExit(f"{net}: {len(places)} heads on one chain net")
    reference.append({"name": "chain links", "kind": "met2", "weight": link_squares})
    reference.append({"name": f"{taps['reference']['name']} tap", "kind": "met2",
                      "weight": taps["reference"]["l"] / taps["reference"]["w"]})

    # Kelvin taps: the chain's top reaches the top bus at its own seat through its tap, and the comparator's tap
    # leaves the bottom bus at the same x. Both buses are fed at the one x where the bus's lift at that seat
    # equals the mean lift of the bank's heads, so the chain's 6 mA on the buses stays out of the comparison.
    # The pins must be met there: pass_out on the top tab and the chain's rail on the bottom tab.
    def error(x):
        mean, lift = metal.bus_weights(drops, x, tap, BUS)
        return abs(mean - lift)

    # search coarse, then fine around the best
    feed = min(range(drops[0] + TAB // 2, tap, 500), key=error)
    feed = min(range(feed - 500, feed + 501, 5), key=error)
    drawing.box(top, MET4, feed - TAB // 2, top_bus[3], feed + TAB // 2, top_bus[3] + TAB // 2)
    drawing.pin(top, MET4, top_net, feed, top_bus[3] + TAB // 4)
    tab_low = bottom_bus[1] - TAB // 2
    drawing.box(top, MET4, feed - TAB // 2, tab_low, feed + TAB // 2, bottom_bus[1])
    drawing.pin(top, MET4, bottom_net, feed, tab_low + PIN_INSET)

    # The error amplifier senses on the rail tab's outer edge beside the rail pin, where the route to the coils
    # leaves, so the buses and the tab stay inside its loop. Each rail tap ends in its own m4 pad and pin.
    ends = {}
    for role, x, edge in (("compare", tap, bottom_bus[1]), ("amplifier", feed, tab_low)):
        far = kelvin_strip(drawing, top, taps[role], x, edge, -1)
        drawing.box(top, MET4, x - TAP_PAD // 2, far - TAP_PAD, x + TAP_PAD // 2, far)
        drawing.pin(top, MET4, taps[role]["sense"], x, far - TAP_PAD // 2)
        ends[role] = (x, edge)

    # tap the substrate to vss below the bottom tabs
    strip = tap_strip(drawing, top, x_low, x_high, bottom_bus[1] - TAB // 2 - 1500)
    drawing.pin(top, MET3, ground, (strip[0] + strip[2]) // 2, (strip[1] + strip[3]) // 2)

    # Path model: every bank unit carries the same share of the chain current, since 2525 ohm dwarfs the
    # metal. Each unit meets its bus or link through the same pad and via1 cuts at both heads, so those belong
    # to the unit and keep the ratio. A bus's three layers count in parallel, joined every micron. The
    # comparison reads each bus at its tap against the mean of the bank's heads on it: a bus segment counts
    # its squares times the share beyond it squared toward the mean, less its squares times that share when it
    # lies between feed and tap. The bottom bus mirrors the top. The chain's links, its pin's via2 and its tap
    # carry 20 uA and count divided by the ratio; the comparator's tap carries no current. The buses' own
    # drop, under 2 mV each, moves the shares by about 2%, and the chain's 20 uA on the top bus is 0.3% of its
    # current; this first-order model leaves both out.
    paths = {}
    for side in ("top", "bottom"):
        mean, lift = metal.bus_weights(drops, feed, tap, BUS)
        paths[f"{side}_mean"] = [{"name": f"{side} bus to the heads' mean", "kind": BUS_LAYERS, "weight": mean}]
        paths[f"{side}_tap"] = [{"name": f"{side} bus to the tap", "kind": BUS_LAYERS, "weight": lift}]
    paths["reference"] = reference

    # The rail route to the coils starts at the rail pin, so the amplifier's sense point sees the tab's metal
    # from its tap to the pin. That metal counts at the whole rail current.
    x, edge = ends["amplifier"]
    if not (feed - TAB // 2 <= x <= feed + TAB // 2 and tab_low <= edge <= bottom_bus[1]):
        raise SystemExit(f"{taps['amplifier']['name']}: off the rail tab")
    paths["sense_point"] = [{"name": "rail tab from the amplifier's tap to the rail pin", "kind": ["met4"],
                             "weight": abs(tab_low + PIN_INSET - edge) / TAB}]
    for corner in metal.CORNER_FILES:
        unit = metal.units(corner)
        total = sum(metal.resistance(paths[f"{side}_mean"], unit) - metal.resistance(paths[f"{side}_tap"], unit)
                    for side in ("top", "bottom")) - metal.resistance(reference, unit) / (len(bank) * len(chain))
        print(f"ligain_sense: at res {corner}, 27 C: metal in the comparison {total * 1000:.3f} mohm, "
              f"sense point to the rail pin {metal.resistance(paths['sense_point'], unit) * 1000:.3f} mohm")

    # name what each DC path carries, for the density bench to rate at its simulated currents
    currents = metal.loads(devices)
    missing = [name for name in units if name not in currents]
    if missing:
        raise SystemExit(f"ligain_sense: {', '.join(missing)} not in the schematic")
    chain_load = metal.larger(*(currents[name] for name, _ in chain))
    pieces = density_pieces(drawing, top, pads, currents, stacked_shares(metal.units("low", 125.0)),
                            {"top": [*((x, currents[name]) for x, name in zip(drops, bank)), (tap, chain_load)],
                             "bottom": list(zip(drops, (currents[name] for name in bank)))},
                            {"top": top_bus, "bottom": bottom_bus}, feed)
    pieces += [{**piece, "current": chain_load} for piece in links]

    # The comparator's and the amplifier's taps feed gates only, and count at whatever they carry.
    for tap_device in taps.values():
        if tap_device is not taps["reference"]:
            pieces.append({"name": f"{tap_device['name']} tap", "kind": "met4", "width": tap_device["w"],
                           "current": currents[tap_device["name"]]})
    print(f"ligain_sense: {len(pieces)} current-density pieces")

    # The sense point's printed drop still takes the rail current from the currents record.
    recorded = metal.block_currents("ligain_sense")
    absent = [name for name in bank if name not in recorded]
    if absent:
        raise SystemExit(f"ligain_sense: no current for {', '.join(absent)} in {metal.CURRENTS}")
    rail_ma = sum(recorded[name] for name in bank)

    out = pathlib.Path(args.out)
    print(f"ligain_sense: feed at {feed / 1000:.3f} um, taps at {tap / 1000:.3f} um")
    drawing.write(top, out, args.png)
    record = {"gds": metal.digest(out), "units": {"bank": len(bank), "chain": len(chain), "taps": len(taps)},
              "ratio": len(bank) * len(chain), "rail_ma": rail_ma, "paths": paths,
              "density": metal.carried(pieces),
              "transistors": {}}
    out.with_name(out.stem + "_metal.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
