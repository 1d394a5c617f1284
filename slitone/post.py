"""Figures from bench waveforms."""
import functools
import os
import pathlib
import sys

import numpy

from slitone import bands, leeson, waveform

# Lock range of each band, named by its link rate (5 Gb/s at 2.5 GHz, 10 Gb/s at 5 GHz)
LOCK = {"5g": (2.45e9, 2.55e9), "10g": (4.90e9, 5.10e9)}
# The same widened by 20 MHz at 2.5 GHz and 40 MHz at 5 GHz, the project's lock margin
MARGIN = {"5g": (2.43e9, 2.57e9), "10g": (4.86e9, 5.14e9)}
MEASURE = (25e-9, 40e-9)
# Start-up: the operating point run's steady window, how long the ramp run must go on past the
# power-up pulse, the shortest window of the envelope's modulation, the window of each slow node
# before the pulse ends, and the early frequency window
STEADY_WINDOW = 40e-9
SETTLED_AFTER = 40e-9
MODULATION_SPAN = 10e-9
NODE_WINDOW = 1e-9
NODE_FLOOR = 0.05
FREQUENCY_WINDOW = 10e-9
PUSH_STEP = 0.09
WINDOW = 256e-9
# Divide ratio ahead of the counter at rate 0 and rate 1
RATIO = {"5g": 8, "10g": 16}
POWER_WINDOW = (100e-9, 300e-9)
# Bench sine of each band, 16% above its centre
OVERDRIVE = {"5g": 2.9e9, "10g": 5.8e9}
# Rate pin changes of the rate_change bench, and its end
RATE_CHANGES = (50e-9, 110e-9, 170e-9)
OFFSET = 1e6
TUNES = ("0.2", "0.9", "1.6")
# Varactor sections, named by their source and drain nodes in the bank
SECTIONS = ("var", "varlow")
TUNE_STEP = 0.1
RESULT_PINS = [f"count{bit}" for bit in range(7, -1, -1)] + ["done", "pass", "fail"]
COUNTED_PINS = [*RESULT_PINS, "window"]


def setting(name):
    """Return a variable that the sign-off tool sets for each run."""
    value = os.environ.get(name)
    if not value:
        raise waveform.MeasurementError(f"{name} is not set")
    return value


def run_folder():
    """Return the folder of the run that the sign-off tool just made."""
    return pathlib.Path(setting("SIGNOFF_DIR"))


def tank(path):
    """Return time and differential tank voltage from one waveform file."""
    data = waveform.read_wrdata(path, ["tank"])
    return data["time"], data["tank"]


def tank_frequency(path):
    """Return the tank frequency over the measuring window, in Hz."""
    return waveform.frequency(*tank(path), *MEASURE)


def tuning(folder, band="5g"):
    """Print each band's ends, the lock range of the best band and the largest oxide voltages.

    A band switch is judged only while its bit is off, when its plates sit at their bias level.
    The deck leaves out one end of a band whose other end leaves less room past its own edge of
    the range than the best band has. Its margin is then at most that room, so the best band stands
    only where every band left out falls short of it by this reading too, and otherwise no range
    is printed.
    """
    measured, partial = {}, {}
    oxide, varactor = 0.0, 0.0
    for code in range(4):
        name = f"{code >> 1}{code & 1}"
        ends = {}
        for tune in ("0.2", "1.6"):
            path = folder / f"tuning_{name}_{tune}.txt"
            if not path.exists():
                continue
            data = waveform.read_wrdata(path, ["tank", "oxide0", "oxide1", "varactor"])
            ends[tune] = waveform.frequency(data["time"], data["tank"], *MEASURE)
            for bit in (0, 1):
                if not code >> bit & 1:
                    oxide = max(oxide, float(data[f"oxide{bit}"].max()))
            varactor = max(varactor, float(data["varactor"].max()))
        if not ends:
            raise waveform.MeasurementError(f"band {name} has no tuning run in {folder}")
        for tune, frequency in ends.items():
            print(f"f_code{code}_{tune.replace('.', 'p')}_ghz = {frequency / 1e9:.5f}")
        if len(ends) == 2:
            measured[code] = [ends["0.2"], ends["1.6"]]
        else:
            partial[code] = ends
    for label, (low, high) in (("lock", LOCK[band]), ("lock_margin", MARGIN[band])):
        code, lowest, highest = bands.best_band(measured, low, high)
        best = bands.lock_margin(measured[code], low, high)
        for other, ends in partial.items():
            room = ends["0.2"] - high if "0.2" in ends else low - ends["1.6"]
            if room > best:
                raise waveform.MeasurementError(f"band {other}, run at one end only, could cover {low / 1e9} to "
                                                f"{high / 1e9} GHz with more room than band {code}")
        if label == "lock_margin":
            print(f"lock_margin_code = {code}")
        else:
            print(f"best_code = {code}")
        print(f"{label}_low_ghz = {lowest / 1e9:.5f}")
        print(f"{label}_high_ghz = {highest / 1e9:.5f}")
    print(f"switch_oxide_v = {oxide:.3f}")
    print(f"varactor_gate_v = {varactor:.3f}")


