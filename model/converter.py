"""Frames of the converter: the controller's edges driving both arrays, a decision at each
decision edge."""

from dataclasses import dataclass

import numpy as np

from .controller import DECIDING, Controller
from .dac import arrays


@dataclass
class Decision:
    mask: int
    vxp_v: np.ndarray
    difference_v: np.ndarray


def nominal_arrays(params, capacitance_p_ff=None, capacitance_n_ff=None, noise_rng=None):
    """Both arrays of params, with drawn units in place of the extracted ones if given. Cp is
    cp_cu times the side's mean extracted unit, whatever the draw."""
    if capacitance_p_ff is None:
        capacitance_p_ff, capacitance_n_ff = params.unit_p_ff, params.unit_n_ff
    return arrays(capacitance_p_ff, capacitance_n_ff, params.cp_cu * params.unit_p_ff.mean(),
                  params.cp_cu * params.unit_n_ff.mean(), params.vref_v, params.temperature_c, noise_rng)


def start(dac):
    """Controller out of reset, with the preset edge done, and the arrays switched to match."""
    controller = Controller()
    controller.edge(0)
    dac.apply(controller)
    return controller


def frame(controller, dac, decide):
    """Edges 14 through 13. decide(step, difference) gives the decision of step 0 to 7 (d7 to d0)
    from the DAC difference; the record holds the units on Vx and the levels at each decision."""
    record = []
    for _ in range(16):
        dec = 0
        if (controller.cycle + 1) % 16 in DECIDING:
            record.append(Decision(controller.at_vx, dac.p.vx.copy(), dac.difference()))
            dec = int(decide(len(record) - 1, record[-1].difference_v))
        controller.edge(dec)
        dac.apply(controller)
    return record


def bits_of(code):
    """A decide() that follows the bits of code, as an input at its centre would."""
    return lambda step, difference: code >> (7 - step) & 1


def forced_frame(controller, dac, code):
    """A test frame with FORCE = code."""
    controller.test = 1
    controller.force_code = code
    return frame(controller, dac, lambda step, difference: 0)
