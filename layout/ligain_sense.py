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
STUB = 1000
BUS_LAYERS = ["met2", "met3", "met4"]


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


def main():
    args = arguments("ligain_sense")
    ports, devices = read_block("ligain_sense", args.cells)
    top_net, bottom_net, out_net, ground = ports

    # split the units into the bank and the reference chain
    kinds = {kind for kind, _, _ in devices.values()}
    sizes = {(nm(sizes["w"]), nm(sizes["l"])) for _, _, sizes in devices.values()}
    if kinds != {"sky130_fd_pr__res_generic_po"} or len(sizes) != 1:
        raise SystemExit("ligain_sense: drawn for one size of res_generic_po unit")
    (width, length), = sizes
    bank = sorted((name for name, (_, nets, _) in devices.items() if set(nets) == {top_net, bottom_net}),
                  key=lambda name: int("".join(filter(str.isdigit, name))))
    chain = chain_order({name: device for name, device in devices.items() if name not in bank}, top_net, out_net)
    if (len(bank) + len(chain)) % 2:
        raise SystemExit("ligain_sense: the array needs an even count of units around its centre dummy")
    print(f"ligain_sense: {len(bank)} bank units and {len(chain)} chain units of "
          f"{width / 1000} x {length / 1000} um")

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
    for name, (kind, nets, sizes) in devices.items():
        if drawn.get(name) != (nm(sizes["w"]), nm(sizes["l"])):
            raise SystemExit(f"{name}: not drawn at its size")

    # pads: the bank's heads and the chain's top reach outward to the buses, the chain's other heads inward
    drops, pads = [], []
    for name in bank:
        x, (low, high) = straps[name]
        pads.append(head_pad(drawing, top, x, width, high, True, True))
        pads.append(head_pad(drawing, top, x, width, low, True, False))
        drops.append(x + width // 2)
    inner = {}
    for number, (name, after) in enumerate(chain):
        x, (low, high) = straps[name]
        before = top_net if number == 0 else chain[number - 1][1]
        heads = {True: before, False: after} if number % 2 == 0 else {True: after, False: before}
        for up, net in heads.items():
            outward = net == top_net
            pads.append(head_pad(drawing, top, x, width, high if up else low, outward, up))
            if not outward:
                inner.setdefault(net, []).append((x, up))
    cuts = {count(drawing, top, VIA1, *pad) for pad in pads}
    if len(cuts) != 1:
        raise SystemExit(f"ligain_sense: the heads' pads hold {sorted(cuts)} via1 cuts, where the ratio needs one count")

    # links between chain units over the bodies, and the output's pad lifted to m3 for its pin
    link_squares, reference = 0.0, []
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
        elif net == out_net:
            x = xs[0]
            drawing.box(top, MET3, x, y1, x + width, y2)
            drawing.cuts(top, VIA2, x + 300, y1 + 300, x + width - 300, y2 - 300, 200, 200)
            cuts = count(drawing, top, VIA2, x, y1, x + width, y2)
            reference.append({"name": "reference pin via2", "kind": "via2", "weight": 1 / cuts})
            drawing.pin(top, MET3, out_net, x + width // 2, (y1 + y2) // 2)
        else:
            raise SystemExit(f"{net}: {len(places)} heads on one chain net")
    reference.append({"name": "chain links", "kind": "met2", "weight": link_squares})

    # buses over the heads, from the first unit's edge to the last
    x_low, x_high = min(x for x, _ in straps.values()), max(x for x, _ in straps.values()) + width
    top_bus = (x_low, length + BUS_GAP, x_high, length + BUS_GAP + BUS)
    bottom_bus = (x_low, -BUS_GAP - BUS, x_high, -BUS_GAP)
    bus(drawing, top, *top_bus)
    bus(drawing, top, *bottom_bus)

    # Kelvin taps: the chain's top joins the top bus at its own seat, and the rail's sense stub leaves the
    # bottom bus at the same x. Both buses are fed at the one x where the bus's lift at that seat equals the
    # mean lift of the bank's heads, so the chain's 6 mA on the buses stays out of the comparison. The pins
    # must be met there: pass_out on the top tab, the chain's rail on the bottom tab, and the comparator's rail
    # on the stub.
    tap = straps[chain[0][0]][0] + width // 2

    def error(x):
        mean, lift = metal.bus_weights(drops, x, tap, BUS)
        return abs(mean - lift)

    # search coarse, then fine around the best
    feed = min(range(drops[0] + TAB // 2, tap, 500), key=error)
    feed = min(range(feed - 500, feed + 501, 5), key=error)
    drawing.box(top, MET4, feed - TAB // 2, top_bus[3], feed + TAB // 2, top_bus[3] + TAB // 2)
    drawing.pin(top, MET4, top_net, feed, top_bus[3] + TAB // 4)
    drawing.box(top, MET4, feed - TAB // 2, bottom_bus[1] - TAB // 2, feed + TAB // 2, bottom_bus[1])
    drawing.pin(top, MET4, bottom_net, feed, bottom_bus[1] - TAB // 4)
    drawing.box(top, MET4, tap - STUB // 2, bottom_bus[1] - TAB // 2, tap + STUB // 2, bottom_bus[1])
    drawing.pin(top, MET4, bottom_net, tap, bottom_bus[1] - TAB // 2 + STUB // 2)

    # tap the substrate to vss below the bottom tabs
    strip = tap_strip(drawing, top, x_low, x_high, bottom_bus[1] - TAB // 2 - 1500)
    drawing.pin(top, MET3, ground, (strip[0] + strip[2]) // 2, (strip[1] + strip[3]) // 2)

    # Path model: every bank unit carries the same share of the chain current, since 2525 ohm dwarfs the
    # metal. Each unit meets its bus or link through the same pad and via1 cuts at both heads, so those belong
    # to the unit and keep the ratio. A bus's three layers count in parallel, joined every micron. The
    # comparison reads each bus at its tap against the mean of the bank's heads on it: a bus segment counts
    # its squares times the share beyond it squared toward the mean, less its squares times that share when it
    # lies between feed and tap. The bottom bus mirrors the top. The chain's links and its pin's via2 carry
    # 20 uA and count divided by the ratio. The buses' own drop, under 2 mV each, moves the shares by about
    # 2%, and the chain's 20 uA on the top bus is 0.3% of its current; this first-order model leaves both out.
    paths = {}
    for side in ("top", "bottom"):
        mean, lift = metal.bus_weights(drops, feed, tap, BUS)
        paths[f"{side}_mean"] = [{"name": f"{side} bus to the heads' mean", "kind": BUS_LAYERS, "weight": mean}]
        paths[f"{side}_tap"] = [{"name": f"{side} bus to the tap", "kind": BUS_LAYERS, "weight": lift}]
    paths["reference"] = reference
    for corner in metal.CORNER_FILES:
        unit = metal.units(corner)
        total = sum(metal.resistance(paths[f"{side}_mean"], unit) - metal.resistance(paths[f"{side}_tap"], unit)
                    for side in ("top", "bottom")) - metal.resistance(reference, unit) / (len(bank) * len(chain))
        print(f"ligain_sense: metal in the comparison at res {corner}, 27 C: {total * 1000:.3f} mohm")

    out = pathlib.Path(args.out)
    print(f"ligain_sense: feed at {feed / 1000:.3f} um, taps at {tap / 1000:.3f} um")
    drawing.write(top, out, args.png)
    record = {"gds": metal.digest(out), "units": {"bank": len(bank), "chain": len(chain)},
              "ratio": len(bank) * len(chain), "paths": paths}
    out.with_name(out.stem + "_metal.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
