import numpy as np
import pytest

from model.converter import bits_of, frame, start
from model.dac import arrays, share
from model.noise import ktc_sigma_v


def equal_share(units, previous, stored, cp):
    """The level for C_B equal units, half from Vx and half storing a level, in Cu."""
    return ((units / 2) * (previous + stored) + cp * previous) / (units + cp)


def test_one_share_with_cp_equal_to_cu():
    # one unit at 1 V and one at 0 V join Vx, whose parasitic of one Cu still holds 1 V
    level = share(np.array([1.0, 1.0]), np.array([1.0, 0.0]), 1.0, 1.0)
    assert level == pytest.approx(2 / 3, abs=1e-12)


def test_unequal_units():
    # 2 fF at 1 V, 1 fF at 0 V and 1 fF of parasitic at 0.5 V: 2.5 fC on 4 fF
    assert share(np.array([2.0, 1.0]), np.array([1.0, 0.0]), 1.0, 0.5) == pytest.approx(0.625, abs=1e-12)
    assert share(np.array([1.0, 2.0]), np.array([0.0, 1.0]), 1.0, 0.5) == pytest.approx(0.625, abs=1e-12)


@pytest.mark.parametrize("units", [14, 10, 6, 4, 2])
def test_equal_units_reduce_to_the_cb_form(units):
    half = units // 2
    level = share(np.ones(units), np.array([0.75] * half + [1.5] * half), 0.1, 0.75)
    assert level == pytest.approx(equal_share(units, 0.75, 1.5, 0.1), abs=1e-12)


def test_n_side_mirrors_p_side():
    ones = np.ones(28)
    dac = arrays(ones, ones, 0.1, 0.1, 1.5, 27.0)
    record = frame(start(dac), dac, bits_of(108))
    for decision in record:
        vxn = decision.vxp_v[0] - decision.difference_v[0]
        assert vxn == pytest.approx(1.5 - decision.vxp_v[0], abs=1e-12)


def test_ktc():
    # sqrt(k 300.15 K / 1 pF)
    assert ktc_sigma_v(1000.0, 27.0) == pytest.approx(64.374e-6, rel=1e-4)
