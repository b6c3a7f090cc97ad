import numpy as np
import pytest

from scripts import figures
from tests.rawfile import write_raw

VDD = 1.2
STEP = 10e-12


def clock(time):
    phase = np.mod(time - figures.FIRST_EDGE, figures.PERIOD)
    return np.where((time >= figures.FIRST_EDGE) & (phase < figures.PERIOD / 2), VDD, 0.0)


def timeline(cycles):
    return np.arange(0, figures.FIRST_EDGE + cycles * figures.PERIOD, STEP)


def edge(n):
    return figures.FIRST_EDGE + n * figures.PERIOD


def storage(time, middle=()):
    nodes = {}
    for r in range(16):
        for c in range(16):
            value = VDD / 2 if (r, c) in middle else VDD * ((r + c) % 2)
            nodes[f"xdut.xcore.xr{r}c{c}_q"] = np.full_like(time, value)
            nodes[f"xdut.xcore.xr{r}c{c}_qb"] = np.full_like(time, VDD - value if (r, c) not in middle else VDD / 2)
    return nodes


def strobes(time, plan):
    """Q, check and expect for reads strobed at the listed edges: {edge: (expected, q level)}."""
    q, check, expect = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for n, (wanted, level) in plan.items():
        window = (time >= edge(n - 1)) & (time < edge(n))
        check[window] = VDD
        expect[window] = VDD * wanted
        q[(time >= edge(n) - 2e-9) & (time < edge(n) + 1e-9)] = level
    return {"q": q, "check": check, "expect": expect}


def raw(tmp_path, vectors):
    path = tmp_path / "result.raw"
    write_raw(path, vectors)
    return figures.read_raw(str(path))


def test_read_errors_counts_only_misses(tmp_path):
    time = timeline(8)
    plan = {3: (1, VDD), 4: (0, 0.0), 5: (1, 0.5 * VDD), 6: (0, 0.05 * VDD), 7: (0, 0.2 * VDD)}
    vectors = raw(tmp_path, {"time": time, "clk": clock(time), **strobes(time, plan), **storage(time)})
    assert figures.read_errors(vectors, VDD) == (5, 2)


def test_read_errors_sees_a_swapped_expectation(tmp_path):
    time = timeline(6)
    plan = {3: (0, VDD), 4: (1, 0.0)}
    vectors = raw(tmp_path, {"time": time, "clk": clock(time), **strobes(time, plan)})
    assert figures.read_errors(vectors, VDD) == (2, 2)


def test_read_errors_needs_a_read(tmp_path):
    time = timeline(4)
    vectors = raw(tmp_path, {"time": time, "clk": clock(time), **strobes(time, {})})
    with pytest.raises(figures.FigureError):
        figures.read_errors(vectors, VDD)


def test_undecided_counts_middle_nodes(tmp_path):
    time = timeline(3)
    vectors = raw(tmp_path, {"time": time, "clk": clock(time), **storage(time, middle={(2, 3), (15, 0)})})
    assert figures.undecided(vectors, VDD, edge(1)) == 4


def test_undecided_needs_every_node(tmp_path):
    time = timeline(3)
    nodes = storage(time)
    nodes.pop("xdut.xcore.xr7c7_qb")
    vectors = raw(tmp_path, {"time": time, "clk": clock(time), **nodes})
    with pytest.raises(figures.FigureError):
        figures.undecided(vectors, VDD, edge(1))


def supplies(time, total_ma, precharge_ma, array_ma, groups_ma=None):
    """Supply vectors; the periphery groups share what the precharge row and array leave, in
    unequal parts unless given."""
    total, precharge, array = (np.asarray(values, dtype=float) for values in (total_ma, precharge_ma, array_ma))
    if groups_ma is None:
        rest = total - precharge - array
        groups_ma = {group: rest * share for group, share in zip(figures.GROUPS, (0.4, 0.25, 0.2, 0.1, 0.05))}
    vectors = {"vdd": np.full_like(time, VDD), "i(vdd)": -total * 1e-3,
               figures.PRECHARGE_STRAP: precharge * 1e-3, figures.ARRAY_STRAP: array * 1e-3}
    for group, current in groups_ma.items():
        vectors[figures.GROUP_STRAPS[group]] = np.asarray(current, dtype=float) * 1e-3
    return vectors


