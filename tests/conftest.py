# ==============================================================================
# conftest.py  import path of the bench library
# ==============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "lib"))

import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases(request):
    """An empty folder under tests/cases for the inputs that one test writes."""
    folder = CASES / request.node.name.replace("[", "_").replace("]", "").replace("/", "_")
    if folder.exists():
        for path in folder.iterdir():
            path.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    return folder
