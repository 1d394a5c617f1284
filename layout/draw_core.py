"""VCO core layout.

Draws either core from its table of sizes into build/gds/CELL.gds:

    python3 layout/draw_core.py vco_core        the 2.5 GHz core
    python3 layout/draw_core.py vco_core_10g    the 5 GHz core

The pair sits in the middle under its feedback capacitors' gate straps, C1N (outp side) on its
left and C1P (outn side) on its right, mirrored about the pair's centre line. The tail source,
C_T and cs lie below, the gate bias resistors above with a boost switch outside each, and the
coil pins on met5 at the top and bottom edges.
"""
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import box, cuts, grow, label, via_stack  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Sizes of each core, as in its schematic
# The pair's rows alternate AABB and BBAA, each device's fingers split evenly between rows, so
# both devices share one centroid. Each MIM is an array of four square units of one side.
CORES = {
    # Pair of 112 fingers a side in four rows of 28, tail of 42 fingers in two rows
    "vco_core": {
        "pair_rows": ["AABB" * 14, "BBAA" * 14, "BBAA" * 14, "AABB" * 14],
        "tail_rows": ["G" * 21, "G" * 21],
        "c1_unit": 20.125,
        "ct_unit": 17.6,
        "cs_unit": 11.1,
        "c2_side": 6.9,
    },
    # Pair of 60 fingers a side in two rows of 30, tail of 100 fingers in four rows of 25
    "vco_core_10g": {
        "pair_rows": ["AABB" * 15, "BBAA" * 15],
        "tail_rows": ["G" * 25] * 4,
        "c1_unit": 11.325,
        "ct_unit": 27.3,
        "cs_unit": 11.1,
        "c2_side": 4.85,
    },
}

# Pair: pfet_01v8 fingers of 5 um by 0.15 um
PAIR_FINGER = 5.0
PAIR_LENGTH = 0.15
ROW_PITCH = 7.2

# Tail source: pfet_01v8 fingers of 5 um by 0.5 um
TAIL_FINGER = 5.0
TAIL_LENGTH = 0.5

# MIM arrays of two by two units
UNIT_GAP = 1.0

# Resistors
GATE_BIAS = (0.35, 11.1)

# Boost switches: nfet_01v8 of two fingers, 5 um by 0.15 um
BOOST_FINGER = 5.0
BOOST_LENGTH = 0.15
BOOST_GATES = "AA"

# Routing
TRUNK = 2.5
BUS = 1.2
CAPM_CLEAR = 1.5
PIN = 3.0


def rows_of(cell, kind, x, y, finger, length, rows, top, bottom):
    """Draw rows of fingers from (x, y) upward, with a well tap between rows; returns the rows' results."""
    drawn = []
    for index, gates in enumerate(rows):
        drawn.append(devices.mos(cell, kind, x, y + index * ROW_PITCH, finger, length, "D" + gates + "D",
                                 top=top, bottom=bottom))
        # Tap the well between rows, since Magic's latch-up check misses a distant ring
        if index:
            middle = (drawn[-2]["extent"][3] + drawn[-1]["extent"][1]) / 2
            diff = drawn[-1]["diff"]
            devices.tap_strip(cell, (diff[0], middle - 0.205, diff[2], middle + 0.205), "n" if kind == "p" else "p")
    return drawn


def via1(cell, area):
    """Via cuts from met1 to met2 over a box already drawn on both."""
    cuts(cell, "via", area, 0.15, 0.17, 0.085)


def via2(cell, area):
    """Via2 cuts from met2 to met3 over a box already drawn on both."""
    cuts(cell, "via2", area, 0.2, 0.2, 0.085)


def strip_to_bus(cell, centre, bus):
    """Join a met1 source or drain strip to a met2 bus that crosses it."""
    area = (centre - devices.STRIP_METAL / 2, bus[1], centre + devices.STRIP_METAL / 2, bus[3])
    cuts(cell, "via", area, 0.15, 0.17, (0.055, 0.085))


def rings(cell, inner, well):
    """An n tap ring with its nwell around inner, or none, inside a p tap ring; returns both."""
    n_outer = grow(inner, 0.41)
    n_ring = devices.tap_ring(cell, n_outer, "n") if well else None
    p_inner = grow(n_outer, 0.58) if well else inner
    p_ring = devices.tap_ring(cell, grow(p_inner, 0.41), "p")
    return {"n": n_outer if well else None, "p": grow(p_inner, 0.41), "n_sides": n_ring, "p_sides": p_ring}


