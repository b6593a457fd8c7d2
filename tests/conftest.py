# ------------------------------------------------------------------------------
# conftest.py   shared fixtures for the unit tests
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from dehyst.layout.generator import build

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def stbuf_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "dh_stbuf_1.gds"
    build("dh_stbuf_1").write(path)
    return path
