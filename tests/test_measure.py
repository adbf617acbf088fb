import numpy as np
import pytest

from hakea import measure
from hakea.measure import MeasureError

FREQ = 1e6


def allpass(gm, cap=40e-12, freq=FREQ):
    s = 2j * np.pi * freq
    return (gm - s * cap) / (gm + s * cap)


def record(amplitude, phase_deg, harmonics=(), periods=6, points=400, offset=1.6):
    time = np.arange(periods * points + 1) / (points * FREQ)
    value = offset + amplitude * np.sin(2 * np.pi * FREQ * time + np.radians(phase_deg))
    for order, share in harmonics:
        value += share * amplitude * np.sin(2 * np.pi * order * FREQ * time)
    return time, value


# PHASE AND GAIN

def test_allpass_lag_at_wc_equal_gm_is_90():
    wc = 2 * np.pi * FREQ * 40e-12
    assert measure.lag_deg(allpass(wc)) == pytest.approx(90.0, abs=1e-9)


def test_lag_is_two_atan():
    gm = 138e-6
    expected = 2 * np.degrees(np.arctan(2 * np.pi * FREQ * 40e-12 / gm))
    assert measure.lag_deg(allpass(gm)) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(122.4, abs=0.1)


def test_lag_beyond_180_stays_positive():
    assert measure.lag_deg(np.exp(-1j * np.radians(190))) == pytest.approx(190.0)


def test_window_whole_partial_and_none():
    assert measure.window_deg([124.0, 56.0]) == 20.0
    assert measure.window_deg([56.0, 124.0]) == 20.0
    assert measure.window_deg([95.0, 60.0]) == pytest.approx(15.0)
    assert measure.window_deg([60.0, 95.0]) == pytest.approx(15.0)
    assert measure.window_deg([101.0, 130.0]) == 0.0


def test_step_picks_largest_in_either_order():
    assert measure.step_max_deg([10.0, 12.0, 15.5, 16.0]) == pytest.approx(3.5)
    assert measure.step_max_deg([16.0, 15.5, 12.0, 10.0]) == pytest.approx(3.5)


def test_gain_error_takes_largest_magnitude_of_either_sign():
    loud, quiet = 10 ** (0.3 / 20), 10 ** (-0.5 / 20)
    assert measure.gain_err_db([loud, quiet]) == pytest.approx(0.5)
    assert measure.gain_err_db([quiet, loud]) == pytest.approx(0.5)
    assert measure.gain_err_db([2.0]) == pytest.approx(6.0206, abs=1e-3)


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.lag_deg([np.nan])
    with pytest.raises(MeasureError):
        measure.window_deg([])
    with pytest.raises(MeasureError):
        measure.step_max_deg([90.0])


# PERIODIC SIGNALS

def test_sine_fit_amplitude_and_phase():
    time, value = record(0.1, 30.0)
    amplitude, phase, mean = measure.sine_fit(time, value, FREQ, 1e-6, 4)
    assert amplitude == pytest.approx(0.1, rel=1e-4)
    assert phase == pytest.approx(30.0, abs=1e-3)
    assert mean == pytest.approx(1.6, abs=1e-9)


def test_lag_of_sign_and_gain():
    time, source = record(0.1, 0.0)
    _, out = record(0.05, -90.0)
    lag, gain = measure.lag_of(time, out, source, FREQ, 1e-6, 3)
    assert lag == pytest.approx(90.0, abs=1e-3)
    assert gain == pytest.approx(0.5, rel=1e-6)
    lag, _ = measure.lag_of(time, source, out, FREQ, 1e-6, 3)
    assert lag == pytest.approx(270.0, abs=1e-3)


def test_thd_of_known_harmonics():
    time, value = record(0.1, 0.0, harmonics=[(2, 0.003), (3, 0.004)])
    assert measure.thd_db(time, value, FREQ, 1e-6, 4) == pytest.approx(20 * np.log10(0.005), abs=0.01)


def test_thd_of_pure_sine_is_low():
    time, value = record(0.1, 17.0)
    assert measure.thd_db(time, value, FREQ, 1e-6, 4) < -100


def test_short_record_fails():
    time, value = record(0.1, 0.0, periods=2)
    with pytest.raises(MeasureError):
        measure.thd_db(time, value, FREQ, 1e-6, 4)


def test_mean_power():
    time = np.linspace(0, 4e-6, 4001)
    volts = np.full_like(time, 3.3)
    amps = 1e-4 + 5e-5 * np.sin(2 * np.pi * FREQ * time)
    assert measure.mean_power(time, volts, amps, FREQ, 0.0, 3) == pytest.approx(3.3e-4, rel=1e-4)


