import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEQUENCES = ["rw_pattern", "rw_mismatch", "access", "energy", "leakage", "power", "test_pause"]

# launch of each access at the macro pins, in ps after the edge before its capturing edge
LAUNCH = {"late": 1000, "setup": 9700, "hold": 200}
PERIOD = 10_000
FIRST_EDGE = 5_000


def run(command, cwd=ROOT):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


@pytest.fixture(scope="session")
def built():
    result = run(["make", "-s", "cosim"])
    assert result.returncode == 0, result.stderr
    return ROOT / "build" / "cosim"


def read_sequence(path):
    background, steps = None, []
    for line in Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if fields[0] == "background":
            background = fields[1]
            continue
        mode, operation, row, column, launch, *flag = fields
        steps.append({"test": mode == "test", "operation": operation, "row": int(row),
                      "column": int(column), "launch": launch, "element": 0,
                      "lptest_high": flag == ["lptest"]})
    return background, steps


def march_steps(test_mode, first=12, count=8):
    words = [(first + k) % 256 for k in range(count)]
    elements = [(words, ["w0"]), (words, ["r0", "w1"]), (words, ["r1", "w0"]),
                (words[::-1], ["r0", "w1"]), (words[::-1], ["r1", "w0"]), (words, ["r0"])]
    steps = []
    for element, (order, operations) in enumerate(elements):
        for address in order:
            for operation in operations:
                steps.append({"test": test_mode, "operation": "r" if operation[0] == "r" else operation,
                              "row": address >> 4, "column": address & 15, "launch": "late",
                              "element": element})
    return steps


def pin_state(step, next_step):
    """{ce, we, address, d, lptest} that the macro must capture for a step."""
    active = step["operation"] != "nop"
    low_power = step.get("lptest_high", False) or (next_step is not None and step["test"] and next_step["test"] and active
                 and next_step["operation"] != "nop" and step["element"] == next_step["element"]
                 and step["row"] == next_step["row"] and abs(step["column"] - next_step["column"]) <= 1)
    return {"ce": int(active), "we": int(step["operation"] in ("w0", "w1")),
            "address": step["row"] * 16 + step["column"], "d": int(step["operation"] == "w1"),
            "lptest": int(low_power)}


def background_value(kind, address):
    row, column = address >> 4, address & 15
    return {"zero": 0, "one": 1, "checker": (row + column) & 1, "rows": row & 1}[kind]


