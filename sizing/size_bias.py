"""Bias block sizing."""
import math
import sys

import numpy

import corners
import gmid
from devices import (ROOT, corner_by_name, every_corner, junctions, mim, mim_side, res_high_po, res_length,
                     simulate, vgs_at_current)

BOLTZMANN = 1.380649e-23

IREF = 100e-6
LENGTH = 0.5
FINGER = 5.0
DIODE_FINGERS = 2
TAIL_RATIO = 21

# Mirror legs as fingers of the diode's own 5 um finger
LEGS = {"XMB": ("ibuf", 1), "XMV": ("idiv", 2), "XMPRE": ("ipre", 2), "XMG": ("vgate", 1),
        "XMA": ("vvar", 1), "XMM": ("vmid", 1)}

# The prescaler's leg has a pfet switch on raten, so that it is off at rate 0. It is low Vt and
# 10 um, since its source sits near 1.1 V, and a 2 um pfet_01v8 dropped 0.45 V at slow.
IPRE_LEG = IREF
PRESCALER_SWITCH = ("XMPREON", 10.0, 0.35, 2)

# Bias voltages at tt, their resistors and bypass capacitors
TARGETS = {"vgate": 0.30, "vvar": 0.85}
RESISTORS = {"vgate": "XRG", "vvar": "XRAT"}
# The vvar leg's resistor is a string of two, XRAT over XRAB, whose tap vvarlow biases the varactors'
# low section at this share of vvar, the ratio of the divider that each bank once held
LOW_SHARE = 15.0 / 80.0
LOW_RESISTOR = "XRAB"
BYPASS = {"vgate": ("XCG", 1.8e-12), "vvar": ("XCA", 5.0e-12), "vmid": ("XCM", 3.0e-12)}
RESISTOR_WIDTH = 1.0

# vmid is a resistor over an NMOS diode at the buffer pair's current density, so that the buffer's
# input common mode follows the pair's own Vgs and the buffer tail keeps about the resistor's drop
# The tables' Vgs at Vds 0.9 V reads about 20 mV under the diode's, so 0.96 V here is 0.98 V in simulation
MIDDLE_TARGET = 0.96
MIDDLE_DIODE = "XMMD"
MIDDLE_LENGTH = 0.15
MIDDLE_RESISTOR = "XRM"
# The buffer pair carries 0.9 mA a side in 40 um at balance
BUFFER_DENSITY = 0.9e-3 / 40.0

# Each tail line has its own diode, fed by a copy of iref through an NMOS mirror, so that a line
# held at vdd never reaches the reference diode
COPY = "XMCOPY"
COPY_FINGERS = 2
LINES = ("XMLINE", "XMLINE10G")
# The copy follows the supply unless both of its drains hold. A low-Vt cascode on the mirror's
# gate, its body on its source, keeps the copy's drain 0.65 to 0.83 V under vdd at any supply. The
# sink's drain sits at the tail line, only 0.27 V at slow, too low for a cascode, so the diode's
# drain follows it instead, through a cascode whose gate is the copy's drain node. At L 0.15 um
# that cascode's Vgs falls with temperature as the low-Vt device's Vsg does, which keeps the
# diode's drain out of its knee at the hot crossings.
COPY_CASCODE = ("XMCOPYCASCODE", 20.0, 0.35, 4)
DIODE_CASCODE = ("XMDIODECASCODE", 20.0, 0.15, 4)
# The diode is 2.5% narrower than the sink, which makes up the copy's loss at its lower drain voltage
COPY_NFET = (("XMCOPYDIODE", 19.5), ("XMCOPYSINK", 20.0))
COPY_NFET_FINGERS = 4
COPY_NFET_LENGTH = 1.0
# Supply step of the pushing benches
PUSH_STEP = 0.045
# A MIM from vdd charges the copy diode during the supply ramp. Without it the fast_hot_low
# start at code 3 and Vtune 1.6 V settled 5 ns later than with the line on the reference diode.
KICK = ("XCKICK", 12.0)
STEER = (("XMSTEER", "XMSTEER10G"), 10.0, 0.15)
HOLD = (("XMHOLD", "XMHOLD10G"), 4.0, 0.15)
INVERTER = (("XMRATEP", 1.0), ("XMRATEN", 0.5))

