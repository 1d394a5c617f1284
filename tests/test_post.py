"""Figures from bench waveforms."""
import math

import numpy
import pytest

from slitone import post, waveform

STEP = 5e-12


def write_columns(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" " + " ".join(names) + "\n" + "".join(
        " " + " ".join(f"{x:.9e}" for x in row) + "\n" for row in rows))


def write_tank(path, frequency, amplitude=0.6, oxide=(1.0, 1.0)):
    time = numpy.arange(20e-9, 40e-9 + STEP / 2, STEP)
    write_columns(path, {"time": time, "tank": amplitude * numpy.sin(2 * math.pi * frequency * time),
                         "oxide0": oxide[0] + 0 * time, "oxide1": oxide[1] + 0 * time,
                         "varactor": 0.7 + 0 * time})


def device_noise(path, corners):
    frequency = numpy.logspace(4, 10, 121)
    columns = {"frequency": frequency, "inoise_spectrum": 1e-11 + 0 * frequency}
    for index, corner in enumerate(corners):
        device = f"onoise.m.x{index}.msky130_fd_pr__pfet_01v8"
        columns[f"{device}.id"] = 1e-9 + 0 * frequency
        columns[f"{device}.1overf"] = 1e-9 * numpy.sqrt(corner / frequency)
    write_columns(path, columns)


def test_flicker_corner_of_known_devices(tmp_path):
    device_noise(tmp_path / "noise.txt", [2e6])
    assert post.flicker_corner(tmp_path / "noise.txt") == pytest.approx(2e6, rel=0.01)
    device_noise(tmp_path / "noise.txt", [1e6, 3e6])
    assert post.flicker_corner(tmp_path / "noise.txt") == pytest.approx(2e6, rel=0.01)


def test_flicker_corner_needs_device_terms(tmp_path):
    frequency = numpy.logspace(4, 10, 121)
    write_columns(tmp_path / "noise.txt", {"frequency": frequency, "inoise_spectrum": 1e-11 + 0 * frequency})
    with pytest.raises(waveform.MeasurementError):
        post.flicker_corner(tmp_path / "noise.txt")


def logic_data(count, done=True):
    data = {f"count{bit}": numpy.array([0.0, 1.8 * ((count >> bit) & 1)]) for bit in range(8)}
    data.update(done=numpy.array([0.0, 1.8 * done]), **{"pass": numpy.array([0.0, 1.8])},
                fail=numpy.array([0.0, 0.0]))
    return data


