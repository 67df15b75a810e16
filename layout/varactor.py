"""Tuning varactor layout."""

import math

import gdstk

from layout import layers
from layout.devices import cuts, label, mosfet, rect, tap, via_stack
from layout.passives import cap_mim_m3_1, res_high_po

# varactor device
FINGERS = 23
FINGER_WIDTH = 5.0
GATE_LENGTH = 0.18
SD_WIDTH = 0.29
DEVICE_LENGTH = FINGERS * (GATE_LENGTH + SD_WIDTH) + SD_WIDTH

# Each level holds one device in every column, all on one gate node. The levels run
# in ABBA order, so both sides share one centroid.
LEVEL_SIDES = "pnnppnnppnnp"
COLUMN_X = (0.0, 14.7, 27.0, 41.7)
ARRAY_WIDTH = COLUMN_X[-1] + DEVICE_LENGTH
LEVEL_PITCH = 7.27
TAP_HEIGHT = 0.41
TAP_BELOW = 1.34
TUNE_STRAP = (2.1, 2.9)
TUNE_LINE_WIDTH = 2.0

# capacitors, capm side in um
COUPLING_SIDE = 16.0
COUPLING_COLUMNS = 2
COUPLING_ROWS = 3
BIAS_SIDE = 31.0
DECOUPLING_SIDE = 16.1
CAPM_GAP = 1.0

# capacitor row under the substrate row, four slots about the array's centre line
ROW_SIDE = 31.0
ROW_SLOTS = ("tune", "tune", "gbias", "tune")
ROW_TOP = -21.9
ROW_STRAP = (8.0, 10.0)

# resistors
RESISTOR_WIDTH = 0.35
DIVIDER_LENGTH = 39.2
DIVIDER_SEGMENTS = 9
DIVIDER_GBIAS_AFTER = 7
FEED_LENGTH = 1.9
TUNE_FEED_WIDTH = 1.41
TUNE_FEED_LENGTH = 1.0
DIVIDER_PITCH = 0.6

# vertical buses (x0, x1) of the left half, mirrored on the right
GATEP_BUS = (11.6, 12.2)
GATEN_BUS = (13.6, 14.2)
VDD_BUS = (-1.8, -0.8)
GBIAS_BUS = (-3.4, -2.6)

# horizontal wires (y0, y1)
GATEP_STRAP = (87.0, 88.0)
GATEN_STRAP = (89.0, 90.0)
GATE_BRIDGE = (-4.0, -3.0)
TUNE_BAR = (-3.6, -2.6)
TUNE_BAR_END = -12.5
GBIAS_LINE = (-12.4, -11.6)
GBIAS_REACH = (38.0, 40.0)
VSS_ROW = (-20.9, -20.1)

# left side column, mirrored on the right
COUPLING_X = -39.64
COUPLING_Y = 56.96
BIAS_Y = 24.08
DECOUPLING_Y = 6.98
DECOUPLING_DROP = (-12.0, -9.0)
TANK_LANDING = 2.6
TANK_STRAP = (-42.3, -40.1)
VSS_DROP = (-42.38, -40.38)
COUPLING_WIDTH = COUPLING_COLUMNS * (COUPLING_SIDE + CAPM_GAP) - CAPM_GAP
COUPLING_HEIGHT = COUPLING_ROWS * (COUPLING_SIDE + CAPM_GAP) - CAPM_GAP
TOP = COUPLING_Y + COUPLING_HEIGHT + 0.14

# resistor strip
FEED_Y = -10.86
DIVIDER_X = -2.5
DIVIDER_Y = -13.5
TUNE_FEED_X = -8.0


def mirrored(box):
    """A box reflected about the centre line of the varactor array."""
    x0, y0, x1, y1 = box
    return (ARRAY_WIDTH - x1, y0, ARRAY_WIDTH - x0, y1)


def both(box):
    return (box, mirrored(box))


