import numpy as np
import pytest

from hakea import bench, measure, posts

KIT = "/pdk/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = """.subckt unit a b VSS VDD
XM1 a b VSS VSS sg13_hv_nmos w=1u l=1u
XM2 a b VDD VDD sg13_hv_pmos w=1u l=1u
XR1 a b VSS rppd w=2u l=12.1u b=0
XC1 a VSS cap_cmim w=10u l=10u
.ends
"""


def run_folder(tmp_path, monkeypatch, header=f".lib {KIT}/cornerMOShv.lib mos_ss\n", cells=CELLS, log="ok\n"):
    (tmp_path / "run.sp").write_text("* deck\n" + header + ".include cells.spice\n")
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    return tmp_path


def test_kit_deck_passes(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    assert bench.folder() == folder
    bench.require_kit(folder)
    bench.require_clean_log(folder)


def test_deck_without_kit_devices_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch, cells=CELLS.replace("sg13_hv_nmos", "nmos_ideal"))
    with pytest.raises(bench.BenchError, match="sg13_hv_nmos"):
        bench.require_kit(folder)


def test_deck_without_corner_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch, header=".lib /pdk/nokit/models/corners.lib mos_ss\n")
    with pytest.raises(bench.BenchError, match="corner"):
        bench.require_kit(folder)


def test_missing_corner_variable_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(bench.BenchError):
        bench.folder()


def test_log_with_error_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch, log="doAnalyses: TRAN:  Timestep too small; time = 1e-07\n")
    with pytest.raises(bench.BenchError, match="Timestep"):
        bench.require_clean_log(folder)


@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed", "Warning: source stepping failed",
                                  "Transient op started", "Warning: True gmin stepping failed"])
def test_log_with_a_fallen_back_operating_point_fails(tmp_path, monkeypatch, line):
    log = f"Note: Starting dynamic gmin stepping\n{line}\nNote: Starting source stepping\nNo. of Data Rows : 1\n"
    folder = run_folder(tmp_path, monkeypatch, log=log)
    with pytest.raises(bench.BenchError, match=line.split(": ")[-1]):
        bench.require_clean_log(folder)


def test_log_with_a_stepped_operating_point_passes(tmp_path, monkeypatch):
    log = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "Note: Starting source stepping\nSource stepping completed\nInitial Transient Solution\n"
           "No. of Data Rows : 3009\n")
    bench.require_clean_log(run_folder(tmp_path, monkeypatch, log=log))


def test_missing_and_garbled_tables_fail(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    with pytest.raises(bench.BenchError, match="not written"):
        bench.table(folder, "phase_codes.txt", 3)
    (folder / "phase_codes.txt").write_text("1e6 0.1 -0.9\n1e6 nan 0.2\n")
    with pytest.raises(bench.BenchError, match="non-finite"):
        bench.table(folder, "phase_codes.txt", 3)
    (folder / "phase_codes.txt").write_text("1e6 0.1\n")
    with pytest.raises(bench.BenchError, match="columns"):
        bench.table(folder, "phase_codes.txt", 3)


def test_emit_refuses_nan(capsys):
    bench.emit("lag_max_deg", 101.25)
    assert capsys.readouterr().out == "lag_max_deg = 101.25\n"
    with pytest.raises(bench.BenchError):
        bench.emit("lag_max_deg", float("nan"))


def allpass_rows(gms, cap=40e-12):
    s = 2j * np.pi * 1e6
    response = (np.asarray(gms) - s * cap) / (np.asarray(gms) + s * cap)
    return np.column_stack([np.full(len(gms), 1e6), response.real, response.imag])


def latched_levels(codes, vdd=3.3, run=1.0):
    """d0..d5, run and VDD of each code, as the decks write them."""
    codes = np.asarray(codes)
    bits = [vdd * ((codes >> bit) & 1) for bit in range(6)]
    return np.column_stack(bits + [np.full(len(codes), vdd * run), np.full(len(codes), vdd)])


def write_levels(folder, name, levels, complex_columns):
    """A wrdata file of the levels: an AC run's (frequency, real, imaginary), or an op's (scale, value)."""
    scale = np.full(len(levels), 1e6 if complex_columns else 0.7)
    parts = [(scale, level, 0 * level) if complex_columns else (scale, level) for level in levels.T]
    np.savetxt(folder / name, np.column_stack([column for part in parts for column in part]))


def test_phase_post_on_known_codes(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, monkeypatch)
    gms = 1.58e-6 * 3.5 * (25 + np.arange(64))
    np.savetxt(folder / "phase_codes.txt", allpass_rows(gms))
    write_levels(folder, "phase_bits.txt", latched_levels(np.arange(64)), True)
    posts.phase(folder)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    wc = 2 * np.pi * 1e6 * 40e-12
    assert float(figures["lag_max_deg"]) == pytest.approx(2 * np.degrees(np.arctan(wc / gms[0])), abs=1e-3)
    assert float(figures["lag_min_deg"]) == pytest.approx(2 * np.degrees(np.arctan(wc / gms[-1])), abs=1e-3)
    assert float(figures["step_max_deg"]) == pytest.approx(
        2 * np.degrees(np.arctan(wc / gms[0]) - np.arctan(wc / gms[1])), abs=1e-3)
    assert float(figures["gain_err_db"]) < 1e-9


def test_phase_post_needs_every_code(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    np.savetxt(folder / "phase_codes.txt", allpass_rows(np.full(63, 250e-6)))
    write_levels(folder, "phase_bits.txt", latched_levels(np.arange(64)), True)
    with pytest.raises(bench.BenchError, match="rows"):
        posts.phase(folder)


def wrong_levels(fault):
    """Latched levels of the 64 codes with one fault: a bit stuck, a latch between the rails, or powered down."""
    levels = latched_levels(np.arange(64))
    if fault == "stuck":
        levels[37, 0] = 0.0
    elif fault == "metastable":
        levels[21, 3] = 1.6
    else:
        levels[50, 6] = 0.0
    return levels


FAULTS = [("stuck", "holds code 36 where code 37"), ("metastable", "between the rails at code 21"),
          ("off", "powered down at code 50")]


@pytest.mark.parametrize("fault", FAULTS)
def test_phase_post_refuses_a_code_that_the_macro_did_not_latch(tmp_path, monkeypatch, fault):
    folder = run_folder(tmp_path, monkeypatch)
    np.savetxt(folder / "phase_codes.txt", allpass_rows(1.58e-6 * 3.5 * (25 + np.arange(64))))
    write_levels(folder, "phase_bits.txt", wrong_levels(fault[0]), True)
    with pytest.raises(bench.BenchError, match=fault[1]):
        posts.phase(folder)


def noise_rows(worst_code, density=8e-9):
    freq = np.geomspace(1e5, 1e7, 41)
    return np.vstack([np.column_stack([freq, np.full_like(freq, 2 * density if code == worst_code else density)])
                      for code in range(64)])


def test_noise_post_takes_the_noisiest_code(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, monkeypatch)
    np.savetxt(folder / "noise_codes.txt", noise_rows(45))
    write_levels(folder, "noise_bits.txt", latched_levels(np.arange(64)), False)
    posts.noise(folder)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    rms = 16e-9 * np.sqrt(1e7 - 1e5)
    assert float(figures["noise_max_uv"]) == pytest.approx(rms * 1e6, rel=1e-3)
    assert float(figures["dr_min_db"]) == pytest.approx(20 * np.log10(0.1 / np.sqrt(2) / rms), abs=0.01)


@pytest.mark.parametrize("fault", FAULTS)
def test_noise_post_refuses_a_code_that_the_macro_did_not_latch(tmp_path, monkeypatch, fault):
    folder = run_folder(tmp_path, monkeypatch)
    np.savetxt(folder / "noise_codes.txt", noise_rows(45))
    write_levels(folder, "noise_bits.txt", wrong_levels(fault[0]), False)
    with pytest.raises(bench.BenchError, match=fault[1]):
        posts.noise(folder)


def counting_record(folder, offset, worst_code, share, order, stuck_bit=None, late=0.0, vdd=3.3, pin_peak=0.101):
    """The thd bench's counting transient: the macro's bits follow the code LATE seconds after the counter."""
    time = np.linspace(0, 193e-6, 77201)

    def count(at):
        return np.minimum(np.where(at < posts.THD_FIRST, 0, np.floor((at - posts.THD_FIRST) / posts.THD_STEP) + 1), 63)

    code = count(time)
    held = count(time - late).astype(int)
    harmonic = np.where(code == worst_code, share, 0.001)
    out = 1.6 + 0.1 * np.sin(2 * np.pi * 1e6 * time) + harmonic * 0.1 * np.sin(2 * np.pi * order * 1e6 * time)
    bits = [vdd * ((held >> bit) & 1) * (bit != stuck_bit) for bit in range(6)]
    pin = 1.6 + pin_peak * np.sin(2 * np.pi * 1e6 * time)
    traces = [pin, out, *bits, np.full_like(time, vdd)]
    np.savetxt(folder / f"thd_{offset}.txt", np.column_stack([c for trace in traces for c in (time, trace)]))


@pytest.mark.parametrize("worst", [(17, "0.05"), (0, "-0.05"), (63, "0.05")])
def test_thd_post_takes_the_worst_code(tmp_path, monkeypatch, capsys, worst):
    folder = run_folder(tmp_path, monkeypatch)
    for offset in ("-0.05", "0.05"):
        counting_record(folder, offset, worst[0] if offset == worst[1] else -1, 0.01, 3)
    posts.thd(folder)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["thd_max_db"]) == pytest.approx(-40.0, abs=0.01)
    assert float(figures["thd_in_peak_min_mv"]) == pytest.approx(101.0, abs=0.1)


def test_thd_post_refuses_a_carrier_under_100_mv_at_in(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    for offset in ("-0.05", "0.05"):
        counting_record(folder, offset, 5, 0.01, 2, pin_peak=0.0991)
    with pytest.raises(bench.BenchError, match="99.1 mV peak at IN for code 0"):
        posts.thd(folder)


@pytest.mark.parametrize("stuck", range(6))
def test_thd_post_refuses_a_stuck_code_bit(tmp_path, monkeypatch, stuck):
    folder = run_folder(tmp_path, monkeypatch)
    counting_record(folder, "-0.05", 5, 0.01, 2, stuck_bit=stuck)
    with pytest.raises(bench.BenchError, match=f"holds code 0 where code {1 << stuck} is analysed"):
        posts.thd(folder)


def test_thd_post_refuses_bits_that_switch_late(tmp_path, monkeypatch):
    # shifters that take two periods to flip still hold the previous code in the analysed third
    folder = run_folder(tmp_path, monkeypatch)
    counting_record(folder, "-0.05", 5, 0.01, 2, late=2.2e-6)
    with pytest.raises(bench.BenchError, match="holds code 0 where code 1 is analysed"):
        posts.thd(folder)


def test_thd_post_takes_bits_that_settle_within_two_periods(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, monkeypatch)
    for offset in ("-0.05", "0.05"):
        counting_record(folder, offset, 5, 0.01, 2, late=1.5e-6)
    posts.thd(folder)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["thd_max_db"]) == pytest.approx(-40.0, abs=0.01)


def test_main_turns_failures_into_exit_status(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch)
    with pytest.raises(SystemExit) as stop:
        bench.main(posts.phase)
    assert stop.value.code == 1


def test_main_refuses_a_phase_run_whose_operating_point_fell_back(tmp_path, monkeypatch, capsys):
    log = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nTransient op started\n"
    folder = run_folder(tmp_path, monkeypatch, log=log)
    np.savetxt(folder / "phase_codes.txt", allpass_rows(1.58e-6 * 3.5 * (25 + np.arange(64))))
    write_levels(folder, "phase_bits.txt", latched_levels(np.arange(64)), True)
    with pytest.raises(SystemExit) as stop:
        bench.main(posts.phase)
    assert stop.value.code == 1
    output = capsys.readouterr()
    assert output.out == "" and "stepping failed" in output.err


def function_case(folder, code, offset, lag_deg, power_w, vdd=3.3):
    time = np.arange(6 * 400 + 1) / 400e6
    source = 1.6 + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    out = 1.6 + 0.1 * np.sin(2 * np.pi * 1e6 * time - np.radians(lag_deg))
    supply = np.full_like(time, vdd)
    current = np.full_like(time, -power_w / vdd)
    traces = [source, out, source, supply, current, np.full_like(time, 1.2), np.zeros_like(time)]
    np.savetxt(folder / f"function_{code}_{offset}.txt", np.column_stack([c for trace in traces for c in (time, trace)]))


@pytest.mark.parametrize("narrow", ["-0.05", "0.05"])
def test_function_post_takes_the_narrower_window_and_the_larger_power(tmp_path, monkeypatch, capsys, narrow):
    folder = run_folder(tmp_path, monkeypatch)
    for offset in ("-0.05", "0.05"):
        low = 85.0 if offset == narrow else 60.0
        function_case(folder, 0, offset, 120.0, 1.2e-3)
        function_case(folder, 63, offset, low, 1.5e-3 if offset == narrow else 1.4e-3)
    posts.function(folder)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["window_deg"]) == pytest.approx(15.0, abs=0.01)
    assert float(figures["p_on_mw"]) == pytest.approx(1.5, rel=1e-6)


def pd_case(folder, name, current, out_error, latch, vdd=3.3):
    time = np.linspace(0, 5e-6, 5001)
    vref = np.full_like(time, 1.65)
    traces = [vref + out_error, vref, np.full_like(time, vdd), np.full_like(time, -current), np.zeros_like(time),
              np.zeros_like(time), np.zeros_like(time), np.full_like(time, vdd * latch)]
    np.savetxt(folder / f"{name}.txt", np.column_stack([c for trace in traces for c in (time, trace)]))


@pytest.mark.parametrize("worst", ["pd_en_low", "pd_vddd_off_1", "pd_vddd_off_0"])
def test_pd_post_takes_the_worst_case(tmp_path, monkeypatch, capsys, worst):
    folder = run_folder(tmp_path, monkeypatch)
    for name, latch in (("pd_en_low", 0), ("pd_vddd_off_1", 1), ("pd_vddd_off_0", 0)):
        pd_case(folder, name, 1.5e-6 if name == worst else 0.1e-6, 0.03 if name == worst else 0.001, latch)
    posts.pd(folder)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["i_pd_ua"]) == pytest.approx(1.5, rel=1e-3)
    assert float(figures["out_err_mv"]) == pytest.approx(30.0, rel=1e-3)


def test_pd_post_refuses_a_latch_in_the_wrong_state(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    for name in ("pd_en_low", "pd_vddd_off_1", "pd_vddd_off_0"):
        pd_case(folder, name, 0.1e-6, 0.001, 0)
    with pytest.raises(bench.BenchError, match="latch"):
        posts.pd(folder)


PROBE_FREQ = np.geomspace(1e3, 1e10, 141)


def probe_loop(second_pole):
    """A two-pole loop, and the same loop seen through the probe's loaded break (2 kohm into 0.1 pF)."""
    s = 2j * np.pi * PROBE_FREQ
    gain = 1e4 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * second_pole)))
    return gain, gain / (1 + s * 2e3 * 1e-13)


