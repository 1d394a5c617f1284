"""Bias block sizing."""
import math
import pathlib
import subprocess
import sys
import tempfile

import numpy

import corners
import gmid

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADERS = ROOT / "build" / "header"
BOLTZMANN = 1.380649e-23

IREF = 100e-6
LENGTH = 0.5
FINGER = 5.0
DIODE_FINGERS = 2
TAIL_RATIO = 21

# Mirror legs as fingers of the diode's own 5 um finger
LEGS = {"XMB": ("ibuf", 1), "XMV": ("idiv", 2), "XMPRE": ("ipre", 2), "XMG": ("vgate", 1),
        "XMA": ("vvar", 1), "XMM": ("vmid", 1)}

# Bias voltages at tt, their resistors and bypass capacitors
TARGETS = {"vgate": 0.30, "vvar": 0.85}
RESISTORS = {"vgate": "XRG", "vvar": "XRA"}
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
COPY_NFET = ("XMCOPYDIODE", "XMCOPYSINK")
COPY_NFET_WIDTH = 20.0
COPY_NFET_FINGERS = 4
COPY_NFET_LENGTH = 1.0
# The shift resistor lowers the NMOS diode's drain towards the sink's, which sits at the tail
# line near vdd - Vsg. With 5 kohm, operating-point trials of the copy chain beside the reference
# diode (2026-12-24) put the tail line at about 0.96 of the reference at slow, 1.05 at fast and
# 1.02 at the fast_hot_low crossing, where the weakest start is.
SHIFT = ("XRSHIFT", 5000.0)
# A MIM from vdd charges the copy diode during the supply ramp. Without it the fast_hot_low
# start at code 3 and Vtune 1.6 V settled 5 ns later than with the line on the reference diode.
KICK = ("XCKICK", 12.0)
STEER = (("XMSTEER", "XMSTEER10G"), 10.0, 0.15)
HOLD = (("XMHOLD", "XMHOLD10G"), 4.0, 0.15)
INVERTER = (("XMRATEP", 1.0), ("XMRATEN", 0.5))

# Power at tt, blocks that are not this one's or the buffer's, as estimates until they land
CORE_FINGERS = 21
CORE_10G = 5.0e-3
PRESCALER = 2.5e-3
DIVIDER = 1.33e-3
POWER_LIMIT = 25e-3

# Kit corner values of res_high_po and cap_mim_m3_1 (continuous models)
SHEET = {None: 325.0, "high": 370.0, "low": 277.0}
HEAD = {None: 1.0, "high": 1.125, "low": 0.875}
POLY_CD = {"tt": 0.0, "ss": 0.0055, "ff": -0.0055}
MIM_AREA = {None: 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}
MIM_GROW = {None: 0.15, "high": 0.245, "low": 0.055}


def corner_by_name(name):
    """Return one locked corner."""
    return next(c for c in corners.corners() if c["name"] == name)


def res_high_po(w, l, corner):
    """Resistance of res_high_po from the kit's model equations."""
    weff = w - 0.001 + 2 * POLY_CD[corner["process"]] - 0.0672 * max(0.69 - w, 0.0)
    leff = l + 0.247
    dt = corner["temp"] - 30.0
    body = SHEET[corner.get("res")] * leff / weff * (1 + 0.514e-3 * dt + 0.122e-5 * dt * dt)
    head = 345.8312 * HEAD[corner.get("res")] / (weff + 0.1558)
    return body + head


def res_length(resistance, w):
    """Length of res_high_po for a resistance at tt, to 0.1 um."""
    tt = corner_by_name("tt")
    start = res_high_po(w, 0.0, tt)
    per_um = res_high_po(w, 1.0, tt) - start
    return round((resistance - start) / per_um, 1)


def mim(w, l, corner):
    """Capacitance of cap_mim_m3_1."""
    grow = MIM_GROW[corner.get("cap")]
    return MIM_AREA[corner.get("cap")] * (w + grow) * (l + grow)


def mim_side(capacitance):
    """Side of a square cap_mim_m3_1 for a capacitance at tt, to 0.05 um."""
    side = math.sqrt(capacitance / MIM_AREA[None]) - MIM_GROW[None]
    return round(side * 20) / 20


