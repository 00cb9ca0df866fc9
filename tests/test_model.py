"""Known answers for the equations of the channel model and its deck readers."""
import numpy as np
import pytest

from model import decks, equations, spice
from model.equations import ModelError
from model.spice import SimulationError

CURRENT = 750e-6
STEP = CURRENT / 400


def ideal_trim(zero=0.0):
    return equations.Trim(bottom=zero - 16 * STEP, zero=zero, top=zero + 15 * STEP, half=STEP / 2)


# held current

def test_window_mean_of_a_ramp():
    t = np.linspace(0, 10, 11)
    assert equations.window_mean(t, 2 * t, 2.5, 7.5) == pytest.approx(10.0)


def test_window_outside_the_waveform_fails():
    t = np.linspace(0, 10, 11)
    with pytest.raises(ModelError):
        equations.window_mean(t, t, 5, 11)


def test_injection_sign_and_size():
    # 0.1 mV lost on a gate of 10 mS at 750 uA
    assert equations.injection(10e-3, -0.1e-3, CURRENT) == pytest.approx(-0.13333, abs=1e-5)
    assert equations.injection(10e-6, 0.1e-3, CURRENT) == pytest.approx(0.00013333, abs=1e-8)


def test_untrimmed_error_adds_sink_and_takes_off_source():
    assert equations.untrimmed_error(0.01, 0.02, 0.03, 0.04) == pytest.approx(0.02)
    assert equations.untrimmed_error(0.0, 0.0, 0.0, 0.04) == pytest.approx(-0.04)


def test_relative_error_of_zero_current_fails():
    with pytest.raises(ModelError):
        equations.percent(1e-6, 0.0)


# droop

def test_droop_average_of_a_straight_droop():
    ticks = [5.5, 10, 15, 24.75]
    droop = [-0.002 * (k - 5.5) for k in ticks]
    # the phase runs from tick 5 to 25, so its mean lies at tick 15
    assert equations.droop_average(ticks, droop, 5, 25) == pytest.approx(-0.019, abs=1e-9)
    assert equations.droop_at(ticks, droop, [5.0])[0] == pytest.approx(0.001)


def test_droop_needs_ascending_ticks():
    with pytest.raises(ModelError):
        equations.droop_at([10, 5], [0, -0.01], [7])


# output resistance

def test_electrode_voltage_at_the_ends_of_each_phase():
    ends = [0, equations.PHASE]
    assert equations.electrode_voltage(CURRENT, "cathodic", ends) == pytest.approx([1.95, 1.2])
    assert equations.electrode_voltage(CURRENT, "anodic", ends) == pytest.approx([2.7, 3.45])


def test_load_term_of_a_straight_characteristic():
    # current rises 0.02% per volt: ELEC averages 1.125 V below VRET in the cathodic phase
    # and 0.375 V above it in the anodic phase at 750 uA
    levels = np.linspace(0.9, 3.7, 15)
    currents = CURRENT * (1 + 2e-4 * (levels - 2.7))
    assert equations.load_term(levels, currents, CURRENT, "cathodic") == pytest.approx(-0.0225, abs=1e-6)
    assert equations.load_term(levels, currents, CURRENT, "anodic") == pytest.approx(0.0075, abs=1e-6)
    assert equations.load_term(levels[::-1], currents[::-1], CURRENT, "anodic") == pytest.approx(0.0075, abs=1e-6)


def test_load_term_outside_the_levels_fails():
    levels = np.linspace(2.0, 3.0, 5)
    with pytest.raises(ModelError):
        equations.load_term(levels, CURRENT * np.ones(5), CURRENT, "cathodic")


# trim and search

def test_trim_transfer_through_its_three_points():
    trim = equations.Trim(bottom=-16.4 * STEP, zero=0.2 * STEP, top=15.2 * STEP, half=0.5 * STEP)
    assert trim.current(0) == pytest.approx(-16.4 * STEP)
    assert trim.current(16) == pytest.approx(0.2 * STEP)
    assert trim.current(31) == pytest.approx(15.2 * STEP)
    assert trim.current(8) == pytest.approx((0.2 - 8 * 16.6 / 16) * STEP)
    assert trim.current(20) == pytest.approx((0.2 + 4) * STEP)