def node_name(column):
    """Return a slow node's short name from its waveform column, v(xdut.xbank.varp) as varp."""
    return column.removeprefix("v(").removesuffix(")").split(".")[-1]


def startup_runs(folder):
    """Return the operating point run and the ramp run, each as a dict of named columns."""
    runs = []
    for name in ("steady.txt", "startup.txt"):
        data = waveform.read_wrdata(folder / name)
        if "tank" not in data or not any(column.startswith("v(") for column in data):
            raise waveform.MeasurementError(f"{folder / name} holds no tank or no slow nodes")
        columns = {node_name(column) if column.startswith("v(") else column: values
                   for column, values in data.items()}
        # Take either band's power-up pulse as the boost column
        columns["boost"] = columns.pop("boost_10g", columns.get("boost"))
        runs.append(columns)
    return runs


def startup(folder):
    """Print the start-up from a supply ramp against a run from the operating point.

    The operating point run gives the steady swing and frequency, and each slow node's steady value
    at its start. The ramp run gives the settling time against that steady swing, the end of the
    power-up pulse, each slow node's error there, the final swing and frequency at least
    SETTLED_AFTER past the pulse, and the depth of the per-cycle swing's modulation from
    SETTLED_AFTER past the pulse to the end of the run. The lowest varactor trough after the
    pulse is compared with the lowest of the operating point run, since both runs start their
    tank the same way.
    A tank that never oscillates has no whole cycles, so its swing is the raw peak to peak
    and its settling time is given as the length of the run, which it did not settle within.
    """
    steady, ramp = startup_runs(folder)
    nodes = [name for name in steady if name not in ("time", "tank", "boost")]
    missing = [name for name in nodes + ["boost"] if name not in ramp]
    if missing:
        raise waveform.MeasurementError(f"the ramp run lacks {', '.join(missing)}")

    # Take the steady state from the run that starts at the operating point
    time = steady["time"]
    steady_swing = waveform.swing(time, steady["tank"], STEADY_WINDOW, time[-1])
    steady_frequency = waveform.frequency(time, steady["tank"], STEADY_WINDOW, time[-1])
    steady_trough = min(float(steady[name].min()) for name in nodes if name.startswith("var"))
    print(f"steady_swing_vpp = {steady_swing:.4f}")
    print(f"steady_frequency_ghz = {steady_frequency / 1e9:.5f}")

    # Find where the power-up pulse ends; a pulse that never rose above half the supply leaves the
    # nodes to be judged SETTLED_AFTER before the end of the run, and one that never ends at the end
    time = ramp["time"]
    fired = bool(numpy.any(ramp["boost"] > supply() / 2))
    falls = waveform.falling_crossings(time, ramp["boost"], supply() / 2)
    print(f"pulse_fired = {int(fired)}")
    if fired and falls.size == 0:
        print("startup: the power-up pulse never ends within the run")
    pulse_end = float(falls[-1]) if falls.size else float(time[-1] - (0 if fired else SETTLED_AFTER))
    print(f"pulse_end_ns = {pulse_end * 1e9:.3f}")

    # Take the final swing over the last half of SETTLED_AFTER past the pulse, or over the run's last
    # half of it where a late pulse leaves less, so a late power-up is judged where the run ends
    final = (min(pulse_end + SETTLED_AFTER / 2, time[-1] - SETTLED_AFTER / 2), time[-1])
    if time[-1] < pulse_end + SETTLED_AFTER:
        print(f"startup: the run ends {(time[-1] - pulse_end) * 1e9:.1f} ns after the pulse, under "
              f"{SETTLED_AFTER * 1e9:.0f} ns, so the final swing is taken over its last {SETTLED_AFTER / 2 * 1e9:.0f} ns")

    # Take the envelope's modulation from SETTLED_AFTER past the pulse, or over the final window
    # where that leaves under MODULATION_SPAN
    modulation_start = pulse_end + SETTLED_AFTER
    if time[-1] - modulation_start < MODULATION_SPAN:
        modulation_start = final[0]

    # Compare each slow node over the last nanosecond of the pulse with its operating point; a node
    # that sits near 0 V there, such as an on band's plate, is compared in millivolts alone
    worst = 0.0
    for name in nodes:
        value = time_average(time, ramp[name], pulse_end - NODE_WINDOW, pulse_end)
        target = float(steady[name][0])
        print(f"node_{name}_error_mv = {(value - target) * 1e3:.2f}")
        if abs(target) >= NODE_FLOOR:
            error = 100 * (value - target) / target
            print(f"node_{name}_error_pct = {error:.3f}")
            worst = max(worst, abs(error))
    print(f"node_error_pct = {worst:.3f}")

    # Compare the lowest varactor trough after the pulse with the steady one
    trough = min(float(waveform.window(time, ramp[name], min(pulse_end, final[0]), time[-1])[1].min())
                 for name in nodes if name.startswith("var"))
    print(f"trough_v = {trough:.4f}")
    print(f"steady_trough_v = {steady_trough:.4f}")
    print(f"trough_margin_v = {trough - steady_trough:.4f}")

    try:
        swing = waveform.swing(time, ramp["tank"], *final)
        frequency = waveform.frequency(time, ramp["tank"], *final)
    except waveform.MeasurementError as error:
        print(f"startup: no oscillation at the end of the run ({error})")
        swing, frequency = waveform.peak_to_peak(time, ramp["tank"], *final), None

    # Measure the modulation on its own, so that a window it cannot read leaves the swing alone
    try:
        depth = waveform.modulation(time, ramp["tank"], modulation_start, time[-1])
    except waveform.MeasurementError as error:
        print(f"startup: no modulation figure ({error})")
        depth = None
    try:
        settle = waveform.settle_to(time, ramp["tank"], 0.0, steady_swing)
        early = waveform.frequency(time, ramp["tank"], settle, settle + FREQUENCY_WINDOW)
    except waveform.MeasurementError as error:
        print(f"startup: no settled oscillation ({error})")
        settle, early = time[-1], None
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"swing_vpp = {swing:.4f}")
    print(f"swing_error_pct = {100 * (swing - steady_swing) / steady_swing:.3f}")
    if depth is not None:
        print(f"modulation_pct = {100 * depth:.3f}")

    # Print the frequency figures only where the tank oscillates and settles, since nothing stands in
    if frequency is not None:
        print(f"frequency_error_pct = {100 * (frequency - steady_frequency) / steady_frequency:.4f}")
    if frequency is not None and early is not None:
        print(f"frequency_move_pct = {100 * abs(frequency - early) / steady_frequency:.4f}")


