"""CML buffer and CML latch sizing."""
import math
import pathlib
import sys

import numpy

import gmid

ROOT = pathlib.Path(__file__).resolve().parent.parent
PASSIVES = ROOT / "build" / "tables" / "passives.csv"
CORNERS = ("tt", "slow", "fast")

# Bias currents from the bias block
IBUF = 50e-6
IDIV = 100e-6
VMID = 1.0

# Buffer targets
BUFFER_RATIO = 50
BUFFER_PAIR_GM_ID = 10.0
# 444 ohm loads, 0.8 V of switched swing at 1.8 mA, kept when the tail rose to 2.5 mA
BUFFER_LOAD = 0.8 / 1.8e-3
# The 2.5 GHz pair keeps the 40 um that the tank was centred with, sized at 1.9 mA, and runs near
# gm/ID 8.5 at 2.5 mA, since a wider pair loads both the tank and the clock
PAIR_CURRENT = 1.9e-3
CDR_LOAD = 50e-15
BUFFER_WIRE = 10e-15
BUFFER_GATE_WIRE = 5e-15
BUFFER_COUPLING = (10.0, 10.0)
BUFFER_BIAS = (0.35, 10.0)

# At rate 0 the prescaler's idle clock input and its pass path to the divider's clock input, from an
# .ac run at slow on Magic's netlist of the drawn divider
PRESCALER_LOAD = 200e-15

# 5 GHz input of the mux, at 3 mA so that each side keeps 300 mV at 5.8 GHz
EXTRA_RATIO = 10
# The 5 GHz pair is narrower than gm/ID 10 asks, because its drains load the 2.5 GHz clock:
# at 64 um the divider lost clocks at slow behind a 0.455 V clock swing.
PAIR_10G_WIDTH = 48.0
F_10G = 5.8e9
TANK_10G_PEAK = 0.25
COUPLING_RATIO = 0.85
SIDE_SWING_MIN = 0.3
STEER_WIDTH = 100.0
ENABLE_WIDTH = 64.0
EXTRA_GATE = (0.35, 18.0)
GATE_DRIVER = (("XMbufgatep", "XMbufgate10gp", 1.0, 0.15), ("XMbufgaten", "XMbufgate10gn", 0.42, 8.0))
GATE_DRIVER_CAP = (8.0, 8.0)
# 1 pF on ibuf, so the hand-over on a rate change moves it by under 1% at fast_hot_low
IBUF_BYPASS = (22.0, 22.0)
INVERTER = (("XMbufratep", 1.0), ("XMbufraten", 0.5))

# Latch targets
LATCH_RATIO = 4.5
LATCH_SWING = 0.5
TRACK_WIDTH = 8.0
HOLD_GAIN = 2.0
CLOCK_GM_ID = 15.0
LATCH_WIRE = 5e-15
CONVERTER_PAIR = 10.0
CLOCK_COUPLING = (20.0, 20.0)
CLOCK_BIAS_TAU = 2.5e-9
CLOCK_BIAS_CENTRE = 1.05
# The dead-tank offset is 180 mV, 38 mV above the least that holds at fast, since each mV of it is
# clock swing that the buffer must give the divider at rate 0. At 235 mV the divider at slow needed
# 0.49 V at its clock input.
DEAD_OFFSET = 0.18
BYPASS = (20.0, 20.0)

F_MAX = 2.9e9
F_MIN = 2.2e9
TANK_PEAK_MIN = 0.25


def round_up(value, step):
    """Round up to a multiple of step."""
    return step * math.ceil(value / step - 1e-9)


def round_to(value, step):
    """Round to the nearest multiple of step."""
    return step * max(1, round(value / step))


def fundamental(amplitude, overdrive):
    """Return the fundamental of a square-law pair's current share for a sine of a differential amplitude."""
    phase = numpy.linspace(0, 2 * math.pi, 721)[:-1]
    v = amplitude * numpy.sin(phase) / overdrive
    share = numpy.where(numpy.abs(v) < math.sqrt(2), v * numpy.sqrt(numpy.clip(1 - v ** 2 / 4, 0, None)), numpy.sign(v))
    return 2 * float(numpy.mean(share * numpy.sin(phase)))