def test_energies_of_known_currents(tmp_path):
    time = timeline(3)
    total = np.where((time >= edge(1)) & (time < edge(1) + 2e-9), 2.0, 0.0)
    vectors = raw(tmp_path, {"time": time, **supplies(time, total, 0.5 * total, 0.25 * total)})
    parts = figures.energies(vectors, edge(1), edge(2))
    assert parts["total"] == pytest.approx(2e-3 * VDD * 2e-9, rel=0.02, abs=0)
    assert parts["precharge"] == pytest.approx(1e-3 * VDD * 2e-9, rel=0.02, abs=0)
    assert parts["array"] == pytest.approx(0.5e-3 * VDD * 2e-9, rel=0.02, abs=0)
    assert parts["clock"] == pytest.approx(0.4 * 0.5e-3 * VDD * 2e-9, rel=0.02, abs=0)
    assert parts["data"] == pytest.approx(0.05 * 0.5e-3 * VDD * 2e-9, rel=0.02, abs=0)


@pytest.mark.parametrize("first, second", [("clock", "row"), ("row", "clock")])
def test_energies_keep_each_group_on_its_own_strap(tmp_path, first, second):
    time = timeline(3)
    pulse = np.where((time >= edge(1)) & (time < edge(1) + 1e-9), 1.0, 0.0)
    groups = {group: np.zeros_like(time) for group in figures.GROUPS}
    groups[first], groups[second] = 3 * pulse, pulse
    vectors = raw(tmp_path, {"time": time, **supplies(time, 4 * pulse, 0 * pulse, 0 * pulse, groups)})
    parts = figures.energies(vectors, edge(1), edge(2))
    assert parts[first] == pytest.approx(3 * parts[second], rel=0.02)
    assert parts[first] == pytest.approx(3e-3 * VDD * 1e-9, rel=0.02)


def test_energies_fail_without_a_group_strap(tmp_path):
    time = timeline(3)
    vectors = supplies(time, np.ones_like(time), 0 * time, 0 * time)
    vectors.pop(figures.GROUP_STRAPS["column"])
    with pytest.raises(figures.FigureError):
        figures.energies(raw(tmp_path, {"time": time, **vectors}), edge(1), edge(2))


def test_energies_fail_on_charge_that_passed_no_strap(tmp_path):
    time = timeline(3)
    groups = {group: 0.19 * np.ones_like(time) for group in figures.GROUPS}
    vectors = raw(tmp_path, {"time": time, **supplies(time, np.ones_like(time), 0 * time, 0 * time, groups)})
    with pytest.raises(figures.FigureError):
        figures.energies(vectors, edge(1), edge(2))


def test_energy_figures_take_each_mode_and_the_settled_no_operations(tmp_path, monkeypatch):
    monkeypatch.setattr(figures, "ENERGY_OPERATIONS", 2)
    cycles = 1 + 2 * 2 + 1 + 3 + 1
    time = timeline(cycles)
    # a charge a cycle of 3 pC in functional mode, 2 in test mode, 5 in the settling cycle, then 1
    charge = {1: 3, 2: 3, 3: 2, 4: 2, 5: 5, 6: 1, 7: 1, 8: 1}
    total = np.zeros_like(time)
    for n, coulombs in charge.items():
        total[(time >= edge(n)) & (time < edge(n) + 1e-9)] = coulombs * 1e-12 / 1e-9 * 1e3
    vectors = raw(tmp_path, {"time": time, "clk": clock(time), **supplies(time, total, 0.1 * total, 0.1 * total)})
    found = figures.energy_figures(vectors, figures.clock_edges(vectors, VDD)[1:])
    assert found["func_fj"] == pytest.approx(3e3 * VDD, rel=0.02)
    assert found["test_fj"] == pytest.approx(2e3 * VDD, rel=0.02)
    assert found["nop_fj"] == pytest.approx(1e3 * VDD, rel=0.02)
    assert found["ratio_pct"] == pytest.approx(200 / 3, rel=0.02)
    assert found["func_periphery_fj"] == pytest.approx(0.8 * 3e3 * VDD, rel=0.02)
    assert found["test_clock_fj"] == pytest.approx(0.4 * 0.8 * 2e3 * VDD, rel=0.02)
    assert found["nop_chain_fj"] == pytest.approx(0.25 * 0.8 * 1e3 * VDD, rel=0.02)


