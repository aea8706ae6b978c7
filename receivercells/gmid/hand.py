import math
import operator
from collections.abc import Mapping
from numbers import Real

FALL_BUDGET = 464e-6
HYSTERESIS_MARGIN = 50e-3


# argument checks

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _window(t_open, period, name="t_open"):
    period = _positive("period", period)
    t_open = _positive(name, t_open)
    if t_open >= period:
        raise ValueError(f"{name} {t_open!r} must be shorter than the period {period!r}")
    return t_open, period


# paper form at VDDmax, from "An ASK Demodulator in CMOS Technology", section IV

def min_input_common_mode(vgs_max_input, vds_sat_tail):
    return _positive("vgs_max_input", vgs_max_input) + _positive("vds_sat_tail", vds_sat_tail)


def supply_floor(vds_sat_tail, vds_sat_input, vsg_max_load):
    # inequality (1); the second stage passes VSG,max of M5 as vsg_max_load
    return (_positive("vds_sat_tail", vds_sat_tail)
            + _positive("vds_sat_input", vds_sat_input)
            + _positive("vsg_max_load", vsg_max_load))


def supply_headroom(vdd_min, vds_sat_tail, vds_sat_input, vsg_max_load):
    return _positive("vdd_min", vdd_min) - supply_floor(vds_sat_tail, vds_sat_input, vsg_max_load)


def min_discharge_current(capacitance, vdd_max, budget=FALL_BUDGET):
    return (_positive("capacitance", capacitance) * _positive("vdd_max", vdd_max)
            / _positive("budget", budget))


def droop(current, period, t_open, capacitance):
    t_open, period = _window(t_open, period)
    return _positive("current", current) * (period - t_open) / _positive("capacitance", capacitance)


def raise_step(fall_step, vdd_max, cycles=4):
    return (_positive("fall_step", fall_step)
            + _positive("vdd_max", vdd_max) / (2 * _positive("cycles", cycles)))


def paper_switch_current(i1, capacitance, step, t_open):
    return (_positive("i1", i1)
            + _positive("capacitance", capacitance) * _positive("step", step)
            / _positive("t_open", t_open))


def _overdrive(vdd, vt):
    vdd = _positive("vdd", vdd)
    vt = _positive("vt", vt)
    if vdd <= vt:
        raise ValueError(f"vdd {vdd!r} must exceed vt {vt!r}")
    return vdd - vt


# the printed 2*lambda in equation (6) is read as 2*n, the slope factor of the EKV model
def saturation_current(mu_cox, aspect, vdd, vt, slope):
    return (_positive("mu_cox", mu_cox) * _positive("aspect", aspect) * _overdrive(vdd, vt) ** 2
            / (2 * _positive("slope", slope)))


def aspect_ratio(current, mu_cox, vdd, vt, slope):
    return (2 * _positive("slope", slope) * _positive("current", current)
            / (_positive("mu_cox", mu_cox) * _overdrive(vdd, vt) ** 2))


# design form at VDDmin, against the upper threshold of inverter A

def net_charge(switch_current, i1, period, t_open):
    # I1 keeps discharging C while the switch conducts, so this equals
    # (I_M - I1) t_open - I1 (T - t_open)
    t_open, period = _window(t_open, period)
    return _positive("switch_current", switch_current) * t_open - _positive("i1", i1) * period


def required_charge(capacitance, vth_high, cycles=8):
    return (_positive("capacitance", capacitance) * _positive("vth_high", vth_high)
            / _positive("cycles", cycles))


def required_switch_current(capacitance, vth_high, i1, period, t_open, cycles=8):
    t_open, period = _window(t_open, period)
    return (required_charge(capacitance, vth_high, cycles) + _positive("i1", i1) * period) / t_open


def cycles_to_threshold(capacitance, vth_high, charge, start=0.0):
    vth_high = _positive("vth_high", vth_high)
    start = _number("start", start)
    if not 0 <= start < vth_high:
        raise ValueError(f"start {start!r} must lie in [0, vth_high {vth_high!r})")
    return _positive("capacitance", capacitance) * (vth_high - start) / _positive("charge", charge)


def hysteresis_budget(i1_max, period, t_open_min, capacitance_min, margin=HYSTERESIS_MARGIN):
    margin = _number("margin", margin)
    if margin < 0:
        raise ValueError(f"margin must not be negative, got {margin!r}")
    t_open_min, period = _window(t_open_min, period, "t_open_min")
    i1_max = _positive("i1_max", i1_max)
    capacitance_min = _positive("capacitance_min", capacitance_min)
    return droop(i1_max, period, t_open_min, capacitance_min) + margin


def fall_time(capacitance, v_start, vth_low, i1):
    v_start = _positive("v_start", v_start)
    vth_low = _positive("vth_low", vth_low)
    if v_start <= vth_low:
        raise ValueError(f"v_start {v_start!r} must exceed vth_low {vth_low!r}")
    return _positive("capacitance", capacitance) * (v_start - vth_low) / _positive("i1", i1)


def fall_slack(capacitance, v_start, vth_low, i1, budget=FALL_BUDGET):
    return _positive("budget", budget) - fall_time(capacitance, v_start, vth_low, i1)


def comparison_window(amplitude, offset, period):
    amplitude = _positive("amplitude", amplitude)
    offset = _number("offset", offset)
    period = _positive("period", period)
    if abs(offset) >= amplitude:
        raise ValueError(f"offset {offset!r} leaves no window for amplitude {amplitude!r}")
    return period * (math.pi - 2 * math.asin(offset / amplitude)) / (2 * math.pi)


# worst corner, ties go to the corner listed first

def _pick(corners, key, worse):
    if not isinstance(corners, Mapping) or not corners:
        raise ValueError(f"corners must be a non-empty mapping, got {corners!r}")
    picked = None
    for corner, entry in corners.items():
        value = _number(f"corner {corner!r}", entry if key is None else key(entry))
        if picked is None or worse(value, picked[1]):
            picked = (corner, value)
    return picked


def weakest_switch(charges, key=None):
    return _pick(charges, key, operator.lt)


def largest_droop(droops, key=None):
    return _pick(droops, key, operator.gt)


def longest_fall(fall_times, key=None):
    return _pick(fall_times, key, operator.gt)


def smallest_headroom(headrooms, key=None):
    return _pick(headrooms, key, operator.lt)
