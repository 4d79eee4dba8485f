import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session", autouse=True)
def kit_environment():
    os.environ["PDK"] = "ihp-sg13g2"


@pytest.fixture(scope="session")
def pcell_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("pcells")
