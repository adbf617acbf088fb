"""The model bench: the blocks and the whole macro simulated at one corner, the model fitted and compared.

signoff runs `python3 -m hakea.model_bench` once for each corner with the cells' netlists in
$SIGNOFF_NETLIST (the drawn ones extracted). It prints the model's figures and writes its parameters and
per-code parts into the run folder for the records.
"""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hakea import bench, measure, model, posts, sweep
from hakea.command import deck_text, prepare, simulate
from hakea.corners import ROOT

DECKS = ROOT / "benches" / "model"
MACRO_HALVES = ((0, 32), (32, 64))
WORKERS = 3


# RUNS

def macro_control(first, last):
    """The phase bench's loop over codes FIRST..LAST-1, writing into files of its own."""
    return f"""
.control
set appendwrite
let code = {first}
while code < {last}
  alterparam code = $&code
  reset
  ac lin 1 1meg 1meg
  let response = v(out) / v(src)
  wrdata macro_{first}.txt response
  wrdata macro_bits_{first}.txt v(level_d0) v(level_d1) v(level_d2) v(level_d3) v(level_d4) v(level_d5) v(level_run) v(level_vdd)
  destroy all
  let code = code + 1
end
.endc
.end
"""


def simulate_all(run):
    simulate(run, "passives", deck_text(DECKS / "passives.sp"))
    resistors = bench.table(run, "passives_dc.txt", 8, rows=1)
    (run / "passives.inc").write_text(f".param r1={0.1 / resistors[0, 1]:.6g} r2={0.1 / resistors[0, 3]:.6g}\n")

    jobs = [(simulate, run, name, deck_text(DECKS / f"{name}.sp"))
            for name in ("ota_tran", "ota", "ccii", "ccii_noise", "buffer")]
    with ThreadPoolExecutor(WORKERS) as pool:
        for done in [pool.submit(macro, run)] + [pool.submit(*job) for job in jobs]:
            done.result()


def macro(run):
    """The phase deck's codes in two halves, from the operating points that hakea.sweep learns first."""
    source = ROOT / "benches" / "phase.sp"
    sweep.learn(run, source)
    for first, last in MACRO_HALVES:
        simulate(run, f"macro_{first}", sweep.with_nodesets(deck_text(source, macro_control(first, last))))


# BLOCK FIGURES

def complex_column(data, column):
    return data[:, 3 * column + 1] + 1j * data[:, 3 * column + 2]


def spectrum(run, name, freq):
    """A noise density written on the frequency grid FREQ."""
    data = bench.table(run, name, 2, rows=len(freq))
    if not np.allclose(data[:, 0], freq, rtol=1e-6):
        raise bench.BenchError(f"{name}: another frequency grid than the OTA's")
    return data[:, 1]


def phasors(time, value, harmonics=3):
    """Complex amplitudes of harmonics 1..HARMONICS over the last period: value = Re(sum X_h exp(j h w t))."""
    _, samples = measure.resample(time, value, model.CARRIER, time[-1] - 1 / model.CARRIER - 1e-9, 1)
    coefficients = np.fft.rfft(samples) * 2 / len(samples)
    return coefficients[1:harmonics + 1]


# Lines through the operating point in (vp, vn), in the order that ota_tran.sp drives them
DRIVES = {"p": (1, 0), "n": (0, 1), "common": (1, 1), "diff": (1, -1)}
TRAN_CODES = (0, 7, 14, 21, 28, 35, 42, 49, 56, 63)
DIFF_REACH = 0.075  # volts of each input in the differential sweep that the fit takes (0.15 V differential)
BASE_UNITS = 25


def differential_coefficients(run):
    """Degree 1 to 3 coefficients of the current against vp = -vn, every code."""
    sweep = bench.table(run, "ota_dc_diff.txt", 2)
    if len(sweep) % model.CODES:
        raise bench.BenchError(f"ota_dc_diff.txt: {len(sweep)} rows do not split into {model.CODES} codes")
    rows = []
    for block in np.split(sweep, model.CODES):
        inside = np.abs(block[:, 0]) <= DIFF_REACH + 1e-9
        if np.count_nonzero(inside) < 20 or block[0, 0] > -DIFF_REACH or block[-1, 0] < DIFF_REACH:
            raise bench.BenchError("ota_dc_diff.txt: a code's sweep does not span the fitted range")
        rows.append(np.polynomial.polynomial.polyfit(block[inside, 0], block[inside, 1], 5)[1:4])
    return np.array(rows)


