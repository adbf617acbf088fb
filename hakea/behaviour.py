import csv
import re
import sys
from pathlib import Path

import numpy as np

from hakea import bench, measure, posts

CARRIER = 1e6
PERIOD = 1 / CARRIER
CODES = (0, 63)
STEPS = ((0, 1), (62, 63), (31, 32))
PEAK, PEAK_OVER = 0.1, 0.3
OVERLOAD_START, OVERLOAD_END = 4e-6, 8e-6
AMPLITUDE_TOL = 0.02  # share of the set amplitude within which the bench's carrier must be
STEADY_TOL = 0.25  # degrees between the two periods before an event, so the run started steady
FINE_PHASE, FINE_GAIN = 0.2, 0.02  # a tenth of the settling tolerances, for steps near 2 degrees
SWITCH_GUARD = 50e-9  # bit lines are between the rails for a few ns around a code change
HOLD_WINDOW = 2e-6  # powered-down OUT is read over the last 2 us before the macro comes back
CORNERS = ("tt", "ss_hot", "ff_cold")


# MEASUREMENTS

def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def settle_periods(time, out, source, start, phase_tol=2.0, gain_tol_db=0.2):
    """Periods from START until OUT stays within the tolerances of its final lag and gain."""
    seconds, lag, gain = measure.settle_time(time, out, source, CARRIER, start, phase_tol=phase_tol,
                                             gain_tol_db=gain_tol_db)
    return seconds * CARRIER, lag, gain


def steady_before(case, time, out, source, event):
    """Lag and gain over the period before EVENT; fails unless the period ahead of it agrees."""
    lag, gain = measure.lag_of(time, out, source, CARRIER, event - PERIOD, 1)
    earlier, _ = measure.lag_of(time, out, source, CARRIER, event - 2 * PERIOD, 1)
    if abs(wrapped(lag - earlier)) > STEADY_TOL:
        raise bench.BenchError(f"{case}: OUT is not steady before the event ({earlier:.3g} then {lag:.3g} deg)")
    return lag, gain


def edges(signal, level):
    """Sample indices where SIGNAL crosses LEVEL downwards and upwards."""
    high = np.asarray(signal) > level
    return np.nonzero(high[:-1] & ~high[1:])[0] + 1, np.nonzero(~high[:-1] & high[1:])[0] + 1


def one_dip(case, time, signal, level):
    """Times at which SIGNAL falls below LEVEL once and comes back once."""
    falls, rises = edges(signal, level)
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise bench.BenchError(f"{case}: {len(falls)} falls and {len(rises)} rises where one dip is expected")
    return float(time[falls[0]]), float(time[rises[0]])


def held_mv(case, time, out, vref, release):
    """Largest |OUT - VREF| over the hold window before RELEASE."""
    inside = (time >= release - HOLD_WINDOW) & (time < release)
    if not np.any(inside) or time[0] > release - HOLD_WINDOW:
        raise bench.BenchError(f"{case}: the record does not hold {HOLD_WINDOW * 1e6:.3g} us of power-down")
    return float(np.max(np.abs(out[inside] - vref[inside]))) * 1e3


def latched_code(bits, supply):
    """The code that the macro's bit lines spell at each sample, by the mid-supply threshold."""
    return sum((np.asarray(bits[bit]) > supply / 2).astype(int) << bit for bit in range(posts.BITS))


def check_amplitude(case, time, source, start, peak):
    amplitude = measure.sine_fit(time, source, CARRIER, start, 1)[0]
    if abs(amplitude - peak) > AMPLITUDE_TOL * peak:
        raise bench.BenchError(f"{case}: the carrier is {amplitude * 1e3:.3g} mV peak from {start * 1e6:.3g} us,"
                               f" not {peak * 1e3:.3g} mV")


# CODE STEP

def code_step_case(time, source, out, bits, supply, first, second):
    case = f"code_step_{first}.txt"
    code = latched_code(bits, supply)
    moved = np.nonzero(code != first)[0]
    if code[0] != first or not len(moved):
        raise bench.BenchError(f"{case}: the macro does not start at code {first} and leave it")
    step = float(time[moved[0]])
    before = time < step - SWITCH_GUARD
    after = time > step + SWITCH_GUARD
    posts.require_code(case, first, [bit[before] for bit in bits], supply)
    posts.require_code(case, second, [bit[after] for bit in bits], supply)
    lag_before, gain_before = steady_before(case, time, out, source, step)
    settle, lag, gain = settle_periods(time, out, source, step)
    fine, _, _ = settle_periods(time, out, source, step, FINE_PHASE, FINE_GAIN)
    return {"lag_before": lag_before, "lag": lag, "gain_db": 20 * np.log10(gain),
            "lag_step": wrapped(lag - lag_before), "gain_step_db": 20 * np.log10(gain / gain_before),
            "settle": settle, "settle_fine": fine}