def junctions(w, nf):
    """Drain and source junction estimate for nf fingers of total width w."""
    area = round(w * 0.29, 4)
    perimeter = round(2 * (w + 0.29 * nf), 4)
    return area, perimeter


def vgs_at_current(table, id_per_um):
    """Gate-source voltage that carries a current per um."""
    return float(numpy.interp(id_per_um, table["id_per_um"], table["vgs"]))


def simulate(corner, body, commands):
    """Run one ngspice deck and return the values that its commands echo."""
    header = HEADERS / f"{corner['name']}.spice"
    locked = [c["name"] for c in corners.corners()]
    if corner["name"] in locked and not header.exists():
        raise FileNotFoundError(f"{header} is missing, run 'python3 sizing/corners.py' first")

    # Make a crossing's header the way the locked corners' headers are made
    text = header.read_text() if corner["name"] in locked else corners.header(corner)
    deck = [f"sizing probe at {corner['name']}", text,
            body, ".options num_threads=1", ".control", *commands, ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "probe.sp"
        path.write_text("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                capture_output=True, text=True, timeout=300)
    values = {}
    for line in result.stdout.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "value":
            values[parts[1]] = float(parts[2])
    if not values or result.returncode != 0:
        raise RuntimeError(f"sizing: ngspice probe failed at {corner['name']}:\n{result.stdout[-2000:]}")
    return values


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


def bank_divider(corner):
    """The bank's low section divider that hangs on vvar, at a corner."""
    import size_bank
    return sum(size_bank.divider_resistance(corner))


# Loads on the bias nets from other blocks
LOADS = {"vvar": bank_divider}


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
        length = res_length(TARGETS[net] / current, RESISTOR_WIDTH)
        result[net] = (RESISTORS[net], length, res_high_po(RESISTOR_WIDTH, length, tt), current)
    return result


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
    _, length, resistance, current = resistors()["vvar"]
    vsg = vgs_at_current(table, IREF / DIODE_FINGERS / FINGER)
    gm = gmid.at_vgs(table, vsg, "gm_id") * current
    kt4 = 4 * BOLTZMANN * (tt["temp"] + 273.15)
    white = math.sqrt(kt4 * resistance + kt4 * gm * resistance ** 2)
    side = mim_side(BYPASS["vvar"][1])
    bypass = mim(side, side, tt)
    return white / abs(1 + 2j * math.pi * frequency * resistance * bypass), resistance * bypass


def copy_chain(corner):
    """Estimated tail line current of the copy chain over that of the reference diode, at a corner."""
    pfet = gmid.load_table(corner["name"], "pfet", LENGTH)
    nfet = gmid.load_table(corner["name"], "nfet", COPY_NFET_LENGTH)
    vsg = vgs_at_current(pfet, IREF / DIODE_FINGERS / FINGER)
    pslope = gmid.at_vgs(pfet, vsg, "gds_per_um") / gmid.at_vgs(pfet, vsg, "id_per_um")
    vgs = vgs_at_current(nfet, IREF / COPY_NFET_WIDTH)
    nslope = gmid.at_vgs(nfet, vgs, "gds_per_um") / gmid.at_vgs(nfet, vgs, "id_per_um")
    vdsat = gmid.at_vgs(nfet, vgs, "vdsat")
    shift = IREF * res_high_po(RESISTOR_WIDTH, res_length(SHIFT[1], RESISTOR_WIDTH), corner)
    line = corner["vdd"] - vsg
    ratio = (1 + pslope * (corner["vdd"] - vgs - vsg)) * (1 + nslope * (line - (vgs - shift)))
    return dict(vsg=vsg, vgs=vgs, drain=vgs - shift, line=line, margin=line - vdsat, ratio=ratio)


def power_table(legs):
    """Supply current of each block at tt in each mode, from these sizes and the estimates."""
    import size_buffer
    bias = IREF + sum(leg["current"] for leg in legs.values()) + 2 * IREF
    rows = []
    for rate in (0, 1):
        rows.append((rate, [
            ("bias, the running tail line and the iref copy", bias, "these sizes"),
            ("cml_buffer", size_buffer.buffer_current(rate), "these sizes"),
            ("vco_core", CORE_FINGERS * IREF if rate == 0 else 0.0, "these sizes, idle at rate 1"),
            ("vco_core_10g", CORE_10G if rate == 1 else 0.0, "estimate, idle at rate 0"),
            ("prescaler and mux", PRESCALER, "estimate, its /2 is off at rate 0, so an upper bound there"),
            ("divider", DIVIDER, "today's"),
        ]))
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
    for net, (resistor, length, resistance, current) in resistors().items():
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

    print("size_bias: tail lines, each a diode fed by a copy of iref (nfet_01v8 mirror, L 1 um)")
    shift_length = res_length(SHIFT[1], RESISTOR_WIDTH)
    for corner in corners.corners():
        chain = copy_chain(corner)
        print(f"  {corner['name']:>4}: line {chain['line']:.3f} V, sink margin {chain['margin']:.2f} V, "
              f"copy diode Vgs {chain['vgs']:.3f} V with its drain shifted to {chain['drain']:.3f} V, "
              f"line current {chain['ratio']:.3f} of the reference")
    print(f"  shift {res_high_po(RESISTOR_WIDTH, shift_length, corner_by_name('tt')) / 1e3:.2f} kohm, "
          f"the running line steered by rate, the idle line held at vdd")
    kick = mim(KICK[1], KICK[1], corner_by_name("tt"))
    print(f"  supply ramp kick {kick * 1e12:.2f} pF, {kick * 1.8 / 10e-9 * 1e6:.0f} uA into the copy diode "
          f"during a 10 ns ramp")

    print("size_bias: supply current at tt, 1.8 V")
    tt = corner_by_name("tt")
    for rate, rows in power_table(mirror(tt)[3]):
        total = sum(current for _, current, _ in rows)
        print(f"  rate {rate} ({'10' if rate else '5'} Gb/s):")
        for name, current, source in rows:
            print(f"    {name:46s} {current * 1e3:5.2f} mA  {source}")
        verdict = "within" if total * tt["vdd"] <= POWER_LIMIT else "over"
        print(f"    {'total':46s} {total * 1e3:5.2f} mA, {total * tt['vdd'] * 1e3:.1f} mW, "
              f"{verdict} the specification's {POWER_LIMIT * 1e3:.0f} mW")

    print("size_bias: instance values")
    area, perimeter = junctions(diode_w, DIODE_FINGERS)
    print(f"size XMD w={diode_w:g} l={LENGTH:g} nf={DIODE_FINGERS} ad={area:g} as={area:g} "
          f"pd={perimeter:g} ps={perimeter:g}")
    for name in (COPY, *LINES):
        area, perimeter = junctions(FINGER * COPY_FINGERS, COPY_FINGERS)
        print(f"size {name} w={FINGER * COPY_FINGERS:g} l={LENGTH:g} nf={COPY_FINGERS} ad={area:g} as={area:g} "
              f"pd={perimeter:g} ps={perimeter:g}")
    print(f"size {SHIFT[0]} w={RESISTOR_WIDTH:g} l={res_length(SHIFT[1], RESISTOR_WIDTH):g}")
    print(f"size {KICK[0]} w={KICK[1]:g} l={KICK[1]:g}")
    for name in COPY_NFET:
        area, perimeter = junctions(COPY_NFET_WIDTH, COPY_NFET_FINGERS)
        print(f"size {name} w={COPY_NFET_WIDTH:g} l={COPY_NFET_LENGTH:g} nf={COPY_NFET_FINGERS} "
              f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    for names, width, length in (STEER, HOLD):
        for name in names:
            area, perimeter = junctions(width, 1)
            print(f"size {name} w={width:g} l={length:g} nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    for name, width in INVERTER:
        area, perimeter = junctions(width, 1)
        print(f"size {name} w={width:g} l=0.15 nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    for leg, (net, fingers) in LEGS.items():
        area, perimeter = junctions(FINGER * fingers, fingers)
        print(f"size {leg} w={FINGER * fingers:g} l={LENGTH:g} nf={fingers} ad={area:g} as={area:g} "
              f"pd={perimeter:g} ps={perimeter:g}")
    for net, (name, length, _, _) in resistors().items():
        print(f"size {name} w={RESISTOR_WIDTH:g} l={length:g}")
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
