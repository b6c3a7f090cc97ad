import numpy as np
import pytest

from scripts import figures, pause
from tests.rawfile import write_raw

VDD = 1.2
STEP = 20e-12
PERIOD = figures.PERIOD


def edge_times(gaps):
    """Rising edges from the first one, each gap being the extra low time before that edge."""
    edges = [figures.FIRST_EDGE]
    for extra in gaps:
        edges.append(edges[-1] + PERIOD + extra)
    return np.array(edges)


def clock(time, edges):
    high = np.zeros_like(time, dtype=bool)
    for edge in edges:
        high |= (time >= edge) & (time < edge + PERIOD / 2)
    return np.where(high, VDD, 0.0)


def timeline(edges):
    """Fine points around each edge and coarse ones through the pauses, as the solver leaves them."""
    points = [np.arange(0, edges[0] + PERIOD, STEP)]
    for edge in edges[1:]:
        points.append(np.linspace(points[-1][-1], edge - 2e-9, 50)[1:])
        points.append(np.arange(edge - 2e-9, edge + PERIOD, STEP))
    return np.unique(np.concatenate(points))


def strobes(time, edges, plan):
    """Q, check and expect for reads captured at edge n and strobed at edge n+1: {n: (expected, q level)}."""
    q, check, expect = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for n, (wanted, level) in plan.items():
        window = (time >= edges[n] + 1e-9) & (time < edges[n + 1])
        check[window] = VDD
        expect[window] = VDD * wanted
        q[(time >= edges[n] + 2e-9) & (time < edges[n + 1] + 1e-9)] = level
    return {"q": q, "check": check, "expect": expect}


def cells(time, ones=(), flips=()):
    """Storage nodes: the listed cells hold 1 and the rest 0, and each flip toggles a cell at its instant."""
    nodes = {}
    for r in range(16):
        for c in range(16):
            q = np.full_like(time, VDD if (r, c) in ones else 0.0)
            for row, column, instant in flips:
                if (row, column) == (r, c):
                    q[time >= instant] = VDD - q[time >= instant]
            nodes[f"xdut.xcore.xr{r}c{c}_q"] = q
            nodes[f"xdut.xcore.xr{r}c{c}_qb"] = VDD - q
    return nodes


def word_lines(time, edges, rows):
    """The word line of the given row open from 1 ns to 3 ns after each listed edge: {edge index: row}."""
    found = {f"xdut.wl{r}": np.zeros_like(time) for r in range(16)}
    for n, row in rows.items():
        found[f"xdut.wl{row}"][(time >= edges[n] + 1e-9) & (time < edges[n] + 3e-9)] = VDD
    return found


def lines(time, floating=(), levels=None):
    """PCHB and bit lines: precharge on and lines at VDD, except the floating columns at their levels."""
    levels = levels or {}
    found = {}
    for c in range(16):
        found[f"xdut.xcore.xpre{c}_pchb"] = np.full_like(time, VDD if c in floating else 0.0)
        bl, blb = levels.get(c, (VDD, VDD))
        found[f"xdut.bl{c}"] = np.full_like(time, bl)
        found[f"xdut.blb{c}"] = np.full_like(time, blb)
    return found


def raw(tmp_path, vectors):
    path = tmp_path / "result.raw"
    write_raw(path, vectors)
    return figures.read_raw(str(path))


# pauses of 200 ns before edge 3 and 20 ns before edge 7, in that order
GAPS = [0, 200e-9, 0, 0, 0, 20e-9, 0, 0, 0]


def test_pauses_are_found_at_their_ending_edges():
    edges = edge_times(GAPS)
    found = pause.pauses(edges)
    assert [index for index, _ in found] == [2, 6]
    assert found[0][1] == pytest.approx(200e-9, abs=1e-12)
    assert found[1][1] == pytest.approx(20e-9, abs=1e-12)


def test_pauses_from_a_simulated_clock(tmp_path):
    edges = edge_times(GAPS)
    time = timeline(edges)
    vectors = raw(tmp_path, {"time": time, "clk": clock(time, edges)})
    found = pause.pauses(figures.clock_edges(vectors, VDD))
    assert [index for index, _ in found] == [2, 6]
    assert [length for _, length in found] == pytest.approx([200e-9, 20e-9], abs=2 * STEP)


def test_a_stretched_cycle_that_is_no_pause_fails():
    with pytest.raises(figures.FigureError):
        pause.pauses(edge_times([0, 0.5e-9, 0]))


def test_a_clock_without_pause_fails():
    with pytest.raises(figures.FigureError):
        pause.pauses(edge_times([0, 0, 0]))


