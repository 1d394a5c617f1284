"""Device primitives for the drawn core.

Every function draws into a gdstk cell in microns, on SKY130 drawing layers, and
returns the boxes that the caller connects to. A box is (x0, y0, x1, y1).
"""
import math

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
    "polyres": (66, 13), "capm": (89, 44), "boundary": (235, 4),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# Cut between a metal and the next: (layer, size, spacing, margin to the box edge)
# The margin is the larger enclosure of the two metals, kept on every side.
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.09),
    "met4": ("via4", 0.80, 0.80, 0.31),
}

# MOS finger geometry
SOURCE_DRAIN = 0.33
GATE_EXTENSION = 0.13
STRIP_GAP = 0.35
STRIP_HEIGHT = 0.33
STRIP_METAL = 0.26
IMPLANT = 0.125
# Threshold implants and their enclosure of the gate (lvtn.4b)
THRESHOLD = {"lvtn": 0.18}


def snap(value):
    """Round to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    """Draw one rectangle and return its box."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(_rectangle(layer, x0, y0, x1, y1))
    return (x0, y0, x1, y1)


def _rectangle(layer, x0, y0, x1, y1):
    number, kind = LAYERS[layer]
    return gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind)


def grow(area, dx, dy=None):
    """A box grown by dx and dy on each side."""
    dy = dx if dy is None else dy
    return (area[0] - dx, area[1] - dy, area[2] + dx, area[3] + dy)


def cuts(cell, layer, area, size, space, margin):
    """Fill a box with a centred array of square cuts; returns how many.

    margin is the least distance from a cut to the box edge, one number or (x, y).
    """
    x0, y0, x1, y1 = area
    pitch = size + space
    mx, my = margin if isinstance(margin, tuple) else (margin, margin)
    counts = []
    for (low, high), margin in (((x0, x1), mx), ((y0, y1), my)):
        room = high - low - 2 * margin
        counts.append(max(0, int(math.floor((room - size) / pitch + 1e-6)) + 1) if room >= size - 1e-6 else 0)
    nx, ny = counts
    if not nx or not ny:
        return 0
    # Centre on the grid, so both margins stay at least the enclosure
    left = snap(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2 - GRID / 2)
    bottom = snap(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2 - GRID / 2)
    left = max(left, snap(x0 + mx))
    bottom = max(bottom, snap(y0 + my))
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            box(cell, layer, x, y, x + size, y + size)
    return nx * ny


def via_stack(cell, area, bottom, top):
    """Draw metal from bottom to top over a box, with full cut arrays between each pair.

    bottom and top name metals ("li" to "met5"). Every metal in between is drawn on the box.
    A stack that reaches met3 or above should be at least 0.5 um on a side for the minimum area.
    """
    low, high = METALS.index(bottom), METALS.index(top)
    for metal in METALS[low:high + 1]:
        box(cell, metal, *area)
    for metal in METALS[low:high]:
        layer, size, space, margin = CUTS[metal]
        if not cuts(cell, layer, area, size, space, margin):
            raise ValueError(f"via_stack: no {layer} fits in {area}")
    return area


