import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def kit():
    from cellar_watch.kit import find_kit
    return find_kit()


@pytest.fixture(scope="session")
def cache_dir():
    d = Path(os.environ.get("CELLAR_WATCH_CACHE", ROOT / "build" / "cache"))
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="session")
def shipped_header(kit, cache_dir):
    from cellar_watch import liberty
    return liberty.read_header(kit.liberty("tt_025C_1v80"), cache_dir=cache_dir)
