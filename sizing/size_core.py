"""VCO core sizing."""
import functools
import math
import sys

import numpy

import corners
import devices
import gmid
import size_bank
import size_bias
import size_buffer
from devices import corner_by_name, junctions, mim, mim_side, res_high_po, res_length

F0 = size_bank.F0
OMEGA = size_bank.OMEGA
HALF_COIL = size_bank.HALF_COIL
HALF_LOSS = 2.83
TANK = size_bank.TANK

# Loaded Q of 7 sets the low end, which start-up must survive, the coil alone the high end
RP_WINDOW = (400.0, 2 * (OMEGA * HALF_COIL) ** 2 / HALF_LOSS)

# Swing window of the specification's start-up rows and the design's own top
SWING_WINDOW = (1.0, 2.2)

TAIL_CURRENT = size_bias.IREF * size_bias.TAIL_RATIO
SIDE_CURRENT = TAIL_CURRENT / 2

# Cross-coupled pair, body on cs
PAIR_LENGTH = 0.15
PAIR_FINGER = 5.0
PAIR_FINGERS = 112

# Gate divider
DIVIDER = 0.85
C2 = 0.10e-12
GATE_BIAS = 12e3
GATE_BIAS_WIDTH = 0.35


# Tail source, the bias diode's own finger repeated
TAIL_LENGTH = size_bias.LENGTH
TAIL_FINGERS = size_bias.DIODE_FINGERS * size_bias.TAIL_RATIO
TAIL_SHUNT = 2.5e-12

# Divider supply current at tt, the divide bench's figure on the schematic, which sizing cannot give
DIVIDER_CURRENT = 1.33e-3
POWER_GOAL = 10e-3

# Tail filter at cs
CS_MIM = 1.0e-12

# Amplitude loop: C_T and cs together are the capacitance that the pair charges as its swing changes.
# At slow the swing at the top of code 0 never settles with 9.8 pF and still rings with 5.3 pF, so
# the core holds it under 5 pF (the failure note Undamped amplitude loop at the top of code 0).
LOOP_CAPACITANCE_MAX = 5.0e-12

# The drawn core splits C1, C_T and the cs capacitor into four square units of a quarter of the area each
UNITS = 4
TAIL_Q = 8.0
COIL_END = 20e-15
TAIL_COIL = 0.995e-9
WIRE = {"outp": 15e-15, "gate": 5e-15, "cs": 10e-15, "tail": 10e-15, "vbp": 10e-15}

# Values of the 5 GHz core that differ from the 2.5 GHz core's
BANDS = {"10g": {
    "HALF_LOSS": 2.51,
    # Loaded Q of 7 at 5 GHz on the 1.6 nH coil, the review's case
    "RP_WINDOW": (352.0, 503.0),
    "TAIL_FINGERS": 100,
    # 300 um, 0.49 pF on each side with the divider at n 0.76
    "PAIR_FINGERS": 60,
    "DIVIDER": 0.76,
    "C2": 0.05e-12,
    "TAIL_SHUNT": 6.0e-12,
    "CS_MIM": 1.0e-12,
    "TAIL_COIL": 0.216e-9,
}}
BAND = "5g"

# Slow-hot crossing, where a PMOS at fixed current gives its least gm
SLOW_HOT = {"name": "slow_hot", "process": "ss", "vdd": 1.71, "temp": 85}
# Start-up gain that the 5 GHz pair must reach at fast and at the slow-hot crossing
GAIN_TARGET = 2.0
SIDE_BUDGET = 0.45e-12


def select(band):
    """Switch the module to one band's values before anything is computed."""
    global BAND, F0, OMEGA, HALF_COIL, TANK, TAIL_CURRENT, SIDE_CURRENT
    if band == "5g":
        return
    size_bank.select(band)
    globals().update(BANDS[band])
    BAND = band
    F0, OMEGA, HALF_COIL, TANK = size_bank.F0, size_bank.OMEGA, size_bank.HALF_COIL, size_bank.TANK
    TAIL_CURRENT = size_bias.IREF / size_bias.DIODE_FINGERS * TAIL_FINGERS
    SIDE_CURRENT = TAIL_CURRENT / 2


