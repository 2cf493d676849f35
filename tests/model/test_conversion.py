import dataclasses

import numpy as np
import pytest

from model.comparator import comparator, draw_offsets_v, piecewise
from model.converter import frame, nominal_arrays, start
from model.transfer import node_levels, transitions_v


def lsb(params):
    return 2 * params.vref_v / 256


def centre(params, code):
    return -params.vref_v + (code + 0.5) * lsb(params)


def convert(params, inputs, offset_v=None, units=(None, None)):
    """Codes of the inputs, each frame from reset so that every frame starts alike."""
    decider = comparator(params, offset_v)
    codes = []
    for held in inputs:
        dac = nominal_arrays(params, *units)
        controller = start(dac)
        frame(controller, dac,
              lambda step, difference: decider.decide(params.hold_gain[step] * held, difference).item())
        codes.append(controller.decisions)
    return codes


def test_every_centre_converts_to_its_code(equal_units):
    params = dataclasses.replace(equal_units, cp_cu=0.0)
    assert convert(params, [centre(params, code) for code in range(256)]) == list(range(256))


def test_one_frame_after_another(equal_units):
    # frames carry the preset and Vx over from the one before
    params = dataclasses.replace(equal_units, cp_cu=0.0)
    decider = comparator(params)
    dac = nominal_arrays(params)
    controller = start(dac)
    codes = []
    for code in (3, 252, 40, 127, 128, 150, 196, 213):
        frame(controller, dac, lambda step, difference: decider.decide(centre(params, code), difference).item())
        codes.append(controller.decisions)
    assert codes == [3, 252, 40, 127, 128, 150, 196, 213]


def test_cp_alone_moves_code_40(equal_units):
    # at Cp/Cu = 0.1 the centre of code 40 converts to 39, and the mirror of it, code 215, to 216
    assert convert(equal_units, [centre(equal_units, 40), centre(equal_units, 215)]) == [39, 216]


def test_offset_moves_transitions_down(equal_units):
    # the comparator adds +5 mV to the held difference, so every transition falls by 5 mV
    params = dataclasses.replace(equal_units, cp_cu=0.0)
    offset = np.full((1, 3), 5e-3)
    for code in (1, 64, 128, 200, 255):
        transition = -params.vref_v + code * lsb(params) - 5e-3
        near = 0.05 * lsb(params)
        assert convert(params, [transition + near, transition - near], offset) == [code, code - 1]


@pytest.mark.parametrize("gain", [[1.0] * 8, [1.0, 1.0004, 0.9997, 1.001, 1.0, 0.999, 1.0002, 1.0006]])
def test_tree_transitions_are_where_conversions_tip(equal_units, gain):
    params = dataclasses.replace(equal_units, hold_gain=np.array(gain))
    rng = np.random.default_rng(7)
    units = (params.unit_p_ff * (1 + 0.01 * rng.standard_normal((1, 28))),
             params.unit_n_ff * (1 + 0.01 * rng.standard_normal((1, 28))))
    offset = np.array([[4e-3, -2e-3, 3e-3]])
    dac = nominal_arrays(params, *units)
    transitions = transitions_v(node_levels(start(dac), dac), comparator(params, offset), params.hold_gain)[0]
    near = 1e-9
    above = convert(params, transitions + near, offset, units)
    below = convert(params, transitions - near, offset, units)
    assert above == list(range(1, 256))
    assert below == list(range(0, 255))


@pytest.mark.parametrize("step, codes", [(1, (64, 192)), (7, (1, 99, 255))])
def test_hold_gain_at_one_decision(equal_units, step, codes):
    # a held difference 2% large at one decision pulls the transitions decided there 2% toward
    # the middle of the range, and moves no other transition
    params = dataclasses.replace(equal_units, cp_cu=0.0)
    gain = np.ones(8)
    gain[step] = 1.02
    dac = nominal_arrays(params)
    levels = node_levels(start(dac), dac)
    plain = transitions_v(levels, comparator(params), np.ones(8))[0]
    moved = transitions_v(levels, comparator(params), gain)[0]
    for code in codes:
        assert moved[code - 1] == pytest.approx((-params.vref_v + code * lsb(params)) / 1.02)
    others = [code for code in range(1, 256) if 7 - ((code & -code).bit_length() - 1) != step]
    assert np.array_equal(moved[np.array(others) - 1], plain[np.array(others) - 1])


@pytest.mark.parametrize("values, expected", [
    ([1.0, 2.0, 4.0], [1.0, 1.0, 1.5, 2.0, 3.0, 4.0, 4.0]),
    ([4.0, 2.0, 1.0], [4.0, 4.0, 3.0, 2.0, 1.5, 1.0, 1.0]),
])
def test_piecewise(values, expected):
    at = np.array([-2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0])
    assert piecewise(at, np.array([-1.0, 0.0, 1.0]), np.array(values)) == pytest.approx(expected)


def test_offset_draws_follow_the_file(equal_units):
    # file: mid 3, code252 4, code3 5 mV; mid-code252 0.5, mid-code3 0.25, code252-code3 0
    offsets = draw_offsets_v(equal_units, np.random.default_rng(11), 40000) * 1e3
    assert offsets.std(axis=0) == pytest.approx([5.0, 3.0, 4.0], rel=0.02)
    correlation = np.corrcoef(offsets.T)
    assert correlation[0, 1] == pytest.approx(0.25, abs=0.02)
    assert correlation[1, 2] == pytest.approx(0.5, abs=0.02)
    assert correlation[0, 2] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("point, noise_mv", [(0, 0.6), (1, 0.8), (2, 0.7)])
def test_noise_at_each_point(equal_units, point, noise_mv):
    # one rms of noise above the level: the comparator says 1 in 84.1% of its decisions
    decider = comparator(equal_units)
    difference = np.full(20000, decider.points_v[point])
    decisions = decider.decide(difference + noise_mv * 1e-3, difference, np.random.default_rng(3))
    assert decisions.mean() == pytest.approx(0.8413, abs=0.01)
