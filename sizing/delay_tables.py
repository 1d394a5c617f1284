"""Delay tables for the divider's CMOS stages."""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy

import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
WORK = OUT / "delay"

EDGE = 30e-12
STEP = 2e-12

INVERTER_WIDTHS = (0.42, 0.65, 1.0, 1.5, 2.0, 3.0)
INVERTER_LOADS = (2, 5, 10, 20)
PMOS_RATIO = 2.0

TSPC_SCALES = (0.5, 0.75, 1.0, 1.5, 2.0)
TSPC_LOADS = (5, 15)
KEEPER = (0.42, 1.0)

CONVERTER_SCALES = (1, 2, 3, 4)
CONVERTER_LOAD = 10
CONVERTER_SWING = 0.35
CONVERTER_DROP = 0.2

FREQUENCIES = (0.25, 0.5, 0.75) + tuple(round(1.0 + 0.25 * k, 2) for k in range(13))
CYCLES = 12

RESISTOR_WIDTHS = (0.35, 1.41, 2.85)
RESISTOR_LENGTHS = (2.0, 10.0)
MIM_SIDE = 10.0


def mos(name, drain, gate, source, kind, width, length=0.15, nf=1):
    """Return one kit MOS line with junction areas."""
    area = width * 0.29
    perimeter = 2 * (width + 0.29 * nf)
    bulk = "vss" if kind == "nfet" else "vdd"
    return (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 w={width:g} "
            f"l={length:g} nf={nf} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def tspc_widths(scale):
    """Return the NMOS input width and the common width of a TSPC stage at a scale."""
    return max(0.42, round(scale, 2)), max(0.42, round(2 * scale, 2))


def tspc_lines(prefix, clock, out, scale):
    """Return a TSPC divide-by-2 stage with its keepers, output fed back to its input."""
    small, wide = tspc_widths(scale)
    keep_w, keep_l = KEEPER
    return [
        mos(f"{prefix}p1", f"{prefix}a", out, "vdd", "pfet", wide),
        mos(f"{prefix}p2", f"{prefix}n1", clock, f"{prefix}a", "pfet", wide),
        mos(f"{prefix}n1", f"{prefix}n1", out, "vss", "nfet", small),
        mos(f"{prefix}p3", f"{prefix}n2", clock, "vdd", "pfet", wide),
        mos(f"{prefix}n2", f"{prefix}n2", f"{prefix}n1", f"{prefix}b", "nfet", wide),
        mos(f"{prefix}n3", f"{prefix}b", clock, "vss", "nfet", wide),
        mos(f"{prefix}p4", out, f"{prefix}n2", "vdd", "pfet", wide),
        mos(f"{prefix}n4", out, clock, f"{prefix}c", "nfet", wide),
        mos(f"{prefix}n5", f"{prefix}c", f"{prefix}n2", "vss", "nfet", wide),
        mos(f"{prefix}k1", f"{prefix}k", f"{prefix}n1", "vdd", "pfet", keep_w, keep_l),
        mos(f"{prefix}k2", out, clock, f"{prefix}k", "pfet", keep_w, keep_l),
        mos(f"{prefix}k3", out, f"{prefix}n1", f"{prefix}c", "nfet", keep_w, keep_l),
        mos(f"{prefix}k4", f"{prefix}n2", out, "vdd", "pfet", keep_w, keep_l),
        mos(f"{prefix}k5", f"{prefix}n2", out, f"{prefix}b", "nfet", keep_w, keep_l),
    ]


def fingers(width):
    """Return a finger count that keeps every finger between 4 and 8 um above 8 um of width."""
    return 1 if width <= 8 else int(-(-width // 8))


def converter_lines(prefix, inp, inn, out, scale):
    """Return a mirror-load converter and its inverter at a scale of 100 uA of tail."""
    pair = 2.5 * scale
    return [
        mos(f"{prefix}d", f"{prefix}g", f"{prefix}g", "vss", "nfet", 16, 0.5, 4),
        f"I{prefix} vdd {prefix}g 100u",
        mos(f"{prefix}t", f"{prefix}s", f"{prefix}g", "vss", "nfet", 16 * scale, 0.5, 4 * scale),
        mos(f"{prefix}a", f"{prefix}m", inp, f"{prefix}s", "nfet", pair, 0.15, fingers(pair)),
        mos(f"{prefix}b", f"{prefix}o", inn, f"{prefix}s", "nfet", pair, 0.15, fingers(pair)),
        mos(f"{prefix}c", f"{prefix}m", f"{prefix}m", "vdd", "pfet", pair, 0.15, fingers(pair)),
        mos(f"{prefix}e", f"{prefix}o", f"{prefix}m", "vdd", "pfet", pair, 0.15, fingers(pair)),
        mos(f"{prefix}f", out, f"{prefix}o", "vss", "nfet", max(0.42, 0.25 * scale)),
        mos(f"{prefix}h", out, f"{prefix}o", "vdd", "pfet", max(0.42, 0.75 * scale)),
    ]


def run(name, text):
    """Run one deck in the work folder and return its log."""
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=WORK,
                            capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr
    (WORK / f"{name}.log").write_text(output)
    if result.returncode != 0 or "Fatal" in output or "aborted" in output:
        raise RuntimeError(f"delay_tables: ngspice failed on {name}, see {WORK / name}.log")
    return output


def values(output):
    """Collect every 'name = number' line of an ngspice log."""
    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", output, re.M):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def deck(title, corner, body, control):
    """Wrap circuit lines and control lines into a deck."""
    lines = [title, corners.header(corner).rstrip(), "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += body + [".options num_threads=1", ".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_table(corner):
    """Measure inverter delays against NMOS width and load."""
    vdd = corner["vdd"]
    half = vdd / 2
    period = 2e-9
    body = [f"Vin in 0 pulse(0 {vdd} 0.2n {EDGE} {EDGE} {period / 2 - EDGE} {period})"]
    control = [f"tran 1p 2.2n 0 {STEP}"]
    cases = []
    for i, wn in enumerate(INVERTER_WIDTHS):
        for j, load in enumerate(INVERTER_LOADS):
            tag = f"i{i}j{j}"
            wp = round(PMOS_RATIO * wn, 2)

            # Drive each case through a copy of itself, so that its input edge is realistic
            body += [mos(f"dn{tag}", f"g{tag}", "in", "vss", "nfet", wn),
                     mos(f"dp{tag}", f"g{tag}", "in", "vdd", "pfet", wp),
                     mos(f"un{tag}", f"o{tag}", f"g{tag}", "vss", "nfet", wn),
                     mos(f"up{tag}", f"o{tag}", f"g{tag}", "vdd", "pfet", wp),
                     f"C{tag} o{tag} 0 {load}f"]
            control += [f"meas tran fall_{tag} trig v(g{tag}) val={half} rise=1 targ v(o{tag}) val={half} fall=1",
                        f"meas tran rise_{tag} trig v(g{tag}) val={half} fall=1 targ v(o{tag}) val={half} rise=1"]
            cases.append((tag, wn, wp, load))
    found = values(run(f"inverter_{corner['name']}", deck(f"inverter delays at {corner['name']}",
                                                             corner, body, control)))
    rows = []
    for tag, wn, wp, load in cases:
        fall, rise = found.get(f"fall_{tag}"), found.get(f"rise_{tag}")
        if fall is None or rise is None:
            raise RuntimeError(f"delay_tables: inverter {tag} at {corner['name']} gave no delay")
        rows.append((corner["name"], wn, wp, load, round(fall * 1e12, 2), round(rise * 1e12, 2)))
    return rows


def rising_edges(wave, threshold):
    """Count rising crossings of a threshold."""
    return int(numpy.sum((wave[:-1] < threshold) & (wave[1:] >= threshold)))


def full_swing(time, wave, vdd, period, start):
    """Tell whether a wave reaches within 10% of both rails in every output period."""
    for begin in numpy.arange(start, time[-1] - period, period):
        part = wave[(time >= begin) & (time < begin + period)]
        if part.size == 0 or part.max() < 0.9 * vdd or part.min() > 0.1 * vdd:
            return False
    return True


def toggle_sweep(name, corner, cases, build, clock_threshold, ratio):
    """Return, for each case, the highest frequency up to which every step gives the right edges at full swing."""
    vdd = corner["vdd"]
    passing = {tag: True for tag in cases}
    best = {tag: 0.0 for tag in cases}
    for frequency in FREQUENCIES:
        # Stop once every case has failed, since no later step can raise its rate
        if not any(passing.values()):
            break
        period = 1e-9 / frequency
        stop = (CYCLES + 2) * period
        body, probes = build(period)
        control = [f"tran 1p {stop:.4g} 0 {STEP}", f"wrdata {name}.txt " + " ".join(probes)]
        run(f"{name}_{frequency:.2f}", deck(f"{name} at {frequency} GHz", corner, body, control))
        data = numpy.loadtxt(WORK / f"{name}.txt")
        keep = data[:, 0] > 2 * period
        for k, tag in enumerate(cases):
            clock = rising_edges(data[keep, 4 * k + 1], clock_threshold(vdd))
            out = rising_edges(data[keep, 4 * k + 3], vdd / 2)
            good = (clock >= CYCLES - 1 and abs(out - clock / ratio) <= 0.5
                    and full_swing(data[keep, 0], data[keep, 4 * k + 3], vdd, ratio * period, 2 * period))
            if passing[tag] and good:
                best[tag] = frequency
            else:
                passing[tag] = False
    return best


def tspc_table(corner):
    """Find the highest toggle rate of a TSPC stage against width scale and load."""
    vdd = corner["vdd"]
    cases = {f"s{i}l{j}": (scale, load) for i, scale in enumerate(TSPC_SCALES)
             for j, load in enumerate(TSPC_LOADS)}

    def build(period):
        body = [f"Vin in 0 pulse(0 {vdd} {period / 2} {EDGE} {EDGE} {period / 2 - EDGE} {period})"]
        probes = []
        for tag, (scale, load) in cases.items():
            # Clock each stage through two inverters sized with it
            wn = max(0.42, round(2 * scale, 2))
            body += [mos(f"an{tag}", f"ca{tag}", "in", "vss", "nfet", wn),
                     mos(f"ap{tag}", f"ca{tag}", "in", "vdd", "pfet", 2 * wn),
                     mos(f"bn{tag}", f"c{tag}", f"ca{tag}", "vss", "nfet", wn),
                     mos(f"bp{tag}", f"c{tag}", f"ca{tag}", "vdd", "pfet", 2 * wn)]
            body += tspc_lines(f"t{tag}", f"c{tag}", f"q{tag}", scale)
            body.append(f"C{tag} q{tag} 0 {load}f")
            probes += [f"v(c{tag})", f"v(q{tag})"]
        return body, probes

    best = toggle_sweep(f"tspc_{corner['name']}", corner, list(cases), build, lambda v: v / 2, 2)
    return [(corner["name"], scale, load, best[tag]) for tag, (scale, load) in cases.items()]


def converter_table(corner):
    """Find the highest rate at which the converter and its inverter give a full swing."""
    vdd = corner["vdd"]
    level = vdd - CONVERTER_DROP
    cases = {f"k{scale}": scale for scale in CONVERTER_SCALES}

    def build(period):
        rise = 0.25 * period
        flat = period / 2 - rise
        body = [f"Vip ip 0 pulse({level - CONVERTER_SWING / 2} {level + CONVERTER_SWING / 2} "
                f"{period / 2} {rise} {rise} {flat} {period})",
                f"Vin in 0 pulse({level + CONVERTER_SWING / 2} {level - CONVERTER_SWING / 2} "
                f"{period / 2} {rise} {rise} {flat} {period})"]
        probes = []
        for tag, scale in cases.items():
            body += converter_lines(f"c{tag}", "ip", "in", f"q{tag}", scale)
            body.append(f"C{tag} q{tag} 0 {CONVERTER_LOAD}f")
            probes += ["v(ip)", f"v(q{tag})"]
        return body, probes

    best = toggle_sweep(f"converter_{corner['name']}", corner, list(cases), build, lambda v: level, 1)
    return [(corner["name"], scale, 100 * scale, best[tag]) for tag, scale in cases.items()]


def passive_table(corner):
    """Measure res_high_po resistance and MIM capacitance at a corner."""
    body, control = [], ["op"]
    cases = []
    for i, width in enumerate(RESISTOR_WIDTHS):
        for j, length in enumerate(RESISTOR_LENGTHS):
            tag = f"r{i}{j}"
            body += [f"V{tag} {tag} 0 1", f"X{tag} {tag} 0 vss sky130_fd_pr__res_high_po w={width} l={length}"]
            control.append(f"let {tag} = -1/i(V{tag})")
            control.append(f"echo \"{tag} = $&{tag}\"")
            cases.append((tag, width, length))
    body += ["Vcap cap 0 dc 0 ac 1", f"Xcap cap 0 sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDE} l={MIM_SIDE}"]
    control += ["ac lin 1 1e9 1e9", "let cmim = mag(i(Vcap))/(2*pi*1e9)", "echo \"cmim = $&cmim\""]
    found = values(run(f"passives_{corner['name']}", deck(f"passives at {corner['name']}", corner, body, control)))
    rows = []
    for tag, width, length in cases:
        rows.append((corner["name"], "res_high_po", width, length, round(found[tag], 2)))
    rows.append((corner["name"], "cap_mim_m3_1", MIM_SIDE, MIM_SIDE, round(found["cmim"] * 1e15, 3)))
    return rows


def write(name, columns, rows):
    """Write one CSV table."""
    path = OUT / name
    path.write_text(",".join(columns) + "\n" + "".join(",".join(map(str, row)) + "\n" for row in rows))
    print(f"delay_tables: wrote {path.relative_to(ROOT)} ({len(rows)} rows)")


def corner_tables(corner):
    """Return the four tables' rows at one corner."""
    print(f"delay_tables: {corner['name']} started", flush=True)
    rows = (passive_table(corner), inverter_table(corner), converter_table(corner), tspc_table(corner))
    print(f"delay_tables: {corner['name']} done", flush=True)
    return rows


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    inverter, tspc, converter, passive = [], [], [], []

    # Run the corners side by side, one ngspice thread each
    workers = min(len(corners.corners()), len(os.sched_getaffinity(0)))
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        for rows in pool.map(corner_tables, corners.corners()):
            passive += rows[0]
            inverter += rows[1]
            converter += rows[2]
            tspc += rows[3]
    write("passives.csv", ("corner", "device", "w", "l", "value"), passive)
    write("delay_inverter.csv", ("corner", "wn", "wp", "load_ff", "fall_ps", "rise_ps"), inverter)
    write("delay_converter.csv", ("corner", "scale", "tail_ua", "fmax_ghz"), converter)
    write("delay_tspc.csv", ("corner", "scale", "load_ff", "fmax_ghz"), tspc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