# Power budget at tt
POWER_LIMIT = 25e-3
POWER_GOAL = 10e-3
# The boost reference's held copy, half a finger, beside the legs
BOOST_COPY = IREF / DIODE_FINGERS
# The converter's inverter and both TSPC stages switch about 80 fF GHz of drawn nodes, an estimate
TSPC_SWITCHING = 0.15e-3
# Total power in test mode at tt, from `signoff sim signoff/slitone.toml selftest --corner tt` and
# the same for selftest_10g, with the commit that gave it
MEASURED = {
    0: (11.627e-3, "selftest at tt on e45edf3"),
    1: (22.209e-3, "selftest_10g at tt on e45edf3"),
}
# Block supply currents at tt in mA, bias, buffer, prescaler and divider, from the divide bench on
# e45edf3 and the divide_10g bench on 2f8d46e, whose mirrors run at their own drain voltages
BLOCKS = {
    0: (0.640, 2.125, 0.000, 1.492),
    1: (0.735, 2.554, 2.404, 1.488),
}

def mirror(corner):
    """Diode voltage and each leg's current and saturation margin at one corner."""
    table = gmid.load_table(corner["name"], "pfet", LENGTH)
    unit = IREF / DIODE_FINGERS
    density = unit / FINGER
    vsg = vgs_at_current(table, density)
    slope = gmid.at_vgs(table, vsg, "gds_per_um") / gmid.at_vgs(table, vsg, "id_per_um")
    vdsat = gmid.at_vgs(table, vsg, "vdsat")
    lengths = resistors()
    legs = {}
    for name, (net, fingers) in LEGS.items():
        current = unit * fingers
        if net in TARGETS:
            # Iterate once, since the leg's drain voltage depends on its own current
            resistance = res_high_po(RESISTOR_WIDTH, lengths[net][1], corner)
            if lengths[net][4] is not None:
                resistance = string(lengths[net][1], lengths[net][4], corner)
            if net in LOADS:
                load = LOADS[net](corner)
                resistance = resistance * load / (resistance + load)
            current *= 1 + slope * (corner["vdd"] - current * resistance - vsg)
            drop = current * resistance
        elif net == "vmid":
            drop = middle(corner, current)["vmid"]
            current *= 1 + slope * (corner["vdd"] - drop - vsg)
            drop = middle(corner, current)["vmid"]
        else:
            # Buffer and divider diodes sit near 0.7 V
            drop = 0.7
            current *= 1 + slope * (corner["vdd"] - drop - vsg)
        legs[name] = dict(net=net, current=current, voltage=drop,
                          margin=corner["vdd"] - drop - vdsat)
    return vsg, vdsat, slope, legs


def leg_current(fingers, voltage):
    """Current at tt of a mirror leg of some fingers whose drain sits at voltage."""
    tt = corner_by_name("tt")
    table = gmid.load_table("tt", "pfet", LENGTH)
    unit = IREF / DIODE_FINGERS
    vsg = vgs_at_current(table, unit / FINGER)
    slope = gmid.at_vgs(table, vsg, "gds_per_um") / gmid.at_vgs(table, vsg, "id_per_um")
    return unit * fingers * (1 + slope * (tt["vdd"] - voltage - vsg))


# Loads on the bias nets from other blocks
LOADS = {}


def resistors():
    """Length and tt value of each bias resistor from its target voltage."""
    tt = corner_by_name("tt")
    result = {}
    for name, (net, fingers) in LEGS.items():
        if net not in TARGETS:
            continue
        current = leg_current(fingers, TARGETS[net])
        if net in LOADS:
            current -= TARGETS[net] / LOADS[net](tt)
        resistance = TARGETS[net] / current
        if net == "vvar":
            lower = res_length(resistance * LOW_SHARE, RESISTOR_WIDTH)
            upper = res_length(resistance - res_high_po(RESISTOR_WIDTH, lower, tt), RESISTOR_WIDTH)
            result[net] = (RESISTORS[net], upper, string(upper, lower, tt), current, lower)
            continue
        length = res_length(resistance, RESISTOR_WIDTH)
        result[net] = (RESISTORS[net], length, res_high_po(RESISTOR_WIDTH, length, tt), current, None)
    return result


