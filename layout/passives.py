"""MIM capacitors and poly resistors."""

import functools
import math
from typing import NamedTuple

import gdstk

from layout import layers

# cap_mim_m3_1 rules
CAPM_METAL3_ENCLOSURE = 0.14
CAPM_VIA3_ENCLOSURE = 0.14
VIA3_SIZE = 0.2
VIA3_SPACE = 0.2
METAL4_VIA3_ENCLOSURE = 0.065

# res_high_po rules
RESISTOR_HEAD = 2.08
RESISTOR_CONTACT_LENGTH = 2.0
RESISTOR_CONTACT_WIDTH = 0.19
RESISTOR_CONTACT_PITCH = 0.36
RESISTOR_SPACE = 0.25
RPM_ENCLOSURE = 0.2
RPM_MIN_WIDTH = 1.27
MCON_SIZE = 0.17
MCON_SPACE = 0.19
METAL1_MCON_ENCLOSURE = 0.06

GRID = 0.005


class Part(NamedTuple):
    """A drawn primitive and its terminals as (x0, y0, x1, y1) boxes in its own frame."""

    cell: gdstk.Cell
    ports: dict


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def size_name(value):
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def cut_array(cell, layer, x0, y0, x1, y1, size, space, enclosure):
    """Fill a box with square cuts, centred, at least enclosure from its edges."""
    pitch = size + space
    columns = int(math.floor((x1 - x0 - 2 * enclosure - size) / pitch + 1e-6)) + 1
    rows = int(math.floor((y1 - y0 - 2 * enclosure - size) / pitch + 1e-6)) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"a {x1 - x0:.3f} x {y1 - y0:.3f} um box holds no {size} um cut")
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)
    return columns * rows


@functools.lru_cache(maxsize=None)
def cap_mim_m3_1(width, length):
    """A cap_mim_m3_1 of width x length um, capm from (0, 0).

    The bottom plate is met3, 0.14 um larger than capm on every side, and port "bottom"
    is that ring's outer box. The top plate is a via3 array under met4, and port "top"
    is the met4 box, 0.075 um inside capm. Connect to the bottom plate on met3 outside
    capm, and to the top plate on met4.
    """
    if min(width, length) < 1.0:
        raise ValueError(f"cap_mim_m3_1 of {width} x {length} um is under the 1 um capm minimum")
    cell = gdstk.Cell(f"cap_mim_m3_1_w{size_name(width)}_l{size_name(length)}")

    # draw the plates
    box(cell, layers.CAPM, 0, 0, width, length)
    margin = CAPM_METAL3_ENCLOSURE
    bottom = (-margin, -margin, width + margin, length + margin)
    box(cell, layers.MET3, *bottom)
    inset = CAPM_VIA3_ENCLOSURE - METAL4_VIA3_ENCLOSURE
    top = (inset, inset, width - inset, length - inset)
    box(cell, layers.MET4, *top)

    # contact the top plate
    cut_array(cell, layers.VIA3, 0, 0, width, length, VIA3_SIZE, VIA3_SPACE, CAPM_VIA3_ENCLOSURE)

    return Part(cell, {"top": tuple(snap(v) for v in top), "bottom": tuple(snap(v) for v in bottom)})


def contact_offsets(width):
    """Centres of a head's contact columns about the resistor's centre line.

    The kit's model counts floor(0.5 + (w - 0.33)/0.36) columns, so a wide resistor gets as many.
    """
    count = max(1, math.floor(0.5 + (width - 0.33) / RESISTOR_CONTACT_PITCH))
    return [snap((index - (count - 1) / 2) * RESISTOR_CONTACT_PITCH) for index in range(count)]


