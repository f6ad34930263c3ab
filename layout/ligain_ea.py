# ligain_ea layout

import pathlib

import metal
from devices import *

PAIR_FINGER, MIRROR_FINGER, STAGE_FINGER = 5000, 2000, 4000
LVT_GAP = 700
EDGE = 1500


def fingers(devices, name, width):
    """How many fingers of the given width make up a device; stops on a remainder."""
    total = nm(devices[name][2]["w"])
    if total % width:
        raise SystemExit(f"{name}: w = {total / 1000} um is no whole number of {width / 1000} um fingers")
    return total // width


def dummy(devices, name, like, net):
    """A finger like one of device like, every terminal on net, which LVS drops."""
    kind, _, sizes = devices[like]
    devices[name] = (kind, [net] * 4, {"w": sizes["w"], "l": sizes["l"]})


def row(drawing, name, items):
    """Islands left to right, each after its own gap, bottoms aligned."""
    block = Block(drawing, name)
    block.height = DIFF_Y + max(chosen["width"] for _, chosen in items) + 200
    x = 0
    for gap, chosen in items:
        x = mos(drawing, block, x + gap, chosen)
    block.width = x
    for finger in [finger for finger in block.drawn if finger.startswith("dummy")]:
        del block.drawn[finger]
    return block