def code_step(folder):
    rows, figures = [], []
    for first, second in STEPS:
        time, (source, out, *bits, vdd) = bench.traces(folder, f"code_step_{first}.txt", 3 + posts.BITS)
        result = code_step_case(time, source, out, bits, float(np.min(vdd)), first, second)
        rows.append((first, second, result["lag_before"], result["lag"], result["lag_step"], result["gain_db"],
                     result["gain_step_db"], result["settle"], result["settle_fine"]))
        figures += [(f"settle_{first}_{second}_periods", result["settle"]),
                    (f"settle_fine_{first}_{second}_periods", result["settle_fine"]),
                    (f"lag_step_{first}_{second}_deg", result["lag_step"])]
    bench.save_parts(folder, "code_step_cases.csv", "code_from,code_to,lag_before_deg,lag_after_deg,lag_step_deg,"
                     "gain_db,gain_step_db,settle_periods,settle_fine_periods", rows)
    for name, value in figures:
        bench.emit(name, value)


# INPUT OVERLOAD

def overload_case(time, source, out, code):
    case = f"overload_{code}.txt"
    check_amplitude(case, time, source, OVERLOAD_START - PERIOD, PEAK)
    check_amplitude(case, time, source, OVERLOAD_END - PERIOD, PEAK_OVER)
    check_amplitude(case, time, source, OVERLOAD_END, PEAK)
    lag_before, gain_before = steady_before(case, time, out, source, OVERLOAD_START)
    lag_over, gain_over = measure.lag_of(time, out, source, CARRIER, OVERLOAD_END - PERIOD, 1)
    recovery, lag, gain = settle_periods(time, out, source, OVERLOAD_END)
    return {"lag_before": lag_before, "lag_over": lag_over, "gain_over_db": 20 * np.log10(gain_over / gain_before),
            "lag": lag, "recovery": recovery, "lag_shift": wrapped(lag - lag_before),
            "gain_shift_db": 20 * np.log10(gain / gain_before)}


def overload(folder):
    rows, figures = [], []
    for code in CODES:
        time, (source, out) = bench.traces(folder, f"overload_{code}.txt", 2)
        result = overload_case(time, source, out, code)
        rows.append((code, result["lag_before"], result["lag_over"], result["gain_over_db"], result["lag"],
                     result["gain_shift_db"], result["recovery"]))
        figures += [(f"recovery_{code}_periods", result["recovery"]),
                    (f"lag_shift_{code}_deg", result["lag_shift"]),
                    (f"gain_shift_{code}_db", result["gain_shift_db"])]
    bench.save_parts(folder, "overload_cases.csv", "code,lag_before_deg,lag_over_deg,gain_over_db,lag_after_deg,"
                     "gain_shift_db,recovery_periods", rows)
    for name, value in figures:
        bench.emit(name, value)


# EN AND VDDD CYCLED

def cycle_case(case, time, source, out, vref, fall, rise):
    """OUT held while powered down, then the periods from RISE until OUT settles, and the lag it settles to."""
    lag_before, gain_before = steady_before(case, time, out, source, fall)
    held = held_mv(case, time, out, vref, rise)
    settle, lag, gain = settle_periods(time, out, source, rise)
    return {"held": held, "settle": settle, "lag_before": lag_before, "lag": lag,
            "lag_shift": wrapped(lag - lag_before), "gain_shift_db": 20 * np.log10(gain / gain_before)}


def en_toggle_case(time, source, out, vref, enable, code):
    case = f"en_toggle_{code}.txt"
    fall, rise = one_dip(case, time, enable, 0.5 * np.max(enable))
    return cycle_case(case, time, source, out, vref, fall, rise)


def vddd_cycle_case(time, source, out, vref, vddd, run, code):
    case = f"vddd_cycle_{code}.txt"
    fall, rise = one_dip(case, time, vddd, 0.5 * np.max(vddd))
    supply = 2 * float(np.mean(vref))
    off = (time > fall + 0.1 * (rise - fall)) & (time < rise)
    if np.max(run[off]) > posts.RAIL * supply:
        raise bench.BenchError(f"{case}: the macro runs while VDDD is absent")
    if np.min(run[time > time[-1] - 2 * PERIOD]) < (1 - posts.RAIL) * supply:
        raise bench.BenchError(f"{case}: the macro does not run again once VDDD is back")
    return cycle_case(case, time, source, out, vref, fall, rise)