def parse_trace(text):
    edges, pins, strobes, extra = [], [], [], {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "edge":
            edges.append(int(fields[1]))
        elif fields[0] == "pins":
            bits = fields[2]
            pins.append((int(fields[1]), {"ce": int(bits[0]), "we": int(bits[1]),
                                          "address": int(bits[2:10], 2), "d": int(bits[10]),
                                          "lptest": int(bits[11])}))
        elif fields[0] == "strobe":
            strobes.append((int(fields[1]), int(fields[2]), int(fields[3])))
        elif fields[0] in ("mismatches", "mbist"):
            extra[fields[0]] = fields[1:]
    return edges, pins, strobes, extra


def value_at(changes, time, initial):
    value = initial
    for when, new in changes:
        if when > time:
            break
        value = new
    return value


def check_trace(trace, steps, background):
    """Every disagreement between a trace and the intended accesses, timing and strobes."""
    edges, pins, strobes, _ = trace
    problems = []
    if not edges or edges[0] != FIRST_EDGE:
        return ["no clock edges in the trace"]
    idle = {"ce": 0, "we": 0, "address": 0, "d": 0, "lptest": 0}

    # each change of the pins is the launch of the access captured at the next edge
    for when, state in pins:
        captured_at = (when - FIRST_EDGE) // PERIOD + 1
        offset = when - FIRST_EDGE - (captured_at - 1) * PERIOD
        index = captured_at - 1
        if when == 0 and state == idle:
            continue
        if when < FIRST_EDGE:
            problems.append(f"pins change at {when} ps, before edge 0")
        elif index < len(steps):
            if offset != LAUNCH[steps[index]["launch"]]:
                problems.append(f"access {index} leaves {offset} ps after its edge, expected "
                                f"{LAUNCH[steps[index]['launch']]}")
        elif offset != LAUNCH["late"]:
            problems.append(f"pins change {offset} ps after edge {captured_at - 1}, after the sequence")

    # what the macro captures, and what the strobe expects one cycle later
    shadow = [background_value(background, a) for a in range(256)]
    reads = 0
    for index, step in enumerate(steps + [None]):
        edge = FIRST_EDGE + (index + 1) * PERIOD
        state = value_at(pins, edge, idle)
        if step is None:
            if state["ce"] or state["lptest"]:
                problems.append(f"edge {index + 1}: CE or LPTEST high after the sequence")
            continue
        want = pin_state(step, steps[index + 1] if index + 1 < len(steps) else None)
        compared = ["ce", "we", "lptest"]
        if want["ce"]:
            compared.append("address")
        if want["we"]:
            compared.append("d")
        for key in compared:
            if state[key] != want[key]:
                problems.append(f"edge {index + 1}: {key} is {state[key]}, expected {want[key]}")
        if want["ce"] and want["we"]:
            shadow[want["address"]] = want["d"]
        check, expected = value_at([(t, (c, e)) for t, c, e in strobes], edge + PERIOD - 100, (0, 0))
        if check != int(want["ce"] and not want["we"]):
            problems.append(f"edge {index + 1}: check is {check}")
        elif check:
            reads += 1
            if expected != shadow[want["address"]]:
                problems.append(f"edge {index + 1}: expect is {expected} at address {want['address']}")
    return problems


def simulate(build, tmp_path, program, steps_cycles, background, extra_args=()):
    sources = [ROOT / "benches/cosim/tester.sv", ROOT / "tests/rtl/tester_tb.sv"]
    if program.startswith("march"):
        defines = [f"-DMARCH={int(program == 'march_test')}"]
        sources = [ROOT / "rtl/mbist.sv"] + sources + [ROOT / "benches/cosim/march_tester.sv"]
    else:
        defines = [f"-DSEQUENCE=\"{build / (program + '.svh')}\""]
        sources = sources + [ROOT / "benches/cosim/sequence_tester.sv"]
    image = tmp_path / f"{program}.vvp"
    compiled = run(["iverilog", "-g2012", "-s", "tester_tb", "-I", str(ROOT / "benches/cosim"), *defines,
                    "-o", str(image), *map(str, sources)])
    assert compiled.returncode == 0, compiled.stderr
    result = run(["vvp", "-n", str(image), f"+background={background}", f"+cycles={steps_cycles}",
                  *extra_args])
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_mbist_unit(tmp_path):
    image = tmp_path / "mbist_tb.vvp"
    compiled = run(["iverilog", "-g2012", "-s", "mbist_tb", "-o", str(image),
                    str(ROOT / "rtl/mbist.sv"), str(ROOT / "tests/rtl/mbist_tb.sv")])
    assert compiled.returncode == 0, compiled.stderr
    result = run(["vvp", "-n", str(image)])
    assert result.returncode == 0, result.stdout[-2000:]
    assert "PASS" in result.stdout.splitlines()


@pytest.mark.parametrize("program", SEQUENCES)
def test_sequence_program(built, tmp_path, program):
    background, steps = read_sequence(ROOT / "tests" / "cases" / f"{program}.seq")
    output = simulate(built, tmp_path, program, len(steps) + 4, background)
    trace = parse_trace(output)
    assert check_trace(trace, steps, background) == []
    assert trace[3]["mismatches"] == ["0"]


def test_sequence_lengths():
    lengths = {name: len(read_sequence(ROOT / "tests" / "cases" / f"{name}.seq")[1]) for name in SEQUENCES}
    assert lengths["rw_pattern"] == 27
    assert lengths["energy"] == 70
    assert lengths["power"] == 20
    assert lengths["rw_mismatch"] == 6 and lengths["access"] == 6
    assert lengths["test_pause"] == 24


@pytest.mark.parametrize("program", ["march_func", "march_test"])
def test_march_program(built, tmp_path, program):
    steps = march_steps(program == "march_test")
    output = simulate(built, tmp_path, program, len(steps) + 4, "checker")
    trace = parse_trace(output)
    assert check_trace(trace, steps, "checker") == []
    assert trace[3]["mismatches"] == ["0"]
    assert trace[3]["mbist"][:3] == ["1", "0", "0"]
    low_power = sum(state["lptest"] for _, state in trace[1])
    assert (low_power > 0) == (program == "march_test")


def test_march_sees_stuck_cell(built, tmp_path):
    steps = march_steps(True)
    output = simulate(built, tmp_path, "march_test", len(steps) + 4, "checker", ["+stuck=14"])
    _, _, _, extra = parse_trace(output)

    # stuck at 0: the r1 of up(r1,w0) and of down(r1,w0) fail
    assert extra["mismatches"] == ["2"]
    assert extra["mbist"] == ["1", "1", "2", "14"]


def test_checker_refuses_a_shifted_or_wrong_trace(built, tmp_path):
    background, steps = read_sequence(ROOT / "tests" / "cases" / "rw_pattern.seq")
    edges, pins, strobes, extra = parse_trace(simulate(built, tmp_path, "rw_pattern", len(steps) + 4, background))
    late_by_one = [(t + 1, s) for t, s in pins]
    assert check_trace((edges, late_by_one, strobes, extra), steps, background)
    swapped = [(t, dict(s, d=1 - s["d"])) for t, s in pins]
    assert check_trace((edges, swapped, strobes, extra), steps, background)
    flipped = [(t, c, 1 - e) for t, c, e in strobes]
    assert check_trace((edges, pins, flipped, extra), steps, background)
    assert check_trace(([], pins, strobes, extra), steps, background) == ["no clock edges in the trace"]


@pytest.mark.parametrize("text, message", [
    ("background zero\nfunc r 16 0 late\n", "cannot read"),
    ("background zero\nfunc x 1 0 late\n", "cannot read"),
    ("background zero\nfunc r 1 0\n", "cannot read"),
    ("background zero\nfunc r 1 0 early\n", "cannot read"),
    ("background stripes\nfunc r 1 0 late\n", "cannot read"),
    ("background zero\nfunc r 1 0 late lptest\n", "cannot read"),
    ("background zero\ntest r 1 0 late high\n", "cannot read"),
    ("func r 1 0 late\n", "needs a background"),
    ("background zero\n# nothing\n", "needs a background"),
    ("background zero\nfunc r 1 0 hold\n", "no earlier access to hold"),
])
def test_malformed_sequence_stops_the_build(tmp_path, text, message):
    (tmp_path / "mk").mkdir()
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / "mk" / "cosim.mk", tmp_path / "mk" / "cosim.mk")
    (tmp_path / "tests" / "cases" / "broken.seq").write_text(text)
    result = run(["make", "-f", "mk/cosim.mk", "build/cosim/broken.svh"], cwd=tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "build" / "cosim" / "broken.svh").exists()
