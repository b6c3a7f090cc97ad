"""The model bench: characterises the timed model from a macro run at one corner, runs the model and the
transistors over the same short sequence in each mode, and prints the energy of both and their error."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import figures  # noqa: E402
from scripts.figures import FigureError, at, capture, clock_edges, crossing_after, energies, vector  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
with open(ROOT / "signoff/sram256x1.toml", "rb") as config:
    CELLS = tuple(tomllib.load(config)["library"]["cells"])
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.I)
SIMULATOR_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                             r"unable to open|could not find|no such", re.I | re.M)

# operations of tests/cases/model_characterise.seq by role, and the column each one selects
CHARACTERISE_WRITES = (1, 3)
CHARACTERISE_READS = (2, 4)
CHARACTERISE_NOP = 5
CHARACTERISE_FLOATING = (6, 7, 8)
CHARACTERISE_COLUMN = 3
FLOATING_COLUMNS = range(2, 16)
OPERATIONS = {1: 3, 2: 3, 3: 3, 4: 3, 5: 3, 6: 0, 7: 0, 8: 0}
TEST_MODE_HIGH = (6, 7)

# the comparison sequence: three words and a row change in functional mode, then five words and a row
# change in test mode
COMPARE_OPERATIONS = {"func": 7, "test": 11}

# the model's parameters, in the order of its parameter list
PARAMETERS = ("access_ns", "vdd", "read_fj", "write_fj", "nop_fj", "toggle_fj", "switch_fj", "line_ff",
              "pulse_drop_v", "selected_drop_v", "opposite_drop_v")


def flatten(deck, cells=CELLS, root=ROOT):
    """The deck with its includes expanded, $ROOT replaced and the listed cells' own netlists left out."""
    lines = []
    for line in Path(deck).read_text().replace("$ROOT", str(root)).splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        name = Path(match.group(1))
        if name.stem in cells:
            continue
        for folder in (Path(deck).parent, root):
            if (folder / name).is_file():
                lines += flatten(folder / name, cells, root).splitlines()
                break
        else:
            raise FigureError(f"{deck}: cannot find {name}")
    return "\n".join(lines) + "\n"


def run_deck(deck, folder, header, netlist, pdk_root):
    """Writes the deck into the run folder behind the corner's header and netlist, runs ngspice and
    returns the raw file's vectors."""
    body = flatten(deck)
    title, _, rest = body.partition("\n")
    name = Path(deck).stem
    text = (f"{title}\n.include {header}\n.include {Path(pdk_root) / STANDARD_CELLS}\n.include {netlist}\n"
            + rest.replace("write result.raw", f"write {name}.raw"))
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    failure = SIMULATOR_ERROR.search(output)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise FigureError(f"{name}: ngspice failed ({reason}), see {folder / (name + '.log')}")
    return figures.read_raw(folder / f"{name}.raw")


def window(vectors, edges, operation):
    """Start and end of an operation, from its capturing edge to the next."""
    return capture(edges, operation), capture(edges, operation + 1)


