"""Band bank layout."""

import gdstk

from layout import layers
from layout.devices import cuts, label, mosfet, rect, tap, via_stack
from layout.passives import RESISTOR_SPACE, cap_mim_m3_1, placed, res_high_po

# unit
UNIT_MIM_SIDE = 6.3
SWITCH_FINGER_WIDTH = 6.0
SWITCH_FINGERS = 3
SWITCH_LENGTH = 0.15
SWITCH_SD_WIDTH = 0.29
UNIT_RESISTOR_LENGTH = 120
UNIT_RESISTOR_SEGMENTS = 12

# fixed capacitance
FIXED_MIM_COUNT = 2
FIXED_MIM_SIDE = 3.97

# bias generator of one bit
DIVIDER_LENGTH = 360
DIVIDER_SEGMENTS = 18
PULL_LENGTH = 21
GATE_FEED_LENGTH = 19
GATE_SHUNT_LENGTH = 361
GATE_SHUNT_SEGMENTS = 20
PULL_WIDTH = 1.0
BIAS_MIM_SIDE = 15.8

RESISTOR_WIDTH = 0.35
BITS = 4

# floorplan, upward from the axis
COLUMN_PITCH = max(8.0, UNIT_MIM_SIDE + 1.7)
FIXED_PITCH = FIXED_MIM_SIDE + 1.03
STRIP_CONTACT = 1.0
SWITCH_TOP = SWITCH_FINGER_WIDTH / 2
SWITCH_HALF = (SWITCH_FINGERS * (SWITCH_LENGTH + SWITCH_SD_WIDTH) + SWITCH_SD_WIDTH) / 2 - 0.015
GATE_RISER = (SWITCH_HALF + 0.46, SWITCH_HALF + 0.76)
VSS_LINE = (SWITCH_TOP + 0.85, SWITCH_TOP + 1.25)
JOIN_LOW = SWITCH_TOP + 1.5
JOIN_HIGH = SWITCH_TOP + 2.1
MIM_LOW = SWITCH_TOP + 3.5
MIM_HIGH = MIM_LOW + UNIT_MIM_SIDE
TANK_BUS = (MIM_HIGH + 0.5, MIM_HIGH + 3.5)
BUS_LOW = MIM_HIGH + 0.5
BUS_PITCH = 0.6
BUS_WIDTH = 0.3
JOG = (BUS_LOW + 4.9, BUS_LOW + 5.3)
UNIT_RESISTOR_LOW = BUS_LOW + 5.7
PULL_TOP = -1.6
BIT_LINES = {"a": (-2.4, -2.0), "b": (-1.6, -1.2)}
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.4
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4


def bit_of_column(index):
    """Bit of unit column index (0 to 14): 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, centred on bit 0."""
    position = index + 1
    zeros = 0
    while position % 2 == 0:
        position //= 2
        zeros += 1
    return BITS - 1 - zeros


def bus_line(net, bit):
    """Bus band line, counted from the axis: the gates, then the biases."""
    y0 = BUS_LOW + ((0 if net == "gate" else BITS) + bit) * BUS_PITCH
    return (y0, y0 + BUS_WIDTH)


# cut, its size and spacing, and its least enclosure by both metals on the narrow and the long side
CONTACTS = {
    (layers.LI, layers.MET1): (layers.MCON, 0.17, 0.19, 0.03, 0.06),
    (layers.MET1, layers.MET2): (layers.VIA1, 0.15, 0.17, 0.055, 0.085),
    (layers.MET2, layers.MET3): (layers.VIA2, 0.2, 0.2, 0.065, 0.085),
    (layers.MET3, layers.MET4): (layers.VIA3, 0.2, 0.2, 0.065, 0.09),
}


def contact(cell, box, lower=layers.MET1, upper=layers.MET2):
    """Both metals over a box and a row of cuts between them, enclosed as the narrow side allows."""
    cut, size, space, side, end = CONTACTS[(lower, upper)]
    x0, y0, x1, y1 = box
    inset_x, inset_y = (side, end) if x1 - x0 < y1 - y0 else (end, side)
    rect(cell, lower, *box)
    rect(cell, upper, *box)
    if cuts(cell, cut, (x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y), size, space) is None:
        raise ValueError(f"no {cut} fits in {box}")
    return box


def via1(cell, x, y0, y1, width=0.29):
    """A met1 to met2 contact of given width centred on x, spanning y0 to y1."""
    return contact(cell, (x - width / 2, y0, x + width / 2, y1))


