import numpy as np
import pytest

from scripts import figures, model_bench
from tests.rawfile import write_raw

VDD = 1.2
STEP = 10e-12


def test_error_is_relative_to_the_transistors_in_both_orders():
    assert model_bench.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model_bench.error_pct(100.0, 110.0) == pytest.approx(100 / 11)
    assert model_bench.error_pct(50.0, 100.0) == pytest.approx(50.0)


def test_error_refuses_a_transistor_energy_that_is_not_positive():
    with pytest.raises(figures.FigureError):
        model_bench.error_pct(100.0, 0.0)
    with pytest.raises(figures.FigureError):
        model_bench.error_pct(100.0, -700.0)


def test_model_output_is_read_by_name():
    text = "func_fj = 812.5\ntest_fj = 540.25\nreads = 10\nerrors = 0\nviolations = 2\nsome line\n"
    found = model_bench.parse_model_output(text)
    assert found["func_fj"] == 812.5 and found["test_fj"] == 540.25 and found["violations"] == 2


def test_model_output_without_a_figure_fails():
    with pytest.raises(figures.FigureError):
        model_bench.parse_model_output("func_fj = 812.5\nreads = 10\nerrors = 0\nviolations = 0\n")


def test_garbled_model_output_fails():
    with pytest.raises((figures.FigureError, ValueError)):
        model_bench.parse_model_output("func_fj = 8x2\ntest_fj = 1\nreads = 1\nerrors = 0\nviolations = 0\n")


def test_precharge_events_follow_the_characterisation():
    events = model_bench.precharge_events(model_bench.OPERATIONS)
    assert events[1] == (16, list(range(16)), 0)
    assert events[5] == (0, list(range(16)), 0)

    # test mode at column 0: LPR moves 15 gates onto their own OAI21 and back at the last read
    assert events[6] == (16, [0, 1], 15)
    assert events[7] == (2, [0, 1], 0)
    assert events[8] == (2, list(range(16)), 15)


def test_flatten_reads_the_listed_cells_from_the_configuration():
    assert {"sram_core", "row_decoder", "inv", "mux_pair"} <= set(model_bench.CELLS)
    assert "registers" not in model_bench.CELLS