def mos(cell, kind, x, y, width, length, gates, top="", bottom="", implant=""):
    """A row of fingers of nfet_01v8 ("n") or pfet_01v8 ("p") with shared source and drain strips.

    (x, y) is the lower-left corner of the diffusion; every finger is width tall and length long.
    gates is one letter a finger, left to right; "D" is a dummy. From the first real finger the strips
    alternate source, drain, source, so each inner drain lies between two fingers of one letter
    (AABBAA... or GGGG...). With an odd count of real fingers the strip after the last one is a drain.
    Each strip outside the real fingers takes the net of the strip beside it, so a caller that wires
    by the nets shorts the dummies. Each dummy gate is tied to the outer strip beside it.
    The gates of each letter in top join a poly strip above the diffusion, those in bottom one below,
    each with licon, li, mcon and a met1 rail.
    implant "lvtn" makes every finger low Vt (nfet_01v8_lvt or pfet_01v8_lvt, w at least 0.42),
    with the implant over the diffusion grown by 0.18. Keep other diffusion 0.42 um from this one.

    Returns a dict: "strips" [(x centre, net)] with net "S" or the drain's letter, each strip a met1
    column STRIP_METAL wide from y to y + width; "rails" {letter: met1 box}; "diff" the diffusion box;
    "extent" the box of everything drawn but the implant.
    """
    pitch = length + SOURCE_DRAIN
    count = len(gates)
    diff = box(cell, "diff", x, y, x + count * pitch + SOURCE_DRAIN, y + width)
    box(cell, "psdm" if kind == "p" else "nsdm", *grow(diff, IMPLANT))
    if implant:
        box(cell, implant, *grow(diff, THRESHOLD[implant]))
    gate_left = [x + SOURCE_DRAIN + i * pitch for i in range(count)]
    core = [i for i, letter in enumerate(gates) if letter != "D"]

    # Name the strips, alternating from the first real finger
    nets = []
    for i in range(count + 1):
        if not core or i <= core[0]:
            nets.append("S")
        elif i > core[-1] + 1:
            nets.append(nets[-1])
        elif (i - core[0]) % 2 == 0:
            nets.append("S")
        else:
            if i <= core[-1] and gates[i - 1] != gates[i]:
                raise ValueError(f"mos: drain {i} lies between {gates[i - 1]} and {gates[i]}")
            nets.append(gates[i - 1])
    centres = [x + SOURCE_DRAIN / 2 + i * pitch for i in range(count + 1)]

    # Draw the source and drain strips
    for centre in centres:
        column = (centre - 0.085, y, centre + 0.085, y + width)
        box(cell, "li", *column)
        cuts(cell, "licon", column, 0.17, 0.17, (0.0, 0.1 if width > 0.6 else 0.04))
        box(cell, "met1", centre - STRIP_METAL / 2, y, centre + STRIP_METAL / 2, y + width)
        cuts(cell, "mcon", column, 0.17, 0.19, (0.0, 0.06))

    # Draw the gates and their strips
    above = (y + width + STRIP_GAP, y + width + STRIP_GAP + STRIP_HEIGHT)
    below = (y - STRIP_GAP - STRIP_HEIGHT, y - STRIP_GAP)
    rails = {}
    heads_by_side = {"top": [], "bottom": []}
    for letter, (low, high), side in [(letter, above, "top") for letter in top] + \
                                      [(letter, below, "bottom") for letter in bottom]:
        chosen = [i for i in range(count) if gates[i] == letter]
        if not chosen:
            continue
        heads = [gate_left[i] + length / 2 for i in chosen]
        left = min(gate_left[chosen[0]], heads[0] - 0.135)
        right = max(gate_left[chosen[-1]] + length, heads[-1] + 0.135)
        box(cell, "poly", left, low, right, high)
        middle = (low + high) / 2
        for centre in heads:
            box(cell, "licon", centre - 0.085, middle - 0.085, centre + 0.085, middle + 0.085)
            box(cell, "mcon", centre - 0.085, middle - 0.085, centre + 0.085, middle + 0.085)
        heads_by_side[side] += heads
        box(cell, "li", heads[0] - 0.165, middle - 0.085, heads[-1] + 0.165, middle + 0.085)
        rails[letter] = box(cell, "met1", heads[0] - 0.145, middle - 0.145, heads[-1] + 0.145, middle + 0.145)
    for i, letter in enumerate(gates):
        left = gate_left[i]
        low = below[0] if letter in bottom else y - GATE_EXTENSION
        high = above[1] if letter in top or letter == "D" else y + width + GATE_EXTENSION
        box(cell, "poly", left, low, left + length, high)

    # Tie each dummy gate to the outer strip beside it
    middle = sum(above) / 2
    for i, letter in enumerate(gates):
        if letter != "D":
            continue
        # Shift the pad outward, clear of the next strip
        outward = -1 if i == 0 else 1
        pad = max(0.27, length)
        centre = gate_left[i] + length / 2 + outward * (pad - length) / 2
        outer = centres[0] if i == 0 else centres[-1]
        box(cell, "poly", centre - pad / 2, above[0], centre + pad / 2, above[1])
        box(cell, "licon", centre - 0.085, middle - 0.085, centre + 0.085, middle + 0.085)
        heads_by_side["top"].append(centre)
        box(cell, "li", min(centre, outer) - 0.085, above[0], max(centre, outer) + 0.085, above[1])
        box(cell, "li", outer - 0.085, y, outer + 0.085, above[1])

    # Cover each side's poly contacts with one npc strip
    for side, (low, high) in (("top", above), ("bottom", below)):
        if heads_by_side[side]:
            box(cell, "npc", min(heads_by_side[side]) - 0.185, low - 0.02, max(heads_by_side[side]) + 0.185, high + 0.02)
    low = below[0] if bottom else y - GATE_EXTENSION
    high = above[1]
    extent = (x, low, diff[2], high)
    return {"strips": list(zip(centres, nets)), "rails": rails, "diff": diff, "extent": extent}


