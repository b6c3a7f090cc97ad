import json
import shutil
from pathlib import Path

import pytest

from scripts import datasheet_plots

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/datasheet_run.json"
LIMITS = ROOT / "signoff/sram256x1.limits.toml"
CORNERS = ["tt_1p20V_25C", "ss_1p08V_m40C", "ff_1p32V_105C", "sf_1p08V_m40C", "fs_1p08V_105C"]

# the model's figures at each corner: model and transistor energy in each mode, and the errors
MODEL = {
    "tt_1p20V_25C": (900, 500, 1000, 540, 10, 7.40741),
    "ss_1p08V_m40C": (780, 430, 800, 400, 2.5, 7.5),
    "ff_1p32V_105C": (1300, 700, 1200, 800, 8.33333, 12.5),
    "sf_1p08V_m40C": (760, 420, 750, 450, 1.33333, 6.66667),
    "fs_1p08V_105C": (850, 470, 860, 480, 1.16279, 2.08333),
}


# The case file holds a signoff report and, for each run, the lines its post script printed and the
# head of its netlist. The fixture lays them out as a signoff run folder.
@pytest.fixture
def run(tmp_path):
    case = json.loads(CASE.read_text())
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "report.json").write_text(json.dumps(case["report"]))
    for name, files in case["runs"].items():
        where = folder / "spec" / name
        where.mkdir(parents=True)
        (where / "post.log").write_text("\n".join(files["printed"]) + "\n")
        (where / "cells.spice").write_text("\n".join(files["netlist"]) + "\n")
    return folder


def with_model(run):
    for corner, values in MODEL.items():
        folder = run / "spec/model" / corner
        folder.mkdir(parents=True)
        lines = [f"{name} = {value:g}" for name, value in zip(datasheet_plots.MODEL_FIGURES, values)]
        (folder / "command.log").write_text("access_ns = 1.5\n" + "\n".join(lines) + "\n")
    edit_report(run, {"spec.model_energy_functional": 10.0, "spec.model_energy_test": 12.5})


def edit_report(run, figures):
    path = run / "report.json"
    report = json.loads(path.read_text())
    report["figures"].update(figures)
    path.write_text(json.dumps(report))


def drop_line(path, name):
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"{name} ")]
    path.write_text("\n".join(lines) + "\n")


def plots(run, out):
    out.mkdir(exist_ok=True)
    return datasheet_plots.main(["--run", str(run), "--limits", str(LIMITS), "--out", str(out)])


def fails(run, tmp_path, capsys, words):
    assert plots(run, tmp_path / "doc") == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "doc/access_time.png").exists()


def test_limits_give_the_five_corners_and_4_ns():
    assert datasheet_plots.corners_and_limit(LIMITS) == (CORNERS, 4.0)


def test_reads_the_access_time_of_each_corner(run):
    report = datasheet_plots.load_report(run)
    times = datasheet_plots.access_times(run, report, CORNERS)
    assert times == {"tt_1p20V_25C": 1.5, "ss_1p08V_m40C": 2.25, "ff_1p32V_105C": 1.25,
                     "sf_1p08V_m40C": 1.75, "fs_1p08V_105C": 2.0}


def test_splits_the_energy_of_each_mode(run):
    parts = datasheet_plots.energy(run, datasheet_plots.load_report(run))
    assert parts["func"] == {"total": 1000, "precharge": 400, "periphery": 590, "array": pytest.approx(10)}
    assert parts["test"] == {"total": 600, "precharge": 100, "periphery": 496, "array": pytest.approx(4)}


def test_no_model_row_in_the_report_leaves_the_model_out(run):
    assert datasheet_plots.model(run, datasheet_plots.load_report(run), CORNERS) is None


def test_reads_the_model_at_each_corner(run):
    with_model(run)
    found = datasheet_plots.model(run, datasheet_plots.load_report(run), CORNERS)
    assert found["ff_1p32V_105C"] == dict(zip(datasheet_plots.MODEL_FIGURES, MODEL["ff_1p32V_105C"]))
    assert found["tt_1p20V_25C"]["transistor_func_fj"] == 1000


