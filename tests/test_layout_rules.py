import importlib.util
import math
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"

spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
layout_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_rules)

# the kit's layer numbers, written out here rather than taken from the script, so that a swapped
# layer in the script fails a test
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, GATPOLY = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (5, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2, IND = (134, 0), (27, 0)

# a lone p+ tie and a lone Metal1 square far away, so that every layout holds Activ and Metal1
BASE = [(ACTIV, (-300, -300, -299, -299)), (PSD, (-301, -301, -298, -298)),
        (METAL[1], (-300, -290, -299, -289))]

RULES = [rule for rule, *_ in layout_rules.WIDE_RULES]


def write_gds(path, shapes, top="TOP", base=True):
    """shapes: (layer, (x1, y1, x2, y2) in um) in the top cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in (BASE if base else []) + shapes:
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def parse(text):
    figures, places = {}, []
    for line in text.splitlines():
        if line.startswith("violation:"):
            places.append(line)
        else:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures, places


def measure(tmp_path, capsys, shapes):
    code = layout_rules.main([str(write_gds(tmp_path / "t.gds", shapes))])
    figures, places = parse(capsys.readouterr().out)
    assert code == (1 if figures["lu_b.violations"] or figures["wide_spacing.violations"] else 0)
    return figures, places


def only(figures, rule, count):
    """count violations of rule and none of any other wide-spacing rule."""
    assert figures["wide_spacing.violations"] == count
    for other in RULES:
        assert figures[f"wide_spacing.{other}.violations"] == (count if other == rule else 0), other


# ---------------------------------------------------------------- LU.b

TIE = [(ACTIV, (0, 0, 2, 2)), (PSD, (-0.5, -0.5, 2.5, 2.5))]


@pytest.mark.parametrize("tie_side", ["left", "right"])
@pytest.mark.parametrize("distance, violations", [(19.5, 0), (20.5, 1)])
def test_lu_b_bound(tmp_path, capsys, tie_side, distance, violations):
    # an N+ square 1 um wide whose far edge is distance from the tie's edge
    nplus = (1 + distance, 0, 2 + distance, 2) if tie_side == "left" else (-distance, 0, 1 - distance, 2)
    figures, places = measure(tmp_path, capsys, TIE + [(ACTIV, nplus)])
    assert figures["lu_b.violations"] == violations
    assert figures["lu_b.worst_distance_um"] == pytest.approx(distance, abs=0.01)
    assert len(places) == violations
    if violations:  # the part beyond 20 um, 0.5 um wide, sits at the far edge
        x = 2 + distance - 0.25 if tie_side == "left" else -distance + 0.25
        assert f"Activ LU.b x={x:.3f} y=1.000" in places[0]


@pytest.mark.parametrize("distance, violations", [(19.5, 0), (20.5, 1)])
def test_lu_b_is_euclidean_on_a_diagonal(tmp_path, capsys, distance, violations):
    # the far corner of an N+ square lies at 45 degrees from the tie's corner; a square sizing
    # would reach 28 um there
    corner = 2 + distance / math.sqrt(2)
    figures, _ = measure(tmp_path, capsys, TIE + [(ACTIV, (corner - 1, corner - 1, corner, corner))])
    assert figures["lu_b.violations"] == violations
    assert figures["lu_b.worst_distance_um"] == pytest.approx(distance, abs=0.02)


@pytest.mark.parametrize("far_end, violations", [(19.5, 0), (20.5, 1), (31.0, 1)])
def test_lu_b_strip_near_end_close_far_end_not(tmp_path, capsys, far_end, violations):
    # an N+ strip 0.5 um from the tie; every point counts, not the centre nor the near end
    figures, places = measure(tmp_path, capsys, TIE + [(ACTIV, (2.5, 0.5, 2 + far_end, 1.5))])
    assert figures["lu_b.violations"] == violations
    assert figures["lu_b.worst_distance_um"] == pytest.approx(far_end, abs=0.01)
    if far_end == 31.0:  # the part from 20 um to 31 um beyond the tie's edge
        assert "x=27.500 y=1.000" in places[0] and "11.000 x 1.000 um" in places[0]


@pytest.mark.parametrize("cover, violations", [
    (None, 1), (NWELL, 0), (PWELL_BLOCK, 0), (NSD_BLOCK, 0), (PSD, 0)])
def test_lu_b_nplus_outside_pwell_not_counted(tmp_path, capsys, cover, violations):
    # N+ 30 um from the tie counts only outside NWell and PWell:block and without nSD:block or pSD
    shapes = TIE + [(ACTIV, (32, 0, 33, 2))]
    if cover:
        shapes.append((cover, (31, -1, 34, 3)))
    figures, _ = measure(tmp_path, capsys, shapes)
    assert figures["lu_b.violations"] == violations


@pytest.mark.parametrize("cover, violations", [(None, 0), (NWELL, 1)])
def test_lu_b_tie_inside_nwell_is_no_tie(tmp_path, capsys, cover, violations):
    # N+ 3 um from a p+ Activ and 43 um from another tie; the near one ties nothing inside NWell
    shapes = TIE + [(ACTIV, (-42, 0, -41, 2)), (PSD, (-43, -1, -40, 3)), (ACTIV, (4, 0, 5, 2))]
    if cover:
        shapes.append((cover, (-1, -1, 3, 3)))
    figures, _ = measure(tmp_path, capsys, shapes)
    assert figures["lu_b.violations"] == violations
    assert figures["lu_b.worst_distance_um"] == pytest.approx(3 if cover is None else 46, abs=0.01)


@pytest.mark.parametrize("length, violations", [(20.5, 0), (22.0, 1)])
def test_lu_b_butting_tie(tmp_path, capsys, length, violations):
    # one Activ shape, its first 1 um under pSD: the tie butts the N+ part
    shapes = [(ACTIV, (0, 0, length, 1)), (PSD, (-1, -1, 1, 2))]
    figures, _ = measure(tmp_path, capsys, shapes)
    assert figures["lu_b.violations"] == violations
    assert figures["lu_b.worst_distance_um"] == pytest.approx(length - 1, abs=0.01)


def test_lu_b_gate_region_counts_as_nplus(tmp_path, capsys):
    # as in the kit's deck, Activ under GatPoly stays N+ Activ: the far 9 um are all gate
    shapes = TIE + [(ACTIV, (3, 0, 24, 1)), (GATPOLY, (15, -0.5, 24, 1.5))]
    figures, _ = measure(tmp_path, capsys, shapes)
    assert figures["lu_b.violations"] == 1
    assert figures["lu_b.worst_distance_um"] == pytest.approx(22, abs=0.01)


def test_lu_b_without_any_tie(tmp_path, capsys):
    code = layout_rules.main([str(write_gds(tmp_path / "t.gds", [(ACTIV, (0, 0, 1, 1)),
                                                                  (METAL[1], (0, 0, 1, 1))], base=False))])
    figures, _ = parse(capsys.readouterr().out)
    assert code == 1
    assert figures["lu_b.violations"] == 1 and figures["lu_b.worst_distance_um"] == math.inf


def test_lu_b_ties_only(tmp_path, capsys):
    figures, places = measure(tmp_path, capsys, TIE)
    assert figures["lu_b.violations"] == 0 and figures["lu_b.worst_distance_um"] == 0
    assert places == []


# ---------------------------------------------------------------- wide-metal spacing

def facing(layer, wide, narrow, space, run, wide_left, length=5.0):
    """A wide line and a narrow one side by side, their facing edges running together for run."""
    lines = [(0, 0, wide, length), (wide + space, length - run, wide + space + narrow, 2 * length - run)]
    if not wide_left:
        lines = [(-x2, y1, -x1, y2) for x1, y1, x2, y2 in lines]
    return [(layer, box) for box in lines]


# (what is varied, wide width, space, run, violations); the narrow line is 0.2 um wide
M1_CASES = [("width", 0.31, 0.21, 5, 1), ("width", 0.29, 0.21, 5, 0),
            ("space", 0.31, 0.21, 5, 1), ("space", 0.31, 0.23, 5, 0),
            ("run", 0.31, 0.21, 1.1, 1), ("run", 0.31, 0.21, 0.9, 0)]
MN_CASES = [("width", 0.40, 0.23, 5, 1), ("width", 0.38, 0.23, 5, 0),
            ("space", 0.40, 0.23, 5, 1), ("space", 0.40, 0.25, 5, 0),
            ("run", 0.40, 0.23, 1.1, 1), ("run", 0.40, 0.23, 0.9, 0)]
CASES = [(1, *case) for case in M1_CASES] + [(n, *case) for n in range(2, 6) for case in MN_CASES]


@pytest.mark.parametrize("wide_left", [True, False], ids=["wide_left", "wide_right"])
@pytest.mark.parametrize("metal, varied, wide, space, run, violations", CASES)
def test_wide_spacing_e(tmp_path, capsys, metal, varied, wide, space, run, violations, wide_left):
    figures, places = measure(tmp_path, capsys, facing(METAL[metal], wide, 0.2, space, run, wide_left))
    only(figures, f"M{metal}.e", violations)
    assert figures["lu_b.violations"] == 0
    if violations:
        x = (wide + space / 2) * (1 if wide_left else -1)
        y = 5 - run / 2
        assert places == [f"violation: Metal{metal} M{metal}.e x={x:.3f} y={y:.3f} space {space:.3f} um"]


# 10 um lines: wide width, space, run; lines 12 um long
F_CASES = [("space", 10.5, 0.59, 11, 1), ("space", 10.5, 0.61, 11, 0),
           ("width", 10.1, 0.59, 11, 1), ("width", 9.9, 0.59, 11, 0),
           ("run", 10.5, 0.59, 10.1, 1), ("run", 10.5, 0.59, 9.9, 0)]


@pytest.mark.parametrize("wide_left", [True, False], ids=["wide_left", "wide_right"])
@pytest.mark.parametrize("metal, varied, wide, space, run, violations",
                         [(n, *case) for n in (1, 2, 5) for case in F_CASES])
def test_wide_spacing_f(tmp_path, capsys, metal, varied, wide, space, run, violations, wide_left):
    figures, _ = measure(tmp_path, capsys, facing(METAL[metal], wide, 0.2, space, run, wide_left, 12))
    only(figures, f"M{metal}.f", violations)


# TopMetal2: lines 60 um long, the narrow one 2 um wide
TM2_CASES = [("width", 5.1, 4.9, 51, 1), ("width", 4.9, 4.9, 51, 0), ("width", 5.0, 4.9, 51, 0),
             ("space", 5.1, 4.9, 51, 1), ("space", 5.1, 5.1, 51, 0),
             ("run", 5.1, 4.9, 51, 1), ("run", 5.1, 4.9, 50, 0)]


@pytest.mark.parametrize("wide_left", [True, False], ids=["wide_left", "wide_right"])
@pytest.mark.parametrize("varied, wide, space, run, violations", TM2_CASES)
def test_wide_spacing_topmetal2(tmp_path, capsys, varied, wide, space, run, violations, wide_left):
    figures, _ = measure(tmp_path, capsys, facing(TOPMETAL2, wide, 2.0, space, run, wide_left, 60))
    only(figures, "TM2.bR", violations)


def test_topmetal2_inside_ind_is_not_wide(tmp_path, capsys):
    shapes = facing(TOPMETAL2, 5.1, 2.0, 4.9, 51, True, 60) + [(IND, (-1, -1, 6, 61))]
    figures, _ = measure(tmp_path, capsys, shapes)
    only(figures, "TM2.bR", 0)


@pytest.mark.parametrize("metal, wide, space, violations", [(1, 0.31, 0.21, 1), (1, 0.31, 0.23, 0),
                                                            (3, 0.40, 0.23, 1), (3, 0.40, 0.25, 0)])
def test_two_wide_lines_count_once(tmp_path, capsys, metal, wide, space, violations):
    figures, places = measure(tmp_path, capsys, facing(METAL[metal], wide, wide, space, 5, True))
    only(figures, f"M{metal}.e", violations)
    assert len(places) == violations


def test_wide_and_narrow_on_different_layers_do_not_meet(tmp_path, capsys):
    shapes = [(METAL[1], (0, 0, 1, 5)), (METAL[2], (1.1, 0, 1.3, 5)),
              (METAL[4], (0, 0, 1, 5)), (METAL[5], (1.1, 0, 1.3, 5))]
    figures, _ = measure(tmp_path, capsys, shapes)
    assert figures["wide_spacing.violations"] == 0


# ---------------------------------------------------------------- command line

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_clean_layout_exits_0_and_prints_figures(tmp_path):
    path = write_gds(tmp_path / "clean.gds", TIE + [(ACTIV, (5, 0, 6, 2))], top="sram_core")
    result = run(path, "--top", "sram_core")
    assert result.returncode == 0, result.stderr
    figures, places = parse(result.stdout)
    assert set(figures) == {"lu_b.violations", "lu_b.worst_distance_um", "wide_spacing.violations"} | {
        f"wide_spacing.{rule}.violations" for rule in RULES}
    assert figures["lu_b.worst_distance_um"] == pytest.approx(4) and places == []


def test_violation_exits_1(tmp_path):
    path = write_gds(tmp_path / "bad.gds", facing(METAL[2], 0.4, 0.2, 0.23, 5, True))
    result = run(path)
    assert result.returncode == 1
    assert "violation: Metal2 M2.e x=0.515 y=2.500 space 0.230 um" in result.stdout


def test_missing_file_exits_2(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 2 and "no such file" in result.stderr


def test_garbled_file_exits_2(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    assert run(path).returncode == 2


def test_wrong_top_cell_exits_2(tmp_path):
    path = write_gds(tmp_path / "t.gds", TIE, top="sram_core")
    result = run(path, "--top", "sram_cor")
    assert result.returncode == 2 and "no cell sram_cor" in result.stderr


def test_two_top_cells_need_top(tmp_path):
    layout = kdb.Layout()
    for name in ("sram_core", "other"):
        cell = layout.create_cell(name)
        for layer, box in BASE:
            cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    layout.write(str(tmp_path / "two.gds"))
    assert run(tmp_path / "two.gds").returncode == 2
    assert run(tmp_path / "two.gds", "--top", "other").returncode == 0


@pytest.mark.parametrize("missing", [ACTIV, METAL[1]])
def test_no_activ_or_no_metal1_exits_2(tmp_path, capsys, missing):
    # Activ and Metal1 swapped for GatPoly and Metal2: nothing to judge LU.b or the metals on
    substitute = {ACTIV: GATPOLY, METAL[1]: METAL[2]}[missing]
    shapes = [(substitute if layer == missing else layer, box) for layer, box in BASE + TIE]
    assert layout_rules.main([str(write_gds(tmp_path / "t.gds", shapes, base=False))]) == 2


def test_array_of_instances_is_flattened(tmp_path):
    """A 16 x 16 array of 3.75 um cells, as instances, with a tie and two N+ areas in each cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top, cell = layout.create_cell("sram_core"), layout.create_cell("bitcell")
    for layer, box in [(ACTIV, (0.2, 0.2, 1.2, 3.5)), (ACTIV, (2.5, 0.2, 3.5, 3.5)),
                       (ACTIV, (1.6, 1.6, 2.1, 2.1)), (PSD, (1.5, 1.5, 2.2, 2.2)),
                       (NWELL, (1.4, 0, 1.7, 1.2)), (GATPOLY, (0, 1, 3.75, 1.2)),
                       (METAL[1], (0, 0, 3.75, 0.4)), (METAL[1], (0.3, 0.7, 0.6, 3.0)),
                       (METAL[2], (0.8, 0, 1.2, 3.75)), (METAL[2], (2.5, 0, 2.7, 3.75))]:
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    pitch = kdb.DVector(3.75, 0), kdb.DVector(0, 3.75)
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(), *pitch, 16, 16))
    path = tmp_path / "array.gds"
    layout.write(str(path))
    result = run(path, "--top", "sram_core")
    figures, _ = parse(result.stdout)
    assert result.returncode == 0, result.stdout
    assert figures["lu_b.worst_distance_um"] < 2
