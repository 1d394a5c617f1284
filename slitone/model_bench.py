"""Model bench of the real-number model."""
import dataclasses
import pathlib
import re
import subprocess
import sys

import numpy

from slitone import leeson, post, tank, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "slitone.sv"
COMPARE = ROOT / "model" / "compare.sv"
MACRO = ROOT / "benches" / "macro.inc"
OSCILLATOR = ROOT / "benches" / "oscillator.inc"
COILS = ROOT / "spice" / "coils.spice"
SIZING = ROOT / "build" / "sizing" / "size_core.txt"
BLOCKS = ("bias", "vco_core", "vco_bank", "vco_core_10g", "vco_bank_10g", "cml_buffer", "prescaler", "divider")

# Runs
FIT_CODE = 1
FIT_TUNES = (0.2, 0.5, 0.7, 1.1, 1.3, 1.6)
BAND_TUNE = 0.5
SUPPLY_ENDS = (1.71, 1.89)
MID_TUNE = 0.9
COMPARED_CODES = (1, 2)

# Transient lengths and windows
# The slowest start is at fast, where code 1 at Vtune 1.6 V reaches its full swing near 22 ns,
# so the tank is measured from 24 ns on.
RUN_NS = 32
LONG_RUN_NS = 38
# Keep the start-up in the files, to show how far each run had settled
SAVE_FROM_NS = 4
# Largest step: `signoff sim` at tt with 20 ps printed every figure to the same digits on 2026-12-24
MAX_STEP = "40p"
# Tank noise held over 20 ps samples at the same density. The solver then reads every frequency
# slightly low, in the fits and in the compared runs alike, and the agreement moved by 0.01 points at most.
NOISE_STEP = "20p"
MEASURE = (24e-9, 32e-9)
DIVIDED = (20e-9, 38e-9)

IREF = 100e-6
EQUATION_TOLERANCE = 1e-6
# The first gain after "with pair gds", with or without a loading resistor named before it
LOOP_GAIN = re.compile(r"^\s*(\w+): G [\d.]+ at [\d.]+ ohm, [\d.]+ at [\d.]+ ohm; "
                       r"with pair gds\b[^,;]*, ([\d.]+) and [\d.]+\s*$", re.MULTILINE)
COMPARED = re.compile(r"^compare: code (\d) frequency (\S+) Hz div8 (\S+) Hz$", re.MULTILINE)
ESTIMATE = re.compile(r"^compare: kvco (\S+) Hz/V phase noise (\S+) dBc/Hz$", re.MULTILINE)
DEAD = re.compile(r"^compare: dead frequency (\S+) Hz div8 edges (\d+)$", re.MULTILINE)


@dataclasses.dataclass(frozen=True)
class Run:
    """One transient of the bench: band code, tuning voltage and supply."""
    code: int
    tune: float
    supply: float
    stop_ns: int = RUN_NS

    @property
    def name(self):
        return f"code{self.code}_{self.tune:.2f}_{self.supply:.2f}"

    @property
    def path(self):
        return f"model_{self.name}.txt"


def runs(supply):
    """Return the fit, band and supply runs and the compared runs at a corner's supply."""
    fitted = [Run(FIT_CODE, tune, supply) for tune in FIT_TUNES]
    ends = [Run(0, BAND_TUNE, end) for end in SUPPLY_ENDS]
    compared = [Run(code, MID_TUNE, supply, LONG_RUN_NS if code == FIT_CODE else RUN_NS)
                for code in COMPARED_CODES]
    return fitted, ends, compared


def environment(path):
    """Return a bench environment without the blocks that signoff supplies."""
    lines, dropped = [], set()
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        block = re.fullmatch(r"\.include \S+/spice/(\w+)\.spice", line.strip())
        if block and block.group(1) in BLOCKS:
            dropped.add(block.group(1))
            continue
        lines.append(line)
    if dropped != set(BLOCKS):
        raise waveform.MeasurementError(f"{path} no longer includes {sorted(set(BLOCKS) - dropped)}")
    return "\n".join(lines)


