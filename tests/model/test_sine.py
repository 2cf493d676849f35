import dataclasses

import numpy as np
import pytest

import model
from model.sine import CYCLES, SAMPLES, enob_of, sinad_db


@pytest.mark.parametrize("spur_bin", [100, 2047])
def test_sinad_of_a_known_spur(spur_bin):
    # a tone 40 dB under the signal and nothing else
    n = np.arange(SAMPLES)
    record = 100 * np.sin(2 * np.pi * CYCLES * n / SAMPLES) + np.cos(2 * np.pi * spur_bin * n / SAMPLES) + 7
    assert sinad_db(record, CYCLES) == pytest.approx(40.0, abs=1e-6)


def test_enob_formula():
    assert enob_of(49.92) == pytest.approx(8.0)


def test_ideal_converter(equal_units):
    # quantization alone: 8 bits at -0.5 dBFS is about 7.92 bits
    quiet = dataclasses.replace(equal_units, cp_cu=0.0, sigma_cu_pct=0.0,
                                offset_sigma_mv=dict.fromkeys(equal_units.offset_sigma_mv, 0.0),
                                noise_mv=dict.fromkeys(equal_units.noise_mv, 0.0))
    result = model.enob(quiet)
    assert 7.88 < result.enob_bits < 7.97
    assert result.codes.min() >= 0 and result.codes.max() <= 255
    assert result.frequency_hz[CYCLES] == pytest.approx(CYCLES / SAMPLES * 1e6)
    assert result.spectrum_dbfs[CYCLES] == pytest.approx(-0.5, abs=0.1)