def moved(box, origin):
    x0, y0, x1, y1 = box
    return (origin[0] + x0, origin[1] + y0, origin[0] + x1, origin[1] + y1)


def rotated(box, origin):
    """A part's box after a quarter turn clockwise and a move to origin."""
    x0, y0, x1, y1 = box
    return (origin[0] + y0, origin[1] - x1, origin[0] + y1, origin[1] - x0)


def unit():
    """One varactor with its tune wiring up to a met3 patch."""
    cell = gdstk.Cell("vco_varactor_unit")
    mos = mosfet(cell, 0, 0, FINGER_WIDTH, GATE_LENGTH, groups=(FINGERS,), kind="pfet",
                 ends=("top", "bottom"), sd_width=SD_WIDTH, strip_metal=False)

    # Keep source and drain on li but for a short met1 stub at mid-height. Full-height met1
    # strips and a met2 sheet over the fingers added about 70 fF a side from gate to tune.
    low, high = TUNE_STRAP
    for x0, _, x1, _ in mos.strips:
        middle = (x0 + x1) / 2
        stub = rect(cell, layers.MET1, middle - 0.13, low, middle + 0.13, high)
        cuts(cell, layers.MCON, (middle - 0.085, low + 0.06, middle + 0.085, high - 0.06))
        cuts(cell, layers.VIA1, (stub[0] + 0.055, low + 0.085, stub[2] - 0.055, high - 0.085))
    rect(cell, layers.MET2, 0, low, DEVICE_LENGTH, high)

    # drop to the column's tune line
    left = DEVICE_LENGTH / 2 - TUNE_LINE_WIDTH / 2
    right = left + TUNE_LINE_WIDTH
    rect(cell, layers.MET3, left, low, right, high)
    cuts(cell, layers.VIA2, (left + 0.085, low + 0.085, right - 0.085, high - 0.085))
    return cell, mos


def array(top):
    """Varactor levels with their well taps, gate lines and tune lines; the tap rows' y."""
    cell, mos = unit()
    gate_lines = [mos.gate_metal[end][0] for end in ("bottom", "top")]
    levels = [index * LEVEL_PITCH for index in range(len(LEVEL_SIDES))]

    # place the devices
    for y in levels:
        for x in COLUMN_X:
            top.add(gdstk.Reference(cell, (x, y)))

    # tap the well between levels, out to both vdd buses
    rows = [y - TAP_BELOW for y in levels] + [levels[-1] + LEVEL_PITCH - TAP_BELOW]
    left, right = VDD_BUS[0], ARRAY_WIDTH - VDD_BUS[0]
    for y in rows:
        tap(top, (left, y, right, y + TAP_HEIGHT), kind="n")
        for bus in both((VDD_BUS[0], y, VDD_BUS[1], y + TAP_HEIGHT)):
            cuts(top, layers.VIA1, (bus[0] + 0.085, y + 0.085, bus[2] - 0.085, y + TAP_HEIGHT - 0.085))
    rect(top, layers.NWELL, left - 0.18, rows[0] - 0.18, right + 0.18, rows[-1] + TAP_HEIGHT + 0.18)

    # run each gate line across all columns, tied to its side's two buses
    first = gate_lines[0][0]
    last = COLUMN_X[-1] + gate_lines[0][2]
    for y, side in zip(levels, LEVEL_SIDES):
        x0, x1 = GATEP_BUS if side == "p" else GATEN_BUS
        for line in gate_lines:
            y0, y1 = y + line[1], y + line[3]
            rect(top, layers.MET1, first, y0, last, y1)
            for bus in both((x0, y0, x1, y1)):
                cuts(top, layers.VIA1, (bus[0] + 0.085, y0 + 0.06, bus[2] - 0.085, y1 - 0.06))

    # run the tune lines down the columns to the tune bar
    for x in COLUMN_X:
        middle = x + DEVICE_LENGTH / 2
        half = TUNE_LINE_WIDTH / 2
        rect(top, layers.MET3, middle - half, TUNE_BAR[0], middle + half, levels[-1] + TUNE_STRAP[1])

    # draw the vdd buses, the left one down to the divider
    rect(top, layers.MET2, VDD_BUS[0], DIVIDER_Y - 0.5, VDD_BUS[1], rows[-1] + TAP_HEIGHT)
    rect(top, layers.MET2, *mirrored((VDD_BUS[0], rows[0], VDD_BUS[1], rows[-1] + TAP_HEIGHT)))
    return rows


