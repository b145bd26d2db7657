"""The control node's sources while the bias starts, as the model bench measures them."""

import numpy as np

from model.params import read_json

KEYS = ("time_s", "code_offset", "code_gain", "pump_scale")


class BiasStart:
    """Sources against time since the bias's enable, in terms of the settled DAC.

    At time t the floor, the DAC and the V-to-I give the current that the settled sources give
    at the code offset(t) + gain(t) * code, and the pump runs at pump(t) of its settled current.
    The first sample, at t = 0, is the bias off. Past the record's end the sources are unknown.
    """

    def __init__(self, time_s, code_offset, code_gain, pump_scale):
        arrays = [np.asarray(values, dtype=float) for values in (time_s, code_offset, code_gain, pump_scale)]
        for key, values in zip(KEYS, arrays):
            if values.ndim != 1 or len(values) != len(arrays[0]):
                raise ValueError(f"{key} must be a list as long as time_s")
            if not np.all(np.isfinite(values)):
                raise ValueError(f"{key} holds a value that is not finite")
        self.time, self.offset, self.gain, self.pump = arrays
        if len(self.time) < 2 or self.time[0] != 0 or np.any(np.diff(self.time) <= 0):
            raise ValueError("time_s must rise from 0 with two samples or more")

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ValueError("a bias start-up must be a JSON object")
        missing = [key for key in KEYS if key not in data]
        if missing:
            raise ValueError(f"the bias start-up lacks {', '.join(missing)}")
        unknown = sorted(set(data) - set(KEYS))
        if unknown:
            raise ValueError(f"unknown bias start-up keys: {', '.join(unknown)}")
        return cls(*(data[key] for key in KEYS))

    @classmethod
    def from_json(cls, path):
        return cls.from_dict(read_json(path))

    @property
    def end(self):
        return float(self.time[-1])

    def at(self, seconds):
        """(code offset, code gain, pump scale) at `seconds` after the enable; before it, off."""
        if seconds > self.end:
            raise ValueError(f"the bias start-up is recorded to {self.end * 1e6:.1f} us, "
                             f"not to {seconds * 1e6:.1f} us")
        seconds = max(seconds, 0.0)
        return tuple(float(np.interp(seconds, self.time, values))
                     for values in (self.offset, self.gain, self.pump))
