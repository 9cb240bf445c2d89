from pathlib import Path

import pytest
from conftest import edited_case

from layout import tail_return

CASES = Path(__file__).parent / "cases"

# STRIP
# 100 um by 10 um, offset from the origin, fed over its whole left end.
PLANE = (10.0, 5.0, 110.0, 15.0)
FEED = (9.0, 4.0, 10.0, 16.0)
FAR_END = (110.0, 10.0)
AMPS = 1e-3


def strip_drop(sheets, sinks=(FAR_END,)):
    return tail_return.solve_sheet(sheets, PLANE, FEED, [(x, y, AMPS) for x, y in sinks])


# SHEET SOLVER
def test_strip_gives_length_over_width_squares():
    # The point sink's spreading and the grid's extra half step at each edge are each about
    # 2 % here and partly cancel.
    volts, = strip_drop([(0.1, [])])
    assert volts == pytest.approx(AMPS * 0.1 * 100.0 / 10.0, rel=0.04)


def test_drop_grows_along_the_strip():
    middle, end = strip_drop([(0.1, [])], [(60.0, 10.0), FAR_END])
    assert middle > 0.0
    assert end - middle == pytest.approx(AMPS * 0.1 * 50.0 / 10.0, rel=0.1)


def test_halved_sheet_halves_the_drop():
    full, = strip_drop([(0.1, [])])
    half, = strip_drop([(0.05, [])])
    assert half == pytest.approx(full / 2, rel=1e-6)


def test_stacked_sheets_are_in_parallel():
    stacked, = strip_drop([(0.3, []), (0.15, [])])
    single, = strip_drop([(0.1, [])])
    assert stacked == pytest.approx(single, rel=1e-6)


def test_sink_on_the_feed_reads_zero():
    far, near = strip_drop([(0.1, [])], [FAR_END, (10.0, 10.0)])
    assert near == 0.0
    assert far > 0.0
    alone, = strip_drop([(0.1, [])], [(10.0, 10.0)])
    assert alone == 0.0


def test_hole_raises_the_drop():
    plain, = strip_drop([(0.1, [])])
    holed, = strip_drop([(0.1, [(50.0, 7.0, 70.0, 13.0)])])
    assert holed > 1.1 * plain
    partly, = strip_drop([(0.2, []), (0.2, [(50.0, 7.0, 70.0, 13.0)])])
    assert plain < partly < holed


def test_sink_off_the_plane_fails():
    with pytest.raises(ValueError, match="off the plane"):
        strip_drop([(0.1, [])], [(111.0, 10.0)])
    with pytest.raises(ValueError, match="off the plane"):
        strip_drop([(0.1, [])], [(60.0, 4.0)])


def test_sink_in_a_void_fails():
    with pytest.raises(ValueError, match="void"):
        strip_drop([(0.1, [(50.0, 7.0, 70.0, 13.0)])], [(60.0, 10.0)])


def test_feed_off_the_plane_fails():
    with pytest.raises(ValueError, match="feed"):
        tail_return.solve_sheet([(0.1, [])], PLANE, (0.0, 0.0, 5.0, 5.0), [(*FAR_END, AMPS)])


# WORST DROP
def test_worst_drop_in_both_orders():
    assert tail_return.worst_drop({0: 3e-5, 1: 1e-5, 2: 2e-5}) == pytest.approx(2e-5)
    assert tail_return.worst_drop({0: 1e-5, 1: 3e-5, 2: 2e-5}) == pytest.approx(2e-5)
    assert tail_return.worst_drop({0: -1e-5, 1: 1e-5}) == pytest.approx(2e-5)


def test_worst_drop_needs_two_units():
    with pytest.raises(ValueError, match="two units"):
        tail_return.worst_drop({0: 1e-5})
    with pytest.raises(ValueError, match="two units"):
        tail_return.worst_drop({})


def test_worst_drop_rejects_a_lost_unit():
    with pytest.raises(ValueError, match="not a number"):
        tail_return.worst_drop({0: 1e-5, 1: float("nan")})


# TAIL SHARES
def test_extracted_shares_sum_each_cell():
    shares = tail_return.extracted_shares(CASES / "tails.spice", 36)
    assert sorted(shares) == list(range(36))
    for index in range(31):
        assert shares[index] == pytest.approx(16.0)
    for index, share in zip(range(31, 36), (8.0, 4.0, 2.0, 1.0, 0.5)):
        assert shares[index] == pytest.approx(share)


def test_extracted_shares_keep_drawn_ratios():
    extracted = tail_return.extracted_shares(CASES / "tails.spice", 36)
    drawn = tail_return.drawn_shares(31, (16, 8, 4, 2, 1))
    assert sorted(drawn) == list(range(36))
    for index in range(36):
        assert extracted[index] / extracted[0] == pytest.approx(drawn[index] / drawn[0])


def edited(tmp_path, change):
    return edited_case(CASES / "tails.spice", tmp_path, change)


def test_missing_cell_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in lines if " drain34 " not in line])
    with pytest.raises(ValueError, match="not 0 to 35"):
        tail_return.extracted_shares(path, 36)


def test_tail_off_any_drain_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace("X9 drain3 ", "X9 net3 ") for line in lines])
    with pytest.raises(ValueError, match="outside any cell"):
        tail_return.extracted_shares(path, 36)


def test_tail_shorted_to_the_return_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace("X9 drain3 ", "X9 tail_rtn ") for line in lines])
    with pytest.raises(ValueError, match="outside any cell"):
        tail_return.extracted_shares(path, 36)


def test_tail_without_a_length_fails(tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace(" l=2.5u", "") if line.startswith("X9 ") else line
                                           for line in lines])
    with pytest.raises(ValueError, match="w and l"):
        tail_return.extracted_shares(path, 36)


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(ValueError, match="not 0 to 35"):
        tail_return.extracted_shares(path, 36)


# SHEET RESISTANCE
def test_sheet_resistance_from_the_itf():
    assert tail_return.sheet_resistance("Metal5", CASES / "stack.itf") == pytest.approx(0.088)
    assert tail_return.sheet_resistance("TopMetal1", CASES / "stack.itf") == pytest.approx(0.018)
    assert tail_return.sheet_resistance("Metal1", CASES / "stack.itf") == pytest.approx(0.110)


@pytest.mark.parametrize("name, message", [
    ("Metal6", "0 CONDUCTOR entries"),
    ("Metal4", "no RPSQ"),
    ("Metal3", "unreadable RPSQ"),
    ("Metal2", "RPSQ for Metal2"),
])
def test_bad_itf_entry_fails(name, message):
    with pytest.raises(ValueError, match=message):
        tail_return.sheet_resistance(name, CASES / "stack.itf")


def test_missing_itf_fails(tmp_path):
    with pytest.raises(OSError):
        tail_return.sheet_resistance("Metal5", tmp_path / "none.itf")