def gate_wiring(top):
    """Gate buses, their straps and the bridges to the coupling MIMs."""
    array_bottom = -TAP_BELOW - 0.5
    feed_top = FEED_Y + 4.0

    # drop one bus of each side down to its gate feed
    buses = (
        ((GATEP_BUS[0], feed_top, GATEP_BUS[1], GATEP_STRAP[1]), GATEP_STRAP),
        (mirrored((GATEP_BUS[0], array_bottom, GATEP_BUS[1], GATEP_STRAP[1])), GATEP_STRAP),
        ((GATEN_BUS[0], array_bottom, GATEN_BUS[1], GATEN_STRAP[1]), GATEN_STRAP),
        (mirrored((GATEN_BUS[0], feed_top, GATEN_BUS[1], GATEN_STRAP[1])), GATEN_STRAP),
    )
    for bus, strap in buses:
        rect(top, layers.MET2, *bus)
        cuts(top, layers.VIA2, (bus[0] + 0.085, strap[0] + 0.085, bus[2] - 0.085, strap[1] - 0.085))

    # join the buses of each side on met3 over the top
    rect(top, layers.MET3, GATE_BRIDGE[0], GATEP_STRAP[0], ARRAY_WIDTH - GATEP_BUS[0] + 0.2, GATEP_STRAP[1])
    rect(top, layers.MET3, GATEN_BUS[0] - 0.2, GATEN_STRAP[0], ARRAY_WIDTH - GATE_BRIDGE[0], GATEN_STRAP[1])

    # bridge on met4 into the coupling groups' top plates
    inner = COUPLING_X + COUPLING_WIDTH - 1.0
    for strap, flip in ((GATEP_STRAP, lambda box: box), (GATEN_STRAP, mirrored)):
        via_stack(top, flip((GATE_BRIDGE[0], strap[0], GATE_BRIDGE[1], strap[1])), layers.MET3, layers.MET4)
        rect(top, layers.MET4, *flip((inner, strap[0], GATE_BRIDGE[1], strap[1])))


def coupling_group(top, flip):
    """Coupling MIMs on one bottom plate, with the tank strap on the outer edge."""
    part = cap_mim_m3_1(COUPLING_SIDE, COUPLING_SIDE)
    pitch = COUPLING_SIDE + CAPM_GAP
    x0, y0 = COUPLING_X, COUPLING_Y
    x1, y1 = x0 + COUPLING_WIDTH, y0 + COUPLING_HEIGHT

    # place the MIMs
    for column in range(COUPLING_COLUMNS):
        for row in range(COUPLING_ROWS):
            left, bottom = x0 + column * pitch, y0 + row * pitch
            box = flip((left, bottom, left + COUPLING_SIDE, bottom + COUPLING_SIDE))
            top.add(gdstk.Reference(part.cell, (box[0], box[1])))

    # join the plates, and land the tank strap on the bottom one
    plate = flip((x0 - 0.14 - TANK_LANDING, y0 - 0.14, x1 + 0.14, y1 + 0.14))
    strap = flip((TANK_STRAP[0], y0 - 0.04, TANK_STRAP[1], TOP))
    rect(top, layers.MET3, *plate)
    rect(top, layers.MET4, *flip((x0 + 0.075, y0 + 0.075, x1 - 0.075, y1 - 0.075)))
    rect(top, layers.MET4, *strap)
    cuts(top, layers.VIA3, (strap[0] + 0.065, strap[1] + 0.1, strap[2] - 0.065, plate[3] - 0.1))
    return strap


