"""Varactor and band bank sizing."""
import functools
import math
import sys

import numpy

import corners
import devices
import size_bias
from devices import corner_by_name, junctions, mim, mim_side, res_high_po, res_length

BOLTZMANN = 1.380649e-23
F0 = 2.5e9
OMEGA = 2 * math.pi * F0
HALF_COIL = 1.8e-9
TANK = 1 / (OMEGA ** 2 * HALF_COIL)

# Varactor, nfet_01v8 in inversion mode, in two sections whose source and drain sit at vvar and
# at a fifth of it, so that their C-V steps fall in the upper and lower halves of the tuning range
VARACTOR_LENGTH = 0.5
VARACTOR_FINGER = 4.7
VARACTOR_FINGERS = 14
SECTIONS = ("high", "low")
# Low section level from vvar, 15 kohm under 65 kohm, 10 uA that the bias leg's resistor gives up
# Each section keeps the whole varactor's coupling, so that its bias node is as quiet
COUPLING = 4.8e-12
COUPLING_RATIO = 4.0
# The drawn bank splits each coupling MIM into four square units of a quarter of the area
UNITS = 4
VARACTOR_BIAS = 1.0e6
VARACTOR_BIAS_WIDTH = 0.35
# Folded in series segments, an even count so that both ends lie on one side
VARACTOR_BIAS_SEGMENTS = 24
VARACTOR_WIRE = 10e-15

# Design amplitude on each tank side (1.8 Vpp differential) and the window's top (2.2 Vpp)
AMPLITUDE = 0.45
AMPLITUDE_TOP = 0.55

# Band switches, a 2.1% step so that neighbouring codes overlap by about the lock margin's 140 MHz
# or more, and a process or temperature point between two codes still finds one that covers it
STEP = 0.0208
SWITCH_LENGTH = 0.15
SWITCH_FINGER = 5.0
SWITCH_Q = 60.0
PLATE_BIAS = 20e3
PLATE_BIAS_WIDTH = 0.35
OXIDE_LIMIT = 1.5

# Selector inverters on vdd, each driving a divider that sets its band's off plates
SELECTOR_P = (2.0, 0.15)
SELECTOR_N = (0.5, 0.15)
DIVIDER = 40e3
DIVIDER_WIDTH = 0.35
PLATE_LEVEL = 0.5

# Centring pair, which gives back the capacitance that the smaller band MIMs and switches took
# from code 1. Set from the extracted runs, so that code 1 stays near 2.50 GHz at tt and Vtune
# 0.9 V and code 0 has the same room at both ends of the window at the slow corners.
CENTRING = 0.233e-12

# Buffer input estimate, coil end and bank wiring on each side
FIXED_LOAD = {"buffer input": 40e-15, "tank coil end": 20e-15, "bank wiring": 20e-15}

VGS_POINTS = numpy.round(numpy.arange(-1.0, 1.801, 0.05), 3)

# Lock range widened by the project's margin, which some code must cover at every corner and crossing
MARGIN = (2.43e9, 2.57e9)
TABLE_CORNER = {"tt": "tt", "ss": "slow", "ff": "fast"}

# Values of the 5 GHz bank that differ from the 2.5 GHz bank's, for the 1.6 nH tank coil
BANDS = {"10g": {
    "F0": 5.0e9,
    "HALF_COIL": 0.8e-9,
    # 10 fingers for a code span near 11%, since the core's fixed share of the tank is larger
    "VARACTOR_FINGERS": 10,
    # A 3% step, two thirds of the 2.5 GHz bank's former one, so that adjacent codes overlap by
    # more than the lock window and its margins where the MIMs run high and the span is narrowest
    "STEP": 0.030,
    # Set with the band step from the schematic tuning runs, code 1 near 5.00 GHz at tt and Vtune 0.9 V
    "CENTRING": 0.175e-12,
    "MARGIN": (4.86e9, 5.14e9),
    "FIXED_LOAD": {"buffer input": 40e-15, "tank coil end": 20e-15, "bank wiring": 20e-15},
}}
BAND = "5g"


