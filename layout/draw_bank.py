"""Varactor and band bank layout.

Draws either bank from its row of BANKS, the 2.5 GHz bank by default, into build/gds/CELL.gds:

    python3 layout/draw_bank.py vco_bank_10g

The outp side lies on the left and the outn side on the right, mirrored about x = 0. Each side's
two coupling arrays sit at the top, the low section's above the high section's, the band MIMs and
any centring MIMs below them, and the devices in a guard ring at the bottom: the varactors in one
common-centroid row, the band switches above them, the plate resistors and dividers in the middle,
the selectors beside them and the high section's bias resistors folded at both sides, with the low
section's bias resistors above. The boost switches lie in two rows of mirrored twins, the plate
switches and the feeders beside the plate resistors, and the bias node switches in the middle above
the selectors.
"""
import pathlib
import sys
import typing

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import box, grow, label, via_stack  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds"


class Bank(typing.NamedTuple):
    """The sizes that differ between the banks, as in each schematic."""
    varactor_fingers: int
    switch_fingers: dict
    band: dict
    centring: float


# Sizes of each bank: varactor fingers a section and side, band switch fingers and band MIM sides
# by bit, and the centring MIM side
BANKS = {
    "vco_bank": Bank(14, {0: 10, 1: 20}, {0: 7.65, 1: 10.85}, 10.65),
    "vco_bank_10g": Bank(10, {0: 20, 1: 40}, {0: 7.6, 1: 10.85}, 9.2),
}

# Varactors: nfet_01v8 fingers of 4.7 um by 0.5 um, each section and side in two groups,
# ordered so that all four nets share one centroid
VARACTOR_FINGER = 4.7
VARACTOR_LENGTH = 0.5
VARACTOR_ORDER = ["varp", "varlowp", "varlown", "varn", "varn", "varlown", "varlowp", "varp"]
# The row's side lines, as offsets above the diffusion
VARACTOR_LINES = {"varp": 4.2, "varlowp": 3.1, "varlown": 2.0, "varn": 0.9}

# Band switches: nfet_01v8 fingers of 5 um by 0.15 um
SWITCH_FINGER = 5.0
SWITCH_LENGTH = 0.15

# Selectors: one finger each
SELECTOR_P = (2.0, 0.15)
SELECTOR_N = (0.5, 0.15)

# res_high_po bodies
RESISTOR_WIDTH = 0.35
BIAS_SEGMENTS = 24
BIAS_SEGMENT = 40.9
PLATE_RESISTOR = 19.1
DIVIDER_RESISTOR = 19.1
RESISTOR_PITCH = 1.0

# MIM sides, each coupling MIM as two by two units of a quarter of its area
COUPLING_UNIT = 24.425
UNIT_GAP = 1.0
# Band MIMs start clear of the middle, so that each covers its riser
BAND_START = 6.5

# Floor plan, with the low section's bias resistors above the high section's
LOW_BIAS_Y = 66.0
RING = (-51.0, 0.0, 51.0, 61.0 + 50.0)
VARACTOR_Y = 2.5
SWITCH_Y = {1: 11.5, 0: 19.5}
RESISTOR_Y = 30.0
SELECTOR_Y = 53.6
BIAS_X = 24.5
BAND_Y = 116.0
COUPLING_Y = BAND_Y + 16.0 + 2.0
MIDDLE_GAP = 1.0
MIM_GAP = 0.84
CAPM_CLEAR = 1.6
PIN_Y = -2.6

# Risers from the band MIMs to the switches, at x = -RISER (p) and +RISER (n), up to their top-plate vias
RISER = {1: 12.5, 0: 20.0}
RISER_TOP = 113.0
# Columns of each section's side nodes, the high section inside the low
COLUMN = {"high": 49.3, "low": 50.3}
# The low section's met4 risers pass outside the high section's coupling arrays
LOW_RISER = 52.5

# Boost switches: nfet_01v8 fingers of 5 um by 0.15 um, each row's diffusion starting at its y,
# low Vt where they pass the 0.85 V levels
BOOST_FINGER = 5.0
BOOST_LENGTH = 0.15
PLATE_ROW_Y = 41.0
NODE_ROW_Y = 67.0
# Inner diffusion edge of each p-side device, its n-side twin mirrored about x = 0
PLATE_SWITCH_X = {1: 10.39, 0: 17.99}
FEEDER_X = 4.65
NODE_SWITCH_X = {"high": 2.0, "low": 5.0}
# The low section's switches pass only about 0.16 V, so they keep the standard threshold
NODE_IMPLANT = {"high": "lvtn", "low": ""}
# Bottom pins of the boost ports, each on a met4 lane from its row
LANE = {"vvarlow": -9.6, "vplate": -8.4, "boost": 8.4}

