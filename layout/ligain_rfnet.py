# ligain_rfnet layout

import statistics

import klayout.db as db

from devices import *

PLATE_GAP = 4000
LAND = 2500
BAND_GAP = 3000
SNAKE_RUN = 30000
SNAKE_GAP = 3000
DROP = 3000
TRACK_W, TRACK_GAP = 2000, 600
TAP_Y = -3000
LANE_GAP = 3000
ORDER = ["xcin", "xct1", "xcshunt", "xct2", "xcout", "xcgate"]
GROUND = "vss_rf"
SUBSTRATE_MARGIN = 2000

# The network carries no DC current but the few microamperes that the feedback resistors pass between the coils'
# drops (13.5 uA at most at code 31, layout/dc_currents.json), so it has no current-density row.


def main():
    args = arguments("ligain_rfnet")
    ports, devices = read_block("ligain_rfnet", args.cells)
    plates, resistors = passives("ligain_rfnet", devices)
    print(f"ligain_rfnet: {len(plates)} MIM plates, {len(resistors)} poly resistors")
    drawing = Drawing()
    top = drawing.cell("ligain_rfnet")

    # place the plates in signal order, their tops aligned, each with a met3 landing above its bottom plate,
    # so that every drop from the channel is short and each net stays local
    drops, x, spans = [], 0, {}
    order = [name for name in ORDER if name in plates] + sorted(set(plates) - set(ORDER))
    ceiling = max(nm(plates[name][2]["l"]) for name in order)
    highest = ceiling + LAND
    for name in order:
        kind, (upper, lower), sizes = plates[name]
        width, length = nm(sizes["w"]), nm(sizes["l"])
        mim(drawing, top, x, ceiling - length, width, length)
        drawing.box(top, MET3, x - CAPM_METAL3, ceiling, x + width + CAPM_METAL3, highest)
        drops.append({"net": upper, "layer": MET4, "x": snap(x + 0.27 * width), "end": ceiling - 1000})
        drops.append({"net": lower, "layer": MET3, "x": snap(x + 0.73 * width), "end": ceiling + LAND // 2,
                      "bottom": ceiling - length})
        for net in (upper, lower):
            spans.setdefault(net, []).append(x + width // 2)
        x += width + PLATE_GAP
    right = x - PLATE_GAP

    # tap the substrate under the row and tie it to the plates whose bottom is the RF ground
    tap = tap_strip(drawing, top, -CAPM_METAL3, right + CAPM_METAL3, TAP_Y)
    grounded = [drop for drop in drops if drop["net"] == GROUND and drop["layer"] == MET3]
    if not grounded:
        raise SystemExit(f"ligain_rfnet: no plate with its bottom on {GROUND}")
    for drop in grounded:
        drawing.box(top, MET3, drop["x"] - DROP // 2, tap[3] - 100, drop["x"] + DROP // 2, drop["bottom"])

    # each resistor as a snake above the plates of its two nets, both ends rising to the channel
    risers, band, cursor = [], highest + BAND_GAP, 0
    snakes = []
    wanted = sorted(resistors, key=lambda name: statistics.mean(
        statistics.mean(spans.get(net, [0])) for net in resistors[name][1]))
    for name in wanted:
        block = poly_resistor(drawing, name, resistors[name], SNAKE_RUN)
        if block.drawn.get(name) != nm(resistors[name][2]["l"]):
            raise SystemExit(f"{name}: not drawn at its length")
        goal = statistics.mean(statistics.mean(spans.get(net, [0])) for net in resistors[name][1])
        x = max(cursor, snap(goal - block.width / 2))
        top.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(x, band)))
        risers += [{"net": net, "x": x + spot, "from": band + block.height} for spot, net in block.up]
        snakes.append(block)
        cursor = x + block.width + SNAKE_GAP
    channel = band + max(block.height for block in snakes) + 1000

    # one m2 track a net, packed into lanes so that tracks of two nets run side by side as little as possible
    places = {}
    for item in drops + risers:
        places.setdefault(item["net"], []).append(item["x"])
    missing = [port for port in ports if port not in places]
    if missing:
        raise SystemExit(f"ports with nothing to join: {' '.join(missing)}")
    tracks, lanes = {}, []
    for net in sorted(places, key=lambda net: min(places[net])):
        low, high = min(places[net]) - DROP, max(places[net]) + DROP
        lane = next((number for number, end in enumerate(lanes) if end + LANE_GAP <= low), len(lanes))
        if lane == len(lanes):
            lanes.append(high)
        lanes[lane] = high
        y = channel + lane * (TRACK_W + TRACK_GAP)
        tracks[net] = (low, y, high, y + TRACK_W)
        drawing.box(top, MET2, *tracks[net])

    # drop from each track to its plates in m3 or m4, and rise to it from the snakes' ends in m1
    for drop in drops:
        x1, y1, x2, y2 = tracks[drop["net"]]
        left, right_side = drop["x"] - DROP // 2, drop["x"] + DROP // 2
        drawing.box(top, MET3, left, y1, right_side, y2)
        drawing.cuts(top, VIA2, left + 100, y1 + 100, right_side - 100, y2 - 100, 200, 200)
        if drop["layer"] == MET4:
            drawing.cuts(top, VIA3, left + 100, y1 + 100, right_side - 100, y2 - 100, VIA3_CUT, VIA3_SPACE)
        drawing.box(top, drop["layer"], left, drop["end"], right_side, y2)
    for riser in risers:
        x1, y1, x2, y2 = tracks[riser["net"]]
        middle = (y1 + y2) // 2
        drawing.box(top, MET1, riser["x"] - STRIP // 2, riser["from"] - 200, riser["x"] + STRIP // 2, middle + 160)
        drawing.box(top, VIA1, riser["x"] - 75, middle - 75, riser["x"] + 75, middle + 75)

    # label the ports on their tracks
    for port in ports:
        x1, y1, x2, y2 = tracks[port]
        drawing.pin(top, MET2, port, (x1 + x2) // 2, (y1 + y2) // 2)

    # Mark the whole block's substrate as a region of its own, tapped to the RF ground, so that an extraction of
    # a level above keeps it apart from the substrate that vss taps.
    box = top.bbox()
    drawing.box(top, SUBCUT, box.left - SUBSTRATE_MARGIN, box.bottom - SUBSTRATE_MARGIN, box.right + SUBSTRATE_MARGIN,
                box.top + SUBSTRATE_MARGIN)

    drawing.write(top, args.out, args.png)


if __name__ == "__main__":
    main()