@functools.lru_cache(maxsize=None)
def res_high_po(width, length, segments=1, pitch=None):
    """A res_high_po of width and total length um, drawn as straight vertical segments in series.

    Each segment's poly.res is length / segments long, which is the length that Magic
    extracts for it, and netgen merges the segments back into one device. Segments sit
    side by side at pitch, joined on li at alternate ends. The first segment's body runs
    from x = 0 to width, its lower head from y = 0. Ports "r0" (lower end of the first
    segment) and "r1" (free end of the last) are met1 boxes over the contact heads, and
    port "implant" is the box that RPM, PSDM and NPC cover.
    """
    if width < 0.35:
        raise ValueError(f"res_high_po width {width} um is under 0.35 um")
    if pitch is None:
        pitch = width + RESISTOR_SPACE
    if pitch < width + 0.21:
        raise ValueError(f"resistor pitch {pitch} um leaves under 0.21 um between segments")
    body = snap(length / segments)
    if abs(body * segments - length) > 1e-6:
        raise ValueError(f"{length} um does not split into {segments} segments on the {GRID} um grid")
    name = f"res_high_po_w{size_name(width)}_l{size_name(length)}"
    if segments > 1:
        name += f"_s{segments}_p{size_name(pitch)}"
    cell = gdstk.Cell(name)
    top = 2 * RESISTOR_HEAD + body

    # draw the segments
    for index in range(segments):
        x0 = index * pitch
        x1 = x0 + width
        box(cell, layers.POLY, x0, 0, x1, top)
        box(cell, layers.POLY_RES, x0, RESISTOR_HEAD, x1, RESISTOR_HEAD + body)
        middle = x0 + width / 2
        half = RESISTOR_CONTACT_WIDTH / 2
        for y0 in (RESISTOR_HEAD - RESISTOR_CONTACT_LENGTH, top - RESISTOR_HEAD):
            for offset in contact_offsets(width):
                box(cell, layers.LICON, middle + offset - half, y0, middle + offset + half, y0 + RESISTOR_CONTACT_LENGTH)

    # join the heads on li at alternate ends
    head = RESISTOR_HEAD + 0.08
    for index in range(segments):
        x0 = index * pitch
        box(cell, layers.LI, x0, 0, x0 + width, head)
        box(cell, layers.LI, x0, top - head, x0 + width, top)
    for index in range(segments - 1):
        x0 = index * pitch
        x1 = x0 + pitch + width
        if index % 2 == 0:
            box(cell, layers.LI, x0, top - head, x1, top - head + 0.5)
        else:
            box(cell, layers.LI, x0, 0, x1, 0.5)

    # bring both ends up to met1
    ports = {}
    last = (segments - 1) * pitch
    last_at_top = segments % 2 == 1
    for port, x0, at_top in (("r0", 0, False), ("r1", last, last_at_top)):
        middle = x0 + width / 2
        y0 = top - head if at_top else 0
        half = MCON_SIZE / 2 + METAL1_MCON_ENCLOSURE
        pad = (middle - half, y0 + 0.1, middle + half, y0 + head - 0.1)
        box(cell, layers.MET1, *pad)
        cut_array(cell, layers.MCON, *pad, MCON_SIZE, MCON_SPACE, METAL1_MCON_ENCLOSURE)
        ports[port] = tuple(snap(v) for v in pad)

    # cover the string with its implants
    x0 = -RPM_ENCLOSURE
    x1 = last + width + RPM_ENCLOSURE
    grow = max(0, (RPM_MIN_WIDTH - (x1 - x0)) / 2)
    implant = (x0 - grow, -RPM_ENCLOSURE, x1 + grow, top + RPM_ENCLOSURE)
    for layer in (layers.RPM, layers.PSDM, layers.NPC):
        box(cell, layer, *implant)
    ports["implant"] = tuple(snap(v) for v in implant)

    return Part(cell, ports)


def placed(part, x, y):
    """The part's ports moved to a reference at (x, y), unrotated."""
    return {name: (x0 + x, y0 + y, x1 + x, y1 + y) for name, (x0, y0, x1, y1) in part.ports.items()}
