"""Static transfer of mismatch draws from the decision tree, and its DNL and INL."""

from dataclasses import dataclass

import numpy as np

from .comparator import comparator, draw_offsets_v
from .controller import DECIDING
from .converter import nominal_arrays, start
from .mismatch import draw_units_ff

LINEARITY_SEED = 20101
CODES = 256


def node_levels(controller, dac):
    """DAC difference at every decision of every path, keyed by (step, prefix), where prefix
    holds the decisions before that step. Every path starts from the same frame start."""
    levels = {}

    def walk(controller, dac, step, prefix):
        while (controller.cycle + 1) % 16 not in DECIDING:
            controller.edge(0)
            dac.apply(controller)
        levels[step, prefix] = dac.difference()
        if step == 7:
            return
        for dec in (0, 1):
            branch, branch_dac = controller.copy(), dac.copy()
            branch.edge(dec)
            branch_dac.apply(branch)
            walk(branch, branch_dac, step + 1, prefix << 1 | dec)

    walk(controller.copy(), dac.copy(), 0, 0)
    return levels


def transitions_v(levels, comparator, hold_gain):
    """Lower transition of codes 1 to 255, one row per draw. The paths of codes k-1 and k part
    at the decision on the lowest set bit of k, and the input that tips that decision is the
    trial level less the comparator's offset there, over the hold path's gain at that decision."""
    columns = []
    for code in range(1, CODES):
        bit = (code & -code).bit_length() - 1
        step = 7 - bit
        level = levels[step, code >> (bit + 1)]
        columns.append((level - comparator.offset_at(level)) / hold_gain[step])
    return np.stack(columns, axis=-1)


def dnl_inl(transitions):
    """DNL of codes 1 to 254 and INL of codes 1 to 255 in LSB, against the endpoint line through
    the first and last transitions."""
    lsb = (transitions[..., -1] - transitions[..., 0]) / (CODES - 2)
    steps = np.diff(transitions, axis=-1)
    dnl = steps / lsb[..., None] - 1
    line = transitions[..., :1] + lsb[..., None] * np.arange(CODES - 1)
    inl = (transitions - line) / lsb[..., None]
    return dnl, inl


def worst(values):
    """Largest magnitude along the last axis."""
    return np.max(np.abs(values), axis=-1)


def p90(values):
    return float(np.percentile(values, 90))


@dataclass
class Linearity:
    dnl_p90_lsb: float
    inl_p90_lsb: float
    dnl_lsb: np.ndarray
    inl_lsb: np.ndarray
    worst_dnl_lsb: np.ndarray
    worst_inl_lsb: np.ndarray
    transitions_v: np.ndarray


def linearity(params, draws=100, seed=LINEARITY_SEED):
    """DNL and INL of draws mismatch draws (units and comparator offsets), noise left out."""
    mismatch_rng, offset_rng = (np.random.default_rng(s) for s in np.random.SeedSequence(seed).spawn(2))
    units_p = draw_units_ff(params.unit_p_ff, params.sigma_cu_pct, mismatch_rng, draws)
    units_n = draw_units_ff(params.unit_n_ff, params.sigma_cu_pct, mismatch_rng, draws)
    dac = nominal_arrays(params, units_p, units_n)
    controller = start(dac)
    transitions = transitions_v(node_levels(controller, dac),
                                comparator(params, draw_offsets_v(params, offset_rng, draws)), params.hold_gain)
    dnl, inl = dnl_inl(transitions)
    worst_dnl, worst_inl = worst(dnl), worst(inl)
    return Linearity(p90(worst_dnl), p90(worst_inl), dnl, inl, worst_dnl, worst_inl, transitions)
