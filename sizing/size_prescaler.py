"""CML prescaler and rate selection sizing."""
import math
import sys

import gmid
from size_buffer import (CORNERS, at_current, capacitance, capacitance_per_um2, gm, resistance,
                         resistor_length, round_to, round_up, split)

IPRE = 100e-6
F_IN = 5.8e9
F_OUT = F_IN / 2

# Buffer swing at 5.8 GHz, peak to peak on each side
INPUT_SMALLEST = 0.30
INPUT_LARGEST = 0.80
BUFFER_BUDGET = 100e-15

# Latch targets
LATCH_RATIO = 7
LATCH_LOAD = 1100.0
TRACK_WIDTH = 8.0
HOLD_GAIN = 2.0
CLOCK_GM_ID = 12.0
LATCH_WIRE = 5e-15
CLOCK_WIRE = 5e-15

# Clock coupling and the dead-tank offset
COUPLING_RATIO = 0.92
CLOCK_BIAS_TAU = 2.84e-9
OFFSET_SHARE = 0.4
OFFSET_TT = 0.0923
CLOCK_BIAS_CENTRE = 0.975
BYPASS = (10.0, 10.0)

# Output stage targets, on at rate 1 alone
OUTPUT_RATIO = 13
OUTPUT_LOAD = 800.0
OUTPUT_GM_ID = 8.0
OUTPUT_WIRE = 10e-15
# The load switches and the cascodes hang on the divider's clock input at rate 0, so they are small
LOAD_SWITCH = 10.0
CASCODE = 12.0

# Divider's clock input: its 824 fF MIMs, clock gates, bias resistors and drawn wiring, from an .ac
# run of Magic's netlist of the drawn divider at slow
DIVIDER_INPUT = 110e-15

# Pass path at rate 0: a coupling MIM from the buffer's outputs, a bias resistor to vss and an nfet
# switch, so that the switch sees the whole supply as gate drive, its pole twice the clock. A pfet
# switch at the buffer's 1.3 V common mode kept only 0.58 of the clock at slow.
PASS_SHARE = 0.92
PASS_POLE = 2.0 * F_OUT
PASS_BIAS_TAU = 30e-9
PASS_WIRE = 5e-15

# Static switches and the rate inverter, which carry no signal
FIXED = [("XMrateinvn", 1.0, 0.15), ("XMrateinvp", 2.0, 0.15),
         ("XMlatchpass", 2.0, 0.15), ("XMlatchoff", 1.0, 0.15)]


def block_current(rate):
    """Nominal supply current of the block and its ipre leg in each mode, from the mirror ratios."""
    return (2 * LATCH_RATIO + OUTPUT_RATIO + 1) * IPRE if rate else 0.0


