import math

import pytest

from receivercells.gmid import hand

T = 1 / 27e3


# paper figures

# Section IV of "An ASK Demodulator in CMOS Technology" prints its chain truncated,
# not rounded. Its own inputs give 60.34 nA, 0.3354 V, 0.6854 V and 2058 nA, which
# round to 60 nA, 0.34 V, 0.69 V and 2060 nA but truncate to the printed 60 nA,
# 0.33 V, 0.68 V and 2050 nA. A period of 37 us gives 0.335 V for equation (3),
# which still rounds to 0.34 V, so a rounded period does not explain it. Each bound
# below is therefore [printed, printed + one unit in the last printed digit).

def test_min_input_common_mode():
    # 1.01 V + 60 mV is exact in the printed digits
    assert hand.min_input_common_mode(1.01, 60e-3) == pytest.approx(1.07, abs=1e-12)


def test_eq2_discharge_current():
    # 60 nA printed to two figures, truncated: 60 to 61 nA
    current = hand.min_discharge_current(10e-12, 2.8, 464e-6)
    assert current == pytest.approx(60.345e-9, rel=1e-4)
    assert 60e-9 <= current < 61e-9


def test_eq3_fall_step():
    # 0.33 V printed to two decimals, truncated: 0.33 to 0.34 V
    step = hand.droop(100e-9, T, 3.5e-6, 10e-12)
    assert step == pytest.approx(0.33537, rel=1e-4)
    assert 0.33 <= step < 0.34
    assert hand.droop(100e-9, 37e-6, 3.5e-6, 10e-12) == pytest.approx(0.335, abs=1e-12)


def test_eq4_raise_step():
    # 0.68 V printed to two decimals, truncated: 0.68 to 0.69 V
    step = hand.raise_step(hand.droop(100e-9, T, 3.5e-6, 10e-12), 2.8)
    assert step == pytest.approx(0.68537, rel=1e-4)
    assert 0.68 <= step < 0.69
    assert hand.raise_step(0.33, 2.8, cycles=4) == pytest.approx(0.68, abs=1e-12)


def test_eq5_switch_current():
    # "about 2050 nA" truncated to three figures: 2050 to 2060 nA. The printed 0.68 V
    # would give 2043 nA instead, so the paper carried the unrounded step.
    step = hand.raise_step(hand.droop(100e-9, T, 3.5e-6, 10e-12), 2.8)
    current = hand.paper_switch_current(100e-9, 10e-12, step, 3.5e-6)
    assert current == pytest.approx(2058.2e-9, rel=1e-4)
    assert 2050e-9 <= current < 2060e-9
    assert hand.paper_switch_current(100e-9, 10e-12, 0.68, 3.5e-6) == pytest.approx(2042.86e-9, rel=1e-4)


# equation (6)

def test_eq6_hand_example():
    # mu Cox = 20 uA/V^2, n = 1.5, VDD - VT = 2.8 V - 1.0 V = 1.8 V, (1.8 V)^2 = 3.24 V^2
    # W/L = 2 n I_S / (mu Cox 3.24) = 2 * 1.5 * 2.16 uA / 64.8 uA = 0.1
    assert hand.aspect_ratio(2.16e-6, 20e-6, 2.8, 1.0, 1.5) == pytest.approx(0.1, rel=1e-12)
    assert hand.saturation_current(20e-6, 0.1, 2.8, 1.0, 1.5) == pytest.approx(2.16e-6, rel=1e-12)


def test_eq6_round_trip():
    aspect = hand.aspect_ratio(2050e-9, 20e-6, 2.8, 1.0, 1.3)
    assert hand.saturation_current(20e-6, aspect, 2.8, 1.0, 1.3) == pytest.approx(2050e-9, rel=1e-12)


def test_eq6_needs_overdrive():
    with pytest.raises(ValueError, match="vdd"):
        hand.aspect_ratio(2e-6, 20e-6, 1.0, 1.0, 1.5)
    assert hand.aspect_ratio(2e-6, 20e-6, 1.001, 1.0, 1.5) > 0


# supply

def test_supply_headroom():
    assert hand.supply_floor(60e-3, 100e-3, 1.12) == pytest.approx(1.28, abs=1e-12)
    assert hand.supply_headroom(2.0, 60e-3, 100e-3, 1.12) == pytest.approx(0.72, abs=1e-12)
    assert hand.supply_headroom(1.2, 60e-3, 100e-3, 1.12) == pytest.approx(-0.08, abs=1e-12)


# design form

def test_review_switch_current():
    # I1 T = 4.44 pC, C VTH+/8 = 1.67 pC at 11.15 pF
    assert 120e-9 * T == pytest.approx(4.444e-12, rel=1e-3)
    assert hand.required_charge(11.15e-12, 1.2) == pytest.approx(1.6725e-12, rel=1e-12)
    current = hand.required_switch_current(11.15e-12, 1.2, 120e-9, T, 8.5e-6)
    assert current == pytest.approx(0.72e-6, rel=5e-3)
    charge = hand.net_charge(current, 120e-9, T, 8.5e-6)
    assert charge == pytest.approx(1.6725e-12, rel=1e-9)


