"""MOS primitives on SKY130."""

from dataclasses import dataclass, field

import gdstk

from layout import layers

GRID = 5  # nm

# cut size, cut spacing, enclosure by the metal below and by the metal above (nm)
CUTS = {
    layers.LICON: (170, 170, 0, 0),
    layers.MCON: (170, 190, 0, 60),
    layers.VIA1: (150, 170, 85, 85),
    layers.VIA2: (200, 200, 85, 65),
    layers.VIA3: (200, 200, 90, 65),
    layers.VIA4: (800, 800, 190, 310),
}

# the metal stack, bottom up, and the cut between each metal and the next
STACK = [layers.LI, layers.MET1, layers.MET2, layers.MET3, layers.MET4, layers.MET5]
CUT_ABOVE = {
    layers.LI: layers.MCON,
    layers.MET1: layers.VIA1,
    layers.MET2: layers.VIA2,
    layers.MET3: layers.VIA3,
    layers.MET4: layers.VIA4,
}

# front-end rules (nm)
SD_WIDTH = 290
IMPLANT_ENCLOSURE = 125
NWELL_ENCLOSURE = 180
TAP_LICON_ENCLOSURE = 120
LICON_DIFF_INSET = 60
LI_LICON_EXTENSION = 80
BAR_GAP = 200
BAR_HEIGHT = 330
POLY_LICON_ENCLOSURE = 80
POLY_LICON_SIDE = 50
NPC_ENCLOSURE = 100
MET1_MCON_ENCLOSURE = 60


def nm(value):
    """Micrometres to whole nanometres on the grid."""
    return int(round(value * 1000 / GRID)) * GRID


def um(value):
    return value / 1000


def rect(cell, layer, x0, y0, x1, y1):
    """Add a rectangle given in um, snapped to the 5 nm grid."""
    x0, x1 = sorted((nm(x0), nm(x1)))
    y0, y1 = sorted((nm(y0), nm(y1)))
    shape = gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=layer[0], datatype=layer[1])
    cell.add(shape)
    return (um(x0), um(y0), um(x1), um(y1))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def _fit(low, high, size, space):
    """Start and count of the most cuts that fit centred in [low, high] (nm)."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return low, 0
    used = count * size + (count - 1) * space
    start = low + ((high - low - used) // 2 // GRID) * GRID
    return start, count


def cuts(cell, layer, box, size=None, space=None):
    """Fill a box (um) with as many cuts as fit, centred; return the cut extent or None."""
    default_size, default_space = CUTS[layer][:2]
    size = nm(size) if size is not None else default_size
    space = nm(space) if space is not None else default_space
    x0, y0, x1, y1 = (nm(value) for value in box)
    start_x, count_x = _fit(x0, x1, size, space)
    start_y, count_y = _fit(y0, y1, size, space)
    if not count_x or not count_y:
        return None
    for i in range(count_x):
        for j in range(count_y):
            left = start_x + i * (size + space)
            bottom = start_y + j * (size + space)
            cell.add(gdstk.rectangle((um(left), um(bottom)), (um(left + size), um(bottom + size)),
                                     layer=layer[0], datatype=layer[1]))
    return (um(start_x), um(start_y),
            um(start_x + count_x * size + (count_x - 1) * space),
            um(start_y + count_y * size + (count_y - 1) * space))


def via_stack(cell, box, bottom=layers.MET1, top=layers.MET4):
    """Cover a box with every metal from bottom to top and the cuts between them."""
    low, high = STACK.index(bottom), STACK.index(top)
    for metal in STACK[low:high + 1]:
        rect(cell, metal, *box)
    for metal in STACK[low:high]:
        cut = CUT_ABOVE[metal]
        inset = um(max(CUTS[cut][2], CUTS[cut][3]))
        if cuts(cell, cut, grow(box, -inset)) is None:
            raise ValueError(f"box {box} too small for {cut}")
    return box


def label(cell, metal, text, x, y, box=None):
    """Label a net on a metal's label purpose, with a pin shape over box if given."""
    purpose = layers.LABEL[metal]
    cell.add(gdstk.Label(text, (x, y), layer=purpose[0], texttype=purpose[1]))
    if box is not None:
        rect(cell, layers.PIN[metal], *box)


def tap(cell, box, kind="p", metal=True):
    """Substrate tap (ptap in psdm) or well tap (ntap in nsdm, with its n-well) over a box."""
    rect(cell, layers.TAP, *box)
    licons = cuts(cell, layers.LICON, grow(box, -um(TAP_LICON_ENCLOSURE)))
    if licons is None:
        raise ValueError(f"tap {box} too small for a contact")
    rect(cell, layers.LI, *box)
    implant = layers.PSDM if kind == "p" else layers.NSDM
    rect(cell, implant, *grow(box, um(IMPLANT_ENCLOSURE)))
    if kind == "n":
        rect(cell, layers.NWELL, *grow(box, um(NWELL_ENCLOSURE)))
    if metal:
        rect(cell, layers.MET1, *box)
        cuts(cell, layers.MCON, grow(box, -um(MET1_MCON_ENCLOSURE)))
    return box


