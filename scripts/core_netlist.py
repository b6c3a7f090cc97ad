"""Types out spice/sram_core.spice, the 16 x 16 array with its precharge row."""

import sys

ROWS = COLUMNS = 16

# estimated Metal2 loads, 0.2 fF/um, cell pitch 2.5 um along the bit line and 3.5 um along the word line
BIT_LINE_WIRE_FF = 8
WORD_LINE_WIRE_FF = 11
GLOBAL_LINE_WIRE_FF = 11

# column selects run the height of the array to the precharge row
SELECT_LINE_WIRE_FF = 8


def ports():
    names = [f"BL{c}" for c in range(COLUMNS)] + [f"BLB{c}" for c in range(COLUMNS)]
    names += [f"WL{r}" for r in range(ROWS)]
    names += [f"CS{c}" for c in range(COLUMNS)] + [f"CSB{c}" for c in range(COLUMNS)]
    return names + ["PR", "PRB", "LPR", "VDDPRE", "VDD", "VSS"]


def wrapped(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def netlist():
    lines = ["* typed out by scripts/core_netlist.py; edit the script, not this file", ""]
    lines += [".include ../build/cells/bitcell.spice", ".include ../build/cells/precharge.spice", ""]
    lines += wrapped(ports(), ".subckt sram_core")
    lines.append("")

    lines.append("* cells, row r on WL r, column c on BL c and BLB c")
    for r in range(ROWS):
        for c in range(COLUMNS):
            lines.append(f"xr{r}c{c} BL{c} BLB{c} WL{r} VDD VSS bitcell")
    lines.append("")

    lines.append("* precharge row, the edge columns tie their missing neighbour low")
    for c in range(COLUMNS):
        left = f"CS{c - 1}" if c > 0 else "VSS"
        right = f"CS{c + 1}" if c < COLUMNS - 1 else "VSS"
        lines.append(f"xpre{c} BL{c} BLB{c} PRB PR LPR CSB{c} {left} {right} VDDPRE VSS precharge")
    lines.append("")

    lines.append("* wire loads")
    for c in range(COLUMNS):
        lines.append(f"xwbl{c} BL{c} VSS cparasitic c={BIT_LINE_WIRE_FF}f")
        lines.append(f"xwblb{c} BLB{c} VSS cparasitic c={BIT_LINE_WIRE_FF}f")
    for r in range(ROWS):
        lines.append(f"xwwl{r} WL{r} VSS cparasitic c={WORD_LINE_WIRE_FF}f")
    for c in range(COLUMNS):
        lines.append(f"xwcs{c} CS{c} VSS cparasitic c={SELECT_LINE_WIRE_FF}f")
        lines.append(f"xwcsb{c} CSB{c} VSS cparasitic c={SELECT_LINE_WIRE_FF}f")
    for name in ("PR", "PRB", "LPR"):
        lines.append(f"xw{name.lower()} {name} VSS cparasitic c={GLOBAL_LINE_WIRE_FF}f")
    lines += [".ends sram_core", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.stdout.write(netlist())
