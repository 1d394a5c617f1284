"""Converter and TSPC sizing from the delay tables and the drawn wire loads."""
import csv
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
CORNERS = ("tt", "slow", "fast")

F_IN = 2.9e9
MARGIN = 1.5
IDIV = 100e-6
DIODE_WIDTH = 16.0

# Loads in fF: a TSPC clock pin is four gates of the stage's wide width and one keeper
GATE_CAP = 1.0
KEEPER = (0.42, 1.0)
DIV8_LOAD = 15.0

# Wiring in fF from Magic's extraction of the drawn divider (build/merged/divider.spice)
QUARTER_WIRE = 17.0
HALF_WIRE = 12.9
DIV8_WIRE = 13.5
FIRST_WIRE = {"quarter": 10.9, "eighth": 9.4}
SLAVE_WIRE = 24.0

# The TSPC table's largest load; the drawn loads lie beyond it
TABLE_LOAD = 15.0

# The converter pair is half the delay table's width, 1.25 um for each 100 uA of tail. The pair
# loads the slave's outputs, and only the side whose drain is convout kicks the converter's swing
# back into slaven, so the table's width left the drawn slave lopsided under mismatch.
PAIR_PER_SCALE = 1.25

# The inverter's slower edge into the first stage's clock pin stays within this share of the
# time that half holds each level at slow, and its p side is three times its n side for a raised
# threshold.
EDGE_SHARE = 0.2
INVERTER_RATIO = 3.0

# The input stack charges the first node within half a clock, so its need goes with the node's
# wire times the clock rate. A stack of the wide width missed every third edge at slow with
# 10 fF at 1.45 GHz, and holds at 9.4 fF at 0.725 GHz, so above this it is twice as wide.
STACK_LIMIT = 10.0


def read(name):
    """Read one delay table."""
    path = TABLES / name
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing, run sizing/delay_tables.py first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def tspc_rate(rows, corner, scale, load):
    """Interpolate a TSPC stage's highest toggle rate at a load, in GHz."""
    points = sorted((float(r["load_ff"]), float(r["fmax_ghz"])) for r in rows
                    if r["corner"] == corner and float(r["scale"]) == scale)
    loads, rates = zip(*points)
    return float(numpy.interp(load, loads, rates))


def inverter_delay(rows, corner, wn, load):
    """Interpolate the slower edge of an inverter at a load, in ps."""
    points = sorted((float(r["load_ff"]), max(float(r["fall_ps"]), float(r["rise_ps"]))) for r in rows
                    if r["corner"] == corner and float(r["wn"]) == wn)
    loads, delays = zip(*points)
    return float(numpy.interp(load, loads, delays))


def clock_pin(scale):
    """Return the load of a TSPC stage's clock pin in fF."""
    return 4 * 2 * scale * GATE_CAP + KEEPER[0] * KEEPER[1] / 0.15 * GATE_CAP