def surface(lines):
    """The kernels K_ij of Iz_h = sum K_ij Vp^i Vn^j / 2^(h-1), orders 2 and 3, from each line's coefficients."""
    directions = [DRIVES[name] for name in lines]
    result = {}
    for degree in (2, 3):
        terms = [(i, degree - i) for i in range(degree, -1, -1)]
        matrix = np.array([[u ** i * w ** j for i, j in terms] for u, w in directions], float)
        values = np.array([lines[name][:, degree - 1] for name in lines])
        result[degree] = np.linalg.lstsq(matrix, values, rcond=None)[0].T
    return result[2], result[3]


def kernels(run):
    """The OTA's second- and third-order kernels at the carrier, at every code."""
    data = bench.table(run, "ota_tran.txt", 6)
    starts = np.concatenate([[0], np.nonzero(np.diff(data[:, 0]) < 0)[0] + 1])
    runs = np.split(data, starts[1:])
    if len(runs) != len(TRAN_CODES) * len(DRIVES):
        raise bench.BenchError(f"ota_tran.txt: {len(runs)} runs, expected {len(TRAN_CODES) * len(DRIVES)}")
    lines = {name: [] for name in DRIVES}
    for index, block in enumerate(runs):
        name = list(DRIVES)[index % len(DRIVES)]
        u, w = DRIVES[name]
        time = block[:, 0]
        current, vp, vn = (phasors(time, block[:, column]) for column in (1, 3, 5))
        drive = vp[0] if u else vn[0]
        if abs(vp[0] - u * drive) > 0.01 * abs(drive) or abs(vn[0] - w * drive) > 0.01 * abs(drive):
            raise bench.BenchError(f"ota_tran.txt: run {index} does not drive P and N as {name}")
        lines[name].append((current[0] / drive, 2 * current[1] / drive ** 2, 4 * current[2] / drive ** 3))
    second, third = surface({name: np.array(rows) for name, rows in lines.items()})

    # per unit of tail current, between the simulated codes
    units = BASE_UNITS + np.arange(model.CODES)
    simulated = BASE_UNITS + np.array(TRAN_CODES)

    def spread(values):
        per_unit = values / simulated[:, None]
        return np.column_stack([np.interp(units, simulated, per_unit[:, k].real)
                                + 1j * np.interp(units, simulated, per_unit[:, k].imag)
                                for k in range(values.shape[1])]) * units[:, None]
    return spread(second), spread(third)


def ota_figures(run):
    from_p = bench.table(run, "ota_from_p.txt", 3, rows=model.CODES)
    from_nz = bench.table(run, "ota_from_nz.txt", 3, rows=model.CODES)
    differential = differential_coefficients(run)
    ota2, ota3 = kernels(run)
    noise = bench.table(run, "ota_noise.txt", 2)
    if len(noise) % model.CODES:
        raise bench.BenchError(f"ota_noise.txt: {len(noise)} rows do not split into {model.CODES} codes")
    noise = np.split(noise, model.CODES)
    freq = noise[0][:, 0]
    if not all(np.array_equal(block[:, 0], freq) for block in noise):
        raise bench.BenchError("ota_noise.txt: the codes do not share one frequency grid")
    # vd = 2 t on the differential line: gm = c1 / 2, gm3 = c3 / 8
    return {"gm": complex_column(from_p, 0), "y_nz": -complex_column(from_nz, 0), "ota2": ota2, "ota3": ota3,
            "odd_order": (differential[:, 2] / 8) / (differential[:, 0] / 2), "noise_freq": freq,
            "ota_noise": np.array([block[:, 1] for block in noise])}


def passive_figures(run):
    dc = bench.table(run, "passives_dc.txt", 8, rows=1)
    ac = bench.table(run, "passives_ac.txt", 3, rows=1)
    y_c = complex_column(ac, 0)[0]
    return {"r1": 0.1 / dc[0, 1], "r2": 0.1 / dc[0, 3], "c": y_c.imag / (2 * np.pi * model.CARRIER), "g_c": y_c.real}


def ccii_figures(run, r2):
    from_z = bench.table(run, "ccii_from_z.txt", 18, rows=1)
    from_in = bench.table(run, "ccii_from_in.txt", 18, rows=1)
    x_z, w_z, _, ix_z, iw_z, iz_z = (complex_column(from_z, k)[0] for k in range(6))
    x_in, w_in, _, ix_in, iw_in, _ = (complex_column(from_in, k)[0] for k in range(6))
    rx = -x_in / ix_in
    beta = x_z + rx * ix_z
    # Iw = alpha Ix - g_w Vw in both runs
    alpha, g_w = np.linalg.solve([[ix_z, -w_z], [ix_in, -w_in]], [iw_z, iw_in])
    load = iw_z / w_z - 1 / r2
    time, (w, ix) = bench.traces(run, "ccii_tran.txt", 2)
    w_h, ix_h = phasors(time, w), phasors(time, ix)
    return {"rx": rx, "beta": beta, "alpha": alpha, "y_w": g_w + load, "y_z": -iz_z,
            "ccii_hd": (w_h[1] / ix_h[0] ** 2, w_h[2] / ix_h[0] ** 3)}