def test_settle_time_of_a_decaying_step():
    tau = 0.5e-6
    time = np.linspace(0, 12e-6, 24001)
    source = 0.1 * np.sin(2 * np.pi * FREQ * time)
    out = 0.1 * (1 - np.exp(-time / tau)) * np.sin(2 * np.pi * FREQ * time - np.pi / 2)
    settled, lag, gain = measure.settle_time(time, out, source, FREQ, 0.0)
    # the envelope is within 0.2 dB of final from tau * ln(1 / (1 - 10**(-0.01))) = 1.89 us, and a one-period
    # fit reads it at the window's centre: the window centred on 1.875 us fails, the one on 2.0 us holds
    assert settled == pytest.approx(1.89e-6, abs=0.125e-6)
    assert lag == pytest.approx(90.0, abs=0.01)
    assert gain == pytest.approx(1.0, rel=1e-3)


def test_settle_time_resolves_an_eighth_of_a_period():
    # the output is inverted until 2.375 us: the window from 2.25 us still holds an eighth of the wrong sign,
    # the one from 2.375 us holds, and its centre is half a period after the change
    time = np.linspace(0, 12e-6, 48001)
    source = np.sin(2 * np.pi * FREQ * time)
    out = np.where(time < 2.375e-6, -1.0, 1.0) * np.sin(2 * np.pi * FREQ * time - np.pi / 2)
    settled, lag, _ = measure.settle_time(time, out, source, FREQ, 0.0)
    assert settled == pytest.approx(2.875e-6)
    assert lag == pytest.approx(90.0, abs=0.01)
    assert measure.settle_time(time, out, source, FREQ, 0.0, steps=1)[0] == pytest.approx(3.5e-6)


def test_settle_time_unsettled_record_fails():
    time = np.linspace(0, 4e-6, 8001)
    source = np.sin(2 * np.pi * FREQ * time)
    out = time * 1e6 * source
    with pytest.raises(MeasureError):
        measure.settle_time(time, out, source, FREQ, 0.0)


# NOISE

def test_white_noise_integrates_to_root_bandwidth():
    freq = np.geomspace(1e4, 1e8, 200)
    density = np.full_like(freq, 10e-9)
    rms = measure.integrated_rms(freq, density, 1e5, 1e7)
    assert rms == pytest.approx(10e-9 * np.sqrt(1e7 - 1e5), rel=1e-3)


def test_noise_band_outside_record_fails():
    freq = np.geomspace(1e5, 1e6, 20)
    with pytest.raises(MeasureError):
        measure.integrated_rms(freq, np.ones_like(freq), 1e5, 1e7)


def test_dynamic_range():
    assert measure.dynamic_range_db(0.1, 0.1 / np.sqrt(2) / 1000) == pytest.approx(60.0)


# LOOPS

def injections(gain, z_in, z_out):
    """Both ratios for a loop: amplifier -gain*v(y) through z_out into x, y loaded by z_in."""
    current = -1.0 / (z_out + z_in * (1 + gain))
    v_y = current * z_in
    voltage_ratio = -(v_y + 1.0) / v_y
    v_node = 1.0 / ((1 + gain) / z_out + 1.0 / z_in)
    into_load = v_node / z_in
    return voltage_ratio, (1.0 - into_load) / into_load


def test_double_injection_recovers_loop_gain_with_loaded_break():
    freq = np.geomspace(1e3, 1e9, 400)
    s = 2j * np.pi * freq
    gain = 1e3 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 2e8)))
    z_in = 1.0 / (s * 1e-12)
    z_out = 5e3 + 0 * s
    expected = gain * z_in / (z_in + z_out)
    loop = measure.double_injection(*injections(gain, z_in, z_out))
    assert np.allclose(loop, expected, rtol=1e-9)
    # the voltage injection alone reads high where the break is loaded
    assert not np.allclose(injections(gain, z_in, z_out)[0], expected, rtol=1e-2)


def test_margin_of_two_pole_loop():
    freq = np.geomspace(1e3, 1e10, 4000)
    s = 2j * np.pi * freq
    loop = 1e4 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e8)))
    margin, crossing, count = measure.worst_margin(freq, loop)
    # unity near 78.6 MHz: margin 180 - 90 - atan(0.786) = 51.8 degrees
    assert crossing == pytest.approx(78.6e6, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)
    assert count == 1


def test_margin_takes_the_worst_of_several_crossings():
    freq = np.geomspace(1e3, 1e10, 20000)
    s = 2j * np.pi * freq
    wn, zeta = 2 * np.pi * 300e6, 0.03
    resonance = wn ** 2 / (s ** 2 + 2 * zeta * wn * s + wn ** 2)
    loop = 2 * np.pi * 40e6 / s * resonance
    crossings = measure.phase_margins(freq, loop)
    assert len(crossings) == 3
    margin, first, _ = measure.worst_margin(freq, loop)
    assert first == pytest.approx(crossings[0][0])
    assert margin == min(m for _, m in crossings)
    assert margin < 10


def test_loop_below_unity_fails():
    freq = np.geomspace(1e3, 1e9, 100)
    with pytest.raises(MeasureError):
        measure.worst_margin(freq, np.full(freq.shape, 0.5 + 0j))