def main():
    converter = read("delay_converter.csv")
    tspc = read("delay_tspc.csv")
    inverter = read("delay_inverter.csv")
    sizes = []

    # Converter scale from its full-swing toggle rate
    print("== CML-to-CMOS converter ==")
    need = MARGIN * F_IN / 2 / 1e9
    print(f"half toggles at {F_IN / 2e9:.2f} GHz, sized for {need:.2f} GHz ({MARGIN:g} x)")
    scales = sorted({int(r["scale"]) for r in converter})
    chosen = None
    for scale in scales:
        rates = {r["corner"]: float(r["fmax_ghz"]) for r in converter if int(r["scale"]) == scale}
        ok = all(rates[c] >= need for c in CORNERS)
        print(f"  scale {scale}: tail {100 * scale} uA, full swing up to "
              + ", ".join(f"{c} {rates[c]:.2f} GHz" for c in CORNERS) + (" <" if ok and chosen is None else ""))
        if ok and chosen is None:
            chosen = scale
    if chosen is None:
        raise SystemExit("size_divider: no converter scale reaches the rate")
    mirror = 2.5 * chosen
    pair = PAIR_PER_SCALE * chosen
    print(f"tail {100 * chosen} uA (W {DIODE_WIDTH * chosen:g} um from the {DIODE_WIDTH:g} um diode), "
          f"mirror W {mirror:g} um as in the table")
    print(f"pair W {pair:g} um, half the table's, against {SLAVE_WIRE:g} fF of drawn wiring on the slave's outputs")
    sizes += [("XMconvp", pair, 0.15), ("XMconvn", pair, 0.15), ("XMconvloadd", mirror, 0.15),
              ("XMconvloado", mirror, 0.15), ("XMconvtail", DIODE_WIDTH * chosen, 0.5)]

    # TSPC stages, the second first because its clock pin loads the first
    print()
    print("== TSPC stages ==")
    stages = (("eighth", F_IN / 4, DIV8_LOAD + DIV8_WIRE), ("quarter", F_IN / 2, None))
    tspc_scales = sorted({float(r["scale"]) for r in tspc})
    chosen_scale = {}
    for name, rate, load in stages:
        if load is None:
            load = clock_pin(chosen_scale["eighth"]) + QUARTER_WIRE
        need = MARGIN * rate / 1e9
        print(f"{name} stage clocked at {rate / 1e9:.3f} GHz, output into {load:.1f} fF, sized for {need:.2f} GHz")
        # Read the table at its largest load where the drawn load lies beyond it
        if load > TABLE_LOAD:
            print(f"  rates at the table's {TABLE_LOAD:g} fF, below the drawn load; the divide bench on the "
                  "extracted divider has the last word")
        for scale in tspc_scales:
            rates = {c: tspc_rate(tspc, c, scale, min(load, TABLE_LOAD)) for c in CORNERS}
            ok = all(rates[c] >= need for c in CORNERS)
            mark = " <" if ok and name not in chosen_scale else ""
            print(f"  scale {scale:g}: " + ", ".join(f"{c} {rates[c]:.2f} GHz" for c in CORNERS) + mark)
            if ok and name not in chosen_scale:
                chosen_scale[name] = scale
        if name not in chosen_scale:
            raise SystemExit(f"size_divider: no TSPC scale reaches the {name} rate")
        scale = chosen_scale[name]
        small, wide = max(0.42, round(scale, 2)), max(0.42, round(2 * scale, 2))
        # Widen the input stack where the first node's drawn wire asks for more charge
        demand = FIRST_WIRE[name] * rate / 1e9
        stack = 2 * wide if demand > STACK_LIMIT else wide
        print(f"  input stack {stack:g} um, first node {FIRST_WIRE[name]:g} fF drawn at {rate / 1e9:.3f} GHz "
              f"({demand:.1f} fF GHz against {STACK_LIMIT:g})")
        sizes += [(f"XM{name}inp", stack, 0.15), (f"XM{name}clkp", stack, 0.15), (f"XM{name}inn", small, 0.15),
                  (f"XM{name}prep", wide, 0.15), (f"XM{name}evaln", wide, 0.15), (f"XM{name}clkn", wide, 0.15),
                  (f"XM{name}outp", wide, 0.15), (f"XM{name}outclk", wide, 0.15), (f"XM{name}outn", wide, 0.15)]
        sizes += [(f"XM{name}keep{k}", *KEEPER) for k in range(1, 6)]

    # Converter inverter into the first stage's clock pin, the smallest whose edge fits at slow
    load = clock_pin(chosen_scale["quarter"]) + HALF_WIRE
    level = 1e12 / F_IN
    limit = EDGE_SHARE * level
    print()
    print(f"converter inverter into {load:.1f} fF, slower edge at slow within {limit:.0f} ps "
          f"({EDGE_SHARE:g} of the {level:.0f} ps that half holds each level)")
    invn = None
    for wn in sorted({float(r["wn"]) for r in inverter}):
        delays = {c: inverter_delay(inverter, c, wn, load) for c in CORNERS}
        ok = delays["slow"] <= limit
        print(f"  n {wn:g} um: " + ", ".join(f"{c} {delays[c]:.0f} ps" for c in CORNERS)
              + (" <" if ok and invn is None else ""))
        if ok and invn is None:
            invn = wn
    if invn is None:
        raise SystemExit("size_divider: no inverter of the table is fast enough")
    invp = INVERTER_RATIO * invn
    print(f"inverter {invn:g}/{invp:g} um, p side {INVERTER_RATIO:g} times n for a raised threshold")
    sizes += [("XMconvinvn", invn, 0.15), ("XMconvinvp", invp, 0.15)]

    print()
    for name, width, length in sizes:
        print(f"size {name} w={width:g} l={length:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
