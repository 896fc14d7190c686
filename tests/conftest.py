import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def gallery_cells():
    from cedprim import gallery
    return gallery.build()


@pytest.fixture(scope="session")
def gallery_files(tmp_path_factory, gallery_cells):
    """The gallery written to GDS and SPICE, as make writes it."""
    from cedprim import gallery
    folder = tmp_path_factory.mktemp("gallery")
    gallery.write(gallery_cells, folder / "gds", folder / "spice")
    return folder


@pytest.fixture(scope="session")
def known_miss():
    """Judge a case that may stand as a listed miss: cedprim:miss:NAME in signoff/pending.

    A failing case passes only while its row is listed, and a listed case that now passes
    fails until its row is removed.
    """
    rows = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]

    def judge(name, met, detail):
        listed = f"cedprim:miss:{name}" in rows
        if met:
            assert not listed, f"cedprim:miss:{name} is listed but the case passes now ({detail}); remove the row"
        else:
            assert listed, f"{detail}; not listed as cedprim:miss:{name}"
            print(f"listed miss {name}: {detail}")
    return judge


@pytest.fixture(scope="session")
def lna_runs():
    """Operating points, model studies and one-frequency runs of the committed LNA sizes."""
    from tests import lna_runs
    return lna_runs.run_all()