def transients(all_runs, supply, divided):
    """Return the control lines of one transient for each run, with div8 where divided."""
    steps = [f"alterparam noise_step={NOISE_STEP}"]
    for run in all_runs:
        steps += [
            f"alterparam band1_set={run.code >> 1 & 1}",
            f"alterparam band0_set={run.code & 1}",
            f"alterparam vtune_set={run.tune}",
            f"alterparam supply_offset={run.supply - supply:.4f}",
            "reset",
            f"tran 5p {run.stop_ns}n {SAVE_FROM_NS}n {MAX_STEP}",
            "let tank = v(xdut.outp) - v(xdut.outn)",
        ]
        if divided:
            steps.append("let divided = v(div8)")
        steps += [
            f"wrdata {run.path} tank{' divided' if divided else ''}",
            f'echo "model: {run.name} done"',
        ]
    return "\n".join(steps)


def tank_deck(header, netlist, supply, all_runs):
    """Return the oscillator deck of the fit and supply runs.

    The fits need only the tank, so they run without the divider, which the buffer isolates.
    """
    return f"""Slitone model bench, oscillator
.include {header}
.include {netlist}
{environment(OSCILLATOR)}

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp xdut.outn

* Transients
{transients(all_runs, supply, False)}
.endc
.end
"""


def passive_deck(header, netlist):
    """Return the oscillator deck of .noise and .ac at mid-tune, on the default solver, since KLU breaks .noise."""
    return f"""Slitone model bench, tank noise and passive tank
.include {header}
.include {netlist}
{environment(OSCILLATOR)}

* Probe current into the tank and the pair switch for the passive tank
.param force_ohms=1e12
Iprobe xdut.outn xdut.outp dc 0 ac 1
Rforce xdut.cs 0 {{force_ohms}}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp xdut.outn

* Tank noise at code {FIT_CODE} and mid-tune
alterparam band1_set={FIT_CODE >> 1 & 1}
alterparam band0_set={FIT_CODE & 1}
alterparam vtune_set={MID_TUNE}
reset
noise v(xdut.outp, xdut.outn) Iprobe dec 20 10k 10g 1
setplot previous
wrdata model_noise.txt all
echo "model: noise done"

* Passive tank, with the pair's sources shorted to ground
alterparam force_ohms=1m
reset
ac lin 2001 1.5g 4g
let impedance = v(xdut.outp) - v(xdut.outn)
let resistance = real(impedance)
let reactance = imag(impedance)
wrdata model_ac.txt resistance reactance
echo "model: passive tank done"
.endc
.end
"""


def macro_deck(header, netlist, supply, all_runs):
    """Return the whole macro's deck of the compared runs."""
    return f"""Slitone model bench, macro
.include {header}
.include {netlist}
{environment(MACRO)}

* KLU, which gives the same figures as the default solver in less time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xdut.outp xdut.outn div8

* Transients
{transients(all_runs, supply, True)}
.endc
.end
"""


def simulate(folder, name, text):
    """Run ngspice on the deck, and fail on any error it reports."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    print(f"model: ngspice on {path}", flush=True)

    # Pass on the deck's own progress lines as they come
    errors = []
    with log.open("w") as output, subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, text=True,
                                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT) as process:
        for line in process.stdout:
            output.write(line)
            if line.startswith("model:"):
                print(line.rstrip(), flush=True)
            if re.match(r"\s*error", line, re.IGNORECASE):
                errors.append(line.strip())
    if process.returncode != 0 or errors:
        raise waveform.MeasurementError(f"ngspice failed with code {process.returncode}: {errors[:3]}")


def tank_inductance():
    """Return the differential inductance of the tank coil model, both halves in series."""
    text = COILS.read_text()
    body = re.search(r"^\.subckt tank_coil .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise waveform.MeasurementError(f"{COILS} holds no tank_coil")
    values = re.findall(r"^L\w+ \S+ \S+ ([\d.]+)n\s*$", body.group(0), re.MULTILINE)
    if len(values) != 2:
        raise waveform.MeasurementError(f"tank_coil in {COILS} has {len(values)} inductors, not 2")
    return sum(float(value) for value in values) * 1e-9


def start_threshold(corner):
    """Return the estimated start threshold of iref from the core sizing's loop gain."""
    if not SIZING.exists():
        raise waveform.MeasurementError(f"{SIZING} is missing, so run make sizes first")
    gains = {name: float(gain) for name, gain in LOOP_GAIN.findall(SIZING.read_text())}
    if corner not in gains:
        raise waveform.MeasurementError(f"{SIZING} gives no loop gain at {corner}")
    if not gains[corner] > 1:
        raise waveform.MeasurementError(f"the loop gain at {corner} is {gains[corner]}, so the tank never starts")
    return IREF / gains[corner]


