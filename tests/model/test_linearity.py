import dataclasses

import numpy as np
import pytest

import model
from model.mismatch import draw_units_ff, group_sigma
from model.transfer import dnl_inl, p90, worst


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_one_moved_transition(shift):
    transitions = np.arange(1.0, 256.0)
    transitions[99] += shift
    dnl, inl = dnl_inl(transitions)
    assert dnl[98] == pytest.approx(shift) and dnl[99] == pytest.approx(-shift)
    assert inl[99] == pytest.approx(shift)
    assert worst(dnl) == pytest.approx(0.3) and worst(inl) == pytest.approx(0.3)
    assert np.count_nonzero(np.abs(dnl) > 1e-12) == 2


def test_gain_leaves_no_inl():
    dnl, inl = dnl_inl(0.1 + 1.02 * np.arange(1.0, 256.0))
    assert worst(dnl) == pytest.approx(0.0, abs=1e-12) and worst(inl) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("values", [[0.2, -0.7], [-0.7, 0.2], [0.7, -0.2], [-0.2, 0.7]])
def test_worst_in_both_orders(values):
    assert worst(np.array(values)) == pytest.approx(0.7)


@pytest.mark.parametrize("values", [np.arange(11.0), np.arange(10.0, -1.0, -1.0)])
def test_p90_in_both_orders(values):
    assert p90(values) == pytest.approx(9.0)


def test_inl_grows_with_cp(equal_units):
    # Chen, Chandrakasan and Stojanovic, "A Low-power Area-efficient Switching Scheme for
    # Charge-sharing DACs in SAR ADCs", Section IV.A, Fig. 6: peak-to-peak INL rises about in
    # proportion to Cp/Cu, near +-0.5 LSB at 0.1
    quiet = dataclasses.replace(equal_units, sigma_cu_pct=0.0,
                                offset_sigma_mv=dict.fromkeys(equal_units.offset_sigma_mv, 0.0))
    ratios = [0.02, 0.05, 0.1, 0.2, 0.5]
    spans = []
    for ratio in ratios:
        result = model.linearity(dataclasses.replace(quiet, cp_cu=ratio), draws=1)
        spans.append(np.ptp(result.inl_lsb))
        if ratio == 0.1:
            assert 0.4 < result.worst_inl_lsb[0] < 0.7
    assert np.all(np.diff(spans) > 0)
    assert 10 < min(np.array(spans) / ratios) and max(np.array(spans) / ratios) < 13
    flat = model.linearity(dataclasses.replace(quiet, cp_cu=0.0), draws=1)
    assert worst(flat.inl_lsb)[0] < 1e-9 and worst(flat.dnl_lsb)[0] < 1e-9


def test_linearity_result(equal_units):
    result = model.linearity(equal_units, draws=20, seed=5)
    again = model.linearity(equal_units, draws=20, seed=5)
    assert result.dnl_lsb.shape == (20, 254) and result.inl_lsb.shape == (20, 255)
    assert result.dnl_p90_lsb == p90(worst(result.dnl_lsb))
    assert result.inl_p90_lsb == p90(worst(result.inl_lsb))
    assert np.array_equal(result.transitions_v, again.transitions_v)


@pytest.mark.parametrize("units", [1, 2, 4, 6, 10, 14])
def test_group_sigma(units):
    # sigma_Cb = sigma_Cu / sqrt(C_B/Cu) for a group of units; 20,000 draws estimate a sigma
    # to 0.5% rms, and the tolerance is 3%
    sigma_cu = 0.01
    drawn = draw_units_ff(np.full(28, 500.0), 100 * sigma_cu, np.random.default_rng(units), 20000)
    group = drawn[:, :units].sum(axis=1) / (500.0 * units)
    assert group.std() == pytest.approx(group_sigma(sigma_cu, units), rel=0.03)
    assert group_sigma(sigma_cu, units) == pytest.approx(sigma_cu / np.sqrt(units))
