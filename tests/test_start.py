import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("start", ROOT / "benches" / "start.py")
start = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(start)


def extracted(skip=None):
    lines = [".subckt cell_row vdd vss"]
    for k in range(start.CELLS):
        for number, node in enumerate(start.LATCH):
            net = f"xcell{k}_{node}"
            if net != skip:
                lines.append(f"X{k}_{number} {net} vdd vss vss sg13_lv_nmos w=1u l=0.13u")
    for number, net in enumerate(start.CLOCK):
        if net != skip:
            lines.append(f"Rclock{number} {net} vdd 10")
    return "\n".join(lines + [".ends"]) + "\n"


def test_names_come_from_device_lines():
    names = start.net_names("* xcell9_state\nR1 a b 10\nC2 b vss 1f\nX3 c d e f nmos w=1u\n")
    assert names == {"a", "b", "vss", "c", "d", "e", "f"}


def test_every_cell_latch_is_set(tmp_path, monkeypatch):
    netlist = tmp_path / "cell_row.spice"
    netlist.write_text(extracted())
    monkeypatch.setattr(start.sys, "argv", ["start.py", str(netlist)])
    written = {}
    monkeypatch.setattr(start.Path, "write_text", lambda path, text: written.setdefault("text", text))
    start.main()
    text = written["text"]
    assert "v(xdac.xrow.xcell64_state)=0" in text
    assert "v(xdac.xrow.xcell0_off)={vdd}" in text
    assert "v(xdac.xrow.clkc)={vdd}" in text
    assert text.count("v(xdac.xrow.") == start.CELLS * len(start.LATCH) + len(start.CLOCK)


@pytest.mark.parametrize("missing", ["xcell37_on_b", "xcell0_decode", "xclock_clk_1"])
def test_a_missing_name_stops(tmp_path, monkeypatch, missing):
    netlist = tmp_path / "cell_row.spice"
    netlist.write_text(extracted(skip=missing))
    monkeypatch.setattr(start.sys, "argv", ["start.py", str(netlist)])
    with pytest.raises(SystemExit, match=missing):
        start.main()


def test_a_missing_or_empty_netlist_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(start.sys, "argv", ["start.py", str(tmp_path / "none.spice")])
    with pytest.raises(SystemExit, match="no "):
        start.main()
    (tmp_path / "empty.spice").write_text("* nothing\n")
    monkeypatch.setattr(start.sys, "argv", ["start.py", str(tmp_path / "empty.spice")])
    with pytest.raises(SystemExit, match="no devices"):
        start.main()
