"""Types out the .ic background and .save list that every macro bench includes."""

import pathlib
import sys

ROWS = COLUMNS = 16

# the supply straps of the top level, precharge row and array first, then the periphery groups
STRAPS = ("pre", "array", "clock", "chain", "row", "column", "data")

BACKGROUNDS = {
    "zero": lambda row, column: 0,
    "one": lambda row, column: 1,
    "checker": lambda row, column: (row + column) % 2,
    "rows": lambda row, column: row % 2,
}


# The benches simulate the extracted core, a flat netlist that names net n of instance x as x_n.
def storage_nodes():
    return [f"xdut.xcore.xr{r}c{c}_{side}" for r in range(ROWS) for c in range(COLUMNS) for side in ("q", "qb")]


def background(name, core="xdut.xcore"):
    value = BACKGROUNDS[name]
    lines = [f"* storage nodes of every cell, background {name}; typed out by scripts/bench_include.py"]
    for r in range(ROWS):
        terms = []
        for c in range(COLUMNS):
            bit = value(r, c)
            terms.append(f"v({core}.xr{r}c{c}_q)={{{bit}*vdd}}")
            terms.append(f"v({core}.xr{r}c{c}_qb)={{{1 - bit}*vdd}}")
        for start in range(0, len(terms), 8):
            lines.append(".ic " + " ".join(terms[start:start + 8]))
    return "\n".join(lines) + "\n"


# registers of spice/registers.spice, each started with Q low
REGISTERS = ("xrce", "xra0", "xra1", "xra2", "xra3", "xra4", "xra5", "xra6", "xra7", "xrwe", "xrd", "xrlp")


def registers_start(block="xdut.xregisters", sense="xdut.xdata.xsense"):
    """Initial conditions that start every register with Q low, the clock gate closed and the sense
    amplifier's Q latch with Q low.

    Under uic every node starts at VSS, and a slave latch left between the rails resolved so slowly at
    sf_1p08V_m40C in one mismatch sample that ngspice stopped with a time step too small. The drawn
    sense amplifier's Q latch resolved high from VSS, so a first read of 1 left Q unchanged.
    """
    lines = ["* registers start with Q low and the clock gate closed; typed out by scripts/bench_include.py"]
    for register in REGISTERS:
        terms = [f"v({block}.{register}.{node})={{{level}*vdd}}"
                 for node, level in (("master", 0), ("master_b", 1), ("slave", 0), ("slave_b", 1))]
        lines.append(".ic " + " ".join(terms))
    lines.append(f".ic v({block}.xgate.latch)={{0*vdd}} v({block}.xgate.latch_b)={{1*vdd}}")

    # the extracted sense and write block names net n of instance x as x_n
    lines.append(f".ic v({sense}_hold)={{0*vdd}} v({sense}_hold_b)={{1*vdd}}")
    return "\n".join(lines) + "\n"


def saves():
    names = ["clk", "q", "check", "expect", "vdd", "i(vdd)"]
    names += [f"@r.xdut.xstrap{group}.r1[i]" for group in STRAPS]
    names += ["xdut.dl", "xdut.dlb", "xdut.sae", "xdut.wde", "xdut.prb"]
    names += [f"xdut.wl{r}" for r in range(ROWS)]
    names += [f"xdut.xcore.xpre{c}_pchb" for c in range(COLUMNS)]
    names += storage_nodes()
    lines = ["* vectors the figures need; typed out by scripts/bench_include.py"]
    for start in range(0, len(names), 8):
        lines.append(".save " + " ".join(names[start:start + 8]))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in BACKGROUNDS:
        (folder / f"background_{name}.spice").write_text(background(name))

    # the core's own bench holds the core alone as xcore
    (folder / "background_core_checker.spice").write_text(background("checker", "xcore"))
    (folder / "saves.spice").write_text(saves())
    (folder / "registers_start.spice").write_text(registers_start())
