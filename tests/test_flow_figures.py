import os
import time
from pathlib import Path

import pytest

from scripts import flow_figures
from scripts.flow_figures import FigureError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_known_answer():
    found = flow_figures.figures(case("route.rpt"), case("slow.rpt"), case("fast.rpt"))
    assert found == {
        "route_violations": 4,
        "setup_slack_slow_ns": 3.4355,
        "hold_slack_slow_ns": -0.0123,
        "setup_slack_fast_ns": 6.0766,
        "hold_slack_fast_ns": 0.0959,
    }


def test_corners_swapped():
    with pytest.raises(FigureError, match="not sg13g2_stdcell_slow"):
        flow_figures.figures(case("route.rpt"), case("fast.rpt"), case("slow.rpt"))


def test_both_libraries_loaded():
    both = case("slow.rpt").replace("checks_clean", "library sg13g2_stdcell_fast_1p32V_m40C\nchecks_clean")
    with pytest.raises(FigureError, match="alone"):
        flow_figures.corner_slacks(both, "slow")


def test_truncated_report():
    with pytest.raises(FigureError, match="hold_slack"):
        flow_figures.corner_slacks(case("slow_truncated.rpt"), "slow")


@pytest.mark.parametrize("old, new, message", [
    ("setup_slack 3.4355", "setup_slack 3.4x55", "not a number"),
    ("setup_slack 3.4355", "setup_slack", "not a number"),
    ("hold_slack -0.0123", "hold_slack nan", "not a number"),
    ("setup_slack 3.4355", "setup_slack 1e+30", "no constrained path"),
    ("hold_slack -0.0123", "hold_slack -0.0123\nhold_slack 0.5", "2 lines"),
    ("checks_clean 1", "checks_clean 0", "unconstrained"),
    ("checks_clean 1", "", "checks_clean"),
    ("unannotated_drivers 0", "unannotated_drivers 12", "without parasitics"),
    ("unannotated_drivers 0", "unannotated_drivers -1", "not a count"),
])
def test_garbled_timing(old, new, message):
    text = case("slow.rpt")
    assert old in text
    with pytest.raises(FigureError, match=message):
        flow_figures.corner_slacks(text.replace(old, new), "slow")


@pytest.mark.parametrize("old, new, message", [
    ("drc_violations 3", "", "drc_violations"),
    ("antenna_nets 1", "", "antenna_nets"),
    ("drc_violations 3", "drc_violations three", "not a count"),
    ("antenna_nets 1", "antenna_nets 1 2", "not a count"),
])
def test_garbled_route(old, new, message):
    with pytest.raises(FigureError, match=message):
        flow_figures.route_violations(case("route.rpt").replace(old, new))


def test_empty_reports():
    with pytest.raises(FigureError):
        flow_figures.route_violations("")
    with pytest.raises(FigureError):
        flow_figures.corner_slacks("", "fast")


def finished_flow(work):
    """A flow folder that finished after every source changed, with its final files as named."""
    results = work / flow_figures.RESULTS
    results.mkdir(parents=True)
    for suffix in ("odb", "v", "spef"):
        (results / f"6_final.{suffix}").write_text("x")
    done = work / "flow.done"
    done.touch()
    newest = max(source.stat().st_mtime for source in flow_figures.SOURCES)
    os.utime(done, (newest + 1, newest + 1))
    return results


def test_flow_not_finished(tmp_path):
    with pytest.raises(FigureError, match="did not finish"):
        flow_figures.measure(tmp_path)


def test_flow_older_than_sources(tmp_path):
    finished_flow(tmp_path)
    past = time.time() - 10 ** 6
    os.utime(tmp_path / "flow.done", (past, past))
    with pytest.raises(FigureError, match="older than"):
        flow_figures.measure(tmp_path)


@pytest.mark.parametrize("suffix", ["odb", "v", "spef"])
def test_final_file_missing(tmp_path, suffix):
    results = finished_flow(tmp_path)
    (results / f"6_final.{suffix}").unlink()
    with pytest.raises(FigureError, match=f"6_final.{suffix}"):
        flow_figures.measure(tmp_path)


def test_main_fails_without_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["flow_figures.py", str(tmp_path)])
    assert flow_figures.main() == 1
    assert capsys.readouterr().out == ""