def test_trim_that_does_not_rise_fails():
    with pytest.raises(ModelError):
        equations.Trim(bottom=STEP, zero=0.0, top=15 * STEP, half=STEP / 2)
    with pytest.raises(ModelError):
        ideal_trim().current(32)


@pytest.mark.parametrize("whole", range(0, 15))
@pytest.mark.parametrize("sign", [+1, -1])
def test_search_rounds_to_the_nearest_step(whole, sign):
    trim = ideal_trim()
    for fraction, rounded in ((0.05, whole), (0.95, whole + 1)):
        # the sink is short by (whole + fraction) steps when sign is +1: the trim must add
        error = -sign * (whole + fraction) * STEP
        count = equations.search(lambda trial: error, trim, 0.0)
        assert count - 16 == sign * rounded


def test_search_sees_the_comparator_threshold():
    trim = ideal_trim()
    # 0.45 step short rounds to 0; a threshold of -0.1 step keeps the first trial
    assert equations.search(lambda trial: -0.45 * STEP, trim, 0.0) == 16
    assert equations.search(lambda trial: -0.45 * STEP, trim, -0.1 * STEP) == 17


def test_search_follows_the_droop_of_each_trial():
    trim = ideal_trim()
    # short by 2.45 steps at the first trial, by 2.55 from the second on
    assert equations.search(lambda trial: -2.45 * STEP if trial == 0 else -2.55 * STEP, trim, 0.0) == 19


def test_search_ends_on_the_end_codes():
    trim = ideal_trim()
    assert equations.search(lambda trial: -40 * STEP, trim, 0.0) == 31
    assert equations.search(lambda trial: 40 * STEP, trim, 0.0) == 0


# the pulse

def test_mismatch_sign_and_size():
    assert equations.mismatch(1.005, 1.0) == pytest.approx(0.5)
    assert equations.mismatch(1.0, 1.005) == pytest.approx(-0.4975, abs=1e-4)


def test_mismatch_without_charge_fails():
    with pytest.raises(ModelError):
        equations.mismatch(1.0, 0.0)


def test_worst_takes_the_largest_magnitude_with_its_sign():
    assert equations.worst({"c1": 0.1, "c2": -0.2}) == ("c2", -0.2)
    assert equations.worst({"c1": -0.2, "c2": 0.1}) == ("c1", -0.2)
    assert equations.worst({"c1": 0.3, "c2": -0.2}) == ("c1", 0.3)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ModelError):
        equations.worst({})
    with pytest.raises(ModelError):
        equations.worst({"c1": float("nan")})


# noise

def test_ktc_of_one_picofarad():
    assert equations.ktc(27, 1e-12) == pytest.approx(64.4e-6, rel=2e-3)


def test_sampled_noise_keeps_fast_noise_and_drops_slow_noise():
    fast = np.linspace(1e8, 1e9, 200001)
    assert equations.sampled_noise(fast, 1e-9 * np.ones_like(fast), 172.5e-6, 100e-6) == pytest.approx(3e-5, rel=1e-3)
    slow = np.linspace(1, 10, 101)
    # 3 nV unweighted; at a few hertz the two readings differ by about one percent of it
    assert equations.sampled_noise(slow, 1e-9 * np.ones_like(slow), 172.5e-6, 100e-6) < 0.01 * 3e-9


def test_held_noise_three_sigma_in_percent():
    # 10 mV on a fine pair of 10 uS is 100 nA; the coarse error is taken out
    assert equations.held_noise(1e-5, 0.01, 1e-2, -1000.0, 1e-4, 1e-3) == pytest.approx(0.03)
    assert equations.held_noise(0.0, 0.0, 1e-2, 0.0, 1e-5, 1e-3) == pytest.approx(0.03)


# deck output