def long_run(folder):
    """Print how far the ramp run's last microsecond lies from the operating point run's.

    Both runs last 10 us and write their last microsecond alone. The swing and frequency are taken
    over that microsecond, and each slow node as its mean there.
    """
    steady, ramp = startup_runs(folder)
    nodes = [name for name in steady if name not in ("time", "tank", "boost")]
    worst = 0.0
    for name in ("swing", "frequency"):
        measure = waveform.swing if name == "swing" else waveform.frequency
        values = [measure(run["time"], run["tank"], run["time"][0], run["time"][-1]) for run in (steady, ramp)]
        print(f"steady_{name} = {values[0]:.6g}")
        print(f"{name}_error_pct = {100 * (values[1] - values[0]) / values[0]:.4f}")
    for name in nodes:
        if name not in ramp:
            raise waveform.MeasurementError(f"the ramp run lacks {name}")
        values = [time_average(run["time"], run[name], run["time"][0], run["time"][-1]) for run in (steady, ramp)]
        print(f"node_{name}_error_mv = {(values[1] - values[0]) * 1e3:.3f}")
        if abs(values[0]) >= NODE_FLOOR:
            error = 100 * (values[1] - values[0]) / values[0]
            print(f"node_{name}_error_pct = {error:.4f}")
            worst = max(worst, abs(error))
    print(f"node_error_pct = {worst:.4f}")


def pushing(folder):
    """Print the magnitude of the frequency change with supply."""
    low = tank_frequency(folder / "pushing_-0.045.txt")
    high = tank_frequency(folder / "pushing_0.045.txt")
    print(f"f_low_supply_ghz = {low / 1e9:.5f}")
    print(f"f_high_supply_ghz = {high / 1e9:.5f}")
    print(f"mhz_per_v = {abs(high - low) / PUSH_STEP / 1e6:.3f}")


