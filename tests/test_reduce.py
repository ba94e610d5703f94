import pytest

from boxsteer import reduce as reducer
from boxsteer.reduce import ReduceError

NETLIST = """* cell_row, extracted by Magic
.subckt cell_row vdd vss clkc gp0
X0 xcell0_state__a_1_2t0 clkc__label1xn0 vss__label2xt5 vss sg13_lv_nmos w=1u l=0.13u
X1 gp0__label3xn1 xcell0_state vdd__label4xt2 vdd__label4xt3 sg13_lv_pmos w=1u l=0.13u
R0 xcell0_state xcell0_state__a_1_2t0 35.0
R1 vss vss__label2xt5 12.0
R2 vdd vdd__label4xt2 0.5
R3 vdd__label4xt2 vdd__label4xt3 40.0
R4 clkc clkc__label1xn0 0.002
R5 clkc__label1xn0 clkc__label1xn1 20.0
R6 clkc clkc__label1xn1 3e12
R7 gp0 gp0__label3xn1 46.5
R8 gp0__label3xn1 gp0__label3xn2 5e9
C0 gp0__label3xn1 clkc__label1xn1 1.5f
C1 gp0__label3xn2 vss 2e-15
C2 vdd__label4xt2 vdd__label4xt3 1e-16
.ends
"""


def reduced_lines(text=NETLIST):
    output, counts = reducer.reduce(text)
    return [line for line in output.splitlines() if line and not line.startswith("*")], counts


def test_supply_and_inner_nets_collapse_and_lines_keep_resistance():
    lines, counts = reduced_lines()
    assert "X0 xcell0_state clkc vss vss sg13_lv_nmos w=1u l=0.13u" in lines
    assert "X1 gp0__label3xn1 xcell0_state vdd vdd sg13_lv_pmos w=1u l=0.13u" in lines
    assert "R5 clkc clkc__label1xn1 20.0" in lines
    assert "R7 gp0 gp0__label3xn1 46.5" in lines
    assert not any(line.startswith(("R0 ", "R1 ", "R2 ", "R3 ", "R4 ")) for line in lines)
    assert counts["r merged"] == 5


def test_a_large_resistor_goes_only_beside_a_lower_path():
    lines, counts = reduced_lines()
    assert not any(line.startswith("R6 ") for line in lines)
    assert "R8 gp0__label3xn1 gp0__label3xn2 5e9" in lines
    assert counts["r dropped"] == 1


def test_capacitors_are_renamed_and_kept_unless_merged():
    lines, _ = reduced_lines()
    assert "C0 gp0__label3xn1 clkc__label1xn1 1.5f" in lines
    assert "C1 gp0__label3xn2 vss 2e-15" in lines
    assert not any(line.startswith("C2 ") for line in lines)
    assert reducer.capacitance(NETLIST) == pytest.approx(3.6e-15)


def test_ports_keep_their_names_in_either_order():
    swapped = NETLIST.replace("R4 clkc clkc__label1xn0 0.002", "R4 clkc__label1xn0 clkc 0.002")
    for text in (NETLIST, swapped):
        lines, _ = reduced_lines(text)
        assert "R5 clkc clkc__label1xn1 20.0" in lines


@pytest.mark.parametrize("text, message", [
    ("", "0 .subckt"),
    (NETLIST.replace(".ends\n", ""), "no .ends"),
    (NETLIST.replace("R5 clkc__label1xn0 clkc__label1xn1 20.0", "R5 clkc__label1xn0 20.0"), "line"),
    (NETLIST.replace("1.5f", "1.5q"), "not a value"),
    (NETLIST.replace("R8 ", "L8 "), "unknown element"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(ReduceError, match=message):
        reducer.reduce(text)


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert reducer.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
