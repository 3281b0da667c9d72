from dataclasses import dataclass, replace

import numpy as np

from . import model

SHIFT_AT_FULL = 30e-3  # end-of-life shift of a unit on all the time, no kit fit available
SWEEP = np.linspace(2.6e-3, 3.4e-3, 9)


def threshold_shift(factors, shift_at_full=SHIFT_AT_FULL):
    """dVth_i = shift_at_full * alpha_i ** (1/6), the power law in the activity factor of equation (1) in
    "Reliability Enhanced On-Chip Digital LDO with Limit Cycle Oscillation Mitigation", Section II.C,
    at a fixed age."""
    factors = np.asarray(factors, dtype=float)
    if np.any(factors < 0) or np.any(factors > 1) or not np.all(np.isfinite(factors)):
        raise ValueError("activity factors must lie in 0 to 1")
    return shift_at_full * factors ** (1 / 6)


def aged(corner, factors, sensitivity, shift_at_full=SHIFT_AT_FULL):
    """The corner with u_i' = u_i - sensitivity * dVth_i."""
    loss = corner.unit_loss + sensitivity * threshold_shift(factors, shift_at_full)
    return replace(corner, unit_loss=loss)


def largest_ripple(corner, controller, loads=SWEEP, periods=400):
    ripples = []
    for load in loads:
        result = model.run(corner, controller, lambda t, load=load: np.full(np.shape(t), load), periods=periods,
                           start_code=model.preset_code(corner, load))
        ripples.append(model.steady(result)["ripple"])
    return max(ripples)


@dataclass
class Aging:
    growth_pct: float
    ripple_before: float
    ripple_after: float
    activity: np.ndarray
    shift: np.ndarray


def growth(corner, controller, sensitivity, shift_at_full=SHIFT_AT_FULL, loads=SWEEP, periods=400):
    """Growth of the largest steady ripple over the load sweep once every unit has
    aged by its activity factor over the stress profile."""
    factors = model.stress_activity(corner, controller)
    before = largest_ripple(corner, controller, loads, periods)
    after = largest_ripple(aged(corner, factors, sensitivity, shift_at_full), controller, loads, periods)
    return Aging((after / before - 1) * 100, before, after, factors, threshold_shift(factors, shift_at_full))
