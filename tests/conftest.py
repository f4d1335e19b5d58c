"""Fixtures shared by the tests"""

import pytest

from oxwake import chain


@pytest.fixture
def no_models(monkeypatch):
    monkeypatch.setattr(chain, "models_and_cells", lambda corner: "* models\n")
