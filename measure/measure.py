# Time-domain measurements of the follower

import numpy as np


class NotSettled(Exception):
    """A signal that never stays inside its band."""


def _inside(time, start, stop):
    time = np.asarray(time, dtype=float)
    if not stop > start:
        raise ValueError(f"empty window [{start:g}, {stop:g}] s")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError(
            f"window [{start:g}, {stop:g}] s lies outside the data [{time[0]:g}, {time[-1]:g}] s"
        )
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"window [{start:g}, {stop:g}] s holds fewer than two time points")
    return inside


def peak_error(time, error, start, stop):
    """Largest magnitude of error over [start, stop]."""
    inside = _inside(time, start, stop)
    values = np.asarray(error, dtype=float)[inside]
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite error values")
    return float(np.max(np.abs(values)))


def settle_time(time, violation, start):
    """Time from start until violation stays false to the end of the run.

    violation is a boolean vector, true where a signal lies outside its band.
    """
    time = np.asarray(time, dtype=float)
    violation = np.asarray(violation, dtype=bool)
    if time.shape != violation.shape:
        raise ValueError("time and violation differ in length")
    if start < time[0] or start >= time[-1]:
        raise ValueError(f"start {start:g} s lies outside the data")
    if violation[-1]:
        raise NotSettled("still outside its band at the end of the run")

    # Last point outside the band, after start
    late = violation & (time >= start)
    if not np.any(late):
        return 0.0
    last = np.flatnonzero(late)[-1]

    # Settled at the next time point
    return float(time[last + 1] - start)


def band_violation(values, centre, tolerance):
    """True where values lie outside centre +/- tolerance."""
    values = np.asarray(values, dtype=float)
    return np.abs(values - centre) > tolerance
