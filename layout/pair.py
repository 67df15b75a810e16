"""Cross-coupled pair, vco_pair."""

import math

import gdstk

from layout import layers
from layout.devices import SD_WIDTH, cuts, grow, label, mosfet, rect, tap_ring

# devices, per side
FINGER_WIDTH = 6.7
LENGTH = 0.15
FINGERS = 48

# wiring
LANE_HEIGHT = 1.0
GATE_LANE = 1.0
GATE_LANE_GAP = 0.4
BAR_CLEARANCE = 0.75
STUB_WIDTH = 0.4
STRIPE_WIDTH = 1.0
STRIPE_PITCH = 2.0
METAL4_GAP = 0.5
CONNECTOR = (-1.6, -0.6)
RING_GAP = 2.0
RING_CLEARANCE = 1.0
RING_WIDTH = 0.41

# cut enclosures used here (um)
VIA1_INSET = 0.085
VIA2_INSET = 0.085
VIA3_INSET = 0.09


def row_pattern():
    """Device of each two-finger unit along the upper row, ABBA repeated (a is XM1, b is XM2)."""
    # The lower row is the point image of the upper one with the devices exchanged, which
    # needs a palindromic row, so each device has an even number of units in a row.
    if FINGERS % 8:
        raise ValueError(f"{FINGERS} fingers a side: the pair needs a multiple of 8")
    return ["a", "b", "b", "a"] * (FINGERS // 8)


def stripe_grid(width):
    """Slot count each side of the centre and slot pitch of the vertical stripes."""
    reach = width / 2 - STRIPE_WIDTH / 2
    slots = max(1, int(reach // STRIPE_PITCH))
    pitch = min(STRIPE_PITCH, int(reach / slots / 0.005) * 0.005)
    return slots, pitch


def groups_of(pattern):
    """Runs of one device along the row, as (device, first unit, unit count)."""
    runs = []
    for index, device in enumerate(pattern):
        if runs and runs[-1][0] == device:
            runs[-1][2] += 1
        else:
            runs.append([device, index, 1])
    return runs


def stripe_role(slot):
    """Net of the vertical met3 stripe in a slot; the point image of slot k is slot -k."""
    if slot % 2 == 0:
        return "tail"
    sign = 1 if slot > 0 else -1
    return "a" if sign * (1 if abs(slot) % 4 == 1 else -1) > 0 else "b"


def draw_half(cell, width):
    """The upper row and the upper half of every shared wire; the lower half is its point image."""
    row_bottom = GATE_LANE_GAP / 2 + GATE_LANE + BAR_CLEARANCE
    row_top = row_bottom + FINGER_WIDTH
    pattern = row_pattern()
    runs = groups_of(pattern)
    mos = mosfet(cell, 0, row_bottom, FINGER_WIDTH, LENGTH, groups=[1] + [2 * run[2] for run in runs] + [1])

    # drain and source lanes over the row, upper lane for A drains, lower for B drains
    lanes = {
        "a": (row_top - LANE_HEIGHT, row_top),
        "tail": (row_bottom + (FINGER_WIDTH - LANE_HEIGHT) / 2, row_bottom + (FINGER_WIDTH + LANE_HEIGHT) / 2),
        "b": (row_bottom, row_bottom + LANE_HEIGHT),
    }
    for low, high in lanes.values():
        rect(cell, layers.MET2, 0, low, width, high)

    # strips onto their lanes
    roles = ["tail"] * len(mos.strips)
    for unit, device in enumerate(pattern):
        roles[2 + 2 * unit] = device
    for metal, role in zip(mos.strip_metal, roles):
        low, high = lanes[role]
        cuts(cell, layers.VIA1, (metal[0] + 0.055, low + VIA1_INSET, metal[2] - 0.055, high - VIA1_INSET))

    # gate lanes, above the row (A near, B far) and the middle one for A
    top_near = (row_top + BAR_CLEARANCE, row_top + BAR_CLEARANCE + GATE_LANE)
    top_far = (top_near[1] + GATE_LANE_GAP, top_near[1] + GATE_LANE_GAP + GATE_LANE)
    middle = (GATE_LANE_GAP / 2, GATE_LANE_GAP / 2 + GATE_LANE)
    left, right = CONNECTOR[0], width - CONNECTOR[0]
    for low, high in (top_near, top_far, middle):
        rect(cell, layers.MET2, left, low, right, high)

    # gate stubs from the bars to the lanes
    upper_bars = mos.gate_metal["top"][1:-1]
    lower_bars = mos.gate_metal["bottom"][1:-1]
    for run, upper, lower in zip(runs, upper_bars, lower_bars):
        device = run[0]
        stub = min(STUB_WIDTH, upper[2] - upper[0])
        lane = top_near if device == "a" else top_far
        box = rect(cell, layers.MET1, upper[0], upper[1], upper[0] + stub, lane[1])
        via_box = (box[0], lane[0], box[2], lane[1])
        cuts(cell, layers.VIA1, grow(via_box, -VIA1_INSET))
        if device == "a":
            box = rect(cell, layers.MET1, lower[0], middle[0], lower[0] + stub, lower[3])
            cuts(cell, layers.VIA1, grow((box[0], middle[0], box[2], middle[1]), -VIA1_INSET))
        else:
            # B reaches its lane in the lower half; the upper half of the lower row's A stub
            # runs beside it, at the image position
            rect(cell, layers.MET1, lower[0], 0, lower[0] + stub, lower[3])
            box = rect(cell, layers.MET1, lower[2] - stub, 0, lower[2], middle[1])
            cuts(cell, layers.VIA1, grow((box[0], middle[0], box[2], middle[1]), -VIA1_INSET))

    # Each dummy's gate is tied to its outer strip, so gate, source and drain are all on
    # tail and netgen drops the dummy as a shorted device.
    for end in ("top", "bottom"):
        bars = mos.gate_metal[end]
        for bar, strip in ((bars[0], mos.strip_metal[0]), (bars[-1], mos.strip_metal[-1])):
            rect(cell, layers.MET1, strip[0], min(bar[1], strip[1]), strip[2], max(bar[3], strip[3]))

    # gate connectors on met3, A at the left and B at the right
    a_connector = (CONNECTOR[0], 0, CONNECTOR[1], top_near[1])
    b_connector = (width - CONNECTOR[1], 0, width - CONNECTOR[0], top_far[1])
    rect(cell, layers.MET3, *a_connector)
    rect(cell, layers.MET3, *b_connector)
    for lane in (top_near, middle):
        cuts(cell, layers.VIA2, grow((a_connector[0], lane[0], a_connector[2], lane[1]), -VIA2_INSET))
    cuts(cell, layers.VIA2, grow((b_connector[0], top_far[0], b_connector[2], top_far[1]), -VIA2_INSET))

    # drain and tail stripes on met3
    centre = width / 2
    slots, pitch = stripe_grid(width)
    for slot in range(-slots, slots + 1):
        role = stripe_role(slot)
        x0 = centre + slot * pitch - STRIPE_WIDTH / 2
        x1 = x0 + STRIPE_WIDTH
        low, high = lanes[role]
        rect(cell, layers.MET3, x0, 0, x1, high)
        cuts(cell, layers.VIA2, grow((x0, low, x1, high), -VIA2_INSET))
        if role == "a":
            cuts(cell, layers.VIA3, grow((x0, row_bottom, x1, row_top), -VIA3_INSET))

    # A drain bar on met4 over the row
    rect(cell, layers.MET4, centre - slots * pitch - STRIPE_WIDTH / 2, row_bottom,
         centre + slots * pitch + STRIPE_WIDTH / 2, row_top)
    return {"row": (row_bottom, row_top), "top": top_far[1], "lanes": lanes}


def draw():
    """Return the vco_pair cell."""
    cell = gdstk.Cell("vco_pair")
    strip = SD_WIDTH / 1000
    width = (FINGERS + 2) * (LENGTH + strip) + strip
    centre = width / 2

    # upper half and its point image about (centre, 0)
    half = gdstk.Cell("half")
    place = draw_half(half, width)
    for polygon in half.polygons:
        cell.add(polygon.copy())
        image = polygon.copy()
        image.rotate(math.pi, (centre, 0))
        cell.add(image)

    # tail bar on met4 across the middle, with its stripes
    row_bottom, row_top = place["row"]
    slots, pitch = stripe_grid(width)
    tail_bar = (centre - slots * pitch - STRIPE_WIDTH / 2, -row_bottom + METAL4_GAP,
                centre + slots * pitch + STRIPE_WIDTH / 2, row_bottom - METAL4_GAP)
    rect(cell, layers.MET4, *tail_bar)
    for slot in range(-slots, slots + 1):
        if stripe_role(slot) != "tail":
            continue
        x0 = centre + slot * pitch - STRIPE_WIDTH / 2
        cuts(cell, layers.VIA3, grow((x0, tail_bar[1], x0 + STRIPE_WIDTH, tail_bar[3]), -VIA3_INSET))

    # substrate ring
    edge = place["top"] + RING_CLEARANCE
    ring = (-RING_GAP - RING_WIDTH, -edge - RING_WIDTH, width + RING_GAP + RING_WIDTH, edge + RING_WIDTH)
    tap_ring(cell, ring, RING_WIDTH)

    # ports
    bar_left, bar_right = tail_bar[0], tail_bar[2]
    label(cell, layers.MET4, "tankp", centre, (row_bottom + row_top) / 2, (bar_left, row_bottom, bar_right, row_top))
    label(cell, layers.MET4, "tankn", centre, -(row_bottom + row_top) / 2, (bar_left, -row_top, bar_right, -row_bottom))
    label(cell, layers.MET4, "tail", centre, 0, tail_bar)
    label(cell, layers.MET3, "gatep", sum(CONNECTOR) / 2, GATE_LANE,
          (CONNECTOR[0], GATE_LANE - 0.5, CONNECTOR[1], GATE_LANE + 0.5))
    label(cell, layers.MET3, "gaten", width - sum(CONNECTOR) / 2, -GATE_LANE,
          (width - CONNECTOR[1], -GATE_LANE - 0.5, width - CONNECTOR[0], -GATE_LANE + 0.5))
    label(cell, layers.MET1, "vss", ring[0] + RING_WIDTH / 2, 0, (ring[0], -0.5, ring[0] + RING_WIDTH, 0.5))
    return cell
