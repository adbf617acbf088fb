import re
import shutil
import tomllib
from pathlib import Path

import matplotlib.image
import pytest

from hakea import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet"
COLUMNS = ("row", "figure", "limit", "tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "source")


def arguments(folder, out):
    return ["--values", str(folder / "values.csv"), "--wakeup-dir", str(folder / "wakeup"),
            "--records", str(folder / "records"), "--drift", str(folder / "drift"),
            "--behaviour", str(folder / "behaviour" / "summary.csv"), "--out", str(out)]


def generate(folder, out):
    datasheet.main(arguments(folder, out))
    return (out / "datasheet.md").read_text()


def characteristics(text):
    """The rows of the characteristics table, by row name, as {column: cell}."""
    body = text.split("## Characteristics", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for line in body.splitlines():
        if not line.startswith("| ") or line.startswith("| row |"):
            continue
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        assert len(cells) == len(COLUMNS), line
        entry = dict(zip(COLUMNS, cells))
        rows[entry["row"].removesuffix(" (stretch)")] = entry
    return rows


def refusal(folder, tmp_path, capsys):
    out = tmp_path / "doc"
    with pytest.raises(SystemExit) as stop:
        datasheet.main(arguments(folder, out))
    assert stop.value.code == 1
    assert not (out / "datasheet.md").exists()
    return capsys.readouterr().err


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# TABLE AND PLOTS

def test_every_row_of_the_limits_file_is_in_the_table(tmp_path):
    text = generate(CASE, tmp_path / "doc")
    assert text.splitlines()[0] == datasheet.GENERATED
    rows = characteristics(text)
    limits = tomllib.loads((datasheet.ROOT / "signoff" / "hakea.limits.toml").read_text())
    for spec in limits["spec"]:
        assert spec["name"] in rows
        assert rows[spec["name"]]["figure"] == spec["about"].replace("|", "\\|")
    assert rows["phase_step"]["ff_cold"] == "2.2"
    assert rows["phase_reach_80"]["ss_hot"] == "72.28"
    assert rows["thd"]["limit"] == "<= -46 dB"
    assert rows["function_typical"]["ss_hot"] == ""
    assert rows["model_agreement"]["tt"] == "not measured"
    assert rows["model_agreement"]["source"].startswith("model")


def test_own_rows_and_samples(tmp_path):
    rows = characteristics(generate(CASE, tmp_path / "doc"))
    assert rows["buffer_step_settle"]["source"] == "buffer extracted"
    assert rows["buffer_step_settle"]["ff_hot"] == "45.1"
    assert rows["phase_step_mismatch"]["tt"] == "2.024, worst of 3 samples"
    assert rows["out_dc_error_mismatch"]["source"] == "every leaf extracted, top schematic"


def test_plots_are_written_at_640_by_400(tmp_path):
    text = generate(CASE, tmp_path / "doc")
    names = re.findall(r"\]\((datasheet_\w+\.png)\)", text)
    assert len(names) == 7
    for name in names:
        assert matplotlib.image.imread(tmp_path / "doc" / name).shape[:2] == (400, 640)


def test_empty_value_reads_not_measured(case, tmp_path):
    edit(case / "values.csv", "gain,ss_hot,0.320168,", "gain,ss_hot,,")
    rows = characteristics(generate(case, tmp_path / "doc"))
    assert rows["gain"]["ss_hot"] == "not measured"
    assert rows["gain"]["tt"] == "0.2306"


# WORST

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_the_limit_in_either_order(order):
    figures = [("tt", 2.0), ("ff_cold", 2.2), ("ss_hot", 1.7)][::order]
    entry = {"corners": dict(figures), "samples": []}
    assert datasheet.worst({"max": 3}, entry) == (2.2, "ff_cold")
    assert datasheet.worst({"min": 1}, entry) == (1.7, "ss_hot")
    assert datasheet.worst({"min": 1.5, "max": 2.3}, entry) == (2.2, "ff_cold")


def test_distortion_follows_the_worst_thd_corner(case, tmp_path, capsys):
    edit(case / "values.csv", "thd,ff_hot,-52.5425,", "thd,ff_hot,-50.1,")
    error = refusal(case, tmp_path, capsys)
    assert "thd_amplitude_ff_hot.csv is missing" in error and "make records" in error


# REFUSALS

@pytest.mark.parametrize("name, target", [
    ("values.csv", "signoff"),
    ("wakeup/wakeup_63.txt", "signoff"),
    ("records/phase_codes_ff_hot.csv", "records"),
    ("records/thd_amplitude_ss_hot.csv", "records"),
    ("records/noise_density_tt.csv", "records"),
    ("records/model_summary.csv", "records"),
    ("drift/drift_phase.csv", "drift"),
    ("drift/drift_summary.csv", "drift"),
    ("behaviour/summary.csv", "behaviour"),
])
def test_missing_input_is_refused(case, tmp_path, capsys, name, target):
    (case / name).unlink()
    error = refusal(case, tmp_path, capsys)
    assert f"{name} is missing" in error
    assert f"`make {target}`" in error


@pytest.mark.parametrize("name, old, new, problem", [
    ("values.csv", "phase_step,ff_cold,2.19979,", "phase_step,ff_cold,2.2x,", "is not a number"),
    ("values.csv", "phase_step,ff_cold,", "phase_stop,ff_cold,", "not in the sign-off configuration"),
    ("values.csv", "wakeup,tt,", "wakeup,typical,", "not a corner of row wakeup"),
    ("values.csv", "wakeup,tt,1.25,us,", "wakeup,tt,1.25,ms,", "wakeup in ms"),
    ("records/phase_codes_tt.csv", "\n5,", "\n5,1,", "fields"),
    ("records/phase_codes_ss_cold.csv", "\n7,", "\n6,", "codes are not 0 to 63"),
    ("records/model_summary.csv", "corner,phase_err_deg", "corner,phase_error_deg", "header"),
    ("records/thd_amplitude_tt.csv", ",ccii\n", ",mirror\n", "block 'mirror'"),
    ("records/noise_density_tt.csv", "\n1e+07,0,", "\n1e+06,0,", "does not cover"),
    ("drift/drift_phase.csv", "\n27,0,", "\n27,zero,", "is not a number"),
    ("drift/drift_summary.csv", "\n20,", "\n21,", "codes are not those"),
    ("behaviour/summary.csv", ",failed to run", ",passed", "result 'passed'"),
    ("wakeup/wakeup_0.txt", "1.0000e-07 1.65878", "1.0000e-07 one", "wakeup_0.txt"),
])
def test_garbled_input_is_refused(case, tmp_path, capsys, name, old, new, problem):
    edit(case / name, old, new)
    error = refusal(case, tmp_path, capsys)
    assert name in error and problem in error


def test_empty_csv_is_refused(case, tmp_path, capsys):
    (case / "records" / "noise_density_tt.csv").write_text("")
    assert "is empty" in refusal(case, tmp_path, capsys)
