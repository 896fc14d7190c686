import klayout.db as kdb
import pytest

from cedprim import mirror, pair
from cedprim.checks import centroid

PITCH = 600


def _fingers(order):
    """Synthetic gates, one a finger at PITCH nm apart, as the group maps give them."""
    grouped = {}
    for index, group in enumerate(order):
        grouped.setdefault(group, []).append((index * PITCH, 500, 150 * 1000))
    return grouped


def test_a_centroid_row_passes_and_a_moved_finger_fails():
    assert centroid.largest_offset(centroid.centroids(_fingers("ABBA"), ["A", "B"]))[2] == 0
    moved = _fingers("ABBA")
    moved["A"][0] = (PITCH, 500, 150 * 1000)
    first, second, distance = centroid.largest_offset(centroid.centroids(moved, ["A", "B"]))
    assert distance == pytest.approx(PITCH / 2)


def test_groups_in_either_order_give_the_same_offset():
    grouped = _fingers("AABB")
    forward = centroid.largest_offset(centroid.centroids(grouped, ["A", "B"]))
    backward = centroid.largest_offset(centroid.centroids(grouped, ["B", "A"]))
    assert forward[2] == backward[2] == pytest.approx(2 * PITCH)


def test_the_largest_offset_is_picked_whatever_the_order():
    points = {"A": (0.0, 0.0), "B": (3.0, 0.0), "C": (1.0, 0.0)}
    assert centroid.largest_offset(points)[2] == 3.0
    assert centroid.largest_offset(dict(reversed(list(points.items()))))[2] == 3.0
    assert centroid.largest_offset({"C": (1.0, 0.0), "A": (0.0, 0.0), "B": (3.0, 0.0)})[2] == 3.0


def test_centroids_weigh_by_gate_area():
    grouped = {"A": [(0, 0, 1), (300, 0, 2)], "B": [(200, 0, 3)]}
    points = centroid.centroids(grouped, ["A", "B"])
    assert points["A"] == (200, 0)
    assert centroid.largest_offset(points)[2] == 0


def test_a_missing_group_or_a_single_group_fails():
    with pytest.raises(centroid.CentroidError, match="no device belongs to C"):
        centroid.centroids(_fingers("ABBA"), ["A", "C"])
    with pytest.raises(centroid.CentroidError, match="at least two groups"):
        centroid.largest_offset({"A": (0, 0)})


def _write(primitive, folder):
    path = folder / f"{primitive.name}.gds"
    primitive.write_gds(path)
    return path


def test_drawn_cells(tmp_path):
    quad = _write(pair.pair(w=1.0, pattern="quad", units=4), tmp_path)
    assert centroid.check(quad, ["GA", "GB"], "gate")[0]
    assert centroid.check(quad, ["GB", "GA"], "gate")[0]
    row = _write(pair.pair(w=1.0, pattern="centroid"), tmp_path)
    assert centroid.check(row, ["GA", "GB"], "gate")[0]
    interdigitated = _write(pair.pair(w=1.0, pattern="interdigitated", units=2), tmp_path)
    passed, lines = centroid.check(interdigitated, ["GA", "GB"], "gate")
    assert not passed and "fail" in lines[-1]
    multi = _write(mirror.mirror(w=1.3, ratios=(1, 2, 4)), tmp_path)
    assert centroid.check(multi, ["DREF", "D1", "D2"], "drain")[0]


def test_drain_grouping_sees_a_moved_unit(tmp_path, monkeypatch):
    # the reference unit drawn at the end of the row instead of in its middle
    monkeypatch.setattr(mirror, "unit_order", lambda ratios: [1, 1, 1, 1, 0])
    path = _write(mirror.mirror(w=1.0, ratios=(1, 4)), tmp_path)
    assert not centroid.check(path, ["DREF", "D1"], "drain")[0]


def test_missing_empty_or_garbled_input_fails(tmp_path):
    with pytest.raises(centroid.CentroidError, match="no such file"):
        centroid.check(tmp_path / "none.gds", ["GA", "GB"], "gate")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds file at all")
    with pytest.raises(centroid.CentroidError, match="unreadable|top cells"):
        centroid.check(garbled, ["GA", "GB"], "gate")
    layout = kdb.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(centroid.CentroidError):
        centroid.check(tmp_path / "empty.gds", ["GA", "GB"], "gate")
    path = _write(pair.pair(w=1.0, pattern="centroid"), tmp_path)
    with pytest.raises(centroid.CentroidError, match="no cell"):
        centroid.check(path, ["GA", "GB"], "gate", cell_name="other")
    with pytest.raises(centroid.CentroidError, match="no device belongs to DA"):
        centroid.check(path, ["DA", "GB"], "gate")


def test_the_command_fails_on_a_failing_cell(tmp_path, capsys):
    path = _write(pair.pair(w=1.0, pattern="interdigitated", units=2), tmp_path)
    assert centroid.main([str(path), "--groups", "GA", "GB"]) == 1
    path = _write(pair.pair(w=1.0, pattern="centroid"), tmp_path)
    assert centroid.main([str(path), "--groups", "GA", "GB"]) == 0
    assert centroid.main([str(tmp_path / "none.gds"), "--groups", "GA", "GB"]) == 1
    assert "pass" in capsys.readouterr().out
