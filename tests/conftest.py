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
