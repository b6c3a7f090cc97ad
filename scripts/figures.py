"""Figures of the macro benches, from the raw file that each deck writes into its run folder."""

import argparse
import os
import sys

import numpy as np

RAW = "result.raw"
PERIOD = 10e-9
FIRST_EDGE = 5e-9

# Strap currents are read from the strap resistors themselves. Their kit model carries a corner factor
# and a temperature coefficient, so a drop divided by the drawn 1 ohm reads 27% high at 105 C.
PRECHARGE_STRAP = "i(@r.xdut.xstrappre.r1[i])"
ARRAY_STRAP = "i(@r.xdut.xstraparray.r1[i])"

# periphery groups, each on a strap of its own
GROUPS = ("clock", "chain", "row", "column", "data")
GROUP_STRAPS = {group: f"i(@r.xdut.xstrap{group}.r1[i])" for group in GROUPS}

# the groups must account for the periphery's supply charge to within this share of the total
UNASSIGNED_TOLERANCE = 0.01

# a read error is a Q more than 10% of VDD away from the expected rail
READ_TOLERANCE = 0.1

# the energy bench: up(r0,w1) over a row and the first access of the next in each mode, then
# no-operation cycles, the first of which is left out of the idle figures
ENERGY_OPERATIONS = 33
ENERGY_NOP_SETTLE = 1
ENERGY_NOPS = 3

# The March benches run March C- over the BIST's window of eight words, 80 accesses. The BIST
# starts at the first edge, so the second edge captures its first access.
MARCH_ACCESSES = 80
MARCH_FIRST_ACCESS = 2

# check and expect are sampled this long before the strobe edge, where they are settled
SAMPLE_AHEAD = 0.2e-9


class FigureError(Exception):
    pass


def read_raw(path):
    """Time and vectors of an ngspice binary raw file, by lower-case name without v()."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise FigureError(f"{path}: not an ngspice binary raw file")
    header = data[:marker].decode(errors="replace").split("\n")
    fields = {}
    names, inside = [], False
    for line in header:
        if inside and line.startswith(("\t", " ")) and line.strip():
            parts = line.split()
            if len(parts) < 3:
                raise FigureError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        inside = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            inside = True
    if "complex" in fields.get("Flags", ""):
        raise FigureError(f"{path}: complex data, not a transient")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise FigureError(f"{path}: header has no variable or point count") from None
    if count != len(names) or count < 2:
        raise FigureError(f"{path}: {len(names)} variables listed, {count} declared")
    body = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if body.size < count * points:
        raise FigureError(f"{path}: {body.size // count} points stored, {points} declared")
    table = body[: count * points].reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise FigureError(f"{path}: non-finite values")
    vectors = {}
    for index, name in enumerate(names):
        plain = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        vectors[plain] = table[:, index]
    if names[0] != "time" or np.any(np.diff(table[:, 0]) < 0):
        raise FigureError(f"{path}: first vector is not a rising time")
    return vectors


def vector(vectors, name):
    if name not in vectors:
        raise FigureError(f"vector {name} is missing from the raw file")
    return vectors[name]


def at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise FigureError(f"{instant * 1e9:.3f} ns lies outside the run")
    return float(np.interp(instant, time, values))


def rising_edges(time, values, level):
    """Times at which values cross level upwards, interpolated between points."""
    above = values >= level
    indices = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for i in indices:
        span = values[i + 1] - values[i]
        edges.append(time[i] + (level - values[i]) / span * (time[i + 1] - time[i]))
    return np.array(edges)


def crossing_after(time, values, level, start, stop):
    """First time in (start, stop] at which values cross level in either direction."""
    mask = (time > start) & (time <= stop)
    indices = np.nonzero(mask)[0]
    if indices.size == 0:
        return None
    side = values[indices[0] - 1] >= level if indices[0] > 0 else values[indices[0]] >= level
    for i in indices:
        if (values[i] >= level) != side:
            span = values[i] - values[i - 1]
            return time[i - 1] + (level - values[i - 1]) / span * (time[i] - time[i - 1])
    return None


def clock_edges(vectors, vdd):
    edges = rising_edges(vector(vectors, "time"), vector(vectors, "clk"), vdd / 2)
    if edges.size < 2:
        raise FigureError("fewer than two clock edges")
    return edges


def undecided(vectors, vdd, instant):
    """Storage nodes between 10% and 90% of VDD at the start of the measured interval."""
    time = vector(vectors, "time")
    nodes = sorted(name for name in vectors if name.startswith("xdut.xcore.xr") and name.endswith(("_q", "_qb")))
    if len(nodes) != 512:
        raise FigureError(f"{len(nodes)} storage nodes saved, 512 expected")
    values = [at(time, vectors[name], instant) for name in nodes]
    return sum(0.1 * vdd < value < 0.9 * vdd for value in values)


def read_errors(vectors, vdd):
    """Reads strobed at each clock edge with check high, and those whose Q misses the expected rail."""
    time, q = vector(vectors, "time"), vector(vectors, "q")
    check, expect = vector(vectors, "check"), vector(vectors, "expect")
    reads = errors = 0
    for edge in clock_edges(vectors, vdd):
        if edge - SAMPLE_AHEAD < time[0]:
            continue
        if at(time, check, edge - SAMPLE_AHEAD) < vdd / 2:
            continue
        wanted = vdd if at(time, expect, edge - SAMPLE_AHEAD) >= vdd / 2 else 0.0
        reads += 1
        errors += abs(at(time, q, edge) - wanted) > READ_TOLERANCE * vdd
    if reads == 0:
        raise FigureError("no read was strobed")
    return reads, errors


def energies(vectors, start, stop):
    """Supply energy over [start, stop] of the whole macro, of its precharge row and array straps and
    of each periphery group's strap."""
    time = vector(vectors, "time")
    supply = vector(vectors, "vdd")
    current = -vector(vectors, "i(vdd)")
    mask = (time >= start) & (time <= stop)
    if not start < stop or mask.sum() < 3:
        raise FigureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns holds too few points")

    def integral(power):
        grid = np.concatenate(([start], time[mask], [stop]))
        values = np.interp(grid, time, power)
        return float(np.trapezoid(values, grid))

    parts = {"total": integral(supply * current),
             "precharge": integral(vector(vectors, PRECHARGE_STRAP) * supply),
             "array": integral(vector(vectors, ARRAY_STRAP) * supply)}
    for group, strap in GROUP_STRAPS.items():
        parts[group] = integral(vector(vectors, strap) * supply)

    # a device fed from VDD past every strap would leave charge that no group accounts for
    unassigned = parts["total"] - parts["precharge"] - parts["array"] - sum(parts[g] for g in GROUPS)
    if abs(unassigned) > UNASSIGNED_TOLERANCE * abs(parts["total"]):
        raise FigureError(f"{unassigned * 1e15:.3g} fJ of {parts['total'] * 1e15:.3g} fJ passed no strap")
    return parts