def test_pause_names_are_whole_nanoseconds():
    assert pause.pause_name(20e-9) == "20ns"
    assert pause.pause_name(2e-6) == "2000ns"


@pytest.mark.parametrize("results,longest", [
    ([(20e-9, 0), (50e-9, 0), (100e-9, 1), (200e-9, 0)], 50e-9),
    ([(200e-9, 0), (100e-9, 1), (50e-9, 0), (20e-9, 0)], 50e-9),
    ([(20e-9, 0), (50e-9, 2)], 20e-9),
    ([(50e-9, 2), (20e-9, 0)], 20e-9),
    ([(20e-9, 1), (50e-9, 0)], 0.0),
    ([(50e-9, 0), (20e-9, 0)], 50e-9),
])
def test_longest_clean_pause_stops_at_the_first_failing_pause(results, longest):
    assert pause.longest_clean_pause(results) == longest


def test_reads_belong_to_the_pause_before_their_strobe(tmp_path):
    # pauses end at edges 2 and 6; the read strobed at edge 6 still belongs to the first pause,
    # and the one strobed at edge 7 to the second
    edges = edge_times(GAPS)
    time = timeline(edges)
    plan = {2: (0, 0.0), 3: (1, VDD), 5: (1, 0.0), 6: (0, VDD), 7: (0, 0.0)}
    vectors = raw(tmp_path, {"time": time, "clk": clock(time, edges), **strobes(time, edges, plan)})
    found = pause.errors_after_pauses(vectors, VDD, figures.clock_edges(vectors, VDD), [2, 6])
    assert found == [(3, 1), (2, 1)]


def test_a_pause_without_a_read_after_it_fails(tmp_path):
    edges = edge_times(GAPS)
    time = timeline(edges)
    plan = {2: (0, 0.0), 3: (1, VDD)}
    vectors = raw(tmp_path, {"time": time, "clk": clock(time, edges), **strobes(time, edges, plan)})
    with pytest.raises(figures.FigureError):
        pause.errors_after_pauses(vectors, VDD, figures.clock_edges(vectors, VDD), [2, 6])


@pytest.mark.parametrize("column6,column11,split,low", [
    ((0.6, 1.0), (0.15, 0.9), -0.75, 0.15),
    ((0.6, 1.0), (0.9, 0.15), 0.4, 0.6),
    ((1.0, 0.6), (0.9, 0.15), -0.4, 0.6),
    ((1.0, 0.6), (0.15, 0.9), -0.75, 0.15),
])
def test_floating_lines_take_the_worst_split_against_the_row(tmp_path, column6, column11, split, low):
    # row 4 holds 0 in column 6 and 1 in column 11; column 1 would be worse still but is precharged
    time = np.linspace(0, 20e-9, 11)
    levels = {1: (0.05, 1.2), 6: column6, 11: column11}
    ones = {(4, 1), (4, 11), (5, 6)}
    vectors = raw(tmp_path, {"time": time, **lines(time, floating={6, 11}, levels=levels), **cells(time, ones)})
    found = pause.floating_lines(vectors, VDD, 10e-9, 4)
    assert found == pytest.approx((split, low), abs=1e-9)


def test_floating_lines_need_a_floating_column(tmp_path):
    time = np.linspace(0, 20e-9, 11)
    vectors = raw(tmp_path, {"time": time, **lines(time), **cells(time)})
    with pytest.raises(figures.FigureError):
        pause.floating_lines(vectors, VDD, 10e-9, 0)


def test_opened_row_is_the_word_line_inside_the_window(tmp_path):
    edges = edge_times([0, 0, 0, 0])
    time = timeline(edges)
    vectors = raw(tmp_path, {"time": time, **word_lines(time, edges, {1: 9, 2: 4, 3: 12})})
    assert pause.opened_row(vectors, VDD, edges[2], edges[3]) == 4
    assert pause.opened_row(vectors, VDD, edges[3], edges[4]) == 12


def test_opened_row_needs_exactly_one_word_line(tmp_path):
    edges = edge_times([0, 0, 0])
    time = timeline(edges)
    vectors = raw(tmp_path, {"time": time, **word_lines(time, edges, {1: 9, 2: 4})})
    with pytest.raises(figures.FigureError):
        pause.opened_row(vectors, VDD, edges[0], edges[3])
    with pytest.raises(figures.FigureError):
        pause.opened_row(vectors, VDD, edges[3], edges[3] + PERIOD)