# Wire widths
MET2 = 0.4
MET3 = 0.5
MET4 = 1.2


def hwire(cell, layer, x0, x1, y, width):
    """A horizontal wire centred on y."""
    return box(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vwire(cell, layer, x, y0, y1, width):
    """A vertical wire centred on x."""
    return box(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def via(cell, x, y, bottom, top, size=0.5):
    """A square via stack centred on (x, y)."""
    half = size / 2
    return via_stack(cell, (x - half, y - half, x + half, y + half), bottom, top)


def via1(cell, x, y):
    """One via between met1 and met2, centred on (x, y)."""
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def finger_row(cell, kind, x, y, finger, length, count, nets, top=True):
    """A row of count fingers with a dummy at each end; returns the mos result and strip nets.

    nets names the source strips' net and the drain strips' net, in that order.
    """
    gates = "D" + "A" * count + "D"
    drawn = devices.mos(cell, kind, x, y, finger, length, gates, top="A" if top else "", bottom="" if top else "A")
    names = {"S": nets[0], "A": nets[1]}
    return drawn, [names[net] for _, net in drawn["strips"]]


def row_width(count, length):
    """Diffusion width of a row of count fingers and two dummies."""
    return (count + 2) * (length + devices.SOURCE_DRAIN) + devices.SOURCE_DRAIN


def tie_strips(cell, drawn, nets, lines):
    """Join each strip to the met2 line of its net with one via."""
    for (centre, _), net in zip(drawn["strips"], nets):
        if net in lines:
            via1(cell, centre, lines[net])


def tap_patch(cell, area):
    """A p tap with met1 over it, tied to the substrate."""
    devices.tap_strip(cell, area, "p")
    box(cell, "met1", *area)
    devices.cuts(cell, "mcon", area, 0.17, 0.19, 0.06)
    return area


def varactors(cell, fingers):
    """The varactor row of fingers a section and side, its gate line and its four side lines; returns the lines' y."""
    groups = [(net, fingers // 2) for net in VARACTOR_ORDER]
    total = sum(row_width(count, VARACTOR_LENGTH) for _, count in groups) + (len(groups) - 1) * 1.0
    x = -total / 2
    y = VARACTOR_Y
    lines = {net: y + offset for net, offset in VARACTOR_LINES.items()}
    rails = []
    for net, count in groups:
        drawn, _ = finger_row(cell, "n", x, y, VARACTOR_FINGER, VARACTOR_LENGTH, count, (net, net))
        tie_strips(cell, drawn, [net] * len(drawn["strips"]), lines)
        rails.append(drawn["rails"]["A"])
        x = drawn["diff"][2] + 1.0
    # Run each side line across the row, out to its column
    for net, line in lines.items():
        column = COLUMN["low" if "low" in net else "high"]
        if net.endswith("p"):
            hwire(cell, "met2", -column, total / 2, line, MET2 + 0.2)
        else:
            hwire(cell, "met2", -total / 2, column, line, MET2 + 0.2)
    # Join the gate rails on the vtune line
    middle = (rails[0][1] + rails[0][3]) / 2
    for rail in rails:
        for x_via in (rail[0] + 0.3, (rail[0] + rail[2]) / 2, rail[2] - 0.3):
            via1(cell, x_via, middle)
    hwire(cell, "met2", rails[0][0], rails[-1][2], middle, MET2)
    return {"vtune": middle, **lines, "half": total / 2}


def switch(cell, bit, count):
    """One band switch of count fingers centred on x = 0; returns its lines and gate rail."""
    width = row_width(count, SWITCH_LENGTH)
    y = SWITCH_Y[bit]
    p, n = f"plate{bit}p", f"plate{bit}n"
    drawn, nets = finger_row(cell, "n", -width / 2, y, SWITCH_FINGER, SWITCH_LENGTH, count, (p, n))
    lines = {p: y + 3.9, n: y + 1.1}
    tie_strips(cell, drawn, nets, lines)
    hwire(cell, "met2", -RISER[bit], -width / 2 + 0.1, lines[p], MET2 + 0.2)
    hwire(cell, "met2", width / 2 - 0.1, RISER[bit], lines[n], MET2 + 0.2)
    for net, x in ((p, -RISER[bit]), (n, RISER[bit])):
        hwire(cell, "met2", -width / 2, width / 2, lines[net], MET2 + 0.2)
        via(cell, x, lines[net], "met2", "met3")
    return {"lines": lines, "rail": drawn["rails"]["A"], "diff": drawn["diff"]}


def bias_resistor(cell, sign, y):
    """A folded 1 Mohm varactor bias resistor of one side from y; returns its varactor and level heads.

    Segment 0 lies at the cell's outer edge and starts at the varactor end; the count is even,
    so both ends are at the bottom.
    """
    heads = []
    for index in range(BIAS_SEGMENTS):
        centre = sign * (BIAS_X + (BIAS_SEGMENTS - 1 - index) * RESISTOR_PITCH)
        heads.append(devices.res_high_po(cell, centre - RESISTOR_WIDTH / 2, y, RESISTOR_WIDTH, BIAS_SEGMENT))
    # Join the segments in met1, alternately at the top and the bottom
    for index in range(BIAS_SEGMENTS - 1):
        end = "high" if index % 2 == 0 else "low"
        first, second = heads[index][end], heads[index + 1][end]
        box(cell, "met1", min(first[0], second[0]), first[1], max(first[2], second[2]), first[3])
    return heads[0]["low"], heads[-1]["low"]


def resistor_block(cell):
    """Plate resistors and dividers in eight columns; returns their heads by instance name."""
    names = ["XRB1P", "XRB0P", "XRL1", "XRH1", "XRH0", "XRL0", "XRB0N", "XRB1N"]
    heads = {}
    for index, name in enumerate(names):
        centre = (index - 3.5) * RESISTOR_PITCH
        length = PLATE_RESISTOR if name.startswith("XRB") else DIVIDER_RESISTOR
        heads[name] = devices.res_high_po(cell, centre - RESISTOR_WIDTH / 2, RESISTOR_Y, RESISTOR_WIDTH, length)
    return heads


def selector(cell, bit, sign):
    """The selector inverter of one band bit on one side of the middle; returns its ring."""
    width = SELECTOR_N[1] + 2 * devices.SOURCE_DRAIN
    near, far = (3.4, 7.0) if sign > 0 else (-3.4 - width, -7.0 - width)
    y = SELECTOR_Y
    nfet = devices.mos(cell, "n", near, y, SELECTOR_N[0], SELECTOR_N[1], "A", top="A")
    pfet = devices.mos(cell, "p", far, y, SELECTOR_P[0], SELECTOR_P[1], "A", top="A")
    ring = devices.tap_ring(cell, (far - 1.2, y - 0.75, far + width + 0.8, y + SELECTOR_P[0] + 1.4), "n")

    # Tie the nfet source to a local tap and the pfet source to its ring
    tap = tap_patch(cell, (near - 0.2, y - 1.0, near + width + 0.2, y - 0.59))
    source = nfet["strips"][0][0]
    box(cell, "met1", source - 0.13, tap[1], source + 0.13, y)
    source = pfet["strips"][0][0]
    box(cell, "met1", source - 0.13, ring[0][3] - 0.1, source + 0.13, y)

    # Join the tap to the guard ring on met4, since no lower metal is free
    middle = (tap[1] + tap[3]) / 2
    x = near + 0.6 if sign > 0 else near + width - 0.21
    via_stack(cell, (x - 0.3, tap[1], x + 0.3, tap[3]), "met1", "met4")
    vwire(cell, "met4", x, middle, RING[3] - 0.205, 0.6)
    via(cell, x, RING[3] - 0.205, "met1", "met4", 0.6)

    # Bring the band pin to both gates, through vias left of each gate
    band_y = 52.0
    gates = []
    for drawn in (nfet, pfet):
        rail = drawn["rails"]["A"]
        middle = (rail[1] + rail[3]) / 2
        centre = (rail[0] + rail[2]) / 2
        box(cell, "met1", centre - 0.7, middle - 0.2, rail[2], middle + 0.2)
        via1(cell, centre - 0.5, middle)
        vwire(cell, "met2", centre - 0.5, band_y, middle + 0.2, MET2)
        gates.append(centre - 0.5)
    band_x = sign * 2.4
    hwire(cell, "met2", band_x, gates[-1], band_y, MET2)
    via(cell, band_x, band_y, "met2", "met3")

    # Join both drains to the drive line from the divider
    drive_y = 59.0 if bit else 58.2
    drains = []
    for drawn, at in ((nfet, y + 0.25), (pfet, y + 1.0)):
        drain = drawn["strips"][1][0]
        via1(cell, drain, at)
        vwire(cell, "met2", drain, at - 0.2, drive_y, MET2)
        via(cell, drain, drive_y, "met2", "met3", 0.4)
        drains.append(drain)
    hwire(cell, "met3", sign * 0.5, drains[-1], drive_y, MET3)
    return ring


def twin(cell, sign, inner, y, gates, nets, top="", bottom="", implant=""):
    """One boost switch of a mirrored pair, its inner diffusion edge inner from x = 0 on the sign side.

    gates and nets run from the outer side inward, nets one a strip, so that the n-side twin is the
    p-side one mirrored. Returns the strips as (x, net) from the outer side and the gate rails.
    """
    width = len(gates) * (BOOST_LENGTH + devices.SOURCE_DRAIN) + devices.SOURCE_DRAIN
    if sign < 0:
        drawn = devices.mos(cell, "n", -inner - width, y, BOOST_FINGER, BOOST_LENGTH, gates, top=top, bottom=bottom,
                            implant=implant)
        strips = [centre for centre, _ in drawn["strips"]]
    else:
        drawn = devices.mos(cell, "n", inner, y, BOOST_FINGER, BOOST_LENGTH, gates[::-1], top=top, bottom=bottom,
                            implant=implant)
        strips = [centre for centre, _ in drawn["strips"]][::-1]
    return list(zip(strips, nets)), drawn["rails"]


def past(x, other, margin=0.2):
    """x moved away from other by margin, so that a wire from other to x encloses a via at x."""
    return x + margin if x > other else x - margin


def rise(cell, x, y, line):
    """Take a strip up on met1 from the diffusion top at y to a met2 line above it."""
    box(cell, "met1", x - devices.STRIP_METAL / 2, y, x + devices.STRIP_METAL / 2, line + 0.16)
    via1(cell, x, line)


def plate_row(cell, select_lines, drive_x):
    """The boost plate switches and feeders, each band's feeder on its selector's side.

    Returns the boost line and the vplate bus end that the pin lane joins.
    """
    y = PLATE_ROW_Y
    top = y + BOOST_FINGER
    stub_y, feed_y, vplate_y = y + 2.5, y + 1.0, y + 3.0
    rails, vplate = [], []
    for sign, side, feeder_bit in ((-1, "p", 1), (1, "n", 0)):
        # Plate switches beside their risers, plate strip outside
        for bit in (1, 0):
            strips, gate = twin(cell, sign, PLATE_SWITCH_X[bit], y, "A", [f"plate{bit}{side}", f"select{bit}"],
                                bottom="A", implant="lvtn")
            rails.append(gate["A"])
            plate, select = strips[0][0], strips[1][0]
            via1(cell, plate, stub_y)
            hwire(cell, "met2", sign * RISER[bit], past(plate, sign * RISER[bit]), stub_y, MET2)
            via(cell, sign * RISER[bit], stub_y, "met2", "met3")
            rise(cell, select, top, select_lines[f"select{bit}"])
            hwire(cell, "met2", past(select, 0), 0.0, select_lines[f"select{bit}"], MET2)

        # Feeder of the band whose selector lies on this side, boost gates outside and drive gates inside
        bit = feeder_bit
        nets = [f"feed{bit}", f"select{bit}", f"feed{bit}", "vplate", f"feed{bit}"]
        strips, gate = twin(cell, sign, FEEDER_X, y, "AABB", nets, top="B", bottom="A", implant="lvtn")
        rails.append(gate["A"])
        feeds = [x for x, net in strips if net.startswith("feed")]
        for x in feeds:
            via1(cell, x, feed_y)
        hwire(cell, "met2", past(feeds[0], feeds[-1]), past(feeds[-1], feeds[0]), feed_y, MET2)
        select = next(x for x, net in strips if net.startswith("select"))
        rise(cell, select, top, select_lines[f"select{bit}"])
        hwire(cell, "met2", past(select, 0), 0.0, select_lines[f"select{bit}"], MET2)
        vplate.append(next(x for x, net in strips if net == "vplate"))
        via1(cell, vplate[-1], vplate_y)
        rail = gate["B"]
        middle = (rail[1] + rail[3]) / 2
        via1(cell, (rail[0] + rail[2]) / 2, middle)
        hwire(cell, "met2", drive_x[bit], past((rail[0] + rail[2]) / 2, drive_x[bit]), middle, MET2)
        via(cell, drive_x[bit], middle, "met2", "met3")

        # Tap the substrate below the row, 0.5 um clear of the plate resistors' rpm
        x0, x1 = sign * 4.8, sign * (PLATE_SWITCH_X[0] + 1.3)
        tap_patch(cell, (min(x0, x1), y - 1.7, max(x0, x1), y - 1.29))

    # Join the vplate strips and take them out to the pin lane
    hwire(cell, "met2", LANE["vplate"], max(vplate) + 0.2, vplate_y, MET2)
    boost = box(cell, "met1", min(rail[0] for rail in rails), rails[0][1], max(rail[2] for rail in rails), rails[0][3])
    return {"boost": boost, "vplate": (LANE["vplate"], vplate_y)}


def node_row(cell):
    """The boost switches of the four varactor bias nodes, the low section's outside the high's.

    Returns the boost line and the y of the vvar and vvarlow buses.
    """
    y = NODE_ROW_Y
    lines = {"vvarlow": y + 0.8, "vvar": y + 1.9, "low": y + 3.0, "high": y + 4.1}
    rails, levels = [], {"vvar": [], "vvarlow": []}
    for sign, side in ((-1, "p"), (1, "n")):
        for section, level in (("high", "vvar"), ("low", "vvarlow")):
            node = ("varlow" if section == "low" else "var") + side
            strips, gate = twin(cell, sign, NODE_SWITCH_X[section], y, "AAA", [level, node, level, node], top="A",
                                implant=NODE_IMPLANT[section])
            rails.append(gate["A"])
            for x, net in strips:
                via1(cell, x, lines[section] if net == node else lines[level])
                if net == level:
                    levels[level].append(x)
            # Run the side line from the section's column to the innermost node strip
            column = sign * COLUMN[section]
            hwire(cell, "met2", column, past(strips[-1][0], column), lines[section], MET2)
            via(cell, column, lines[section], "met2", "met3")
    for level, xs in levels.items():
        hwire(cell, "met2", min(xs) - 0.2, max(xs) + 0.2, lines[level], MET2)
    tap_patch(cell, (-NODE_SWITCH_X["low"] - 2.2, y - 1.2, NODE_SWITCH_X["low"] + 2.2, y - 0.79))
    # Run the boost line out to its pin lane
    right = max(max(rail[2] for rail in rails), LANE["boost"] + 0.3)
    boost = box(cell, "met1", min(rail[0] for rail in rails), rails[0][1], right, rails[0][3])
    return {"boost": boost, **lines}


def mim_array(cell, x, y, unit, columns, rows):
    """An array of MIM units on one met3 sheet and one met4 sheet; (x, y) is the lower-left capm corner."""
    for i in range(columns):
        for j in range(rows):
            devices.mim(cell, x + i * (unit + UNIT_GAP), y + j * (unit + UNIT_GAP), unit, unit)
    capm = (x, y, x + columns * unit + (columns - 1) * UNIT_GAP, y + rows * unit + (rows - 1) * UNIT_GAP)
    bottom = box(cell, "met3", *grow(capm, 0.14))
    top = box(cell, "met4", *grow(capm, -0.1))
    return {"capm": capm, "bottom": bottom, "top": top}


def centring(cell, sign, outer, at, side):
    """The centring MIM of one side, outside its band MIMs, its top plate bridged to the tank side."""
    # Place it on its own vss plate
    start = outer + 0.14 + CAPM_CLEAR + 0.9
    x0, x1 = at(start, start + side)
    unit = devices.mim(cell, x0, BAND_Y, side, side)
    tie_x = sign * (start + side / 2)
    vwire(cell, "met3", tie_x, RING[3] - 0.2, BAND_Y, 1.0)
    via(cell, tie_x, RING[3] - 0.205, "met1", "met3", 0.6)

    # Join the centring MIM's top plate to the tank side over the gap above the band MIMs
    bridge_y = COUPLING_Y - 1.0
    top = unit["top"]
    middle = (top[0] + top[2]) / 2
    box(cell, "met4", middle - 1.5, top[3] - 0.5, middle + 1.5, bridge_y + 0.5)
    hwire(cell, "met4", middle, sign * (MIDDLE_GAP + 6.0), bridge_y, 1.0)
    x0, x1 = at(MIDDLE_GAP + 1.0, outer - 1.0)
    devices.cuts(cell, "via3", (x0, bridge_y - 0.5, x1, bridge_y + 0.5), 0.2, 0.2, 0.09)
    hwire(cell, "met4", x0, x1, bridge_y, 1.0)


def mims(cell, sign, bank):
    """The coupling, band and centring MIMs of one side; returns the outp or outn pin box."""
    def at(x0, x1):
        return (sign * x0, sign * x1) if sign > 0 else (sign * x1, sign * x0)

    # Coupling arrays on top, the low section's above the high section's, mirrored about x = 0
    span = 2 * COUPLING_UNIT + UNIT_GAP
    x0, x1 = at(MIDDLE_GAP, MIDDLE_GAP + span)
    coupling = mim_array(cell, x0, COUPLING_Y, COUPLING_UNIT, 2, 2)
    low = mim_array(cell, x0, COUPLING_Y + span + UNIT_GAP, COUPLING_UNIT, 2, 2)
    box(cell, "met3", coupling["bottom"][0], coupling["bottom"][3] - 0.1, coupling["bottom"][2], low["bottom"][1] + 0.1)
    band = {}
    inner = BAND_START
    for bit in (1, 0):
        x0, x1 = at(inner, inner + bank.band[bit])
        band[bit] = devices.mim(cell, x0, BAND_Y, bank.band[bit], bank.band[bit])
        inner += bank.band[bit] + MIM_GAP
    outer = inner - MIM_GAP
    # Fill the tank side's bottom plate between its MIMs
    x0, x1 = at(MIDDLE_GAP - 0.14, outer + 0.14)
    box(cell, "met3", x0, BAND_Y - 0.14, x1, COUPLING_Y)

    if bank.centring:
        centring(cell, sign, outer, at, bank.centring)

    # Take each top plate down to its riser, the low section's outside the high section's array
    top = coupling["top"]
    x = sign * COLUMN["high"]
    vwire(cell, "met4", x, RISER_TOP, top[1] + 1.0, MET4)
    via(cell, x, RISER_TOP, "met3", "met4", 0.6)
    top = low["top"]
    x = sign * LOW_RISER
    hwire(cell, "met3", sign * COLUMN["low"], x, RISER_TOP, MET3)
    via(cell, x, RISER_TOP, "met3", "met4", 0.6)
    vwire(cell, "met4", x, RISER_TOP, top[1] + 1.0, MET4)
    hwire(cell, "met4", x, sign * COLUMN["high"], top[1] + 1.0, MET4)
    for bit in (0, 1):
        top = band[bit]["top"]
        x = sign * RISER[bit]
        vwire(cell, "met4", x, RISER_TOP, top[1] + 1.0, MET4)
        via(cell, x, RISER_TOP, "met3", "met4", 0.6)

    # Wide pin above the coupling MIMs, from met3 up to met5
    x0, x1 = at(MIDDLE_GAP + 0.5, MIDDLE_GAP + span - 0.5)
    top_edge = low["bottom"][3]
    box(cell, "met3", x0, top_edge - 0.1, x1, top_edge + 3.5)
    pin = (x0, top_edge + 0.5, x1, top_edge + 3.5)
    devices.cuts(cell, "via3", grow(pin, 0, -0.4), 0.2, 0.2, 0.09)
    via_stack(cell, pin, "met4", "met5")
    return pin


def build(name, path):
    bank = BANKS[name]
    library = gdstk.Library("slitone_bank", unit=1e-6, precision=5e-9)
    cell = library.new_cell(name)

    # Guard ring around the devices
    ring = devices.tap_ring(cell, RING, "p")

    # Varactors and their taps
    var = varactors(cell, bank.varactor_fingers)
    tap_patch(cell, (-var["half"], 9.5, var["half"], 9.91))

    # Band switches
    switches = {bit: switch(cell, bit, bank.switch_fingers[bit]) for bit in (0, 1)}

    # Varactor bias resistors, folded, the high section's beside the switches
    bias = {sign: bias_resistor(cell, sign, SWITCH_Y[1] + 2.0) for sign in (-1, 1)}
    low_bias = {sign: bias_resistor(cell, sign, LOW_BIAS_Y) for sign in (-1, 1)}

    # Tie each side's varactor end to its column and its level end to the vvar or vvarlow line
    vvar_y = 10.5
    vvarlow_y = LOW_BIAS_Y - 3.0
    for chains, section, line_y in ((bias, "high", vvar_y), (low_bias, "low", vvarlow_y)):
        for sign, side in ((-1, "p"), (1, "n")):
            net = ("varlow" if section == "low" else "var") + side
            start, end = chains[sign]
            x = sign * COLUMN[section]
            centre = (start[0] + start[2]) / 2
            via(cell, centre, start[1] + 0.4, "met1", "met2", 0.35)
            hwire(cell, "met2", centre, x, start[1] + 0.4, MET2)
            via(cell, x, start[1] + 0.4, "met2", "met3")
            vwire(cell, "met3", x, var[net], RISER_TOP, MET3)
            via(cell, x, var[net], "met2", "met3")
            centre = (end[0] + end[2]) / 2
            via(cell, centre, end[1] + 0.4, "met1", "met2", 0.35)
            vwire(cell, "met2", centre, end[1] + 0.4, line_y, MET2)
        hwire(cell, "met2", -BIAS_X, BIAS_X, line_y, MET2)

    # Plate resistors and dividers
    heads = resistor_block(cell)

    def centre_of(name):
        head = heads[name]["low"]
        return (head[0] + head[2]) / 2

    # Join the select lines over the top heads
    select_lines = {}
    for net, y, names in (("select1", RESISTOR_Y + PLATE_RESISTOR + 0.5, ("XRB1P", "XRL1", "XRH1", "XRB1N")),
                          ("select0", RESISTOR_Y + PLATE_RESISTOR + 1.5, ("XRB0P", "XRH0", "XRL0", "XRB0N"))):
        for name in names:
            via1(cell, centre_of(name), y)
        hwire(cell, "met2", centre_of("XRB1P") - 0.25, centre_of("XRB1N") + 0.25, y, MET2)
        select_lines[net] = y

    # Take the plate ends to the risers, band 1 on met3 and band 0 on met2
    for sign, side in ((-1, "P"), (1, "N")):
        x = centre_of(f"XRB1{side}")
        via(cell, x, RESISTOR_Y - 1.5, "met1", "met3")
        hwire(cell, "met3", x, sign * RISER[1], RESISTOR_Y - 1.5, MET3)
        x = centre_of(f"XRB0{side}")
        via1(cell, x, RESISTOR_Y - 0.5)
        hwire(cell, "met2", x - sign * 0.25, sign * RISER[0], RESISTOR_Y - 0.5, MET2)
        via(cell, sign * RISER[0], RESISTOR_Y - 0.5, "met2", "met3")

    # Run the plate risers from the switch lines to the band MIMs
    for bit in (0, 1):
        lines = switches[bit]["lines"]
        vwire(cell, "met3", -RISER[bit], lines[f"plate{bit}p"], RISER_TOP, MET3)
        vwire(cell, "met3", RISER[bit], lines[f"plate{bit}n"], RISER_TOP, MET3)

    # Tie the lower divider resistors to a tap below the block
    tap = tap_patch(cell, (-2.0, RESISTOR_Y - 3.4, 2.0, RESISTOR_Y - 2.99))
    for name in ("XRL1", "XRL0"):
        x = centre_of(name)
        box(cell, "met1", x - 0.175, tap[1], x + 0.175, RESISTOR_Y - 2.0)
    middle = (tap[1] + tap[3]) / 2
    via(cell, 0.0, middle, "met1", "met4", 0.6)
    hwire(cell, "met4", 0.0, -5.0, middle, 0.6)
    vwire(cell, "met4", -5.0, RING[1] + 0.205, middle, 0.6)
    via(cell, -5.0, RING[1] + 0.205, "met1", "met4", 0.6)

    # Drive lines rise from the upper divider resistors to the selectors
    for bit, sign in ((1, -1), (0, 1)):
        x = centre_of(f"XRH{bit}")
        via(cell, x, RESISTOR_Y - 1.5, "met1", "met3")
        vwire(cell, "met3", x, RESISTOR_Y - 1.5, 59.0 if bit else 58.2, 0.4)

    # Selectors, band 1 on the left and band 0 on the right
    rings = {bit: selector(cell, bit, sign) for bit, sign in ((1, -1), (0, 1))}

    # Boost switches of the plates and the bias nodes
    plates = plate_row(cell, select_lines, {bit: centre_of(f"XRH{bit}") for bit in (0, 1)})
    nodes = node_row(cell)

    # Feed the node row's vvar bus from the vvar line on met4, and its vvarlow bus from the vvarlow line
    feed_x = 1.4
    via(cell, feed_x, vvar_y, "met2", "met4", 0.6)
    vwire(cell, "met4", feed_x, vvar_y, nodes["vvar"], 0.6)
    via(cell, feed_x, nodes["vvar"], "met2", "met4", 0.6)
    vwire(cell, "met2", 0.0, vvarlow_y, nodes["vvarlow"], MET2)

    # Bring the boost ports down to the bottom edge on met4 lanes
    ends = {"vvarlow": vvarlow_y, "vplate": plates["vplate"][1],
            "boost": (nodes["boost"][1] + nodes["boost"][3]) / 2}
    for name, x in LANE.items():
        vwire(cell, "met3", x, PIN_Y, -0.7, MET3)
        via(cell, x, -1.0, "met3", "met4", 0.6)
        vwire(cell, "met4", x, -1.0, ends[name], 0.6)
    via(cell, LANE["vvarlow"], vvarlow_y, "met2", "met4", 0.6)
    via(cell, *plates["vplate"], "met2", "met4", 0.6)
    for line in (plates["boost"], nodes["boost"]):
        via(cell, LANE["boost"], (line[1] + line[3]) / 2, "met1", "met4", 0.6)

    # Band pins rise to the switch gates and on to the selectors
    for bit, sign in ((1, -1), (0, 1)):
        x = sign * 2.4
        rail = switches[bit]["rail"]
        middle = (rail[1] + rail[3]) / 2
        # Step in onto a rail that ends short of the pin's line
        inside = sign * min(2.4, rail[2] - 0.35)
        via(cell, inside, middle, "met1", "met3")
        hwire(cell, "met3", inside, x, middle, MET3)
        vwire(cell, "met3", x, PIN_Y, 52.0, MET3)

    # Join the selector wells to vdd and take vdd down to its pin
    vdd_y = 60.0
    for bit, sign in ((1, -1), (0, 1)):
        top = rings[bit][1]
        # Take the ring's outer corner, clear of the drain's riser
        x = top[2] - 0.3 if sign > 0 else top[0] + 0.3
        via1(cell, x, (top[1] + top[3]) / 2)
        vwire(cell, "met2", x, (top[1] + top[3]) / 2 - 0.2, vdd_y, MET2)
    hwire(cell, "met2", rings[1][1][0] + 0.1, 16.0, vdd_y, MET2)
    via(cell, 16.0, vdd_y, "met2", "met3")
    vwire(cell, "met3", 16.0, PIN_Y, vdd_y, MET3)

    # vtune and vvar pins
    via(cell, 0.8, var["vtune"], "met2", "met3")
    vwire(cell, "met3", 0.8, PIN_Y, var["vtune"], MET3)
    via(cell, -0.8, vvar_y, "met2", "met3")
    vwire(cell, "met3", -0.8, PIN_Y, vvar_y, MET3)

    # MIMs of both tank sides
    pins = {"outp": mims(cell, -1, bank), "outn": mims(cell, 1, bank)}

    # Label the ports
    for name, x in (("band1", -2.4), ("vvar", -0.8), ("vtune", 0.8), ("band0", 2.4), ("vdd", 16.0), *LANE.items()):
        label(cell, name, "met3", (x - 0.25, PIN_Y, x + 0.25, PIN_Y + 1.0))
    label(cell, "vss", "met1", ring[0])
    for name, pin in pins.items():
        label(cell, name, "met5", pin)

    library.write_gds(path)
    return cell


def main(arguments):
    name = arguments[0] if arguments else "vco_bank"
    if name not in BANKS or len(arguments) > 1:
        print(f"usage: draw_bank.py [{' | '.join(BANKS)}]", file=sys.stderr)
        return 2
    OUTPUT.mkdir(parents=True, exist_ok=True)
    path = OUTPUT / f"{name}.gds"
    cell = build(name, path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"draw_bank: wrote {path.relative_to(ROOT)}, {x1 - x0:.2f} x {y1 - y0:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
