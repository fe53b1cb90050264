import klayout.db as db
import pytest

from ostmix.layout_rules import beyond_ties, close_beside_wide, misses


LAYOUTS = []


def cell_with(*shapes):
    """A cell of boxes given as (layer, datatype, x0, y0, x1, y1) in um. Its layout is kept, since
    a cell goes with its layout."""
    layout = db.Layout()
    LAYOUTS.append(layout)
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, datatype, *corners in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
    return cell


def tie(x0, y0, x1, y1):
    return [(1, 0, x0, y0, x1, y1), (14, 0, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)]


FINGER = (1, 0, 0.0, 0.0, 3.06, 70.0)


def test_long_finger_with_a_tie_at_one_end_reaches_too_far():
    # the sink slice before its tie columns: a strip 1.1 um below, nothing above
    far = beyond_ties(cell_with(FINGER, *tie(-10.0, -1.9, 13.0, -1.1)))
    assert far.count() == 1
    box = far.bbox()
    assert box.bottom * 0.001 == pytest.approx(18.9, abs=0.6)
    assert box.top * 0.001 == pytest.approx(70.0)


def test_tie_column_beside_the_finger_reaches_all_of_it():
    assert beyond_ties(cell_with(FINGER, *tie(-10.0, -1.9, 13.0, -1.1), *tie(-2.2, -0.7, -1.4, 69.8))).is_empty()


def test_reach_is_twenty_um():
    assert beyond_ties(cell_with((1, 0, 0.0, 0.0, 1.0, 19.5), *tie(0.0, -1.0, 1.0, 0.0))).is_empty()
    assert not beyond_ties(cell_with((1, 0, 0.0, 0.0, 1.0, 21.0), *tie(0.0, -1.0, 1.0, 0.0))).is_empty()


def test_active_in_nwell_needs_no_substrate_tie():
    assert beyond_ties(cell_with(FINGER, (31, 0, -1.0, -1.0, 4.0, 71.0))).is_empty()


def test_no_tie_at_all_leaves_the_whole_finger():
    assert beyond_ties(cell_with(FINGER)).area() == pytest.approx(3060 * 70000)


# the m_n bridge and the tap beside it before the bridge moved: 1.85 and 4.8 um wide, 3 um run
def metal4_pair(space, run=3.0, narrow=1.85):
    return cell_with((50, 0, -narrow, 0.0, 0.0, run), (50, 0, space, -5.5, space + 4.8, run))


def test_wide_lines_too_close_on_metal4():
    pairs = close_beside_wide(metal4_pair(0.225), "M4")
    assert pairs.count() == 1
    assert pairs.bbox().center().x * 0.001 == pytest.approx(0.1125, abs=0.001)


def test_wide_lines_at_the_space_pass():
    assert close_beside_wide(metal4_pair(0.24), "M4").is_empty()


def test_short_run_passes():
    assert close_beside_wide(metal4_pair(0.225, run=0.9), "M4").is_empty()


def test_two_narrow_lines_may_keep_the_plain_space():
    cell = cell_with((50, 0, 0.0, 0.0, 0.39, 3.0), (50, 0, 0.615, 0.0, 1.005, 3.0))
    assert close_beside_wide(cell, "M4").is_empty()


def test_metal1_has_its_own_width_and_space():
    close = cell_with((8, 0, 0.0, 0.0, 1.85, 3.0), (8, 0, 2.06, 0.0, 6.86, 3.0))
    at_space = cell_with((8, 0, 0.0, 0.0, 1.85, 3.0), (8, 0, 2.07, 0.0, 6.87, 3.0))
    assert close_beside_wide(close, "M1").count() == 1
    assert close_beside_wide(at_space, "M1").is_empty()


def test_misses_names_each_rule_with_a_place():
    cell = cell_with(FINGER, *tie(-10.0, -1.9, 13.0, -1.1), (50, 0, 20.0, 0.0, 21.85, 3.0),
                     (50, 0, 22.075, 0.0, 26.875, 3.0))
    lines = misses(cell)
    assert len(lines) == 2
    assert lines[0].startswith("LU.b: 1 parts")
    assert lines[1].startswith("M4.e (Mn.e): 1 spaces") and "(21.962, 1.5)" in lines[1]


def test_clean_cell_has_no_misses():
    assert misses(cell_with(FINGER, *tie(-10.0, -1.9, 13.0, -1.1), *tie(-2.2, -0.7, -1.4, 69.8))) == []