def main():
    short = {c: gmid.load_table(c, "nfet", 0.15) for c in CORNERS}
    long = {c: gmid.load_table(c, "nfet", 0.5) for c in CORNERS}
    sizes = []

    # Tail reference and mirrors
    print("== Tail reference ==")
    diode = round_to(IPRE / gmid.at_gm_id(long["tt"], 12.0, "id_per_um"), 8.0)
    latch_tail = LATCH_RATIO * IPRE
    output_tail = OUTPUT_RATIO * IPRE
    print(f"diode W {diode:g} um at gm/ID 12 from ipre {IPRE * 1e6:.0f} uA, latch tails {LATCH_RATIO} x "
          f"({latch_tail * 1e6:.0f} uA), output stage tail {OUTPUT_RATIO} x ({output_tail * 1e6:.0f} uA)")
    for c in CORNERS:
        print(f"  {c:5s} diode Vgs {at_current(long[c], IPRE / diode, 'vgs'):.3f} V, "
              f"Vdsat {at_current(long[c], IPRE / diode, 'vdsat'):.3f} V")
    sizes += [("XMprediode", diode, 0.5), ("XMmastertail", LATCH_RATIO * diode, 0.5),
              ("XMslavetail", LATCH_RATIO * diode, 0.5), ("XMouttail", OUTPUT_RATIO * diode, 0.5)]
    print(f"block current at tt from the mirror ratios: {block_current(1) * 1e3:.2f} mA at rate 1 "
          f"(ipre included), none at rate 0, where the bias block turns ipre off")

    # Latches
    print()
    print("== CML latches ==")
    clock_width = round_to(latch_tail / 2 / gmid.at_gm_id(short["tt"], CLOCK_GM_ID, "id_per_um"), 8.0)
    latch_length = resistor_length(2.85, LATCH_LOAD)
    # Find the narrowest hold pair that regenerates with gain 2 at fast from 95% of the tail
    r = resistance("fast", 2.85, latch_length)
    hold_width = next(float(w) for w in range(4, 65, 4) if gm(short["fast"], w, 0.95 * latch_tail / 2) * r >= HOLD_GAIN)
    output_width = round_up(output_tail / 2 / gmid.at_gm_id(short["tt"], OUTPUT_GM_ID, "id_per_um"), 4.0)
    print(f"loads w 2.85 l {latch_length:g} um, track pair W {TRACK_WIDTH:g} um, hold pair W {hold_width:g} um "
          f"(gm R {HOLD_GAIN:g} at fast), clock pair W {clock_width:g} um (gm/ID {CLOCK_GM_ID:g} at tt)")
    for c in CORNERS:
        t = short[c]
        r = resistance(c, 2.85, latch_length)
        density = latch_tail / 2 / hold_width
        own = hold_width * (at_current(t, density, "cgg_per_um") + at_current(t, density, "cdd_per_um"))
        track = TRACK_WIDTH * (at_current(t, latch_tail / 2 / TRACK_WIDTH, "cgg_per_um")
                               + at_current(t, latch_tail / 2 / TRACK_WIDTH, "cdd_per_um"))
        output_gate = output_width * at_current(t, output_tail / 2 / output_width, "cgg_per_um")
        out = (own + track + output_gate) * 1e-15 + LATCH_WIRE
        wrc = 2 * math.pi * F_OUT * r * out
        swing = 4 / math.pi * latch_tail * r / math.sqrt(1 + wrc ** 2)
        g_hold = gm(t, hold_width, latch_tail / 2)
        regen = out / (g_hold - 1 / r)
        window = 1 / (2 * F_IN)
        print(f"  {c:5s} R {r:.0f} ohm, DC swing {latch_tail * r:.2f} V, slave output {out * 1e15:.0f} fF, "
              f"fundamental at {F_OUT / 1e9:.1f} GHz {min(swing, latch_tail * r):.2f} Vpp if fully steered")
        print(f"        regeneration gm R {g_hold * r:.2f}, time constant {regen * 1e12:.0f} ps "
              f"in a {window * 1e12:.0f} ps half period")
    sizes += [("XRmasterp", 2.85, latch_length), ("XRmastern", 2.85, latch_length),
              ("XRslavep", 2.85, latch_length), ("XRslaven", 2.85, latch_length)]
    for latch in ("master", "slave"):
        sizes += [(f"XM{latch}trackp", TRACK_WIDTH, 0.15), (f"XM{latch}trackn", TRACK_WIDTH, 0.15),
                  (f"XM{latch}holdp", hold_width, 0.15), (f"XM{latch}holdn", hold_width, 0.15),
                  (f"XM{latch}clocktrack", clock_width, 0.15), (f"XM{latch}clockhold", clock_width, 0.15)]

    # Clock coupling, sized at slow where the gates are largest against the MIM
    print()
    print("== Clock coupling and dead-tank offset ==")
    gates = {c: 2 * clock_width * at_current(short[c], latch_tail / 2 / clock_width, "cgg_per_um") * 1e-15
             for c in CORNERS}
    side = next(float(s) for s in range(4, 41, 2)
                if capacitance("slow", s, s) / (capacitance("slow", s, s) + gates["slow"] + CLOCK_WIRE)
                >= COUPLING_RATIO)
    coupling = (side, side)
    cc = capacitance("tt", *coupling)
    bias_length = round(resistor_length(0.35, CLOCK_BIAS_TAU / (cc + gates["tt"] + CLOCK_WIRE)), 2)
    offset_length = resistor_length(1.41, OFFSET_TT / IPRE)
    diode_vgs = at_current(long["tt"], IPRE / diode, "vgs")
    string_length = resistor_length(1.41, (CLOCK_BIAS_CENTRE - diode_vgs) / IPRE - OFFSET_TT / IPRE / 2)
    tau = resistance("tt", 0.35, bias_length) * (cc + gates["tt"] + CLOCK_WIRE)
    print(f"coupling MIM {side:g} x {side:g} um, clock-gate resistors w 0.35 l {bias_length:g} um, "
          f"time constant {tau * 1e9:.2f} ns")
    print(f"offset resistor w 1.41 l {offset_length:g} um, string resistor w 1.41 l {string_length:g} um")
    for c in CORNERS:
        t = short[c]
        cc = capacitance(c, *coupling)
        ratio = cc / (cc + gates[c] + CLOCK_WIRE)
        peak = INPUT_SMALLEST * ratio
        offset = IPRE * resistance(c, 1.41, offset_length)
        low = at_current(long[c], IPRE / diode, "vgs") + IPRE * resistance(c, 1.41, string_length)
        share, _ = split(t, clock_width, latch_tail, offset)
        r = resistance(c, 2.85, latch_length)
        # A still clock leaves the slave holding, so its hold pair's current must beat its track pair's
        hold = gm(t, hold_width, (1 - share) * latch_tail / 2) * r
        series = cc * (gates[c] + CLOCK_WIRE) / (cc + gates[c] + CLOCK_WIRE)
        print(f"  {c:5s} coupling {ratio:.2f}, differential gate peak at the smallest swing {peak * 1e3:.0f} mV, "
              f"offset {offset * 1e3:.0f} mV ({offset / peak * 100:.0f}% of it, at most {OFFSET_SHARE * 100:.0f}%)")
        print(f"        clock gates at {low:.3f} and {low + offset:.3f} V, slave hold pair {(1 - share) * 100:.0f}% "
              f"of the tail against {share * 100:.0f}% in its track pair, hold gain {hold:.2f}")
        print(f"        buffer load a side at rate 1 {series * 1e15:.0f} fF of {BUFFER_BUDGET * 1e15:.0f} fF, "
              f"largest swing keeps the gates above {low - INPUT_LARGEST * ratio / 2:.2f} V")
        if offset > OFFSET_SHARE * peak:
            raise SystemExit(f"size_prescaler: the offset exceeds {OFFSET_SHARE:g} of the gate peak at {c}")
    sizes += [("XCclockp", *coupling), ("XCclockn", *coupling),
              ("XRclockp", 0.35, bias_length), ("XRclockn", 0.35, bias_length),
              ("XRoffset", 1.41, offset_length), ("XRstring", 1.41, string_length),
              ("XCbiashigh", *BYPASS), ("XCbiaslow", *BYPASS)]

    # Take an idle device's drain capacitance, which the divider's clock input carries
    def drain(t, width):
        return width * at_current(t, 1e-6, "cdd_per_um") * 1e-15

    # Output stage into the divider's clock input at rate 1
    print()
    print("== Output stage, on at rate 1 ==")
    output_length = resistor_length(2.85, OUTPUT_LOAD)
    print(f"pair W {output_width:g} um at gm/ID {OUTPUT_GM_ID:g} (tt), loads w 2.85 l {output_length:g} um "
          f"behind pfet switches W {LOAD_SWITCH:g} um, cascodes W {CASCODE:g} um, tail on the latch tail line")
    for c in CORNERS:
        t = short[c]
        r = resistance(c, 2.85, output_length)
        load = DIVIDER_INPUT + drain(t, CASCODE) + OUTPUT_WIRE
        wrc = 2 * math.pi * F_OUT * r * load
        swing = 4 / math.pi * output_tail * r / math.sqrt(1 + wrc ** 2)
        print(f"  {c:5s} R {r:.0f} ohm, DC swing {output_tail * r:.2f} V, load {load * 1e15:.0f} fF, "
              f"pole {1 / (2 * math.pi * r * load) / 1e9:.2f} GHz, fundamental at {F_OUT / 1e9:.1f} GHz "
              f"{min(swing, output_tail * r):.2f} Vpp a side if fully steered")

    # Pass path at rate 0
    print()
    print("== Pass path, on at rate 0 ==")
    tt = short["tt"]
    load_tt = DIVIDER_INPUT + drain(tt, CASCODE) + OUTPUT_WIRE + PASS_WIRE
    pass_cap = PASS_SHARE / (1 - PASS_SHARE) * load_tt
    side = round(math.sqrt(pass_cap / capacitance_per_um2("tt")))
    conductance = gmid.at_vgs(short["slow"], 1.71, "gm_per_um")
    pass_width = round_up(2 * math.pi * PASS_POLE * load_tt / conductance, 2.0)
    bias_length = round(resistor_length(0.35, PASS_BIAS_TAU / capacitance("tt", side, side)), 1)
    print(f"coupling MIM {side:g} x {side:g} um for {PASS_SHARE:.2f} of the clock, bias to vss through "
          f"w 0.35 l {bias_length:g} um, nfet switches W {pass_width:g} um on ratebar")
    for c in CORNERS:
        t = short[c]
        load = DIVIDER_INPUT + drain(t, CASCODE) + drain(t, pass_width) + OUTPUT_WIRE + PASS_WIRE
        cc = capacitance(c, side, side)
        g = pass_width * gmid.at_vgs(t, {"tt": 1.8, "slow": 1.71, "fast": 1.89}[c], "gm_per_um")
        print(f"  {c:5s} divider side {load * 1e15:.0f} fF, {cc / (cc + load):.2f} of the clock passes, "
              f"switch about {1 / g:.0f} ohm, pole {g / (2 * math.pi * load) / 1e9:.1f} GHz, buffer load a side "
              f"{cc * load / (cc + load) * 1e15:.0f} fF, bias {resistance(c, 0.35, bias_length) / 1e3:.0f} kohm")
    sizes += [("XRoutp", 2.85, output_length), ("XRoutn", 2.85, output_length),
              ("XMoutp", output_width, 0.15), ("XMoutn", output_width, 0.15),
              ("XMoutcascp", CASCODE, 0.15), ("XMoutcascn", CASCODE, 0.15),
              ("XMloadonp", LOAD_SWITCH, 0.15), ("XMloadonn", LOAD_SWITCH, 0.15),
              ("XCpassp", side, side), ("XCpassn", side, side),
              ("XRpassp", 0.35, bias_length), ("XRpassn", 0.35, bias_length),
              ("XMpassp", pass_width, 0.15), ("XMpassn", pass_width, 0.15)]
    print("the divide benches have the last word on the swings, which steer partly at 2.9 GHz")
    sizes += FIXED

    print()
    for name, width, length in sizes:
        print(f"size {name} w={width:g} l={length:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
