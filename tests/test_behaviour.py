import csv

import numpy as np
import pytest

from hakea import behaviour, bench, measure

FREQ = 1e6
VDD = 3.3
VREF = VDD / 2


def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return tmp_path


def write_traces(folder, name, time, traces):
    np.savetxt(folder / name, np.column_stack([column for trace in traces for column in (time, trace)]))


def settling_sine(time, event, before, after, tau, amplitude=0.1, gain_before=1.0, gain_after=1.0):
    """OUT whose lag and gain move from BEFORE to AFTER at EVENT with time constant TAU."""
    share = np.where(time > event, np.exp(-(time - event) / tau), 1.0)
    lag = after + (before - after) * share
    gain = gain_after + (gain_before - gain_after) * share
    return VREF + amplitude * gain * np.sin(2 * np.pi * FREQ * time - np.radians(lag))


# SETTLING

def test_a_lag_step_settles_where_the_one_period_fit_comes_within_two_degrees():
    time = np.linspace(0, 10e-6, 40001)
    source = VREF + 0.1 * np.sin(2 * np.pi * FREQ * time)
    out = settling_sine(time, 4e-6, 96.0, 90.0, 0.5e-6)
    # the fit over one period reads about the mean error, 6 tau (1 - exp(-2)) exp(-t / tau) / T, which is
    # 2 degrees at 0.13 us, so the first eighth-period window inside is the one from 0.25 us, centred on 0.75 us
    periods, lag, gain = behaviour.settle_periods(time, out, source, 4e-6)
    assert periods == pytest.approx(0.75, abs=0.01)
    assert lag == pytest.approx(90.0, abs=0.01)
    assert gain == pytest.approx(1.0, abs=1e-4)
    slower, _, _ = behaviour.settle_periods(time, settling_sine(time, 4e-6, 96.0, 90.0, 1e-6), source, 4e-6)
    assert slower - 0.5 >= 2 * (periods - 0.5)  # window starts


def test_a_record_that_never_settles_is_refused():
    time = np.linspace(0, 10e-6, 40001)
    source = VREF + 0.1 * np.sin(2 * np.pi * FREQ * time)
    out = VREF + 0.1 * (1 + 0.2 * time / 10e-6) * np.sin(2 * np.pi * FREQ * time * 1.05)
    with pytest.raises(measure.MeasureError):
        behaviour.settle_periods(time, out, source, 4e-6)


# CODE STEP

def code_step_record(folder, first, second, step=4e-6, tau=0.3e-6, lag_before=96.0, lag_after=90.0, stuck=None,
                     start_tau=None):
    time = np.linspace(0, 11e-6, 44001)
    source = VREF + 0.1 * np.sin(2 * np.pi * FREQ * time)
    out = settling_sine(time, step, lag_before, lag_after, tau)
    if start_tau is not None:
        out = np.where(time < step, settling_sine(time, 0.0, lag_before + 4.0, lag_before, start_tau), out)
    code = np.where(time < step, first, second)
    bits = [VDD * ((code >> bit) & 1) for bit in range(6)]
    if stuck is not None:
        bits[stuck] = np.full_like(time, VDD * ((first >> stuck) & 1))
    write_traces(folder, f"code_step_{first}.txt", time, [source, out, *bits, np.full_like(time, VDD)])


def test_code_step_post_reads_each_step(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, monkeypatch)
    code_step_record(folder, 0, 1, lag_before=96.0, lag_after=90.0)
    code_step_record(folder, 62, 63, lag_before=56.0, lag_after=55.5)
    code_step_record(folder, 31, 32, tau=1e-6, lag_before=80.0, lag_after=74.0)
    behaviour.code_step(folder)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["lag_step_0_1_deg"]) == pytest.approx(-6.0, abs=0.02)
    assert float(figures["lag_step_62_63_deg"]) == pytest.approx(-0.5, abs=0.02)
    # a step inside the tolerances reads as settled in the first window, at its centre
    assert float(figures["settle_62_63_periods"]) == 0.5
    assert float(figures["settle_0_1_periods"]) < float(figures["settle_31_32_periods"])
    assert float(figures["settle_fine_31_32_periods"]) > float(figures["settle_31_32_periods"])
    assert (folder / "code_step_cases.csv").is_file()