def tap_ring(cell, outer, kind, width=0.41):
    """A tap ring on the outer box: p tap on the substrate ("p") or n tap with its nwell ("n").

    The ring carries licon, li, mcon and a met1 ring of the same width. For "n" the nwell covers
    the whole box grown by 0.18, so devices inside sit in that well. Keep diffusion inside at least
    0.34 from the ring. Returns the four met1 sides as boxes: bottom, top, left, right.
    """
    x0, y0, x1, y1 = outer
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    implant = "nsdm" if kind == "n" else "psdm"
    for index, side in enumerate(sides):
        box(cell, "tap", *side)
        box(cell, "li", *side)
        box(cell, "met1", *side)
        box(cell, implant, *grow(side, IMPLANT))
        # Keep the corner squares to the horizontal sides
        inner = side if index < 2 else (side[0], y0 + width + 0.1, side[2], y1 - width - 0.1)
        cuts(cell, "licon", inner, 0.17, 0.17, 0.12)
        cuts(cell, "mcon", inner, 0.17, 0.19, 0.12)
    if kind == "n":
        box(cell, "nwell", *grow(outer, 0.18))
    return sides


def tap_strip(cell, area, kind):
    """A straight tap on a box at least 0.41 um across, with licon and li: p tap ("p") or n tap ("n").

    It draws no well; an n tap must lie inside an nwell. Use it inside a large ring, so that every
    diffusion stays well within reach of a tap.
    """
    box(cell, "tap", *area)
    box(cell, "li", *area)
    box(cell, "nsdm" if kind == "n" else "psdm", *grow(area, IMPLANT))
    cuts(cell, "licon", area, 0.17, 0.17, 0.12)
    return area


def mim(cell, x, y, w, l, border=0.14):
    """One cap_mim_m3_1 unit, capm w by l with its lower-left corner at (x, y).

    The met3 bottom plate is capm grown by border; extend it with more met3 to connect it.
    The top plate is met4 over capm, 0.1 inside its edge, joined through a via3 array on a
    0.8 um pitch. Returns {"capm", "bottom" (met3), "top" (met4)} boxes. Keep other met3 1.34 um
    and other capm 1.2 um (different bottom plate) or 0.84 um (same bottom plate) away.
    """
    capm = box(cell, "capm", x, y, x + w, y + l)
    bottom = box(cell, "met3", *grow(capm, border))
    top = box(cell, "met4", *grow(capm, -0.1))
    cuts(cell, "via3", grow(capm, -0.2), 0.2, 0.6, 0.0)
    return {"capm": capm, "bottom": bottom, "top": top}


def res_high_po(cell, x, y, w, l, across=False):
    """A vertical res_high_po body w wide and l long, its lower-left corner at (x, y).

    Each head holds 0.19 by 2.0 um licon slots under li, mcon and a met1 pad. The body lies on the
    substrate, which is its third terminal. Returns {"low", "high"} met1 head boxes and "extent",
    the rpm box; keep other poly and diffusion 0.5 um from it and other rpm 0.84 um.
    With across, the body runs along x from (x, y) instead: "low" is then the left head.
    """
    if across:
        # Draw it upright, then swap x and y about its corner
        scratch = gdstk.Cell("scratch")
        found = res_high_po(scratch, 0, 0, w, l)
        for polygon in scratch.polygons:
            polygon.rotate(-math.pi / 2)
            polygon.mirror((0, 0), (1, 0))
            polygon.translate(x, y)
            cell.add(polygon)

        def turned(area):
            return (snap(x + area[1]), snap(y + area[0]), snap(x + area[3]), snap(y + area[2]))
        return {name: turned(area) for name, area in found.items()}
    head = 2.0
    poly = box(cell, "poly", x, y - head - 0.08, x + w, y + l + head + 0.08)
    box(cell, "polyres", x, y, x + w, y + l)
    margin = max(0.2, (1.27 - w) / 2)
    extent = box(cell, "rpm", poly[0] - margin, poly[1] - 0.2, poly[2] + margin, poly[3] + 0.2)
    box(cell, "psdm", *extent)
    box(cell, "npc", *grow(poly, 0.095))
    count = max(1, int((w - 0.35) / 0.71 + 1e-9) + 1)
    first = x + w / 2 - (count - 1) * 0.71 / 2 - 0.095
    heads = {}
    for name, (low, high) in {"low": (y - head, y), "high": (y + l, y + l + head)}.items():
        for i in range(count):
            box(cell, "licon", first + i * 0.71, low, first + i * 0.71 + 0.19, high)
        box(cell, "li", x, low - 0.08, x + w, high + 0.08)
        heads[name] = box(cell, "met1", x, low, x + w, high)
        cuts(cell, "mcon", heads[name], 0.17, 0.19, (0.03, 0.07))
    return {"low": heads["low"], "high": heads["high"], "extent": extent}


def label(cell, text, metal, area):
    """Label a port on a metal: a pin shape and a text at the box's centre."""
    number = LAYERS[metal][0]
    x0, y0, x1, y1 = [snap(v) for v in area]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=16))
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=5))