def string(upper, lower, corner):
    """Resistance of the vvar leg's two-resistor string at a corner."""
    return res_high_po(RESISTOR_WIDTH, upper, corner) + res_high_po(RESISTOR_WIDTH, lower, corner)


def low_share(corner):
    """The low section's level over vvar, the tap of the vvar leg's string, at a corner."""
    _, upper, _, _, lower = resistors()["vvar"]
    return res_high_po(RESISTOR_WIDTH, lower, corner) / string(upper, lower, corner)


def middle_sizes():
    """Diode width and resistor length of the vmid leg, from its current and the target at tt."""
    current = leg_current(LEGS["XMM"][1], MIDDLE_TARGET)
    width = round(current / BUFFER_DENSITY * 2) / 2
    nfet = gmid.load_table("tt", "nfet", MIDDLE_LENGTH)
    vgs = vgs_at_current(nfet, current / width)
    length = res_length((MIDDLE_TARGET - vgs) / current, RESISTOR_WIDTH)
    return width, length


def middle(corner, current):
    """vmid, the diode's Vgs and the resistor's drop at one corner for a leg current."""
    width, length = middle_sizes()
    nfet = gmid.load_table(corner["name"], "nfet", MIDDLE_LENGTH)
    vgs = vgs_at_current(nfet, current / width)
    pair = vgs_at_current(nfet, BUFFER_DENSITY)
    drop = current * res_high_po(RESISTOR_WIDTH, length, corner)
    return dict(vmid=vgs + drop, vgs=vgs, drop=drop, pair=pair, gm=gmid.at_vgs(nfet, vgs, "gm_per_um") * width)


def vvar_noise(frequency=1e6):
    """Noise density on vvar at an offset, from its resistor and mirror leg, at tt."""
    tt = corner_by_name("tt")
    table = gmid.load_table("tt", "pfet", LENGTH)
    _, length, resistance, current, _ = resistors()["vvar"]
    vsg = vgs_at_current(table, IREF / DIODE_FINGERS / FINGER)
    gm = gmid.at_vgs(table, vsg, "gm_id") * current
    kt4 = 4 * BOLTZMANN * (tt["temp"] + 273.15)
    white = math.sqrt(kt4 * resistance + kt4 * gm * resistance ** 2)
    side = mim_side(BYPASS["vvar"][1])
    bypass = mim(side, side, tt)
    return white / abs(1 + 2j * math.pi * frequency * resistance * bypass), resistance * bypass


def chain_corners():
    """Locked corners and the crossings, once for each process, supply and temperature."""
    every = every_corner()
    # Drop the passives crossings, since no resistor or MIM sets the chain's operating point
    seen = set()
    kept = []
    for corner in every:
        key = (corner["process"], corner["vdd"], corner["temp"])
        if key not in seen:
            seen.add(key)
            kept.append(corner)
    return kept


