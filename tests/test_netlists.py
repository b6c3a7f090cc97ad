import pathlib

import pytest

from scripts import bench_include, core_netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_committed_core_netlist_is_the_generators():
    assert (ROOT / "spice/sram_core.spice").read_text() == core_netlist.netlist()


def test_core_has_every_cell_and_column_once():
    text = core_netlist.netlist()
    assert sum(line.endswith(" bitcell") for line in text.split("\n")) == 256
    assert sum(line.endswith(" precharge") for line in text.split("\n")) == 16


def test_edge_columns_tie_their_missing_neighbour_low():
    lines = [line.split() for line in core_netlist.netlist().split("\n") if line.startswith("xpre")]
    assert lines[0][7:9] == ["VSS", "CS1"]
    assert lines[15][7:9] == ["CS14", "VSS"]
    assert lines[7][7:9] == ["CS6", "CS8"]


def test_each_background_sets_all_512_nodes_once():
    for name in bench_include.BACKGROUNDS:
        text = bench_include.background(name)
        assigned = [term.split("=")[0] for line in text.split("\n") if line.startswith(".ic") for term in line.split()[1:]]
        assert len(assigned) == 512 and len(set(assigned)) == 512


def test_rows_background_puts_opposite_data_in_rows_6_and_7():
    text = bench_include.background("rows")
    assert "v(xdut.xcore.xr6c5_q)={0*vdd}" in text
    assert "v(xdut.xcore.xr7c5_q)={1*vdd}" in text


def test_registers_start_names_every_register_of_the_netlist():
    netlist = (ROOT / "spice/registers.spice").read_text().split("\n")
    registers = [line.split()[0] for line in netlist if line.startswith("x") and line.split()[-1] == "dff"]
    assert sorted(registers) == sorted(bench_include.REGISTERS)
    text = bench_include.registers_start()
    terms = [term for line in text.split("\n") if line.startswith(".ic") for term in line.split()[1:]]
    assert len(terms) == 4 * len(registers) + 4 and len(set(terms)) == len(terms)


def test_sense_amplifier_q_latch_starts_with_q_low():
    text = bench_include.registers_start()
    assert "v(xdut.xdata.xsense_hold)={0*vdd} v(xdut.xdata.xsense_hold_b)={1*vdd}" in text

    # the names follow the blocks: xdata in the macro, xsense in the block, hold and hold_b in the cell
    assert "\nxdata " in (ROOT / "spice/sram256x1.spice").read_text()
    assert "\nxsense " in (ROOT / "spice/sense_write.spice").read_text()
    cell = (ROOT / "build/cells/sense_amp.spice").read_text()
    assert " hold " in cell and " hold_b " in cell and "XMPO Q hold_b " in cell


def test_registers_start_with_q_low():
    text = bench_include.registers_start()
    assert "v(xdut.xregisters.xra0.slave)={0*vdd}" in text
    assert "v(xdut.xregisters.xra0.slave_b)={1*vdd}" in text
    assert "v(xdut.xregisters.xgate.latch)={0*vdd}" in text


def definitions(path):
    """Every subcircuit that a netlist defines through its includes, in order, a repeat kept."""
    names = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".include"]:
            names += definitions(pathlib.Path(path).parent / fields[1])
        elif fields[:1] == [".subckt"]:
            names.append(fields[1])
    return names


def test_macro_netlist_defines_every_subcircuit_once():
    names = definitions(ROOT / "spice/sram256x1.spice")
    assert sorted(set(names)) == sorted(names)
    assert {"sram256x1", "registers", "row_decoder", "col_periphery", "sense_write", "sram_core", "inv", "mux_pair"} <= set(names)


def test_definitions_keep_a_leaf_included_twice(tmp_path):
    (tmp_path / "inv.spice").write_text(".subckt inv A Y\n.ends\n")
    (tmp_path / "block.spice").write_text(".include inv.spice\n.subckt block A Y\n.ends\n")
    (tmp_path / "top.spice").write_text(".include inv.spice\n.include block.spice\n")
    assert definitions(tmp_path / "top.spice") == ["inv", "inv", "block"]


def test_definitions_fail_on_a_missing_include(tmp_path):
    (tmp_path / "top.spice").write_text(".include nowhere.spice\n")
    with pytest.raises(OSError):
        definitions(tmp_path / "top.spice")