def side_column(top, side):
    """Coupling, gate bias and tune decoupling MIMs of one side; the tank strap."""
    flip = mirrored if side == "n" else (lambda box: box)
    strap = coupling_group(top, flip)
    middle = COUPLING_X + COUPLING_WIDTH / 2

    # place the gate bias MIM and the tune decoupling MIMs
    bias = (middle - BIAS_SIDE / 2, BIAS_Y, middle + BIAS_SIDE / 2, BIAS_Y + BIAS_SIDE)
    left = middle - DECOUPLING_SIDE - CAPM_GAP / 2
    pieces = [(x, DECOUPLING_Y, x + DECOUPLING_SIDE, DECOUPLING_Y + DECOUPLING_SIDE)
              for x in (left, left + DECOUPLING_SIDE + CAPM_GAP)]
    for side_length, box in [(BIAS_SIDE, bias)] + [(DECOUPLING_SIDE, box) for box in pieces]:
        placed = flip(box)
        top.add(gdstk.Reference(cap_mim_m3_1(side_length, side_length).cell, (placed[0], placed[1])))

    # Share one vss bottom plate, widened along the outer edge. A narrow tab from the plate
    # to the drop broke Magic's capm.11 spacing at the MIM's corner.
    right = max(box[2] for box in pieces + [bias])
    rect(top, layers.MET3, *flip((VSS_DROP[0], DECOUPLING_Y - 0.14, right + 0.14, BIAS_Y + BIAS_SIDE + 0.14)))
    drop = flip((VSS_DROP[0], VSS_ROW[0], VSS_DROP[1], DECOUPLING_Y))
    rect(top, layers.MET3, *drop)
    via_stack(top, (drop[0], VSS_ROW[0], drop[2], VSS_ROW[1]), layers.MET1, layers.MET3)

    # reach from the gate bias top plate to the channel bus
    rect(top, layers.MET4, *flip((bias[2] - 1.0, GBIAS_REACH[0], GBIAS_BUS[1] + 0.1, GBIAS_REACH[1])))
    via_stack(top, flip((GBIAS_BUS[0] - 0.1, GBIAS_REACH[0], GBIAS_BUS[1] + 0.1, GBIAS_REACH[1])), layers.MET2, layers.MET4)

    # drop the decoupling top plates to the tune bar
    plate = (left + 0.075, DECOUPLING_Y + 0.075, pieces[1][2] - 0.075, DECOUPLING_Y + DECOUPLING_SIDE - 0.075)
    rect(top, layers.MET4, *flip(plate))
    rect(top, layers.MET4, *flip((DECOUPLING_DROP[0], TUNE_BAR[0], DECOUPLING_DROP[1], DECOUPLING_Y + 1.0)))
    via_stack(top, flip((DECOUPLING_DROP[0], TUNE_BAR[0], DECOUPLING_DROP[1], TUNE_BAR[1])), layers.MET3, layers.MET4)
    return strap