def test_flatten_drops_the_listed_cells_and_expands_the_rest(tmp_path):
    (tmp_path / "top.spice").write_text(".include sram_core.spice\n.include clock_gate.spice\nxtop a b top\n")
    (tmp_path / "clock_gate.spice").write_text(".subckt clock_gate a y\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include top.spice\n.model t d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
    text = model_bench.flatten(deck, root=tmp_path)
    assert text.splitlines()[0] == "* title"
    assert ".subckt clock_gate a y" in text and "sram_core" not in text
    assert f"{tmp_path}/x.vvp" in text


def test_flatten_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include nowhere.spice\n")
    with pytest.raises(figures.FigureError):
        model_bench.flatten(deck, root=tmp_path)


def clock(time):
    phase = np.mod(time - figures.FIRST_EDGE, figures.PERIOD)
    return np.where((time >= figures.FIRST_EDGE) & (phase < figures.PERIOD / 2), VDD, 0.0)


def storage(time):
    nodes = {}
    for r in range(16):
        for c in range(16):
            nodes[f"xdut.xcore.xr{r}c{c}_q"] = np.zeros_like(time)
            nodes[f"xdut.xcore.xr{r}c{c}_qb"] = np.full_like(time, VDD)
    return nodes


def quiet_reads(time):
    """One read of 0 strobed at the third edge, answered correctly."""
    check = np.where((time >= figures.FIRST_EDGE + figures.PERIOD) & (time < figures.FIRST_EDGE + 2 * figures.PERIOD), VDD, 0.0)
    return {"q": np.zeros_like(time), "check": check, "expect": np.zeros_like(time)}


def test_transistor_energy_is_the_energy_per_operation_of_each_mode(tmp_path):
    time = np.arange(0, figures.FIRST_EDGE + 20 * figures.PERIOD, STEP)
    split = figures.FIRST_EDGE + 7 * figures.PERIOD
    end = figures.FIRST_EDGE + 18 * figures.PERIOD

    # 100 uA in functional mode and 50 uA in test mode, so 1200 fJ and 600 fJ an operation, and
    # 500 uA past the last operation, which neither mode may count
    current = np.where(time < split, 100e-6, np.where(time < end, 50e-6, 500e-6))
    vectors = {"time": time, "clk": clock(time), "vdd": np.full_like(time, VDD), "i(vdd)": -current,
               **quiet_reads(time), **storage(time),
               figures.PRECHARGE_STRAP: np.zeros_like(time), figures.ARRAY_STRAP: np.zeros_like(time),
               **{strap: current / len(figures.GROUPS) for strap in figures.GROUP_STRAPS.values()}}
    path = tmp_path / "compare.raw"
    write_raw(path, vectors)
    found = model_bench.transistor_energy(figures.read_raw(str(path)), VDD)
    assert found["func"] == pytest.approx(1200.0, rel=0.01)
    assert found["test"] == pytest.approx(600.0, rel=0.01)
    assert found["undecided"] == 0 and found["errors"] == 0


KINDS = ["write", "read", "write", "read", "nop", "read", "read", "read"]
EVENTS = [[16, 1.2 * 1.3, 0], [16, 1.2 * 2.0, 0], [16, 1.2 * 1.4, 0], [16, 1.2 * 2.1, 0], [0, 0.0, 0],
          [16, 1.2 * 2.0, 15], [2, 1.2 * 2.6, 0], [2, 1.2 * 18.0, 15]]


def chain_and_precharge(toggle, capacitance, switch, fixed):
    return [fixed[k] + r[0] * toggle + r[1] * capacitance + r[2] * switch for k, r in zip(KINDS, EVENTS)]


def test_precharge_fit_recovers_gate_line_and_switch_energy():
    targets = chain_and_precharge(7.8, 15.0, 4.8, {"write": 150.0, "read": 180.0, "nop": 0.5})
    assert model_bench.precharge_fit(KINDS, EVENTS, targets) == pytest.approx((7.8, 15.0, 4.8), rel=1e-6)


def test_precharge_fit_keeps_gate_and_switch_apart():
    targets = chain_and_precharge(4.8, 15.0, 7.8, {"write": 150.0, "read": 180.0, "nop": 0.5})
    assert model_bench.precharge_fit(KINDS, EVENTS, targets) == pytest.approx((4.8, 15.0, 7.8), rel=1e-6)


def test_precharge_fit_refuses_operations_that_cannot_separate_the_terms():
    functional = [[16, 1.2 * 1.3, 0], [16, 1.2 * 2.0, 0], [16, 1.2 * 1.4, 0], [16, 1.2 * 2.1, 0]]
    with pytest.raises(figures.FigureError):
        model_bench.precharge_fit(["write", "read", "write", "read"], functional, [400.0, 420.0, 401.0, 421.0])


def test_precharge_fit_refuses_a_negative_capacitance():
    targets = chain_and_precharge(7.8, -15.0, 4.8, {"write": 150.0, "read": 180.0, "nop": 0.5})
    with pytest.raises(figures.FigureError):
        model_bench.precharge_fit(KINDS, EVENTS, targets)


def test_precharge_fit_refuses_a_missing_kind():
    targets = chain_and_precharge(7.8, 15.0, 4.8, {"write": 150.0, "read": 180.0, "nop": 0.5})
    with pytest.raises(figures.FigureError):
        model_bench.precharge_fit(KINDS[:-1], EVENTS, targets)


def lines(time, drops):
    """Bit lines at VDD that fall by the given drop from 6 to 8 ns in the first operation, and are back
    at VDD by 12 ns."""
    found = {}
    for column in range(16):
        for side in ("bl", "blb"):
            drop = drops.get((side, column), 0.0)
            level = np.interp(time, [0, 6e-9, 8e-9, 10e-9, 12e-9, 1], [VDD, VDD, VDD - drop, VDD - drop, VDD, VDD])
            found[f"xdut.{side}{column}"] = level
    return found


def test_swing_and_restore_of_each_line(tmp_path):
    time = np.arange(0, figures.FIRST_EDGE + 3 * figures.PERIOD, STEP)
    vectors = {"time": time, "clk": clock(time), **lines(time, {("bl", 3): 0.8, ("blb", 9): 0.3})}
    path = tmp_path / "lines.raw"
    write_raw(path, vectors)
    vectors = figures.read_raw(str(path))
    edges = figures.clock_edges(vectors, VDD)
    swings = model_bench.swings(vectors, edges, 1)
    restores = model_bench.restores(vectors, edges, 1)
    assert swings[3] == pytest.approx((0.8, 0.0), abs=1e-3)
    assert swings[9] == pytest.approx((0.0, 0.3), abs=1e-3)
    assert restores[3] == pytest.approx((0.8, 0.0), abs=1e-3)
    assert swings[0] == pytest.approx((0.0, 0.0), abs=1e-3)


def test_a_line_that_is_not_restored_shows_its_swing_but_no_restore(tmp_path):
    time = np.arange(0, figures.FIRST_EDGE + 3 * figures.PERIOD, STEP)
    vectors = {"time": time, "clk": clock(time), **lines(time, {})}
    vectors["xdut.bl5"] = np.interp(time, [0, 6e-9, 8e-9, 1], [VDD, VDD, 0.2, 0.2])
    path = tmp_path / "lines.raw"
    write_raw(path, vectors)
    vectors = figures.read_raw(str(path))
    edges = figures.clock_edges(vectors, VDD)
    assert model_bench.swings(vectors, edges, 1)[5][0] == pytest.approx(VDD - 0.2, abs=1e-3)
    assert model_bench.restores(vectors, edges, 1)[5][0] == pytest.approx(0.0, abs=1e-3)


def test_a_missing_bit_line_fails(tmp_path):
    time = np.arange(0, figures.FIRST_EDGE + 3 * figures.PERIOD, STEP)
    vectors = {"time": time, "clk": clock(time), **lines(time, {})}
    del vectors["xdut.blb15"]
    path = tmp_path / "lines.raw"
    write_raw(path, vectors)
    vectors = figures.read_raw(str(path))
    with pytest.raises(figures.FigureError):
        model_bench.swings(vectors, figures.clock_edges(vectors, VDD), 1)