def unit_half(bit, gate_bar):
    """One side of a unit column, above the axis: MIM, risers, resistor and their contacts."""
    cell = gdstk.Cell(f"vco_bank_unit_half_b{bit}")

    # place the MIM and bring its top plate down to the switch node
    mim = cap_mim_m3_1(UNIT_MIM_SIDE, UNIT_MIM_SIDE)
    origin = (-UNIT_MIM_SIDE / 2, MIM_LOW)
    cell.add(gdstk.Reference(mim.cell, origin))
    top = placed(mim, *origin)["top"]
    via_stack(cell, (-SWITCH_HALF, JOIN_LOW, SWITCH_HALF, JOIN_HIGH), layers.MET2, layers.MET4)
    rect(cell, layers.MET4, -SWITCH_HALF, JOIN_LOW, SWITCH_HALF, top[1] + 0.5)

    # run the gate up to its bus line
    gate_low, gate_high = gate_bar
    riser = (GATE_RISER[0] + GATE_RISER[1]) / 2
    rect(cell, layers.MET1, 0.3, gate_low, riser + 0.2, gate_high)
    line = bus_line("gate", bit)
    via1(cell, riser, gate_low, gate_high, 0.4)
    rect(cell, layers.MET2, GATE_RISER[0], gate_low, GATE_RISER[1], line[1])
    via1(cell, riser, line[0] - 0.05, line[1] + 0.05, 0.3)

    # place the bias resistor, its implants merged with the next column's
    resistor = res_high_po(RESISTOR_WIDTH, UNIT_RESISTOR_LENGTH, UNIT_RESISTOR_SEGMENTS)
    span = (UNIT_RESISTOR_SEGMENTS - 1) * (RESISTOR_WIDTH + RESISTOR_SPACE) + RESISTOR_WIDTH
    origin = (-span / 2, UNIT_RESISTOR_LOW)
    cell.add(gdstk.Reference(resistor.cell, origin))
    ports = placed(resistor, *origin)
    implant = ports["implant"]
    for layer in (layers.RPM, layers.PSDM, layers.NPC):
        rect(cell, layer, -COLUMN_PITCH / 2, implant[1], COLUMN_PITCH / 2, implant[3])

    # tie the switch node to the resistor
    r0 = ports["r0"]
    middle = (r0[0] + r0[2]) / 2
    rect(cell, layers.MET2, -SWITCH_HALF, JOIN_LOW, 0.3 - SWITCH_HALF, JOG[1])
    rect(cell, layers.MET2, r0[0], JOG[0], 0.3 - SWITCH_HALF, JOG[1])
    rect(cell, layers.MET2, r0[0], JOG[0], r0[2], r0[1] + 0.6)
    via1(cell, middle, r0[1], r0[1] + 0.6)

    # tie the resistor to the bias line
    r1 = ports["r1"]
    middle = (r1[0] + r1[2]) / 2
    line = bus_line("bias", bit)
    via1(cell, middle, r1[1], r1[1] + 0.6)
    rect(cell, layers.MET2, r1[0], line[0], r1[2], r1[1] + 0.6)
    via1(cell, middle, line[0] - 0.05, line[1] + 0.05, 0.29)
    return cell


def unit_column(bit):
    """One LSB unit: switch on the axis, with the tankp side above and the tankn side below."""
    cell = gdstk.Cell(f"vco_bank_unit_b{bit}")

    # draw the switch, strips a b a b
    width = SWITCH_FINGERS * (SWITCH_LENGTH + SWITCH_SD_WIDTH) + SWITCH_SD_WIDTH
    mos = mosfet(cell, -width / 2, -SWITCH_TOP, SWITCH_FINGER_WIDTH, SWITCH_LENGTH, groups=(SWITCH_FINGERS,),
                 kind="nfet", ends=("top", "bottom"), sd_width=SWITCH_SD_WIDTH)
    bar = mos.gate_metal["top"][0]
    gate_bar = (bar[1] - 0.055, bar[3] + 0.055)

    # Contact each strip to met2 at its outer end only, a upward and b downward. Full-length met2
    # beside the other node's met1 would add about 2 fF from a to b, which counts twice when off.
    for index, strip in enumerate(mos.strip_metal):
        x0, y0, x1, y1 = strip
        if index % 2 == 0:
            contact(cell, (x0, y1 - STRIP_CONTACT, x1, y1))
            rect(cell, layers.MET2, x0, y1 - STRIP_CONTACT, x1, JOIN_HIGH)
        else:
            contact(cell, (x0, y0, x1, y0 + STRIP_CONTACT))
            rect(cell, layers.MET2, x0, -JOIN_HIGH, x1, y0 + STRIP_CONTACT)

    # tie the substrate to the vss lines
    for x in (-COLUMN_PITCH / 2, COLUMN_PITCH / 2 - 0.41):
        tap(cell, (x, -SWITCH_TOP, x + 0.41, SWITCH_TOP))
        rect(cell, layers.MET1, x, -VSS_LINE[1], x + 0.41, VSS_LINE[1])
    for sign in (1, -1):
        rect(cell, layers.MET1, -COLUMN_PITCH / 2, sign * VSS_LINE[0], COLUMN_PITCH / 2, sign * VSS_LINE[1])

    # mirror the tankp side into the tankn side
    half = unit_half(bit, gate_bar)
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, x_reflection=True))
    return cell