def test_logic_result_reads_bits_in_order(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.logic_result(logic_data(80))[0] == 80
    assert post.logic_result(logic_data(10))[0] == 10
    assert post.logic_result(logic_data(255))[0] == 255


def test_logic_result_needs_done(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(waveform.MeasurementError):
        post.logic_result(logic_data(80, done=False))


def test_tuning_picks_the_covering_band(tmp_path, capsys):
    ends = {"00": (2.75e9, 2.62e9), "01": (2.58e9, 2.42e9), "10": (2.47e9, 2.33e9), "11": (2.35e9, 2.22e9)}
    for name, (top, bottom) in ends.items():
        # An on switch has its plates near 0 V, so its oxide must not count
        oxide = tuple(0.9 if name[1 - bit] == "0" else 1.7 for bit in (0, 1))
        write_tank(tmp_path / f"tuning_{name}_0.2.txt", top, oxide=oxide)
        write_tank(tmp_path / f"tuning_{name}_1.6.txt", bottom, oxide=oxide)
    post.tuning(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["best_code"] == "1"
    assert float(printed["lock_low_ghz"]) == pytest.approx(2.42, abs=1e-4)
    assert float(printed["lock_high_ghz"]) == pytest.approx(2.58, abs=1e-4)
    # Code 1 reaches 2.42 to 2.58 GHz, past the margin's 2.43 to 2.57 GHz at both ends
    assert printed["lock_margin_code"] == "1"
    assert float(printed["lock_margin_high_ghz"]) == pytest.approx(2.58, abs=1e-4)
    assert float(printed["switch_oxide_v"]) == pytest.approx(0.9)
    assert float(printed["varactor_gate_v"]) == pytest.approx(0.7)


def write_bands(folder, ends):
    """Write each band's runs, leaving out the 1.6 V run where its bottom is None."""
    for name, (top, bottom) in ends.items():
        write_tank(folder / f"tuning_{name}_0.2.txt", top)
        if bottom is not None:
            write_tank(folder / f"tuning_{name}_1.6.txt", bottom)


def test_tuning_judges_a_band_without_its_low_end(tmp_path, capsys):
    write_bands(tmp_path, {"00": (2.75e9, 2.62e9), "01": (2.58e9, 2.42e9), "10": (2.47e9, None), "11": (2.35e9, None)})
    post.tuning(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["best_code"] == "1"
    assert "f_code2_1p6_ghz" not in printed
    assert float(printed["f_code2_0p2_ghz"]) == pytest.approx(2.47, abs=1e-4)


def test_tuning_refuses_a_skipped_band_that_reaches_the_range(tmp_path):
    # No band run at both ends covers the range, and band 01 reaches its top
    write_bands(tmp_path, {"00": (2.75e9, 2.62e9), "01": (2.58e9, None), "10": (2.47e9, None), "11": (2.35e9, None)})
    with pytest.raises(waveform.MeasurementError):
        post.tuning(tmp_path)


def test_tuning_refuses_when_a_skipped_band_could_be_best(tmp_path):
    # Band 00 covers the range with 20 MHz of room, and band 01 could have 30 MHz
    write_bands(tmp_path, {"00": (2.60e9, 2.43e9), "01": (2.58e9, None), "10": (2.47e9, None), "11": (2.35e9, None)})
    with pytest.raises(waveform.MeasurementError):
        post.tuning(tmp_path)


def test_tuning_judges_bands_without_their_top(tmp_path, capsys):
    # The bank's own deck runs from code 11 and the 1.6 V end, so codes 10, 01 and 00 lack their top
    for name, (top, bottom) in {"00": (None, 2.52e9), "01": (None, 2.47e9), "10": (None, 2.42e9),
                                "11": (2.61e9, 2.38e9)}.items():
        if top is not None:
            write_tank(tmp_path / f"tuning_{name}_0.2.txt", top)
        write_tank(tmp_path / f"tuning_{name}_1.6.txt", bottom)
    post.tuning(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["best_code"] == "3"
    assert float(printed["lock_high_ghz"]) == pytest.approx(2.61, abs=1e-4)
    assert "f_code0_0p2_ghz" not in printed


def test_pushing_of_known_shift(tmp_path, capsys):
    write_tank(tmp_path / "pushing_-0.045.txt", 2.500e9)
    write_tank(tmp_path / "pushing_0.045.txt", 2.4955e9)
    post.pushing(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mhz_per_v"]) == pytest.approx(50.0, rel=0.01)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(waveform.MeasurementError):
        post.tuning(tmp_path)


def test_main_rejects_an_unknown_bench():
    assert post.main(["nothing"]) == 2


def startup_files(folder, ramp_tank, nodes_at_end, pulse_end=30e-9, stop=80e-9, steady_amplitude=0.8):
    """Write an operating point run and a ramp run, with the pulse falling at pulse_end."""
    steady_nodes = {"v(xdut.vvar)": 0.85, "v(xdut.xbank.varp)": 0.85, "v(xdut.vgate)": 0.30}
    time = numpy.arange(0, 60e-9 + STEP / 2, STEP)
    carrier = numpy.sin(2 * math.pi * 2.5e9 * time)
    columns = {"time": time, "tank": steady_amplitude * carrier, "v(xdut.boost)": 0 * time}
    columns.update({name: value + 0.2 * (name.endswith("varp)")) * carrier for name, value in steady_nodes.items()})
    write_columns(folder / "steady.txt", columns)
    time = numpy.arange(0, stop + STEP / 2, STEP)
    carrier = numpy.sin(2 * math.pi * 2.5e9 * time)
    columns = {"time": time, "tank": ramp_tank(time) * carrier, "v(xdut.boost)": numpy.where(time < pulse_end, 1.8, 0.0)}
    for name, value in nodes_at_end.items():
        columns[name] = value + 0 * time + 0.2 * (name.endswith("varp)")) * carrier * (time > pulse_end)
    write_columns(folder / "startup.txt", columns)


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_startup_judged_against_the_operating_point(tmp_path, monkeypatch, capsys):
    # The ramp run's swing rises with a 5 ns time constant from the pulse's end to 0.9 of the steady
    # swing, so it never reaches 90% of the steady swing, which its own end would have hidden
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    nodes = {"v(xdut.vvar)": 0.85 * 0.98, "v(xdut.xbank.varp)": 0.85 * 1.01, "v(xdut.vgate)": 0.30 * 0.995}
    startup_files(tmp_path, lambda t: 0.72 * (1 - numpy.exp(-numpy.maximum(t - 30e-9, 0) / 5e-9)), nodes)
    post.startup(tmp_path)
    figures = printed_figures(capsys)
    assert figures["steady_swing_vpp"] == pytest.approx(1.6, rel=0.01)
    assert figures["settle_ns"] == pytest.approx(80.0)
    assert figures["swing_vpp"] == pytest.approx(1.44, rel=0.01)
    assert figures["pulse_end_ns"] == pytest.approx(30.0, abs=0.01)
    assert figures["node_vvar_error_pct"] == pytest.approx(-2.0, abs=0.01)
    assert figures["node_varp_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["node_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["node_vvar_error_mv"] == pytest.approx(-17.0, abs=0.1)


def test_startup_compares_a_node_near_0_v_in_millivolts(tmp_path, monkeypatch, capsys):
    # An on band's plate sits at 0 V in the steady state, so a percent would divide by nearly nothing
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    nodes = {"v(xdut.vvar)": 0.85, "v(xdut.xbank.varp)": 0.85, "v(xdut.vgate)": 0.30}
    startup_files(tmp_path, lambda t: 0.8 + 0 * t, nodes)
    steady = (tmp_path / "steady.txt").read_text().replace("v(xdut.vgate)", "v(xdut.xbank.plate1p)")
    (tmp_path / "steady.txt").write_text(steady.replace(" 3.000000000e-01", " 1.000000000e-06"))
    (tmp_path / "startup.txt").write_text((tmp_path / "startup.txt").read_text().replace("v(xdut.vgate)", "v(xdut.xbank.plate1p)"))
    post.startup(tmp_path)
    figures = printed_figures(capsys)
    assert "node_plate1p_error_pct" not in figures
    assert figures["node_plate1p_error_mv"] == pytest.approx(300.0, abs=0.1)
    assert figures["node_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_startup_settles_against_the_steady_swing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    nodes = {"v(xdut.vvar)": 0.85 * 1.03, "v(xdut.xbank.varp)": 0.85 * 0.99, "v(xdut.vgate)": 0.30}
    startup_files(tmp_path, lambda t: 0.8 * (1 - numpy.exp(-numpy.maximum(t - 30e-9, 0) / 2e-9)), nodes)
    post.startup(tmp_path)
    figures = printed_figures(capsys)
    assert figures["settle_ns"] == pytest.approx(30 + 2 * math.log(10), abs=0.5)
    assert figures["swing_vpp"] == pytest.approx(1.6, rel=0.01)
    assert figures["node_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["trough_v"] == pytest.approx(0.85 * 0.99 - 0.2, abs=0.002)
    assert figures["trough_margin_v"] == pytest.approx(-0.0085, abs=0.002)
    assert figures["frequency_move_pct"] == pytest.approx(0.0, abs=0.01)


def test_startup_prints_the_modulation_after_the_pulse(tmp_path, monkeypatch, capsys):
    # The envelope rings 20% each way at 160 MHz from the pulse's end to the end of the run, and a
    # steady envelope gives none
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    nodes = {"v(xdut.vvar)": 0.85, "v(xdut.xbank.varp)": 0.85, "v(xdut.vgate)": 0.30}
    startup_files(tmp_path, lambda t: 0.8 * (1 + 0.2 * numpy.sin(2 * math.pi * 160e6 * t) * (t > 30e-9)), nodes)
    post.startup(tmp_path)
    assert printed_figures(capsys)["modulation_pct"] == pytest.approx(20.0, abs=1.0)
    startup_files(tmp_path, lambda t: 0.8 + 0 * t, nodes)
    post.startup(tmp_path)
    assert printed_figures(capsys)["modulation_pct"] == pytest.approx(0.0, abs=0.1)


def test_startup_without_oscillation_reports_failing_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    startup_files(tmp_path, lambda t: 1e-6 + 0 * t, {"v(xdut.vvar)": 0.85, "v(xdut.xbank.varp)": 0.85, "v(xdut.vgate)": 0.3})
    post.startup(tmp_path)
    figures = printed_figures(capsys)
    assert figures["settle_ns"] == pytest.approx(80.0)
    assert figures["swing_vpp"] < 1e-5


def test_long_run_compares_the_last_microsecond(tmp_path, capsys):
    # Two runs of 2.5 GHz over one microsecond, the ramp run 1% lower in swing and 2% high in vvar
    time = numpy.arange(9e-6, 10e-6 + STEP / 2, STEP)
    carrier = numpy.sin(2 * math.pi * 2.5e9 * time)
    for name, swing, vvar in (("steady.txt", 0.8, 0.85), ("startup.txt", 0.792, 0.867)):
        write_columns(tmp_path / name, {"time": time, "tank": swing * carrier, "v(xdut.vvar)": vvar + 0 * time,
                                        "v(xdut.xbank.plate0p)": 0 * time})
    post.long_run(tmp_path)
    figures = printed_figures(capsys)
    assert figures["swing_error_pct"] == pytest.approx(-1.0, abs=0.01)
    assert figures["frequency_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["node_vvar_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert "node_plate0p_error_pct" not in figures
    assert figures["node_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_startup_without_a_pulse_judges_the_nodes_at_the_end(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    startup_files(tmp_path, lambda t: 0.8 + 0 * t, {"v(xdut.vvar)": 0.85 * 0.9, "v(xdut.xbank.varp)": 0.85, "v(xdut.vgate)": 0.3},
                  pulse_end=0.0)
    post.startup(tmp_path)
    figures = printed_figures(capsys)
    assert figures["pulse_fired"] == 0
    assert figures["pulse_end_ns"] == pytest.approx(40.0)
    assert figures["node_vvar_error_pct"] == pytest.approx(-10.0, abs=0.01)


def test_startup_judges_a_late_pulse_at_the_end_of_the_run(tmp_path, monkeypatch, capsys):
    # A pulse that ends 30 ns before the run does leaves the final swing to the run's last 20 ns,
    # where this tank has fallen to half its steady swing
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    startup_files(tmp_path, lambda t: numpy.where(t < 55e-9, 0.8, 0.4),
                  {"v(xdut.vvar)": 0.85, "v(xdut.xbank.varp)": 0.85, "v(xdut.vgate)": 0.3}, pulse_end=50e-9)
    post.startup(tmp_path)
    output = capsys.readouterr().out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}
    assert "under 40 ns" in output
    assert figures["pulse_end_ns"] == pytest.approx(50.0, abs=0.1)
    assert figures["swing_vpp"] == pytest.approx(0.8, rel=0.01)


def test_startup_judges_a_pulse_that_never_ends_at_the_end_of_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    startup_files(tmp_path, lambda t: 1e-6 + 0 * t, {"v(xdut.vvar)": 0.85 * 0.5, "v(xdut.xbank.varp)": 0.85, "v(xdut.vgate)": 0.3},
                  pulse_end=1.0)
    post.startup(tmp_path)
    output = capsys.readouterr().out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}
    assert "never ends" in output
    assert figures["pulse_end_ns"] == pytest.approx(80.0)
    assert figures["node_vvar_error_pct"] == pytest.approx(-50.0, abs=0.1)
    assert figures["swing_vpp"] < 1e-3


def test_startup_fails_without_its_operating_point_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    startup_files(tmp_path, lambda t: 0.8 + 0 * t, {"v(xdut.vvar)": 0.85, "v(xdut.xbank.varp)": 0.85, "v(xdut.vgate)": 0.3})
    (tmp_path / "steady.txt").unlink()
    with pytest.raises(waveform.MeasurementError):
        post.startup(tmp_path)


def test_selftest_measures_over_the_counted_window(tmp_path, monkeypatch, capsys):
    # The tank runs at 2.6 GHz until 100 ns and at 2.5 GHz after, and the window opens at 120 ns,
    # so only a measurement over the counted window expects 80 counts.
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    step = 20e-12
    time = numpy.arange(0, 380e-9 + step / 2, step)
    phase = 2 * math.pi * numpy.where(time < 100e-9, 2.6e9 * time, 2.6e9 * 100e-9 + 2.5e9 * (time - 100e-9))
    columns = {"time": time, "tank": 0.6 * numpy.sin(phase), "supply_current": 6e-3 + 0 * time}
    for bit in range(7, -1, -1):
        columns[f"count{bit}"] = 1.8 * ((80 >> bit) & 1) * (time > 379e-9)
    columns.update(done=1.8 * (time > 379e-9), **{"pass": 1.8 * (time > 379e-9)}, fail=0 * time,
                   window=1.8 * ((time > 120e-9) & (time < 376e-9)))
    write_columns(tmp_path / "selftest.txt", columns)
    (tmp_path / "run.sp").write_text("title\n.param count_min=78 count_max=82\n")
    post.selftest(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["window_ns"]) == pytest.approx(256.0, abs=0.05)
    assert float(printed["f_vco_ghz"]) == pytest.approx(2.5, abs=1e-3)
    assert float(printed["count_error"]) == pytest.approx(0.0, abs=0.05)
    assert printed["flag_error"] == "0"


def test_selftest_without_window_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = numpy.arange(0, 380e-9, 20e-12)
    columns = {"time": time, "tank": numpy.sin(2 * math.pi * 2.5e9 * time), "supply_current": 0 * time}
    columns.update({pin: 1.8 + 0 * time for pin in post.RESULT_PINS}, window=0 * time)
    write_columns(tmp_path / "selftest.txt", columns)
    (tmp_path / "run.sp").write_text("title\n.param count_min=78 count_max=82\n")
    with pytest.raises(waveform.MeasurementError):
        post.selftest(tmp_path)


def test_time_average_weights_uneven_steps():
    print("post: averaging a current sampled at uneven steps")
    time = numpy.concatenate([numpy.linspace(0, 1e-9, 1001), numpy.linspace(1.1e-9, 2e-9, 10)])
    current = numpy.where(time <= 1e-9, 1e-3, 3e-3)
    assert post.time_average(time, current, 0, 2e-9) == pytest.approx(2e-3, rel=0.06)
    assert current.mean() < 1.1e-3


def test_dead_selftest_reads_the_flags(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = numpy.arange(0, 380e-9, 1e-9)
    columns = {f"count{bit}": 0 * time for bit in range(7, -1, -1)}
    columns.update(time=time, done=1.8 * (time > 370e-9), fail=1.8 * (time > 370e-9), **{"pass": 0 * time})
    write_columns(tmp_path / "selftest.txt", {"time": time, **{k: v for k, v in columns.items() if k != "time"}})
    post.dead_selftest(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"count": "0", "pass_flag": "0", "fail_flag": "1"}


def rate_change_run(path, up_settle, down_settle):
    """Write both tanks across two rate changes, each growing linearly to its swing."""
    first, second, end = post.RATE_CHANGES
    time = numpy.arange(0, end + STEP / 2, STEP)
    up = numpy.clip((time - first) / up_settle, 0, 1) * (time >= first) * (time < second)
    down = numpy.where(time < first, 1.0, numpy.clip((time - second) / down_settle, 0, 1) * (time >= second))
    write_columns(path, {"time": time, "tank": 0.7 * down * numpy.sin(2 * math.pi * 2.5e9 * time),
                         "tank_10g": 0.6 * up * numpy.sin(2 * math.pi * 5e9 * time)})


def test_rate_change_times_each_band(tmp_path, capsys):
    print("post: a 5 GHz band growing over 20 ns and a 2.5 GHz band over 30 ns")
    rate_change_run(tmp_path / "rate_change.txt", 20e-9, 30e-9)
    post.rate_change(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["rate_up_ns"]) == pytest.approx(18.0, abs=0.5)
    assert float(printed["rate_down_ns"]) == pytest.approx(27.0, abs=0.5)
    assert float(printed["rate_up_swing_vpp"]) == pytest.approx(1.2, abs=0.01)
    assert float(printed["rate_down_swing_vpp"]) == pytest.approx(1.4, abs=0.01)


def test_rate_change_without_the_new_band_fails(tmp_path):
    rate_change_run(tmp_path / "rate_change.txt", 20e-9, 30e-9)
    text = (tmp_path / "rate_change.txt").read_text().splitlines()
    (tmp_path / "rate_change.txt").write_text("\n".join(line.rsplit(" ", 1)[0] for line in text) + "\n")
    with pytest.raises(waveform.MeasurementError):
        post.rate_change(tmp_path)