def load_passives():
    """Read resistor and MIM values that delay_tables.py measured."""
    if not PASSIVES.exists():
        raise FileNotFoundError(f"{PASSIVES} is missing, run sizing/delay_tables.py first")
    table = {}
    for line in PASSIVES.read_text().splitlines()[1:]:
        corner, device, width, length, value = line.split(",")
        table[(corner, device, float(width), float(length))] = float(value)
    return table


PASSIVE = load_passives()


def resistance(corner, width, length):
    """Interpolate res_high_po resistance, linear in length."""
    short = PASSIVE[(corner, "res_high_po", width, 2.0)]
    long = PASSIVE[(corner, "res_high_po", width, 10.0)]
    return short + (long - short) * (length - 2.0) / 8.0


def resistor_length(width, ohms):
    """Return the res_high_po length that gives a resistance at tt, to 0.05 um."""
    short = PASSIVE[("tt", "res_high_po", width, 2.0)]
    long = PASSIVE[("tt", "res_high_po", width, 10.0)]
    return round(2.0 + 8.0 * (ohms - short) / (long - short), 2)


def capacitance(corner, width, length):
    """Return MIM capacitance from the measured density."""
    return PASSIVE[(corner, "cap_mim_m3_1", 10.0, 10.0)] * 1e-15 * width * length / 100.0


def at_current(table, density, column):
    """Interpolate a table column at a current per um of width."""
    order = numpy.argsort(table["id_per_um"])
    return float(numpy.interp(density, table["id_per_um"][order], table[column][order]))


def split(table, width, tail, offset):
    """Return the share of a tail current that a pair's off side keeps for a gate offset."""
    low, high = 0.0, 1.8
    for _ in range(60):
        vgs = (low + high) / 2
        total = width * (gmid.at_vgs(table, vgs, "id_per_um") + gmid.at_vgs(table, vgs - offset, "id_per_um"))
        low, high = (vgs, high) if total < tail else (low, vgs)
    on = width * gmid.at_vgs(table, low, "id_per_um")
    return 1.0 - on / tail, low


def buffer_current(rate):
    """Nominal buffer tail current in each mode, from the mirror ratios."""
    return (BUFFER_RATIO + (EXTRA_RATIO if rate else 0)) * IBUF


def capacitance_per_um2(corner):
    """MIM density from the measured 10 x 10 um square."""
    return capacitance(corner, 10.0, 10.0) / 100.0


def gm(table, width, current):
    """Return the transconductance of a device carrying a current."""
    return width * at_current(table, current / width, "gm_per_um")