def precharge_overlaps(vectors, vdd):
    """Time points at which any PCHB is low while any word line is above VDD/2."""
    pchb = [vectors[name] for name in vectors if name.startswith("xdut.xcore.xpre") and name.endswith("_pchb")]
    lines = [vectors[name] for name in vectors if name.startswith("xdut.wl")]
    if len(pchb) != 16 or len(lines) != 16:
        raise FigureError(f"{len(pchb)} PCHB and {len(lines)} word lines saved, 16 of each expected")
    low = np.min(np.vstack(pchb), axis=0) < vdd / 2
    open_line = np.max(np.vstack(lines), axis=0) > vdd / 2
    return int(np.sum(low & open_line))


def access_time(vectors, vdd, edges):
    """Longest delay from a capturing clock edge to Q crossing 50%, over the given edges."""
    time, q = vector(vectors, "time"), vector(vectors, "q")
    worst = 0.0
    for edge in edges:
        crossing = crossing_after(time, q, vdd / 2, edge, edge + PERIOD)
        if crossing is None:
            raise FigureError(f"Q did not change after the edge at {edge * 1e9:.3f} ns")
        worst = max(worst, crossing - edge)
    return worst


def read_splits(vectors, vdd, start):
    """Smallest DL/DLB split at each rising edge of SAE after start.

    The delay chain settles from zero at the start of a run and may pulse SAE once before the first
    clock edge, with no read behind it.
    """
    time = vector(vectors, "time")
    dl, dlb = vector(vectors, "xdut.dl"), vector(vectors, "xdut.dlb")
    fires = rising_edges(time, vector(vectors, "xdut.sae"), vdd / 2)
    fires = fires[fires > start]
    if fires.size == 0:
        raise FigureError("the sense amplifier never fired")
    return min(abs(at(time, dl, fire) - at(time, dlb, fire)) for fire in fires)


def write_margin(vectors, vdd, cell):
    """Smallest |Q - QB| of a cell at each falling edge of WDE."""
    time = vector(vectors, "time")
    wde = vector(vectors, "xdut.wde")
    falls = rising_edges(time, -wde, -vdd / 2)
    if falls.size == 0:
        raise FigureError("no write happened")
    q, qb = vector(vectors, f"xdut.xcore.{cell}_q"), vector(vectors, f"xdut.xcore.{cell}_qb")
    return min(abs(at(time, q, fall) - at(time, qb, fall)) for fall in falls)


def capture(edges, access):
    """The clock edge that captures an access, counted from 1; the first edge captures the first access."""
    if access > len(edges):
        raise FigureError(f"the run has {len(edges)} clock edges, access {access} needs one more")
    return edges[access - 1]