def logic_result(data):
    """Return count, pass and fail at the end of a run, after checking that done rose."""
    threshold = supply() / 2
    high = {pin: data[pin][-1] > threshold for pin in RESULT_PINS}
    if not high["done"]:
        raise waveform.MeasurementError("the self-test logic never set done, so the count is not valid")
    count = sum(1 << bit for bit in range(8) if high[f"count{bit}"])
    return count, high["pass"], high["fail"]


def supply():
    """Return the corner's supply voltage."""
    return float(setting("SIGNOFF_VDD"))


def limits(folder):
    """Return the limit pins' values that the deck set, from the deck as run."""
    found = {}
    for line in (folder / "run.sp").read_text().splitlines():
        words = line.lower().split()
        if len(words) >= 2 and words[0] == ".param":
            for word in words[1:]:
                name, _, value = word.partition("=")
                if name in ("count_min", "count_max"):
                    found[name] = int(value)
    if set(found) != {"count_min", "count_max"}:
        raise waveform.MeasurementError("the deck sets no count_min and count_max")
    return found["count_min"], found["count_max"]


def time_average(time, value, start, stop):
    """Return a trace's mean over a window, weighted by time, since the solver's steps vary."""
    time, value = waveform.window(time, value, start, stop)
    return float(numpy.trapezoid(value, time) / (time[-1] - time[0]))


def selftest(folder, band="5g"):
    """Print the count against the tank frequency, the flags, power and frequency."""
    data = waveform.read_wrdata(folder / "selftest.txt", ["tank", "supply_current", *COUNTED_PINS])
    count, passed, failed = logic_result(data)

    # Measure the tank over the span in which the counter's window was open
    opened, closed = waveform.pulse_span(data["time"], data["window"], supply() / 2)
    frequency = waveform.frequency(data["time"], data["tank"], opened, closed)
    expected = frequency * WINDOW / RATIO[band]
    low, high = limits(folder)
    within = low <= count <= high
    power = supply() * time_average(data["time"], data["supply_current"], *POWER_WINDOW)
    print(f"window_open_ns = {opened * 1e9:.3f}")
    print(f"window_ns = {(closed - opened) * 1e9:.3f}")
    print(f"count = {count}")
    print(f"expected_count = {expected:.3f}")
    print(f"count_error = {abs(count - expected):.3f}")
    print(f"flag_error = {int(passed != within) + int(failed == within)}")
    print(f"f_vco_ghz = {frequency / 1e9:.5f}")
    print(f"power_mw = {power * 1e3:.3f}")


def dead_selftest(folder):
    """Print the self-test's result with a tank that never oscillates."""
    data = waveform.read_wrdata(folder / "selftest.txt", RESULT_PINS)
    count, passed, failed = logic_result(data)
    print(f"count = {count}")
    print(f"pass_flag = {int(passed)}")
    print(f"fail_flag = {int(failed)}")


def rate_change(folder):
    """Print how long each band takes to settle after the rate pin selects it.

    The run starts at rate 0, selects the 5 GHz core at the first change and the 2.5 GHz core
    again at the second, and each band's final swing is taken over the last third of its span.
    """
    data = waveform.read_wrdata(folder / "rate_change.txt", ["tank", "tank_10g"])
    spans = {"up": ("tank_10g", *RATE_CHANGES[:2]), "down": ("tank", *RATE_CHANGES[1:])}
    for name, (column, start, stop) in spans.items():
        time, value = waveform.window(data["time"], data[column], start, stop)
        final_start = stop - (stop - start) / 3
        settle = waveform.settle_time(time, value, start, final_start)
        print(f"rate_{name}_ns = {settle * 1e9:.3f}")
        print(f"rate_{name}_swing_vpp = {waveform.swing(time, value, final_start, stop):.4f}")


def overdrive(folder, band="5g"):
    """Print the count of the band's bench sine against its exact count."""
    data = waveform.read_wrdata(folder / "overdrive.txt", RESULT_PINS)
    count, _, _ = logic_result(data)
    print(f"count = {count}")
    print(f"count_error = {abs(count - OVERDRIVE[band] * WINDOW / RATIO[band]):.3f}")


def spectrum_at(path, column, frequency):
    """Return a noise spectrum at one frequency, interpolated on log scales."""
    data = waveform.read_wrdata(path, [column])
    return float(numpy.exp(numpy.interp(numpy.log(frequency), numpy.log(data["frequency"]),
                                        numpy.log(data[column]))))