def resistors(top):
    """Gate bias divider, gate feeds and tune feed over a substrate row; the vtune and vss wires."""
    feed = res_high_po(RESISTOR_WIDTH, FEED_LENGTH)
    tune_feed = res_high_po(TUNE_FEED_WIDTH, TUNE_FEED_LENGTH)
    segment = res_high_po(RESISTOR_WIDTH, DIVIDER_LENGTH)

    # place the gate feeds under a gatep and a gaten bus, the tune feed under the left column
    feeds = {}
    for name, x, part, width in (("gatep", sum(GATEP_BUS) / 2, feed, RESISTOR_WIDTH),
                                 ("gaten", ARRAY_WIDTH - sum(GATEN_BUS) / 2, feed, RESISTOR_WIDTH),
                                 ("tune", TUNE_FEED_X, tune_feed, TUNE_FEED_WIDTH)):
        origin = (x - width / 2, FEED_Y)
        top.add(gdstk.Reference(part.cell, origin))
        feeds[name] = {port: moved(box, origin) for port, box in part.ports.items()}

    # tie the gate feeds to their bus above and to the gate bias line below
    for name in ("gatep", "gaten"):
        upper, lower = feeds[name]["r1"], feeds[name]["r0"]
        cuts(top, layers.VIA1, (upper[0] + 0.055, upper[1] + 0.085, upper[2] - 0.055, upper[3] - 0.085))
        centre = (lower[0] + lower[2]) / 2
        rect(top, layers.MET1, lower[0], GBIAS_LINE[0], lower[2], lower[3])
        via_stack(top, (centre - 0.3, GBIAS_LINE[0], centre + 0.3, GBIAS_LINE[1]), layers.MET1, layers.MET3)

    # tie the tune feed to the tune bar, and take vtune out to the left edge
    upper, lower = feeds["tune"]["r1"], feeds["tune"]["r0"]
    centre = (upper[0] + upper[2]) / 2
    rect(top, layers.MET1, upper[0], upper[1], upper[2], TUNE_BAR[1])
    via_stack(top, (centre - 0.3, TUNE_BAR[0], centre + 0.3, TUNE_BAR[1]), layers.MET1, layers.MET3)
    vtune = (VSS_DROP[0], lower[1] + 0.4, lower[2], lower[1] + 0.9)
    rect(top, layers.MET1, *vtune)

    # stack the divider segments with their bodies along x
    pads = []
    for index in range(DIVIDER_SEGMENTS):
        origin = (DIVIDER_X, DIVIDER_Y - index * DIVIDER_PITCH)
        top.add(gdstk.Reference(segment.cell, origin, rotation=-math.pi / 2))
        pads.append({port: rotated(box, origin) for port, box in segment.ports.items()})

    # join the segments in series at alternate ends
    for index in range(DIVIDER_SEGMENTS - 1):
        end = "r1" if index % 2 == 0 else "r0"
        upper, lower = pads[index][end], pads[index + 1][end]
        rect(top, layers.MET1, upper[0], lower[1], upper[2], upper[3])

    # feed vdd in at the first segment
    first = pads[0]["r0"]
    cuts(top, layers.VIA1, (VDD_BUS[0] + 0.085, first[1] + 0.07, VDD_BUS[1] - 0.085, first[3] - 0.07))

    # take gate bias up from the seventh joint
    joint = pads[DIVIDER_GBIAS_AFTER - 1]["r1"]
    below = pads[DIVIDER_GBIAS_AFTER]["r1"]
    riser = (joint[0] + 0.4, below[1], joint[0] + 1.0, GBIAS_LINE[1])
    rect(top, layers.MET2, *riser)
    cuts(top, layers.VIA1, (riser[0] + 0.085, below[1] + 0.07, riser[2] - 0.085, joint[3] - 0.07))
    cuts(top, layers.VIA2, (riser[0] + 0.085, GBIAS_LINE[0] + 0.085, riser[2] - 0.085, GBIAS_LINE[1] - 0.085))

    # drop the last segment to the substrate row
    last = pads[-1]["r1"]
    rect(top, layers.MET1, last[0] + 0.4, VSS_ROW[1] - 0.1, last[0] + 1.0, last[3])

    # run the gate bias line between the channel buses
    rect(top, layers.MET3, GBIAS_BUS[0], GBIAS_LINE[0], ARRAY_WIDTH - GBIAS_BUS[0], GBIAS_LINE[1])
    for bus in both((GBIAS_BUS[0], GBIAS_LINE[0], GBIAS_BUS[1], GBIAS_REACH[1])):
        rect(top, layers.MET2, *bus)
        cuts(top, layers.VIA2, (bus[0] + 0.085, GBIAS_LINE[0] + 0.085, bus[2] - 0.085, GBIAS_LINE[1] - 0.085))

    # tap the substrate under the resistor bodies
    row = (VSS_DROP[0], VSS_ROW[0], ARRAY_WIDTH - VSS_DROP[0], VSS_ROW[1])
    tap(top, row, kind="p")
    return vtune, row


