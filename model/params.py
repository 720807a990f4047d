# ------------------------------------------------------------------------------
# params.py
# Loop parameters of one corner
# ------------------------------------------------------------------------------
# SI units throughout, except the fields that end in _ps.

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

BANDS = 8
TAPS  = 64


@dataclass
class Params:
    corner:         str
    vdd:            float
    temp:           float
    f_ref:          float
    band_f_mid:     list
    shape_v:        list
    shape_ratio:    list
    comp_lo:        float
    comp_hi:        float
    icp_up:         float
    icp_dn:         float
    cf:             float
    leak:           float
    beta:           float
    capture_early:  float
    capture_late:   float
    reset_ps:       float
    window_ps:      float
    trim_step_ps:   float
    trim_offset_ps: float
    release_ps:     float
    hold:           bool = True
    tap_lo:         float = None
    tap_hi:         float = None

    def __post_init__(self):
        check(self)

    # ------------------------------------------------------------------------------
    # Derived quantities
    # ------------------------------------------------------------------------------

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def v_mid(self):
        return 0.5 * (self.comp_lo + self.comp_hi)

    def tap_voltage(self, tap):
        """Ladder tap voltage.

        Equal steps between the measured end taps where the pump bench gave
        them, otherwise the middles of 64 equal steps over the compliance range.
        """
        if not 0 <= tap < TAPS:
            raise ValueError(f"tap {tap} outside 0 to {TAPS - 1}")
        if self.tap_lo is not None:
            return self.tap_lo + tap * (self.tap_hi - self.tap_lo) / (TAPS - 1)
        return self.comp_lo + (tap + 0.5) * (self.comp_hi - self.comp_lo) / TAPS

    def tap_position(self, vctrl):
        """Inverse of tap_voltage, in taps with a fraction."""
        if self.tap_lo is not None:
            return (vctrl - self.tap_lo) / ((self.tap_hi - self.tap_lo) / (TAPS - 1))
        return (vctrl - self.comp_lo) / ((self.comp_hi - self.comp_lo) / TAPS) - 0.5

    def ratio(self, vctrl):
        """f(vctrl) / f(v_mid), the common tuning shape."""
        return shape_ratio(self.shape_v, self.shape_ratio, vctrl)

    def gain(self, vctrl):
        """Fractional frequency gain s = d ln f / d vctrl (1/V)."""
        dv = 1e-4
        return (math.log(self.ratio(vctrl + dv)) - math.log(self.ratio(vctrl - dv))) / (2 * dv)

    def frequency(self, band, vctrl):
        """Ring frequency (Hz) of a band at a control voltage."""
        return self.band_f_mid[band] * self.ratio(vctrl)

    def loop_gain(self, vctrl=None):
        """g = Icp T_ref s / Cf, with the mean of the up and down currents."""
        vctrl = self.v_mid if vctrl is None else vctrl
        icp = 0.5 * (self.icp_up + self.icp_dn)
        return icp * self.t_ref * self.gain(vctrl) / self.cf

    def to_dict(self):
        return asdict(self)


def shape_ratio(shape_v, ratios, vctrl):
    """Tuning shape at vctrl.

    log(ratio) is interpolated linearly, so the fractional gain is constant
    between shape points. Beyond the end points the end segments continue,
    because the V-to-I keeps tuning a little past the pump's compliance.
    """
    log_ratio = [math.log(r) for r in ratios]
    i = 0
    while i < len(shape_v) - 2 and vctrl > shape_v[i + 1]:
        i += 1
    slope = (log_ratio[i + 1] - log_ratio[i]) / (shape_v[i + 1] - shape_v[i])
    return math.exp(log_ratio[i] + slope * (vctrl - shape_v[i]))


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"parameter {name} must be a finite number, got {value!r}")
    return float(value)


def _numbers(name, value, length=None):
    if not isinstance(value, (list, tuple)):
        raise ValueError(f"parameter {name} must be a list of numbers, got {value!r}")
    if length is not None and len(value) != length:
        raise ValueError(f"parameter {name} must hold {length} numbers, got {len(value)}")
    return [_number(name, item) for item in value]


def _positive(name, value):
    if value <= 0:
        raise ValueError(f"parameter {name} must be positive, got {value!r}")