def flicker_corner(path):
    """Return where the devices' summed flicker noise equals their channel thermal noise, in Hz."""
    data = waveform.read_wrdata(path)
    flicker = sum(column ** 2 for name, column in data.items() if name.endswith(".1overf"))
    thermal = sum(column ** 2 for name, column in data.items() if name.endswith(".id"))
    if isinstance(flicker, int) or isinstance(thermal, int):
        raise waveform.MeasurementError(f"{path} holds no device noise terms")
    ratio = flicker / thermal
    crossing = numpy.nonzero((ratio[:-1] >= 1) & (ratio[1:] < 1))[0]
    if crossing.size != 1:
        raise waveform.MeasurementError(f"{path} gives no single flicker corner")
    k = crossing[0]
    return float(numpy.exp(numpy.interp(0.0, numpy.log(ratio[[k + 1, k]]),
                                        numpy.log(data["frequency"][[k + 1, k]]))))


def passive_tank(path):
    """Return peak frequency, resistance and loaded Q of one passive tank sweep."""
    data = waveform.read_wrdata(path, ["resistance", "reactance"])
    return leeson.tank_from_impedance(list(data["frequency"]), list(data["resistance"]),
                                      list(data["reactance"]))


def temperature():
    """Return the corner's temperature in kelvin."""
    return float(setting("SIGNOFF_TEMP")) + 273.15


def phase_noise(folder):
    """Print the Leeson estimate with bias modulation at each tuning voltage, and the worst."""
    kelvin = temperature()
    worst = None
    for tune in TUNES:
        label = tune.replace(".", "p")
        # Take the point's frequency and swing as the means of the runs 50 mV each side
        sides = [tank(folder / f"pn_tran_{tune}_{step}.txt") for step in ("-0.05", "0.05")]
        below, above = (waveform.frequency(*side, *MEASURE) for side in sides)
        f0 = (below + above) / 2
        swing = sum(waveform.swing(*side, *MEASURE) for side in sides) / 2
        _, resistance, quality = passive_tank(folder / f"pn_ac_{tune}.txt")
        sensitivity = (above - below) / TUNE_STEP
        density = spectrum_at(folder / f"pn_tank_{tune}.txt", "inoise_spectrum", f0)
        factor = leeson.noise_factor(density, resistance, kelvin)
        corner = flicker_corner(folder / f"pn_tank_{tune}.txt")
        power = leeson.carrier_power(swing, resistance)
        tank_ratio = leeson.leeson_ratio(f0, OFFSET, quality, factor, power, kelvin, corner)

        # Take each section's two varactor nodes as fully correlated, and give the noisier section
        # the whole sensitivity, since the two sections' shares add up to it. Both bound the sum from above.
        tune_noise = spectrum_at(folder / f"pn_vtune_{tune}.txt", "onoise_spectrum", OFFSET)
        node_noise = max(sum(spectrum_at(folder / f"pn_{section}{side}_{tune}.txt", "onoise_spectrum", OFFSET)
                             for side in "pn") for section in SECTIONS)
        bias_ratio = (leeson.modulation_ratio(sensitivity, tune_noise, OFFSET)
                      + leeson.modulation_ratio(sensitivity / 2, node_noise, OFFSET))
        total = leeson.dbc(tank_ratio + bias_ratio)
        print(f"f0_{label}_ghz = {f0 / 1e9:.5f}")
        print(f"swing_{label}_vpp = {swing:.4f}")
        print(f"rp_{label}_ohm = {resistance:.1f}")
        print(f"q_loaded_{label} = {quality:.3f}")
        print(f"noise_factor_{label} = {factor:.3f}")
        print(f"tank_noise_{label}_pa = {density * 1e12:.3f}")
        print(f"flicker_corner_{label}_mhz = {corner / 1e6:.4f}")
        print(f"kvco_{label}_mhz_per_v = {sensitivity / 1e6:.2f}")
        print(f"leeson_{label}_dbc = {leeson.dbc(tank_ratio):.2f}")
        print(f"bias_modulation_{label}_dbc = {leeson.dbc(bias_ratio):.2f}")
        print(f"pn_{label}_dbc = {total:.2f}")
        worst = total if worst is None else max(worst, total)
    print(f"pn_1mhz_dbc = {worst:.2f}")


BENCHES = {"phase_noise": phase_noise, "tuning": tuning, "startup": startup, "long_run": long_run, "pushing": pushing,
           "selftest": selftest, "overdrive": overdrive}

# The 10 Gb/s band's benches write the same files, judged against that band's figures
BENCHES.update({"tuning_10g": functools.partial(tuning, band="10g"),
                "selftest_10g": functools.partial(selftest, band="10g"),
                "overdrive_10g": functools.partial(overdrive, band="10g"),
                "dead_selftest": dead_selftest, "rate_change": rate_change})


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m slitone.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](run_folder())
    except (waveform.MeasurementError, bands.BandError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
