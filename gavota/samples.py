import numpy as np

from .errors import MeasurementError


def as_samples(t, signals):
    t = np.asarray(t, dtype=np.float64)
    arrays = [np.asarray(y, dtype=np.float64) for y in signals]
    if t.ndim != 1 or len(t) < 2:
        raise MeasurementError("time needs at least two samples")
    for y in arrays:
        if y.shape != t.shape:
            raise MeasurementError(f"signal has {y.size} samples and time has {t.size}")
    if not all(np.all(np.isfinite(a)) for a in (t, *arrays)):
        raise MeasurementError("samples hold non-finite values")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasurementError("time is not increasing")
    return t, arrays