def tap_ring(cell, box, width=0.41, kind="p", metal=True):
    """A closed tap ring whose outer edge is box."""
    x0, y0, x1, y1 = box
    tap(cell, (x0, y0, x1, y0 + width), kind, metal)
    tap(cell, (x0, y1 - width, x1, y1), kind, metal)
    tap(cell, (x0, y0 + width, x0 + width, y1 - width), kind, metal)
    tap(cell, (x1 - width, y0 + width, x1, y1 - width), kind, metal)
    return box


@dataclass
class Mos:
    """Where a drawn multi-finger device put its pieces (um)."""

    diff: tuple
    strips: list = field(default_factory=list)
    fingers: list = field(default_factory=list)
    strip_metal: list = field(default_factory=list)
    gate_metal: dict = field(default_factory=dict)
    gate_poly: dict = field(default_factory=dict)


def _gate_bar(cell, x0, x1, y0, y1):
    """Poly bar with its contacts, li, mcon and a met1 bar as long as the poly; return the met1 box."""
    rect(cell, layers.POLY, x0, y0, x1, y1)
    side = um(POLY_LICON_ENCLOSURE) if x1 - x0 >= 0.33 else um(POLY_LICON_SIDE)
    licons = cuts(cell, layers.LICON, (x0 + side, y0 + um(POLY_LICON_ENCLOSURE),
                                        x1 - side, y1 - um(POLY_LICON_ENCLOSURE)))
    li_box = grow(licons, um(LI_LICON_EXTENSION), 0)
    rect(cell, layers.LI, *li_box)
    mcons = cuts(cell, layers.MCON, licons)
    return rect(cell, layers.MET1, x0, mcons[1] - um(MET1_MCON_ENCLOSURE), x1, mcons[3] + um(MET1_MCON_ENCLOSURE))


def mosfet(cell, x, y, width, length=0.15, groups=(1,), kind="nfet", ends=("top", "bottom"),
           sd_width=um(SD_WIDTH), strip_metal=True, well=True):
    """Draw a row of vertical gate fingers from (x, y), the lower left corner of the diffusion.

    Fingers are joined in groups of consecutive fingers; each group gets a poly bar with
    contacts up to met1 at every end in ends. Every source and drain strip is contacted
    up to li, and to met1 when strip_metal is set.
    """
    fingers = sum(groups)
    pitch = length + sd_width
    diff = rect(cell, layers.DIFF, x, y, x + fingers * pitch + sd_width, y + width)
    mos = Mos(diff=diff)
    implant = layers.NSDM if kind == "nfet" else layers.PSDM
    rect(cell, implant, *grow(diff, um(IMPLANT_ENCLOSURE)))
    if kind == "pfet" and well:
        rect(cell, layers.NWELL, *grow(diff, um(NWELL_ENCLOSURE)))

    # source and drain strips
    inset = um(LICON_DIFF_INSET)
    for index in range(fingers + 1):
        left = x + index * pitch
        strip = (left, y, left + sd_width, y + width)
        mos.strips.append(strip)
        licons = cuts(cell, layers.LICON, grow(strip, -inset))
        rect(cell, layers.LI, *grow(licons, 0, um(LI_LICON_EXTENSION)))
        if strip_metal:
            centre = (strip[0] + strip[2]) / 2
            metal = rect(cell, layers.MET1, centre - 0.13, y, centre + 0.13, y + width)
            cuts(cell, layers.MCON, (licons[0], y + um(MET1_MCON_ENCLOSURE),
                                     licons[2], y + width - um(MET1_MCON_ENCLOSURE)))
            mos.strip_metal.append(metal)

    # gate fingers and their bars
    bar_low = y - um(BAR_GAP) - um(BAR_HEIGHT)
    bar_high = y + width + um(BAR_GAP) + um(BAR_HEIGHT)
    finger_low = bar_low if "bottom" in ends else y - 0.13
    finger_high = bar_high if "top" in ends else y + width + 0.13
    for index in range(fingers):
        left = x + sd_width + index * pitch
        mos.fingers.append(rect(cell, layers.POLY, left, finger_low, left + length, finger_high))
    for end in ends:
        if end == "top":
            y0, y1 = y + width + um(BAR_GAP), bar_high
        else:
            y0, y1 = bar_low, y - um(BAR_GAP)
        margin = um(NPC_ENCLOSURE - POLY_LICON_ENCLOSURE)
        rect(cell, layers.NPC, diff[0], y0 - margin, diff[2], y1 + margin)
        mos.gate_metal[end] = []
        mos.gate_poly[end] = []
        first = 0
        for size in groups:
            left = mos.fingers[first][0]
            right = mos.fingers[first + size - 1][2]
            if right - left < 0.27:
                middle = (left + right) / 2
                left, right = middle - 0.135, middle + 0.135
            mos.gate_poly[end].append((left, y0, right, y1))
            mos.gate_metal[end].append(_gate_bar(cell, left, right, y0, y1))
            first += size
    return mos
