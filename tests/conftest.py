"""Shared test fixtures"""

import pytest


@pytest.fixture
def build(tmp_path, monkeypatch):
    # point the runner at a scratch build folder
    folder = tmp_path / "build"
    monkeypatch.setenv("LEANTRACE_BUILD", str(folder))
    return folder