def fixed_column(upper, lower):
    """A column of the fixed capacitance: one MIM on each tank sheet, each top plate strapped across."""
    cell = gdstk.Cell("vco_bank_fixed_pair" if upper and lower else "vco_bank_fixed_single")
    mim = cap_mim_m3_1(FIXED_MIM_SIDE, FIXED_MIM_SIDE)
    half = FIXED_MIM_SIDE / 2

    # strap the upper MIM's top plate down to the tankn sheet
    if upper:
        origin = (-half, MIM_LOW)
        cell.add(gdstk.Reference(mim.cell, origin))
        top = placed(mim, *origin)["top"]
        strap = (top[0], 0.7 - MIM_LOW, -0.2, top[1] + 0.5)
        rect(cell, layers.MET4, *strap)
        via_stack(cell, (strap[0], strap[1], strap[2], -1.5), layers.MET3, layers.MET4)

    # strap the lower MIM's top plate up to the tankp sheet
    if lower:
        origin = (-half, -MIM_LOW - FIXED_MIM_SIDE)
        cell.add(gdstk.Reference(mim.cell, origin))
        top = placed(mim, *origin)["top"]
        strap = (0.2, top[3] - 0.5, top[2], MIM_LOW - 0.7)
        rect(cell, layers.MET4, *strap)
        via_stack(cell, (strap[0], 1.5, strap[2], strap[3]), layers.MET3, layers.MET4)

    # extend each sheet under its landing only, so that no strap crosses the other plate
    rect(cell, layers.MET3, 0.1, 1.2, half + 0.115, MIM_LOW)
    rect(cell, layers.MET3, -half - 0.115, -MIM_LOW, -0.1, -1.2)
    return cell


