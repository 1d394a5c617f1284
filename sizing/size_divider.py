"""Converter and TSPC sizing from the delay tables."""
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
QUARTER_WIRE = 3.0
HALF_WIRE = 5.0
DIV8_LOAD = 15.0
DIV8_WIRE = 2.0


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
    pair = 2.5 * chosen
    invn = max(0.42, 0.25 * chosen)
    invp = max(0.42, 0.75 * chosen)
    print(f"tail {100 * chosen} uA (W {DIODE_WIDTH * chosen:g} um from the {DIODE_WIDTH:g} um diode), "
          f"pair and mirror W {pair:g} um, inverter {invn:g}/{invp:g} um")
    sizes += [("XMconvp", pair, 0.15), ("XMconvn", pair, 0.15), ("XMconvloadd", pair, 0.15),
              ("XMconvloado", pair, 0.15), ("XMconvtail", DIODE_WIDTH * chosen, 0.5),
              ("XMconvinvn", invn, 0.15), ("XMconvinvp", invp, 0.15)]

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
        for scale in tspc_scales:
            rates = {c: tspc_rate(tspc, c, scale, load) for c in CORNERS}
            ok = all(rates[c] >= need for c in CORNERS)
            mark = " <" if ok and name not in chosen_scale else ""
            print(f"  scale {scale:g}: " + ", ".join(f"{c} {rates[c]:.2f} GHz" for c in CORNERS) + mark)
            if ok and name not in chosen_scale:
                chosen_scale[name] = scale
        if name not in chosen_scale:
            raise SystemExit(f"size_divider: no TSPC scale reaches the {name} rate")
        scale = chosen_scale[name]
        small, wide = max(0.42, round(scale, 2)), max(0.42, round(2 * scale, 2))
        sizes += [(f"XM{name}inp", wide, 0.15), (f"XM{name}clkp", wide, 0.15), (f"XM{name}inn", small, 0.15),
                  (f"XM{name}prep", wide, 0.15), (f"XM{name}evaln", wide, 0.15), (f"XM{name}clkn", wide, 0.15),
                  (f"XM{name}outp", wide, 0.15), (f"XM{name}outclk", wide, 0.15), (f"XM{name}outn", wide, 0.15)]
        sizes += [(f"XM{name}keep{k}", *KEEPER) for k in range(1, 6)]

    # Converter inverter into the first stage's clock pin
    load = clock_pin(chosen_scale["quarter"]) + HALF_WIRE
    print()
    print(f"converter inverter into {load:.1f} fF, half period {1e12 / F_IN:.0f} ps at the half rate")
    for c in CORNERS:
        delay = inverter_delay(inverter, c, 1.0, load)
        print(f"  {c:5s} slower edge {delay:.0f} ps (1/2 um inverter of the table)")

    print()
    for name, width, length in sizes:
        print(f"size {name} w={width:g} l={length:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
