from pathlib import Path

import pytest

import model

CASES = Path(__file__).resolve().parent.parent / "cases" / "model"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def equal_units():
    return model.parameters.load(CASES / "equal_units.toml")