def mim_array(cell, x, y, unit, columns, rows):
    """An array of MIM units on one met3 sheet and one met4 sheet; (x, y) is the lower-left capm corner."""
    units = []
    for i in range(columns):
        for j in range(rows):
            units.append(devices.mim(cell, x + i * (unit + UNIT_GAP), y + j * (unit + UNIT_GAP), unit, unit))
    capm = (x, y, x + columns * unit + (columns - 1) * UNIT_GAP, y + rows * unit + (rows - 1) * UNIT_GAP)
    bottom = box(cell, "met3", *grow(capm, 0.14))
    top = box(cell, "met4", *grow(capm, -0.1))
    return {"capm": capm, "bottom": bottom, "top": top, "units": units}


def draw(cell_name, sizes):
    """Draw one core from its sizes and return the library."""
    library = gdstk.Library(cell_name)
    cell = library.new_cell(cell_name)
    pair_rows, tail_rows = sizes["pair_rows"], sizes["tail_rows"]
    c1_unit, ct_unit, cs_unit, c2_side = (sizes[key] for key in ("c1_unit", "ct_unit", "cs_unit", "c2_side"))

    # Draw the pair rows
    pair = rows_of(cell, "p", 0.0, 0.0, PAIR_FINGER, PAIR_LENGTH, pair_rows, top="A", bottom="B")
    right = pair[0]["diff"][2]
    centre = right / 2
    low = pair[0]["extent"][1]
    high = pair[-1]["extent"][3]

    # Gate trunks beside the rows, gaten left and gatep right
    gaten = box(cell, "met1", -0.9, low + 0.02, -0.4, high + 0.6)
    gatep = box(cell, "met1", right + 0.4, pair[0]["rails"]["A"][1], right + 0.9, high + 0.6)
    for row in pair:
        rail = row["rails"]["B"]
        box(cell, "met1", gaten[0], rail[1], rail[2], rail[3])
        rail = row["rails"]["A"]
        box(cell, "met1", rail[0], rail[1], gatep[2], rail[3])
    pair_rings = rings(cell, (gaten[0] - 0.45, low - 0.45, gatep[2] + 0.45, gaten[3] + 0.45), well=True)
    p_ring = pair_rings["p"]

    # Drain and source buses over each row, the drains to met3 trunks whose height follows C1
    outp_trunk = (p_ring[0] - 0.85 - TRUNK, None, p_ring[0] - 0.85, None)
    outn_trunk = (p_ring[2] + 0.85, None, p_ring[2] + 0.85 + TRUNK, None)
    cs_buses = []
    for row in pair:
        y = row["diff"][1]
        outp = box(cell, "met2", outp_trunk[0], y + 0.2, right + 0.1, y + 0.2 + BUS)
        cs = box(cell, "met2", -0.1, y + 1.9, right + 0.1, y + 1.9 + BUS)
        outn = box(cell, "met2", -0.1, y + 3.6, outn_trunk[2], y + 3.6 + BUS)
        cs_buses.append(cs)
        for x, net in row["strips"]:
            strip_to_bus(cell, x, {"S": cs, "A": outp, "B": outn}[net])
        via2(cell, (outp_trunk[0], outp[1], outp_trunk[2], outp[3]))
        via2(cell, (outn_trunk[0], outn[1], outn_trunk[2], outn[3]))

    # Source straps on met3 down to the cs bar, tied to the pair's n ring
    cs_bar_top = p_ring[1] - 1.0
    cs_bar = box(cell, "met3", 0.5, cs_bar_top - 2.0, right - 0.5, cs_bar_top)
    n_bottom = pair_rings["n_sides"][0]
    for index in range(5):
        x = 1.2 + index * (right - 2.4 - 1.5) / 4
        strap = box(cell, "met3", x, cs_bar[1], x + 1.5, cs_buses[-1][3])
        for bus in cs_buses:
            box(cell, "met2", x, bus[1], x + 1.5, bus[3])
            via2(cell, (x, bus[1], x + 1.5, bus[3]))
        via_stack(cell, (strap[0], n_bottom[1], strap[2], n_bottom[3]), "met1", "met3")

    # Gate exits over the rings to met4 stacks above the pair
    stack_low = p_ring[3] + 0.6
    gate_stacks = {}
    for name, trunk, side in (("gaten", gaten, -1), ("gatep", gatep, 1)):
        top = (trunk[0], trunk[3] - 0.5, trunk[2], trunk[3])
        box(cell, "met2", *top)
        via1(cell, top)
        x0 = trunk[0] if side < 0 else trunk[2] - 1.3
        stack = (x0, stack_low, x0 + 1.3, stack_low + 1.3)
        box(cell, "met2", trunk[0], top[1], trunk[2], stack[3])
        gate_stacks[name] = via_stack(cell, stack, "met1", "met4")

    # C1N left of the pair, C1P right, mirrored
    c1_span = 2 * c1_unit + UNIT_GAP
    c1_low = stack_low + 1.3 + 1.0 - c1_span
    c1n = mim_array(cell, outp_trunk[0] - 0.5 - c1_span, c1_low, c1_unit, 2, 2)
    c1p = mim_array(cell, outn_trunk[2] + 0.5, c1_low, c1_unit, 2, 2)
    for sheet, trunk in ((c1n, outp_trunk), (c1p, outn_trunk)):
        box(cell, "met3", min(sheet["bottom"][2], trunk[0]), sheet["bottom"][1],
            max(sheet["bottom"][0], trunk[2]), sheet["bottom"][3])
    box(cell, "met4", c1n["top"][2] - 1.0, gate_stacks["gaten"][1], gate_stacks["gaten"][2], gate_stacks["gaten"][3])
    box(cell, "met4", gate_stacks["gatep"][0], gate_stacks["gatep"][1], c1p["top"][0] + 1.0, gate_stacks["gatep"][3])

    # C2N and C2P above the pair, bottom plates on vss
    c2_low = stack_low + 1.3 + CAPM_CLEAR
    for name, x in (("gaten", 0.5), ("gatep", right - 0.5 - c2_side)):
        unit = devices.mim(cell, x, c2_low, c2_side, c2_side)
        stack = gate_stacks[name]
        join_x = (x + 0.3, x + 1.6) if name == "gaten" else (x + c2_side - 1.6, x + c2_side - 0.3)
        box(cell, "met4", min(join_x[0], stack[0]), stack[1], max(join_x[1], stack[2]), stack[3])
        box(cell, "met4", join_x[0], stack[1], join_x[1], unit["top"][1] + 1.0)
        # Drop the bottom plate to the pair's p ring
        drop_x = x + c2_side / 2 - 0.75
        box(cell, "met3", drop_x, p_ring[3] - 0.41, drop_x + 1.5, unit["bottom"][1] + 0.5)
        via_stack(cell, (drop_x, p_ring[3] - 0.41, drop_x + 1.5, p_ring[3]), "met1", "met3")

    # Gate bias resistors between the C2 units, heads down to the gate stacks
    resistor_low = stack_low + 2.0 + 0.3
    bias = {}
    for name, x in (("gaten", centre - 2.5 - GATE_BIAS[0]), ("gatep", centre + 2.5)):
        bias[name] = devices.res_high_po(cell, x, resistor_low + 2.0, *GATE_BIAS)
        head = bias[name]["low"]
        stack = gate_stacks[name]
        box(cell, "met1", min(head[0], stack[0]), stack[1], max(head[2], stack[2]), stack[1] + 0.5)
        box(cell, "met1", head[0], stack[1], head[2], head[3])

    # Boost switches outside the gate bias resistors, gates on one boost line below them
    switch_width = len(BOOST_GATES) * (BOOST_LENGTH + devices.SOURCE_DRAIN) + devices.SOURCE_DRAIN
    # Gate rails 0.2 um above the resistors' low heads
    switch_y = bias["gaten"]["low"][3] + 0.2 + 0.145 + 0.515
    sources, rails = [], []
    for name, sign in (("gaten", -1), ("gatep", 1)):
        rpm = bias[name]["extent"]
        x = rpm[2] + 0.5 if sign > 0 else rpm[0] - 0.5 - switch_width
        switch = devices.mos(cell, "n", x, switch_y, BOOST_FINGER, BOOST_LENGTH, BOOST_GATES, bottom="A")
        # Take the drain down to the gate's bar from the resistor head
        drain = next(strip for strip, net in switch["strips"] if net == "A")
        bar_y = gate_stacks[name][1] + 0.25
        middle = switch_y + BOOST_FINGER / 2
        box(cell, "via", drain - 0.075, middle - 0.075, drain + 0.075, middle + 0.075)
        box(cell, "met2", drain - 0.2, bar_y - 0.25, drain + 0.2, middle + 0.25)
        via1(cell, (drain - 0.2, bar_y - 0.25, drain + 0.2, bar_y + 0.25))
        # Raise the sources to the vgate bar
        for strip, net in switch["strips"]:
            if net == "S":
                box(cell, "met1", strip - devices.STRIP_METAL / 2, switch_y, strip + devices.STRIP_METAL / 2,
                    bias[name]["high"][3])
                sources.append(strip)
        # Tap the substrate beside the switch
        diff = switch["diff"]
        tap_x = diff[2] + 0.41 if sign > 0 else diff[0] - 0.82
        devices.tap_strip(cell, (tap_x, diff[1], tap_x + 0.41, diff[3]), "p")
        rails.append(switch["rails"]["A"])
    boost = box(cell, "met1", rails[0][0], rails[0][1], rails[-1][2], rails[-1][3])
    label(cell, "boost", "met1", boost)
    vgate = box(cell, "met1", min(sources) - devices.STRIP_METAL / 2, bias["gaten"]["high"][3] - 0.5,
                max(sources) + devices.STRIP_METAL / 2, bias["gaten"]["high"][3])

    # Take the trunks up to the coil pins above the gate bias
    top_edge = vgate[3] + 2.0 + PIN
    for name, trunk in (("outp", outp_trunk), ("outn", outn_trunk)):
        sheet = c1n if name == "outp" else c1p
        box(cell, "met3", trunk[0], sheet["bottom"][3] - 1.0, trunk[2], top_edge)
        pin = via_stack(cell, (trunk[0], top_edge - PIN, trunk[2], top_edge), "met3", "met5")
        label(cell, name, "met5", pin)

    # Tail source below the cs bar
    tail_x = centre - (len(tail_rows[0]) + 2) * (TAIL_LENGTH + devices.SOURCE_DRAIN) / 2 - devices.SOURCE_DRAIN / 2
    tail_top = min(cs_bar[1] - 1.0 - 0.58 - 0.41 - 0.41 - 0.45 - 0.68 - 0.4, c1n["capm"][1] - 1.6)
    tail_y = tail_top - (len(tail_rows) - 1) * ROW_PITCH - TAIL_FINGER
    tail = rows_of(cell, "p", tail_x, tail_y, TAIL_FINGER, TAIL_LENGTH, tail_rows, top="G", bottom="")
    tail_right = tail[0]["diff"][2]
    vbp = box(cell, "met1", tail_x - 0.9, tail[0]["rails"]["G"][1], tail_x - 0.4, tail[-1]["rails"]["G"][3])
    for row in tail:
        rail = row["rails"]["G"]
        box(cell, "met1", vbp[0], rail[1], rail[2], rail[3])
    tail_rings = rings(cell, (vbp[0] - 0.45, tail_y - 0.13 - 0.45, tail_right + 0.9, tail[-1]["extent"][3] + 0.45), well=True)
    label(cell, "vbp", "met1", (vbp[0], vbp[1], vbp[2], vbp[1] + 1.0))

    # Source and drain buses of the tail, vdd to the n ring and tail to C_T
    tail_trunk = (tail_rings["p"][0] - 0.85 - TRUNK, None, tail_rings["p"][0] - 0.85, None)
    n_right = tail_rings["n_sides"][3]
    for row in tail:
        y = row["diff"][1]
        vdd_bus = box(cell, "met2", tail_x - 0.1, y + 0.3, n_right[2], y + 2.2)
        tail_bus = box(cell, "met2", tail_trunk[0], y + 2.8, tail_right + 0.1, y + 4.7)
        for x, net in row["strips"]:
            strip_to_bus(cell, x, {"S": vdd_bus, "G": tail_bus}[net])
        via1(cell, (n_right[0], vdd_bus[1], n_right[2], vdd_bus[3]))
        via2(cell, (tail_trunk[0], tail_bus[1], tail_trunk[2], tail_bus[3]))
    label(cell, "vdd", "met1", tail_rings["n_sides"][3])

    # C_T left of the tail source, its bottom plate on tail
    ct_span = 2 * ct_unit + UNIT_GAP
    ct_top = min(c1n["capm"][1] - 0.28 - 1.2 - 0.3, tail_rings["p"][3])
    ct = mim_array(cell, tail_trunk[0] - 0.5 - ct_span, ct_top - ct_span, ct_unit, 2, 2)
    box(cell, "met3", ct["bottom"][2], tail[0]["diff"][1] + 2.6, tail_trunk[2], tail[-1]["diff"][1] + 4.9)

    # Tie C_T's top plate to vdd under the tail rows, below C1N's top plate
    n_bottom = tail_rings["n_sides"][0]
    stack = via_stack(cell, (n_bottom[0] + 0.5, n_bottom[1], n_bottom[0] + 2.0, n_bottom[3]), "met1", "met4")
    box(cell, "met4", ct["top"][2] - 1.0, stack[1], stack[2], stack[3])

    # cs capacitor right of the tail source, its top plate on the cs bar
    cs_span = 2 * cs_unit + UNIT_GAP
    xcs = mim_array(cell, c1p["capm"][0], ct["capm"][3] - cs_span, cs_unit, 2, 2)
    stack = via_stack(cell, (cs_bar[2] - 1.5, cs_bar[1], cs_bar[2], cs_bar[3]), "met3", "met4")
    column = (outn_trunk[0] + 0.3, outn_trunk[2] - 0.3)
    box(cell, "met4", stack[0], stack[1], column[1], stack[3])
    box(cell, "met4", column[0], xcs["top"][3] - 1.5, column[1], stack[3])
    box(cell, "met4", column[0], xcs["top"][3] - 1.5, xcs["top"][0] + 1.0, xcs["top"][3])

    # Tie the cs capacitor's bottom plate to the tail's p ring, and join the two p rings
    p_right = tail_rings["p_sides"][3]
    # Raise the tie to the capacitor's foot where the tail reaches below it
    tie_low = max(tail_y + 1.0, xcs["bottom"][1] + 0.5)
    tie = (p_right[0], tie_low, xcs["bottom"][0] + 1.5, tie_low + 1.5)
    box(cell, "met1", *tie)
    box(cell, "met3", xcs["bottom"][0] - 0.5 - 1.5, tie[1], xcs["bottom"][0] + 0.5, tie[3])
    via_stack(cell, (xcs["bottom"][0] - 2.0, tie[1], xcs["bottom"][0] - 0.6, tie[3]), "met1", "met3")
    box(cell, "met1", centre - 0.5, tail_rings["p"][3] - 0.41, centre + 0.5, p_ring[1] + 0.41)
    label(cell, "vss", "met1", pair_rings["p_sides"][0])

    # Coil pins at the bottom edge: tail from C_T's sheet, cs from the cs capacitor's top plate
    bottom_edge = ct["bottom"][1] - 1.0
    pin = via_stack(cell, (ct["bottom"][2] - TRUNK, bottom_edge - PIN, ct["bottom"][2], bottom_edge), "met3", "met5")
    box(cell, "met3", pin[0], pin[1], pin[2], ct["bottom"][1] + 0.5)
    label(cell, "tail", "met5", pin)
    pin = via_stack(cell, (xcs["top"][0], bottom_edge - PIN, xcs["top"][0] + TRUNK, bottom_edge), "met4", "met5")
    box(cell, "met4", pin[0], pin[1], pin[2], xcs["top"][1] + 0.5)
    label(cell, "cs", "met5", pin)
    label(cell, "vgate", "met1", vgate)

    return library


def main(arguments):
    if len(arguments) > 1 or (arguments and arguments[0] not in CORES):
        print(f"usage: python3 layout/draw_core.py [{' | '.join(CORES)}]")
        return 2
    name = arguments[0] if arguments else "vco_core"
    print(f"draw_core: drawing {name}")
    library = draw(name, CORES[name])
    output = ROOT / "build" / "gds" / f"{name}.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"draw_core: wrote {output.relative_to(ROOT)}, {x1 - x0:.1f} by {y1 - y0:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