def unit_side(capacitance):
    """Side of one of the four units that hold a square MIM's area."""
    return mim_side(capacitance) / 2


def mim_units(capacitance, corner):
    """Capacitance of four units, whose edges add a little to the single square's."""
    side = unit_side(capacitance)
    return UNITS * mim(side, side, corner)


def gate_loading(corner):
    """Differential tank loading of the two gate bias resistors, seen through the divider."""
    n = divider(corner)[0]
    return 2 * res_high_po(GATE_BIAS_WIDTH, res_length(GATE_BIAS, GATE_BIAS_WIDTH), corner) / n ** 2


def pair_width():
    return PAIR_FINGER * PAIR_FINGERS


def tail_width():
    return size_bias.FINGER * TAIL_FINGERS


def vgate(corner):
    return size_bias.mirror(corner)[3]["XMG"]["voltage"]


def operating(corner, kind, length, width, current):
    """Table point of a device carrying a current."""
    table = gmid.load_table(corner["name"], kind, length)
    vgs = devices.vgs_at_current(table, current / width)
    point = {name: gmid.at_vgs(table, vgs, name) for name in table if name != "vgs"}
    point["vgs"] = vgs
    point["gm"] = point["gm_per_um"] * width
    point["gds"] = point["gds_per_um"] * width
    point["cgg"] = point["cgg_per_um"] * width * 1e-15
    return point