def select(band):
    """Switch the module to one band's values before anything is computed."""
    global BAND, OMEGA, TANK
    if band == "5g":
        return
    globals().update(BANDS[band])
    BAND = band
    OMEGA = 2 * math.pi * F0
    TANK = 1 / (OMEGA ** 2 * HALF_COIL)


def varactor_width():
    return VARACTOR_FINGER * VARACTOR_FINGERS


def level(name, section):
    """Source and drain level of one varactor section at a corner."""
    corner = corner_by_name(name)
    # Take a crossing's gm/ID tables from the locked corner of its process
    tables = {**corner, "name": TABLE_CORNER[corner["process"]]}
    vvar = size_bias.mirror(tables)[3]["XMA"]["voltage"]
    if section == "high":
        return vvar
    return vvar * size_bias.low_share(corner)


@functools.lru_cache(maxsize=None)
def cv_curve(name, section="high"):
    """Capacitance seen from one section's source and drain against Vgs, at the band's frequency."""
    corner = corner_by_name(name)
    vvar = level(name, section)
    width = varactor_width()
    area, perimeter = junctions(width, VARACTOR_FINGERS)
    body = "\n".join([
        "Vg g 0 0",
        f"Vs s 0 dc {vvar:.4f} ac 1",
        f"XV s g s 0 sky130_fd_pr__nfet_01v8 w={width:g} l={VARACTOR_LENGTH:g} nf={VARACTOR_FINGERS} "
        f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"])
    commands = []
    for index, vgs in enumerate(VGS_POINTS):
        commands += [f"alter Vg dc = {vvar + vgs:.4f}", f"ac lin 1 {F0:g} {F0:g}",
                     f"let c = imag(-i(Vs))/{OMEGA:.6e}", f"echo value cv{index} $&c"]
    values = devices.simulate(corner, body, commands)
    return vvar, numpy.array([values[f"cv{i}"] for i in range(len(VGS_POINTS))])


def effective(name, vtune, amplitude, section="high"):
    """Fundamental capacitance of one section under a sine on its source and drain."""
    vvar, curve = cv_curve(name, section)
    theta = numpy.linspace(0, 2 * math.pi, 721)
    vgs = vtune - vvar - amplitude * numpy.cos(theta)
    cap = numpy.interp(vgs, VGS_POINTS, curve)
    return float(numpy.trapezoid(cap * numpy.sin(theta) ** 2, theta) / math.pi)


def unit_side(capacitance):
    """Side of one of the four units that hold a square MIM's area."""
    return mim_side(capacitance) / 2


def coupling_value(corner):
    """Capacitance of one side's coupling units at a corner."""
    side = unit_side(COUPLING)
    return UNITS * mim(side, side, corner)


def section_side(name, vtune, section):
    """One varactor section in series with its coupling MIM, as seen from one tank side."""
    corner = corner_by_name(name)
    coupling = coupling_value(corner)
    cap = effective(name, vtune, AMPLITUDE, section)
    for _ in range(3):
        cap = effective(name, vtune, AMPLITUDE * coupling / (coupling + cap), section)
    return coupling * cap / (coupling + cap), cap, coupling


def varactor_side(name, vtune):
    """Both varactor sections through their coupling MIMs, as seen from one tank side."""
    parts = [section_side(name, vtune, section) for section in SECTIONS]
    return sum(p[0] for p in parts), sum(p[1] for p in parts), sum(p[2] for p in parts)


def divider_lengths():
    """Lengths of the upper and lower divider resistors, to 0.1 um."""
    upper = res_length(DIVIDER * (1 - PLATE_LEVEL), DIVIDER_WIDTH)
    lower = res_length(DIVIDER * PLATE_LEVEL, DIVIDER_WIDTH)
    return upper, lower


@functools.lru_cache(maxsize=None)
def plate_level(name):
    """Off plate level and divider current from the selector inverter and its divider."""
    corner = corner_by_name(name)
    upper, lower = divider_lengths()
    p_area, p_perimeter = junctions(SELECTOR_P[0], 1)
    n_area, n_perimeter = junctions(SELECTOR_N[0], 1)
    body = "\n".join([
        f"Vdd vdd 0 {corner['vdd']}", "Vband band 0 0",
        f"XSP drive band vdd vdd sky130_fd_pr__pfet_01v8 w={SELECTOR_P[0]:g} l={SELECTOR_P[1]:g} nf=1 "
        f"ad={p_area:g} as={p_area:g} pd={p_perimeter:g} ps={p_perimeter:g}",
        f"XSN drive band 0 0 sky130_fd_pr__nfet_01v8 w={SELECTOR_N[0]:g} l={SELECTOR_N[1]:g} nf=1 "
        f"ad={n_area:g} as={n_area:g} pd={n_perimeter:g} ps={n_perimeter:g}",
        f"XRH drive select 0 sky130_fd_pr__res_high_po w={DIVIDER_WIDTH:g} l={upper:g}",
        f"XRL select 0 0 sky130_fd_pr__res_high_po w={DIVIDER_WIDTH:g} l={lower:g}"])
    commands = ["op", "echo value level $&v(select)", "let supply = -i(Vdd)",
                "echo value current $&supply"]
    values = devices.simulate(corner, body, commands)
    return values["level"], values["current"]


@functools.lru_cache(maxsize=None)
def switch_unit(name):
    """On resistance and off plate capacitance of a 100 um band switch."""
    corner = corner_by_name(name)
    plate = plate_level(name)[0]
    area, perimeter = junctions(100, 20)
    device = (f"sky130_fd_pr__nfet_01v8 w=100 l={SWITCH_LENGTH:g} nf=20 ad={area:g} as={area:g} "
              f"pd={perimeter:g} ps={perimeter:g}")
    body = "\n".join([
        f"Von gon 0 {corner['vdd']}", "Vdon don 0 0.01", f"XON don gon 0 0 {device}",
        "Voff goff 0 0", f"Vdoff doff 0 dc {plate:.4f} ac 1", f"Vsoff soff 0 {plate:.4f}",
        f"XOFF doff goff soff 0 {device}"])
    commands = ["op", "let r = 0.01/(-i(Vdon))", "echo value ron $&r",
                f"ac lin 1 {F0:g} {F0:g}", f"let c = imag(-i(Vdoff))/{OMEGA:.6e}",
                "echo value coff $&c"]
    values = devices.simulate(corner, body, commands)
    return values["ron"] * 100, values["coff"] / 100, plate


def band(bit):
    """MIM and switch of one band bit, from its step and the switch Q target."""
    step = 2 * STEP * TANK * (1 << bit)
    resistivity = max(switch_unit(c["name"])[0] for c in corners.corners())
    per_um = switch_unit("tt")[1]
    cap = step
    for _ in range(8):
        width = resistivity * OMEGA * SWITCH_Q * cap / 2
        fingers = math.ceil(width / SWITCH_FINGER)
        off = per_um * fingers * SWITCH_FINGER
        cap = (step + math.sqrt(step * step + 4 * step * off)) / 2
    return mim_side(cap), fingers


def band_figures(bit, corner):
    """Step, residual, Q and off oxide voltage of one band bit at one corner."""
    side, fingers = band(bit)
    width = fingers * SWITCH_FINGER
    ron_um, coff_um, plate = switch_unit(corner["name"])
    cap = mim(side, side, corner)
    ron = ron_um / width
    off = coff_um * width
    residual = cap * off / (cap + off)
    quality = 2 / (OMEGA * ron * cap)
    coupled = AMPLITUDE_TOP * cap / (cap + off)
    return dict(cap=cap, residual=residual, step=cap - residual, quality=quality, ron=ron,
                off=off, oxide=plate + coupled, junction=plate - coupled, plate=plate)


def tank_parts():
    """Capacitance the bank puts on each tank side at tt, code 1, Vtune 0.9 V."""
    tt = corner_by_name("tt")
    varactor = varactor_side("tt", 0.9)[0]
    lsb = band_figures(0, tt)
    msb = band_figures(1, tt)
    side = mim_side(CENTRING)
    return {"varactor through its coupling MIM": varactor,
            "band 0 on, band 1 off": lsb["cap"] + msb["residual"],
            "centring MIM": mim(side, side, tt) if CENTRING else 0.0,
            **FIXED_LOAD}


def tuning(name, offset=0.0, points=(0.2, 0.9, 1.6)):
    """Frequency against Vtune, with code 1 at Vtune 0.9 V placed at the band's centre."""
    middle = varactor_side(name, 0.9)[0]
    result = []
    for vtune in points:
        cap = TANK + offset + varactor_side(name, vtune)[0] - middle
        result.append(F0 * math.sqrt(TANK / cap))
    return result


def bank_side(name, code, vtune):
    """Capacitance the bank puts on each tank side at one code and tuning voltage."""
    corner = corner_by_name(name)
    bands = 0.0
    for bit in (0, 1):
        figures = band_figures(bit, corner)
        bands += figures["cap"] if code >> bit & 1 else figures["residual"]
    side = mim_side(CENTRING)
    centring = mim(side, side, corner) if CENTRING else 0.0
    return varactor_side(name, vtune)[0] + bands + centring + sum(FIXED_LOAD.values())


def code_ranges(name):
    """Each code's frequency at Vtune 0.2 and 1.6 V, the rest of the tank held at its tt value."""
    rest = TANK - bank_side("tt", 1, 0.9)
    return {code: [F0 * math.sqrt(TANK / (rest + bank_side(name, code, vtune))) for vtune in (0.2, 1.6)]
            for code in range(4)}


def print_code_ranges():
    """Print each code's range at every corner and crossing, and the code that covers the margin best."""
    low, high = MARGIN
    print(f"size_bank: each code's range, Vtune 0.2 to 1.6 V, against {low / 1e9:g} to {high / 1e9:g} GHz")
    print("  The bank's share alone, the core and wiring held at tt with code 1 at Vtune 0.9 V on "
          f"{F0 / 1e9:g} GHz. The tuning benches judge the whole tank.")
    for corner in devices.every_corner():
        ranges = code_ranges(corner["name"])
        spans = ", ".join(f"code {code} {ends[1] / 1e9:.3f} to {ends[0] / 1e9:.3f}" for code, ends in ranges.items())
        room = {code: min(ends[0] - high, low - ends[1]) for code, ends in ranges.items()}
        best = max(room, key=room.get)
        print(f"  {corner['name']:>18}: {spans} GHz, code {best} best by {room[best] / 1e6:+.0f} MHz")


def main(arguments):
    if len(arguments) > 1 or (arguments and arguments[0] not in BANDS):
        print(f"usage: size_bank.py [{'|'.join(BANDS)}]", file=sys.stderr)
        return 2
    if arguments:
        select(arguments[0])
        print(f"size_bank: band {arguments[0]}, vco_bank_10g")
    width = varactor_width()
    print(f"size_bank: two varactor sections, nfet_01v8 w {width:g} um, l {VARACTOR_LENGTH:g} um each, "
          f"tank needs {TANK * 1e12:.3f} pF a side at {F0 / 1e9:g} GHz")
    for corner in corners.corners():
        coupling = coupling_value(corner)
        for section in SECTIONS:
            vvar, curve = cv_curve(corner["name"], section)
            print(f"  {corner['name']:>4} {section:>4}: source and drain {vvar:.3f} V, Cvar {curve.min() * 1e12:.3f} to "
                  f"{curve.max() * 1e12:.3f} pF, coupling {coupling * 1e12:.2f} pF = "
                  f"{coupling / curve.max():.1f} x largest (needs {COUPLING_RATIO:g}), "
                  f"lowest source {vvar - AMPLITUDE_TOP:+.2f} V at 2.2 Vpp")

    print(f"size_bank: tuning at tt with {AMPLITUDE:g} V a side (large-signal varactor)")
    for vtune in (0.2, 0.5, 0.9, 1.3, 1.6):
        series, cap, coupling = varactor_side("tt", vtune)
        print(f"  Vtune {vtune:.1f} V: varactor {cap * 1e12:.3f} pF, through coupling {series * 1e12:.3f} pF")
    grid = numpy.round(numpy.arange(0.2, 1.601, 0.05), 3)
    lsb_step = band_figures(0, corner_by_name("tt"))["step"]
    for code in range(4):
        curve = tuning("tt", (code - 1) * lsb_step, grid)
        span = (curve[0] - curve[-1]) / curve[len(grid) // 2]
        print(f"  code {code}: {curve[0] / 1e9:.3f} GHz at 0.2 V, {curve[-1] / 1e9:.3f} GHz at 1.6 V, "
              f"span {span * 100:.1f}% (needs 9%)")
    for corner in corners.corners():
        curve = numpy.array(tuning(corner["name"], 0.0, grid))
        slope = numpy.abs(numpy.gradient(curve, grid))
        middle = float(numpy.interp(0.9, grid, slope))
        print(f"  {corner['name']:>4} code 1: span {(curve[0] - curve[-1]) / F0 * 100:.1f}%, tuning sensitivity "
              f"{middle / 1e6:.0f} MHz/V at 0.9 V, {slope.max() / 1e6:.0f} MHz/V at most at "
              f"{grid[slope.argmax()]:.2f} V" + (" (goal 250)" if BAND == "5g" else ""))
        if corner["name"] == "tt":
            peak = slope.max()

    print_code_ranges()

    print("size_bank: varactor bias noise at 1 MHz, tt, each section's node")
    tt = corner_by_name("tt")
    length = res_length(VARACTOR_BIAS / VARACTOR_BIAS_SEGMENTS, VARACTOR_BIAS_WIDTH)
    resistance = res_high_po(VARACTOR_BIAS_WIDTH, length, tt) * VARACTOR_BIAS_SEGMENTS
    series, cap, coupling = section_side("tt", 0.9, "high")
    node = coupling + cap + VARACTOR_WIRE
    kt4 = 4 * BOLTZMANN * (tt["temp"] + 273.15)
    filter_gain = 1 / abs(1 + 2j * math.pi * 1e6 * resistance * node)
    own = math.sqrt(kt4 * resistance) * filter_gain
    own_pn = 10 * math.log10(2 * (peak / 2 * own) ** 2 / (2 * 1e6 ** 2))
    vvar_density = size_bias.vvar_noise()[0] * filter_gain
    vvar_pn = 10 * math.log10((peak * vvar_density) ** 2 / (2 * 1e6 ** 2))
    print(f"  bias resistors {resistance / 1e3:.0f} kohm in {VARACTOR_BIAS_SEGMENTS} segments of "
          f"{length:g} um into {node * 1e12:.2f} pF, pole "
          f"{1 / (2 * math.pi * resistance * node) / 1e3:.0f} kHz, settles in "
          f"{resistance * node * 1e6:.1f} us")
    print(f"  resistor noise {own * 1e9:.2f} nV/rtHz a node gives {own_pn:.1f} dBc/Hz for both sides at the peak "
          f"sensitivity, each section taking half of it")
    print(f"  vvar noise {vvar_density * 1e9:.2f} nV/rtHz on both sides gives {vvar_pn:.1f} dBc/Hz")

    print(f"size_bank: band switches (nfet_01v8 l {SWITCH_LENGTH:g} um, Q target {SWITCH_Q:g})")
    for bit in (0, 1):
        side_cap, fingers = band(bit)
        print(f"  band {bit}: MIM {side_cap:g} um square, switch w {fingers * SWITCH_FINGER:g} um")
        for corner in corners.corners():
            fig = band_figures(bit, corner)
            print(f"    {corner['name']:>4}: MIM {fig['cap'] * 1e12:.3f} pF, off residual "
                  f"{fig['residual'] * 1e12:.3f} pF, step {fig['step'] * 1e12:.3f} pF "
                  f"({fig['step'] / (2 * TANK) * 100:.1f}%), Ron {fig['ron']:.2f} ohm, Q {fig['quality']:.0f}, "
                  f"off gate oxide {fig['oxide']:.2f} V at 2.2 Vpp (limit {OXIDE_LIMIT:g}), "
                  f"junctions reversed by {fig['junction']:.2f} V or more")
    plate = res_high_po(PLATE_BIAS_WIDTH, res_length(PLATE_BIAS, PLATE_BIAS_WIDTH), tt)
    upper, lower = divider_lengths()
    source = 1 / (1 / res_high_po(DIVIDER_WIDTH, upper, tt) + 1 / res_high_po(DIVIDER_WIDTH, lower, tt))
    print(f"  plate resistors {plate / 1e3:.1f} kohm from a divider of {source / 1e3:.1f} kohm source resistance")
    for corner in corners.corners():
        level, current = plate_level(corner["name"])
        print(f"    {corner['name']:>4}: off plates at {level:.3f} V ({level / corner['vdd']:.3f} vdd), "
              f"divider {current * 1e6:.1f} uA while its band is off")
    for bit in (0, 1):
        fig = band_figures(bit, tt)
        # Both plates charge together through their own resistors and the shared divider
        tau = (plate / 2 + source) * 2 * (fig["cap"] + fig["off"])
        print(f"  band {bit} plates: time constant {tau * 1e9:.0f} ns, within 5% in {3 * tau * 1e9:.0f} ns")

    print("size_bank: instance values")
    area, perimeter = junctions(width, VARACTOR_FINGERS)
    for name in ("XVP", "XVN", "XVLP", "XVLN"):
        print(f"size {name} w={width:g} l={VARACTOR_LENGTH:g} nf={VARACTOR_FINGERS} ad={area:g} "
              f"as={area:g} pd={perimeter:g} ps={perimeter:g}")
    side = unit_side(COUPLING)
    for name in ("XCVP", "XCVN", "XCVLP", "XCVLN"):
        for unit in range(1, UNITS + 1):
            print(f"size {name}{unit} w={side:g} l={side:g}")
    for name in ("XRVP", "XRVN", "XRVLP", "XRVLN"):
        for segment in range(1, VARACTOR_BIAS_SEGMENTS + 1):
            print(f"size {name}{segment} w={VARACTOR_BIAS_WIDTH:g} l={length:g}")
    plate_length = res_length(PLATE_BIAS, PLATE_BIAS_WIDTH)
    for bit in (0, 1):
        side_cap, fingers = band(bit)
        switch_w = fingers * SWITCH_FINGER
        area, perimeter = junctions(switch_w, fingers)
        for name in (f"XCB{bit}P", f"XCB{bit}N"):
            print(f"size {name} w={side_cap:g} l={side_cap:g}")
        print(f"size XSW{bit} w={switch_w:g} l={SWITCH_LENGTH:g} nf={fingers} ad={area:g} as={area:g} "
              f"pd={perimeter:g} ps={perimeter:g}")
        for name in (f"XRB{bit}P", f"XRB{bit}N"):
            print(f"size {name} w={PLATE_BIAS_WIDTH:g} l={plate_length:g}")
        for name, length in zip((f"XRH{bit}", f"XRL{bit}"), divider_lengths()):
            print(f"size {name} w={DIVIDER_WIDTH:g} l={length:g}")
        for name, (w, l) in ((f"XSP{bit}", SELECTOR_P), (f"XSN{bit}", SELECTOR_N)):
            area, perimeter = junctions(w, 1)
            print(f"size {name} w={w:g} l={l:g} nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    if CENTRING:
        centring = mim_side(CENTRING)
        for name in ("XCCP", "XCCN"):
            print(f"size {name} w={centring:g} l={centring:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
