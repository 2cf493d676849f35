"""Random unit mismatch on top of each unit's extracted value."""

import numpy as np


def draw_units_ff(nominal_ff, sigma_cu_pct, rng, draws):
    """One row of units per draw, each unit its nominal value times (1 + sigma_Cu z) with its
    own normal z. A share of C_B/Cu units then spreads by sigma_Cb = sigma_Cu / sqrt(C_B/Cu),
    which is why the averaging arrays shrug off unit mismatch (Chen, Chandrakasan and
    Stojanovic, Section IV.B, equation (2))."""
    nominal_ff = np.asarray(nominal_ff, dtype=float)
    return nominal_ff * (1.0 + sigma_cu_pct / 100 * rng.standard_normal((draws, nominal_ff.size)))


def group_sigma(sigma_cu, units):
    """sigma_Cb of a group of units, relative to its nominal sum."""
    return sigma_cu / np.sqrt(units)