@pytest.mark.parametrize("model", [False, True])
def test_draws_two_small_plots(run, tmp_path, model):
    if model:
        with_model(run)
    assert plots(run, tmp_path / "doc") == 0
    for name in ("access_time.png", "energy.png"):
        data = (tmp_path / "doc" / name).read_bytes()
        assert data.startswith(b"\x89PNG") and 10_000 < len(data) < 60_000


def test_missing_report_fails(run, tmp_path, capsys):
    (run / "report.json").unlink()
    fails(run, tmp_path, capsys, "report.json: No such file")


@pytest.mark.parametrize("text, words", [("{\"figures\": ", "not JSON"), ("[]", "no spec check"),
                                         ("{\"figures\": {}, \"checks\": {}}", "no spec check")])
def test_garbled_report_fails(run, tmp_path, capsys, text, words):
    (run / "report.json").write_text(text)
    fails(run, tmp_path, capsys, words)


@pytest.mark.parametrize("path, name", [
    ("spec/access/ss_1p08V_m40C/post.log", "tacc_ns"),
    ("spec/access/tt_1p20V_25C/post.log", "tacc_ns"),
    ("spec/energy/tt_1p20V_25C/post.log", "test_precharge_fj"),
    ("spec/energy/tt_1p20V_25C/post.log", "func_periphery_fj"),
    ("spec/energy/tt_1p20V_25C/post.log", "ratio_pct"),
])
def test_missing_figure_fails(run, tmp_path, capsys, path, name):
    drop_line(run / path, name)
    fails(run, tmp_path, capsys, f"{name}: not printed")


def test_missing_corner_fails(run, tmp_path, capsys):
    shutil.rmtree(run / "spec/access/fs_1p08V_105C")
    fails(run, tmp_path, capsys, "fs_1p08V_105C/cells.spice: No such file")


@pytest.mark.parametrize("text", ["tacc_ns = nan", "tacc_ns = 2.0\ntacc_ns = 2.5", "tacc_ns = 2,0"])
def test_garbled_figure_fails(run, tmp_path, capsys, text):
    (run / "spec/access/fs_1p08V_105C/post.log").write_text(text + "\n")
    fails(run, tmp_path, capsys, "access.tacc_ns")


def test_missing_model_figure_fails(run, tmp_path, capsys):
    with_model(run)
    drop_line(run / "spec/model/sf_1p08V_m40C/command.log", "transistor_test_fj")
    fails(run, tmp_path, capsys, "model.transistor_test_fj: not printed at sf_1p08V_m40C")


def test_model_without_its_runs_fails(run, tmp_path, capsys):
    edit_report(run, {"spec.model_energy_functional": 10.0, "spec.model_energy_test": 12.5})
    fails(run, tmp_path, capsys, "model.func_fj: not printed")


@pytest.mark.parametrize("figures", [
    {"spec.access_time": 2.0},
    {"spec.access_time": 4.5},
    {"spec.energy_ratio": 66.0},
])
def test_report_and_runs_must_agree(run, tmp_path, capsys, figures):
    edit_report(run, figures)
    fails(run, tmp_path, capsys, "in report.json and")


@pytest.mark.parametrize("figures", [{"spec.model_energy_functional": 8.33333}, {"spec.model_energy_test": 10.0}])
def test_model_errors_must_agree_with_the_report(run, tmp_path, capsys, figures):
    with_model(run)
    edit_report(run, figures)
    fails(run, tmp_path, capsys, "in report.json and")


def test_schematic_core_fails(run, tmp_path, capsys):
    (run / "spec/access/ff_1p32V_105C/cells.spice").write_text(".subckt sram_core BL0 VSS\n.ends\n")
    fails(run, tmp_path, capsys, "did not simulate the extracted core")


def test_parts_above_the_total_fail(run, tmp_path, capsys):
    path = run / "spec/energy/tt_1p20V_25C/post.log"
    path.write_text(path.read_text().replace("func_periphery_fj = 590", "func_periphery_fj = 650"))
    fails(run, tmp_path, capsys, "add up to more than its total")
