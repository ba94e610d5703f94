import struct

import numpy as np

from boxsteer import plot
from boxsteer.record import write_record
from test_measure import LSB, clocked_record, ideal_level
from test_post import ramp_codes, sine_record


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_datasheet_figure(tmp_path):
    records = []
    for segment in (1, 2):
        codes = np.array(ramp_codes(segment))
        levels = ideal_level(codes) + 0.2 * LSB * np.sin(codes / 20.0) * (codes % 255 != 0)
        folder = tmp_path / f"segment{segment}"
        folder.mkdir()
        write_record(folder / "ramp.dat", clocked_record(codes, levels, dt=50e-12))
        records.append(str(folder / "ramp.dat"))
    write_record(tmp_path / "sine.dat", sine_record(0.01))
    records.append(str(tmp_path / "sine.dat"))

    out = tmp_path / "datasheet.png"
    assert plot.main([str(out), *records]) == 0
    assert png_size(out) == (800, 500)


def test_unknown_record_kind_fails(tmp_path, capsys):
    write_record(tmp_path / "other.dat", clocked_record([0, 0, 0, 255]))
    assert plot.main([str(tmp_path / "out.png"), str(tmp_path / "other.dat")]) == 1
    assert "other.dat" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()
