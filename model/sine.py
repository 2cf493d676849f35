"""ENOB from a coherent near-Nyquist sine, converted sample by sample with noise."""

from dataclasses import dataclass

import numpy as np

from .comparator import comparator, draw_offsets_v
from .converter import frame, nominal_arrays, start
from .mismatch import draw_units_ff
from .noise import ktc_sigma_v

ENOB_SEED = 20102
SAMPLES = 4096
CYCLES = 2039
LEVEL_DBFS = -0.5
SAMPLE_RATE_HZ = 1e6


def sinad_db(codes, cycles):
    """SINAD of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    return 10 * np.log10(signal / rest)


def enob_of(sinad):
    return (sinad - 1.76) / 6.02


@dataclass
class Enob:
    enob_bits: float
    sinad_db: float
    frequency_hz: np.ndarray
    spectrum_dbfs: np.ndarray
    codes: np.ndarray


def spectrum_dbfs(codes):
    """One-sided spectrum of the codes against a full-scale sine of 128 codes amplitude."""
    codes = np.asarray(codes, dtype=float)
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / codes.size
    return 20 * np.log10(np.maximum(amplitude, 1e-12) / 128)


def enob(params, seed=ENOB_SEED):
    """One mismatch draw of units and offsets, then hold kT/C, share kT/C and comparator noise
    drawn afresh at every sample and decision. The held difference takes the hold path's gain
    at each decision."""
    mismatch_rng, offset_rng, noise_rng = (np.random.default_rng(s)
                                           for s in np.random.SeedSequence(seed).spawn(3))
    units_p = draw_units_ff(params.unit_p_ff, params.sigma_cu_pct, mismatch_rng, 1)
    units_n = draw_units_ff(params.unit_n_ff, params.sigma_cu_pct, mismatch_rng, 1)
    dac = nominal_arrays(params, units_p, units_n, noise_rng)
    decider = comparator(params, draw_offsets_v(params, offset_rng, 1))
    controller = start(dac)

    amplitude = params.vref_v * 10 ** (LEVEL_DBFS / 20)
    inputs = amplitude * np.sin(2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES)
    hold_sigma = ktc_sigma_v(params.hold_units * params.hold_unit_ff, params.temperature_c)
    codes = np.empty(SAMPLES, dtype=int)
    for index, value in enumerate(inputs):
        held = value + noise_rng.normal(0.0, hold_sigma) - noise_rng.normal(0.0, hold_sigma)
        frame(controller, dac,
              lambda step, difference: decider.decide(params.hold_gain[step] * held, difference, noise_rng).item())
        codes[index] = controller.decisions

    sinad = sinad_db(codes, CYCLES)
    frequency = np.arange(SAMPLES // 2 + 1) * SAMPLE_RATE_HZ / SAMPLES
    return Enob(enob_of(sinad), sinad, frequency, spectrum_dbfs(codes), codes)