def cycle_figures(folder, bench_name, results):
    rows = [(code, r["held"], r["settle"], r["lag_before"], r["lag"], r["gain_shift_db"]) for code, r in zip(CODES, results)]
    bench.save_parts(folder, f"{bench_name}_cases.csv", "code,out_held_mv,settle_periods,lag_before_deg,"
                     "lag_after_deg,gain_shift_db", rows)
    for code, result in zip(CODES, results):
        bench.emit(f"held_{code}_mv", result["held"])
        bench.emit(f"settle_{code}_periods", result["settle"])
        bench.emit(f"lag_shift_{code}_deg", result["lag_shift"])


def en_toggle(folder):
    results = []
    for code in CODES:
        time, (source, out, vref, enable) = bench.traces(folder, f"en_toggle_{code}.txt", 4)
        results.append(en_toggle_case(time, source, out, vref, enable, code))
    cycle_figures(folder, "en_toggle", results)


def vddd_cycle(folder):
    results = []
    for code in CODES:
        time, (source, out, vref, vddd, run) = bench.traces(folder, f"vddd_cycle_{code}.txt", 5)
        results.append(vddd_cycle_case(time, source, out, vref, vddd, run, code))
    cycle_figures(folder, "vddd_cycle", results)


# SUMMARY
# Each printed figure with its case, unit and bound. The settling bounds are the specification's wake-up
# (5 us at 1 MHz, 2 degrees and 0.2 dB), the lag step is its adjacent-code step and the hold its
# power-down output; a signed figure is judged by its magnitude.

def figure_table():
    table = []
    for first, second in STEPS:
        case = f"code_step {first} to {second}"
        table += [("code_step", case, "settle", f"settle_{first}_{second}_periods", "periods", 5.0),
                  ("code_step", case, "settle_fine", f"settle_fine_{first}_{second}_periods", "periods", 5.0),
                  ("code_step", case, "lag_step", f"lag_step_{first}_{second}_deg", "deg", 3.0)]
    for code in CODES:
        case = f"overload code {code}"
        table += [("overload", case, "recovery", f"recovery_{code}_periods", "periods", 5.0),
                  ("overload", case, "lag_shift", f"lag_shift_{code}_deg", "deg", 2.0),
                  ("overload", case, "gain_shift", f"gain_shift_{code}_db", "dB", 0.2)]
    for name in ("en_toggle", "vddd_cycle"):
        for code in CODES:
            case = f"{name} code {code}"
            table += [(name, case, "out_held", f"held_{code}_mv", "mV", 50.0),
                      (name, case, "settle", f"settle_{code}_periods", "periods", 5.0),
                      (name, case, "lag_shift", f"lag_shift_{code}_deg", "deg", 2.0)]
    return table


FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)
SUMMARY_COLUMNS = ("case", "corner", "figure", "value", "unit", "criterion", "result")


def printed_figures(path):
    """The figures of one run's post.log, or none when the post failed or never ran."""
    if not path.is_file():
        return {}
    text = path.read_text(errors="replace")
    if re.search(r"^post: ", text, re.M):
        return {}
    return {name: float(value) for name, value in FIGURE_LINE.findall(text)}


def summary_rows(root, corners=CORNERS):
    rows = []
    for name, case, figure, printed, unit, bound in figure_table():
        for corner in corners:
            value = printed_figures(Path(root) / "spec" / name / corner / "post.log").get(printed)
            if value is None or not np.isfinite(value):
                result, text = "failed to run", ""
            else:
                result, text = ("met" if abs(value) <= bound else "missed"), f"{value:.6g}"
            rows.append((case, corner, figure, text, unit, f"|x| <= {bound:g}", result))
    return rows


def summary(root, corners=CORNERS):
    rows = summary_rows(root, corners)
    with open(Path(root) / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SUMMARY_COLUMNS)
        writer.writerows(rows)
    for row in rows:
        print(" ".join(str(field) for field in row))
    return sum(row[-1] == "failed to run" for row in rows)


BENCHES = {"code_step": code_step, "overload": overload, "en_toggle": en_toggle, "vddd_cycle": vddd_cycle}

if __name__ == "__main__":
    if len(sys.argv) in (3, 4) and sys.argv[1] == "summary":
        # A figure that was missed is a recorded result; one that failed to run fails the target.
        sys.exit(1 if summary(sys.argv[2], tuple(sys.argv[3].split(",")) if len(sys.argv) == 4 else CORNERS) else 0)
    elif len(sys.argv) == 2 and sys.argv[1] in BENCHES:
        bench.main(BENCHES[sys.argv[1]])
    else:
        sys.exit(f"usage: python3 -m hakea.behaviour {{{','.join(BENCHES)}}} | summary FOLDER [CORNERS]")