def test_march_energy_counts_the_eighty_accesses_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(figures, "MARCH_ACCESSES", 4)
    time = timeline(7)

    # 2 pC in each of the four accesses from the second edge, and 9 pC before the first edge, in the
    # BIST's start cycle and after the fourth access, which are not counted
    charge = {0: 9, 1: 2, 2: 2, 3: 2, 4: 2, 5: 9}
    total = np.zeros_like(time)
    total[(time >= 1e-9) & (time < 2e-9)] = 9e-12 / 1e-9 * 1e3
    for n, coulombs in charge.items():
        total[(time >= edge(n) + 1e-9) & (time < edge(n) + 2e-9)] = coulombs * 1e-12 / 1e-9 * 1e3
    vectors = raw(tmp_path, {"time": time, "clk": clock(time), **supplies(time, total, 0.25 * total, 0.25 * total)})
    found = figures.march_energy(vectors, figures.clock_edges(vectors, VDD))
    assert found["energy_fj"] == pytest.approx(2e3 * VDD, rel=0.02)
    assert found["precharge_fj"] == pytest.approx(0.5e3 * VDD, rel=0.02)


def test_march_energy_fails_on_a_run_that_ends_early(tmp_path):
    time = timeline(40)
    total = np.ones_like(time)
    vectors = raw(tmp_path, {"time": time, "clk": clock(time), **supplies(time, total, 0 * total, 0 * total)})
    with pytest.raises(figures.FigureError):
        figures.march_energy(vectors, figures.clock_edges(vectors, VDD))


def test_energies_window_must_hold_points(tmp_path):
    time = timeline(3)
    vectors = raw(tmp_path, {"time": time, **supplies(time, time * 0, time * 0, time * 0)})
    with pytest.raises(figures.FigureError):
        figures.energies(vectors, edge(2), edge(1))


def test_overlaps_count_pchb_low_under_an_open_word_line(tmp_path):
    time = timeline(2)
    lines = {f"xdut.wl{r}": np.zeros_like(time) for r in range(16)}
    pchb = {f"xdut.xcore.xpre{c}_pchb": np.full_like(time, VDD) for c in range(16)}
    lines["xdut.wl3"] = np.where((time > edge(1)) & (time < edge(1) + 1e-9), VDD, 0.0)
    pchb["xdut.xcore.xpre9_pchb"] = np.where((time > edge(1) + 0.5e-9) & (time < edge(1) + 2e-9), 0.0, VDD)
    vectors = raw(tmp_path, {"time": time, **lines, **pchb})
    expected = np.sum((time > edge(1) + 0.5e-9) & (time < edge(1) + 1e-9))
    assert figures.precharge_overlaps(vectors, VDD) == expected
    assert expected > 0


def test_no_overlap_when_precharge_waits(tmp_path):
    time = timeline(2)
    lines = {f"xdut.wl{r}": np.where((time > edge(1)) & (time < edge(1) + 1e-9), VDD, 0.0) for r in range(16)}
    pchb = {f"xdut.xcore.xpre{c}_pchb": np.where(time > edge(1) + 1.1e-9, 0.0, VDD) for c in range(16)}
    vectors = raw(tmp_path, {"time": time, **lines, **pchb})
    assert figures.precharge_overlaps(vectors, VDD) == 0


def q_after(time, delays):
    """Q toggling at each given edge after its delay."""
    q, level = np.zeros_like(time), 0.0
    for n, delay in delays.items():
        level = VDD - level
        q[time >= edge(n) + delay] = level
    return q


@pytest.mark.parametrize("first,second", [(1.5e-9, 2.5e-9), (2.5e-9, 1.5e-9)])
def test_access_time_takes_the_slower_read(tmp_path, first, second):
    time = timeline(6)
    vectors = raw(tmp_path, {"time": time, "clk": clock(time), "q": q_after(time, {2: first, 4: second})})
    worst = figures.access_time(vectors, VDD, [edge(2), edge(4)])
    assert worst == pytest.approx(2.5e-9, rel=0, abs=2 * STEP)