def test_code_step_post_refuses_a_bit_that_does_not_switch(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    code_step_record(folder, 0, 1)
    code_step_record(folder, 62, 63)
    code_step_record(folder, 31, 32, stuck=5)
    with pytest.raises(bench.BenchError, match="code 32"):
        behaviour.code_step(folder)


def test_code_step_post_refuses_a_run_that_is_not_steady_before_the_step(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    code_step_record(folder, 0, 1, start_tau=2e-6)
    with pytest.raises(bench.BenchError, match="not steady"):
        behaviour.code_step(folder)


# OVERLOAD

def overload_record(folder, code, tau, over_peak=0.3):
    time = np.linspace(0, 15e-6, 60001)
    envelope = np.where((time >= behaviour.OVERLOAD_START) & (time < behaviour.OVERLOAD_END), over_peak, 0.1)
    source = VREF + envelope * np.sin(2 * np.pi * FREQ * time)
    # compressed to 0.8 and lagging 4 degrees more while overloaded, then recovering with TAU
    gain = np.where(time < behaviour.OVERLOAD_START, 1.0, 0.8)
    lag = np.where(time < behaviour.OVERLOAD_START, 90.0, 94.0)
    share = np.exp(-np.clip(time - behaviour.OVERLOAD_END, 0, None) / tau)
    gain = np.where(time < behaviour.OVERLOAD_END, gain, 1.0 - 0.2 * share)
    lag = np.where(time < behaviour.OVERLOAD_END, lag, 90.0 + 4.0 * share)
    out = VREF + envelope * gain * np.sin(2 * np.pi * FREQ * time - np.radians(lag))
    write_traces(folder, f"overload_{code}.txt", time, [source, out])


@pytest.mark.parametrize("slow", [0, 63])
def test_overload_post_reads_each_code(tmp_path, monkeypatch, capsys, slow):
    folder = run_folder(tmp_path, monkeypatch)
    for code in (0, 63):
        overload_record(folder, code, 1e-6 if code == slow else 0.2e-6)
    behaviour.overload(folder)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    fast = 63 - slow
    assert float(figures[f"recovery_{slow}_periods"]) > 2 * float(figures[f"recovery_{fast}_periods"])
    # the gain error, 0.2 exp(-t / tau), is 0.2 dB (2.3 %) 2.16 us after the burst
    assert float(figures[f"recovery_{slow}_periods"]) == pytest.approx(2.16, abs=0.125)
    assert abs(float(figures[f"lag_shift_{slow}_deg"])) < 0.05
    rows = np.loadtxt(folder / "overload_cases.csv", delimiter=",", skiprows=1)
    assert rows[0, 3] == pytest.approx(20 * np.log10(0.8), abs=0.01)


def test_overload_post_refuses_a_carrier_without_the_burst(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    for code in (0, 63):
        overload_record(folder, code, 0.2e-6, over_peak=0.1)
    with pytest.raises(bench.BenchError, match="not 300 mV"):
        behaviour.overload(folder)


# EN AND VDDD CYCLED

def cycle_record(folder, name, code, tau, dips=((4e-6, 7e-6),), held=1e-3):
    time = np.linspace(0, 15e-6, 60001)
    control = np.full_like(time, 1.2)
    for fall, rise in dips:
        control = np.where((time >= fall) & (time < rise), 0.0, control)
    source = VREF + 0.1 * np.sin(2 * np.pi * FREQ * time)
    running = settling_sine(time, 0.0, 90.0, 90.0, 1e-9)
    rise = dips[-1][1] if dips else 0.0
    grow = np.where(time > rise, 1 - np.exp(-(time - rise) / tau), 0.0)
    waking = VREF + 0.1 * grow * np.sin(2 * np.pi * FREQ * time - np.pi / 2)
    out = np.where(control > 0.6, np.where(time < 4e-6, running, waking), VREF + held * np.sin(2 * np.pi * FREQ * time))
    vref = np.full_like(time, VREF)
    traces = [source, out, vref, control]
    if name == "vddd_cycle":
        traces.append(np.where(control > 0.6, VDD, 0.0))
    write_traces(folder, f"{name}_{code}.txt", time, traces)


@pytest.mark.parametrize("name", ["en_toggle", "vddd_cycle"])
def test_cycle_posts_read_the_hold_and_the_settling(tmp_path, monkeypatch, capsys, name):
    folder = run_folder(tmp_path, monkeypatch)
    cycle_record(folder, name, 0, 1.2e-6, held=2e-3)
    cycle_record(folder, name, 63, 0.2e-6, held=0.5e-3)
    getattr(behaviour, name)(folder)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["held_0_mv"]) == pytest.approx(2.0, abs=0.01)
    assert float(figures["held_63_mv"]) == pytest.approx(0.5, abs=0.01)
    # a one-period fit reads about the envelope at the window's centre, 1 - exp(-t / tau), against 0.997 at
    # the end of the record: with tau = 1.2 us that is 0.2 dB down until 4.4 us after the edge, and the
    # first window centre on the eighth-period grid past it is 4.5 us
    assert float(figures["settle_0_periods"]) == pytest.approx(4.5, abs=0.001)
    assert float(figures["settle_63_periods"]) < 1.5


@pytest.mark.parametrize("name", ["en_toggle", "vddd_cycle"])
def test_cycle_posts_refuse_a_run_without_one_dip(tmp_path, monkeypatch, name):
    folder = run_folder(tmp_path, monkeypatch)
    for code in (0, 63):
        cycle_record(folder, name, code, 0.2e-6, dips=((2e-6, 3e-6), (4e-6, 7e-6)))
    with pytest.raises(bench.BenchError, match="one dip"):
        getattr(behaviour, name)(folder)


def test_vddd_cycle_post_refuses_a_macro_that_stays_down(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    for code in (0, 63):
        cycle_record(folder, "vddd_cycle", code, 0.2e-6)
        data = np.loadtxt(folder / f"vddd_cycle_{code}.txt")
        data[:, 9] = np.where(data[:, 0] > 4e-6, 0.0, VDD)
        np.savetxt(folder / f"vddd_cycle_{code}.txt", data)
    with pytest.raises(bench.BenchError, match="does not run again"):
        behaviour.vddd_cycle(folder)


def test_a_missing_record_is_refused(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, monkeypatch)
    with pytest.raises(bench.BenchError, match="not written"):
        behaviour.en_toggle(folder)


# SUMMARY

def post_log(root, name, corner, text):
    path = root / "spec" / name / corner
    path.mkdir(parents=True)
    (path / "post.log").write_text(text)


def test_summary_marks_met_missed_and_failed_runs(tmp_path):
    figures = [row for row in behaviour.figure_table() if row[0] == "en_toggle"]
    post_log(tmp_path, "en_toggle", "tt", "".join(f"{row[3]} = 1\n" for row in figures).replace(
        "held_63_mv = 1", "held_63_mv = 60").replace("lag_shift_0_deg = 1", "lag_shift_0_deg = -2.5"))
    post_log(tmp_path, "en_toggle", "ss_hot", "settle_0_periods = 1\npost: BenchError: en_toggle_63.txt: no dip\n")
    behaviour.summary(tmp_path, ("tt", "ss_hot"))
    with open(tmp_path / "summary.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == ["case", "corner", "figure", "value", "unit", "criterion", "result"]
    result = {(row["case"], row["corner"], row["figure"]): row["result"] for row in rows}
    assert result[("en_toggle code 0", "tt", "settle")] == "met"
    assert result[("en_toggle code 63", "tt", "out_held")] == "missed"
    assert result[("en_toggle code 0", "tt", "lag_shift")] == "missed"
    assert result[("en_toggle code 0", "ss_hot", "settle")] == "failed to run"
    assert result[("code_step 31 to 32", "tt", "settle")] == "failed to run"
    assert len(rows) == 2 * len(behaviour.figure_table())