def copy_chain(corner):
    """Tail line current of the copy chain beside the reference diode, and its change with supply."""
    def device(name, drain, gate, source, body, kind, width, length, fingers):
        area, perimeter = junctions(width, fingers)
        return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind} w={width:g} l={length:g} "
                f"nf={fingers} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")

    diode_w = FINGER * DIODE_FINGERS
    (diode, diode_width), (sink, sink_width) = COPY_NFET
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        f"Iref iref 0 {IREF:g}",
        device("XMD", "iref", "iref", "vdd", "vdd", "pfet_01v8", diode_w, LENGTH, DIODE_FINGERS),
        device(COPY, "copyhead", "iref", "vdd", "vdd", "pfet_01v8", diode_w, LENGTH, COPY_FINGERS),
        device(COPY_CASCODE[0], "copy", "iref", "copyhead", "copyhead", "pfet_01v8_lvt", *COPY_CASCODE[1:]),
        device(DIODE_CASCODE[0], "copy", "copyhead", "copydrain", "0", "nfet_01v8", *DIODE_CASCODE[1:]),
        device(diode, "copydrain", "copy", "0", "0", "nfet_01v8", diode_width, COPY_NFET_LENGTH,
               COPY_NFET_FINGERS),
        device(sink, "sink", "copy", "0", "0", "nfet_01v8", sink_width, COPY_NFET_LENGTH, COPY_NFET_FINGERS),
        device(STEER[0][1], "line", "vdd", "sink", "0", "nfet_01v8", STEER[1], STEER[2], 1),
        device(LINES[1], "line", "line", "vdd", "vdd", "pfet_01v8", diode_w, LENGTH, COPY_FINGERS)])
    line = f"@m.{LINES[1].lower()}.msky130_fd_pr__pfet_01v8[id]"
    copy = f"@m.{COPY.lower()}.msky130_fd_pr__pfet_01v8[id]"
    commands = []
    # Step the supply each way, then return to the corner's own
    for name, offset in (("low", -PUSH_STEP), ("high", PUSH_STEP), ("mid", 0.0)):
        commands += [f"alter Vdd dc = {corner['vdd'] + offset:.4f}", "op",
                     f"echo value line_{name} $&{line}", f"echo value copy_{name} $&{copy}"]
    commands += [f"echo value {node} $&v({node})" for node in ("copyhead", "copydrain", "sink", "line")]
    values = simulate(corner, body, commands)
    slope = (values["line_high"] - values["line_low"]) / values["line_mid"] / (2 * PUSH_STEP)
    return dict(values, ratio=values["line_mid"] / IREF, copy=values["copy_mid"] / IREF, slope=slope,
                head=corner["vdd"] - values["copyhead"])


def netlist_width(cell, name):
    """Width of one device in a block's netlist."""
    for line in (ROOT / "spice" / f"{cell}.spice").read_text().splitlines():
        if line.startswith(name + " "):
            return float(line.split("w=")[1].split()[0])
    raise KeyError(f"{name} is not in {cell}.spice")


def power_table(legs):
    """Supply current of each line item at tt in each mode, from the sizes."""
    import size_buffer
    import size_prescaler
    divider_tails = (2 * size_buffer.LATCH_RATIO
                     + netlist_width("divider", "XMconvtail") / netlist_width("divider", "XMdivdiode"))
    # Read the 5 GHz tail from its netlist, since the core's sizing imports this script
    core_10g = netlist_width("vco_core_10g", "XMT") / FINGER * IREF / DIODE_FINGERS
    rows = {}
    for rate in (0, 1):
        # The prescaler's leg is on at rate 1 alone
        running = {name: leg for name, leg in legs.items() if rate or leg["net"] != "ipre"}
        rows[rate] = [
            ("2.5 GHz core tail", 0.0 if rate else TAIL_RATIO * IREF),
            ("5 GHz core tail", core_10g if rate else 0.0),
            ("running tail line's diode and its iref copy", 2 * IREF),
            ("reference diode, iref", IREF),
            ("bias legs, " + ", ".join(leg["net"] for leg in running.values()),
             sum(leg["current"] for leg in running.values())),
            ("boost reference copy", BOOST_COPY),
            ("buffer tail", size_buffer.buffer_current(rate)),
            ("prescaler latches and output stage", size_prescaler.block_current(rate) - (IPRE_LEG if rate else 0.0)),
            ("divider latch and converter tails", divider_tails * size_buffer.IDIV),
            ("divider TSPC stages, estimate", TSPC_SWITCHING),
        ]
    return rows