def main():
    tables = {c: gmid.load_table(c, "nfet", 0.15) for c in CORNERS}
    long = {c: gmid.load_table(c, "nfet", 0.5) for c in CORNERS}
    sizes = []

    # Buffer tail mirror
    print("== CML buffer ==")
    tail_current = BUFFER_RATIO * IBUF
    diode_width = round_to(IBUF / gmid.at_gm_id(long["tt"], 12.0, "id_per_um"), 1.0)
    tail_width = BUFFER_RATIO * diode_width
    print(f"tail: {tail_current * 1e3:.2f} mA from ibuf {IBUF * 1e6:.0f} uA, mirror {BUFFER_RATIO}:1, L 0.5 um")
    for c in CORNERS:
        vgs = at_current(long[c], IBUF / diode_width, "vgs")
        vdsat = at_current(long[c], IBUF / diode_width, "vdsat")
        print(f"  {c:5s} diode Vgs {vgs:.3f} V, tail Vdsat {vdsat:.3f} V")
    sizes.append(("XMbufdiode", diode_width, 0.5))
    sizes.append(("XMbuftail", tail_width, 0.5))

    # Buffer pair
    half = tail_current / 2
    pair_width = round_up(PAIR_CURRENT / 2 / gmid.at_gm_id(tables["tt"], BUFFER_PAIR_GM_ID, "id_per_um"), 8.0)
    sizes += [("XMbufp", pair_width, 0.15), ("XMbufn", pair_width, 0.15)]
    tail_10g = buffer_current(1)
    half_10g = tail_10g / 2
    pair_10g = PAIR_10G_WIDTH
    load_length = resistor_length(2.85, BUFFER_LOAD)
    coupling = capacitance("tt", *BUFFER_COUPLING)
    print(f"pair: W {pair_width:g} um at gm/ID {BUFFER_PAIR_GM_ID:g} (tt) at {PAIR_CURRENT * 1e3:.1f} mA, "
          f"loads w 2.85 l {load_length:g} um")
    clock_width = round_up(LATCH_RATIO * IDIV / 2 / gmid.at_gm_id(tables["tt"], CLOCK_GM_ID, "id_per_um"), 8.0)
    for c in CORNERS:
        t = tables[c]
        density = half / pair_width
        g = pair_width * at_current(t, density, "gm_per_um")
        gate = pair_width * at_current(t, density, "cgg_per_um") * 1e-15
        drain = pair_width * at_current(t, density, "cdd_per_um") * 1e-15
        vgs = at_current(t, density, "vgs")
        r = resistance(c, 2.85, load_length)
        cc = capacitance(c, *BUFFER_COUPLING)

        # Load each output with the CDR, the prescaler's stand-in and both pairs' drains
        drain_10g = pair_10g * at_current(t, half_10g / pair_10g, "cdd_per_um") * 1e-15
        load = CDR_LOAD + PRESCALER_LOAD + BUFFER_WIRE + drain + drain_10g
        ratio = cc / (cc + gate + BUFFER_GATE_WIRE)
        tank = cc * (gate + BUFFER_GATE_WIRE) / (cc + gate + BUFFER_GATE_WIRE)

        # Estimate each side's swing from half the pair's differential current into its load
        share = fundamental(2 * TANK_PEAK_MIN * ratio, tail_current / g)
        swing = []
        for f in (F_MIN, F_MAX):
            wrc = 2 * math.pi * f * r * load
            swing.append(share * tail_current / 2 * r / math.sqrt(1 + wrc ** 2) * 2)
        print(f"  {c:5s} gm {g * 1e3:.1f} mS, Vgs {vgs:.3f} V, tail Vds at balance {VMID - vgs:.3f} V, "
              f"R {r:.0f} ohm, gain {g * r:.2f}, DC swing {tail_current * r:.2f} V")
        print(f"        load {load * 1e15:.0f} fF, pole {1 / (2 * math.pi * r * load) / 1e9:.2f} GHz, "
              f"swing per side from the smallest tank swing {swing[0]:.2f} Vpp at 2.2 GHz, {swing[1]:.2f} Vpp at 2.9 GHz")
        print(f"        input coupling {ratio:.2f}, gate peak at the smallest tank swing "
              f"{TANK_PEAK_MIN * ratio:.3f} V, tank load {tank * 1e15:.1f} fF a side")
    bias = resistance("tt", *BUFFER_BIAS)
    gate_tt = pair_width * at_current(tables["tt"], half / pair_width, "cgg_per_um") * 1e-15
    tau = bias * (coupling + gate_tt + BUFFER_GATE_WIRE)
    print(f"input bias: res_high_po w {BUFFER_BIAS[0]} l {BUFFER_BIAS[1]} ({bias / 1e3:.1f} kohm) to vmid, "
          f"time constant {tau * 1e9:.2f} ns, corner {1 / (2 * math.pi * tau) / 1e6:.0f} MHz")
    sizes += [("XRbufloadp", 2.85, load_length), ("XRbufloadn", 2.85, load_length),
              ("XCbufp", *BUFFER_COUPLING), ("XCbufn", *BUFFER_COUPLING),
              ("XRbufbiasp", *BUFFER_BIAS), ("XRbufbiasn", *BUFFER_BIAS)]

    # 5 GHz pair, tail and steering
    print()
    print("== CML mux, 5 GHz input ==")
    gate_10g = pair_10g * at_current(tables["tt"], half_10g / pair_10g, "cgg_per_um") * 1e-15 + BUFFER_GATE_WIRE
    coupling_10g = COUPLING_RATIO / (1 - COUPLING_RATIO) * gate_10g
    side_10g = round(math.sqrt(coupling_10g / capacitance_per_um2("tt")))
    print(f"tail at rate 0: {buffer_current(0) * 1e3:.2f} mA into the 2.5 GHz pair")
    print(f"tail: {tail_10g * 1e3:.2f} mA at rate 1, the {buffer_current(0) * 1e3:.1f} mA tail steered to this pair "
          f"and {EXTRA_RATIO} x ibuf more, switched at its drain")
    gm_id_10g = at_current(tables["tt"], half_10g / pair_10g, "gm_id")
    print(f"pair: W {pair_width:g} um for the 2.5 GHz tank at gm/ID {BUFFER_PAIR_GM_ID:g}, W {pair_10g:g} um "
          f"for the 5 GHz tank at gm/ID {gm_id_10g:.1f} (tt)")
    print(f"coupling: {side_10g:g} x {side_10g:g} um MIM for {COUPLING_RATIO:.2f} of the 5 GHz tank swing")
    for c in CORNERS:
        t = tables[c]
        r = resistance(c, 2.85, load_length)
        drains = sum(w * at_current(t, i / w, "cdd_per_um") for w, i in
                     ((pair_width, half), (pair_10g, half_10g))) * 1e-15
        load = CDR_LOAD + PRESCALER_LOAD + BUFFER_WIRE + drains
        g = pair_10g * at_current(t, half_10g / pair_10g, "gm_per_um")
        gate = pair_10g * at_current(t, half_10g / pair_10g, "cgg_per_um") * 1e-15 + BUFFER_GATE_WIRE
        cc = capacitance(c, side_10g, side_10g)
        ratio = cc / (cc + gate)
        share = fundamental(2 * TANK_10G_PEAK * ratio, tail_10g / g)
        wrc = 2 * math.pi * F_10G * r * load
        swing_10g = share * tail_10g / 2 * r / math.sqrt(1 + wrc ** 2) * 2
        limit = 4 / math.pi * tail_10g / (2 * math.pi * F_10G * load)
        verdict = "meets" if swing_10g >= SIDE_SWING_MIN else "misses"
        print(f"  {c:5s} load {load * 1e15:.0f} fF a side, swing at 5.8 GHz {swing_10g:.2f} V a side "
              f"(bound {limit:.2f} V), {verdict} {SIDE_SWING_MIN:.1f} V, coupling {ratio:.2f}, "
              f"tank load {cc * gate / (cc + gate) * 1e15:.0f} fF a side")
    sizes += [("XMbuf10gp", pair_10g, 0.15), ("XMbuf10gn", pair_10g, 0.15),
              ("XCbuf10gp", side_10g, side_10g), ("XCbuf10gn", side_10g, side_10g),
              ("XRbuf10gbiasp", *BUFFER_BIAS), ("XRbuf10gbiasn", *BUFFER_BIAS),
              ("XMbufextra", EXTRA_RATIO * diode_width, 0.5), ("XRbufextra", *EXTRA_GATE),
              ("XMbufsteer", STEER_WIDTH, 0.15), ("XMbufsteer10g", STEER_WIDTH, 0.15),
              ("XMbufenable", ENABLE_WIDTH, 0.15),
              ("XCbufgate", *GATE_DRIVER_CAP), ("XCbufgate10g", *GATE_DRIVER_CAP), ("XCbufibuf", *IBUF_BYPASS)]
    for first, second, width, length in GATE_DRIVER:
        sizes += [(first, width, length), (second, width, length)]
    sizes += [(name, width, 0.15) for name, width in INVERTER]
    print(f"steering: switches W {STEER_WIDTH:g} um, extra tail switch W {ENABLE_WIDTH:g} um, "
          f"gate drivers quick to turn on and slow to turn off")

    # Latch tail, load and devices
    print()
    print("== CML latches ==")
    latch_tail = LATCH_RATIO * IDIV
    divider_diode = round_to(IDIV / gmid.at_gm_id(long["tt"], 12.0, "id_per_um"), 8.0)
    latch_tail_width = LATCH_RATIO * divider_diode
    latch_length = resistor_length(1.41, LATCH_SWING / latch_tail)
    print(f"tail {latch_tail * 1e6:.0f} uA ({LATCH_RATIO:g} x idiv), diode W {divider_diode:g} um, "
          f"loads w 1.41 l {latch_length:g} um")
    # Widen the hold pair until it regenerates with gain 2 at fast from 95% of the tail
    r = resistance("fast", 1.41, latch_length)
    for hold_width in numpy.arange(8.0, 65.0, 4.0):
        if gm(tables["fast"], hold_width, 0.95 * latch_tail / 2) * r >= HOLD_GAIN:
            break
    else:
        raise SystemExit("size_buffer: no hold pair reaches the regeneration gain")
    hold_width = float(hold_width)
    print(f"track pair W {TRACK_WIDTH:g} um, hold pair W {hold_width:g} um (gm R {HOLD_GAIN:g} at fast), "
          f"clock pair W {clock_width:g} um (gm/ID {CLOCK_GM_ID:g} at tt)")
    for c in CORNERS:
        t = tables[c]
        r = resistance(c, 1.41, latch_length)
        density = latch_tail / 2 / hold_width
        hold_cap = hold_width * (at_current(t, density, "cgg_per_um") + at_current(t, density, "cdd_per_um")) * 1e-15
        track_density = latch_tail / 2 / TRACK_WIDTH
        track_cap = TRACK_WIDTH * (at_current(t, track_density, "cgg_per_um")
                                   + at_current(t, track_density, "cdd_per_um")) * 1e-15
        converter_cap = CONVERTER_PAIR * at_current(t, 200e-6 / CONVERTER_PAIR, "cgg_per_um") * 1e-15
        out = hold_cap + track_cap + converter_cap + LATCH_WIRE
        g_hold = gm(t, hold_width, latch_tail / 2)
        regen = out / (g_hold - 1 / r)
        window = 1 / (2 * F_MAX)
        print(f"  {c:5s} R {r:.0f} ohm, swing {latch_tail * r:.2f} V, output {out * 1e15:.0f} fF, "
              f"tracking {1 / (2 * math.pi * r * out) / 1e9:.2f} GHz, settling {r * out * 1e12:.0f} ps "
              f"in a {window * 1e12:.0f} ps half period")
        print(f"        regeneration gm R {g_hold * r:.2f}, time constant {regen * 1e12:.0f} ps, "
              f"gain in a half period {math.exp(window / regen):.0f}")
    sizes += [("XRmasterp", 1.41, latch_length), ("XRmastern", 1.41, latch_length),
              ("XRslavep", 1.41, latch_length), ("XRslaven", 1.41, latch_length),
              ("XMdivdiode", divider_diode, 0.5)]
    for latch in ("master", "slave"):
        sizes += [(f"XM{latch}trackp", TRACK_WIDTH, 0.15), (f"XM{latch}trackn", TRACK_WIDTH, 0.15),
                  (f"XM{latch}holdp", hold_width, 0.15), (f"XM{latch}holdn", hold_width, 0.15),
                  (f"XM{latch}clocktrack", clock_width, 0.15), (f"XM{latch}clockhold", clock_width, 0.15),
                  (f"XM{latch}tail", latch_tail_width, 0.5)]

    # Clock coupling and bias string
    print()
    print("== Clock coupling and dead-tank offset ==")
    clock_cc = capacitance("tt", *CLOCK_COUPLING)
    clock_gate = 2 * clock_width * at_current(tables["tt"], latch_tail / 2 / clock_width, "cgg_per_um") * 1e-15
    clock_bias = CLOCK_BIAS_TAU / (clock_cc + clock_gate)
    clock_bias_length = round(resistor_length(0.35, clock_bias), 1)
    offset_length = resistor_length(1.41, DEAD_OFFSET / IDIV)
    diode_vgs = at_current(long["tt"], IDIV / divider_diode, "vgs")
    string = (CLOCK_BIAS_CENTRE - diode_vgs) / IDIV - DEAD_OFFSET / IDIV / 2
    string_length = resistor_length(1.41, string)
    tau = resistance("tt", 0.35, clock_bias_length) * (clock_cc + clock_gate)
    print(f"coupling MIM {CLOCK_COUPLING[0]:g} x {CLOCK_COUPLING[1]:g} um, clock-gate resistors w 0.35 "
          f"l {clock_bias_length:g} um, time constant {tau * 1e9:.2f} ns")
    print(f"offset resistor w 1.41 l {offset_length:g} um, string resistor w 1.41 l {string_length:g} um")
    for c in CORNERS:
        t = tables[c]
        r_offset = resistance(c, 1.41, offset_length)
        offset = IDIV * r_offset
        vgs = at_current(long[c], IDIV / divider_diode, "vgs")
        low = vgs + IDIV * resistance(c, 1.41, string_length)
        r = resistance(c, 1.41, latch_length)
        share, _ = split(t, clock_width, latch_tail, offset)

        # Dead tank: the slave holds, the master follows it, so the slave's own gain must beat the loop
        hold = gm(t, hold_width, (1 - share) * latch_tail / 2) * r
        leak = gm(t, TRACK_WIDTH, share * latch_tail / 2) * r
        follow = gm(t, TRACK_WIDTH, (1 - share) * latch_tail / 2) * r
        master_hold = gm(t, hold_width, share * latch_tail / 2) * r
        loop = leak * follow / max(1e-3, 1 - master_hold)
        least = None
        for step in range(1, 400):
            trial = step * 1e-3
            s, _ = split(t, clock_width, latch_tail, trial)
            h = gm(t, hold_width, (1 - s) * latch_tail / 2) * r
            a = gm(t, TRACK_WIDTH, s * latch_tail / 2) * r
            m = gm(t, TRACK_WIDTH, (1 - s) * latch_tail / 2) * r
            mh = gm(t, hold_width, s * latch_tail / 2) * r
            if h - 1 - a * m / max(1e-3, 1 - mh) > 0:
                least = trial
                break
        print(f"  {c:5s} clock gates at {low:.3f} and {low + offset:.3f} V, offset {offset * 1e3:.0f} mV, "
              f"off-side share {share * 100:.1f}%")
        print(f"        hold gain {hold:.2f}, loop through the master {loop:.2f}, margin {hold - 1 - loop:.2f}, "
              f"least offset that holds {least * 1e3:.0f} mV" if least else "        no offset holds")
    bypass = capacitance("tt", *BYPASS)
    print(f"bias bypass MIMs {BYPASS[0]:g} x {BYPASS[1]:g} um ({bypass * 1e15:.0f} fF)")
    sizes += [("XCclockp", *CLOCK_COUPLING), ("XCclockn", *CLOCK_COUPLING),
              ("XRclockp", 0.35, clock_bias_length), ("XRclockn", 0.35, clock_bias_length),
              ("XRoffset", 1.41, offset_length), ("XRstring", 1.41, string_length),
              ("XCbiashigh", *BYPASS), ("XCbiaslow", *BYPASS)]

    print()
    for name, width, length in sizes:
        print(f"size {name} w={width:g} l={length:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
