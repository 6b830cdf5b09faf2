from pathlib import Path

import pytest

from ondel import spec

ROOT = Path(__file__).parents[1]
TABLES = ROOT / "build" / "char"
SPEC = ROOT / "specs" / "sensor_buffer.toml"


@pytest.fixture(scope="module")
def tables() -> Path:
    if not (TABLES / ".done").is_file():
        pytest.fail(f"no characterisation tables in {TABLES}: run make characterise first")
    return TABLES


@pytest.fixture(scope="module")
def buffer() -> spec.Spec:
    return spec.load(SPEC)
