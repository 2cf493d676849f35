"""kT/C noise frozen on a capacitance when its switch opens."""

import numpy as np

BOLTZMANN = 1.380649e-23


def ktc_sigma_v(capacitance_ff, temperature_c):
    return np.sqrt(BOLTZMANN * (temperature_c + 273.15) / (np.asarray(capacitance_ff) * 1e-15))
