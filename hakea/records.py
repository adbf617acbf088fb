"""Records too long for CI, made from the model benches' saved block figures.

    python3 -m hakea.records corners RUNS OUT    phase, THD and noise of every corner's model run
    python3 -m hakea.records drift RUNS OUT      phase against temperature at fixed codes, and its shares

RUNS is the --out folder of `signoff sim ... model`; its runs are RUNS/spec/model/CORNER[_temp_T].
"""

import csv
import re
import sys
from pathlib import Path

import numpy as np

from hakea import model, model_bench

AMPLITUDES_MV = (25, 50, 100, 150, 200)
NOISE_CODES = (0, 31, 63)
DRIFT_CODES = (0, 31, 63)
REFERENCE_C = 27.0


class RecordError(RuntimeError):
    """A model run that is missing or can't be read."""


def model_runs(runs):
    """Every model run folder under RUNS, by its name."""
    folder = Path(runs) / "spec" / "model"
    found = {path.name: path for path in sorted(folder.glob("*")) if (path / "model_blocks.json").is_file()}
    if not found:
        raise RecordError(f"no model run with saved block figures under {folder}")
    return found


def codes_table(run):
    path = run / "model_codes.csv"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape != (model.CODES, 8) or not np.all(np.isfinite(data)):
        raise RecordError(f"{path} does not hold 8 finite columns for every code")
    return data


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


# CORNERS

def corners(runs, out):
    out.mkdir(parents=True, exist_ok=True)
    summary = []
    for corner, run in model_runs(runs).items():
        blocks = model_bench.load(run / "model_blocks.json")
        codes = codes_table(run)
        write(out / f"phase_codes_{corner}.csv",
              ["code", "lag_model_deg", "gain_model_db", "lag_transistors_deg", "gain_transistors_db"],
              [(int(row[0]), *(f"{value:.5g}" for value in row[1:5])) for row in codes])

        rows = []
        for amplitude in AMPLITUDES_MV:
            result = model.distortion(blocks, amplitude / 1000)
            for code in range(model.CODES):
                rows.append((amplitude, code, f"{result['thd_db'][code]:.4g}", f"{result['hd2_db'][code]:.4g}",
                             f"{result['hd3_db'][code]:.4g}", result["block"][code]))
        write(out / f"thd_amplitude_{corner}.csv", ["amplitude_mv", "code", "thd_db", "hd2_db", "hd3_db", "block"], rows)

        densities = model.noise_densities(blocks)
        total = np.sqrt(sum(part ** 2 for part in densities.values()))
        rows = []
        for code in NOISE_CODES:
            for index, freq in enumerate(blocks.noise_freq):
                parts = [total[code, index]] + [densities[name][code, index] for name in ("ota", "ccii", "r12", "buffer")]
                rows.append((f"{freq:.6g}", code, *(f"{value * 1e9:.4g}" for value in parts)))
        write(out / f"noise_density_{corner}.csv",
              ["freq_hz", "code", "total_nv", "ota_nv", "ccii_nv", "r12_nv", "buffer_nv"], rows)

        at_100 = model.distortion(blocks, 0.1)
        worst = int(np.argmax(at_100["thd_db"]))
        summary.append((corner, f"{np.max(np.abs(codes[:, 1] - codes[:, 3])):.4g}", f"{np.min(codes[:, 1]):.4g}",
                        f"{np.max(codes[:, 1]):.4g}", f"{np.max(np.abs(np.diff(codes[:, 1]))):.4g}",
                        f"{np.max(np.abs(codes[:, 2])):.4g}", f"{at_100['thd_db'][worst]:.4g}",
                        f"{np.min(codes[:, 7]):.4g}", at_100["block"][worst]))
    write(out / "model_summary.csv", ["corner", "phase_err_deg", "lag_min_deg", "lag_max_deg", "step_max_deg",
                                      "gain_err_db", "thd_max_db", "dr_min_db", "thd_block"], summary)


# DRIFT

def drift(runs, out):
    """Lag against temperature at fixed codes on the transistors and the model, with the model's shares."""
    out.mkdir(parents=True, exist_ok=True)
    by_temp = {}
    for name, run in model_runs(runs).items():
        found = re.fullmatch(r"tt_temp_(-?[0-9.]+)", name)
        if found:
            by_temp[float(found.group(1))] = run
    if len(by_temp) < 3 or REFERENCE_C not in by_temp:
        raise RecordError(f"the drift needs tt runs at three temperatures or more, 27 C among them; found {sorted(by_temp)}")
    temps = np.array(sorted(by_temp))
    tables = {temp: codes_table(by_temp[temp]) for temp in temps}
    blocks = {temp: model_bench.load(by_temp[temp] / "model_blocks.json") for temp in temps}

    reference = tables[REFERENCE_C]
    nearest = int(np.argmin(np.abs(reference[:, 3] - 90.0)))
    codes = sorted(set(DRIFT_CODES) | {nearest})
    write(out / "drift_phase.csv", ["temp_c", "code", "lag_transistors_deg", "lag_model_deg"],
          [(f"{temp:g}", code, f"{tables[temp][code, 3]:.5g}", f"{tables[temp][code, 1]:.5g}")
           for temp in temps for code in codes])

    def slope(values):
        return np.polyfit(temps, values, 1)[0]

    rows = []
    for code in codes:
        transistors = slope([tables[temp][code, 3] for temp in temps])
        total = slope([model.lag_deg(blocks[temp])[code] for temp in temps])
        shares = {}
        for share, names in model.DRIFT_SHARES.items():
            moved = [model.lag_deg(model.with_figures(blocks[REFERENCE_C], blocks[temp], names))[code] for temp in temps]
            shares[share] = slope(moved)
        rest = total - sum(shares.values())
        rows.append((code, f"{transistors:.4g}", f"{total:.4g}", *(f"{shares[name]:.4g}" for name in model.DRIFT_SHARES),
                     f"{rest:.4g}"))
    write(out / "drift_summary.csv", ["code", "deg_per_k_transistors", "deg_per_k_model"]
          + [f"share_{name}_deg_per_k" for name in model.DRIFT_SHARES] + ["share_rest_deg_per_k"], rows)


if __name__ == "__main__":
    commands = {"corners": corners, "drift": drift}
    if len(sys.argv) != 4 or sys.argv[1] not in commands:
        sys.exit("usage: python3 -m hakea.records {corners,drift} RUNS OUT")
    try:
        commands[sys.argv[1]](Path(sys.argv[2]), Path(sys.argv[3]))
    except (RecordError, model.ModelError, OSError, ValueError) as error:
        sys.exit(f"records: {error}")