def test_net_charge_both_forms():
    switch, i1, t_open = 0.72e-6, 120e-9, 8.5e-6
    split = (switch - i1) * t_open - i1 * (T - t_open)
    assert hand.net_charge(switch, i1, T, t_open) == pytest.approx(split, rel=1e-12)
    assert hand.net_charge(0.3e-6, i1, T, t_open) < 0


def test_comparison_windows():
    assert hand.comparison_window(30e-3, 15e-3, T) == pytest.approx(12.35e-6, rel=1e-3)
    assert hand.comparison_window(30e-3, 22.5e-3, T) == pytest.approx(8.52e-6, rel=1e-3)
    assert hand.comparison_window(30e-3, 0.0, T) == pytest.approx(T / 2, rel=1e-12)


def test_negative_offset_windows():
    # a sine is above -A/2 from -30 to 210 degrees, 120 either side of its peak
    assert hand.comparison_window(30e-3, -15e-3, T) == pytest.approx(2 * T / 3, rel=1e-12)
    assert T * (1 - 1e-4) < hand.comparison_window(30e-3, -30e-3 * (1 - 1e-9), T) < T
    with pytest.raises(ValueError, match="offset"):
        hand.comparison_window(30e-3, -30e-3 * (1 + 1e-9), T)


def test_review_droop():
    step = hand.droop(120e-9, T, hand.comparison_window(30e-3, 15e-3, T), 10e-12)
    assert step == pytest.approx(0.296, abs=1e-3)


def test_review_cycles():
    assert hand.cycles_to_threshold(11.15e-12, 1.2, 0.6e-12) == pytest.approx(22.3, rel=1e-12)
    assert hand.cycles_to_threshold(11.15e-12, 1.2, 0.6e-12, start=0.6) == pytest.approx(11.15, rel=1e-12)


def test_hysteresis_budget():
    # 120 nA * (T - 8.5 us) / 10 pF = 0.3424 V, plus the margin
    assert hand.hysteresis_budget(120e-9, T, 8.5e-6, 10e-12) == pytest.approx(0.3924, abs=1e-4)
    assert hand.hysteresis_budget(120e-9, T, 8.5e-6, 10e-12, margin=0) == pytest.approx(0.3424, abs=1e-4)


def test_fall_time():
    assert hand.fall_time(10e-12, 2.0, 0.8, 100e-9) == pytest.approx(120e-6, rel=1e-12)
    assert hand.fall_slack(10e-12, 2.0, 0.8, 100e-9) == pytest.approx(344e-6, rel=1e-12)
    assert hand.fall_slack(10e-12, 2.0, 0.8, 20e-9) < 0


# corner pickers

PICKERS = [
    (hand.weakest_switch, -0.1e-12, 0.6e-12),
    (hand.largest_droop, 0.35, 0.30),
    (hand.longest_fall, 500e-6, 120e-6),
    (hand.smallest_headroom, -0.05, 0.2),
]


@pytest.mark.parametrize("picker, worst, other", PICKERS)
def test_picker_worst_first(picker, worst, other):
    assert picker({"ss": worst, "tt": other}) == ("ss", worst)


@pytest.mark.parametrize("picker, worst, other", PICKERS)
def test_picker_worst_last(picker, worst, other):
    assert picker({"tt": other, "ss": worst}) == ("ss", worst)


@pytest.mark.parametrize("picker, worst, other", PICKERS)
def test_picker_tie_takes_first(picker, worst, other):
    assert picker({"ff": worst, "ss": worst, "tt": other}) == ("ff", worst)


@pytest.mark.parametrize("picker, worst, other", PICKERS)
def test_picker_records(picker, worst, other):
    corners = {"tt": {"value": other}, "ss": {"value": worst}}
    assert picker(corners, key=lambda record: record["value"]) == ("ss", worst)


@pytest.mark.parametrize("picker, worst, other", PICKERS)
@pytest.mark.parametrize("corners", [{}, None, "ss", [("ss", 1.0)]])
def test_picker_rejects_empty_or_garbled(picker, worst, other, corners):
    with pytest.raises(ValueError, match="corners"):
        picker(corners)


@pytest.mark.parametrize("picker, worst, other", PICKERS)
@pytest.mark.parametrize("bad", [None, "0.3", math.nan, math.inf, True])
def test_picker_rejects_garbled_value(picker, worst, other, bad):
    with pytest.raises(ValueError, match="'ss'"):
        picker({"tt": other, "ss": bad})


def test_picker_missing_field_fails():
    with pytest.raises(KeyError):
        hand.largest_droop({"tt": {"droop": 0.3}, "ss": {}}, key=lambda record: record["droop"])


# argument checks