def test_core_gains_take_the_fine_pair_differentially():
    figures = {"gm_gc_c15": 0.0117, "gm_gf1_c15": -1.0e-5, "gm_gf2_c15": 9.0e-6}
    assert decks.core_gains(figures, "c15") == pytest.approx((0.0117, -9.5e-6))


def test_figures_are_read_and_a_missing_one_fails():
    text = "cmp_threshold_na = 4.125\nnoise_fine_v = 0.0328\n"
    assert spice.figures(text, ["cmp_threshold_na"]) == {"cmp_threshold_na": 4.125}
    with pytest.raises(SimulationError):
        spice.figures(text, ["fine_reaction"])


def test_garbled_or_empty_figures_fail():
    with pytest.raises(SimulationError):
        spice.figures("fine_reaction = \n", ["fine_reaction"])
    with pytest.raises(SimulationError):
        spice.figures("fine_reaction = abc\n", ["fine_reaction"])
    with pytest.raises(SimulationError):
        spice.figures("fine_reaction = nan\n", ["fine_reaction"])


def test_wrdata_with_wrong_columns_or_missing_fails(tmp_path):
    path = tmp_path / "memory_15.txt"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    t, (first, second) = spice.columns(path, 2)
    assert list(t) == [0, 1] and list(second) == [2, 2]
    with pytest.raises(SimulationError):
        spice.columns(path, 3)
    with pytest.raises(SimulationError):
        spice.columns(tmp_path / "memory_1.txt", 2)
    path.write_text("0 1 0\n1 nan 1\n")
    with pytest.raises(SimulationError):
        spice.columns(path, 2)


def test_failing_deck_raises(tmp_path):
    with pytest.raises(SimulationError):
        spice.run("broken\nR1 a 0 1k\n.control\nlet x = nosuchvector + 1\necho \"x = $&x\"\n.endc\n.end\n",
                  "broken", tmp_path)


def test_schedule_windows_follow_each_other():
    windows = decks.schedule()
    for before, after in zip(windows, windows[1:]):
        assert after[1] == pytest.approx(before[2])
    assert windows[0][1] == pytest.approx(decks.tick(decks.HOLD_END))
    assert [w[3] for w in windows if w[0].startswith("sink")] == decks.SINK_LEVELS


# model bench

def bench_terms(mismatch, fault, closure, coarse_closure):
    from benches import model as model_bench
    terms = {name: 0.0 for name in model_bench.TERMS}
    terms.update(mismatch_pct=mismatch, cal_fault=fault, trim_found=-16 if fault else 0, closure_pp=closure,
                 coarse_closure_pp=coarse_closure)
    return terms


def test_blocked_code_gets_no_mismatch(capsys):
    from benches import model as model_bench
    results = {2: bench_terms(0.3, 1, 0.001, 0.002), 15: bench_terms(-0.05, 0, -0.004, 0.003)}
    per_code = model_bench.report(results)
    out = capsys.readouterr().out
    printed = spice.figures(out, ["blocked_codes", "mismatch_c15_pct", "closure_pp"])
    assert per_code == {15: -0.05}
    assert printed == {"blocked_codes": 1, "mismatch_c15_pct": -0.05, "closure_pp": -0.004}
    assert "mismatch_c2_pct" not in out


@pytest.mark.parametrize("first, second", [((0.02, -0.001), (-0.003, 0.3)), ((-0.003, 0.3), (0.02, -0.001))])
def test_bench_closures_are_the_worst_over_codes_in_both_orders(capsys, first, second):
    from benches import model as model_bench
    results = {1: bench_terms(0.1, 0, *first), 15: bench_terms(0.1, 0, *second)}
    model_bench.report(results)
    printed = spice.figures(capsys.readouterr().out, ["closure_pp", "coarse_closure_pp", "coarse_closure_c15_pp"])
    assert printed["closure_pp"] == 0.02
    assert printed["coarse_closure_pp"] == 0.3
    assert printed["coarse_closure_c15_pp"] == second[1]