def probe_files(folder, name, scale=1.0, blocks=1, second_poles=None):
    volt, amps = [], []
    for second_pole in second_poles or [1e8] * blocks:
        s = 2j * np.pi * PROBE_FREQ
        gain = probe_loop(second_pole)[0]
        z_in, z_out = 1.0 / (s * 1e-13), 2e3 + 0 * s
        current = -scale / (z_out + z_in * (1 + gain))
        v_loaded = current * z_in
        v_driving = v_loaded + scale
        v_node = 1.0 / ((1 + gain) / z_out + 1.0 / z_in)
        into_load = v_node / z_in
        volt.append(np.column_stack([PROBE_FREQ, v_driving.real, v_driving.imag, PROBE_FREQ, v_loaded.real,
                                     v_loaded.imag]))
        amps.append(np.column_stack([PROBE_FREQ, into_load.real, into_load.imag]))
    np.savetxt(folder / f"{name}_voltage.txt", np.vstack(volt))
    np.savetxt(folder / f"{name}_current.txt", np.vstack(amps))


def test_probe_post_reads_the_two_pole_margin(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    probe_files(folder, "outer", blocks=2)
    cases = posts.injections(folder, "outer", blocks=2)
    assert len(cases) == 2
    margin, crossing, count = cases[0]
    assert count == 1
    # the loaded break adds a pole at 1 / (2 pi 2 kohm 0.1 pF) = 796 MHz: 5.7 degrees less than the bare 51.8
    assert crossing == pytest.approx(78e6, rel=0.02)
    assert margin == pytest.approx(51.8 - 5.7, abs=0.3)


def resistor_probe_files(folder, name):
    """A two-pole amplifier (1e4, poles at 10 kHz and 100 MHz, 500 ohm out) whose output x reaches its
    input through the probe: one volt as a current across a 500 ohm probe resistor into a 159 fF gate."""
    s = 2j * np.pi * PROBE_FREQ
    gain = 1e4 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e8)))
    r_out, r_probe, c_gate = 500.0, 500.0, 1 / (2 * np.pi * 1e9 * 1e3)
    gate = 1 / (gain + 1 + s * c_gate * (r_probe + r_out))
    x = gate * (1 + s * r_probe * c_gate) - 1
    np.savetxt(folder / f"{name}_voltage.txt",
               np.column_stack([PROBE_FREQ, x.real, x.imag, PROBE_FREQ, gate.real, gate.imag]))
    gate = r_out / (gain + 1 + s * c_gate * (r_probe + r_out))
    into_load = s * c_gate * gate
    np.savetxt(folder / f"{name}_current.txt", np.column_stack([PROBE_FREQ, into_load.real, into_load.imag]))


