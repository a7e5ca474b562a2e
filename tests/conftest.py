# Shared test fixtures

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pllmodel  # noqa: E402


# Build the model once for every test that runs it, since each build takes about a minute.
@pytest.fixture(scope="session")
def model_binary(tmp_path_factory):
    print("building the loop model")
    binary, _ = pllmodel.build(tmp_path_factory.mktemp("model"))
    return binary