def test_changed_cells_counts_flips_between_the_instants(tmp_path):
    time = np.linspace(0, 100e-9, 101)
    flips = [(3, 9, 25e-9), (4, 12, 28e-9), (5, 2, 60e-9)]
    vectors = raw(tmp_path, {"time": time, **cells(time, ones={(4, 12)}, flips=flips)})
    assert pause.changed_cells(vectors, 20e-9, 30e-9) == 2
    assert pause.changed_cells(vectors, 30e-9, 50e-9) == 0


def bench_vectors(time, edges, plan, rows, ones=(), flips=(), levels=None):
    return {"time": time, "clk": clock(time, edges), **strobes(time, edges, plan), **cells(time, ones, flips),
            **word_lines(time, edges, rows), **lines(time, floating=set(range(2, 16)), levels=levels)}


def test_command_line_prints_the_figures(tmp_path, capsys):
    edges = edge_times(GAPS)
    time = timeline(edges)
    # row 0 opens after the 200 ns pause, and row 1 after the 20 ns one; the 1 at (1,14) flips in that
    # access and reads back wrong at edge 8, so the longer pause came first and the longest clean one is 0
    plan = {2: (0, 0.0), 3: (1, VDD), 6: (0, 0.0), 7: (1, 0.0)}
    rows = {2: 0, 3: 0, 6: 1, 7: 1}
    # column 14's BL leaks from VDD to 0.2 V in the pause
    leaking = np.interp(time, [edges[5] + 5e-9, edges[6] - 1e-9], [VDD, 0.2])
    vectors = bench_vectors(time, edges, plan, rows, ones={(1, 14)}, flips=[(1, 14, edges[6] + 1.5e-9)],
                            levels={14: (leaking, 1.1)})
    write_raw(tmp_path / "result.raw", vectors)
    assert pause.main(["--raw", str(tmp_path / "result.raw"), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["undecided"]) == 0
    assert float(printed["reads"]) == 4
    assert float(printed["read_errors"]) == 1
    assert float(printed["read_errors_200ns"]) == 0
    assert float(printed["read_errors_20ns"]) == 1
    assert float(printed["changed_cells_200ns"]) == 0
    assert float(printed["changed_cells_20ns"]) == 1
    # the 0 at (0,14) has its 1 side on BLB, at 1.1 V against 1.2 V on BL
    assert float(printed["split_mv_200ns"]) == pytest.approx(-100, abs=1e-3)
    assert float(printed["line_low_mv_200ns"]) == pytest.approx(1100, abs=1e-3)
    assert float(printed["split_mv_20ns"]) == pytest.approx(-900, abs=1e-3)
    assert float(printed["line_low_mv_20ns"]) == pytest.approx(200, abs=1e-3)
    assert float(printed["longest_clean_pause_ns"]) == 0


def test_command_line_finds_the_boundary(tmp_path, capsys):
    edges = edge_times([0, 20e-9, 0, 0, 0, 200e-9, 0, 0, 0])
    time = timeline(edges)
    plan = {2: (0, 0.0), 3: (1, VDD), 6: (0, 0.0), 7: (1, 0.0)}
    vectors = bench_vectors(time, edges, plan, {2: 0, 6: 1})
    write_raw(tmp_path / "result.raw", vectors)
    assert pause.main(["--raw", str(tmp_path / "result.raw"), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["read_errors_20ns"]) == 0
    assert float(printed["read_errors_200ns"]) == 1
    assert float(printed["longest_clean_pause_ns"]) == pytest.approx(20, abs=0.05)


def test_command_line_fails_on_a_missing_run(tmp_path, capsys):
    assert pause.main(["--raw", str(tmp_path / "none.raw"), "--vdd", str(VDD)]) == 1
    assert "error" in capsys.readouterr().err


def test_command_line_fails_on_a_garbled_run(tmp_path, capsys):
    path = tmp_path / "result.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\nBinary:\n" + bytes(80))
    assert pause.main(["--raw", str(path), "--vdd", str(VDD)]) == 1
    assert "error" in capsys.readouterr().err


def test_command_line_fails_without_bit_lines(tmp_path, capsys):
    edges = edge_times(GAPS)
    time = timeline(edges)
    plan = {2: (0, 0.0), 3: (1, VDD), 6: (0, 0.0), 7: (1, 0.0)}
    vectors = bench_vectors(time, edges, plan, {2: 0, 6: 1})
    del vectors["xdut.blb9"]
    write_raw(tmp_path / "result.raw", vectors)
    assert pause.main(["--raw", str(tmp_path / "result.raw"), "--vdd", str(VDD)]) == 1
    assert "xdut.blb9" in capsys.readouterr().err