def lowest(vectors, name, start, stop):
    time = vector(vectors, "time")
    values = vector(vectors, name)
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 3:
        raise FigureError(f"{name} has too few points from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return float(values[mask].min())


def excursions(vectors, edges, operation, reference):
    """Each bit line's level at the operation's capturing edge ("start") or at the next edge ("stop"),
    less its lowest level within the operation, by column. From the start it is the line's drop in
    the window, to the stop its rise in the precharge phase."""
    start, stop = window(vectors, edges, operation)
    instant = {"start": start, "stop": stop}[reference]
    time = vector(vectors, "time")
    found = {}
    for column in range(16):
        pair = []
        for side in ("bl", "blb"):
            name = f"xdut.{side}{column}"
            pair.append(at(time, vector(vectors, name), instant) - lowest(vectors, name, start, stop))
        found[column] = tuple(pair)
    return found


def swings(vectors, edges, operation):
    return excursions(vectors, edges, operation, "start")


def restores(vectors, edges, operation):
    return excursions(vectors, edges, operation, "stop")


def levels(vectors, edges, operation, columns):
    """Lowest line of each column within an operation."""
    start, stop = window(vectors, edges, operation)
    return [min(lowest(vectors, f"xdut.bl{c}", start, stop), lowest(vectors, f"xdut.blb{c}", start, stop))
            for c in columns]


def kind(operation):
    if operation in CHARACTERISE_WRITES:
        return "write"
    return "nop" if operation == CHARACTERISE_NOP else "read"


def precharge_events(operations):
    """For each characterisation operation, by the model's rules: the PCHB gates that rise as it starts
    (every column whose precharge was on, unless it is a no-operation cycle), the columns that its
    precharge phase restores, and the gates that change source between PRB and the column's own gate."""
    on, local, events = set(range(16)), set(), {}
    for operation in operations:
        enabled = operation != CHARACTERISE_NOP
        low_power = enabled and operation in TEST_MODE_HIGH
        selected = OPERATIONS[operation]
        own = {c for c in range(16) if low_power and c != selected}
        restored = [c for c in (selected - 1, selected, selected + 1) if 0 <= c < 16] if low_power \
            else list(range(16))
        events[operation] = (len(on) if enabled else 0, restored, len(own ^ local))
        on, local = set(restored), own
    return events


def precharge_fit(kinds, rows, targets):
    """Energy of one column's PCHB gate rising (fJ), bit-line capacitance (fF) and energy of one gate
    changing source (fJ), from the chain and precharge groups' energy of each operation (fJ) against
    [gates risen, VDD times the volts restored, gates switched], each kind of operation with a fixed
    energy of its own."""
    names = sorted(set(kinds))
    rows, targets = np.array(rows, dtype=float), np.array(targets, dtype=float)
    if rows.shape != (targets.size, 3) or len(kinds) != targets.size:
        raise FigureError("the precharge fit needs three terms and a kind for each operation")
    design = np.hstack([np.array([[float(k == name) for name in names] for k in kinds]), rows])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise FigureError("the operations cannot separate gate, line and switching energy")
    solution, *_ = np.linalg.lstsq(design, targets, rcond=None)
    toggle_fj, line_ff, switch_fj = (float(value) for value in solution[-3:])
    if toggle_fj < 0 or line_ff <= 0 or switch_fj < 0:
        raise FigureError(f"precharge fit gave {toggle_fj:.3g} fJ a gate, {line_ff:.3g} fF a line and "
                          f"{switch_fj:.3g} fJ a switch")
    return toggle_fj, line_ff, switch_fj


def characterise(vectors, vdd):
    """The model's parameters from the characterisation run."""
    edges = clock_edges(vectors, vdd)
    time = vector(vectors, "time")
    supply = at(time, vector(vectors, "vdd"), edges[0])

    # energy of each operation, whole and by supply group
    parts = {}
    for operation in OPERATIONS:
        start, stop = window(vectors, edges, operation)
        parts[operation] = energies(vectors, start, stop)

    # PRB charges a column's PCHB gate from the chain group and the column's own gate from the
    # precharge row, so the gate energy is fitted to the two groups together
    events = precharge_events(OPERATIONS)
    rows, targets = [], []
    for operation in OPERATIONS:
        amounts = restores(vectors, edges, operation)
        risen, restored, switched = events[operation]
        rows.append([risen, supply * sum(sum(amounts[c]) for c in restored), switched])
        targets.append((parts[operation]["chain"] + parts[operation]["precharge"]) * 1e15)
    toggle_fj, line_ff, switch_fj = precharge_fit([kind(k) for k in OPERATIONS], rows, targets)
    fixed = {k: parts[k]["total"] * 1e15 - toggle_fj * row[0] - line_ff * row[1] - switch_fj * row[2]
             for k, row in zip(OPERATIONS, rows)}
    floating_levels = [levels(vectors, edges, k, FLOATING_COLUMNS) for k in CHARACTERISE_FLOATING]

    # pulse drop on the unselected columns and on the selected one in the functional reads
    unselected, opposite, selected = [], [], []
    for operation in CHARACTERISE_READS:
        drops = swings(vectors, edges, operation)
        for column, pair in drops.items():
            if column == CHARACTERISE_COLUMN:
                selected.append(max(pair))
            else:
                unselected.append(max(pair))
                opposite.append(min(pair))
    pulse_drop_v = float(np.mean(unselected))
    opposite_drop_v = float(np.mean(opposite))
    selected_drop_v = float(np.mean(selected))

    # A floating line after one, two and three pulses. The model takes each pulse as pulse_drop_v
    # down to VSS, and these levels show how far a single pulse takes it.
    mean_levels = [float(np.mean(values)) for values in floating_levels]

    # access time of the two functional reads
    q = vector(vectors, "q")
    delays = []
    for operation in CHARACTERISE_READS:
        edge = capture(edges, operation)
        crossing = crossing_after(time, q, vdd / 2, edge, edge + figures.PERIOD)
        if crossing is None:
            raise FigureError(f"Q did not change after the read of operation {operation}")
        delays.append(crossing - edge)

    return {
        "access_ns": max(delays) * 1e9,
        "vdd": supply,
        "read_fj": float(np.mean([fixed[k] for k in CHARACTERISE_READS])),
        "write_fj": float(np.mean([fixed[k] for k in CHARACTERISE_WRITES])),
        "nop_fj": fixed[CHARACTERISE_NOP],
        "toggle_fj": toggle_fj,
        "switch_fj": switch_fj,
        "line_ff": line_ff,
        "pulse_drop_v": pulse_drop_v,
        "selected_drop_v": selected_drop_v,
        "opposite_drop_v": opposite_drop_v,
        "floating_levels": mean_levels,
    }


def transistor_energy(vectors, vdd):
    """Energy per operation of the comparison run in each mode, fJ, with the run's read errors and
    the storage nodes undecided at its first capturing edge."""
    edges = clock_edges(vectors, vdd)
    found = {"undecided": figures.undecided(vectors, vdd, capture(edges, 1))}
    found["reads"], found["errors"] = figures.read_errors(vectors, vdd)
    first = 1
    for mode, count in COMPARE_OPERATIONS.items():
        parts = energies(vectors, capture(edges, first), capture(edges, first + count))
        found[mode] = parts["total"] / count * 1e15
        first += count
    return found


def model_energy(parameters, folder, sequence):
    """Energy per operation of the model in each mode, fJ, and its errors and violations."""
    program = folder / "model_sequence.vvp"
    command = ["iverilog", "-g2012", "-s", "model_sequence", f"-DSEQUENCE=\"{sequence}\"",
               "-I", str(ROOT / "benches/cosim"), "-o", str(program)]
    command += [f"-Pmodel_sequence.{name}={parameters[name]:.9g}" for name in PARAMETERS]
    command += [str(ROOT / "benches/model/model_sequence.sv"), str(ROOT / "rtl/sram256x1_model.sv")]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise FigureError(f"the model did not compile: {built.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if ran.returncode != 0:
        raise FigureError(f"the model run failed: {ran.stderr.strip()}")
    return parse_model_output(ran.stdout)


def parse_model_output(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = {"func_fj", "test_fj", "reads", "errors", "violations"} - found.keys()
    if missing:
        raise FigureError(f"the model run printed no {', '.join(sorted(missing))}")
    return found


def error_pct(model, transistors):
    if transistors <= 0:
        raise FigureError(f"transistor energy {transistors} fJ is not positive")
    return abs(model - transistors) / transistors * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        parameters = characterise(run_deck(ROOT / "benches/model/characterise.sp", folder, header, netlist,
                                           pdk_root), vdd)
        transistors = transistor_energy(run_deck(ROOT / "benches/model/compare.sp", folder, header, netlist,
                                                 pdk_root), vdd)
        model = model_energy(parameters, folder, ROOT / "build/cosim/model_compare.svh")
    except (FigureError, KeyError, ValueError, OSError) as error:
        print(f"error: model bench: {error}", file=sys.stderr)
        return 1
    for name in PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")
    for index, level in enumerate(parameters["floating_levels"], 1):
        print(f"floating_after_{index}_v = {level:.6g}")
    print(f"func_fj = {model['func_fj']:.6g}")
    print(f"test_fj = {model['test_fj']:.6g}")
    print(f"transistor_undecided = {transistors['undecided']}")
    print(f"transistor_errors = {transistors['errors']}")
    print(f"transistor_func_fj = {transistors['func']:.6g}")
    print(f"transistor_test_fj = {transistors['test']:.6g}")
    print(f"func_error_pct = {error_pct(model['func_fj'], transistors['func']):.6g}")
    print(f"test_error_pct = {error_pct(model['test_fj'], transistors['test']):.6g}")
    print(f"model_errors = {model['errors']:.0f}")
    print(f"model_violations = {model['violations']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