@functools.lru_cache(maxsize=None)
def pair_caps(name):
    """Junction, overlap and intrinsic capacitances of one pair device at its operating point."""
    corner = corner_by_name(name)
    width = pair_width()
    point = operating(corner, "pfet", PAIR_LENGTH, width, SIDE_CURRENT)
    source = vgate(corner) + point["vgs"]
    area, perimeter = junctions(width, PAIR_FINGERS)
    body = "\n".join([
        f"Vs s 0 {source:.4f}", f"Vg g 0 {vgate(corner):.4f}", "Vd d 0 0",
        f"XM d g s s sky130_fd_pr__pfet_01v8 w={width:g} l={PAIR_LENGTH:g} nf={PAIR_FINGERS} "
        f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"])
    device = "@m.xm.msky130_fd_pr__pfet_01v8"
    names = ("id", "capbd", "cgdo", "cgso", "cdd", "cdg", "cgs", "cgg")
    commands = ["op"] + [f"echo value {n} $&{device}[{n}]" for n in names]
    return devices.simulate(corner, body, commands)


def divider(corner):
    """Gate divider ratio n at one corner."""
    c1 = mim_units(c1_value(), corner)
    c2_side = mim_side(C2)
    c2 = mim(c2_side, c2_side, corner)
    cgg = operating(corner, "pfet", PAIR_LENGTH, pair_width(), SIDE_CURRENT)["cgg"]
    return c1 / (c1 + c2 + cgg), c1, c2, cgg


def c1_value():
    """C1 for the target divider ratio with the pair's Cgg at tt."""
    cgg = operating(corner_by_name("tt"), "pfet", PAIR_LENGTH, pair_width(), SIDE_CURRENT)["cgg"]
    side = mim_side(C2)
    return DIVIDER / (1 - DIVIDER) * (mim(side, side, corner_by_name("tt")) + cgg)


def pair_side(corner):
    """Capacitance the core puts on each tank side."""
    n, c1, _, _ = divider(corner)
    caps = pair_caps(corner["name"])
    junction = caps["capbd"]
    overlap = caps["cgdo"] * (1 + n)
    intrinsic = -caps["cdd"] + n * -caps["cdg"]
    return {"pair drain junction": junction, "pair Cgd overlap with the gate swing": overlap,
            "pair intrinsic drain charge": intrinsic, "C1 path": c1 * (1 - n),
            "core wiring": WIRE["outp"]}


def tail_resonance(corner, inductance):
    """Resonance of the tail coil with cs in series with C_T."""
    caps = pair_caps(corner["name"])
    common = mim_units(CS_MIM, corner) + 2 * (-caps["cgs"]) + COIL_END + WIRE["cs"]
    shunt = mim_units(TAIL_SHUNT, corner) + COIL_END + WIRE["tail"]
    series = common * shunt / (common + shunt)
    return 1 / (2 * math.pi * math.sqrt(inductance * series)), common, shunt


def tail_coil():
    """Tail coil and its loss for Q 8.

    The coil resonates at 2 f0 at tt with cs in series with C_T, both as drawn units.
    """
    return TAIL_COIL, 2 * OMEGA * TAIL_COIL / TAIL_Q


def vbp_charge(corner):
    """Gate charge on vbp and iref over the reference current."""
    table = gmid.load_table(corner["name"], "pfet", TAIL_LENGTH)
    point = operating(corner, "pfet", TAIL_LENGTH, tail_width(), TAIL_CURRENT)
    mask = table["vgs"] <= point["vgs"]
    per_um = numpy.trapezoid(table["cgg_per_um"][mask], table["vgs"][mask]) * 1e-15
    fingers = TAIL_FINGERS + size_bias.DIODE_FINGERS + sum(f for _, f in size_bias.LEGS.values())
    wires = WIRE["vbp"] + 20e-15
    charge = per_um * fingers * size_bias.FINGER + wires * point["vgs"]
    return charge, charge / size_bias.IREF, point["vgs"]


def pair_probe(corner):
    """Operating point of one pair device carrying its side current, from an ngspice probe."""
    width = pair_width()
    area, perimeter = junctions(width, PAIR_FINGERS)
    gate = size_bias.TARGETS["vgate"]
    body = "\n".join([
        f"Vg g 0 {gate:.4f}", "Vd d 0 0", f"Is 0 s {SIDE_CURRENT:g}",
        f"XM d g s s sky130_fd_pr__pfet_01v8 w={width:g} l={PAIR_LENGTH:g} nf={PAIR_FINGERS} "
        f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"])
    device = "@m.xm.msky130_fd_pr__pfet_01v8"
    commands = ["op", "let vsg = v(s) - v(g)", "echo value vsg $&vsg"]
    commands += [f"echo value {n} $&{device}[{n}]" for n in ("gm", "gds", "cgg")]
    return devices.simulate(corner, body, commands)


def gain_corners():
    """Locked corners, the crossings and the slow-hot crossing."""
    return [*devices.every_corner(), SLOW_HOT]


def divider_at(corner, cgg):
    """Gate divider ratio n at any corner, from the pair's Cgg there."""
    c1 = mim_units(c1_value(), corner)
    side = mim_side(C2)
    return c1 / (c1 + mim(side, side, corner) + cgg)


def frequency(capacitance):
    return 1 / (2 * math.pi * math.sqrt(HALF_COIL * capacitance))


def print_instances(width):
    """Print the instance values of the pair, tail, MIMs and gate resistors."""
    print("size_core: instance values")
    area, perimeter = junctions(tail_width(), TAIL_FINGERS)
    print(f"size XMT w={tail_width():g} l={TAIL_LENGTH:g} nf={TAIL_FINGERS} ad={area:g} as={area:g} "
          f"pd={perimeter:g} ps={perimeter:g}")
    for prefix, value in (("XCT", TAIL_SHUNT), ("XCS", CS_MIM)):
        side = unit_side(value)
        for unit in range(1, UNITS + 1):
            print(f"size {prefix}{unit} w={side:g} l={side:g}")
    area, perimeter = junctions(width, PAIR_FINGERS)
    for name in ("XM1", "XM2"):
        print(f"size {name} w={width:g} l={PAIR_LENGTH:g} nf={PAIR_FINGERS} ad={area:g} as={area:g} "
              f"pd={perimeter:g} ps={perimeter:g}")
    c1_side = unit_side(c1_value())
    for name in ("XC1P", "XC1N"):
        for unit in range(1, UNITS + 1):
            print(f"size {name}{unit} w={c1_side:g} l={c1_side:g}")
    c2_side = mim_side(C2)
    for name in ("XC2P", "XC2N"):
        print(f"size {name} w={c2_side:g} l={c2_side:g}")
    gate_length = res_length(GATE_BIAS, GATE_BIAS_WIDTH)
    for name in ("XRGP", "XRGN"):
        print(f"size {name} w={GATE_BIAS_WIDTH:g} l={gate_length:g}")


def main_10g():
    width = pair_width()
    print(f"size_core: band {BAND}, vco_core_10g")
    print(f"size_core: pair pfet_01v8 w {width:g} um, l {PAIR_LENGTH:g} um at {SIDE_CURRENT * 1e3:.1f} mA a side, "
          f"tail {TAIL_FINGERS} fingers of {size_bias.FINGER:g} um for {TAIL_CURRENT * 1e3:.1f} mA")
    print(f"size_core: gate divider C1 {c1_value() * 1e12:.3f} pF, C2 {C2 * 1e12:.2f} pF, target n {DIVIDER:g}")
    print(f"size_core: start-up loop gain G = n gm Rp/2 at Rp {RP_WINDOW[0]:.0f} ohm (loaded Q 7) and "
          f"{RP_WINDOW[1]:.0f} ohm (coil alone), then with pair gds and the gate bias loading")
    gains = {}
    for corner in gain_corners():
        point = pair_probe(corner)
        n = divider_at(corner, point["cgg"])
        plain = [n * point["gm"] * rp / 2 for rp in RP_WINDOW]
        load = 2 * res_high_po(GATE_BIAS_WIDTH, res_length(GATE_BIAS, GATE_BIAS_WIDTH), corner) / n ** 2
        lossy = [(n * point["gm"] / 2) / (1 / rp + 1 / load + point["gds"] / 2) for rp in RP_WINDOW]
        gains[corner["name"]] = plain[0]
        label = f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"
        print(f"  {corner['name']:>18} ({label}): Vsg {point['vsg']:.3f} V, gm {point['gm'] * 1e3:.1f} mS, "
              f"gds {point['gds'] * 1e3:.2f} mS, Cgg {point['cgg'] * 1e12:.3f} pF, n {n:.3f}, "
              f"G {plain[0]:.2f} and {plain[1]:.2f}, with losses {lossy[0]:.2f} and {lossy[1]:.2f}")
    least = min(gains, key=gains.get)
    for name in ("fast", "slow_hot"):
        verdict = "meets" if gains[name] >= GAIN_TARGET else "misses"
        print(f"  {name}: G {gains[name]:.2f} {verdict} the target of {GAIN_TARGET:g}")
    print(f"  least G {gains[least]:.2f} at {least}")

    print("size_core: swing (4/pi) I Rp over the Rp window")
    for corner in corners.corners():
        swing = [4 / math.pi * TAIL_CURRENT * rp for rp in RP_WINDOW]
        print(f"  {corner['name']:>4}: {swing[0]:.2f} to {swing[1]:.2f} Vpp (window {SWING_WINDOW[0]:g} to "
              f"{SWING_WINDOW[1]:g} Vpp), the start-up bench judges it")

    coil, loss = tail_coil()
    print(f"size_core: headroom with the pair at rest (tail pfet w {tail_width():g} um, l {TAIL_LENGTH:g} um)")
    for corner in corners.corners():
        point = operating(corner, "pfet", PAIR_LENGTH, width, SIDE_CURRENT)
        tail = operating(corner, "pfet", TAIL_LENGTH, tail_width(), TAIL_CURRENT)
        common = vgate(corner) + point["vgs"]
        available = corner["vdd"] - common - TAIL_CURRENT * loss
        print(f"  {corner['name']:>4}: vgate {vgate(corner):.3f} + pair Vsg {point['vgs']:.3f} = cs "
              f"{common:.3f} V, tail Vsd {available:.3f} V against Vdsat {tail['vdsat']:.3f} V "
              f"(margin {available - tail['vdsat']:+.3f} V)")

    print("size_core: tank capacitance on each side at tt, code 1, Vtune 0.9 V")
    tt = corner_by_name("tt")
    core = pair_side(tt)
    parts = {**core, **{k: v for k, v in size_bank.tank_parts().items()}}
    for label, value in parts.items():
        print(f"  {label:<44} {value * 1e12:6.3f} pF")
    total = sum(parts.values())
    print(f"  {'sum':<44} {total * 1e12:6.3f} pF")
    print(f"  {'core alone':<44} {sum(core.values()) * 1e12:6.3f} pF (budget about {SIDE_BUDGET * 1e12:g})")
    print(f"  {'needed for 5 GHz':<44} {TANK * 1e12:6.3f} pF")
    print("  The centring MIM was set from the schematic tuning run at tt, since the estimate leaves out the")
    print("  buffer's and the bank's nonlinear loads.")

    print("size_core: code frequencies from the estimated capacitance, Vtune 0.2, 0.9 and 1.6 V")
    for corner in corners.corners():
        core_side = sum(pair_side(corner).values())
        for code in range(4):
            values = [frequency(core_side + size_bank.bank_side(corner["name"], code, vtune)) for vtune in (0.2, 0.9, 1.6)]
            print(f"  {corner['name']:>4} code {code}: " + ", ".join(f"{v / 1e9:.3f}" for v in values) + " GHz")

    print(f"size_core: tail filter, coil {coil * 1e9:.3f} nH with {loss:.2f} ohm for Q {TAIL_Q:g}")
    for corner in corners.corners():
        resonance, common, shunt = tail_resonance(corner, coil)
        print(f"  {corner['name']:>4}: cs {common * 1e12:.2f} pF, C_T {mim_units(TAIL_SHUNT, corner) * 1e12:.2f} pF, "
              f"resonance {resonance / 1e9:.2f} GHz, {(resonance / (2 * F0) - 1) * 100:+.1f}% from {2 * F0 / 1e9:g} GHz")

    # Charge the tail line from its own diode alone, as the bias block will
    slow = corner_by_name("slow")
    table = gmid.load_table("slow", "pfet", TAIL_LENGTH)
    tail = operating(slow, "pfet", TAIL_LENGTH, tail_width(), TAIL_CURRENT)
    mask = table["vgs"] <= tail["vgs"]
    per_um = numpy.trapezoid(table["cgg_per_um"][mask], table["vgs"][mask]) * 1e-15
    charge = per_um * (TAIL_FINGERS + size_bias.DIODE_FINGERS) * size_bias.FINGER + WIRE["vbp"] * tail["vgs"]
    print(f"size_core: vbp_10g gate charge at slow {charge * 1e12:.2f} pC to Vsg {tail['vgs']:.3f} V, "
          f"{charge / size_bias.IREF * 1e9:.1f} ns at {size_bias.IREF * 1e6:.0f} uA from its own diode")

    print("size_core: supply current at tt for the power table")
    point = operating(tt, "pfet", PAIR_LENGTH, width, SIDE_CURRENT)
    drain = vgate(tt) + point["vgs"] + TAIL_CURRENT * loss
    current = size_bias.leg_current(TAIL_FINGERS, drain)
    print(f"  vco_core_10g tail {current * 1e3:.3f} mA ({current * tt['vdd'] * 1e3:.2f} mW), "
          f"its own tail line's diode and the bank draw the rest in the bias block")

    print_instances(width)
    for name in ("Ltankp", "Ltankn"):
        print(f"size {name} {HALF_COIL * 1e9:g}n")
    for name in ("Rtankp", "Rtankn"):
        print(f"size {name} {HALF_LOSS:.2f}")
    print(f"size Ltail {coil * 1e9:g}n")
    print(f"size Rtail {loss:.2f}")
    return 0


def main(arguments):
    if len(arguments) > 1 or (arguments and arguments[0] not in BANDS):
        print(f"usage: size_core.py [{'|'.join(BANDS)}]", file=sys.stderr)
        return 2
    if arguments:
        select(arguments[0])
        return main_10g()
    width = pair_width()
    print(f"size_core: pair pfet_01v8 w {width:g} um, l {PAIR_LENGTH:g} um at {SIDE_CURRENT * 1e3:.1f} mA a side")
    rows = {}
    for corner in corners.corners():
        point = operating(corner, "pfet", PAIR_LENGTH, width, SIDE_CURRENT)
        n, c1, c2, cgg = divider(corner)
        rows[corner["name"]] = (point, n)
        print(f"  {corner['name']:>4}: Vsg {point['vgs']:.3f} V, gm {point['gm'] * 1e3:.1f} mS, "
              f"gm/ID {point['gm_id']:.1f}, gds {point['gds'] * 1e3:.2f} mS, Cgg {cgg * 1e12:.3f} pF, "
              f"|Vt| {point['vth']:.3f} V, n = C1/(C1+C2+Cgg) {n:.3f}")

    print(f"size_core: gate divider C1 {c1_value() * 1e12:.2f} pF, C2 {C2 * 1e12:.2f} pF, target n {DIVIDER:g}, "
          f"so start-up gm rises by 1 + (C2+Cgg)/C1 = {1 / DIVIDER:.2f}")
    print("size_core: start-up loop gain G = n gm Rp/2")
    for corner in corners.corners():
        point, n = rows[corner["name"]]
        plain = [n * point["gm"] * rp / 2 for rp in RP_WINDOW]
        load = gate_loading(corner)
        lossy = [(n * point["gm"] / 2) / (1 / rp + 1 / load + point["gds"] / 2) for rp in RP_WINDOW]
        print(f"  {corner['name']:>4}: G {plain[0]:.2f} at {RP_WINDOW[0]:.0f} ohm, {plain[1]:.2f} at "
              f"{RP_WINDOW[1]:.0f} ohm; with pair gds and the {load / 1e3:.2f} kohm loading, "
              f"{lossy[0]:.2f} and {lossy[1]:.2f}")
    print("  The loading is the two gate bias resistors seen through the divider, 2 R / n^2.")

    print("size_core: swing (4/pi) I Rp with the gate bias loading, and pair triode margin at its top")
    tops = {}
    for corner in corners.corners():
        loaded = [1 / (1 / rp + 1 / gate_loading(corner)) for rp in RP_WINDOW]
        swing = [4 / math.pi * TAIL_CURRENT * rp for rp in loaded]
        tops[corner["name"]] = (swing[1], swing[1] * math.pi / 2)
        print(f"  {corner['name']:>4}: Rp {loaded[0]:.0f} to {loaded[1]:.0f} ohm, {swing[0]:.2f} to {swing[1]:.2f} Vpp, "
              f"{tops[corner['name']][1]:.2f} Vpp at most with narrowed pulses (window {SWING_WINDOW[0]:g} to "
              f"{SWING_WINDOW[1]:g} Vpp)")
    print("  The divider narrows the pair's current pulses, so the transient swing sits above (4/pi) I Rp by up")
    print("  to pi/2, and the pair's gds takes some of it back. The start-up bench judges the window.")
    for corner in corners.corners():
        point, n = rows[corner["name"]]
        limit = vgate(corner) + point["vth"]
        margins = [limit - (1 + n) * swing / 4 for swing in tops[corner["name"]]]
        print(f"  {corner['name']:>4}: vgate {vgate(corner):.3f} V, drain peak limit vgate + |Vt| "
              f"{limit:.3f} V, margin {margins[0]:+.3f} V at {tops[corner['name']][0]:.2f} Vpp, "
              f"{margins[1]:+.3f} V at {tops[corner['name']][1]:.2f} Vpp")

    print(f"size_core: headroom with the pair at rest (tail pfet w {tail_width():g} um, l {TAIL_LENGTH:g} um)")
    coil, loss = tail_coil()
    for corner in corners.corners():
        point, _ = rows[corner["name"]]
        tail = operating(corner, "pfet", TAIL_LENGTH, tail_width(), TAIL_CURRENT)
        common = vgate(corner) + point["vgs"]
        available = corner["vdd"] - common - TAIL_CURRENT * loss
        print(f"  {corner['name']:>4}: vgate {vgate(corner):.3f} + pair Vsg {point['vgs']:.3f} = cs "
              f"{common:.3f} V, coil drop {TAIL_CURRENT * loss * 1e3:.0f} mV, tail Vsd "
              f"{available:.3f} V against Vdsat {tail['vdsat']:.3f} V (margin {available - tail['vdsat']:+.3f} V), "
              f"tail Vsg {tail['vgs']:.3f} V")

    print("size_core: tank capacitance on each side at tt, code 1, Vtune 0.9 V")
    parts = {**pair_side(corner_by_name("tt")), **size_bank.tank_parts()}
    centring = parts.pop("centring MIM")
    for label, value in parts.items():
        print(f"  {label:<44} {value * 1e12:6.3f} pF")
    total = sum(parts.values())
    print(f"  {'sum':<44} {total * 1e12:6.3f} pF")
    print(f"  {'room for centring and extracted wiring':<44} {(TANK - total) * 1e12:6.3f} pF")
    print(f"  {'centring MIM, set from the extracted tt run':<44} {centring * 1e12:6.3f} pF")
    print(f"  {'left for extracted wiring and estimate error':<44} {(TANK - total - centring) * 1e12:6.3f} pF")
    print("  The bank's centring MIM gives back to code 1 what its small band MIMs and switches took away.")

    print(f"size_core: tail filter, coil {coil * 1e9:.2f} nH with {loss:.2f} ohm for Q {TAIL_Q:g}")
    for corner in corners.corners():
        frequency, common, shunt = tail_resonance(corner, coil)
        loop = common + shunt
        print(f"  {corner['name']:>4}: cs {common * 1e12:.2f} pF, C_T {mim_units(TAIL_SHUNT, corner) * 1e12:.2f} pF, "
              f"resonance {frequency / 1e9:.2f} GHz, {(frequency / (2 * F0) - 1) * 100:+.1f}% from 5 GHz, "
              f"amplitude loop {loop * 1e12:.2f} pF (at most {LOOP_CAPACITANCE_MAX * 1e12:g})")

    charge, time, vsg = vbp_charge(corner_by_name("slow"))
    print(f"size_core: vbp gate charge at slow {charge * 1e12:.2f} pC to Vsg {vsg:.3f} V, "
          f"{time * 1e9:.1f} ns at {size_bias.IREF * 1e6:.0f} uA (limit 10 ns)")

    print("size_core: supply current and power at tt, code 1")
    tt = corner_by_name("tt")
    legs = size_bias.mirror(tt)[3]
    bias = size_bias.IREF + sum(leg["current"] for name, leg in legs.items() if name not in ("XMB", "XMV"))
    table = {"oscillator tail": TAIL_CURRENT,
             "bias block, reference and its own legs": bias,
             "buffer tail, from ibuf": size_buffer.BUFFER_RATIO * legs["XMB"]["current"],
             "divider, from idiv and its TSPC stages": DIVIDER_CURRENT,
             "band 1 selector divider, its band off": size_bank.plate_level("tt")[1]}
    for label, current in table.items():
        print(f"  {label:<40} {current * 1e3:6.3f} mA {current * tt['vdd'] * 1e3:6.2f} mW")
    total = sum(table.values())
    print(f"  {'total':<40} {total * 1e3:6.3f} mA {total * tt['vdd'] * 1e3:6.2f} mW (goal {POWER_GOAL * 1e3:g} mW)")

    print_instances(width)
    print(f"size Lt {coil * 1e9:g}n")
    print(f"size Rt {loss:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