def generator(bit, bias_track, gate_track, vss_track, vdd_track, bit_line):
    """Switch-node bias and gate feed of one bit, resistors upward from y = 0 and tracks below."""
    cell = gdstk.Cell(f"vco_bank_bias_b{bit}")
    pitch = RESISTOR_WIDTH + RESISTOR_SPACE

    # place the strings side by side: divider top and bottom, pull, gate feed and gate shunt
    strings = [
        ("upper", DIVIDER_LENGTH, DIVIDER_SEGMENTS),
        ("lower", DIVIDER_LENGTH, DIVIDER_SEGMENTS),
        ("pull", PULL_LENGTH, 2),
        ("feed", GATE_FEED_LENGTH, 2),
        ("shunt", GATE_SHUNT_LENGTH, GATE_SHUNT_SEGMENTS),
    ]
    ports = {}
    x = 0
    top = 0
    for name, length, segments in strings:
        resistor = res_high_po(RESISTOR_WIDTH, length, segments)
        cell.add(gdstk.Reference(resistor.cell, (x, 0)))
        for port, box in placed(resistor, x, 0).items():
            ports[f"{name}.{port}"] = box
        top = max(top, ports[f"{name}.implant"][3])
        x += segments * pitch
    right = ports["shunt.implant"][2]
    for layer in (layers.RPM, layers.PSDM, layers.NPC):
        rect(cell, layer, ports["upper.implant"][0], -0.2, right, top)

    def centre(port):
        box = ports[port]
        return (box[0] + box[2]) / 2

    def drop(port, track, width=0.29, contacted=True):
        """A met2 drop from a resistor terminal to a track."""
        box = ports[port]
        middle = centre(port)
        if contacted:
            via1(cell, middle, box[1], box[1] + 0.6, width)
        rect(cell, layers.MET2, middle - width / 2, track[0], middle + width / 2, box[1] + 0.6)
        via1(cell, middle, track[0], track[1], width)

    # join neighbouring ends of the same net
    for first, second in (("upper.r1", "lower.r0"), ("feed.r1", "shunt.r0")):
        a, b = ports[first], ports[second]
        rect(cell, layers.MET1, a[0], a[1], b[2], a[3])

    # draw the pull-down nfet under its resistor, gate to the bit
    diff_x = centre("pull.r1") - 0.44 - 0.145
    mos = mosfet(cell, diff_x, PULL_TOP - PULL_WIDTH, PULL_WIDTH, 0.15, groups=(1,), kind="nfet",
                 ends=("bottom",))
    source, drain = mos.strip_metal
    body = tap(cell, (diff_x - 1.0, PULL_TOP - PULL_WIDTH, diff_x - 0.59, PULL_TOP))
    rect(cell, layers.MET1, body[0], body[1], source[2], body[3])
    pull = ports["pull.r1"]
    rect(cell, layers.MET1, drain[0], drain[3] - 0.3, pull[2], drain[3])
    rect(cell, layers.MET1, pull[0], drain[3] - 0.3, pull[2], pull[3])
    gate = mos.gate_metal["bottom"][0]
    feed = ports["feed.r0"]
    bit_x = centre("feed.r0")
    rect(cell, layers.MET1, gate[0], gate[1], bit_x + 0.2, gate[3])
    via1(cell, bit_x, gate[1] - 0.055, gate[3] + 0.055, 0.4)
    rect(cell, layers.MET2, bit_x - 0.145, gate[1] - 0.055, bit_x + 0.145, feed[1] + 0.6)
    via1(cell, bit_x, feed[1], feed[1] + 0.6)

    # tie the divider's foot, the source and the body to vss
    lower = ports["lower.r1"]
    rect(cell, layers.MET1, lower[0], body[3] - 0.4, lower[2], lower[3])
    rect(cell, layers.MET1, lower[0], body[3] - 0.4, body[2], body[3])
    tap_x = (body[0] + body[2]) / 2
    via1(cell, tap_x, body[1], body[3], 0.41)
    rect(cell, layers.MET2, body[0], vss_track[0], body[2], body[3])
    via1(cell, tap_x, vss_track[0], vss_track[1], 0.41)

    # drop the other ends to their tracks
    drop("upper.r0", vdd_track)
    drop("upper.r1", bias_track)
    drop("pull.r0", bias_track)
    drop("shunt.r0", gate_track, contacted=False)
    drop("shunt.r1", vss_track)

    # lay the filter MIM over the divider, bottom plate on vss and top plate on the gate
    mim = cap_mim_m3_1(BIAS_MIM_SIDE, BIAS_MIM_SIDE)
    origin = (3.0, 0.2)
    cell.add(gdstk.Reference(mim.cell, origin))
    plates = placed(mim, *origin)
    stack = (lower[0] - 0.4, lower[1], lower[2], lower[3])
    via_stack(cell, stack, layers.MET1, layers.MET3)
    rect(cell, layers.MET3, plates["bottom"][2] - 0.5, stack[1], stack[2], stack[3])
    feed_end, shunt_start = ports["feed.r1"], ports["shunt.r0"]
    stack = (feed_end[0], feed_end[1], shunt_start[2], feed_end[3])
    via_stack(cell, stack, layers.MET1, layers.MET4)
    rect(cell, layers.MET4, plates["top"][2] - 0.5, stack[1] + 0.2, stack[2], stack[3] - 0.2)

    # lift the bit input to its met3 line
    contact(cell, (bit_x - 0.2, bit_line[0], bit_x + 0.2, bit_line[1]), layers.MET2, layers.MET3)
    return cell, bit_x


