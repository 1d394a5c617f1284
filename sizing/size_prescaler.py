"""CML prescaler and rate mux sizing."""
import math
import sys

import gmid
from size_buffer import (CORNERS, at_current, capacitance, gm, resistance, resistor_length,
                         round_to, round_up, split)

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

# Mux targets
MUX_RATIO = 13
MUX_LOAD = 800.0
MUX_GM_ID = 8.0
SWITCH_WIDTH = 24.0
MUX_WIRE = 10e-15

# Divider's clock input: 824 fF MIMs to about 60 fF of clock gates and its drawn wiring
DIVIDER_INPUT = 70e-15

# Static switches and the rate inverter, which carry no signal
FIXED = [("XMrateinvn", 1.0, 0.15), ("XMrateinvp", 2.0, 0.15),
         ("XMlatchpass", 2.0, 0.15), ("XMlatchoff", 1.0, 0.15)]


def main():
    short = {c: gmid.load_table(c, "nfet", 0.15) for c in CORNERS}
    long = {c: gmid.load_table(c, "nfet", 0.5) for c in CORNERS}
    sizes = []

    # Tail reference and mirrors
    print("== Tail reference ==")
    diode = round_to(IPRE / gmid.at_gm_id(long["tt"], 12.0, "id_per_um"), 8.0)
    latch_tail = LATCH_RATIO * IPRE
    mux_tail = MUX_RATIO * IPRE
    print(f"diode W {diode:g} um at gm/ID 12 from ipre {IPRE * 1e6:.0f} uA, latch tails {LATCH_RATIO} x "
          f"({latch_tail * 1e6:.0f} uA), mux tail {MUX_RATIO} x ({mux_tail * 1e6:.0f} uA)")
    for c in CORNERS:
        print(f"  {c:5s} diode Vgs {at_current(long[c], IPRE / diode, 'vgs'):.3f} V, "
              f"Vdsat {at_current(long[c], IPRE / diode, 'vdsat'):.3f} V")
    sizes += [("XMprediode", diode, 0.5), ("XMmastertail", LATCH_RATIO * diode, 0.5),
              ("XMslavetail", LATCH_RATIO * diode, 0.5), ("XMmuxtail", MUX_RATIO * diode, 0.5)]
    print(f"block current at tt from the mirror ratios: {(IPRE + 2 * latch_tail + mux_tail) * 1e3:.2f} mA at rate 1, "
          f"{(IPRE + mux_tail) * 1e3:.2f} mA at rate 0 (ipre included)")

    # Latches
    print()
    print("== CML latches ==")
    clock_width = round_to(latch_tail / 2 / gmid.at_gm_id(short["tt"], CLOCK_GM_ID, "id_per_um"), 8.0)
    latch_length = resistor_length(2.85, LATCH_LOAD)
    # Find the narrowest hold pair that regenerates with gain 2 at fast from 95% of the tail
    r = resistance("fast", 2.85, latch_length)
    hold_width = next(float(w) for w in range(4, 65, 4) if gm(short["fast"], w, 0.95 * latch_tail / 2) * r >= HOLD_GAIN)
    mux_width = round_up(mux_tail / 2 / gmid.at_gm_id(short["tt"], MUX_GM_ID, "id_per_um"), 4.0)
    print(f"loads w 2.85 l {latch_length:g} um, track pair W {TRACK_WIDTH:g} um, hold pair W {hold_width:g} um "
          f"(gm R {HOLD_GAIN:g} at fast), clock pair W {clock_width:g} um (gm/ID {CLOCK_GM_ID:g} at tt)")
    for c in CORNERS:
        t = short[c]
        r = resistance(c, 2.85, latch_length)
        density = latch_tail / 2 / hold_width
        own = hold_width * (at_current(t, density, "cgg_per_um") + at_current(t, density, "cdd_per_um"))
        track = TRACK_WIDTH * (at_current(t, latch_tail / 2 / TRACK_WIDTH, "cgg_per_um")
                               + at_current(t, latch_tail / 2 / TRACK_WIDTH, "cdd_per_um"))
        mux_gate = mux_width * at_current(t, mux_tail / 2 / mux_width, "cgg_per_um")
        out = (own + track + mux_gate) * 1e-15 + LATCH_WIRE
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
    direct_width = mux_width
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
        direct = direct_width * at_current(t, mux_tail / 2 / direct_width, "cgg_per_um") * 1e-15
        load = series + direct
        print(f"  {c:5s} coupling {ratio:.2f}, differential gate peak at the smallest swing {peak * 1e3:.0f} mV, "
              f"offset {offset * 1e3:.0f} mV ({offset / peak * 100:.0f}% of it, at most {OFFSET_SHARE * 100:.0f}%)")
        print(f"        clock gates at {low:.3f} and {low + offset:.3f} V, slave hold pair {(1 - share) * 100:.0f}% "
              f"of the tail against {share * 100:.0f}% in its track pair, hold gain {hold:.2f}")
        print(f"        buffer load a side {load * 1e15:.0f} fF (coupling {series * 1e15:.0f}, mux pair "
              f"{direct * 1e15:.0f}) of {BUFFER_BUDGET * 1e15:.0f} fF, largest swing keeps the gates above "
              f"{low - INPUT_LARGEST * ratio / 2:.2f} V")
        if offset > OFFSET_SHARE * peak:
            raise SystemExit(f"size_prescaler: the offset exceeds {OFFSET_SHARE:g} of the gate peak at {c}")
    sizes += [("XCclockp", *coupling), ("XCclockn", *coupling),
              ("XRclockp", 0.35, bias_length), ("XRclockn", 0.35, bias_length),
              ("XRoffset", 1.41, offset_length), ("XRstring", 1.41, string_length),
              ("XCbiashigh", *BYPASS), ("XCbiaslow", *BYPASS)]

    # Mux into the divider's clock input
    print()
    print("== Rate mux ==")
    mux_length = resistor_length(2.85, MUX_LOAD)
    print(f"pairs W {mux_width:g} um at gm/ID {MUX_GM_ID:g} (tt), select switches W {SWITCH_WIDTH:g} um, "
          f"loads w 2.85 l {mux_length:g} um")
    for c in CORNERS:
        t = short[c]
        r = resistance(c, 2.85, mux_length)
        drains = 2 * mux_width * at_current(t, mux_tail / 2 / mux_width, "cdd_per_um") * 1e-15
        load = DIVIDER_INPUT + drains + MUX_WIRE
        wrc = 2 * math.pi * F_OUT * r * load
        swing = 4 / math.pi * mux_tail * r / math.sqrt(1 + wrc ** 2)
        print(f"  {c:5s} R {r:.0f} ohm, DC swing {mux_tail * r:.2f} V, load {load * 1e15:.0f} fF, "
              f"pole {1 / (2 * math.pi * r * load) / 1e9:.2f} GHz, fundamental at {F_OUT / 1e9:.1f} GHz "
              f"{min(swing, mux_tail * r):.2f} Vpp a side if fully steered")
    sizes += [("XRmuxp", 2.85, mux_length), ("XRmuxn", 2.85, mux_length),
              ("XMmuxdirectp", mux_width, 0.15), ("XMmuxdirectn", mux_width, 0.15),
              ("XMmuxdividedp", mux_width, 0.15), ("XMmuxdividedn", mux_width, 0.15),
              ("XMmuxselectdirect", SWITCH_WIDTH, 0.15), ("XMmuxselectdivided", SWITCH_WIDTH, 0.15)]
    print("the divide benches have the last word on the swings, which steer partly at 2.9 GHz")
    sizes += FIXED

    print()
    for name, width, length in sizes:
        print(f"size {name} w={width:g} l={length:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
