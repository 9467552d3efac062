# ----------------------------------------------------------------------------
# swadec/energy.py  supply energy and power over whole cycles
# ----------------------------------------------------------------------------

import numpy as np


def _window(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run "
                         f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return window_time, window_values


def supply_energy(time, volts, current, start, stop):
    """Energy in joules delivered by a source between start and stop.

    ngspice gives a source's branch current flowing into its positive
    terminal, so a supply that delivers charge shows a negative current.
    """
    time = np.asarray(time, dtype=float)
    power = -np.asarray(volts, dtype=float) * np.asarray(current, dtype=float)
    window_time, window_power = _window(time, power, start, stop)
    return float(np.trapezoid(window_power, window_time))


def average_power(time, volts, current, start, stop):
    return supply_energy(time, volts, current, start, stop) / (stop - start)


def source_energy(waves, node, source, start, stop):
    """Energy from voltage source `source` whose positive terminal is `node`."""
    volts = waves.trace(f"v({node})")
    current = waves.trace(f"i({source})")
    return supply_energy(waves.time, volts, current, start, stop)
