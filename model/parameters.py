"""Model parameters, read from one TOML file that a sign-off run writes at each corner."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

UNITS = 28
DECISIONS = 8
OPERATING_POINTS = ("mid", "code252", "code3")


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    path: str
    corner: str
    netlist: str
    run: str
    vref_v: float
    temperature_c: float
    units: int
    unit_p_ff: np.ndarray
    unit_n_ff: np.ndarray
    cp_cu: float
    sigma_cu_pct: float
    hold_units: int
    hold_unit_ff: float
    hold_gain: np.ndarray
    noise_mv: dict
    offset_sigma_mv: dict
    offset_correlation: np.ndarray


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _shown(value):
    if isinstance(value, list):
        return f"an array of {len(value)} items"
    if isinstance(value, dict):
        return "a table of " + ", ".join(value) if value else "an empty table"
    kind = {bool: "a boolean", int: "an integer", float: "a number", str: "a string"}.get(type(value), "a value")
    return f"{kind} {value!r}"


def _text(value):
    return "a non-empty string" if not (isinstance(value, str) and value.strip()) else None


def _between(low, high):
    def check(value):
        if not _number(value):
            return "a number"
        if not low <= value <= high:
            return f"a number from {low} to {high}"
        return None
    return check


def _exactly(count):
    def check(value):
        if not isinstance(value, int) or isinstance(value, bool):
            return "an integer"
        if value != count:
            return f"{count}, the units the controller is built for"
        return None
    return check


def _unit_list(value):
    if not isinstance(value, list):
        return "an array"
    if len(value) != UNITS:
        return f"an array of {UNITS} numbers"
    for item in value:
        if _between(50.0, 5000.0)(item):
            return f"an array of {UNITS} numbers from 50 to 5000 fF"
    return None


def _gain_list(value):
    wanted = f"an array of {DECISIONS} numbers from 0.9 to 1.1, d7 first"
    if not (isinstance(value, list) and len(value) == DECISIONS):
        return wanted
    if any(_between(0.9, 1.1)(item) for item in value):
        return wanted
    return None


def _operating_points(high):
    def check(value):
        if not isinstance(value, dict):
            return "a table"
        if sorted(value) != sorted(OPERATING_POINTS):
            return "a table of exactly " + ", ".join(OPERATING_POINTS)
        for item in value.values():
            if _between(0.0, high)(item):
                return f"a table of numbers from 0 to {high} mV"
        return None
    return check


def _correlation(value):
    wanted = "a symmetric 3 by 3 array with ones on its diagonal and no negative eigenvalue"
    if not (isinstance(value, list) and len(value) == 3
            and all(isinstance(row, list) and len(row) == 3 and all(_number(item) for item in row)
                    for row in value)):
        return wanted
    matrix = np.array(value, dtype=float)
    if (not np.allclose(matrix, matrix.T) or not np.all(np.diag(matrix) == 1.0)
            or np.any(np.abs(matrix) > 1.0) or np.linalg.eigvalsh(matrix).min() < -1e-12):
        return wanted
    return None


# every key the file must hold, and what it may hold
SCHEMA = {
    "source": {"corner": _text, "netlist": _text, "run": _text},
    "reference": {"vref_v": _between(0.5, 1.98), "temperature_c": _between(-40.0, 105.0)},
    "array": {"units": _exactly(UNITS), "unit_p_ff": _unit_list, "unit_n_ff": _unit_list,
              "cp_cu": _between(0.0, 0.99), "sigma_cu_pct": _between(0.0, 5.0)},
    "hold": {"units": _exactly(UNITS), "unit_ff": _between(50.0, 5000.0), "gain": _gain_list},
    "comparator": {"noise_mv": _operating_points(50.0), "offset_sigma_mv": _operating_points(100.0),
                   "offset_correlation": _correlation},
}


def load(path):
    """Parameters from the file at path; any fault in the file raises ParameterError."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParameterError(f"{path}: parameter file not found") from None
    except OSError as error:
        raise ParameterError(f"{path}: parameter file cannot be read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not a valid TOML file ({error})") from None

    # keys, types and ranges
    for table in data:
        if table not in SCHEMA:
            raise ParameterError(f"{path}: unknown table [{table}]")
    for table, keys in SCHEMA.items():
        if not isinstance(data.get(table), dict):
            raise ParameterError(f"{path}: missing table [{table}]")
        for key in data[table]:
            if key not in keys:
                raise ParameterError(f"{path}: unknown key {table}.{key}")
        for key, check in keys.items():
            if key not in data[table]:
                raise ParameterError(f"{path}: missing key {table}.{key}")
            value = data[table][key]
            wanted = check(value)
            if wanted:
                raise ParameterError(f"{path}: {table}.{key} must be {wanted}, but the file has {_shown(value)}")

    source, reference, array, hold, comparator = (data[table] for table in SCHEMA)
    return Parameters(
        path=str(path),
        corner=source["corner"],
        netlist=source["netlist"],
        run=source["run"],
        vref_v=float(reference["vref_v"]),
        temperature_c=float(reference["temperature_c"]),
        units=array["units"],
        unit_p_ff=np.array(array["unit_p_ff"], dtype=float),
        unit_n_ff=np.array(array["unit_n_ff"], dtype=float),
        cp_cu=float(array["cp_cu"]),
        sigma_cu_pct=float(array["sigma_cu_pct"]),
        hold_units=hold["units"],
        hold_unit_ff=float(hold["unit_ff"]),
        hold_gain=np.array(hold["gain"], dtype=float),
        noise_mv={point: float(value) for point, value in comparator["noise_mv"].items()},
        offset_sigma_mv={point: float(value) for point, value in comparator["offset_sigma_mv"].items()},
        offset_correlation=np.array(comparator["offset_correlation"], dtype=float),
    )