def buffer_figures(run):
    ac = bench.table(run, "buffer_ac.txt", 3, rows=1)
    time, (inp, out) = bench.traces(run, "buffer_tran.txt", 2)
    in_h, out_h = phasors(time, inp), phasors(time, out)
    return {"buffer": complex_column(ac, 0)[0], "buffer_hd": (out_h[1] / in_h[0] ** 2, out_h[2] / in_h[0] ** 3)}


def blocks_of(run):
    figures = {}
    figures.update(passive_figures(run))
    figures.update(ota_figures(run))
    figures.update(ccii_figures(run, figures["r2"]))
    figures.update(buffer_figures(run))
    for field, name in (("ccii_noise", "ccii_noise_w.txt"), ("r1_noise", "r1_noise.txt"), ("r2_noise", "r2_noise.txt"),
                        ("buffer_noise", "buffer_noise.txt")):
        figures[field] = spectrum(run, name, figures["noise_freq"])
    return model.Blocks(temp_c=float(os.environ["SIGNOFF_TEMP"]), **figures)


def transistors(run):
    """The whole macro's response at every code, its latched bits checked against the code."""
    responses = []
    for first, last in MACRO_HALVES:
        data = bench.table(run, f"macro_{first}.txt", 3, rows=last - first)
        levels = bench.table(run, f"macro_bits_{first}.txt", 24, rows=last - first)[:, 1::3]
        for row, code in enumerate(range(first, last)):
            posts.require_code(f"macro_bits_{first}.txt", code, levels[row, :-1, None], levels[row, -1])
        responses.append(data[:, 1] + 1j * data[:, 2])
    return np.concatenate(responses)


# RECORD

def save(run, blocks):
    values = {}
    for field, value in vars(blocks).items():
        array = np.asarray(value)
        values[field] = {"re": np.real(array).tolist(), "im": np.imag(array).tolist()} if np.iscomplexobj(array) else array.tolist()
    (run / "model_blocks.json").write_text(json.dumps(values))


def load(path):
    """The block figures that a model run saved."""
    values = json.loads(Path(path).read_text())
    figures = {}
    for field, value in values.items():
        if isinstance(value, dict):
            value = np.asarray(value["re"]) + 1j * np.asarray(value["im"])
            value = value if value.ndim else complex(value)
        elif isinstance(value, list):
            value = np.asarray(value, float)
        figures[field] = value
    for field in ("ccii_hd", "buffer_hd"):
        figures[field] = tuple(complex(value) for value in figures[field])
    return model.Blocks(**figures)


def measure_run(run):
    prepare(run)
    simulate_all(run)
    blocks = blocks_of(run)
    save(run, blocks)

    measured = transistors(run)
    lag_model, gain_model = model.lag_deg(blocks), model.gain_db(blocks)
    lag_measured = measure.lag_deg(measured)
    gain_measured = 20 * np.log10(np.abs(measured))
    distortion = model.distortion(blocks, 0.1)
    noise = model.output_noise_rms(blocks)
    ranges = model.dynamic_range_db(blocks)
    bench.save_parts(run, "model_codes.csv",
                     "code,lag_model_deg,gain_model_db,lag_transistors_deg,gain_transistors_db,thd_model_db,noise_model_uv,dr_model_db",
                     np.column_stack([np.arange(model.CODES), lag_model, gain_model, lag_measured, gain_measured,
                                      distortion["thd_db"], noise * 1e6, ranges]))

    worst = int(np.argmax(distortion["thd_db"]))
    bench.emit("phase_err_deg", np.max(np.abs(lag_model - lag_measured)))
    bench.emit("gain_diff_db", np.max(np.abs(gain_model - gain_measured)))
    bench.emit("lag_min_deg", np.min(lag_model))
    bench.emit("lag_max_deg", np.max(lag_model))
    bench.emit("step_max_deg", measure.step_max_deg(lag_model))
    bench.emit("gain_err_db", np.max(np.abs(gain_model)))
    bench.emit("thd_max_db", distortion["thd_db"][worst])
    bench.emit("thd_block", ["ota", "ccii", "buffer"].index(distortion["block"][worst]))
    bench.emit("dr_min_db", np.min(ranges))
    bench.emit("gm_ratio", abs(blocks.gm[-1]) / abs(blocks.gm[0]))
    bench.emit("gm3_over_gm_max", np.max(np.abs(blocks.odd_order)))


def main():
    try:
        measure_run(bench.folder())
    except Exception as error:  # any failure must stop the bench
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
