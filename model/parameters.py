"""Lane model parameters."""
import json
from dataclasses import MISSING, dataclass, field, fields

import numpy as np

from model.rational import Rational


@dataclass
class Curve:
    """A static transfer curve y(x), monotonic or not, held at its ends outside the table."""
    x: np.ndarray
    y: np.ndarray

    def __call__(self, value):
        return np.interp(value, self.x, self.y)

    def slope_at(self, value):
        """dy/dx at a point, from the table's two nearest entries on either side."""
        index = int(np.clip(np.searchsorted(self.x, value), 1, len(self.x) - 1))
        return float((self.y[index] - self.y[index - 1]) / (self.x[index] - self.x[index - 1]))


@dataclass
class Parameters:
    """Every figure the lane model takes from the block benches at one corner, in SI units."""
    vdd: float
    detector: Rational
    tia: list
    tia_mean: np.ndarray
    tia_noise_frequency: np.ndarray
    tia_noise_density: np.ndarray
    tia_noise_rms: float
    ctle: list
    noise_code: np.ndarray
    noise_frequency: np.ndarray
    noise_stages: list
    noise_stage_density: np.ndarray
    la_first: Rational
    la_second: Rational
    la_second_limiting: Rational
    la_first_curve: Curve
    la_second_curve: Curve
    meandac_current: np.ndarray
    meandac_lsb: float
    meandac_zero: float
    offset_code: np.ndarray
    offset_voltage: np.ndarray
    offset_lsb: float
    autozero_leak: float
    trim_lsb: float
    slicer_offset: float
    slicer_hysteresis: float
    aperture: float
    aperture_width: float
    slicer_noise: float
    resolve_time: float
    resolve_tau: float
    clock_code: np.ndarray
    clock_rise: np.ndarray
    clock_complement_rise: np.ndarray
    clock_lost: int
    delay_correction: float = 0.0
    notes: dict = field(default_factory=dict)

    def to_json(self, path):
        """Write the parameters as JSON."""
        data = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, Rational):
                data[item.name] = {"rational": value.to_dict()}
            elif isinstance(value, list) and value and isinstance(value[0], Rational):
                data[item.name] = {"rationals": [entry.to_dict() for entry in value]}
            elif isinstance(value, Curve):
                data[item.name] = {"curve": {"x": value.x.tolist(), "y": value.y.tolist()}}
            elif isinstance(value, np.ndarray):
                data[item.name] = {"array": value.tolist()}
            else:
                data[item.name] = {"value": value}
        with open(path, "w") as handle:
            json.dump(data, handle, indent=1)

    @classmethod
    def from_json(cls, path):
        """Read parameters written by to_json."""
        with open(path) as handle:
            data = json.load(handle)
        values = {}
        for item in fields(cls):
            if item.name not in data:
                if item.default is MISSING and item.default_factory is MISSING:
                    raise KeyError(f"the parameter file lacks {item.name}")
                continue
            entry = data[item.name]
            kind, content = next(iter(entry.items()))
            if kind == "rational":
                values[item.name] = Rational.from_dict(content)
            elif kind == "rationals":
                values[item.name] = [Rational.from_dict(part) for part in content]
            elif kind == "curve":
                values[item.name] = Curve(np.array(content["x"]), np.array(content["y"]))
            elif kind == "array":
                values[item.name] = np.array(content)
            else:
                values[item.name] = content
        return cls(**values)
