"""Cascode tail, vco_tail."""

import gdstk

from layout import layers
from layout.devices import SD_WIDTH, cuts, grow, label, mosfet, rect, tap, tap_ring
from layout.passives import CAPM_METAL3_ENCLOSURE, cap_mim_m3_1, res_high_po

# devices as (finger width, length, fingers)
REFERENCE = (7.0, 1.4, 2)
REFERENCE_CASCODE = (2.0, 0.15, 2)
MIRROR = (7.0, 1.4)
CASCODE = (2.0, 0.15)
SENSE = (7.0, 1.4, 1)
PFET_DIODE = (2.0, 0.5, 8)
PFET_CASCODE_BIAS = (2.0, 0.5, 4)
CASCODE_DIODE = (0.5, 1.2, 1)
PFET_NBIAS = (2.0, 0.5, 8)
NBIAS_SWITCH = (2.0, 0.15, 1)
NBIAS_DIODE = (2.5, 0.5, 1)
NBIAS_OFF = (1.0, 0.15, 1)
INVERTER_P = (2.0, 0.15, 1)
INVERTER_N = (1.0, 0.15, 1)
GATE_SWITCH_N = (5.0, 0.15, 2)
GATE_SWITCH_P = (5.0, 0.15, 4)
CASCODE_OFF = (1.0, 0.15, 1)
KICK = (7.0, 1.4, 10)
BIT_INVERTER_P = (2.0, 0.15, 1)
BIT_INVERTER_N = (1.0, 0.15, 1)
BIT_PASS_P = (4.0, 0.15, 1)
BIT_PASS_N = (1.0, 0.15, 1)
BIT_OFF = (1.0, 0.15, 1)
BIT_HOLD = (1.0, 0.15, 1)
BITS = 4

# mirror row, left to right, as (segment, fingers)
# The base and b1 to b3 are split into halves about the reference, each half with its own
# cascode, so that every segment shares the base's centroid. b0 sits beside the reference.
BASE_HALF = 30
MIRROR_ROW = [("base_left", BASE_HALF), ("bit3_left", 8), ("bit2_left", 4), ("bit1_left", 2), ("reference", 2),
              ("bit0", 2), ("bit1_right", 2), ("bit2_right", 4), ("bit3_right", 8), ("base_right", BASE_HALF)]

# passives (um)
HOLD_CAP = (30.0, 30.0)
FILTER_CAP = (7.07, 7.07)
FILTER_RESISTOR = (0.35, 19.0)
FILTER_SEGMENTS = 2
FILTER_ROW = 8
KICK_RESISTOR = (0.35, 9.6)
KICK_SEGMENTS = 2
MIRROR_RESISTOR = (0.35, 2200.0)
MIRROR_SEGMENTS = 88
HOLD_RESISTOR = (0.35, 440.0)
HOLD_SEGMENTS = 22
BIT_FEED_RESISTOR = (0.35, 9.6)
BIT_FEED_SEGMENTS = 2
BIT_SHUNT_RESISTOR = (0.35, 190.0)
BIT_SHUNT_SEGMENTS = 10

# capacitor band under the mirror row, slots as (column, row) from the top left
# The kick device sits in the free slot. The band's hold capacitor reaches the two over the
# gate channel on met4 at the right edge.
BAND_PITCH = 31.2
BAND_X = 0.5
MIRROR_SLOTS = [(1, 0), (2, 0), (0, 1), (1, 1), (2, 1), (3, 1)]
HOLD_SLOT = (3, 0)

# rows and routing
STRIP = SD_WIDTH / 1000
DEVICE_GAP = 0.7
ROW_GAP = 1.6
BUS = (0.3, 1.3)
RAIL = 0.4
RAIL_PITCH = 0.7
STUB = 0.26
RISER = 0.5
RING_CLEARANCE = 1.0
RING_WIDTH = 0.41
CAPM_CLEARANCE = 1.6

