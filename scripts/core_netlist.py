"""Types out spice/sram_core.spice, the 16 x 16 array with its precharge row."""

import sys

ROWS = COLUMNS = 16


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

    lines += [".ends sram_core", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.stdout.write(netlist())