def check(params):
    """Type and range checks; every error names its field."""
    if not isinstance(params.corner, str) or not params.corner:
        raise ValueError(f"parameter corner must be a non-empty string, got {params.corner!r}")
    if not isinstance(params.hold, bool):
        raise ValueError(f"parameter hold must be true or false, got {params.hold!r}")

    for name in ("vdd", "temp", "f_ref", "comp_lo", "comp_hi", "icp_up", "icp_dn", "cf", "leak",
                 "beta", "capture_early", "capture_late", "reset_ps", "window_ps",
                 "trim_step_ps", "trim_offset_ps", "release_ps"):
        setattr(params, name, _number(name, getattr(params, name)))
    for name in ("vdd", "f_ref", "icp_up", "icp_dn", "cf", "reset_ps", "window_ps", "trim_step_ps"):
        _positive(name, getattr(params, name))

    params.band_f_mid = _numbers("band_f_mid", params.band_f_mid, BANDS)
    params.shape_v = _numbers("shape_v", params.shape_v)
    params.shape_ratio = _numbers("shape_ratio", params.shape_ratio, len(params.shape_v))

    if min(params.band_f_mid) <= 0:
        raise ValueError("parameter band_f_mid must be positive")
    if any(a <= b for a, b in zip(params.band_f_mid, params.band_f_mid[1:])):
        raise ValueError(f"parameter band_f_mid must fall from band 0 to band 7, got {params.band_f_mid}")
    if len(params.shape_v) < 2:
        raise ValueError("parameter shape_v needs at least two points")
    if any(a >= b for a, b in zip(params.shape_v, params.shape_v[1:])):
        raise ValueError(f"parameter shape_v must rise, got {params.shape_v}")
    if min(params.shape_ratio) <= 0 or any(a >= b for a, b in zip(params.shape_ratio, params.shape_ratio[1:])):
        raise ValueError(f"parameter shape_ratio must be positive and rise, got {params.shape_ratio}")

    if not 0 < params.comp_lo < params.comp_hi < params.vdd:
        raise ValueError(f"parameters comp_lo and comp_hi must satisfy 0 < comp_lo < comp_hi < vdd, "
                         f"got {params.comp_lo} and {params.comp_hi}")
    if (params.tap_lo is None) != (params.tap_hi is None):
        raise ValueError("parameters tap_lo and tap_hi must both be given or both be left out")
    if params.tap_lo is not None:
        params.tap_lo = _number("tap_lo", params.tap_lo)
        params.tap_hi = _number("tap_hi", params.tap_hi)
        if not 0 < params.tap_lo < params.tap_hi < params.vdd:
            raise ValueError(f"parameters tap_lo and tap_hi must satisfy 0 < tap_lo < tap_hi < vdd, "
                             f"got {params.tap_lo} and {params.tap_hi}")
    if not 0 < params.beta <= 1:
        raise ValueError(f"parameter beta must lie in (0, 1], got {params.beta}")
    # A counter bench that captures no start on one side at its resolution
    # prints 0 there, and the plant then slips every such start.
    for name in ("capture_early", "capture_late"):
        if not 0 <= getattr(params, name) < 1:
            raise ValueError(f"parameter {name} must lie in [0, 1) ring periods, got {getattr(params, name)}")


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

FIELDS   = [field.name for field in fields(Params)]
OPTIONAL = ("tap_lo", "tap_hi")


def from_dict(data):
    if not isinstance(data, dict):
        raise ValueError(f"parameters must be a JSON object, got {type(data).__name__}")
    for name in FIELDS:
        if name not in data and name not in OPTIONAL:
            raise ValueError(f"parameter {name} is missing")
    unknown = sorted(set(data) - set(FIELDS))
    if unknown:
        raise ValueError(f"unknown parameter {unknown[0]}")
    return Params(**{name: data[name] for name in FIELDS if name in data})


def load(path):
    """Params from a JSON file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read parameters {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"parameters {path} are not JSON: {error}") from None
    return from_dict(data)


def save(params, path):
    Path(path).write_text(json.dumps(params.to_dict(), indent=2) + "\n")


# ------------------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------------------

# Typed in from the first transistor loop and the plan's first-cut values. The
# ss and ff rows scale the ring by the plan's 1.45x PVT spread.
_TT = dict(
    corner="tt", vdd=1.80, temp=25.0, f_ref=75e6,
    band_f_mid=[721e6, 577e6, 481e6, 411e6, 357e6, 316e6, 282e6, 256e6],
    shape_v=[0.45, 0.65, 0.85, 1.05, 1.25],
    shape_ratio=[0.60, 0.80, 1.00, 1.21, 1.40],
    comp_lo=0.45, comp_hi=1.25,
    icp_up=25.0e-6, icp_dn=25.0e-6, cf=2.0e-12, leak=0.0,
    beta=0.344, capture_early=0.50, capture_late=0.20,
    reset_ps=190.0, window_ps=94.0,
    trim_step_ps=7.2, trim_offset_ps=69.0, release_ps=20.0, hold=True,
)

_SCALE = {
    "tt": dict(),
    "ss": dict(vdd=1.71, temp=125.0, speed=0.82, icp_up=20.3e-6, icp_dn=20.3e-6, beta=0.36,
               capture_early=0.45, capture_late=0.18, reset_ps=250.0, window_ps=140.0,
               trim_step_ps=8.0, trim_offset_ps=80.0, release_ps=30.0),
    "ff": dict(vdd=1.89, temp=-40.0, speed=1.19, icp_up=28.0e-6, icp_dn=28.0e-6, beta=0.33,
               capture_early=0.50, capture_late=0.22, reset_ps=150.0, window_ps=60.0,
               trim_step_ps=6.0, trim_offset_ps=58.0, release_ps=15.0),
}


def example(corner="tt"):
    """Stand-in Params for unit tests and the logic bench only.

    These are not measured. The model bench always fits its parameters from
    the block benches at the corner.
    """
    if corner not in _SCALE:
        raise ValueError(f"no stand-in parameters for corner {corner!r} (tt, ss or ff)")
    data = dict(_TT, corner=corner)
    changes = dict(_SCALE[corner])
    speed = changes.pop("speed", 1.0)
    data.update(changes)
    data["band_f_mid"] = [f * speed for f in _TT["band_f_mid"]]
    return from_dict(data)
