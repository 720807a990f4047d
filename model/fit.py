# ------------------------------------------------------------------------------
# fit.py
# Params from the block benches' figures
# ------------------------------------------------------------------------------

import math

from .params import BANDS, Params

F_REF = 75e6

# Shape points within this of the middle of the range normalise the shape.
MID_TOLERANCE = 5e-3


class FitError(ValueError):
    """A bench figure that is missing or cannot give a parameter."""


def need(figures, bench, name):
    """One figure of one bench, finite, or a FitError naming both."""
    if bench not in figures:
        raise FitError(f"no figures from the {bench} bench")
    if name not in figures[bench]:
        raise FitError(f"the {bench} bench printed no {name}")
    value = figures[bench][name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{bench}.{name} is not a finite number: {value!r}")
    return float(value)


def has(figures, bench, name):
    return bench in figures and name in figures[bench]


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def pump(figures, cf_netlist=None):
    """Pump currents, compliance, Cf and leakage from the cp bench.

    Cf comes from the pump's current into Cf as a vctrl slope where the bench
    prints it, otherwise from the cp netlist's capacitors (cf_netlist, F).
    """
    icp_up = need(figures, "cp", "icp_up_ua") * 1e-6
    icp_dn = need(figures, "cp", "icp_dn_ua") * 1e-6
    comp_lo = need(figures, "cp", "comp_lo_v")
    comp_hi = need(figures, "cp", "comp_hi_v")
    for name, value in (("icp_up_ua", icp_up), ("icp_dn_ua", icp_dn)):
        if value <= 0:
            raise FitError(f"cp.{name} must be positive, got {value * 1e6}")

    notes = {}
    if has(figures, "cp", "cf_pf"):
        cf = need(figures, "cp", "cf_pf") * 1e-12
        notes["cf"] = "cp bench cf_pf, from the pump currents and their vctrl slopes on Cf"
    elif has(figures, "cp", "icp_over_cf_v_per_us"):
        slope = need(figures, "cp", "icp_over_cf_v_per_us") * 1e6
        if slope <= 0:
            raise FitError(f"cp.icp_over_cf_v_per_us must be positive, got {slope / 1e6}")
        cf = 0.5 * (icp_up + icp_dn) / slope
        notes["cf"] = "mean pump current over its vctrl slope on Cf (cp bench)"
    elif cf_netlist is not None:
        cf = float(cf_netlist)
        notes["cf"] = "capacitors on vctrl in the cp netlist, measured on the kit's model"
    else:
        raise FitError("the cp bench printed neither cf_pf nor icp_over_cf_v_per_us, and no netlist value of Cf "
                       "was given")
    if not cf > 0:
        raise FitError(f"Cf must be positive, got {cf}")

    leak = need(figures, "cp", "leak_na") * 1e-9
    values = dict(icp_up=icp_up, icp_dn=icp_dn, comp_lo=comp_lo, comp_hi=comp_hi, cf=cf, leak=leak)

    # preset ladder ends, where the bench measured them
    if has(figures, "cp", "tap0_v") or has(figures, "cp", "tap63_v"):
        values["tap_lo"] = need(figures, "cp", "tap0_v")
        values["tap_hi"] = need(figures, "cp", "tap63_v")
        if not values["tap_lo"] < values["tap_hi"]:
            raise FitError(f"cp.tap63_v ({values['tap_hi']}) must lie above cp.tap0_v ({values['tap_lo']})")
    return values, notes


def tuning(figures, bench="osc_points"):
    """Band frequencies at the middle of the range and the common tuning shape."""
    comp_lo = need(figures, bench, "comp_lo_v")
    comp_hi = need(figures, bench, "comp_hi_v")
    v_mid = 0.5 * (comp_lo + comp_hi)
    band_f_mid = [need(figures, bench, f"f{b}_mhz") * 1e6 for b in range(BANDS)]

    points = []
    k = 0
    while has(figures, bench, f"v{k}_v") or has(figures, bench, f"fs{k}_mhz"):
        points.append((need(figures, bench, f"v{k}_v"), need(figures, bench, f"fs{k}_mhz") * 1e6))
        k += 1
    if len(points) < 3:
        raise FitError(f"the {bench} bench printed {len(points)} shape points (v0_v, fs0_mhz, ...), "
                       f"at least 3 needed")
    points.sort()

    nearest = min(points, key=lambda point: abs(point[0] - v_mid))
    if abs(nearest[0] - v_mid) > MID_TOLERANCE:
        raise FitError(f"no shape point lies within {MID_TOLERANCE * 1e3:.0f} mV of the range's middle "
                       f"{v_mid:.3f} V")
    shape_v = [v for v, _ in points]
    shape_ratio = [f / nearest[1] for _, f in points]
    return dict(band_f_mid=band_f_mid, shape_v=shape_v, shape_ratio=shape_ratio,
                comp_lo=comp_lo, comp_hi=comp_hi)


def detector(figures):
    return dict(reset_ps=need(figures, "pfd", "reset_ps"), window_ps=need(figures, "pfd", "window_ps"))


def trim(figures):
    """Trim step, and the injected edge's static error at the middle code.

    That error is core 1's path to fbn less refin's ref_pfd-to-ref_inj offset,
    so a positive value has ref_inj later than core 1's own edge in lock.
    """
    step = need(figures, "refin", "trim_step_ps")
    if step <= 0:
        raise FitError(f"refin.trim_step_ps must be positive, got {step}")
    for name in ("offset_code16_ps", "offset_code8_ps"):
        if has(figures, "refin", name):
            offset = need(figures, "refin", name)
            break
    else:
        raise FitError("the refin bench printed no offset_code16_ps or offset_code8_ps")
    fbn = need(figures, start_bench(figures, "fbn_delay_ps"), "fbn_delay_ps")
    return dict(trim_step_ps=step, trim_offset_ps=fbn - offset)


def start_bench(figures, name):
    """The counter bench where it prints a start figure, otherwise the model's own release deck."""
    return "counter" if has(figures, "counter", name) else "release"


def injection(figures, hold=True):
    """beta and capture; release_ps only where the counter holds the cores at a start."""
    early = need(figures, "counter", "capture_early")
    late = need(figures, "counter", "capture_late")
    release = need(figures, start_bench(figures, "release_ps"), "release_ps") if hold else 0.0
    return dict(beta=need(figures, "array", "beta"), capture_early=early, capture_late=late,
                release_ps=release, hold=hold)


# ------------------------------------------------------------------------------
# Whole corner
# ------------------------------------------------------------------------------

def fit(figures, corner, vdd, temp, cf_netlist=None, f_ref=F_REF, hold=True):
    """Params of one corner and a note on where each non-obvious value came from."""
    values = dict(corner=corner, vdd=float(vdd), temp=float(temp), f_ref=f_ref)
    pumped, notes = pump(figures, cf_netlist)
    values.update(pumped)
    values.update(tuning(figures))
    values.update(detector(figures))
    values.update(trim(figures))
    values.update(injection(figures, hold))

    # the pump's own compliance bounds the ladder; the osc run's is a cross-check
    values["comp_lo"], values["comp_hi"] = pumped["comp_lo"], pumped["comp_hi"]
    try:
        params = Params(**values)
    except ValueError as error:
        raise FitError(f"fitted parameters at {corner} are not usable: {error}") from None
    return params, notes


def opposite(params, figures, vdd, temp):
    """The same corner at the other temperature and supply end.

    Only the tuning is measured again there. The pump, detector, trim and
    injection figures are the corner's own.
    """
    values = params.to_dict()
    values.update(tuning(figures))
    # the ladder divides the supply
    if params.tap_lo is not None:
        values.update(tap_lo=params.tap_lo * vdd / params.vdd, tap_hi=params.tap_hi * vdd / params.vdd)
    values.update(vdd=float(vdd), temp=float(temp))
    try:
        return Params(**values)
    except ValueError as error:
        raise FitError(f"fitted parameters at the opposite end are not usable: {error}") from None
