import numpy as np


class SettlingError(Exception):
    pass


def settling_time(t, v, t_step, final, band, hold=0.0, direction=None):
    """Time from t_step to the last exit of v from final +- band, interpolated between samples.

    direction (+1 rising, -1 falling) is the step that the bench applied. Without it the
    direction is taken from final against the value at t_step.
    """
    t, v = _record(t, v)
    if not t[0] <= t_step < t[-1]:
        raise SettlingError(f"step time {t_step:.4g} s lies outside the record ({t[0]:.4g} to {t[-1]:.4g} s)")
    if not band > 0:
        raise SettlingError(f"band must be positive, got {band}")

    # DIRECTION
    start = float(np.interp(t_step, t, v))
    step = final - start
    if abs(step) <= band:
        raise SettlingError(f"no step: final {final:.6g} is within the band of the value {start:.6g} at the step")
    if direction is None:
        direction = np.sign(step)
    elif direction not in (1, -1):
        raise SettlingError(f"direction must be +1 or -1, got {direction}")
    elif np.sign(step) != direction:
        raise SettlingError(f"final value {final:.6g} lies against the {_edge(direction)} step from {start:.6g}")
    if (v[-1] - start) * direction <= 0:
        raise SettlingError(f"output moved from {start:.6g} to {v[-1]:.6g}, against the {_edge(direction)} "
                            f"step to {final:.6g} (swapped edge or sign)")

    exit_time = last_exit(t, v - final, np.full_like(v, band), t_step, hold, "output")
    return exit_time - t_step


def ready_time(t, common, common_target, differential, differential_target, t_release,
               common_band=10e-3, relative=0.01, floor=4e-3, hold=0.0):
    """Time from t_release until both the common mode and the differential output stay in their bands.

    The common mode must stay within common_band of its target, and the differential output within
    relative times its target or floor, whichever is larger. Targets may be arrays over the record.
    """
    t, common = _record(t, common)
    differential = np.asarray(differential, dtype=float)
    if differential.shape != t.shape:
        raise SettlingError(f"differential output has {differential.size} points against {t.size}")
    if not t[0] <= t_release < t[-1]:
        raise SettlingError(f"release time {t_release:.4g} s lies outside the record ({t[0]:.4g} to {t[-1]:.4g} s)")
    common_target = np.broadcast_to(np.asarray(common_target, dtype=float), t.shape)
    differential_target = np.broadcast_to(np.asarray(differential_target, dtype=float), t.shape)
    if not (np.all(np.isfinite(common_target)) and np.all(np.isfinite(differential_target))):
        raise SettlingError("a target is not finite")

    common_exit = last_exit(t, common - common_target, np.full_like(t, common_band), t_release, hold,
                             "common mode")
    band = np.maximum(relative * np.abs(differential_target), floor)
    differential_exit = last_exit(t, differential - differential_target, band, t_release, hold,
                                   "differential output")
    return max(common_exit, differential_exit) - t_release


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise SettlingError(f"time and signal differ in shape or are too short ({t.shape} and {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SettlingError("record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise SettlingError("time does not increase")
    return t, v


def last_exit(t, error, band, start, hold, what):
    """Last instant after start at which |error| leaves band, or start when it never does."""
    outside = np.abs(error) > band
    if outside[-1]:
        raise SettlingError(f"{what} ends outside its band: {error[-1]:.4g} against {band[-1]:.4g} "
                            f"at {t[-1]:.4g} s")
    exits = np.nonzero(outside)[0]
    if exits.size == 0 or t[exits[-1] + 1] <= start:
        exit_time = start
    else:
        # Interpolate to the edge of the band on the side that the signal leaves from.
        last = exits[-1]
        side = np.sign(error[last])
        before = side * error[last] - band[last]
        after = side * error[last + 1] - band[last + 1]
        exit_time = max(t[last] + (t[last + 1] - t[last]) * before / (before - after), start)
    if t[-1] - exit_time < hold:
        raise SettlingError(f"{what} holds its band for {t[-1] - exit_time:.4g} s after its last exit, "
                            f"less than {hold:.4g} s")
    return exit_time


def _edge(direction):
    return "rising" if direction > 0 else "falling"