def draw():
    """The vco_bank cell: fixed MIMs on the left, 15 unit columns, then the bias generators."""
    cell = gdstk.Cell("vco_bank")
    units = 2 ** BITS - 1
    left = -FIXED_PITCH * ((FIXED_MIM_COUNT + 1) // 2)
    right = units * COLUMN_PITCH

    # place the fixed MIMs, top plates alternating between tankp and tankn
    lower_count = (FIXED_MIM_COUNT + 1) // 2
    upper_count = FIXED_MIM_COUNT // 2
    kinds = {}
    for index in range(lower_count):
        upper = index < upper_count
        if upper not in kinds:
            kinds[upper] = fixed_column(upper, True)
        column = kinds[upper]
        cell.add(gdstk.Reference(column, (left + (index + 0.5) * FIXED_PITCH, 0)))

    # place the units, each bit spread symmetrically about the centre
    columns = {}
    for index in range(units):
        bit = bit_of_column(index)
        if bit not in columns:
            columns[bit] = unit_column(bit)
        cell.add(gdstk.Reference(columns[bit], ((index + 0.5) * COLUMN_PITCH, 0)))

    # draw the tank sheets and their met4 buses
    sheet_low = MIM_LOW - 0.14
    sheet_high = TANK_BUS[1] + 0.15
    for sign, net in ((1, "tankp"), (-1, "tankn")):
        y0, y1 = sorted((sign * sheet_low, sign * sheet_high))
        rect(cell, layers.MET3, left, y0, right, y1)
        y0, y1 = sorted((sign * TANK_BUS[0], sign * TANK_BUS[1]))
        bus = rect(cell, layers.MET4, left, y0, right, y1)
        y0, y1 = sorted((sign * (TANK_BUS[0] + 0.4), sign * (TANK_BUS[1] - 0.4)))
        cuts(cell, layers.VIA3, (left + 0.2, y0, right - 0.2, y1))
        label(cell, layers.MET4, net, left + 1.5, (bus[1] + bus[3]) / 2, bus)

    # order the spine: vss, vdd, then gate and bias of each bit
    spine_left = right + 1.0
    nets = ["vss", "vdd"] + [f"gate{bit}" for bit in range(BITS)] + [f"bias{bit}" for bit in range(BITS)]
    spine = {net: spine_left + index * SPINE_PITCH for index, net in enumerate(nets)}
    spine_right = spine_left + len(nets) * SPINE_PITCH

    # place the generators, two a side, tracks toward the axis
    track_low = 1.2
    tracks = {}
    order = ["vss", "vdd", "bias_a", "gate_a", "bias_b", "gate_b"]
    for index, name in enumerate(order):
        y0 = track_low + index * TRACK_PITCH
        tracks[name] = (y0, y0 + TRACK_WIDTH)
    generator_low = tracks[order[-1]][1] + PULL_WIDTH + 3.4
    generator_left = spine_right + 1.5
    generator_width = 0
    for bit in range(BITS):
        slot = "a" if bit % 2 == 0 else "b"
        shifted = {name: (low - generator_low, high - generator_low) for name, (low, high) in tracks.items()}
        line = BIT_LINES[slot]
        block, bit_x = generator(bit, shifted[f"bias_{slot}"], shifted[f"gate_{slot}"],
                                 shifted["vss"], shifted["vdd"], line)
        if not generator_width:
            generator_width = block.bounding_box()[1][0] + 1.5
        x = generator_left + (bit % 2) * generator_width
        sign = 1 if bit < 2 else -1
        cell.add(gdstk.Reference(block, (x, sign * generator_low), x_reflection=sign < 0))

        # bring the bit input out to the right edge
        edge = generator_left + 2 * generator_width
        y0, y1 = sorted(sign * (generator_low + value) for value in line)
        rect(cell, layers.MET3, x + bit_x - 0.2, y0, edge, y1)
        label(cell, layers.MET3, f"b{bit}", edge - 0.5, (y0 + y1) / 2, (edge - 1.0, y0, edge, y1))
    generator_right = generator_left + 2 * generator_width

    # run the tracks to the spine
    for sign, bits in ((1, (0, 1)), (-1, (2, 3))):
        names = {"vss": "vss", "vdd": "vdd", "bias_a": f"bias{bits[0]}", "gate_a": f"gate{bits[0]}",
                 "bias_b": f"bias{bits[1]}", "gate_b": f"gate{bits[1]}"}
        for name, (low, high) in tracks.items():
            y0, y1 = sorted((sign * low, sign * high))
            x = spine[names[name]]
            rect(cell, layers.MET1, x, y0, generator_right - 1.5, y1)
            via1(cell, x + SPINE_WIDTH / 2, y0, y1, SPINE_WIDTH)

    # run the bus band and the vss lines to the spine
    for sign in (1, -1):
        for bit in range(BITS):
            for net in ("gate", "bias"):
                y0, y1 = sorted(sign * value for value in bus_line(net, bit))
                x = spine[f"{net}{bit}"]
                rect(cell, layers.MET1, 0, y0, x + SPINE_WIDTH, y1)
                via1(cell, x + SPINE_WIDTH / 2, y0, y1, SPINE_WIDTH)
        y0, y1 = sorted(sign * value for value in VSS_LINE)
        rect(cell, layers.MET1, right - COLUMN_PITCH / 2, y0, spine["vss"] + SPINE_WIDTH, y1)
        via1(cell, spine["vss"] + SPINE_WIDTH / 2, y0, y1, SPINE_WIDTH)

    # draw the spine and label the supplies
    reach = bus_line("bias", BITS - 1)[1]
    for net, x in spine.items():
        rect(cell, layers.MET2, x, -reach, x + SPINE_WIDTH, reach)
    for net in ("vdd", "vss"):
        x = spine[net] + SPINE_WIDTH / 2
        label(cell, layers.MET2, net, x, 0, (spine[net], -1.0, spine[net] + SPINE_WIDTH, 1.0))
    return cell
