"""Canlume loop model"""

from . import filter, loop, openloop, oscillator
from .oscillator import frequency, kvco, lock_vctrl, serving_bands
from .parameters import Parameters

__all__ = ["Parameters", "filter", "frequency", "kvco", "lock_vctrl", "loop", "openloop", "oscillator", "serving_bands"]