def unit_row(drawing, ea, pair_source):
    """The nbias units side by side on their own diffusions, all with the source on the left, the tail
    unit in the middle of the sinks and a grounded dummy at both ends; the enable switches follow."""
    tail = next(name for name, (kind, nets, _) in ea.items() if "fet" in kind and nets[0] == pair_source)
    bias = ea[tail][1][1]
    sinks = sorted(name for name, (kind, nets, sizes) in ea.items()
                   if name != tail and "fet" in kind and nets[1] == bias and sizes == ea[tail][2])
    dummy(ea, "dummy_unit", tail, "vss")
    order = sinks[:len(sinks) // 2] + [tail] + sinks[len(sinks) // 2:]
    units = [island(ea, [(name, True)]) for name in ["dummy_unit", *order, "dummy_unit"]]
    switches = [name for name, (kind, nets, _) in ea.items()
                if "nfet" in kind and nets[2] == "vss" and nets[0] in (ea[tail][1][2], ea[sinks[0]][1][2])]
    items = [(DIFF_SPACE, chosen) for chosen in units]
    items += [(DIFF_SPACE, island(ea, [(name, True)])) for name in sorted(switches)]
    items[0] = (0, items[0][1])
    return row(drawing, "unit_row", items), sinks, tail


def pair_row(drawing, ea, pair):
    """Input pair in common centroid, ABBA in pairs of fingers around each drain, the tail shared by every
    pair and a dummy tied to the tail at both ends."""
    first, second = pair
    count = fingers(ea, first, PAIR_FINGER)
    if count % 4 or fingers(ea, second, PAIR_FINGER) != count:
        raise SystemExit(f"{first}, {second}: the pair needs equal finger counts in multiples of 4")
    tail = ea[first][1][2]
    dummy(ea, "dummy_pair", first, tail)
    half = [first, second] * (count // 4)
    order = half + half[::-1]
    chosen = [("dummy_pair", True)] + [finger for name in order for finger in ((name, True), (name, False))]
    chosen.append(("dummy_pair", True))
    return row(drawing, "pair_row", [(0, island(ea, chosen, PAIR_FINGER))])


def pmos_row(drawing, ea, diode, mirror, stage, offs):
    """Mirror interdigitated ABBA around the shared vdd source with a dummy on its own diffusion at both
    ends, then the second stage's device in fingers of the schematic's mirror width, then the power-down
    switches clear of the low-Vt implant. The mirror's 2 um fingers cost about 0.6 dB of gain at the fast
    corner against single 4 um devices, and 2 um fingers in the second stage another 0.4 dB."""
    count = fingers(ea, diode, MIRROR_FINGER)
    if count % 2 or fingers(ea, mirror, MIRROR_FINGER) != count:
        raise SystemExit(f"{diode}, {mirror}: the mirror needs equal even finger counts")
    dummy(ea, "dummy_mirror", diode, "vdd")
    ea["dummy_mirror"][2]["w"] = MIRROR_FINGER / 1000
    order = [(diode, False), (mirror, True), (mirror, False), (diode, True)] * (count // 2)
    items = [(0, island(ea, [("dummy_mirror", True)])), (DIFF_SPACE, island(ea, order, MIRROR_FINGER)),
             (DIFF_SPACE, island(ea, [("dummy_mirror", True)]))]
    count = fingers(ea, stage, STAGE_FINGER)
    items.append((DIFF_SPACE, island(ea, [(stage, number % 2 == 0) for number in range(count)], STAGE_FINGER)))
    gap = LVT_GAP
    for name in offs:
        width = nm(ea[name][2]["w"])
        count = max(1, width // MIRROR_FINGER + (width % MIRROR_FINGER > 0))
        items.append((gap, island(ea, [(name, number % 2 == 0) for number in range(count)], width // count)))
        gap = DIFF_SPACE
    return row(drawing, "pmos_row", items)


def main():
    args = arguments("ligain_ea")
    folder = pathlib.Path(args.cells)

    # read the schematic
    ports, ea = read_block("ligain_ea", folder)
    print(f"ligain_ea: {len(ea)} devices in the schematic")

    # find the devices by their place in the circuit
    mosfets = {name: device for name, device in ea.items() if "fet" in device[0]}
    pair = sorted(name for name, (kind, _, _) in mosfets.items() if kind.endswith("nfet_01v8_lvt"))
    loads = {ea[name][1][0] for name in pair}
    diode = next(name for name, (kind, nets, _) in mosfets.items() if nets[0] == nets[1] and nets[0] in loads)
    mirror = next(name for name, (kind, nets, _) in mosfets.items()
                  if name != diode and nets[1] == ea[diode][1][0] and "pfet" in kind)
    cap = next(name for name, (kind, _, _) in ea.items() if "cap_mim" in kind)
    resistor = next(name for name, (kind, _, _) in ea.items() if "res_generic_po" in kind)
    top_net, bottom_net = ea[cap][1]
    out_net = next(net for net in ea[resistor][1] if net != bottom_net)
    stage = next(name for name, (kind, nets, _) in mosfets.items()
                 if "pfet" in kind and nets[1] == top_net and nets[0] == out_net)
    offs = sorted(name for name, (kind, nets, _) in mosfets.items()
                  if "pfet" in kind and name not in (diode, mirror, stage))
    if len(pair) != 2 or bottom_net not in ea[resistor][1]:
        raise SystemExit("ligain_ea: the cell is not the two-stage amplifier that this script draws")

    # draw the rows
    drawing = Drawing()
    units, sinks, tail = unit_row(drawing, ea, ea[pair[0]][1][2])
    pairs = pair_row(drawing, ea, pair)
    pmos = pmos_row(drawing, ea, diode, mirror, stage, offs)
    rows = [units, pairs, pmos]
    width = max(block.width for block in rows)
    for block in (pairs, pmos):
        block.x = width - block.width
    print("ligain_ea: " + ", ".join(f"{block.cell.name} {block.width / 1000:.1f} um" for block in rows))

    # check the drawn sizes against the schematic
    drawn = drawn_widths(rows, mosfets)

    # stack the rows, nmos below the well
    left, right = -EDGE - 1000, width + EDGE
    core = Stack(drawing, "ligain_ea", left, right)
    core.stack([("p", "vss"), units, ("p", "vss"), pairs, ("p", "vss"), "well", ("n", "vdd"), pmos, ("n", "vdd")])
    height = core.height

    # place the Miller cap and the nulling resistor right of the rows, beside the o1 and out trunks
    kind, nets, sizes = ea[resistor]
    bar_width, bar_length = nm(sizes["w"]), nm(sizes["l"])
    kind, nets, sizes = ea[cap]
    plate_w, plate_l = nm(sizes["w"]), nm(sizes["l"])
    bar_x = right + 1500
    plate_x, plate_y = bar_x + bar_width + 2300, snap((height - plate_l) / 2)
    bar_y = snap(plate_y + (plate_l - bar_length) / 2)
    ends = dict(zip(ea[resistor][1], [bar_y - 350, bar_y + bar_length + 350]))
    strap_y = snap(plate_y + plate_l / 2)
    extra = {out_net: [ends[out_net] - 300, ends[out_net] + 300], top_net: [strap_y - 300, strap_y + 300]}

    # run the trunks, supplies at the left, o1 and out at the right
    fixed = {"vss": left + 500, "vdd": left + 1200, top_net: right - 1200, out_net: right - 500}
    trunks = place_trunks(core, set(ports), fixed, extra, [])
    core.draw(trunks)

    # draw the nulling resistor, one end strapped in m2 to the out trunk, the other in m3 to the bottom plate
    currents = metal.loads(ea)
    straps = poly_bar(drawing, core.top, bar_x, bar_y, bar_width, bar_length, vertical=True)
    heads = []
    for net, (x1, y1, x2, y2), away in zip(ea[resistor][1], straps, (-1, 1)):
        centre_x, centre_y = snap((x1 + x2) / 2), snap((y1 + y2) / 2)
        drawing.box(core.top, VIA1, centre_x - 75, centre_y - 75, centre_x + 75, centre_y + 75)
        where = f"{resistor} {net} head"
        contacts = count(drawing, core.top, MCON, x1, y1, x2, y2)
        heads += [{"name": f"{where} contacts", "kind": "mcon", "cuts": contacts},
                  {"name": f"{where} strap", "kind": "met1", "width": y2 - y1},
                  {"name": f"{where} via1", "kind": "via1", "cuts": 1},
                  {"name": f"{where} m2 strap", "kind": "met2", "width": 400},
                  {"name": f"{where} via2", "kind": "via2", "cuts": 1}]
        if net == out_net:
            trunk = trunks[out_net]["x"]
            drawing.box(core.top, MET2, trunk - 200, centre_y - 200, centre_x + 200, centre_y + 200)
            drawing.box(core.top, VIA2, trunk - 100, centre_y - 100, trunk + 100, centre_y + 100)
        else:
            far = centre_y + away * 900
            drawing.box(core.top, MET2, centre_x - 200, centre_y - away * 200, centre_x + 200, far)
            drawing.box(core.top, VIA2, centre_x - 100, far - away * 500, centre_x + 100, far - away * 300)
            drawing.box(core.top, MET3, centre_x - 200, far - away * 600, plate_x, far)
            heads.append({"name": f"{where} m3 strap", "kind": "met3", "width": 600})
            if not plate_y < min(far, far - away * 600) < plate_y + plate_l:
                raise SystemExit(f"{resistor}: its {net} end misses the plate")

    # draw the Miller cap, its top plate strapped in met4 to the o1 trunk
    mim(drawing, core.top, plate_x, plate_y, plate_w, plate_l)
    trunk = trunks[top_net]["x"]
    drawing.box(core.top, VIA3, trunk - 100, strap_y - 100, trunk + 100, strap_y + 100)
    drawing.box(core.top, MET4, trunk - 200, strap_y - 200, plate_x, strap_y + 200)
    drawn[cap] = (plate_w, plate_l)
    if drawn[cap] != (nm(sizes["w"]), nm(sizes["l"])):
        raise SystemExit(f"{cap}: not drawn at its size")

    # cover the pmos row with the well
    drawing.box(core.top, NWELL, left - 400, core.well, right + 400, height + 400)

    # label the ports on their trunks
    core.pins(ports, trunks)

    # name what the DC paths carry, the nulling resistor's heads its own current
    pieces = core.density(currents, ports, trunks)
    pieces += [{**piece, "current": currents[resistor]} for piece in heads]

    # write the GDS and the pieces beside it
    write_rated(drawing, core.top, pieces, core.transistors(), args.out, args.png)


if __name__ == "__main__":
    main()