def energy_figures(vectors, edges):
    """Energy an operation in each mode and of a no-operation cycle, fJ, whole and by part."""
    first_nop = 1 + 2 * ENERGY_OPERATIONS + ENERGY_NOP_SETTLE
    windows = {"func": (1, ENERGY_OPERATIONS), "test": (1 + ENERGY_OPERATIONS, ENERGY_OPERATIONS),
               "nop": (first_nop, ENERGY_NOPS)}
    found = {}
    for mode, (first, count) in windows.items():
        parts = energies(vectors, capture(edges, first), capture(edges, first + count))
        found[f"{mode}_fj"] = parts["total"] / count * 1e15
        found[f"{mode}_precharge_fj"] = parts["precharge"] / count * 1e15
        found[f"{mode}_periphery_fj"] = (parts["total"] - parts["precharge"] - parts["array"]) / count * 1e15
        for group in GROUPS:
            found[f"{mode}_{group}_fj"] = parts[group] / count * 1e15
    found["ratio_pct"] = found["test_fj"] / found["func_fj"] * 100
    return found


def march_energy(vectors, edges):
    """Energy an operation over the BIST's March C- window, fJ, whole and of the precharge row."""
    first = capture(edges, MARCH_FIRST_ACCESS)
    parts = energies(vectors, first, capture(edges, MARCH_FIRST_ACCESS + MARCH_ACCESSES))
    return {"energy_fj": parts["total"] / MARCH_ACCESSES * 1e15,
            "precharge_fj": parts["precharge"] / MARCH_ACCESSES * 1e15}


# standby is averaged over the last 5 us of the leakage run, after the clock has stayed low for 4.9 us
STANDBY_WINDOW = 5e-6
STANDBY_QUIET = 4.9e-6
STANDBY_POINTS = 40


def standby_figures(vectors, vdd):
    """Mean standby current of the whole macro and of its precharge row and array, uA, and the drift
    of each, the mean over the window's second half less that over its first half."""
    time = vector(vectors, "time")
    stop = time[-1]
    start = stop - STANDBY_WINDOW
    middle = start + STANDBY_WINDOW / 2
    if start - STANDBY_QUIET < time[0]:
        raise FigureError(f"the run ends at {stop * 1e9:.1f} ns, before a quiet stretch and its window")

    points = int(np.sum(time >= start))
    if points < STANDBY_POINTS:
        raise FigureError(f"the standby window holds {points} points, at least {STANDBY_POINTS} needed")

    clock = vector(vectors, "clk")[time >= start - STANDBY_QUIET]
    if np.max(np.abs(clock)) > 0.1 * vdd:
        raise FigureError("the clock is not held low through the quiet stretch and the standby window")

    voltage = at(time, vector(vectors, "vdd"), stop)

    def currents(first, last):
        parts = energies(vectors, first, last)
        scale = 1e6 / ((last - first) * voltage)
        return parts["total"] * scale, (parts["precharge"] + parts["array"]) * scale

    macro, array = currents(start, stop)
    early, late = currents(start, middle), currents(middle, stop)
    return {"array_ua": array, "macro_ua": macro, "array_drift_ua": late[1] - early[1],
            "macro_drift_ua": late[0] - early[0], "window_points": points}


def figures(bench, vectors, vdd):
    edges = clock_edges(vectors, vdd)
    found = {"undecided": undecided(vectors, vdd, capture(edges, 1))}
    if bench in ("rw_pattern", "rw_mismatch", "march_func", "march_test", "access", "power"):
        found["reads"], found["errors"] = read_errors(vectors, vdd)
    if bench in ("rw_mismatch", "access"):
        found["split_mv"] = read_splits(vectors, vdd, capture(edges, 1)) * 1e3
    if bench == "rw_mismatch":
        found["write_node_mv"] = write_margin(vectors, vdd, "xr15c15") * 1e3
    if bench in ("march_func", "march_test"):
        found.update(march_energy(vectors, edges))
    if bench == "access":
        found["tacc_ns"] = access_time(vectors, vdd, [capture(edges, 4), capture(edges, 6)]) * 1e9
    if bench == "energy":
        found.update(energy_figures(vectors, edges))
        found["overlaps"] = precharge_overlaps(vectors, vdd)
    if bench == "power":
        cycles = 20
        parts = energies(vectors, capture(edges, 1), capture(edges, 1 + cycles))
        found["power_mw"] = parts["total"] / (cycles * PERIOD) * 1e3
    if bench == "leakage":
        found.update(standby_figures(vectors, vdd))
    return found


def run(parser, argv, label, compute):
    """Adds --raw and --vdd to a post script's parser, computes its figures from the run folder's raw
    file and prints them, or prints the error and returns 1."""
    parser.add_argument("--raw", default=None)
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        path = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), RAW)
        found = compute(args, read_raw(path), vdd)
    except (FigureError, KeyError, ValueError) as error:
        print(f"error: figures of {label(args)}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    return run(parser, argv, lambda args: args.bench, lambda args, vectors, vdd: figures(args.bench, vectors, vdd))


if __name__ == "__main__":
    sys.exit(main())
