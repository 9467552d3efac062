# ----------------------------------------------------------------------------
# swadec/raw.py  ngspice raw file reading
# ----------------------------------------------------------------------------

import os

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    pass


class Waveforms:
    def __init__(self, path, raw):
        self.path = path
        self._raw = raw
        self.names = [name.lower() for name in raw.get_trace_names()]
        if "time" not in self.names:
            raise RawError(f"{path}: no time axis")
        axis = raw.get_trace(raw.get_trace_names()[self.names.index("time")]).get_wave()
        self.time = np.abs(np.real(np.asarray(axis, dtype=complex)))
        if self.time.size < 2 or np.any(np.diff(self.time) < 0):
            raise RawError(f"{path}: time axis is missing or not monotonic")

    def trace(self, name):
        key = name.lower()
        if key not in self.names:
            raise RawError(f"{self.path}: no trace {name!r}")
        values = self._raw.get_trace(self._raw.get_trace_names()[self.names.index(key)])
        data = np.real(np.asarray(values.get_wave(), dtype=complex))
        if data.shape != self.time.shape or not np.all(np.isfinite(data)):
            raise RawError(f"{self.path}: trace {name!r} is garbled")
        return data

    def value_at(self, name, when):
        return float(np.interp(when, self.time, self.trace(name)))


def load(path):
    if not os.path.isfile(path):
        raise RawError(f"{path}: raw file not found")
    try:
        raw = RawRead(path, verbose=False, dialect="ngspice")
    except Exception as error:
        raise RawError(f"{path}: not a readable raw file ({error})") from error
    try:
        return Waveforms(path, raw)
    except RawError:
        raise
    except Exception as error:
        raise RawError(f"{path}: garbled raw file ({error})") from error
