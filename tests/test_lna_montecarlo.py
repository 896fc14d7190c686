"""Reading signoff sim's mismatch runs of the IIP2 bench for make mc, and their statistics."""

import re

import numpy as np
import pytest

from design.lna import montecarlo

CORNERS = ("tt", "ss", "ff")


def recorded(root):
    """The recorded files of each corner, by their path in the run folder."""
    text = (root / "tests" / "cases" / "lna_mc_output.txt").read_text()
    files = {corner: {} for corner in CORNERS}
    for section in re.split(r"^--- ", text, flags=re.M)[1:]:
        heading, _, body = section.partition("\n")
        corner, name = heading.split(" ", 1)
        files[corner][name] = body
    return files


def results(root, corner="tt"):
    return montecarlo.parse(recorded(root)[corner], corner, 3)


def sample(value, corner="tt", number=1, bound=False):
    return {"corner": corner, "sample": number, "where": f"{corner} sample {number}", "seed": number,
            "value": value, "bound": bound}


def test_recorded_file_says_where_it_came_from(root):
    first = (root / "tests" / "cases" / "lna_mc_output.txt").read_text().splitlines()[0]
    assert first.startswith("captured from `signoff sim` of this project")


def test_every_sample_of_every_corner_is_read(root):
    files = recorded(root)
    for corner in CORNERS:
        read = montecarlo.parse(files[corner], corner, 3)
        assert [entry["sample"] for entry in read] == [1, 2, 3]
        assert [entry["seed"] for entry in read] == [1, 2, 3]
        assert all(entry["corner"] == corner and not entry["bound"] for entry in read)
    assert [entry["value"] for entry in results(root)] == [14.9565, 33.0598, 41.4104]


def test_statistics_of_the_recorded_corner(root):
    read = results(root)
    values = np.array([14.9565, 33.0598, 41.4104])
    figures = montecarlo.statistics(read, 30.0)
    assert figures["samples"] == 3
    assert figures["mean"] == pytest.approx(values.mean())
    assert figures["sigma"] == pytest.approx(13.5, abs=0.05)
    assert figures["least"]["where"] == "tt sample 1"
    # the 5th percentile of three: a tenth of the way from the least to the middle value
    assert figures["percentile_5"] == pytest.approx(14.9565 + 0.1 * (33.0598 - 14.9565))
    assert figures["under"] == 1
    assert figures["bounds"] == 0


@pytest.mark.parametrize("order", [(18.0, 25.0, 31.0), (31.0, 25.0, 18.0)])
def test_least_is_picked_in_either_order(order):
    read = [sample(value, number=number) for number, value in enumerate(order, 1)]
    least = montecarlo.statistics(read, 30.0)["least"]
    assert least["value"] == 18.0
    assert least["sample"] == order.index(18.0) + 1


@pytest.mark.parametrize("first, second", [("tt", "ff"), ("ff", "tt")])
def test_worst_is_picked_across_corners_in_either_order(first, second):
    per_corner = {first: [sample(40.0, first, 1), sample(22.0, first, 2)],
                  second: [sample(35.0, second, 1), sample(21.5, second, 2)]}
    assert montecarlo.worst(per_corner)["where"] == f"{second} sample 2"
    swapped = {second: per_corner[second], first: per_corner[first]}
    assert montecarlo.worst(swapped)["where"] == f"{second} sample 2"


def test_under_the_limit_is_strict_and_bounds_are_counted():
    read = [sample(29.99, number=1), sample(30.0, number=2), sample(45.0, number=3, bound=True)]
    figures = montecarlo.statistics(read, 30.0)
    assert figures["under"] == 1
    assert figures["bounds"] == 1


def test_a_bound_is_read_from_the_post_log(root):
    files = recorded(root)["ss"]
    files["spec/iip2/ss_sample_3/post.log"] = files["spec/iip2/ss_sample_3/post.log"].replace(
        "iip2_bound = 0", "iip2_bound = 1")
    read = montecarlo.parse(files, "ss", 3)
    assert [entry["bound"] for entry in read] == [False, False, True]


def test_a_garbled_sample_line_fails(root):
    files = recorded(root)["tt"]
    files["spec/values.csv"] = files["spec/values.csv"].replace("iip2,tt sample 2,33.0598", "iip2,tt sample 2,33.O598")
    with pytest.raises(montecarlo.MonteCarloError, match="line 3"):
        montecarlo.parse(files, "tt", 3)


