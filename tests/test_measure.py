"""Known answers for the channel bench measurements."""
import math

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError

EDGE = 50e-9
# the logic drives each switch this long before the current follows
SHIFTER = 30e-9


def biphasic(i_cath=750e-6, i_anod=750e-6, width_cath=100e-6, width_anod=100e-6, gap=20e-6, step=10e-9):
    """Cathodic first, then anodic, each with linear edges of EDGE seconds, and the closing
    and opening times of the switch of each phase."""
    start_cath = 10e-6
    start_anod = start_cath + width_cath + gap
    end = start_anod + width_anod + 30e-6
    t = np.arange(0, end, step)

    def trapezoid(start, width, height):
        rise = np.clip((t - (start - EDGE / 2)) / EDGE, 0, 1)
        fall = np.clip((t - (start + width - EDGE / 2)) / EDGE, 0, 1)
        return height * (rise - fall)

    def switch(start, width):
        return (start - EDGE / 2 - SHIFTER, start + width - EDGE / 2 - SHIFTER)

    current = trapezoid(start_cath, width_cath, -i_cath) + trapezoid(start_anod, width_anod, i_anod)
    return t, current, {"cathodic": switch(start_cath, width_cath), "anodic": switch(start_anod, width_anod)}


def test_mismatch_known_value_and_sign():
    t, current, switches = biphasic(i_anod=750e-6 / 1.005)
    result = measure.charge_balance(t, current, switches)
    assert result["mismatch_pct"] == pytest.approx(0.5, abs=0.002)
    assert result["i_cath"] == pytest.approx(750e-6, rel=1e-4)
    assert result["i_anod"] == pytest.approx(750e-6 / 1.005, rel=1e-4)
    assert result["q_cath"] == pytest.approx(75e-9, rel=1e-3)


def test_mismatch_negative_when_anodic_is_larger():
    t, current, switches = biphasic(i_cath=740e-6, i_anod=750e-6)
    result = measure.charge_balance(t, current, switches)
    assert result["mismatch_pct"] == pytest.approx(-10 / 750 * 100, abs=0.002)


def test_widths_see_ten_nanoseconds():
    t, current, switches = biphasic(width_anod=100e-6 - 10e-9, step=2e-9)
    result = measure.charge_balance(t, current, switches)
    assert result["width_cath"] == pytest.approx(100e-6, abs=0.5e-9)
    assert result["width_anod"] == pytest.approx(100e-6 - 10e-9, abs=0.5e-9)


def test_edge_spike_and_ringing_do_not_split_a_phase():
    t, current, switches = biphasic(i_anod=750e-6 / 1.002, step=2e-9)
    spike = (t > 10e-6) & (t < 10.02e-6)
    current[spike] -= 800e-6
    ring = (t > 10.02e-6) & (t < 10.2e-6)
    current[ring] += 500e-6 * np.sin(2 * np.pi * (t[ring] - 10.02e-6) / 40e-9)
    result = measure.charge_balance(t, current, switches)
    assert result["width_cath"] == pytest.approx(100e-6, abs=5e-9)
    extra = np.sum(np.where(spike, -800e-6, 0.0)) * 2e-9
    assert result["q_cath"] == pytest.approx(75e-9 - extra, rel=2e-4)


def test_a_spike_larger_than_a_small_plateau():
    t, current, switches = biphasic(i_cath=100e-6, i_anod=100e-6, step=2e-9)
    current[(t > 10e-6) & (t < 10.1e-6)] -= 1e-3
    result = measure.charge_balance(t, current, switches)
    assert result["width_cath"] == pytest.approx(100e-6, abs=5e-9)
    assert result["mismatch_pct"] == pytest.approx(1.0, abs=0.03)


