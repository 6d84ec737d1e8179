import os
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def case():
    def read(name: str) -> str:
        return (CASES / name).read_text()
    return read


@pytest.fixture(autouse=True, scope="session")
def _pdk():
    if not (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A").is_dir():
        pytest.exit("PDK_ROOT/sky130A is required", returncode=2)
