"""Post scripts of the benches: `python3 -m hakea.posts BENCH` reads the run folder and prints the figures."""

import sys

import numpy as np

from hakea import bench, measure

CODES = 64
CARRIER = 1e6
PEAK = 0.1
OFFSETS = ("-0.05", "0.05")
BITS = 6
RAIL = 0.1  # share of VDD within which a latched line must sit at its rail


def require_code(case, code, lines, supply):
    """Fails unless every sample of the macro's latched lines sits at a rail and spells CODE.

    LINES holds d0..d5, one row a bit, then any line that must be high (run).
    """
    lines = np.atleast_2d(np.asarray(lines, float))
    high = lines > (1 - RAIL) * supply
    if not np.all(high | (lines < RAIL * supply)):
        raise bench.BenchError(f"{case}: a latched line sits between the rails at code {code}")
    if not np.all(high[BITS:]):
        raise bench.BenchError(f"{case}: the macro is powered down at code {code}")
    held = sum(high[bit].astype(int) << bit for bit in range(BITS))
    if np.any(held != code):
        raise bench.BenchError(f"{case}: the macro holds code {held[held != code][0]} where code {code} is analysed")


def phase(folder):
    data = bench.table(folder, "phase_codes.txt", 3, rows=CODES)
    levels = bench.table(folder, "phase_bits.txt", 24, rows=CODES)[:, 1::3]
    for code in range(CODES):
        require_code("phase_bits.txt", code, levels[code, :-1, None], levels[code, -1])
    response = data[:, 1] + 1j * data[:, 2]
    lags = measure.lag_deg(response)
    gains = 20 * np.log10(np.abs(response))
    bench.save_parts(folder, "phase_codes.csv", "code,lag_deg,gain_db", np.column_stack([np.arange(CODES), lags, gains]))
    bench.emit("lag_min_deg", np.min(lags))
    bench.emit("lag_max_deg", np.max(lags))
    bench.emit("step_max_deg", measure.step_max_deg(lags))
    bench.emit("gain_err_db", measure.gain_err_db(response))


def function(folder):
    windows, powers, offsets, rows = [], [], [], []
    for offset in OFFSETS:
        lags = []
        for code in (0, 63):
            time, (src, out, pin, vdd, idd, vddd, iddd) = bench.traces(folder, f"function_{code}_{offset}.txt", 7)
            start = time[-1] - 2 / CARRIER
            lag, gain = measure.lag_of(time, out, src, CARRIER, start, 2)
            power = measure.mean_power(time, vdd, -idd, CARRIER, start, 2) + measure.mean_power(time, vddd, -iddd, CARRIER, start, 2)
            error = measure.sine_fit(time, out, CARRIER, start, 2)[2] - measure.sine_fit(time, pin, CARRIER, start, 2)[2]
            lags.append(lag)
            powers.append(power)
            offsets.append(abs(error))
            rows.append((float(offset), code, lag, 20 * np.log10(gain), power * 1e3, error * 1e3))
        windows.append(measure.window_deg(lags))
    bench.save_parts(folder, "function_cases.csv", "in_offset_v,code,lag_deg,gain_db,power_mw,out_dc_err_mv", rows)
    bench.emit("window_deg", min(windows))
    bench.emit("p_on_mw", max(powers) * 1e3)
    bench.emit("out_dc_err_mv", max(offsets) * 1e3)


THD_FIRST, THD_STEP = 4e-6, 3e-6
THD_PEAK = 0.1  # least carrier at IN


def thd_window(code):
    """Start of the analysed period of CODE in the thd bench's counting transient: the last of its step."""
    return THD_FIRST - 1 / CARRIER if code == 0 else THD_FIRST + code * THD_STEP - 1 / CARRIER


def analysed_period(case, code, time, pin, out, bits, vdd, start, inside):
    """IN's carrier in mV peak and OUT's THD over the period from START, once the latched bits hold CODE
    INSIDE it and IN carries at least THD_PEAK."""
    require_code(case, code, [bit[inside] for bit in bits], np.min(vdd[inside]))
    peak = measure.sine_fit(time, pin, CARRIER, start, 1)[0]
    if peak < THD_PEAK:
        raise bench.BenchError(f"{case}: {peak * 1e3:.1f} mV peak at IN for code {code}, under {THD_PEAK * 1e3:.0f} mV")
    return peak * 1e3, measure.thd_db(time, out, CARRIER, start, 1)