def main():
    print("size_bias: reference diode and mirror legs (pfet_01v8, L 0.5 um, 5 um fingers)")
    diode_w = FINGER * DIODE_FINGERS
    for corner in corners.corners():
        vsg, vdsat, slope, legs = mirror(corner)
        total = IREF + sum(leg["current"] for leg in legs.values())
        print(f"  {corner['name']:>4}: diode Vsg {vsg:.3f} V, Vdsat {vdsat:.3f} V, "
              f"gds/ID {slope:.3f} /V, bias supply current {total * 1e6:.0f} uA")
        for name, leg in legs.items():
            print(f"        {name} {leg['net']:>5}: {leg['current'] * 1e6:6.1f} uA at "
                  f"{leg['voltage']:.3f} V, saturation margin {leg['margin']:.2f} V")

    print("size_bias: bias resistors (res_high_po, w 1 um) and bypass MIMs")
    for net, (resistor, length, resistance, current, _) in resistors().items():
        name = next(leg for leg, (leg_net, _) in LEGS.items() if leg_net == net)
        cap_name, capacitance = BYPASS[net]
        side = mim_side(capacitance)
        values = "  ".join(f"{c['name']} {mirror(c)[3][name]['voltage']:.3f} V" for c in corners.corners())
        tau = resistance * mim(side, side, corner_by_name("tt"))
        loaded = f", the bank's {LOADS[net](corner_by_name('tt')) / 1e3:.0f} kohm divider taking the rest" if net in LOADS else ""
        print(f"  {net}: {resistance / 1e3:.2f} kohm for {current * 1e6:.1f} uA{loaded}, "
              f"bypass {mim(side, side, corner_by_name('tt')) * 1e12:.2f} pF, "
              f"settles in {tau * 1e9:.0f} ns; {values}")

    width, length = middle_sizes()
    resistance = res_high_po(RESISTOR_WIDTH, length, corner_by_name("tt"))
    side = mim_side(BYPASS["vmid"][1])
    print(f"  vmid: {resistance / 1e3:.2f} kohm over an nfet_01v8 diode W {width:g} um L {MIDDLE_LENGTH:g} um "
          f"at the buffer pair's {BUFFER_DENSITY * 1e6:.1f} uA/um")
    for corner in corners.corners():
        leg = mirror(corner)[3]["XMM"]
        point = middle(corner, leg["current"])
        tau = (res_high_po(RESISTOR_WIDTH, length, corner) + 1 / point["gm"]) * mim(side, side, corner)
        print(f"    {corner['name']:>4}: vmid {point['vmid']:.3f} V, diode Vgs {point['vgs']:.3f} V, "
              f"buffer pair Vgs {point['pair']:.3f} V, tail headroom about {point['vmid'] - point['pair']:.3f} V, "
              f"bypass {mim(side, side, corner) * 1e12:.2f} pF, settles in {tau * 1e9:.0f} ns")

    noise, tau = vvar_noise()
    print(f"  vvar noise at 1 MHz {noise * 1e9:.1f} nV/rtHz (resistor and leg, pole at "
          f"{1 / (2 * math.pi * tau) / 1e3:.0f} kHz), filtered again by the varactor bias resistors")

    print("size_bias: tail lines, each a diode fed by a cascoded copy of iref (nfet_01v8 mirror, L 1 um)")
    for corner in chain_corners():
        chain = copy_chain(corner)
        print(f"  {corner['name']:>18}: copy {chain['copy']:.3f} of iref with its drain {chain['head']:.2f} V "
              f"under vdd, diode drain {chain['copydrain']:.3f} V against the sink's {chain['sink']:.3f} V, "
              f"line current {chain['ratio']:.3f} of the reference, {chain['slope'] * 100:+.1f} %/V with supply")
    print("  the running line steered by rate, the idle line held at vdd")
    kick = mim(KICK[1], KICK[1], corner_by_name("tt"))
    print(f"  supply ramp kick {kick * 1e12:.2f} pF, {kick * 1.8 / 10e-9 * 1e6:.0f} uA into the copy diode "
          f"during a 10 ns ramp")

    print("size_bias: power budget at tt, 1.8 V, line items from the sizes against the selftest benches")
    tt = corner_by_name("tt")
    for rate, rows in power_table(mirror(tt)[3]).items():
        total = sum(current for _, current in rows)
        print(f"  rate {rate} ({'10' if rate else '5'} Gb/s):")
        for name, current in rows:
            print(f"    {name:52s} {current * 1e3:5.2f} mA {current * tt['vdd'] * 1e3:6.2f} mW")
        measured, run = MEASURED[rate]
        print(f"    {'sum of the line items':52s} {total * 1e3:5.2f} mA {total * tt['vdd'] * 1e3:6.2f} mW")
        print(f"    {'measured, ' + run:52s} {measured / tt['vdd'] * 1e3:5.2f} mA {measured * 1e3:6.2f} mW")
        rest = measured / tt["vdd"] - total
        print(f"    {'the bench less the line items':52s} {rest * 1e3:5.2f} mA "
              f"{rest * tt['vdd'] * 1e3:6.2f} mW")
        bias, buffer, prescaler, divider = BLOCKS[rate]
        print(f"    {'divide_10g' if rate else 'divide'} bench: bias {bias:.2f}, buffer {buffer:.2f}, "
              f"prescaler {prescaler:.2f}, divider {divider:.2f} mA")
        verdict = "within" if measured <= POWER_LIMIT else "over"
        goal = "" if rate else f", goal {POWER_GOAL * 1e3:.0f} mW {'met' if measured <= POWER_GOAL else 'missed'}"
        print(f"    {verdict} the specification's {POWER_LIMIT * 1e3:.0f} mW{goal}")

    print("size_bias: instance values")
    area, perimeter = junctions(diode_w, DIODE_FINGERS)
    print(f"size XMD w={diode_w:g} l={LENGTH:g} nf={DIODE_FINGERS} ad={area:g} as={area:g} "
          f"pd={perimeter:g} ps={perimeter:g}")
    for name in (COPY, *LINES):
        area, perimeter = junctions(FINGER * COPY_FINGERS, COPY_FINGERS)
        print(f"size {name} w={FINGER * COPY_FINGERS:g} l={LENGTH:g} nf={COPY_FINGERS} ad={area:g} as={area:g} "
              f"pd={perimeter:g} ps={perimeter:g}")
    for name, width, length, fingers in (COPY_CASCODE, DIODE_CASCODE):
        area, perimeter = junctions(width, fingers)
        print(f"size {name} w={width:g} l={length:g} nf={fingers} ad={area:g} as={area:g} "
              f"pd={perimeter:g} ps={perimeter:g}")
    print(f"size {KICK[0]} w={KICK[1]:g} l={KICK[1]:g}")
    for name, width in COPY_NFET:
        area, perimeter = junctions(width, COPY_NFET_FINGERS)
        print(f"size {name} w={width:g} l={COPY_NFET_LENGTH:g} nf={COPY_NFET_FINGERS} "
              f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    for names, width, length in (STEER, HOLD):
        for name in names:
            area, perimeter = junctions(width, 1)
            print(f"size {name} w={width:g} l={length:g} nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    name, width, length, fingers = PRESCALER_SWITCH
    area, perimeter = junctions(width, fingers)
    print(f"size {name} w={width:g} l={length:g} nf={fingers} ad={area:g} as={area:g} pd={perimeter:g} "
          f"ps={perimeter:g}")
    for name, width in INVERTER:
        area, perimeter = junctions(width, 1)
        print(f"size {name} w={width:g} l=0.15 nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    for leg, (net, fingers) in LEGS.items():
        area, perimeter = junctions(FINGER * fingers, fingers)
        print(f"size {leg} w={FINGER * fingers:g} l={LENGTH:g} nf={fingers} ad={area:g} as={area:g} "
              f"pd={perimeter:g} ps={perimeter:g}")
    for net, (name, length, _, _, lower) in resistors().items():
        print(f"size {name} w={RESISTOR_WIDTH:g} l={length:g}")
        if lower is not None:
            print(f"size {LOW_RESISTOR} w={RESISTOR_WIDTH:g} l={lower:g}")
        cap_name, capacitance = BYPASS[net]
        side = mim_side(capacitance)
        print(f"size {cap_name} w={side:g} l={side:g}")
    width, length = middle_sizes()
    print(f"size {MIDDLE_RESISTOR} w={RESISTOR_WIDTH:g} l={length:g}")
    area, perimeter = junctions(width, 1)
    print(f"size {MIDDLE_DIODE} w={width:g} l={MIDDLE_LENGTH:g} nf=1 ad={area:g} as={area:g} "
          f"pd={perimeter:g} ps={perimeter:g}")
    cap_name, capacitance = BYPASS["vmid"]
    side = mim_side(capacitance)
    print(f"size {cap_name} w={side:g} l={side:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
