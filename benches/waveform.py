# ---------------------------------------------------------------------------
# waveform.py  Windows, means and settling on transient waveforms
# ---------------------------------------------------------------------------
"""Helpers shared by step.py and startup.py.

Waveforms are sampled at uneven instants, so values between samples are
linear interpolations and means are time averages, not sample averages.
"""

import numpy as np

from wrdata import MeasureError


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"t = {instant:g} s lies outside the data "
                           f"({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(instant, time, values))


def window(time, values, start, end):
    """Samples from start to end, with interpolated end points."""
    inside = (time > start) & (time < end)
    instants = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([value_at(time, values, start)],
                              values[inside],
                              [value_at(time, values, end)]))
    return instants, samples


def time_mean(time, values, start, end):
    instants, samples = window(time, values, start, end)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(instants))
    return float(area / (end - start))


def settle_instant(time, values, start, end, final, band):
    """First instant from which V stays within final +- band up to end."""
    instants, samples = window(time, values, start, end)
    outside = np.abs(samples - final) > band
    if not outside.any():
        return start
    last = np.flatnonzero(outside)[-1]
    if last == len(samples) - 1:
        raise MeasureError(f"output is still more than {band:g} V from "
                           f"{final:g} V at t = {end:g} s; it never settles")
    # Re-entry through the nearer band edge
    edge = final + band if samples[last] > final else final - band
    share = (edge - samples[last]) / (samples[last + 1] - samples[last])
    return float(instants[last]
                 + share * (instants[last + 1] - instants[last]))