def test_access_time_fails_when_q_stays(tmp_path):
    time = timeline(6)
    vectors = raw(tmp_path, {"time": time, "clk": clock(time), "q": q_after(time, {2: 1e-9})})
    with pytest.raises(figures.FigureError):
        figures.access_time(vectors, VDD, [edge(2), edge(4)])


@pytest.mark.parametrize("splits", [(0.3, 0.1), (0.1, 0.3)])
def test_read_splits_takes_the_smallest(tmp_path, splits):
    time = timeline(4)
    sae = np.zeros_like(time)
    dl, dlb = np.full_like(time, VDD), np.full_like(time, VDD)
    for n, split in zip((1, 2), splits):
        fire = edge(n) + 2e-9
        sae[(time >= fire) & (time < fire + 1e-9)] = VDD
        dlb[(time >= edge(n)) & (time < fire + 1e-9)] = VDD - split
    vectors = raw(tmp_path, {"time": time, "xdut.sae": sae, "xdut.dl": dl, "xdut.dlb": dlb})
    assert figures.read_splits(vectors, VDD, edge(1)) == pytest.approx(0.1, abs=0.01)


def test_read_splits_skip_a_pulse_before_the_first_edge(tmp_path):
    time = timeline(3)
    sae = np.zeros_like(time)
    dl, dlb = np.full_like(time, VDD), np.full_like(time, VDD)
    sae[(time >= 0.5e-9) & (time < 1e-9)] = VDD
    fire = edge(1) + 2e-9
    sae[(time >= fire) & (time < fire + 1e-9)] = VDD
    dlb[(time >= edge(1)) & (time < fire + 1e-9)] = VDD - 0.2
    vectors = raw(tmp_path, {"time": time, "xdut.sae": sae, "xdut.dl": dl, "xdut.dlb": dlb})
    assert figures.read_splits(vectors, VDD, edge(1)) == pytest.approx(0.2, abs=0.01)
    with pytest.raises(figures.FigureError):
        figures.read_splits(vectors, VDD, edge(2))


@pytest.mark.parametrize("levels", [(1.1, 0.7), (0.7, 1.1)])
def test_write_margin_takes_the_weakest_write(tmp_path, levels):
    time = timeline(4)
    wde = np.zeros_like(time)
    q, qb = np.zeros_like(time), np.zeros_like(time)
    for n, level in zip((1, 2), levels):
        wde[(time >= edge(n) + 0.5e-9) & (time < edge(n) + 1.5e-9)] = VDD
        q[(time >= edge(n)) & (time < edge(n + 1))] = level
    vectors = raw(tmp_path, {"time": time, "xdut.wde": wde, "xdut.xcore.xr15c15_q": q, "xdut.xcore.xr15c15_qb": qb})
    assert figures.write_margin(vectors, VDD, "xr15c15") == pytest.approx(0.7, abs=0.01)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_raw(str(tmp_path / "absent.raw"))


def test_truncated_raw_file_fails(tmp_path):
    time = timeline(2)
    path = tmp_path / "result.raw"
    write_raw(path, {"time": time, "clk": clock(time)})
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 800])
    with pytest.raises(figures.FigureError):
        figures.read_raw(str(path))


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "result.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n" + bytes(64))
    with pytest.raises(figures.FigureError):
        figures.read_raw(str(path))


def test_missing_vector_fails(tmp_path):
    time = timeline(3)
    vectors = raw(tmp_path, {"time": time, "clk": clock(time)})
    with pytest.raises(figures.FigureError):
        figures.read_errors(vectors, VDD)


def test_command_line_fails_on_a_missing_run(tmp_path, capsys):
    assert figures.main(["rw_pattern", "--raw", str(tmp_path / "none.raw"), "--vdd", "1.2"]) == 1
    assert "error" in capsys.readouterr().err


def test_capture_counts_accesses_from_the_first_edge():
    edges = [5e-9, 15e-9, 25e-9]
    assert figures.capture(edges, 1) == 5e-9
    assert figures.capture(edges, 3) == 25e-9
    with pytest.raises(figures.FigureError):
        figures.capture(edges, 4)


