# ligain_decap layout


from devices import *

COLUMNS = 8
PLATE_GAP = 1000
RESISTOR_CLEAR = 3000
PIN_STRIP = 2000


def grid(plates, pitch):
    """Seat the plates row by row, the largest group first, so that each group is one patch of the grid."""
    groups = {}
    for name, (kind, nets, sizes) in plates.items():
        groups.setdefault(nets[0], []).append(name)
    seats, number = {}, 0
    for net in sorted(groups, key=lambda net: (-len(groups[net]), net)):
        for name in sorted(groups[net], key=lambda name: int("".join(filter(str.isdigit, name)) or 0)):
            seats[name] = (number % COLUMNS, number // COLUMNS, net)
            number += 1
    return seats


def via_stack(drawing, cell, box):
    """Lift a contacted head from m1 to m4 through full rows of cuts."""
    x1, y1, x2, y2 = box
    for lower, cut, size, space, margin in ((MET1, VIA1, 150, 170, 100), (MET2, VIA2, 200, 200, 100),
                                            (MET3, VIA3, VIA3_CUT, VIA3_SPACE, 100)):
        drawing.box(cell, lower, x1, y1, x2, y2)
        drawing.cuts(cell, cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)
    drawing.box(cell, MET4, x1, y1, x2, y2)


def main():
    args = arguments("ligain_decap")
    ports, devices = read_block("ligain_decap", args.cells)
    plates, resistors = passives("ligain_decap", devices)
    sizes = {(nm(sizes["w"]), nm(sizes["l"])) for _, _, sizes in plates.values()}
    bottoms = {nets[1] for _, nets, _ in plates.values()}
    if len(sizes) != 1 or len(bottoms) != 1 or len(resistors) != 1:
        raise SystemExit("ligain_decap: drawn for one plate size, one bottom net and one damping resistor")
    (width, length), = sizes
    bottom, = bottoms
    print(f"ligain_decap: {len(plates)} plates of {width / 1000} x {length / 1000} um, {len(resistors)} resistor")

    # seat the plates; each top net gets one met4 sheet over its plates and the gaps between them
    drawing = Drawing()
    top = drawing.cell("ligain_decap")
    pitch_x, pitch_y = width + PLATE_GAP, length + PLATE_GAP
    seats = grid(plates, pitch_x)
    taken = {(column, row): net for column, row, net in seats.values()}
    for name, (column, row, net) in seats.items():
        x, y = column * pitch_x, row * pitch_y
        mim(drawing, top, x, y, width, length, pitch=1000)
        right = taken.get((column + 1, row)) == net
        up = taken.get((column, row + 1)) == net
        if right:
            drawing.box(top, MET4, x + width, y, x + pitch_x, y + length)
        if up:
            drawing.box(top, MET4, x, y + length, x + width, y + pitch_y)
        if right and up and taken.get((column + 1, row + 1)) == net:
            drawing.box(top, MET4, x + width, y + length, x + pitch_x, y + pitch_y)
    columns = min(COLUMNS, len(seats))
    rows = max(row for _, row, _ in seats.values()) + 1
    right_edge = (columns - 1) * pitch_x + width

    # join the bottom plates into one met3 sheet with a strip below for the pin, the substrate tapped under it
    drawing.box(top, MET3, -CAPM_METAL3, -CAPM_METAL3 - PIN_STRIP, right_edge + CAPM_METAL3,
                (rows - 1) * pitch_y + length + CAPM_METAL3)
    tap_strip(drawing, top, -CAPM_METAL3, right_edge + CAPM_METAL3, -CAPM_METAL3 - PIN_STRIP // 2)

    # damping resistor beside the two top rows, its ends lifted to the sheets of the nets on either side
    name, (kind, nets, sizes) = next(iter(resistors.items()))
    lowest = {net: min(row for column, row, seat in seats.values() if seat == net and column == columns - 1)
              for net in nets}
    lower, upper = sorted(nets, key=lambda net: lowest[net])
    if lowest[upper] != lowest[lower] + 1:
        raise SystemExit(f"{name}: its two nets do not meet at the right edge")
    gap = lowest[upper] * pitch_y - PLATE_GAP // 2
    r_width, r_length = nm(sizes["w"]), nm(sizes["l"])
    x0 = right_edge + RESISTOR_CLEAR
    poly_bar(drawing, top, x0, gap - r_length // 2, r_width, r_length, vertical=True)
    ends = [(x0, gap - r_length // 2 - 700, x0 + r_width, gap - r_length // 2),
            (x0, gap + r_length // 2, x0 + r_width, gap + r_length // 2 + 700)]
    for (x1, y1, x2, y2), net, reach in zip(ends, (lower, upper), (-2000, 2000)):
        via_stack(drawing, top, (x1, y1, x2, y2))
        low, high = (y1 + reach, y2) if reach < 0 else (y1, y2 + reach)
        drawing.box(top, MET4, right_edge - 500, low, x2, high)

    # label the ports
    for port in ports:
        if port == bottom:
            drawing.pin(top, MET3, port, right_edge // 2, -CAPM_METAL3 - PIN_STRIP // 2)
            continue
        spots = sorted((row, column) for column, row, net in seats.values()
                       if net == port and taken.get((column + 1, row)) == port)
        if not spots:
            raise SystemExit(f"port {port} has no plate")
        row, column = spots[0]
        drawing.pin(top, MET4, port, column * pitch_x + width + PLATE_GAP // 2, row * pitch_y + length // 2)

    drawing.write(top, args.out, args.png)


if __name__ == "__main__":
    main()
