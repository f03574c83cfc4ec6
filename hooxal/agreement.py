"""The describing function's negative resistance against the AC of the whole macro at start-up bias."""

import numpy as np

CODES = (0, 63)


def error_pct(model, reference):
    """Each code's error of the model against the reference, in percent, and the larger one with its sign."""
    errors = [100 * (m - r) / r for m, r in zip(model, reference)]
    if not errors or not np.all(np.isfinite(errors)):
        raise ValueError("no finite negative resistance to compare")
    return errors, max(errors, key=abs)