def standby_time(stop=10e-6, step=100e-9):
    """Fine points over the five clock edges of the leakage run, then one every step up to stop."""
    quiet = np.arange(stop, 99e-9, -step)[::-1]
    return np.concatenate((np.arange(0, 60e-9, 10 * STEP), quiet))


def stopped_clock(time):
    return np.where(time < edge(5), clock(time), 0.0)


def standby_run(tmp_path, time, macro_ua, array_ua, clk=None, extra=None, without=None):
    """A leakage run that draws 100 uA while the clock runs and the given standby currents after it,
    with a third of the array figure on the precharge strap."""
    busy = time < edge(5)
    total = np.where(busy, 100.0, macro_ua) * 1e-3
    array = np.where(busy, 20.0, array_ua) * 1e-3
    vectors = {"time": time, "clk": stopped_clock(time) if clk is None else clk,
               **supplies(time, total, array / 3, 2 * array / 3), **(extra or {})}
    if without:
        vectors.pop(without)
    return raw(tmp_path, vectors)


def test_standby_figures_of_known_currents(tmp_path):
    found = figures.standby_figures(standby_run(tmp_path, standby_time(), 1.5, 0.6), VDD)
    assert found["macro_ua"] == pytest.approx(1.5, rel=0.01)
    assert found["array_ua"] == pytest.approx(0.6, rel=0.01)
    assert found["macro_drift_ua"] == pytest.approx(0, abs=1e-6)
    assert found["array_drift_ua"] == pytest.approx(0, abs=1e-6)
    assert found["window_points"] in (50, 51)


@pytest.mark.parametrize("early, late", [(1.0, 1.2), (1.2, 1.0)])
def test_standby_drift_is_the_later_half_less_the_earlier(tmp_path, early, late):
    time = standby_time()
    macro = np.where(time < 7.45e-6, early, late)
    found = figures.standby_figures(standby_run(tmp_path, time, macro, macro / 4), VDD)
    assert found["macro_drift_ua"] == pytest.approx(late - early, abs=0.01)
    assert found["array_drift_ua"] == pytest.approx((late - early) / 4, abs=0.0025)
    assert found["macro_ua"] == pytest.approx((early + late) / 2, abs=0.01)


def test_leakage_figures_print_the_locked_name(tmp_path, capsys):
    time = standby_time()
    standby_run(tmp_path, time, 1.5, 0.6, extra=storage(time))
    assert figures.main(["leakage", "--raw", str(tmp_path / "result.raw"), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["array_ua"]) == pytest.approx(0.6, rel=0.01)
    assert float(printed["macro_ua"]) == pytest.approx(1.5, rel=0.01)
    assert {"array_drift_ua", "macro_drift_ua", "window_points"} <= set(printed)


def test_standby_window_needs_points(tmp_path):
    vectors = standby_run(tmp_path, standby_time(step=500e-9), 1.5, 0.6)
    with pytest.raises(figures.FigureError, match="points"):
        figures.standby_figures(vectors, VDD)


@pytest.mark.parametrize("pulse", [8e-6, 1e-6])
def test_standby_fails_on_a_running_clock(tmp_path, pulse):
    time = standby_time()
    clk = stopped_clock(time)
    clk[(time >= pulse) & (time < pulse + 150e-9)] = VDD
    with pytest.raises(figures.FigureError, match="clock"):
        figures.standby_figures(standby_run(tmp_path, time, 1.5, 0.6, clk=clk), VDD)


@pytest.mark.parametrize("name", ["clk", "i(vdd)", figures.ARRAY_STRAP])
def test_standby_fails_without_a_vector(tmp_path, name):
    vectors = standby_run(tmp_path, standby_time(), 1.5, 0.6, without=name)
    with pytest.raises(figures.FigureError, match="missing"):
        figures.standby_figures(vectors, VDD)


def test_standby_fails_on_a_run_too_short_to_settle(tmp_path):
    vectors = standby_run(tmp_path, standby_time(stop=8e-6), 1.5, 0.6)
    with pytest.raises(figures.FigureError, match="ends at"):
        figures.standby_figures(vectors, VDD)