VALID = {
    hand.min_input_common_mode: dict(vgs_max_input=1.01, vds_sat_tail=60e-3),
    hand.supply_floor: dict(vds_sat_tail=60e-3, vds_sat_input=100e-3, vsg_max_load=1.12),
    hand.supply_headroom: dict(vdd_min=2.0, vds_sat_tail=60e-3, vds_sat_input=100e-3, vsg_max_load=1.12),
    hand.min_discharge_current: dict(capacitance=10e-12, vdd_max=2.8, budget=464e-6),
    hand.droop: dict(current=100e-9, period=T, t_open=3.5e-6, capacitance=10e-12),
    hand.raise_step: dict(fall_step=0.33, vdd_max=2.8, cycles=4),
    hand.paper_switch_current: dict(i1=100e-9, capacitance=10e-12, step=0.68, t_open=3.5e-6),
    hand.saturation_current: dict(mu_cox=20e-6, aspect=0.1, vdd=2.8, vt=1.0, slope=1.5),
    hand.aspect_ratio: dict(current=2.16e-6, mu_cox=20e-6, vdd=2.8, vt=1.0, slope=1.5),
    hand.net_charge: dict(switch_current=0.72e-6, i1=120e-9, period=T, t_open=8.5e-6),
    hand.required_charge: dict(capacitance=11.15e-12, vth_high=1.2, cycles=8),
    hand.required_switch_current: dict(capacitance=11.15e-12, vth_high=1.2, i1=120e-9, period=T,
                                       t_open=8.5e-6, cycles=8),
    hand.cycles_to_threshold: dict(capacitance=11.15e-12, vth_high=1.2, charge=0.6e-12, start=0.0),
    hand.hysteresis_budget: dict(i1_max=120e-9, period=T, t_open_min=8.5e-6, capacitance_min=10e-12,
                                 margin=50e-3),
    hand.fall_time: dict(capacitance=10e-12, v_start=2.0, vth_low=0.8, i1=100e-9),
    hand.fall_slack: dict(capacitance=10e-12, v_start=2.0, vth_low=0.8, i1=100e-9, budget=464e-6),
    hand.comparison_window: dict(amplitude=30e-3, offset=15e-3, period=T),
}

# zero or below is legal for these, so they only get the garbled cases
SIGNED = {"start", "margin", "offset"}

CASES = [(function, name) for function, arguments in VALID.items() for name in arguments]


@pytest.mark.parametrize("function", list(VALID), ids=lambda function: function.__name__)
def test_valid_arguments_pass(function):
    assert math.isfinite(function(**VALID[function]))


@pytest.mark.parametrize("function, name", [case for case in CASES if case[1] not in SIGNED],
                         ids=lambda case: getattr(case, "__name__", case))
@pytest.mark.parametrize("bad", [0, 0.0, -1e-12])
def test_rejects_non_positive(function, name, bad):
    with pytest.raises(ValueError, match=name):
        function(**{**VALID[function], name: bad})


@pytest.mark.parametrize("function, name", CASES, ids=lambda case: getattr(case, "__name__", case))
@pytest.mark.parametrize("bad", [None, "1", math.nan, math.inf, True])
def test_rejects_garbled(function, name, bad):
    with pytest.raises(ValueError, match=name):
        function(**{**VALID[function], name: bad})


@pytest.mark.parametrize("function, name", [
    (hand.droop, "t_open"),
    (hand.net_charge, "t_open"),
    (hand.required_switch_current, "t_open"),
    (hand.hysteresis_budget, "t_open_min"),
])
def test_window_limit(function, name):
    with pytest.raises(ValueError, match=name):
        function(**{**VALID[function], name: T})
    assert function(**{**VALID[function], name: T * (1 - 1e-9)}) is not None


def test_capacitance_limit():
    with pytest.raises(ValueError, match="capacitance"):
        hand.droop(100e-9, T, 3.5e-6, 0)
    assert hand.droop(100e-9, T, 3.5e-6, 1e-18) > 0


def test_offset_limit():
    with pytest.raises(ValueError, match="offset"):
        hand.comparison_window(30e-3, 30e-3, T)
    with pytest.raises(ValueError, match="offset"):
        hand.comparison_window(30e-3, 31e-3, T)
    with pytest.raises(ValueError, match="offset"):
        hand.comparison_window(30e-3, -30e-3, T)
    assert 0 < hand.comparison_window(30e-3, 30e-3 * (1 - 1e-9), T) < 1e-6


def test_start_limit():
    with pytest.raises(ValueError, match="start"):
        hand.cycles_to_threshold(11.15e-12, 1.2, 0.6e-12, start=1.2)
    with pytest.raises(ValueError, match="start"):
        hand.cycles_to_threshold(11.15e-12, 1.2, 0.6e-12, start=-1e-3)
    assert hand.cycles_to_threshold(11.15e-12, 1.2, 0.6e-12, start=1.199) > 0


def test_fall_limit():
    with pytest.raises(ValueError, match="v_start"):
        hand.fall_time(10e-12, 0.8, 0.8, 100e-9)
    assert hand.fall_time(10e-12, 0.801, 0.8, 100e-9) > 0


def test_margin_limit():
    with pytest.raises(ValueError, match="margin"):
        hand.hysteresis_budget(120e-9, T, 8.5e-6, 10e-12, margin=-1e-6)
    assert hand.hysteresis_budget(120e-9, T, 8.5e-6, 10e-12, margin=0) > 0
