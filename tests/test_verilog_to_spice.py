"""Gate-level Verilog to SPICE conversion."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import verilog_to_spice as converter  # noqa: E402

CASES = Path(__file__).parent / "cases"


def converted(verilog=None):
    text = verilog if verilog is not None else (CASES / "tiny_netlist.v").read_text()
    return converter.convert(text, converter.cell_ports((CASES / "tiny_cells.spice").read_text()))


def test_known_netlist():
    text, count = converted()
    lines = text.splitlines()
    assert count == 3
    assert lines[0] == ".subckt tiny a q_1 q_0 clk vddd vssd"
    assert "X_1_ inner_n a vddd vssd sg13g2_inv_1" in lines
    assert "X_3_ q_0 q_1 vddd vssd sg13g2_buf_1" in lines
    assert lines[-1] == ".ends tiny"


def test_pins_follow_the_kit_order_not_the_netlist_order():
    text, _ = converted()
    assert "X_2_ q_1 clk inner_n a vddd vssd sg13g2_dfrbpq_1" in text.splitlines()


def test_bus_bits_run_from_the_top_bit_down():
    _, ports = converter.module_ports("module m(b_0, b_2, b_1, c);\nendmodule")
    assert ports == ["b_2", "b_1", "b_0", "c"]


def test_missing_pin_fails():
    broken = (CASES / "tiny_netlist.v").read_text().replace("    .CLK(clk),\n", "")
    with pytest.raises(ValueError, match="CLK"):
        converted(broken)


def test_unknown_cell_fails():
    broken = (CASES / "tiny_netlist.v").read_text().replace("sg13g2_buf_1", "sg13g2_buf_9")
    with pytest.raises(ValueError, match="sg13g2_buf_9"):
        converted(broken)


def test_assign_fails():
    broken = (CASES / "tiny_netlist.v").read_text().replace("endmodule", "  assign q_0 = a;\nendmodule")
    with pytest.raises(ValueError, match="assign"):
        converted(broken)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        converted("this is not a netlist")
    with pytest.raises(ValueError, match="no cell"):
        converted("module empty(a);\n  input a;\nendmodule\n")