# channel rails, bottom up
# The cascode gate and nbias carry tens of mV of ripple at twice the tank frequency, so the
# enable wires keep quiet rails between them and those two: en_b on a neighbour of either
# rippled by 3 mV and lifted the enable inverter's gate-to-drain voltage past 1.98 V.
# The bit wires sit above the enable wires, each bit's bit_b, switch gate and pin side by side for
# the divider's resistors, and the segments' cascode gates sit beside the base's at the bottom.
SEGMENT_GATES = [f"cas_gate{bit}" for bit in range(BITS)]
BIT_RAILS = [f"{net}{bit}" for bit in range(BITS) for net in ("bit_b", "switch_gate", "b")]
GATE_RAILS = ["cas_gate", *SEGMENT_GATES, "cas_bias", "cas_hold", "pbias", "enb_tg", "en_b", "kick", "en", "en_tg", *BIT_RAILS]
DRAIN_RAILS = [*(f"bit_b{bit}" for bit in range(BITS)), "en_b", "vdd", "nbias_feed", "pbias", "cas_bias", "cas_hold",
               "cas_gate", *SEGMENT_GATES, "nbias", "vss"]


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def middle(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def via1(cell, x, y):
    """One via1 with its met1 and met2 landings, centred on (x, y)."""
    rect(cell, layers.VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, layers.MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, layers.MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    rect(cell, layers.VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, layers.MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    rect(cell, layers.MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(cell, x, y):
    rect(cell, layers.VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, layers.MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect(cell, layers.MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def pitch(length):
    return length + STRIP


def span(fingers, length):
    """Diffusion length of a row of fingers."""
    return fingers * pitch(length) + STRIP


def tie(cell, bar, strip):
    """Join a dummy's gate bar to the outer strip beside it, on met1."""
    if bar[1] > strip[3]:
        rect(cell, layers.MET1, strip[0], strip[3], strip[2], bar[3])
    else:
        rect(cell, layers.MET1, strip[0], bar[1], strip[2], strip[1])
    rect(cell, layers.MET1, min(strip[0], bar[0]), bar[1], max(strip[2], bar[2]), bar[3])


def bank(cell, x, y, device, runs, kind, end, split=False):
    """A row of fingers, a dummy at each end, drains given as (net, fingers) runs.

    The fingers share one gate bar, or with split one bar a run. Returns the drawn device
    and the net of each strip, "source" for sources and for the dummies' outer strips, to
    which the dummies' gates are tied.
    """
    finger, length = device[:2]
    fingers = sum(count for _, count in runs)
    groups = (1, *(count for _, count in runs), 1) if split else (1, fingers, 1)
    mos = mosfet(cell, x, y, finger, length, groups=groups, kind=kind, ends=(end,), well=False)
    cover(cell, mos)
    nets = ["source"] * (fingers + 3)
    first = 1
    for net, count in runs:
        if count % 2:
            raise ValueError(f"run of {count} fingers on {net}: runs need an even count")
        for index in range(count // 2):
            nets[first + 1 + 2 * index] = net
        first += count
    bars = mos.gate_metal[end]
    tie(cell, bars[0], mos.strip_metal[0])
    tie(cell, bars[-1], mos.strip_metal[-1])
    return mos, nets


def cover(cell, mos):
    """Run li over the whole contact column of every strip."""
    # Cover the whole column, because for some finger widths (5 um among them) the
    # primitive's mcons reach past the li that it draws over the licons.
    for strip in mos.strips:
        rect(cell, layers.LI, strip[0] + 0.06, strip[1] + 0.06, strip[2] - 0.06, strip[3] - 0.06)


def single(cell, x, y, device, kind, end):
    finger, length, fingers = device
    mos = mosfet(cell, x, y, finger, length, groups=(fingers,), kind=kind, ends=(end,), well=False)
    cover(cell, mos)
    return mos


class Channel:
    """Horizontal met2 rails, one a net, drawn once every connection is known."""

    def __init__(self, nets, bottom):
        self.y = {net: snap(bottom + RAIL / 2 + index * RAIL_PITCH) for index, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}
        self.top = bottom + (len(nets) - 1) * RAIL_PITCH + RAIL

    def touch(self, net, x):
        self.reach[net].append(x)

    def draw(self, cell):
        for net, points in self.reach.items():
            if not points:
                continue
            y = self.y[net]
            rect(cell, layers.MET2, min(points) - 0.3, y - RAIL / 2, max(points) + 0.3, y + RAIL / 2)


def stub(cell, channel, net, x, y):
    """A met1 stub from y on a device to its rail, with a via1 on the rail."""
    rail = channel.y[net]
    far = rail + 0.2 if rail > y else rail - 0.2
    rect(cell, layers.MET1, x - STUB / 2, y, x + STUB / 2, far)
    via1(cell, x, rail)
    channel.touch(net, x)


def riser(cell, x, y0, y1):
    """A met3 riser between two met2 rails, with a via2 at each end."""
    rect(cell, layers.MET3, x - RISER / 2, min(y0, y1) - 0.25, x + RISER / 2, max(y0, y1) + 0.25)
    via2(cell, x, y0)
    via2(cell, x, y1)


def ring_contact(cell, box, top=layers.MET3):
    """Bring a ring side up to met2 or met3 over box, with its vias."""
    rect(cell, layers.MET2, *box)
    cuts(cell, layers.VIA1, grow(box, -0.085))
    if top == layers.MET3:
        rect(cell, layers.MET3, *box)
        cuts(cell, layers.VIA2, grow(box, -0.085))


def moved(box, origin):
    return tuple(snap(value + offset) for value, offset in zip(box, origin * 2))


def join_plates(cell, first, second, top=True):
    """Join two neighbouring capacitors' bottom plates on met3 and, with top, their top plates on met4."""
    rect(cell, layers.MET3, min(first["bottom"][0], second["bottom"][0]), max(first["bottom"][1], second["bottom"][1]),
         max(first["bottom"][2], second["bottom"][2]), min(first["bottom"][3], second["bottom"][3]))
    if not top:
        return
    upper, lower = first["top"], second["top"]
    if upper[1] == lower[1]:
        rect(cell, layers.MET4, upper[2] - 1.0, upper[1] + 5.0, lower[0] + 1.0, upper[1] + 7.0)
    else:
        rect(cell, layers.MET4, upper[0] + 5.0, lower[3] - 1.0, upper[0] + 7.0, upper[1] + 1.0)


def band_under_mirror(cell, iref_y, bars):
    """The mirror gate filter and the kick device under the mirror row.

    Returns where its wires end: the iref pad's x, the kick lane's x and y, the tap's rows,
    the hold capacitor's top plate and the outline of the bottom plates.
    """
    bridge_y = snap(iref_y - 0.8)
    tap_rows = (snap(bridge_y - 1.18), snap(bridge_y - 0.77))
    kick_top = snap(tap_rows[0] - 0.59)
    band_top = snap(kick_top - 0.4)
    wires = {"tap": tap_rows}

    # draw the kick device below the tap
    finger, length, fingers = KICK
    kick_y = snap(kick_top - 0.53 - finger)
    kick = mosfet(cell, BAND_X, kick_y, finger, length, groups=(fingers,), kind="nfet", ends=("top",), well=False)
    cover(cell, kick)
    lane = (kick_y + 0.2, kick_y + finger - 0.2)
    for metal in kick.strip_metal:
        cuts(cell, layers.VIA1, (metal[0] + 0.055, lane[0] + 0.085, metal[2] - 0.055, lane[1] - 0.085))
    kick_x = snap(BAND_X - 1.5)
    rect(cell, layers.MET2, kick_x - 0.25, lane[0], kick.diff[2], lane[1])
    wires["kick_x"], wires["kick_y"] = kick_x, snap((lane[0] + lane[1]) / 2)
    via2(cell, kick_x, wires["kick_y"])
    via3(cell, kick_x, wires["kick_y"])

    # place the capacitors
    cap = cap_mim_m3_1(*HOLD_CAP)
    plates = {}
    for slot in MIRROR_SLOTS + [HOLD_SLOT]:
        origin = (snap(BAND_X + slot[0] * BAND_PITCH), snap(band_top - HOLD_CAP[1] - slot[1] * BAND_PITCH))
        cell.add(gdstk.Reference(cap.cell, origin))
        plates[slot] = {port: moved(box, origin) for port, box in cap.ports.items()}
    for first, second in (((1, 0), (2, 0)), ((1, 0), (1, 1)), ((0, 1), (1, 1)), ((1, 1), (2, 1)), ((2, 1), (3, 1))):
        join_plates(cell, plates[first], plates[second])
    join_plates(cell, plates[(2, 0)], plates[HOLD_SLOT], top=False)
    wires["hold_top"] = plates[HOLD_SLOT]["top"]
    wires["bottom"] = (plates[(0, 1)]["bottom"][0], plates[(0, 1)]["bottom"][1],
                       plates[(3, 1)]["bottom"][2], plates[HOLD_SLOT]["bottom"][3])
    rect(cell, layers.MET3, plates[(0, 1)]["bottom"][0], plates[(0, 1)]["bottom"][3] - 1.0,
         plates[(3, 1)]["bottom"][2], plates[(3, 0)]["bottom"][1] + 1.0)

    # draw the mirror gate resistor under the first two capacitors, its heads up
    resistor = res_high_po(*MIRROR_RESISTOR, segments=MIRROR_SEGMENTS)
    origin = (snap(BAND_X + BAND_PITCH + 1.5), snap(band_top - 0.2))
    cell.add(gdstk.Reference(resistor.cell, origin, x_reflection=True))
    pads = {}
    for port in ("r0", "r1"):
        x0, y0, x1, y1 = resistor.ports[port]
        pads[port] = (snap(origin[0] + x0), snap(origin[1] - y1), snap(origin[0] + x1), snap(origin[1] - y0))

    # run the mirror gate bridge under the bars
    points = []
    for x, top in ((middle(kick.gate_metal["top"][0])[0], kick.gate_metal["top"][0][1]),
                   (middle(pads["r1"])[0], pads["r1"][1])):
        rect(cell, layers.MET1, x - STUB / 2, top, x + STUB / 2, bridge_y + 0.2)
        via1(cell, x, bridge_y)
        points.append(x)
    stack_x = snap(BAND_X + BAND_PITCH - 3.0)
    for bar in bars:
        # keep each via1 clear of the others on the bridge
        for fraction in (0.25, 0.75, 0.5):
            x = snap(bar[0] + fraction * (bar[2] - bar[0]))
            if all(abs(x - other) > 0.7 for other in points + [stack_x, middle(pads["r0"])[0]]):
                break
        else:
            raise ValueError(f"no free place on the bridge for the gate bar at {bar}")
        rect(cell, layers.MET1, x - STUB / 2, bridge_y - 0.2, x + STUB / 2, bar[3])
        via1(cell, x, bridge_y)
        points.append(x)
    via2(cell, stack_x, bridge_y)
    via3(cell, stack_x, bridge_y)
    points.append(stack_x)
    rect(cell, layers.MET2, min(points) - 0.3, bridge_y - RAIL / 2, max(points) + 0.3, bridge_y + RAIL / 2)

    # strap the mirror gate capacitors to the bridge
    first = plates[(1, 0)]["top"]
    rect(cell, layers.MET4, stack_x - 0.25, first[1] + 5.0, stack_x + 0.25, bridge_y + 0.25)
    rect(cell, layers.MET4, stack_x - 0.25, first[1] + 5.0, first[0] + 1.0, first[1] + 5.5)

    # take iref up from the resistor's other end
    x = middle(pads["r0"])[0]
    rect(cell, layers.MET1, x - STUB / 2, pads["r0"][1], x + STUB / 2, iref_y + 0.2)
    via1(cell, x, iref_y)
    wires["iref_x"] = x
    return wires


def segment_gate(segment):
    """The cascode gate net of a mirror segment."""
    return "cas_gate" if segment.startswith("base") else f"cas_gate{segment[3]}"


def clear_of(x, taken, distance):
    return all(abs(x - other) >= distance for other in taken)


def draw():
    """Return the vco_tail cell."""
    cell = gdstk.Cell("vco_tail")

    # check the devices that share a diffusion
    for group in ((MIRROR, REFERENCE[:2]), (PFET_DIODE, PFET_CASCODE_BIAS, PFET_NBIAS)):
        if len({device[:2] for device in group}) > 1:
            raise ValueError(f"devices {group} share a row and need one finger width and length")

    # draw the mirror row
    nbias_diode = single(cell, 0, 0, NBIAS_DIODE, "nfet", "bottom")
    tie(cell, nbias_diode.gate_metal["bottom"][0], nbias_diode.strip_metal[0])
    mirror_x = nbias_diode.diff[2] + DEVICE_GAP
    runs = [("ref_mid" if segment == "reference" else f"mid_{segment}", fingers) for segment, fingers in MIRROR_ROW]
    mirror, mirror_nets = bank(cell, mirror_x, 0, MIRROR, runs, "nfet", "bottom", split=True)
    sense = single(cell, mirror.diff[2] + DEVICE_GAP, 0, SENSE, "nfet", "bottom")
    row_top = MIRROR[0]
    reference_strip = mirror_nets.index("ref_mid")
    reference_x = middle(mirror.strips[reference_strip])[0]

    # find each segment's strips, fingers counted from the left dummy
    segments = []
    first = 1
    for (segment, fingers), (net, _) in zip(MIRROR_ROW, runs):
        segments.append((segment, net, first, fingers))
        first += fingers

    # run vss over the mirror row
    # The lane is open around the reference drain, where the iref riser passes on met2.
    lane = (0.2, row_top - 0.2)
    vss_strips = [metal for metal, net in zip(mirror.strip_metal, mirror_nets) if net == "source"]
    vss_strips += [nbias_diode.strip_metal[1], sense.strip_metal[0]]
    for metal in vss_strips:
        cuts(cell, layers.VIA1, (metal[0] + 0.055, lane[0] + 0.085, metal[2] - 0.055, min(lane[1], metal[3]) - 0.085))
    vss_left = (nbias_diode.strips[1][0], lane[0], reference_x - 0.5, lane[1])
    vss_right = (reference_x + 0.5, lane[0], sense.strips[0][2], lane[1])
    for piece in (vss_left, vss_right):
        rect(cell, layers.MET2, *piece)
        cuts(cell, layers.VIA2, grow(piece, -0.085))
    rect(cell, layers.MET3, vss_left[0], lane[0], vss_right[2], lane[1])

    # place a cascode over each segment
    cascode_y = row_top + ROW_GAP
    cascodes = []
    for segment, net, start, fingers in segments:
        if segment == "reference":
            continue
        centre = (mirror.strips[start][0] + mirror.strips[start + fingers][2]) / 2
        device = (*CASCODE, fingers)
        mos, nets = bank(cell, snap(centre - span(fingers + 2, CASCODE[1]) / 2), cascode_y, device,
                         [("tail", fingers)], "nfet", "top")
        cascodes.append((segment, net, mos, nets))
    reference_cascode_x = snap(reference_x - 2 * pitch(REFERENCE_CASCODE[1]) - STRIP / 2)
    reference_cascode, reference_cascode_nets = bank(cell, reference_cascode_x, cascode_y, REFERENCE_CASCODE,
                                                     [("iref", REFERENCE_CASCODE[2])], "nfet", "top")

    # join each segment's mirror drains to its cascode's sources on met1
    bus = (row_top + BUS[0], row_top + BUS[1])
    for metal, net in zip(mirror.strip_metal, mirror_nets):
        if net != "source":
            rect(cell, layers.MET1, metal[0], metal[3], metal[2], bus[1])
    for mos, nets in [(mos, nets) for _, _, mos, nets in cascodes] + [(reference_cascode, reference_cascode_nets)]:
        for metal, net in zip(mos.strip_metal, nets):
            if net == "source":
                rect(cell, layers.MET1, metal[0], bus[0], metal[2], metal[1])
    for segment, net, mos, _ in cascodes:
        drains = [metal for metal, strip_net in zip(mirror.strip_metal, mirror_nets) if strip_net == net]
        rect(cell, layers.MET1, min(drains[0][0], mos.diff[0]), bus[0], max(drains[-1][2], mos.diff[2]), bus[1])
    rect(cell, layers.MET1, reference_cascode.strip_metal[0][0], bus[0], reference_cascode.strip_metal[-1][2], bus[1])

    # join the cascode drains on met3
    tail_lane = (cascode_y + 0.2, cascode_y + CASCODE[0] - 0.2)
    for _, _, mos, nets in cascodes:
        for metal, net in zip(mos.strip_metal, nets):
            if net == "tail":
                cuts(cell, layers.VIA1, (metal[0] + 0.055, tail_lane[0] + 0.085, metal[2] - 0.055, tail_lane[1] - 0.085))
        piece = (mos.diff[0], tail_lane[0], mos.diff[2], tail_lane[1])
        rect(cell, layers.MET2, *piece)
        cuts(cell, layers.VIA2, grow(piece, -0.085))
    tail_bar = (cascodes[0][2].diff[0], tail_lane[0], cascodes[-1][2].diff[2], tail_lane[1])
    rect(cell, layers.MET3, *tail_bar)

    # drop iref to the reference gate
    bars = mirror.gate_metal["bottom"][1:-1]
    reference_bar = bars[[segment for segment, _ in MIRROR_ROW].index("reference")]
    mirror_bars = [bar for bar in bars if bar is not reference_bar]
    iref_y = snap(reference_bar[1] - 0.5)
    iref_top = middle(reference_cascode.strips[2])[1]
    via1(cell, reference_x, iref_top)
    via1(cell, reference_x, middle(reference_bar)[1])
    rect(cell, layers.MET2, reference_x - 0.2, iref_y - RAIL / 2, reference_x + 0.2, iref_top + 0.13)

    # run iref to the sense gate
    sense_bar = sense.gate_metal["bottom"][0]
    sense_x = middle(sense_bar)[0]
    rect(cell, layers.MET1, sense_x - STUB / 2, iref_y - 0.2, sense_x + STUB / 2, sense_bar[1])
    via1(cell, sense_x, iref_y)

    # draw the capacitor band and its resistor
    band = band_under_mirror(cell, iref_y, mirror_bars)
    iref_rail = (min(reference_x, band["iref_x"]) - 0.2, iref_y - RAIL / 2, sense_x + 0.3, iref_y + RAIL / 2)
    rect(cell, layers.MET2, *iref_rail)

    # strap the cascode gates
    cascode_bar_top = cascodes[0][2].gate_metal["top"][1][3]
    gates = Channel(GATE_RAILS, cascode_bar_top + 0.4)
    for segment, _, mos, _ in cascodes:
        bar = mos.gate_metal["top"][1]
        fractions = (0.1, 0.5, 0.9) if bar[2] - bar[0] > 5.0 else (0.5,)
        for fraction in fractions:
            stub(cell, gates, segment_gate(segment), snap(bar[0] + fraction * (bar[2] - bar[0])), bar[3])
    reference_cascode_bar = reference_cascode.gate_metal["top"][1]
    stub(cell, gates, "cas_bias", middle(reference_cascode_bar)[0], reference_cascode_bar[3])

    # lift the sense drain to pbias
    sense_drain = sense.strip_metal[1]
    sense_drain_x = middle(sense_drain)[0]
    stub(cell, gates, "pbias", sense_drain_x, sense_drain[3])

    # draw the device row
    row_y = snap(gates.top + 0.5 + 0.53)
    placed = []
    x = 1.0
    well_tap = tap(cell, (x, row_y, x + RING_WIDTH, row_y + 2.0), kind="n")
    x = well_tap[2] + 0.8
    pfets, pfet_nets = bank(cell, x, row_y, PFET_DIODE,
                            [("nbias_feed", PFET_NBIAS[2] // 2), ("cas_bias", PFET_CASCODE_BIAS[2] // 2),
                             ("pbias", PFET_DIODE[2]),
                             ("cas_bias", PFET_CASCODE_BIAS[2] // 2), ("nbias_feed", PFET_NBIAS[2] // 2)],
                            "pfet", "bottom")
    placed.append((pfets, ["vdd" if net == "source" else net for net in pfet_nets], "pbias"))

    # add a second well tap
    # Magic's LU.3 wants every p diffusion within 15 um of an n tap.
    x = pfets.diff[2] + 0.8
    well_taps = [well_tap, tap(cell, (x, row_y, x + RING_WIDTH, row_y + 2.0), kind="n")]
    x = well_taps[-1][2] + 1.0
    bit_pfets = [entry for bit in range(BITS) for entry in (
        (BIT_INVERTER_P, "pfet", ["vdd", f"bit_b{bit}"], f"b{bit}"),
        (BIT_PASS_P, "pfet", ["cas_gate", f"cas_gate{bit}"], f"switch_gate{bit}"))]
    bit_nfets = [entry for bit in range(BITS) for entry in (
        (BIT_INVERTER_N, "nfet", ["vss", f"bit_b{bit}"], f"b{bit}"),
        (BIT_OFF, "nfet", ["vss", f"cas_gate{bit}"], f"switch_gate{bit}"),
        (BIT_HOLD, "nfet", ["vss", f"cas_gate{bit}"], "enb_tg"),
        (BIT_PASS_N, "nfet", ["cas_gate", f"cas_gate{bit}"], f"b{bit}"))]
    singles = [
        (NBIAS_SWITCH, "pfet", ["nbias_feed", "nbias"], "enb_tg"),
        (INVERTER_P, "pfet", ["vdd", "en_b"], "en"),
        (GATE_SWITCH_P, "pfet", ["cas_hold", "cas_gate"] * 2 + ["cas_hold"], "enb_tg"),
        *bit_pfets[:4], "tap", *bit_pfets[4:],
        (GATE_SWITCH_N, "nfet", ["cas_hold", "cas_gate", "cas_hold"], "en_tg"),
        (CASCODE_OFF, "nfet", ["vss", "cas_gate"], "enb_tg"),
        (NBIAS_OFF, "nfet", ["vss", "nbias"], "enb_tg"),
        (INVERTER_N, "nfet", ["vss", "en_b"], "en"),
        (CASCODE_DIODE, "nfet", ["vss", "cas_bias"], "cas_bias"),
        *bit_nfets[:8], "tap", *bit_nfets[8:],
    ]
    well_right = None
    substrate_taps = []
    for entry in singles:
        if entry == "tap":
            kind = "p" if well_right is not None else "n"
            box = tap(cell, (x, row_y, x + RING_WIDTH, row_y + 2.0), kind=kind)
            (substrate_taps if kind == "p" else well_taps).append(box)
            x = box[2] + 1.0
            continue
        device, kind, nets, gate = entry
        if kind == "nfet" and well_right is None:
            well_right = x - 1.0 + 0.18
            x = well_right + 0.6
            substrate_taps.append(tap(cell, (x, row_y, x + RING_WIDTH, row_y + 2.0), kind="p"))
            x = substrate_taps[-1][2] + 0.8
        mos = single(cell, x, row_y, device, kind, "bottom")
        placed.append((mos, nets, gate))
        x = mos.diff[2] + 1.0
    row_right = x - 1.0
    rect(cell, layers.NWELL, well_tap[0] - 0.18, row_y - 0.18, well_right, row_y + GATE_SWITCH_P[0] + 0.18)

    # wire the device row
    device_top = row_y + max(entry[0][0] for entry in singles if entry != "tap")
    drains_channel = Channel(DRAIN_RAILS, device_top + 0.5)
    for mos, nets, gate in placed:
        for metal, net in zip(mos.strip_metal, nets):
            stub(cell, drains_channel, net, middle(metal)[0], metal[3])
        bars = mos.gate_metal["bottom"]
        bar = bars[1] if len(bars) == 3 else bars[0]
        stub(cell, gates, gate, middle(bar)[0], bar[1])
    for box in well_taps:
        stub(cell, drains_channel, "vdd", middle(box)[0], box[3])
    for box in substrate_taps:
        stub(cell, drains_channel, "vss", middle(box)[0], box[3])
    nbias_drain = nbias_diode.strip_metal[0]
    stub(cell, drains_channel, "nbias", middle(nbias_drain)[0], nbias_drain[3])

    # join the two channels
    risers = []
    for index, net in enumerate(("cas_gate", "cas_bias", "cas_hold", "pbias", "en_b")):
        risers.append((snap(pfets.diff[0] + 1.5 + index * 1.0), net))
    # The bit nets rise beyond the capacitor rows, clear of their straps.
    filter_pitch = FILTER_CAP[0] + 2.0
    filter_end = pfets.diff[0] + 6.0 + (FILTER_ROW + 0.5) * filter_pitch
    for index, net in enumerate([*SEGMENT_GATES, *(f"bit_b{bit}" for bit in range(BITS))]):
        risers.append((snap(max(row_right, filter_end) + 1.0 + index * 1.0), net))
    for riser_x, net in risers:
        riser(cell, riser_x, gates.y[net], drains_channel.y[net])
        gates.touch(net, riser_x)
        drains_channel.touch(net, riser_x)

    # place the filter resistors and the kick resistor
    resistor_x = snap(risers[-1][0] + 1.6)
    filter_resistor = res_high_po(*FILTER_RESISTOR, segments=FILTER_SEGMENTS)
    kick_resistor = res_high_po(*KICK_RESISTOR, segments=KICK_SEGMENTS)

    def place_resistor(resistor, first, second, x):
        origin = (x, snap(min(gates.y[first], gates.y[second]) - 0.4))
        cell.add(gdstk.Reference(resistor.cell, origin))
        for port, net in (("r0", first), ("r1", second)):
            pad = resistor.ports[port]
            pad_x = snap(origin[0] + (pad[0] + pad[2]) / 2)
            via1(cell, pad_x, gates.y[net])
            gates.touch(net, pad_x)
        return snap(x + resistor.ports["implant"][2] - resistor.ports["implant"][0] + 0.9)

    for first, second, resistor in (("en_b", "enb_tg", filter_resistor), ("en", "en_tg", filter_resistor),
                                    ("en_b", "kick", kick_resistor)):
        resistor_x = place_resistor(resistor, first, second, resistor_x)

    # join the kick rail to the kick device down the left edge
    kick_x = band["kick_x"]
    via2(cell, kick_x, gates.y["kick"])
    via3(cell, kick_x, gates.y["kick"])
    rect(cell, layers.MET4, kick_x - 0.25, band["kick_y"], kick_x + 0.25, gates.y["kick"] + 0.25)
    gates.touch("kick", kick_x)

    # place two hold capacitors over the gate channel, with the hold resistor under them
    # Only met1 and met2 pass under them, and their plates keep 1.2 um from the tail lane's met3.
    hold_cap = cap_mim_m3_1(*HOLD_CAP)
    cap_x = snap(resistor_x + CAPM_CLEARANCE + 0.5)
    cap_y = snap(tail_lane[1] + 1.2 + CAPM_METAL3_ENCLOSURE + 0.1)
    hold_caps = []
    for index in range(2):
        origin = (snap(cap_x + index * BAND_PITCH), cap_y)
        cell.add(gdstk.Reference(hold_cap.cell, origin))
        hold_caps.append({port: moved(box, origin) for port, box in hold_cap.ports.items()})
    join_plates(cell, hold_caps[0], hold_caps[1])
    hold_resistor = res_high_po(*HOLD_RESISTOR, segments=HOLD_SEGMENTS)
    origin = (snap(cap_x + 1.0), snap(gates.y["cas_bias"] - 0.4))
    cell.add(gdstk.Reference(hold_resistor.cell, origin))
    for port, net in (("r0", "cas_bias"), ("r1", "cas_hold")):
        pad = moved(hold_resistor.ports[port], origin)
        pad_x = middle(pad)[0]
        via1(cell, pad_x, gates.y[net])
        gates.touch(net, pad_x)

    # place the bit dividers under them too
    feed_resistor = res_high_po(*BIT_FEED_RESISTOR, segments=BIT_FEED_SEGMENTS)
    shunt_resistor = res_high_po(*BIT_SHUNT_RESISTOR, segments=BIT_SHUNT_SEGMENTS)
    divider_x = snap(origin[0] + hold_resistor.ports["implant"][2] - hold_resistor.ports["implant"][0] + 0.9)
    for bit in range(BITS):
        divider_x = place_resistor(feed_resistor, f"bit_b{bit}", f"switch_gate{bit}", divider_x)
        divider_x = place_resistor(shunt_resistor, f"switch_gate{bit}", f"b{bit}", divider_x)
    if divider_x > cap_x + 2 * BAND_PITCH:
        raise ValueError("the bit dividers reach past the hold capacitors")

    # strap their top plates to cas_hold beside them
    strap_x = snap(cap_x - CAPM_CLEARANCE - 0.25)
    rect(cell, layers.MET4, strap_x - 0.25, gates.y["cas_hold"] - 0.25, strap_x + 0.25, cap_y + 2.0)
    rect(cell, layers.MET4, strap_x - 0.25, cap_y + 1.5, cap_x + 1.0, cap_y + 2.0)
    via3(cell, strap_x, gates.y["cas_hold"])
    via2(cell, strap_x, gates.y["cas_hold"])
    gates.touch("cas_hold", strap_x)
    hold_bottom = hold_caps[1]["bottom"]

    # bring the band's hold capacitor up to the one above it
    lower = band["hold_top"]
    riser_x = snap(lower[2] - 3.0)
    upper = next(caps["top"] for caps in hold_caps if caps["top"][0] + 1.0 < riser_x < caps["top"][2] - 1.0)
    rect(cell, layers.MET4, riser_x - 1.0, lower[3] - 1.0, riser_x + 1.0, upper[1] + 1.0)

    # place the filter and decoupling capacitors in two rows, the upper row's straps between the lower row's plates
    filter_cap = cap_mim_m3_1(*FILTER_CAP)
    filter_y = snap(drains_channel.top + CAPM_CLEARANCE)
    upper_y = snap(filter_y + filter_pitch)
    rows = [("en_tg", "enb_tg", "en", "en_b", *(f"switch_gate{bit}" for bit in range(BITS))),
            (*(f"b{bit}" for bit in range(BITS)), *(f"bit_b{bit}" for bit in range(BITS)))]
    riser_xs = [x for x, _ in risers]
    filter_bottoms = []
    for row, nets in enumerate(rows):
        for index, net in enumerate(nets):
            filter_x = snap(pfets.diff[0] + 6.0 + index * filter_pitch + row * filter_pitch / 2)
            y = upper_y if row else filter_y
            cell.add(gdstk.Reference(filter_cap.cell, (filter_x, y)))
            if row:
                candidates = [snap(filter_x + filter_pitch / 2 - 1.0 + step * 0.5) for step in range(3)]
            else:
                candidates = [snap(filter_x + 1.0 + step * 0.5) for step in range(11)]
            strap = next(x for x in candidates if clear_of(x, riser_xs, 1.0))
            rect(cell, layers.MET4, strap - 0.25, gates.y[net] - 0.25, strap + 0.25, y + 1.0)
            via3(cell, strap, gates.y[net])
            via2(cell, strap, gates.y[net])
            gates.touch(net, strap)
            filter_bottoms.append(moved(filter_cap.ports["bottom"], (filter_x, y)))

    # surround with a substrate ring
    inner = cell.bounding_box()
    ring = (snap(inner[0][0] - RING_CLEARANCE - RING_WIDTH), snap(inner[0][1] - RING_CLEARANCE - RING_WIDTH),
            snap(inner[1][0] + RING_CLEARANCE + RING_WIDTH), snap(inner[1][1] + RING_CLEARANCE + RING_WIDTH))
    tap_ring(cell, ring, RING_WIDTH)
    left_side = (ring[0], ring[0] + RING_WIDTH)
    right_side = (ring[2] - RING_WIDTH, ring[2])
    top_side = (ring[3] - RING_WIDTH, ring[3])

    # tie vss to the ring
    for side, start in ((left_side, vss_left[0]), (right_side, vss_right[2])):
        rect(cell, layers.MET2, min(side[0], start), lane[0], max(side[1], start), lane[1])
        rect(cell, layers.MET3, min(side[0], start), lane[0], max(side[1], start), lane[1])
        ring_contact(cell, (side[0], lane[0], side[1], lane[1]))
    vss_y = drains_channel.y["vss"]
    ring_contact(cell, (left_side[0], vss_y - RAIL / 2, left_side[1], vss_y + RAIL / 2), top=layers.MET2)
    drains_channel.touch("vss", left_side[0] + 0.3)

    # tie the bottom plates to the ring
    for bottom in filter_bottoms:
        column = (bottom[0] + 1.0, bottom[3], bottom[0] + 3.0, top_side[1])
        rect(cell, layers.MET3, *column)
        ring_contact(cell, (column[0], top_side[0], column[2], top_side[1]))
    bottom = hold_bottom
    row = (bottom[2], bottom[1] + 5.0, right_side[1], bottom[1] + 7.0)
    rect(cell, layers.MET3, *row)
    ring_contact(cell, (right_side[0], row[1], right_side[1], row[3]))
    column = (bottom[0] + 5.0, bottom[3], bottom[0] + 7.0, top_side[1])
    rect(cell, layers.MET3, *column)
    ring_contact(cell, (column[0], top_side[0], column[2], top_side[1]))

    # tie the band's bottom plates to the ring
    bottom = band["bottom"]
    for offset in (5.0, BAND_PITCH + 5.0, 2 * BAND_PITCH + 5.0, 3 * BAND_PITCH + 5.0):
        column = (bottom[0] + offset, ring[1], bottom[0] + offset + 2.0, bottom[1])
        rect(cell, layers.MET3, *column)
        ring_contact(cell, (column[0], ring[1], column[2], ring[1] + RING_WIDTH))

    # tap the substrate between the mirror and the band
    # Magic's LU.2 wants every n diffusion within 15 um of a p tap, and the band moves the
    # ring's lower side far from the mirror row.
    tap(cell, (ring[0] + RING_WIDTH, band["tap"][0], ring[2] - RING_WIDTH, band["tap"][1]), metal=False)

    # draw the rails
    gates.draw(cell)
    drains_channel.draw(cell)

    # label the ports
    label(cell, layers.MET3, "tail", *middle(tail_bar), tail_bar)
    label(cell, layers.MET2, "iref", sense_x, iref_y, (sense_x - 0.3, iref_y - 0.2, sense_x + 0.3, iref_y + 0.2))
    ports = [(drains_channel, "nbias"), (drains_channel, "vdd"), (gates, "en"), *((gates, f"b{bit}") for bit in range(BITS))]
    for channel, net in ports:
        y = channel.y[net]
        x = min(channel.reach[net])
        label(cell, layers.MET2, net, x, y, (x - 0.3, y - 0.2, x + 0.3, y + 0.2))
    vss_end = (ring[0], lane[0], vss_left[0], lane[1])
    label(cell, layers.MET3, "vss", *middle(vss_end), vss_end)
    return cell
