import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import gallery_table  # noqa: E402

from cedprim import gallery  # noqa: E402


def _run(folder, verdict="PASS", skip=None):
    names = [row[0] for row in gallery.entries()]
    others = [row[0] for row in gallery.matched_entries() + gallery.passive_entries()]
    figures = {f"{name}.area_um2": 1.0 for name in names + others}
    (folder / "report.json").write_text(json.dumps({"version": "x", "verdict": verdict, "not_run": [],
                                                   "figures": figures}))
    for corner in gallery_table.CORNERS:
        log = folder / "spec" / "drive" / corner / "post.log"
        log.parent.mkdir(parents=True)
        log.write_text("".join(f"drive ratio {name} 97.000 %\n" for name in names if name != skip))
        mirror = folder / "spec" / "mirror" / corner / "run.log"
        mirror.parent.mkdir(parents=True)
        mirror.write_text("mirror signed error -1.25 %\nratio_error_pct = 1.25\n")
        passives = folder / "spec" / "passives" / corner / "run.log"
        passives.parent.mkdir(parents=True)
        passives.write_text("mim_capacitance_pf = 3.4\nstring_resistance_kohm = 42.5\n")
    return folder


def test_a_passed_run_gives_every_cell(tmp_path):
    report, ratios, errors = gallery_table.read_run(_run(tmp_path))
    text = gallery_table.table(report, ratios, errors, "abc")
    assert all(row[0] in text for row in gallery.entries() + gallery.matched_entries() + gallery.passive_entries())
    assert "3.400 pF at tt" in text
    assert "-1.25 % at tt" in text


def test_a_failed_run_is_refused(tmp_path):
    with pytest.raises(gallery_table.TableError):
        gallery_table.read_run(_run(tmp_path, verdict="FAIL"))


def test_a_missing_report_is_refused(tmp_path):
    with pytest.raises(gallery_table.TableError):
        gallery_table.read_run(tmp_path)


def test_a_cell_missing_from_the_run_is_refused(tmp_path):
    name = gallery.entries()[3][0]
    report, ratios, errors = gallery_table.read_run(_run(tmp_path, skip=name))
    with pytest.raises(gallery_table.TableError, match=name):
        gallery_table.table(report, ratios, errors, "abc")


def test_a_missing_mirror_figure_is_refused(tmp_path):
    run = _run(tmp_path)
    (run / "spec" / "mirror" / "ss" / "run.log").write_text("ngspice stopped\n")
    with pytest.raises(gallery_table.TableError, match="ss"):
        gallery_table.read_run(run)


def test_a_missing_passives_figure_is_refused(tmp_path):
    run = _run(tmp_path)
    (run / "spec" / "passives" / "ff" / "run.log").write_text("mim_capacitance_pf = 3.4\n")
    with pytest.raises(gallery_table.TableError, match="string_resistance_kohm"):
        gallery_table.read_run(run)
