from pathlib import Path

import pytest

from model.parameters import ParameterError, load

ROOT = Path(__file__).resolve().parents[2]


def test_committed_file_loads():
    params = load(ROOT / "model" / "parameters.toml")
    assert params.units == 28 and params.unit_p_ff.size == 28 and params.unit_n_ff.size == 28


def test_case_values_read_as_written(equal_units):
    assert equal_units.cp_cu == 0.1
    assert equal_units.noise_mv == {"mid": 0.8, "code252": 0.7, "code3": 0.6}
    assert equal_units.offset_correlation[0, 2] == 0.25
    assert equal_units.hold_gain.tolist() == [1.0] * 8


def test_missing_file(cases):
    path = cases / "no_such_file.toml"
    with pytest.raises(ParameterError, match="no_such_file.toml: parameter file not found"):
        load(path)


def test_garbled_file(cases):
    with pytest.raises(ParameterError, match="garbled.toml: not a valid TOML file"):
        load(cases / "garbled.toml")


@pytest.mark.parametrize("case, message", [
    ("missing_key", "missing_key.toml: missing key array.cp_cu"),
    ("wrong_type", "wrong_type.toml: array.cp_cu must be a number"),
    ("out_of_range", "out_of_range.toml: reference.vref_v must be a number from 0.5 to 1.98"),
    ("unknown_key", "unknown_key.toml: unknown key array.cp_ratio"),
    ("short_array", "short_array.toml: array.unit_p_ff must be an array of 28 numbers"),
    ("bad_correlation", "bad_correlation.toml: comparator.offset_correlation must be a symmetric"),
    ("hold_gain_out_of_range", "hold_gain_out_of_range.toml: hold.gain must be an array of 8 numbers from 0.9 to 1.1"),
])
def test_faulty_file(cases, case, message):
    with pytest.raises(ParameterError, match=message):
        load(cases / f"{case}.toml")


def test_missing_table(cases, tmp_path):
    text = (cases / "equal_units.toml").read_text()
    start = text.index("[hold]")
    path = tmp_path / "no_hold.toml"
    path.write_text(text[:start] + text[text.index("[comparator]"):])
    with pytest.raises(ParameterError, match=r"no_hold.toml: missing table \[hold\]"):
        load(path)
