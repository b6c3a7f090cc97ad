"""Figures of the test_pause bench: read errors after each pause of the clock in test mode."""

import argparse
import sys
from pathlib import Path

import numpy as np

# the project root, so that the script runs from any folder and shares figures with the tests
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts import figures  # noqa: E402
from scripts.figures import FigureError, at, vector  # noqa: E402

COLUMNS = 16

# an edge interval within this of the period is a normal cycle, and one longer by at least
# PAUSE_SHORTEST is a pause
INTERVAL_TOLERANCE = 0.1e-9
PAUSE_SHORTEST = 1e-9


def pauses(edges):
    """Index of the edge that ends each pause, and the pause: how much longer than the period the clock stayed low."""
    found = []
    for index, interval in enumerate(np.diff(edges), start=1):
        extra = interval - figures.PERIOD
        if abs(extra) <= INTERVAL_TOLERANCE:
            continue
        if extra < PAUSE_SHORTEST:
            raise FigureError(f"edge interval of {interval * 1e9:.3f} ns before edge {index + 1} is neither "
                              "the period nor a pause")
        found.append((index, extra))
    if not found:
        raise FigureError("the clock never paused")
    return found


def pause_name(length):
    return f"{round(length * 1e9)}ns"


def window(vectors, start, stop):
    time = vector(vectors, "time")
    keep = (time >= start) & (time <= stop)
    return {name: values[keep] for name, values in vectors.items()}


def errors_after_pauses(vectors, vdd, edges, ends):
    """Reads and read errors strobed after the edge that ends each pause, up to the edge that ends the next."""
    time = vector(vectors, "time")
    found = []
    for number, end in enumerate(ends):
        # both limits fall while the clock is high, so no edge is cut in two
        start = edges[end] + figures.PERIOD / 4
        stop = edges[ends[number + 1]] + figures.PERIOD / 4 if number + 1 < len(ends) else time[-1]
        found.append(figures.read_errors(window(vectors, start, stop), vdd))
    return found


def longest_clean_pause(results):
    """Longest pause that, with every shorter one, gave no read error; zero when the shortest failed."""
    clean = 0.0
    for length, errors in sorted(results):
        if errors:
            break
        clean = length
    return clean


def opened_row(vectors, vdd, start, stop):
    """The one row whose word line rises above VDD/2 between two instants."""
    time = vector(vectors, "time")
    inside = (time >= start) & (time <= stop)
    rows = [row for row in range(COLUMNS) if np.any(vector(vectors, f"xdut.wl{row}")[inside] > vdd / 2)]
    if len(rows) != 1:
        raise FigureError(f"{len(rows)} word lines open between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, one expected")
    return rows[0]


def floating_lines(vectors, vdd, instant, row):
    """Worst split of the columns whose precharge is off at an instant, against the cells of a row, and the
    lower line of that column. The split is the line on a cell's 1 side less the line on its 0 side, so a
    negative split writes the opposite value once the row opens."""
    time = vector(vectors, "time")
    lines = []
    for column in range(COLUMNS):
        if at(time, vector(vectors, f"xdut.xcore.xpre{column}_pchb"), instant) < vdd / 2:
            continue
        bl = at(time, vector(vectors, f"xdut.bl{column}"), instant)
        blb = at(time, vector(vectors, f"xdut.blb{column}"), instant)
        q = at(time, vector(vectors, f"xdut.xcore.xr{row}c{column}_q"), instant)
        qb = at(time, vector(vectors, f"xdut.xcore.xr{row}c{column}_qb"), instant)
        lines.append((bl - blb if q > qb else blb - bl, min(bl, blb)))
    if not lines:
        raise FigureError(f"no column floats at {instant * 1e9:.3f} ns")
    return min(lines)


def changed_cells(vectors, before, after):
    """Cells whose stored value differs between two instants."""
    time = vector(vectors, "time")
    changed = 0
    for row in range(COLUMNS):
        for column in range(COLUMNS):
            q = vector(vectors, f"xdut.xcore.xr{row}c{column}_q")
            qb = vector(vectors, f"xdut.xcore.xr{row}c{column}_qb")
            held = at(time, q, before) > at(time, qb, before)
            changed += held != (at(time, q, after) > at(time, qb, after))
    return changed


def figures_of(vectors, vdd):
    edges = figures.clock_edges(vectors, vdd)
    found = {"undecided": figures.undecided(vectors, vdd, figures.capture(edges, 1))}
    found["reads"], found["read_errors"] = figures.read_errors(vectors, vdd)
    ends, lengths = zip(*pauses(edges))
    names = [pause_name(length) for length in lengths]
    if len(set(names)) != len(names):
        raise FigureError(f"two pauses share a name: {', '.join(names)}")
    if ends[-1] + 1 >= len(edges):
        raise FigureError("the run stops before the access after the last pause is over")
    results = []
    for end, length, name, (_, errors) in zip(ends, lengths, names,
                                               errors_after_pauses(vectors, vdd, edges, ends)):
        row = opened_row(vectors, vdd, edges[end], edges[end + 1])
        split, low = floating_lines(vectors, vdd, edges[end], row)
        found[f"read_errors_{name}"] = errors
        found[f"changed_cells_{name}"] = changed_cells(vectors, edges[end], edges[end + 1])
        found[f"split_mv_{name}"] = split * 1e3
        found[f"line_low_mv_{name}"] = low * 1e3
        results.append((length, errors))
    found["longest_clean_pause_ns"] = longest_clean_pause(results) * 1e9
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    return figures.run(parser, argv, lambda args: "test_pause", lambda args, vectors, vdd: figures_of(vectors, vdd))


if __name__ == "__main__":
    sys.exit(main())
