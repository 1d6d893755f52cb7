"""Crossings, delays, slews and integrals on sampled waveforms."""

import numpy as np

DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


class MeasureError(Exception):
    pass


def crossing(time, value, level, direction, after=None):
    """First time after `after` at which `value` passes `level` going "rise" or "fall"."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError(f"need matching time and value samples, got {time.size} and {value.size}")
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    start = time[0] if after is None else after

    before, later = value[:-1], value[1:]
    if direction == "rise":
        found = (before < level) & (later >= level)
    else:
        found = (before > level) & (later <= level)
    for i in np.flatnonzero(found):
        share = (level - before[i]) / (later[i] - before[i])
        moment = time[i] + share * (time[i + 1] - time[i])
        if moment >= start:
            return float(moment)

    where = "" if after is None else f" after {after:.4g} s"
    raise MeasureError(
        f"no {direction} through {level:.4g}{where} (waveform spans {value.min():.4g} to {value.max():.4g})")


def delay(time, source, target, vdd, source_direction, target_direction, after=None):
    """Source 50 % to target 50 %, both edges taken after `after`."""
    level = DELAY_LEVEL * vdd
    begin = crossing(time, source, level, source_direction, after)
    end = crossing(time, target, level, target_direction, after)
    return end - begin


def slew(time, value, vdd, direction, after=None):
    """Time from 20 % to 80 % of a rising edge, or from 80 % to 20 % of a falling one."""
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    if direction == "rise":
        begin = crossing(time, value, low, "rise", after)
        end = crossing(time, value, high, "rise", begin)
    else:
        begin = crossing(time, value, high, "fall", after)
        end = crossing(time, value, low, "fall", begin)
    return end - begin


def value_at(time, value, moment):
    time = np.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the samples ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(moment, time, np.asarray(value, dtype=float)))


def integral(time, value, begin, end):
    """Trapezoid integral of `value` from `begin` to `end`, the ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    slack = 1e-9 * (time[-1] - time[0])
    if begin < time[0] <= begin + slack:
        begin = time[0]
    if end - slack <= time[-1] < end:
        end = time[-1]
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"window {begin:.4g} to {end:.4g} s lies outside the samples "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    samples = np.concatenate(([np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def worst(tables):
    """Largest value of each entry over tables of equal shape, one for each side state."""
    tables = list(tables)
    if not tables:
        raise MeasureError("no tables to choose from")
    shape = np.shape(tables[0])
    if any(np.shape(table) != shape for table in tables):
        raise MeasureError("tables differ in shape")
    return np.max(np.asarray(tables, dtype=float), axis=0).tolist()


def less_leakage(energies, windows_ns, leakage_nw):
    """Energy table in pJ less what the leakage in nW draws over each entry's window in ns."""
    if np.shape(energies) != np.shape(windows_ns):
        raise MeasureError(f"energies of shape {np.shape(energies)} against windows of shape {np.shape(windows_ns)}")
    return [[energy - leakage_nw * window * 1e-6 for energy, window in zip(row, spans)]
            for row, spans in zip(energies, windows_ns)]
