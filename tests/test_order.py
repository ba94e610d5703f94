import numpy as np
import pytest

from boxsteer import order
from boxsteer.measure import MeasurementError


def defects(errors):
    """Gradient with a relative error on the quads of some entries and none elsewhere."""
    drawn = order.row_order()
    by_quad = {drawn[entry]: error for entry, error in errors.items()}
    return drawn, lambda row, column: by_quad.get((row, column), 0.0)


# KNOWN ANSWERS

def test_one_cell_high():
    # Cell 0 carries 4 (1 + d) units: the largest INL is 1004 d / (255 + 4 d), at code 4
    drawn, gradient = defects({0: 0.01})
    assert order.gradient_inl(drawn, gradient) == pytest.approx(10.04 / 255.04, rel=1e-9)


def test_one_cell_low():
    drawn, gradient = defects({0: -0.01})
    assert order.gradient_inl(drawn, gradient) == pytest.approx(10.04 / 254.96, rel=1e-9)


def test_worst_of_two_cells_both_ways():
    # Errors a at cell 0 and b at cell 31 give 508 (a + b) / F at code 128 and
    # (1004 a - 16 b) / F at code 4, with F = 255 + 4 a + 4 b
    drawn, gradient = defects({0: 0.01, 31: 0.03})
    assert order.gradient_inl(drawn, gradient) == pytest.approx(20.32 / 255.16, rel=1e-9)
    drawn, gradient = defects({0: 0.03, 31: 0.01})
    assert order.gradient_inl(drawn, gradient) == pytest.approx(29.96 / 255.16, rel=1e-9)


def test_lsb_quad_scales_lsb_cells():
    # With the LSB quad at 1.1, F = 252 + 3.3 and codes 3 and 252 both sit 75.6 / F off the line
    drawn, gradient = defects({63: 0.1})
    assert order.gradient_inl(drawn, gradient) == pytest.approx(75.6 / 255.3, rel=1e-9)


def test_ten_bit_one_cell_high():
    # Cell 0 carries 16 (1 + d) units: the largest INL is 16112 d / (1023 + 16 d), at code 16
    drawn, gradient = defects({0: 0.01})
    assert order.gradient_inl(drawn, gradient, lsb_bits=4) == pytest.approx(161.12 / 1023.16, rel=1e-9)


def test_ten_bit_worst_of_two_cells_both_ways():
    # Errors a at cell 0 and b at cell 31 give 8176 (a + b) / F at code 512 and
    # (16112 a - 256 b) / F at code 16, with F = 1023 + 16 a + 16 b
    drawn, gradient = defects({0: 0.01, 31: 0.03})
    assert order.gradient_inl(drawn, gradient, lsb_bits=4) == pytest.approx(327.04 / 1023.64, rel=1e-9)
    drawn, gradient = defects({0: 0.03, 31: 0.01})
    assert order.gradient_inl(drawn, gradient, lsb_bits=4) == pytest.approx(480.8 / 1023.64, rel=1e-9)


def test_ten_bit_lsb_group_scales_lsb_cells():
    # With the LSB group at 1.1, F = 1008 + 16.5 and codes 15 and 1008 sit 1512 / F off the line
    drawn, gradient = defects({63: 0.1})
    assert order.gradient_inl(drawn, gradient, lsb_bits=4) == pytest.approx(1512 / 1024.5, rel=1e-9)


def test_no_gradient_no_error():
    assert order.gradient_inl(order.switching_order(), order.linear(0.0)) == pytest.approx(0, abs=1e-12)


# ORDER

def test_pairs_are_point_symmetric():
    drawn = order.switching_order()
    assert len(set(drawn)) == order.ENTRIES
    for first, second in zip(drawn[0::2], drawn[1::2]):
        assert order.mirror(first) == second


def test_pairs_alternate_inner_and_outer():
    radii = [order.radius_squared(p) for p in order.switching_order()[0::2]]
    steps = np.sign(np.diff(radii))
    assert np.all(steps[steps != 0][0::2] > 0) and np.all(steps[steps != 0][1::2] < 0)


def test_drawn_order_beats_row_order():
    drawn, plain = order.switching_order(), order.row_order()
    for gradient in (order.linear(0.009, 0, 1), order.linear(0.009, 1, 1), order.quadratic(0.009)):
        assert order.gradient_inl(drawn, gradient) < 0.5 * order.gradient_inl(plain, gradient)


# TABLE

def test_committed_table_is_the_generated_one(tmp_path):
    written = tmp_path / "order.txt"
    order.write_table(written)
    assert written.read_text() == order.TABLE.read_text()
    assert order.read_table() == order.switching_order()


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        order.read_table(tmp_path / "none.txt")


@pytest.mark.parametrize("damage", ["drop", "repeat", "garble", "range"])
def test_damaged_table_fails(tmp_path, damage):
    lines = order.TABLE.read_text().splitlines()
    data = [n for n, line in enumerate(lines) if not line.startswith("#")]
    if damage == "drop":
        del lines[data[-1]]
    elif damage == "repeat":
        lines[data[5]] = lines[data[5]].rsplit(" ", 2)[0] + " " + " ".join(lines[data[6]].split()[1:])
    elif damage == "garble":
        lines[data[5]] = "5 3 x"
    else:
        lines[data[5]] = "5 8 0"
    damaged = tmp_path / "order.txt"
    damaged.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        order.read_table(damaged)
