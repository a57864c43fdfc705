import pathlib

import pytest

from saktile import build

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    reports = build.build(out)
    return out, {r["cell"]: r for r in reports}
