import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "snm.py"

spec = importlib.util.spec_from_file_location("snm", SCRIPT)
snm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm)

VDD = 1.0
STEP = 1e-4


def sweep():
    return np.round(np.arange(0, VDD + STEP / 2, STEP), 6)


def step_inverter(trip):
    return lambda x: np.where(x < trip, VDD, 0.0)


def linear_inverter(low, high, bottom=0.0):
    """Output at VDD up to low, falling straight to bottom at high."""
    return lambda x: np.interp(x, [0, low, high, VDD], [VDD, VDD, bottom, bottom])


def write_curves(folder, left, right, header="v-sweep           v(q)              v(qb)"):
    x = sweep()
    lines = [f" {header}            "]
    lines += [f" {a:.10e}  {b:.10e}  {c:.10e} " for a, b, c in zip(x, left(x), right(x))]
    (folder / snm.CURVES).write_text("\n".join(lines) + "\n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# ideal steps at trips a (left half) and b (right half) leave rectangles of
# a by VDD - b (q high) and VDD - a by b (q low)
@pytest.mark.parametrize("left_trip, right_trip, high, low", [
    (0.3, 0.6, 300.0, 600.0),
    (0.6, 0.3, 600.0, 300.0),
])
def test_step_inverters(tmp_path, left_trip, right_trip, high, low):
    write_curves(tmp_path, step_inverter(left_trip), step_inverter(right_trip))
    code, figures, _ = run_script(tmp_path)
    assert code == 0
    assert figures["lobe_high_mv"] == pytest.approx(high, abs=0.5)
    assert figures["lobe_low_mv"] == pytest.approx(low, abs=0.5)
    assert figures["rsnm_mv"] == pytest.approx(300.0, abs=0.5)


def test_symmetric_linear_inverters(tmp_path):
    # rail to rail with thresholds a and VDD - a, the square fills the flat corner, side a
    inverter = linear_inverter(0.4, 0.6)
    write_curves(tmp_path, inverter, inverter)
    code, figures, _ = run_script(tmp_path)
    assert code == 0
    assert figures["lobe_high_mv"] == pytest.approx(400.0, abs=0.2)
    assert figures["lobe_low_mv"] == pytest.approx(400.0, abs=0.2)


# a linear inverter (0.3 to 0.7, gain g = 2.5) against a step at t = 0.6: the squares have sides
# (VDD - t + g 0.3) / (1 + g) with q high and (t + g 0.3) / (1 + g) with q low
SLOPE_HIGH = (VDD - 0.6 + 2.5 * 0.3) / 3.5 * 1e3
SLOPE_LOW = (0.6 + 2.5 * 0.3) / 3.5 * 1e3


def test_slope_against_step(tmp_path):
    write_curves(tmp_path, linear_inverter(0.3, 0.7), step_inverter(0.6))
    code, figures, _ = run_script(tmp_path)
    assert code == 0
    assert figures["lobe_high_mv"] == pytest.approx(SLOPE_HIGH, abs=0.2)
    assert figures["lobe_low_mv"] == pytest.approx(SLOPE_LOW, abs=0.2)
    assert figures["rsnm_mv"] == pytest.approx(SLOPE_HIGH, abs=0.2)


def test_halves_swapped(tmp_path):
    # swapping the halves mirrors the butterfly about Q = QB, so the lobes trade places
    write_curves(tmp_path, step_inverter(0.6), linear_inverter(0.3, 0.7))
    code, figures, _ = run_script(tmp_path)
    assert code == 0
    assert figures["lobe_high_mv"] == pytest.approx(SLOPE_LOW, abs=0.2)
    assert figures["lobe_low_mv"] == pytest.approx(SLOPE_HIGH, abs=0.2)
    assert figures["rsnm_mv"] == pytest.approx(SLOPE_HIGH, abs=0.2)


def test_read_disturbed_low_level(tmp_path):
    # a raised low level shrinks both lobes against the rail-to-rail case
    inverter = linear_inverter(0.4, 0.6, bottom=0.15)
    write_curves(tmp_path, inverter, inverter)
    code, figures, _ = run_script(tmp_path)
    assert code == 0
    assert 0 < figures["rsnm_mv"] < 400.0
    assert figures["lobe_high_mv"] == pytest.approx(figures["lobe_low_mv"], abs=0.2)


def test_missing_file(tmp_path):
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert "no such file" in message


def test_empty_file(tmp_path):
    (tmp_path / snm.CURVES).write_text("")
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert "empty" in message


def test_garbled_number(tmp_path):
    write_curves(tmp_path, step_inverter(0.5), step_inverter(0.5))
    path = tmp_path / snm.CURVES
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e-02", "x-02", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert "not a number" in message


def test_short_row(tmp_path):
    write_curves(tmp_path, step_inverter(0.5), step_inverter(0.5))
    path = tmp_path / snm.CURVES
    lines = path.read_text().splitlines()
    lines[300] = " ".join(lines[300].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert "columns" in message


def test_wrong_header(tmp_path):
    write_curves(tmp_path, step_inverter(0.5), step_inverter(0.5), header="v-sweep v(qb) v(q)")
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert "header" in message


def test_rising_curve(tmp_path):
    write_curves(tmp_path, lambda x: x, step_inverter(0.5))
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert "not an inverter" in message


@pytest.mark.parametrize("halves, missing", [("as drawn", "Q high"), ("swapped", "Q low")])
def test_one_lobe(tmp_path, halves, missing):
    # the weak half's low level of 0.45 V stays above the other's trip at 0.3 V,
    # so only one state holds
    strong = step_inverter(0.3)
    weak = lambda x: np.interp(x, [0, 0.2, 0.6, VDD], [VDD, VDD, 0.45, 0.45])
    left, right = (strong, weak) if halves == "as drawn" else (weak, strong)
    write_curves(tmp_path, left, right)
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert f"lobe with {missing} is absent" in message


def test_monostable_cross(tmp_path):
    # two inverters with a gain below one cross once, with no lobe either side
    write_curves(tmp_path, lambda x: VDD - 0.8 * x, lambda x: VDD - 0.8 * x)
    code, figures, message = run_script(tmp_path)
    assert code != 0 and not figures
    assert "absent" in message
