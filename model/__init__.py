"""Behavioural model of the converter: the charge-sharing arrays as the controller switches them."""

from . import parameters
from .sine import ENOB_SEED, enob
from .levels import test_level
from .transfer import LINEARITY_SEED, linearity

__all__ = ["parameters", "linearity", "enob", "test_level", "LINEARITY_SEED", "ENOB_SEED"]