def thd(folder):
    rows = []
    for offset in OFFSETS:
        time, (pin, out, *bits, vdd) = bench.traces(folder, f"thd_{offset}.txt", 3 + BITS)
        for code in range(CODES):
            start = thd_window(code)
            inside = (time >= start) & (time < start + 1 / CARRIER - 5e-9)
            if not np.any(inside):
                raise bench.BenchError(f"thd_{offset}.txt: no samples where code {code} is analysed")
            rows.append((float(offset), code,
                         *analysed_period(f"thd_{offset}.txt", code, time, pin, out, bits, vdd, start, inside)))
    bench.save_parts(folder, "thd_codes.csv", "in_offset_v,code,in_peak_mv,thd_db", rows)
    bench.emit("thd_max_db", max(row[3] for row in rows))
    bench.emit("thd_in_peak_min_mv", min(row[2] for row in rows))


def thd_short(folder):
    """THD at code 0 over the fourth period after the start, at both IN levels."""
    rows = []
    for offset in OFFSETS:
        time, (pin, out, *bits, vdd) = bench.traces(folder, f"thd_short_{offset}.txt", 3 + BITS)
        start = 3 / CARRIER
        inside = time >= start
        rows.append((float(offset),
                     *analysed_period(f"thd_short_{offset}.txt", 0, time, pin, out, bits, vdd, start, inside)))
    bench.save_parts(folder, "thd_short_cases.csv", "in_offset_v,in_peak_mv,thd_db", rows)
    bench.emit("thd_max_db", max(row[2] for row in rows))
    bench.emit("in_peak_min_mv", min(row[1] for row in rows))


def noise(folder):
    levels = bench.table(folder, "noise_bits.txt", 16, rows=CODES)[:, 1::2]
    for code in range(CODES):
        require_code("noise_bits.txt", code, levels[code, :-1, None], levels[code, -1])
    data = bench.table(folder, "noise_codes.txt", 2)
    if len(data) % CODES:
        raise bench.BenchError(f"noise_codes.txt: {len(data)} rows do not split into {CODES} codes")
    rows = []
    for code, block in enumerate(np.split(data, CODES)):
        rms = measure.integrated_rms(block[:, 0], block[:, 1], 1e5, 1e7)
        rows.append((code, rms * 1e6, measure.dynamic_range_db(PEAK, rms)))
    bench.save_parts(folder, "noise_codes.csv", "code,noise_uv_rms,dr_db", rows)
    bench.emit("dr_min_db", min(row[2] for row in rows))
    bench.emit("noise_max_uv", max(row[1] for row in rows))


def pd(folder):
    currents, errors, rows = [], [], []
    for case, latch in (("pd_en_low", 0), ("pd_vddd_off_1", 1), ("pd_vddd_off_0", 0)):
        time, (out, vref, vdd, idd, vddd, iddd, enable, en_raw) = bench.traces(folder, f"{case}.txt", 8)
        late = time >= time[-1] - 2e-6
        if np.max(enable[late]) > 0.1 * np.max(vdd):
            raise bench.BenchError(f"{case}: the macro is not powered down (enable at {np.max(enable[late]):.3g} V)")
        if (np.min(en_raw[late]) > 0.5 * np.max(vdd)) != bool(latch):
            raise bench.BenchError(f"{case}: the EN latch is not in the state that the case needs")
        start = time[-1] - 1 / CARRIER
        _, amps = measure.resample(time, -idd - iddd, CARRIER, start, 1)
        current = float(np.mean(amps))
        error = float(np.max(np.abs(out[late] - vref[late])))
        currents.append(current)
        errors.append(error)
        rows.append((len(rows), current * 1e6, error * 1e3))
    bench.save_parts(folder, "pd_cases.csv", "case,i_pd_ua,out_err_mv", rows)
    bench.emit("i_pd_ua", max(currents) * 1e6)
    bench.emit("out_err_mv", max(errors) * 1e3)


def wakeup(folder):
    times = []
    for code in (0, 63):
        time, (src, out, enable) = bench.traces(folder, f"wakeup_{code}.txt", 3)
        high = enable > 0.5 * np.max(enable)
        rises = np.nonzero(~high[:-1] & high[1:])[0]
        if len(rises) != 1 or not np.any(~high[:rises[0] + 1]):
            raise bench.BenchError(f"wakeup_{code}.txt: EN does not rise once from power-down")
        settled, _, _ = measure.settle_time(time, out, src, CARRIER, float(time[rises[0] + 1]))
        times.append(settled)
    bench.emit("t_wake_us", max(times) * 1e6)


