"""Comparator offset and noise at its three operating points, interpolated in the DAC difference."""

from dataclasses import dataclass

import numpy as np

# operating points along the DAC difference, and their order in the parameter file
ALONG_DIFFERENCE = ("code3", "mid", "code252")
FILE_ORDER = ("mid", "code252", "code3")


def code_difference_v(code, vref_v):
    """Vxp - Vxn at the level of code."""
    return (2 * code - 256) * vref_v / 256


def piecewise(difference, points, values):
    """Linear in the difference between the three points, held flat beyond the end ones.
    values carries one row per draw."""
    difference = np.clip(difference, points[0], points[2])
    lower = values[..., 0] + (difference - points[0]) / (points[1] - points[0]) * (values[..., 1] - values[..., 0])
    upper = values[..., 1] + (difference - points[1]) / (points[2] - points[1]) * (values[..., 2] - values[..., 1])
    return np.where(difference < points[1], lower, upper)


@dataclass
class Comparator:
    points_v: np.ndarray
    offset_v: np.ndarray
    noise_v: np.ndarray

    def offset_at(self, difference):
        return piecewise(difference, self.points_v, self.offset_v)

    def decide(self, held, difference, noise_rng=None):
        """1 where the held difference beats the DAC difference."""
        value = held - difference + self.offset_at(difference)
        if noise_rng is not None:
            value = value + noise_rng.normal(0.0, np.interp(difference, self.points_v, self.noise_v))
        return value > 0


def points_v(params):
    return np.array([code_difference_v(3, params.vref_v), 0.0, code_difference_v(252, params.vref_v)])


def draw_offsets_v(params, rng, draws):
    """Offsets at the three points, one row per draw in ALONG_DIFFERENCE order, from a normal
    with the file's sigmas and correlation."""
    sigma = np.array([params.offset_sigma_mv[point] for point in FILE_ORDER]) * 1e-3
    covariance = sigma[:, None] * params.offset_correlation * sigma[None, :]
    offsets = rng.multivariate_normal(np.zeros(3), covariance, size=draws)
    return offsets[:, [FILE_ORDER.index(point) for point in ALONG_DIFFERENCE]]


def comparator(params, offset_v=None):
    """The comparator of params with the given offsets, or none."""
    noise = np.array([params.noise_mv[point] for point in ALONG_DIFFERENCE]) * 1e-3
    if offset_v is None:
        offset_v = np.zeros((1, 3))
    return Comparator(points_v(params), np.atleast_2d(offset_v), noise)
