import klayout.db as kdb
import pytest

from cedprim.draw import CUTS, Box, Canvas
from cedprim.tech import RULES, technology


@pytest.mark.parametrize("layer", sorted(CUTS))
def test_cut_arrays_keep_size_and_spacing(layer):
    canvas = Canvas(technology(), f"cuts_{layer}")
    size, space = (round(RULES[name] * 1000) for name in CUTS[layer])
    box = Box(0, 0, 5 * size + 4 * space + 3, 2 * size + space + 7)
    cuts = canvas.cut_array(layer, box)
    assert len(cuts) == 10
    assert all(cut.width == cut.height == size for cut in cuts)
    region = kdb.Region([cut.to_klayout() for cut in cuts])
    assert region.space_check(space).is_empty()
    assert not region.space_check(space + 5).is_empty()
    assert all(value % 5 == 0 for cut in cuts for value in (cut.left, cut.bottom))


def test_spread_cuts_fill_the_box():
    canvas = Canvas(technology(), "spread")
    cuts = canvas.cut_array("licon", Box(0, 0, 1000, 170), spread=True)
    assert [cut.left for cut in cuts] == [0, 415, 830]
    packed = canvas.cut_array("licon", Box(0, 400, 1000, 570))
    assert [cut.left for cut in packed] == [75, 415, 755]


def test_off_grid_and_empty_shapes_are_refused():
    canvas = Canvas(technology(), "grid")
    with pytest.raises(ValueError, match="grid"):
        canvas.rect("met1", Box(0, 0, 142, 140))
    with pytest.raises(ValueError, match="empty"):
        canvas.rect("met1", Box(0, 0, 0, 140))
    with pytest.raises(ValueError, match="no via1 fits"):
        canvas.cut_array("via1", Box(0, 0, 140, 140))


def test_a_cell_name_is_used_once():
    canvas = Canvas(technology(), "once")
    with pytest.raises(ValueError, match="already used"):
        Canvas(technology(), "once", canvas.layout)
