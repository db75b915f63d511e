"""Sampled z-domain model of the Siatick loop, fitted to block simulations at one corner."""

from .loop import (RATIOS, Cycle, Mdll, band_offset, lock_vctrl, loop_gain, pump_gain,
                   ring_period, ring_slope)
from .params import Params
from .response import (bandwidth_hz, closed_loop, decay_gain, error_pct, linear_excursion,
                       settle_time, step_excursion)

__all__ = ["RATIOS", "Cycle", "Mdll", "Params", "band_offset", "bandwidth_hz", "closed_loop",
           "decay_gain", "error_pct", "linear_excursion", "lock_vctrl", "loop_gain",
           "pump_gain", "ring_period", "ring_slope", "settle_time", "step_excursion"]
