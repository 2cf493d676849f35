"""The two charge-sharing arrays: unit tops, Vx and its parasitic, switched as the controller says."""

from functools import lru_cache

import numpy as np

from .controller import RAIL_HIGH, RAIL_LOW, UNITS
from .noise import ktc_sigma_v

INDEX = np.arange(UNITS)


def share(capacitance, voltage, parasitic, previous):
    """Level on Vx after the units in capacitance and voltage join it, by charge conservation,
    with the parasitic still holding the previous level:

        V(n) = [sum_i C_i V_i + Cp V(n-1)] / (sum_i C_i + Cp)

    For C_B equal units of Cu, half from Vx and half storing V(stored), that is
    V(n) = [(C_B/2) (V(n-1) + V(stored)) + Cp V(n-1)] / (C_B + Cp) with C_B and Cp in Cu.
    The printed level equation of the averaging scheme (Chen, Chandrakasan and Stojanovic,
    Section IV.A, equation (1)) has Cp where this has 2 Cp once both sides are over 2 (C_B + Cp),
    so it does not conserve charge and is not used."""
    return ((np.sum(capacitance * voltage, axis=-1) + parasitic * previous)
            / (np.sum(capacitance, axis=-1) + parasitic))


@lru_cache(maxsize=None)
def unit_mask(mask):
    """Boolean array of a controller mask; shared between callers, so never written to."""
    return (mask >> INDEX & 1).astype(bool)


class Side:
    """One array. Arrays carry a leading axis, one row per mismatch draw."""

    def __init__(self, capacitance_ff, parasitic_ff, high_v, low_v, vx_v):
        self.capacitance = np.atleast_2d(np.asarray(capacitance_ff, dtype=float))
        self.parasitic = np.broadcast_to(np.asarray(parasitic_ff, dtype=float), self.capacitance.shape[:1]).copy()
        self.high, self.low = high_v, low_v
        self.voltage = np.full(self.capacitance.shape, low_v)
        self.vx = np.full(self.capacitance.shape[:1], float(vx_v))

    def copy(self):
        twin = Side.__new__(Side)
        twin.__dict__.update(self.__dict__)
        twin.voltage = self.voltage.copy()
        twin.vx = self.vx.copy()
        return twin

    def join(self, on_vx, noise_v):
        level = share(self.capacitance[:, on_vx], self.voltage[:, on_vx], self.parasitic, self.vx) + noise_v
        self.vx = level
        self.voltage[:, on_vx] = level[:, None]


class Dac:
    """The P array and the N array, whose rails are exchanged. A unit storing a rail level sits
    on that rail; every other unit off Vx floats and keeps its charge."""

    def __init__(self, p, n, temperature_c, noise_rng=None):
        self.p, self.n = p, n
        self.temperature_c = temperature_c
        self.noise_rng = noise_rng
        self.on_vx = np.zeros(UNITS, dtype=bool)
        self.shorted = False
        self.switched = None

    def copy(self):
        twin = Dac.__new__(Dac)
        twin.__dict__.update(self.__dict__)
        twin.p, twin.n = self.p.copy(), self.n.copy()
        return twin

    def difference(self):
        return self.p.vx - self.n.vx

    def ktc(self, capacitance_ff):
        if self.noise_rng is None:
            return 0.0
        return self.noise_rng.normal(0.0, ktc_sigma_v(capacitance_ff, self.temperature_c))

    def apply(self, controller):
        """Switch both arrays as the controller's registers now say."""
        switched = (controller.at_vx, controller.vx_short, tuple(controller.stored))
        if switched == self.switched:
            return
        self.switched = switched
        on_vx = unit_mask(controller.at_vx)
        stored = np.array(switched[2])
        up = ~on_vx & (stored == RAIL_HIGH)
        down = ~on_vx & (stored == RAIL_LOW)
        for side in (self.p, self.n):
            side.voltage[:, up] = side.high
            side.voltage[:, down] = side.low

        # Only a join moves Vx. Each join freezes kT/C on its node when the next switch opens,
        # which the last shares of two units feel most.
        joined = np.any(on_vx & ~self.on_vx) or (controller.vx_short and not self.shorted)
        if joined and on_vx.any():
            if controller.vx_short:
                sides = (self.p, self.n)
                charge = sum(np.sum(side.capacitance[:, on_vx] * side.voltage[:, on_vx], axis=-1)
                             + side.parasitic * side.vx for side in sides)
                total = sum(np.sum(side.capacitance[:, on_vx], axis=-1) + side.parasitic for side in sides)
                level = charge / total + self.ktc(total)
                for side in sides:
                    side.vx = level.copy()
                    side.voltage[:, on_vx] = level[:, None]
            else:
                for side in (self.p, self.n):
                    node = np.sum(side.capacitance[:, on_vx], axis=-1) + side.parasitic
                    side.join(on_vx, self.ktc(node))
        self.on_vx = on_vx
        self.shorted = bool(controller.vx_short)


def arrays(capacitance_p_ff, capacitance_n_ff, parasitic_p_ff, parasitic_n_ff, vref_v, temperature_c,
           noise_rng=None):
    """Both arrays as reset leaves them, every unit on its RAIL_LOW rail. Reset leaves Vx
    undefined, and we start it at VREF/2 on both sides so that the first level stays mirrored."""
    p = Side(capacitance_p_ff, parasitic_p_ff, vref_v, 0.0, vref_v / 2)
    n = Side(capacitance_n_ff, parasitic_n_ff, 0.0, vref_v, vref_v / 2)
    return Dac(p, n, temperature_c, noise_rng)
