"""Figures of the benches: phase, gain, distortion, noise, settling and loop margins.

Every function takes plain arrays and raises on input that can't give a figure, so a bench never
prints a value that a failed simulation left behind.
"""

import numpy as np


class MeasureError(ValueError):
    """Input that can't give the figure asked for."""


def _finite(*arrays):
    for array in arrays:
        array = np.asarray(array)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasureError("empty or non-finite input")


# PHASE AND GAIN

def lag_deg(response):
    """Phase lag in degrees, 0 to 360, of complex responses (output over source)."""
    _finite(np.real(response), np.imag(response))
    return np.mod(-np.degrees(np.angle(response)), 360.0)


def window_deg(lags, low=80.0, high=100.0):
    """Degrees of the window [low, high] that the span of the lags covers."""
    _finite(lags)
    return float(max(0.0, min(high, np.max(lags)) - max(low, np.min(lags))))


def step_max_deg(lags):
    """Largest change between adjacent codes, lags given in code order."""
    _finite(lags)
    if len(lags) < 2:
        raise MeasureError("need two codes or more")
    return float(np.max(np.abs(np.diff(lags))))


def gain_err_db(response):
    """Largest |gain| in dB over the codes."""
    magnitude = np.abs(np.asarray(response))
    _finite(magnitude)
    if np.any(magnitude == 0):
        raise MeasureError("zero response")
    return float(np.max(np.abs(20 * np.log10(magnitude))))


# PERIODIC SIGNALS

def resample(time, value, freq, start, periods, points=256):
    """Whole periods from START on a uniform grid of POINTS a period (linear interpolation)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    _finite(time, value)
    stop = start + periods / freq
    if periods < 1 or time[0] > start + 1e-15 or time[-1] < stop - 1e-12 * stop:
        raise MeasureError(f"record {time[0]:.3g}..{time[-1]:.3g} s does not hold {periods} periods from {start:.3g} s")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    grid = start + np.arange(periods * points) / (points * freq)
    return grid, np.interp(grid, time, value)


def sine_fit(time, value, freq, start, periods):
    """Amplitude, phase (degrees, of a sine) and mean of the fundamental over whole periods."""
    grid, samples = resample(time, value, freq, start, periods)
    basis = np.column_stack([np.sin(2 * np.pi * freq * grid), np.cos(2 * np.pi * freq * grid), np.ones_like(grid)])
    (a, b, mean), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(a, b)), float(np.degrees(np.arctan2(b, a))), float(mean)


def lag_of(time, out, source, freq, start, periods):
    """Lag of OUT behind SOURCE at FREQ, degrees 0 to 360, and the gain, from one record."""
    out_amp, out_phase, _ = sine_fit(time, out, freq, start, periods)
    src_amp, src_phase, _ = sine_fit(time, source, freq, start, periods)
    if src_amp <= 0:
        raise MeasureError("source has no fundamental")
    return float(np.mod(src_phase - out_phase, 360.0)), out_amp / src_amp


def thd_db(time, value, freq, start, periods, harmonics=range(2, 10)):
    """Total harmonic distortion in dB from an FFT of whole periods."""
    _, samples = resample(time, value, freq, start, periods)
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    bins = [k * periods for k in harmonics]
    if bins[-1] >= len(spectrum):
        raise MeasureError("too few points a period for the harmonics asked")
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return float(20 * np.log10(np.sqrt(np.sum(spectrum[bins] ** 2)) / fundamental))


def mean_power(time, volts, amps, freq, start, periods):
    """Mean of volts * amps over whole periods."""
    _, v = resample(time, volts, freq, start, periods)
    _, i = resample(time, amps, freq, start, periods)
    return float(np.mean(v * i))


def settle_time(time, out, source, freq, start, final_periods=2, phase_tol=2.0, gain_tol_db=0.2, steps=8):
    """Time from START until one-period fits of lag and gain stay within the tolerances of their final values.

    The final values come from the last FINAL_PERIODS whole periods. The one-period window steps back from the
    end of the record by 1/STEPS of a period, so the time resolves to that step. A one-period fit reads the
    envelope at its window's centre, so the time is the centre of the first window from which every later
    window holds: its start would read a slow envelope half a period early, and its end half a period late.
    """
    time = np.asarray(time, float)
    count = int(np.floor((time[-1] - start) * freq + 1e-9))
    if count < final_periods + 1:
        raise MeasureError("record too short after the start")
    end = start + (count - final_periods) / freq
    final_lag, final_gain = lag_of(time, out, source, freq, end, final_periods)
    settled = None
    for index in range(steps * (count - 1), -1, -1):
        lag, gain = lag_of(time, out, source, freq, start + index / (steps * freq), 1)
        error = (lag - final_lag + 180.0) % 360.0 - 180.0
        if abs(error) > phase_tol or abs(20 * np.log10(gain / final_gain)) > gain_tol_db:
            break
        settled = index
    if settled is None:
        raise MeasureError("not settled even in the last period")
    return settled / (steps * freq) + 0.5 / freq, final_lag, final_gain


# NOISE

def integrated_rms(freq, density, low, high):
    """RMS of a noise density (per root hertz) integrated from LOW to HIGH."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    _finite(freq, density)
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"noise record {freq[0]:.3g}..{freq[-1]:.3g} Hz misses {low:.3g}..{high:.3g} Hz")
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid)))


def dynamic_range_db(peak, rms):
    """Dynamic range of a sine of PEAK over a noise of RMS."""
    if rms <= 0 or peak <= 0:
        raise MeasureError("peak and noise must be positive")
    return float(20 * np.log10(peak / np.sqrt(2) / rms))


# LOOPS

def double_injection(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's two injections at one break.

    voltage_ratio is -v(x)/v(y) with a series voltage between the driving side x and the loaded side y;
    current_ratio is i(driver)/i(load), the split of a current injected at the break between the driving
    side and the loaded side. T is positive at low frequency for a negative-feedback loop.
    """
    tv, ti = np.asarray(voltage_ratio, complex), np.asarray(current_ratio, complex)
    _finite(tv.real, tv.imag, ti.real, ti.imag)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margins(freq, loop):
    """(frequency, margin in degrees) at every unity-gain crossing of a loop gain, in frequency order."""
    freq, loop = np.asarray(freq, float), np.asarray(loop, complex)
    _finite(freq, loop.real, loop.imag)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below unity at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    crossings = []
    for k in np.nonzero(np.diff(np.sign(np.log(magnitude))))[0]:
        a, b = np.log(magnitude[k]), np.log(magnitude[k + 1])
        share = a / (a - b)
        cross = np.exp(np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k])))
        crossings.append((float(cross), float(180.0 + phase[k] + share * (phase[k + 1] - phase[k]))))
    if not crossings:
        raise MeasureError("loop gain never crosses unity in the record")
    return crossings


def worst_margin(freq, loop):
    """The smallest margin over every unity-gain crossing, the first crossing's frequency, and the count."""
    crossings = phase_margins(freq, loop)
    return min(margin for _, margin in crossings), crossings[0][0], len(crossings)