def measure(folder, run):
    """Return the tank frequency of one run."""
    data = waveform.read_wrdata(folder / run.path, ["tank"])
    return waveform.frequency(data["time"], data["tank"], *MEASURE)


def phase_noise_parameters(folder, middle, supply, kelvin):
    """Return swing, divide ratio, tank resistance, loaded Q, noise factor and flicker corner."""
    data = waveform.read_wrdata(folder / middle.path, ["tank", "divided"])
    time = data["time"]
    frequency = waveform.frequency(time, data["tank"], *MEASURE)

    # Count tank cycles over whole div8 cycles, because the divider's delay is still settling.
    # Skip the first edge, since the divider leaves reset at any point of its count.
    edges = waveform.rising_crossings(*waveform.window(time, data["divided"], *DIVIDED), supply / 2)[1:]
    if edges.size < 3:
        raise waveform.MeasurementError(f"div8 rose only {edges.size} times in the code {middle.code} run")
    cycles = waveform.rising_crossings(time, data["tank"])
    counted = numpy.count_nonzero((cycles >= edges[0]) & (cycles < edges[-1]))
    ratio = tank.divide_ratio(counted, edges.size - 1)
    _, resistance, quality = post.passive_tank(folder / "model_ac.txt")
    density = post.spectrum_at(folder / "model_noise.txt", "inoise_spectrum", frequency)
    return {
        "divide_ratio": ratio,
        "swing": waveform.swing(time, data["tank"], *MEASURE),
        "tank_resistance": resistance,
        "loaded_q": quality,
        "noise_factor": leeson.noise_factor(density, resistance, kelvin),
        "flicker_corner": post.flicker_corner(folder / "model_noise.txt"),
        "temperature": kelvin,
    }


