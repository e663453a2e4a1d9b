import pytest


@pytest.fixture(autouse=True)
def sample_selection(monkeypatch):
    """The tests build and judge the fixed sample, whatever CELLS make passes; a test of the
    selection sets its own."""
    monkeypatch.setenv("FATHOM_CELLS", "sample")