def test_short_spikes_elsewhere_are_not_phases():
    t, current, switches = biphasic(i_cath=100e-6, i_anod=100e-6 / 1.003, step=2e-9)
    for when, height in ((5e-6, -80e-6), (130e-6, -90e-6), (245e-6, -75e-6)):
        current[(t > when) & (t < when + 4e-9)] += height
    result = measure.charge_balance(t, current, switches)
    assert result["width_cath"] == pytest.approx(100e-6, abs=5e-9)
    assert result["width_anod"] == pytest.approx(100e-6, abs=5e-9)
    assert result["mismatch_pct"] == pytest.approx(0.3, abs=0.01)


def test_shorting_after_the_anodic_edge_is_not_anodic_charge():
    # a cut pulse left 60 mV on the electrode: 60 uA through the shorting switch from the
    # SA edge, decaying with 1 kOhm and 100 nF, would add 0.16% to a 2 us window
    t, current, switches = biphasic(step=5e-9)
    after = t >= switches["anodic"][1] + SHIFTER + EDGE
    current[after] += 60e-6 * np.exp(-(t[after] - t[after][0]) / 100e-6)
    result = measure.charge_balance(t, current, switches)
    assert result["mismatch_pct"] == pytest.approx(0.0, abs=0.005)
    assert result["windows"]["anodic"][1] == pytest.approx(switches["anodic"][1] + 100e-9)


def test_windows_follow_their_own_switches():
    t, current, switches = biphasic(i_anod=750e-6 / 1.004)
    # SK drives the cathodic window and SA the anodic one, not the other way round
    swapped = {"cathodic": switches["anodic"], "anodic": switches["cathodic"]}
    with pytest.raises(MeasureError):
        measure.charge_balance(t, current, swapped)
    late = dict(switches, anodic=(switches["anodic"][0] + 1e-6, switches["anodic"][1]))
    with pytest.raises(MeasureError):
        measure.charge_balance(t, current, late)
    backwards = dict(switches, cathodic=switches["cathodic"][::-1])
    with pytest.raises(MeasureError):
        measure.charge_balance(t, current, backwards)


def test_switch_window_from_the_logic():
    t = np.linspace(0, 10e-6, 10001)
    logic = 1.8 * (((t > 2e-6) & (t < 4e-6)) | ((t > 6e-6) & (t < 9e-6)))
    assert measure.switch_window(t, logic, 1.8, 0.0) == pytest.approx((2e-6, 4e-6), abs=2e-9)
    assert measure.switch_window(t, logic, 1.8, 5e-6) == pytest.approx((6e-6, 9e-6), abs=2e-9)
    with pytest.raises(MeasureError):
        measure.switch_window(t, logic, 1.8, 9.5e-6)
    with pytest.raises(MeasureError):
        measure.switch_window(t, 1.8 * (t > 8e-6), 1.8, 0.0)


def test_weighted_quantile_on_uneven_steps():
    t = np.array([0.0, 1.0, 1.001, 1.002, 11.0])
    y = np.array([0.0, 0.0, 5.0, 0.0, 0.0])
    assert measure.weighted_quantile(t, y, 0.99) == 0.0
    assert measure.weighted_quantile(t, -y, 0.01) == 0.0
    assert measure.weighted_quantile(t, t, 0.5) == pytest.approx(1.002)
    assert measure.weighted_quantile(t, t, 0.9) == pytest.approx(11.0)


def test_a_gap_inside_a_phase_fails():
    t, current, switches = biphasic()
    current[(t > 50e-6) & (t < 52e-6)] = 0
    with pytest.raises(MeasureError):
        measure.charge_balance(t, current, switches)


def test_anodic_first_is_refused():
    t, current, switches = biphasic()
    with pytest.raises(MeasureError):
        measure.charge_balance(t, -current, switches)


def test_missing_phase_fails():
    t, current, switches = biphasic()
    with pytest.raises(MeasureError):
        measure.charge_balance(t, np.minimum(current, 0), switches)


def test_garbled_waveforms_fail():
    t, current, switches = biphasic()
    with pytest.raises(MeasureError):
        measure.charge_balance(t[:-1], current, switches)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        measure.charge_balance(t, broken, switches)
    with pytest.raises(MeasureError):
        measure.charge_balance([], [], switches)