def run_model(folder, parameters_path, supply):
    """Compile and run the model at mid-tune in Icarus, and return what it printed."""
    image = folder / "compare.vvp"
    print(f"model: Icarus on {MODEL.name} and {COMPARE.name}", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(COMPARE), str(MODEL)],
                   check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={parameters_path}", f"+vdd={supply}",
                             f"+vtune={MID_TUNE}"], capture_output=True, text=True, timeout=300)
    (folder / "compare.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise waveform.MeasurementError(f"the model run failed: {result.stdout[-500:]}{result.stderr[-500:]}")
    return result.stdout


def read_model(output):
    """Return the model's frequencies and divided frequencies by code, and its estimates."""
    compared = {int(code): (float(f), float(d)) for code, f, d in COMPARED.findall(output)}
    estimate = ESTIMATE.findall(output)
    dead = DEAD.findall(output)
    if sorted(compared) != [0, 1, 2, 3] or len(estimate) != 1 or len(dead) != 1:
        raise waveform.MeasurementError("the model run printed no full set of results")
    if float(dead[0][0]) != 0 or int(dead[0][1]) != 0:
        raise waveform.MeasurementError("the model runs or divides with iref at zero")
    for code, (frequency, divided) in compared.items():
        if tank.error_pct(divided * tank.DIVIDE_RATIO, frequency) > 1e-3:
            raise waveform.MeasurementError(f"the model's div8 at code {code} does not run at f/8")
    kvco, noise = (float(value) for value in estimate[0])
    return compared, kvco, noise


def bench(folder, corner, supply, kelvin):
    """Fit the model at one corner, run it, and print the figures."""
    fitted, ends, compared = runs(supply)
    header, netlist = post.setting("SIGNOFF_HEADER"), post.setting("SIGNOFF_NETLIST")
    simulate(folder, "model_tank", tank_deck(header, netlist, supply, fitted + ends))
    simulate(folder, "model_passive", passive_deck(header, netlist))
    simulate(folder, "model", macro_deck(header, netlist, supply, compared))

    # Fit the frequency law
    inductance = tank_inductance()
    curve = {run.tune: measure(folder, run) for run in fitted}
    supply_ends = {run.supply: measure(folder, run) for run in ends}
    parameters = tank.fit(inductance, supply, curve, BAND_TUNE, supply_ends)
    middle = next(run for run in compared if run.code == FIT_CODE)
    parameters.update(phase_noise_parameters(folder, middle, supply, kelvin))
    parameters["iref_start"] = start_threshold(corner)
    parameters_path = folder / "slitone.params"
    tank.write_parameters(parameters_path, parameters)
    print(f"model: wrote {parameters_path}", flush=True)

    # Run the model and check it against its own equations
    model, kvco, noise = read_model(run_model(folder, parameters_path, supply))
    for code, (frequency, _) in model.items():
        expected = tank.model_frequency(parameters, supply, MID_TUNE, code)
        if tank.error_pct(frequency, expected) > EQUATION_TOLERANCE * 100:
            raise waveform.MeasurementError(f"the model gives {frequency} Hz at code {code}, its equations {expected}")

    # Print the fit
    residual = max(tank.error_pct(tank.model_frequency(parameters, supply, tune, FIT_CODE), f)
                   for tune, f in curve.items())
    print(f"inductance_nh = {inductance * 1e9:.4f}")
    print(f"base_capacitance_pf = {parameters['base_capacitance'] * 1e12:.5f}")
    print(f"band_step_pf = {parameters['band_step'] * 1e12:.5f}")
    print(f"varactor_span_pf = {parameters['varactor_span'] * 1e12:.5f}")
    print(f"varactor_centre_v = {parameters['varactor_centre']:.4f}")
    print(f"varactor_width_v = {parameters['varactor_width']:.4f}")
    print(f"supply_pushing_mhz_per_v = {parameters['supply_pushing'] * model[FIT_CODE][0] / 1e6:.3f}")
    print(f"fit_residual_pct = {residual:.4f}")
    print(f"divide_ratio = {parameters['divide_ratio']:.4f}")
    print(f"swing_vpp = {parameters['swing']:.4f}")
    print(f"rp_ohm = {parameters['tank_resistance']:.1f}")
    print(f"q_loaded = {parameters['loaded_q']:.3f}")
    print(f"noise_factor = {parameters['noise_factor']:.3f}")
    print(f"flicker_corner_mhz = {parameters['flicker_corner'] / 1e6:.4f}")
    print(f"iref_start_ua = {parameters['iref_start'] * 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"leeson_1mhz_dbc = {noise:.2f}")

    # Compare at mid-tune, which no fit used
    worst = 0.0
    for run in compared:
        transistors = measure(folder, run)
        error = tank.error_pct(model[run.code][0], transistors)
        print(f"f_mid_code{run.code}_transistors_ghz = {transistors / 1e9:.5f}")
        print(f"f_mid_code{run.code}_model_ghz = {model[run.code][0] / 1e9:.5f}")
        print(f"f_mid_code{run.code}_error_pct = {error:.4f}")
        worst = max(worst, error)
    print(f"f_mid_error_pct = {worst:.4f}")


def main():
    try:
        bench(post.run_folder(), post.setting("SIGNOFF_CORNER"), post.supply(), post.temperature())
    except (waveform.MeasurementError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