def test_a_garbled_post_log_fails(root):
    files = recorded(root)["tt"]
    files["spec/iip2/tt_sample_3/post.log"] += "iip2 dbm 41\n"
    with pytest.raises(montecarlo.MonteCarloError, match="unparsed"):
        montecarlo.parse(files, "tt", 3)


def test_a_missing_sample_fails(root):
    files = recorded(root)["ff"]
    files["spec/values.csv"] = "\n".join(line for line in files["spec/values.csv"].splitlines()
                                         if "ff sample 2" not in line)
    with pytest.raises(montecarlo.MonteCarloError, match=r"\[2\] missing"):
        montecarlo.parse(files, "ff", 3)


def test_a_missing_post_log_or_seed_fails(root):
    files = recorded(root)["tt"]
    del files["spec/iip2/tt_sample_2/post.log"]
    with pytest.raises(montecarlo.MonteCarloError, match="tt sample 2: no post.log"):
        montecarlo.parse(files, "tt", 3)
    files = recorded(root)["tt"]
    del files["spec/iip2/tt_sample_3/run.sp"]
    with pytest.raises(montecarlo.MonteCarloError, match="tt sample 3: no seed"):
        montecarlo.parse(files, "tt", 3)


def test_more_samples_asked_than_run_fails(root):
    with pytest.raises(montecarlo.MonteCarloError, match="3 values, not 4"):
        montecarlo.parse(recorded(root)["tt"], "tt", 4)


def test_post_log_and_values_must_agree(root):
    files = recorded(root)["tt"]
    files["spec/iip2/tt_sample_1/post.log"] = files["spec/iip2/tt_sample_1/post.log"].replace("14.9565", "15.9565", 1)
    with pytest.raises(montecarlo.MonteCarloError, match="post.log reads"):
        montecarlo.parse(files, "tt", 3)


def test_another_corner_is_not_taken(root):
    with pytest.raises(montecarlo.MonteCarloError, match="printed no row iip2 at ss"):
        montecarlo.parse(recorded(root)["tt"], "ss", 3)


def test_a_failed_run_fails(root):
    # as signoff sim of this project printed it when the post script exited 1 at one sample
    stdout = ("iip2 tt mismatch: 1 of 3 runs failed: the post of bench iip2 exited with 1: iip2_dbm = oops; "
              "see build/mc_probe/out/spec/iip2/tt_sample_2/post.log\n"
              "row iip2, not measured: 1 of 3 runs gave no value: at tt sample 2, the post of bench iip2 exited "
              "with 1: iip2_dbm = oops; see build/mc_probe/out/spec/iip2/tt_sample_2/post.log\n")
    files = {**recorded(root)["tt"], "stdout": stdout}
    with pytest.raises(montecarlo.MonteCarloError, match="runs failed"):
        montecarlo.parse(files, "tt", 3)


def test_document_names_the_run_and_the_worst(root):
    files = recorded(root)
    per_corner = {corner: montecarlo.parse(files[corner], corner, 3) for corner in CORNERS}
    text = montecarlo.document(per_corner, 3, 30.0, "abc1234", True)
    assert text.splitlines()[0].startswith(".. generated by design/lna/montecarlo.py")
    assert "committed" in text.splitlines()[0]
    assert "--samples 3" in text and "abc1234 with uncommitted changes" in text
    assert "The worst sample is tt sample 1 (seed 1) at 14.96 dBm." in text
    assert text.count("   * - ") == 4


def test_the_row_is_the_locked_one():
    spec = montecarlo.row()
    assert spec["min"] == 30
    assert spec["corners"] == list(CORNERS)
    assert montecarlo.command("ss", 40, 3, "out")[:9] == ["signoff", "sim", "signoff/lna.toml", "iip2", "--corner",
                                                          "ss", "--schematic", "--samples", "40"]


def test_the_seed_is_read_among_other_options(root):
    files = recorded(root)["tt"]
    name = "spec/iip2/tt_sample_2/run.sp"
    files[name] = files[name].replace(".option seed=2", ".option seed=2 noopiter gminsteps=0")
    assert [row["seed"] for row in montecarlo.parse(files, "tt", 3)] == [1, 2, 3]
    files[name] = files[name].replace("seed=2", "seeds=2")
    with pytest.raises(montecarlo.MonteCarloError, match="tt sample 2: no seed"):
        montecarlo.parse(files, "tt", 3)