def test_integral_of_a_ramp():
    t = np.linspace(0, 1, 11)
    assert measure.integral(t, 2 * t, 0.25, 0.75) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.integral(t, t, -0.1, 0.5)


def test_mean_power():
    t = np.linspace(0, 1e-3, 101)
    power = measure.mean_power(t, np.full_like(t, 1.8), np.full_like(t, 10e-6), 0.2e-3, 0.8e-3)
    assert power == pytest.approx(18e-6, rel=1e-9)
    assert measure.mean_power(t, np.full_like(t, 1.8), np.full_like(t, -10e-6), 0, 1e-3) < 0


def test_settle_time_of_an_exponential():
    tau, start = 10e-6, 10e-6
    t = np.linspace(0, 300e-6, 30001)
    y = np.where(t < start, 0, 10e-6 * (1 - np.exp(-(t - start) / tau)))
    assert measure.settle_time(t, y, start, 0.01, final=10e-6) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert measure.settle_time(t, y, start, 0.001, final=10e-6) == pytest.approx(tau * math.log(1000), rel=1e-3)


def test_settle_time_sees_a_late_overshoot():
    t = np.linspace(0, 100e-6, 10001)
    y = np.ones_like(t)
    y[(t > 40e-6) & (t < 50e-6)] = 1.05
    assert measure.settle_time(t, y, 0, 0.01) == pytest.approx(50e-6, abs=0.02e-6)


def test_settle_time_unsettled_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.settle_time(t, t, 0, 0.01, final=2e-6)


def integrator_and_pole(pole=1e6, gain=1e6):
    frequency = np.logspace(2, 9, 2001)
    s = 2j * np.pi * frequency
    return frequency, 2 * np.pi * gain / (s * (1 + s / (2 * np.pi * pole)))


def test_phase_margin_known_value():
    frequency, loop_gain = integrator_and_pole()
    margin, crossover = measure.phase_margin(frequency, loop_gain)
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.1)
    assert crossover == pytest.approx(x * 1e6, rel=0.01)


def test_phase_margin_of_a_single_pole():
    frequency = np.logspace(0, 8, 801)
    loop_gain = 1000 / (1 + 1j * frequency / 1e3)
    margin, crossover = measure.phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(90.06, abs=0.1)
    assert crossover == pytest.approx(1e6, rel=0.01)


def test_phase_margin_wrong_sign_or_no_crossing_fails():
    frequency, loop_gain = integrator_and_pole()
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -loop_gain)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, np.full(len(frequency), 10 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency[:-1], loop_gain)


def test_worst_in_both_orders():
    assert measure.worst({"code1": 50.0, "code15": 62.0}, "min") == ("code1", 50.0)
    assert measure.worst({"code15": 62.0, "code1": 50.0}, "min") == ("code1", 50.0)
    assert measure.worst({"a": -0.3, "b": 0.2}, "max") == ("a", -0.3)
    assert measure.worst({"b": 0.2, "a": -0.3}, "max") == ("a", -0.3)
    with pytest.raises(MeasureError):
        measure.worst({"a": float("nan")}, "min")
    with pytest.raises(MeasureError):
        measure.worst({}, "min")


def test_trim_value_two_complement_and_shape():
    vdd = 1.8
    # -16, +15, -1 and +3, bit 0 first
    lines = [[0, 1, 1, 1], [0, 1, 1, 1], [0, 1, 1, 0], [0, 1, 1, 0], [1, 0, 1, 0]]
    levels = [np.array(line, dtype=float) * vdd for line in lines]
    assert list(measure.trim_value(levels, vdd)) == [-16, 15, -1, 3]
    assert measure.trim_value([vdd, vdd, 0.0, 0.0, 0.0], vdd) == 3
    with pytest.raises(MeasureError):
        measure.trim_value(levels[:4], vdd)
