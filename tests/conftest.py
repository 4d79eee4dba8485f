import os
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session", autouse=True)
def kit_environment():
    os.environ["PDK"] = "ihp-sg13g2"


@pytest.fixture(scope="session")
def pcell_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("pcells")


def top_cell(path, name):
    """The top cell called name of a written GDS."""
    return next(cell for cell in gdstk.read_gds(str(path)).top_level() if cell.name == name)