def injections(folder, name, blocks=1, probe_resistor=True):
    """Worst margins of one probe's loop, one block of rows a case.

    NAME_voltage.txt holds v(x) and v(y) of the voltage run; NAME_current.txt the current that the current
    run sends into the loaded side (of a unit injection). With PROBE_RESISTOR the one volt is injected as a
    current across a probe resistor between x and y, the Norton form of a source in series with it, so the
    break lies between that source and the resistor: the loaded side is the source's inner node, v(x) plus
    the one volt, and the resistor and the gate behind it stay in the loop as they are in the current run.
    Without it, y is the far side of a plain series source.
    """
    voltage = bench.table(folder, f"{name}_voltage.txt", 6)
    current = bench.table(folder, f"{name}_current.txt", 3)
    if len(voltage) != len(current) or len(voltage) % blocks or not np.array_equal(voltage[:, 0], current[:, 0]):
        raise bench.BenchError(f"{name}: the probe's two runs do not match")
    cases = []
    for run_v, run_i in zip(np.split(voltage, blocks), np.split(current, blocks)):
        driving, far = run_v[:, 1] + 1j * run_v[:, 2], run_v[:, 4] + 1j * run_v[:, 5]
        # The probe must have injected one volt: a probe resistor other than the bench's copy would scale
        # the injection and the current split alike. At the lowest frequency no current flows into the
        # gate, so all of the volt stands between x and y.
        drop = driving[0] - far[0]
        if abs(abs(drop) - 1.0) > 0.02:
            raise bench.BenchError(f"{name}: the probe injected {abs(drop):.3g} V, not 1 V")
        loaded = driving - np.sign(drop.real) if probe_resistor else far
        into_load = run_i[:, 1] + 1j * run_i[:, 2]
        loop = measure.double_injection(-driving / loaded, (1.0 - into_load) / into_load)
        cases.append(measure.worst_margin(run_v[:, 0], loop))
    return cases


def loop(folder):
    ota = injections(folder, "ota", CODES, probe_resistor=False)
    bench.save_parts(folder, "loop_ota_codes.csv", "code,pm_deg,ugf_hz,crossings",
                     [(code, *case) for code, case in enumerate(ota)])
    bench.emit("ota_pm_deg", min(case[0] for case in ota))
    bench.emit("ota_ugf_min_mhz", min(case[1] for case in ota) / 1e6)
    bench.emit("ota_ugf_max_mhz", max(case[1] for case in ota) / 1e6)

    currents = bench.table(folder, "ccii_dc.txt", 2, rows=3)[:, 1]
    rest, source, sink = currents
    if source <= 0 or sink >= 0 or abs(rest) > 0.1 * min(source, -sink):
        raise bench.BenchError(f"ccii_dc.txt: R1 carries {rest * 1e6:.3g} uA at rest, {source * 1e6:.3g} uA sourcing"
                               f" and {sink * 1e6:.3g} uA sinking")
    ccii = injections(folder, "ccii", 3)
    bench.save_parts(folder, "loop_ccii_cases.csv", "r1_current_ua,pm_deg,ugf_hz,crossings",
                     [(current * 1e6, *case) for current, case in zip(currents, ccii)])
    bench.emit("ccii_source_ua", source * 1e6)
    bench.emit("ccii_sink_ua", -sink * 1e6)
    for name, case in zip(("rest", "source", "sink"), ccii):
        bench.emit(f"ccii_{name}_pm_deg", case[0])
    bench.emit("ccii_ugf_mhz", ccii[0][1] / 1e6)
    bench.emit("ccii_crossings", max(case[2] for case in ccii))
    bench.emit("ccii_pm_deg", min(case[0] for case in ccii))

    margins = {}
    for name in ("outer", "inner"):
        margins[name], ugf, count = injections(folder, name)[0]
        bench.emit(f"{name}_ugf_mhz", ugf / 1e6)
        bench.emit(f"{name}_crossings", count)
    bench.emit("buf_outer_pm_deg", margins["outer"])
    bench.emit("buf_inner_pm_deg", margins["inner"])
    bench.emit("buf_pm_deg", min(margins["outer"], margins["inner"]))


def block(folder):
    """A block bench prints its own figures: its post only refuses a run that the checks of main refuse."""


BENCHES = {"block": block, "thd_short": thd_short, "phase": phase, "function": function, "thd": thd, "noise": noise, "pd": pd, "wakeup": wakeup, "loop": loop}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m hakea.posts {{{','.join(BENCHES)}}}")
    name = sys.argv[1]
    bench.main(BENCHES[name], ("sg13_hv_nmos", "sg13_hv_pmos") if name == "block" else bench.KIT_DEVICES)