def test_probe_post_keeps_the_probe_resistor_in_the_loop(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    resistor_probe_files(folder, "ccii")
    margin, crossing, count = posts.injections(folder, "ccii")[0]
    # T = gain / (1 + s 159 fF (500 + 500) ohm): unity near 78.4 MHz, so the margin is
    # 180 - 90 - atan(0.784) - atan(0.0784) = 47.4 degrees
    assert count == 1
    assert crossing == pytest.approx(78.4e6, rel=0.01)
    assert margin == pytest.approx(47.4, abs=0.5)
    # read behind the resistor, the voltage run misses the resistor's pole with the gate: 49.6 degrees
    assert posts.injections(folder, "ccii", probe_resistor=False)[0][0] > margin + 1.5


def test_probe_post_refuses_a_scaled_injection(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    probe_files(folder, "ccii", scale=0.25)
    with pytest.raises(bench.BenchError, match="injected"):
        posts.injections(folder, "ccii")


def loop_folder(tmp_path, monkeypatch, r1_currents):
    folder = run_folder(tmp_path, monkeypatch)
    probe_files(folder, "ota", blocks=64)
    probe_files(folder, "ccii", second_poles=[2e8, 3e8, 1e8])
    probe_files(folder, "outer")
    probe_files(folder, "inner", second_poles=[1.5e8])
    np.savetxt(folder / "ccii_dc.txt", np.column_stack([np.full(3, 0.7), r1_currents]))
    return folder


def test_loop_post_takes_the_worst_ccii_case(tmp_path, monkeypatch, capsys):
    folder = loop_folder(tmp_path, monkeypatch, [0.3e-6, 56e-6, -55e-6])
    posts.loop(folder)
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}
    for case, second_pole in (("rest", 2e8), ("source", 3e8), ("sink", 1e8)):
        expected = measure.worst_margin(PROBE_FREQ, probe_loop(second_pole)[1])[0]
        assert figures[f"ccii_{case}_pm_deg"] == pytest.approx(expected, abs=0.05)
    assert figures["ccii_sink_pm_deg"] == pytest.approx(51.8 - 5.7, abs=0.3)
    assert figures["ccii_pm_deg"] == figures["ccii_sink_pm_deg"]
    assert figures["ccii_source_ua"] == pytest.approx(56.0)
    assert figures["ccii_sink_ua"] == pytest.approx(55.0)
    assert figures["buf_pm_deg"] == figures["buf_outer_pm_deg"] < figures["buf_inner_pm_deg"]


@pytest.mark.parametrize("currents", [[0.3e-6, 56e-6, 56e-6], [0.3e-6, -55e-6, -55e-6], [20e-6, 56e-6, -55e-6]])
def test_loop_post_refuses_ccii_cases_without_the_peak_currents(tmp_path, monkeypatch, currents):
    folder = loop_folder(tmp_path, monkeypatch, currents)
    with pytest.raises(bench.BenchError, match="R1 carries"):
        posts.loop(folder)


def wakeup_record(folder, code, tau, enable_rises=(3e-6,)):
    time = np.linspace(0, 12e-6, 24001)
    enable = np.where(time < 0.2e-6, 1.2, 0.0)
    for rise in enable_rises:
        enable = np.where(time >= rise, 1.2, enable)
    source = 1.6 + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    grow = np.where(time > 3e-6, 1 - np.exp(-(time - 3e-6) / tau), 0.0)
    out = 1.6 + 0.1 * grow * np.sin(2 * np.pi * 1e6 * time - np.pi / 2)
    traces = [source, out, enable]
    np.savetxt(folder / f"wakeup_{code}.txt", np.column_stack([c for trace in traces for c in (time, trace)]))


@pytest.mark.parametrize("slow", [0, 63])
def test_wakeup_post_takes_the_slower_code_from_the_enable_edge(tmp_path, monkeypatch, capsys, slow):
    folder = run_folder(tmp_path, monkeypatch)
    for code in (0, 63):
        wakeup_record(folder, code, 1.2e-6 if code == slow else 0.2e-6)
    posts.wakeup(folder)
    # a one-period fit reads about the envelope at the window's centre: with tau = 1.2 us the window centred
    # 4.5 us after the edge reads -0.206 dB, the one centred on 4.625 us -0.186 dB
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(4.625, abs=0.001)


def test_wakeup_post_refuses_a_run_without_one_enable_edge(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    for code in (0, 63):
        wakeup_record(folder, code, 0.2e-6, enable_rises=())
    with pytest.raises(bench.BenchError, match="EN"):
        posts.wakeup(folder)


def test_block_post_refuses_a_fallen_back_operating_point(tmp_path, monkeypatch, capsys):
    log = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nTransient op started\n"
    run_folder(tmp_path, monkeypatch, cells="X1 a b c d sg13_hv_nmos\nX2 a b c d sg13_hv_pmos\n", log=log)
    with pytest.raises(SystemExit) as stop:
        bench.main(posts.block, ("sg13_hv_nmos", "sg13_hv_pmos"))
    assert stop.value.code == 1
    assert "stepping failed" in capsys.readouterr().err


def test_block_post_passes_a_clean_run_of_transistors_only(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, monkeypatch, cells="X1 a b c d sg13_hv_nmos\nX2 a b c d sg13_hv_pmos\n")
    bench.main(posts.block, ("sg13_hv_nmos", "sg13_hv_pmos"))
    assert capsys.readouterr().err == ""


def short_record(folder, pin_peak):
    time = np.linspace(0, 4e-6, 8001)
    out = 1.6 + 0.1 * np.sin(2 * np.pi * 1e6 * time) + 0.001 * np.sin(2 * np.pi * 2e6 * time)
    pin = 1.6 + pin_peak * np.sin(2 * np.pi * 1e6 * time)
    traces = [pin, out] + [np.zeros_like(time)] * 6 + [np.full_like(time, 3.3)]
    for offset in ("-0.05", "0.05"):
        np.savetxt(folder / f"thd_short_{offset}.txt", np.column_stack([c for trace in traces for c in (time, trace)]))


def test_thd_short_post_reads_the_fourth_period(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, monkeypatch)
    short_record(folder, 0.101)
    posts.thd_short(folder)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["thd_max_db"]) == pytest.approx(-40.0, abs=0.01)
    assert float(figures["in_peak_min_mv"]) == pytest.approx(101.0, abs=0.1)


def test_thd_short_post_refuses_a_carrier_under_100_mv_at_in(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    short_record(folder, 0.0991)
    with pytest.raises(bench.BenchError, match="99.1 mV peak at IN for code 0"):
        posts.thd_short(folder)
