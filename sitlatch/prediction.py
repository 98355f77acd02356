from __future__ import annotations

import math

from sitlatch import SitlatchError

TOLERANCE = 0.30


def deviation(predicted: float, reference: float) -> float:
    """Relative deviation of the prediction from the reference (+0.83 for 83% high)."""
    if not math.isfinite(predicted) or predicted < 0:
        raise SitlatchError(f"prediction {predicted}: not a figure to compare")
    if not math.isfinite(reference) or reference <= 0:
        raise SitlatchError(f"reference {reference}: not a figure to compare against")
    return predicted / reference - 1


def within(predicted: float, reference: float, tolerance: float = TOLERANCE) -> bool:
    return abs(deviation(predicted, reference)) <= tolerance