def capacitor_row(top):
    """Tune and gate bias MIMs on one vss bottom plate under the substrate row."""
    part = cap_mim_m3_1(ROW_SIDE, ROW_SIDE)
    pitch = ROW_SIDE + CAPM_GAP
    first = ARRAY_WIDTH / 2 - len(ROW_SLOTS) / 2 * pitch + CAPM_GAP / 2
    bottom = ROW_TOP - ROW_SIDE

    # place the MIMs
    slots = []
    for index, net in enumerate(ROW_SLOTS):
        left = first + index * pitch
        top.add(gdstk.Reference(part.cell, (left, bottom)))
        slots.append((net, (left, bottom, left + ROW_SIDE, ROW_TOP)))

    # share one bottom plate, joined to the substrate row along its length
    rect(top, layers.MET3, VSS_DROP[0], bottom - 0.14, ARRAY_WIDTH - VSS_DROP[0], VSS_ROW[1])
    for x in (slots[1][1][0], slots[2][1][2] - 2.0):
        via_stack(top, (x, VSS_ROW[0], x + 2.0, VSS_ROW[1]), layers.MET1, layers.MET3)

    # The outer slots reach the tune bar by the decoupling drops, the inner ones by their own straps.
    reach = ROW_TOP - 1.0
    for index, (net, box) in enumerate(slots):
        flip = mirrored if box[0] > ARRAY_WIDTH / 2 else (lambda box: box)
        if index in (0, len(slots) - 1):
            if net != "tune":
                raise ValueError("the outer slots of the capacitor row sit under the tune drops")
            rect(top, layers.MET4, *flip((DECOUPLING_DROP[0], reach, DECOUPLING_DROP[1], TUNE_BAR[1])))
            continue
        line = TUNE_BAR if net == "tune" else GBIAS_LINE
        strap = flip((ROW_STRAP[0], reach, ROW_STRAP[1], line[1]))
        rect(top, layers.MET4, *strap)
        via_stack(top, (strap[0], line[0], strap[2], line[1]), layers.MET3, layers.MET4)


def pin(top, metal, name, box):
    label(top, metal, name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, box)


def draw():
    top = gdstk.Cell("vco_varactor")
    rows = array(top)
    gate_wiring(top)
    tankp = side_column(top, "p")
    tankn = side_column(top, "n")

    # run the tune bar under the array to both decoupling pairs
    rect(top, layers.MET3, TUNE_BAR_END, TUNE_BAR[0], ARRAY_WIDTH - TUNE_BAR_END, TUNE_BAR[1])
    vtune, row = resistors(top)
    capacitor_row(top)

    # label the ports
    for name, strap in (("tankp", tankp), ("tankn", tankn)):
        pin(top, layers.MET4, name, (strap[0], TOP - 2.0, strap[2], TOP))
    pin(top, layers.MET2, "vdd", (VDD_BUS[0], rows[-1], VDD_BUS[1], rows[-1] + TAP_HEIGHT))
    pin(top, layers.MET1, "vss", (row[0], row[1], row[0] + 2.0, row[3]))
    pin(top, layers.MET1, "vtune", (vtune[0], vtune[1], vtune[0] + 1.0, vtune[3]))

    # label the inner nets that the block bench probes
    label(top, layers.MET3, "gatep", GATE_BRIDGE[0] + 0.5, sum(GATEP_STRAP) / 2)
    label(top, layers.MET3, "gaten", ARRAY_WIDTH - GATE_BRIDGE[0] - 0.5, sum(GATEN_STRAP) / 2)
    label(top, layers.MET3, "tune", 0.0, sum(TUNE_BAR) / 2)
    return top
