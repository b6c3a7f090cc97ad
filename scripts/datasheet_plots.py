"""The datasheet's access-time and energy plots, drawn from the figures of one signoff run of the macro."""

import argparse
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TYPICAL = "tt_1p20V_25C"
EXTRACTED_CORE = "* sram_core, extracted by Magic"
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

ENERGY_PARTS = ("precharge", "periphery")
MODEL_FIGURES = ("func_fj", "test_fj", "transistor_func_fj", "transistor_test_fj", "func_error_pct",
                 "test_error_pct")

# figures are printed with six significant digits, so a report and its runs agree to that
AGREEMENT = 1e-5

# PNG metadata is fixed, so that the same run draws the same file
METADATA = {"Software": None, "Description": "drawn by scripts/datasheet_plots.py"}


class PlotError(Exception):
    pass


def load_report(run):
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) \
            or not isinstance(report.get("checks"), dict) or "spec" not in report["checks"]:
        raise PlotError(f"{path}: no spec check or figures")
    return report


def report_figure(report, row):
    value = report["figures"].get(f"spec.{row}")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"report.json holds no figure of the row {row}")
    return float(value)


def printed(folder):
    """Every value that a run printed as "name = number": a deck's log, its post script's, or a
    command bench's."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            found.setdefault(match.group(1), []).append(value)
    return found


def bench_figure(run, bench, corner, name):
    folder = run / "spec" / bench / corner
    values = printed(folder).get(name, [])
    if not values:
        raise PlotError(f"{bench}.{name}: not printed at {corner} ({folder})")
    if len(set(values)) > 1 or not math.isfinite(values[0]):
        raise PlotError(f"{bench}.{name}: printed as {values} at {corner}")
    return values[0]


def check_extracted(run, bench, corner):
    path = run / "spec" / bench / corner / "cells.spice"
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if EXTRACTED_CORE not in lines:
        raise PlotError(f"{path}: the run did not simulate the extracted core")


def check_agrees(name, found, reported):
    if not math.isclose(found, reported, rel_tol=AGREEMENT, abs_tol=AGREEMENT):
        raise PlotError(f"{name} is {reported:g} in report.json and {found:g} in its runs")


def corners_and_limit(limits):
    """The specification's corners and the access-time limit, from its locked limits file."""
    try:
        specification = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{limits}: {error}") from None
    corners = [corner["name"] for corner in specification.get("corner", [])]
    rows = [row for row in specification.get("spec", []) if row.get("name") == "access_time"]
    if not corners or len(rows) != 1 or "max" not in rows[0]:
        raise PlotError(f"{limits}: no corners or no access_time row with a max")
    return corners, float(rows[0]["max"])


def access_times(run, report, corners):
    times = {}
    for corner in corners:
        check_extracted(run, "access", corner)
        times[corner] = bench_figure(run, "access", corner, "tacc_ns")
    check_agrees("the worst access time", max(times.values()), report_figure(report, "access_time"))
    return times


def energy(run, report):
    """Energy per operation at the typical corner in each mode: total, its parts, and the array as the rest."""
    check_extracted(run, "energy", TYPICAL)
    found = {}
    for mode in ("func", "test"):
        total = bench_figure(run, "energy", TYPICAL, f"{mode}_fj")
        parts = {part: bench_figure(run, "energy", TYPICAL, f"{mode}_{part}_fj") for part in ENERGY_PARTS}
        rest = total - sum(parts.values())
        if rest < -AGREEMENT * total:
            raise PlotError(f"energy: the {mode} parts add up to more than its total of {total:g} fJ")
        found[mode] = {"total": total, **parts, "array": max(rest, 0.0)}
    ratio = bench_figure(run, "energy", TYPICAL, "ratio_pct")
    check_agrees("energy_ratio", ratio, report_figure(report, "energy_ratio"))
    return found


def model(run, report, corners):
    """The model bench's figures at each corner, or None when the report holds no model row."""
    rows = ("model_energy_functional", "model_energy_test")
    if not any(f"spec.{row}" in report["figures"] for row in rows):
        return None
    found = {corner: {name: bench_figure(run, "model", corner, name) for name in MODEL_FIGURES}
             for corner in corners}
    for row, mode in zip(rows, ("func", "test")):
        worst = max(figures[f"{mode}_error_pct"] for figures in found.values())
        check_agrees(row, worst, report_figure(report, row))
    return found


def caption(figure, source):
    """Writes the source under the plot, wrapped to the figure's width, and leaves room for it."""
    width, height = figure.get_size_inches()
    lines = textwrap.wrap(source, int(width * 18)) + ["Drawn by scripts/datasheet_plots.py."]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3", ha="left", va="bottom",
                linespacing=1.3)
    figure.tight_layout(rect=(0, (len(lines) * 0.13 + 0.05) / height, 1, 1))


