"""Loop model parameters"""

import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields
from pathlib import Path

import numpy as np


@dataclass
class Parameters:
    """Block figures of one corner, in SI units, from the block benches of that corner."""

    corner: str
    vdd: float
    temp: float
    fref: float
    vctrl_points: list
    temps: list
    freq: list
    pump_vctrl: list
    i_up: list
    i_dn: list
    reset_pulse: float
    divider_delay: float
    r_filter: float
    c1: float
    c_vctrl: float
    vtoi_pole: list
    preset_r: float = math.nan
    vmid: float = math.nan
    trip_lo: float = math.nan
    trip_hi: float = math.nan
    trip_lo_release: float = math.nan
    trip_hi_release: float = math.nan
    late_threshold: float = math.nan
    c_pulse: float = math.nan
    q_edge: float = math.nan
    q_return: float = math.nan
    vtoi_vctrl: list = field(default_factory=lambda: [0.45, 0.6, 0.75])
    vtoi_rail: list = field(default_factory=list)
    band_codes: list = field(default_factory=list)
    source: dict = field(default_factory=dict)
    generated_by: str = ""

    def __post_init__(self):
        self.check()

    def check(self):
        """Fail with a clear message on a missing, non-numeric or misshapen figure."""
        for name in ("vdd", "temp", "fref", "reset_pulse", "divider_delay", "r_filter", "c1", "c_vctrl"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"parameters: {name} must be a finite number, got {value!r}")
        # The preset and window figures serve only the logic, so a caller may leave them unmeasured (NaN)
        # The pulse figures serve only the shape of one pump pulse on vctrl, so they may be left unmeasured too
        for name in ("preset_r", "vmid", "trip_lo", "trip_hi", "trip_lo_release", "trip_hi_release", "late_threshold",
                     "c_pulse", "q_edge", "q_return"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isinf(value):
                raise ValueError(f"parameters: {name} must be a number or NaN, got {value!r}")
        for name in ("fref", "r_filter", "c1", "c_vctrl", "preset_r", "c_pulse"):
            if getattr(self, name) <= 0:
                raise ValueError(f"parameters: {name} must be positive, got {getattr(self, name)!r}")
        if not isinstance(self.generated_by, str):
            raise ValueError(f"parameters: generated_by must be text, got {self.generated_by!r}")
        if self.reset_pulse < 0 or self.divider_delay < 0:
            raise ValueError("parameters: reset_pulse and divider_delay cannot be negative")

        points = _array("vctrl_points", self.vctrl_points, 1)
        temps = _array("temps", self.temps, 1)
        freq = _array("freq", self.freq, 3, unmeasured=True)
        if points.size < 3 or np.any(np.diff(points) <= 0):
            raise ValueError("parameters: vctrl_points must hold at least 3 rising values")
        if np.any(np.diff(temps) <= 0):
            raise ValueError("parameters: temps must rise")
        if freq.shape[0] != temps.size or freq.shape[2] != points.size:
            raise ValueError(f"parameters: freq has shape {freq.shape}, expected ({temps.size}, bands, {points.size})")
        if np.any(freq[np.isfinite(freq)] <= 0):
            raise ValueError("parameters: freq holds a value that is not positive")

        # A band may go unmeasured (NaN) at a temperature other than the corner's own, never at the corner's own
        measured = np.isfinite(freq)
        partial = ~measured.all(axis=2)
        if (measured.any(axis=2) & partial).any():
            raise ValueError("parameters: freq holds a band that is measured at some Vctrl points of a temperature only")
        for row, temp in enumerate(temps):
            if partial[row].any() and (temp == self.temp or temps.size == 1):
                band = int(np.flatnonzero(partial[row])[0])
                raise ValueError(f"parameters: freq leaves band {band} unmeasured at {temp:g} C, the corner's own temperature")

        # A table of some bands names their codes, one a row of freq
        if len(self.band_codes):
            codes = self.band_codes
            if not all(isinstance(code, int) and not isinstance(code, bool) and code >= 0 for code in codes):
                raise ValueError(f"parameters: band_codes must be whole codes, got {codes!r}")
            if len(codes) != freq.shape[1] or any(later <= earlier for earlier, later in zip(codes, codes[1:])):
                raise ValueError(f"parameters: band_codes must name each of the {freq.shape[1]} bands of freq once, "
                                 f"rising, got {codes!r}")

        vctrl = _array("pump_vctrl", self.pump_vctrl, 1)
        for name in ("i_up", "i_dn"):
            current = _array(name, getattr(self, name), 1)
            if current.size != vctrl.size:
                raise ValueError(f"parameters: {name} has {current.size} values for {vctrl.size} pump_vctrl points")
            if np.any(current <= 0):
                raise ValueError(f"parameters: {name} must be positive magnitudes")
        if vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
            raise ValueError("parameters: pump_vctrl must hold at least 2 rising values")

        pole = _array("vtoi_pole", self.vtoi_pole, 1)
        where = _array("vtoi_vctrl", self.vtoi_vctrl, 1)
        if pole.size != where.size or np.any(pole <= 0):
            raise ValueError(f"parameters: vtoi_pole needs one positive pole for each of {where.size} Vctrl points")
        # Files written before the rail was measured carry none
        if len(self.vtoi_rail) and _array("vtoi_rail", self.vtoi_rail, 1).size != where.size:
            raise ValueError(f"parameters: vtoi_rail needs one rail for each of {where.size} Vctrl points")

    @property
    def bands(self):
        return len(self.freq[0])

    @property
    def codes(self):
        """Band codes of freq's rows."""
        return list(self.band_codes) if len(self.band_codes) else list(range(self.bands))

    def to_json(self, path):
        """Write the parameters as JSON."""
        Path(path).write_text(json.dumps(_plain(asdict(self)), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        """Read parameters written by to_json, failing clearly on a missing or garbled field."""
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"parameters: no file {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"parameters: {path} is not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ValueError(f"parameters: {path} does not hold an object")
        known = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.default is MISSING and item.default_factory is MISSING}
        missing = sorted(name for name in required if name not in data)
        if missing:
            raise ValueError(f"parameters: {path} lacks {', '.join(missing)}")
        unknown = sorted(set(data) - known)
        if unknown:
            raise ValueError(f"parameters: {path} has unknown fields {', '.join(unknown)}")
        data = {name: (math.nan if value is None else value) for name, value in data.items()}
        try:
            return cls(**data)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{error} (in {path})") from None


def _array(name, value, dimensions, unmeasured=False):
    """A numeric array of the given rank, or a clear failure; NaN, written as null, stands for unmeasured if allowed."""
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"parameters: {name} is not a numeric array") from None
    if array.ndim != dimensions or array.size == 0:
        raise ValueError(f"parameters: {name} must be a {dimensions}-D array, got shape {array.shape}")
    if np.isinf(array).any() or not (unmeasured or np.all(np.isfinite(array))):
        raise ValueError(f"parameters: {name} holds a value that is not finite")
    return array


def _plain(value):
    """JSON-ready copy: arrays to lists, NaN to null."""
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, np.ndarray):
        return _plain(value.tolist())
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, (np.floating, float)):
        return None if not math.isfinite(float(value)) else float(value)
    if isinstance(value, np.integer):
        return int(value)
    return value
