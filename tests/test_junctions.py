import pytest

from boxsteer import junctions

NETLIST = """* array, extracted by Magic
.subckt array vdd vss vbp vbc outp outn
X1 tail17 gn17 outn tail17 sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X4 outn gp57 outn tail57 sg13_lv_pmos ad=0.38p pd=2.38u as=0.22477n ps=1.898m w=2u l=0.13u pre_layout=0
X5 outn gp43 outn tail43 sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
X9 outp gn16 outp tail16 sg13_lv_pmos ad=224.8p pd=1898u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
.ends
"""


def test_each_lumped_output_junction_goes_to_the_kit():
    lines = junctions.share_junctions(NETLIST).splitlines()
    assert lines[3] == ("X4 outn gp57 outn tail57 sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 "
                        "w=2u l=0.13u pre_layout=0")
    assert "as=0 ps=0" in lines[5] and "ad=224.8p" in lines[5]
    assert lines[2] == NETLIST.splitlines()[2]
    assert lines[4] == NETLIST.splitlines()[4]


@pytest.mark.parametrize("drop", ["X4", "X9"])
def test_an_output_without_its_lump_fails(drop):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(drop))
    with pytest.raises(ValueError):
        junctions.share_junctions(text)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        junctions.share_junctions(NETLIST.replace("as=0.22477n", "as=0.22x477n"))


def test_command_line(tmp_path):
    source = tmp_path / "array.spice"
    source.write_text(NETLIST)
    assert junctions.main([str(source), str(tmp_path / "out" / "array.spice")]) == 0
    assert junctions.main([str(tmp_path / "missing.spice"), str(tmp_path / "x.spice")]) == 1