def draw_access(times, limit, source, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    names = list(times)
    bars = axes.bar(names, [times[name] for name in names], color="#4c72b0", width=0.6)
    axes.bar_label(bars, fmt="%.2f ns", fontsize=7)
    axes.axhline(limit, color="#c44e52", linestyle="--", linewidth=1)
    axes.text(len(names) - 0.5, limit, f"limit {limit:g} ns", color="#c44e52", fontsize=7, ha="right",
              va="bottom")
    axes.set_ylim(0, limit * 1.15)
    axes.set_ylabel("clock edge to Q (ns)", fontsize=8)
    axes.set_title("Read access time at each corner", fontsize=9)
    axes.tick_params(labelsize=7)
    caption(figure, f"access.tacc_ns of the run in {source}, sram_core extracted by Magic.")
    figure.savefig(path, metadata=METADATA)
    plt.close(figure)


def draw_energy(parts, models, source, path):
    columns = 2 if models else 1
    figure, panels = plt.subplots(1, columns, figsize=(3.4 * columns + 0.6, 3.6), dpi=100, squeeze=False,
                                  width_ratios=[1, 2][:columns])
    axes = panels[0][0]

    # transistor energy split into its parts
    modes = {"functional": parts["func"], "test mode": parts["test"]}
    colours = {"precharge": "#4c72b0", "periphery": "#dd8452", "array": "#55a868"}
    labels = {"precharge": "precharge row", "periphery": "periphery", "array": "array"}
    bottom = [0.0] * len(modes)
    for part in ("precharge", "periphery", "array"):
        heights = [mode[part] for mode in modes.values()]
        axes.bar(list(modes), heights, bottom=bottom, color=colours[part], width=0.55, label=labels[part])
        bottom = [low + height for low, height in zip(bottom, heights)]
    for index, mode in enumerate(modes.values()):
        axes.text(index, mode["total"], f"{mode['total']:.0f} fJ", ha="center", va="bottom", fontsize=7)
    ratio = parts["test"]["total"] / parts["func"]["total"] * 100
    axes.set_ylim(0, parts["func"]["total"] * 1.2)
    axes.set_ylabel("energy per operation (fJ)", fontsize=8)
    axes.set_title(f"Transistors at {TYPICAL}\ntest mode {ratio:.1f}% of functional", fontsize=8)
    axes.legend(fontsize=6.5, loc="upper right")
    axes.tick_params(labelsize=7)
    text = f"energy.*_fj at {TYPICAL} of the run in {source}, sram_core extracted by Magic,"

    # model against the transistors of its own comparison run
    if models:
        axes = panels[0][1]
        corners = list(models)
        width = 0.2
        series = (("transistor_func_fj", "functional, transistors", "#4c72b0", None),
                  ("func_fj", "functional, model", "#a1b9df", "func_error_pct"),
                  ("transistor_test_fj", "test mode, transistors", "#dd8452", None),
                  ("test_fj", "test mode, model", "#f2c3a0", "test_error_pct"))
        for offset, (name, label, colour, error) in enumerate(series):
            places = [index + (offset - 1.5) * width for index in range(len(corners))]
            bars = axes.bar(places, [models[corner][name] for corner in corners], width, color=colour,
                            label=label)
            if error:
                axes.bar_label(bars, [f"{models[corner][error]:.1f}%" for corner in corners], fontsize=5.5)
        axes.set_xticks(range(len(corners)), corners, fontsize=6.5, rotation=15)
        axes.tick_params(axis="y", labelsize=7)
        axes.set_ylim(0, max(max(figures[name] for name, *_ in series) for figures in models.values()) * 1.25)
        axes.set_title("Model bench, model against transistors, error in %", fontsize=8)
        axes.legend(fontsize=6, ncols=2, loc="upper left")
        text += " and model.* of the same run."
    else:
        text += " which holds no figures of the model."
    caption(figure, text)
    figure.savefig(path, metadata=METADATA)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/sram256x1",
                        help="the signoff run's folder, with report.json and the spec runs")
    parser.add_argument("--limits", default="signoff/sram256x1.limits.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    source = f"{args.run.rstrip('/')}/report.json"
    try:
        corners, limit = corners_and_limit(Path(args.limits))
        report = load_report(run)
        times = access_times(run, report, corners)
        parts = energy(run, report)
        models = model(run, report, corners)
        if not out.is_dir():
            raise PlotError(f"{out}: no such folder")
    except PlotError as error:
        print(f"error: datasheet plots: {error}", file=sys.stderr)
        return 1
    draw_access(times, limit, source, out / "access_time.png")
    draw_energy(parts, models, source, out / "energy.png")
    for name in ("access_time.png", "energy.png"):
        print(f"{out / name}: {(out / name).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
