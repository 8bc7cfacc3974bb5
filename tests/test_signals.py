import math

import numpy as np
import pytest

from kohstrip_meas import signals
from kohstrip_meas.signals import MeasurementError


def crrc2(time, start, tau, height):
    """CR-RC2 step response scaled so that its peak is height, peaking at 2 tau."""
    x = np.clip((time - start) / tau, 0, None)
    return height * (x**2 * np.exp(-x)) / (4 * math.exp(-2))


def test_peak_of_known_pulse():
    time = np.linspace(0, 600e-9, 3001)
    value = 0.4 + crrc2(time, 100e-9, 45e-9, 0.3)
    height, peaking = signals.pulse_peak(time, value, 100e-9)
    assert height == pytest.approx(0.3, rel=1e-4)
    assert peaking == pytest.approx(90e-9, rel=2e-3)


def test_peak_of_negative_pulse_fails():
    time = np.linspace(0, 600e-9, 3001)
    value = 0.4 - crrc2(time, 100e-9, 45e-9, 0.3)
    with pytest.raises(MeasurementError):
        signals.pulse_peak(time, value, 100e-9)


def test_peak_uses_given_baseline_and_stop():
    time = np.linspace(0, 2e-6, 4001)
    value = crrc2(time, 100e-9, 45e-9, 0.2) + crrc2(time, 1e-6, 45e-9, 0.5)
    height, peaking = signals.pulse_peak(time, value, 100e-9, baseline=0.0, stop=800e-9)
    assert height == pytest.approx(0.2, rel=1e-3)
    assert peaking == pytest.approx(90e-9, rel=3e-3)


@pytest.mark.parametrize("time, value", [([], []), ([0, 1, 2], [0, 1]), ([0, 1, 2, 3], [0, float("nan"), 1, 0])])
def test_peak_rejects_bad_input(time, value):
    with pytest.raises(MeasurementError):
        signals.pulse_peak(time, value, 0.5)


def test_peak_rejects_unsorted_time():
    with pytest.raises(MeasurementError):
        signals.pulse_peak([0, 2, 1, 3, 4], [0, 0, 1, 0, 0], 0.5)


def test_line_fit_known_line():
    x = np.array([0.5, 1, 2, 5, 10, 15])
    slope, intercept = signals.line_fit(x, 30e-3 * x + 2e-3)
    assert slope == pytest.approx(30e-3)
    assert intercept == pytest.approx(2e-3)


def test_linearity_of_bent_line():
    charge = np.array([0.5, 1, 2, 5, 10, 15])
    peak = 0.03 * charge * (1 - 0.004 * charge)
    error = signals.linearity_error_pct_fs(charge, peak)
    slope, intercept = np.polyfit(charge, peak, 1)
    expected = 100 * np.max(np.abs(peak - slope * charge - intercept)) / (slope * 15 + intercept)
    assert error == pytest.approx(expected)
    assert 0.5 < error < 3


def test_linearity_of_straight_line_is_zero():
    charge = np.array([0.5, 1, 2, 5, 10, 15])
    assert signals.linearity_error_pct_fs(charge, 0.03 * charge) == pytest.approx(0, abs=1e-9)


def test_linearity_of_falling_line_fails():
    charge = np.array([0.5, 1, 2, 5, 10, 15])
    with pytest.raises(MeasurementError):
        signals.linearity_error_pct_fs(charge, -0.03 * charge)


def test_noise_of_flat_density():
    frequency = np.linspace(1e3, 1e6 + 1e3, 1001)
    density = np.full_like(frequency, 10e-9)
    assert signals.noise_rms(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e6))


def test_noise_of_log_grid_one_pole():
    frequency = np.logspace(2, 10, 4001)
    corner = 1e6
    density = 1e-8 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = 1e-8 * math.sqrt(corner * (math.atan(1e10 / corner) - math.atan(1e2 / corner)))
    assert signals.noise_rms(frequency, density) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("frequency, density", [([1, 2, 3], [1, -1, 1]), ([3, 2, 1], [1, 1, 1]), ([1], [1]), ([1, 2], [1, float("inf")])])
def test_noise_rejects_bad_input(frequency, density):
    with pytest.raises(MeasurementError):
        signals.noise_rms(frequency, density)


def test_enc_of_known_channel():
    # 30 mV/fC and 3 mV rms give 0.1 fC, which is 624 electrons
    enc = signals.enc_electrons(3e-3, 0.3, 10e-15)
    assert enc == pytest.approx(0.1e-15 / signals.ELECTRON)


def test_enc_takes_charge_magnitude_and_rejects_zero():
    assert signals.enc_electrons(3e-3, 0.3, -10e-15) == pytest.approx(signals.enc_electrons(3e-3, 0.3, 10e-15))
    with pytest.raises(MeasurementError):
        signals.enc_electrons(3e-3, 0.0, 10e-15)


def test_nearest_code_both_orders():
    assert signals.nearest_code({0: 60e-9, 4: 88e-9, 7: 120e-9}, 90e-9) == 4
    assert signals.nearest_code({7: 120e-9, 4: 95e-9, 0: 60e-9}, 90e-9) == 4
    assert signals.nearest_code({3: 80e-9, 5: 100e-9}, 90e-9) == 3


def test_nearest_code_rejects_missing():
    with pytest.raises(MeasurementError):
        signals.nearest_code({}, 90e-9)
    with pytest.raises(MeasurementError):
        signals.nearest_code({1: None, 2: 90e-9}, 90e-9)


def test_worst_in_both_orders():
    assert signals.worst([3.0, 1.0], "max") == 3.0
    assert signals.worst([1.0, 3.0], "max") == 3.0
    assert signals.worst([3.0, 1.0], "min") == 1.0
    assert signals.worst([1.0, 3.0], "min") == 1.0


def test_worst_rejects_missing_and_garbled():
    with pytest.raises(MeasurementError):
        signals.worst([], "max")
    with pytest.raises(MeasurementError):
        signals.worst([1.0, float("nan")], "max")
    with pytest.raises(MeasurementError):
        signals.worst([1.0], "largest")


@pytest.mark.parametrize("answer", [0, 1, 7, 8, 9, 15])
def test_sar_finds_largest_passing_code(answer):
    tried = []

    def decide(code):
        tried.append(code)
        return code <= answer

    assert signals.sar_code(decide) == answer
    assert tried[0] == 8
    assert len(tried) == 4


def test_low_intervals_of_two_strobes():
    time = np.linspace(0, 10, 1001)
    value = np.where(((time > 2) & (time < 3)) | ((time > 6) & (time < 8.5)), 0.0, 1.8)
    intervals = signals.low_intervals(time, value, 0.9)
    assert len(intervals) == 2
    assert intervals[0][0] == pytest.approx(2, abs=0.01) and intervals[0][1] == pytest.approx(3, abs=0.01)
    assert intervals[1][0] == pytest.approx(6, abs=0.01) and intervals[1][1] == pytest.approx(8.5, abs=0.01)


def test_low_intervals_open_at_both_ends():
    time = np.linspace(0, 10, 101)
    value = np.where((time < 1) | (time > 9), 0.0, 1.8)
    intervals = signals.low_intervals(time, value, 0.9)
    assert intervals[0][0] == 0 and intervals[-1][1] == 10


def test_low_intervals_rejects_garbled():
    with pytest.raises(MeasurementError):
        signals.low_intervals([0, 1, 1, 2], [0, 1, 0, 1], 0.5)
    with pytest.raises(MeasurementError):
        signals.low_intervals([0, 1, 2], [0, float("nan"), 1], 0.5)


def test_fired_sees_only_its_window():
    time = np.linspace(0, 10, 1001)
    value = np.where((time > 4) & (time < 4.2), 1.8, 0.0)
    assert signals.fired(time, value, 3.5, 5, 0.9)
    assert not signals.fired(time, value, 5, 9, 0.9)
    assert not signals.fired(time, value, 0, 3.9, 0.9)
    with pytest.raises(MeasurementError):
        signals.fired(time, value, 5, 5, 0.9)
    with pytest.raises(MeasurementError):
        signals.fired(time, value, 20, 30, 0.9)


def two_pole_loop(frequency, gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 10, 2001)
    loop = two_pole_loop(frequency, 1e4, 1e3, 10e6)
    margin, unity = signals.phase_margin(frequency, loop)
    # unity near 7.86 MHz, where the second pole takes 38.2 degrees
    s = 2j * np.pi * unity
    exact = 180 + np.degrees(np.angle(1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 10e6)))))
    assert margin == pytest.approx(exact, abs=0.2)
    assert abs(two_pole_loop(np.array([unity]), 1e4, 1e3, 10e6)[0]) == pytest.approx(1, rel=0.01)
    assert 50 < margin < 53


def test_phase_margin_of_three_pole_loop_is_small():
    frequency = np.logspace(0, 10, 2001)
    loop = two_pole_loop(frequency, 1e4, 1e3, 10e6) / (1 + 2j * np.pi * frequency / 10e6)
    margin, _ = signals.phase_margin(frequency, loop)
    assert margin < 30


def test_phase_margin_of_band_pass_loop():
    # another loop shunts this one below 10 kHz, so the gain rises through 1 before it falls
    frequency = np.logspace(1, 10, 3001)
    s = 2j * np.pi * frequency
    loop = two_pole_loop(frequency, 1e4, 1e3, 10e6) * (s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e4))
    margin, unity = signals.phase_margin(frequency, loop)
    exact = 180 + np.degrees(np.angle(two_pole_loop(np.array([unity]), 1e4, 1e3, 10e6)[0]))
    assert 5e6 < unity < 10e6
    assert margin == pytest.approx(exact, abs=1)


@pytest.mark.parametrize("first, second", [(-120, -150), (-150, -120)])
def test_phase_margin_takes_worst_crossing_in_both_orders(first, second):
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    magnitude = np.array([4, 2, 0.5, 2, 0.5, 0.1])
    phase = np.radians([first, first, first, second, second, second])
    margin, unity = signals.phase_margin(frequency, magnitude * np.exp(1j * phase))
    assert margin == pytest.approx(30)
    assert unity == pytest.approx(10 ** 4.5 if first == -150 else 10 ** 6.5, rel=1e-6)


def test_phase_margin_rejects_flat_loops():
    frequency = np.logspace(0, 10, 201)
    with pytest.raises(MeasurementError):
        signals.phase_margin(frequency, 0.5 * np.ones_like(frequency))
    with pytest.raises(MeasurementError):
        signals.phase_margin(frequency, 100 * np.ones_like(frequency))
    with pytest.raises(MeasurementError):
        signals.phase_margin(frequency[::-1], two_pole_loop(frequency, 1e4, 1e3, 10e6))


def test_double_injection_recovers_loaded_loop():
    frequency = np.logspace(0, 9, 301)
    h = two_pole_loop(frequency, 1e3, 1e3, 20e6)
    ratio = 0.3 * (1 + 2j * np.pi * frequency / 5e6)
    tv = h + ratio
    ti = (h + 1) / ratio
    loop = signals.double_injection(tv, ti)
    assert np.allclose(loop, h / (1 + ratio))


def test_double_injection_rejects_garbled():
    with pytest.raises(MeasurementError):
        signals.double_injection([1, 2, 3], [1, 2])
    with pytest.raises(MeasurementError):
        signals.double_injection([1, np.nan], [1, 2])


def test_small_logic_reversal_is_tolerated_and_large_one_is_not():
    from kohstrip_meas import spice

    assert spice._small_reversal("Error: time reversal (3.64e-05->3.639373373e-05) in Icarus Shim VPI!")
    assert spice._small_reversal("Error: time reversal (0.0001816->0.0001815891665) in Icarus Shim VPI!")
    assert not spice._small_reversal("Error: time reversal (3.64e-05->3.635e-05) in Icarus Shim VPI!")
    assert not spice._small_reversal("Error: time reversal (3.63e-05->3.64e-05) in Icarus Shim VPI!")
    assert not spice._small_reversal("Error: singular matrix")


@pytest.mark.parametrize("edge", [0.6123, 0.7001])
def test_half_fire_threshold_finds_edge(edge):
    asked = []

    def fires(vth):
        asked.append(vth)
        return vth < edge

    found = signals.half_fire_threshold(fires, 0.59, 0.71, 1e-4)
    assert found == pytest.approx(edge, abs=1e-4)
    assert len(asked) < 15


def test_half_fire_threshold_asks_an_end_only_where_no_decision_went_that_way():
    asked = []

    def fires(vth):
        asked.append(vth)
        return vth < 0.6123

    signals.half_fire_threshold(fires, 0.59, 0.71, 1e-2)
    assert 0.59 not in asked and 0.71 not in asked
    asked.clear()
    found = signals.half_fire_threshold(lambda vth: asked.append(vth) or vth < 0.5901, 0.59, 0.71, 1e-2)
    assert asked[-1] == 0.59 and 0.71 not in asked
    assert found == pytest.approx(0.5901, abs=1e-2)


def test_half_fire_threshold_rejects_bad_bracket_and_answer():
    with pytest.raises(MeasurementError):
        signals.half_fire_threshold(lambda v: v < 0.5, 0.6, 0.7, 1e-4)
    with pytest.raises(MeasurementError):
        signals.half_fire_threshold(lambda v: v < 0.8, 0.6, 0.7, 1e-4)
    with pytest.raises(MeasurementError):
        signals.half_fire_threshold(lambda v: 1.0, 0.6, 0.7, 1e-4)
    with pytest.raises(MeasurementError):
        signals.half_fire_threshold(lambda v: v < 0.65, 0.7, 0.6, 1e-4)


def test_v0_from_pulses_removes_a_shared_offset():
    # baseline 0.41 V, 30 mV/fC, the comparator needs 2 mV of overdrive on both pulses
    v5 = 0.41 + 0.150 - 0.002
    v10 = 0.41 + 0.300 - 0.002
    assert signals.v0_from_pulses(v5, v10) == pytest.approx(0.408)
    with pytest.raises(MeasurementError):
        signals.v0_from_pulses(v10, v5)
    with pytest.raises(MeasurementError):
        signals.v0_from_pulses(float("nan"), v10)


def test_table_merges_repeated_times_and_rejects_backwards(tmp_path):
    from kohstrip_meas import spice

    path = tmp_path / "data.txt"
    path.write_text("0 0.1\n1 0.2\n1 0.3\n2 0.4\n")
    columns = spice.table(str(path), ["out"], merge_repeated_times=True)
    assert list(columns["scale"]) == [0, 1, 2]
    assert list(columns["out"]) == [0.1, 0.3, 0.4]
    path.write_text("0 0.1\n2 0.2\n1 0.3\n")
    with pytest.raises(MeasurementError):
        spice.table(str(path), ["out"], merge_repeated_times=True)
    with pytest.raises(MeasurementError):
        spice.table(str(path), ["out", "missing"])
    with pytest.raises(spice.SimulationError):
        spice.table(str(tmp_path / "none.txt"), ["out"])


def test_half_fire_threshold_says_which_end_missed():
    with pytest.raises(signals.BracketError, match="low end"):
        signals.half_fire_threshold(lambda v: v < 0.5, 0.6, 0.7, 1e-4)
    with pytest.raises(signals.BracketError, match="high end"):
        signals.half_fire_threshold(lambda v: v < 0.8, 0.6, 0.7, 1e-4)


def test_failed_operating_point_is_an_error():
    from kohstrip_meas import spice

    assert spice._bad_line("Warning: source stepping failed")
    assert not spice._bad_line("Warning: spice3 gmin stepping failed")
    assert spice._bad_line("Error: no such vector v(out)")
    assert not spice._bad_line("ngspice 12 -> meas tran failed_guess find v(out) at=1u")


def _step(tau_rise=10e-9, tau_decay=7e-6, height=0.05, start=300e-9, stop=40e-6, count=40001):
    time = np.linspace(0, stop, count)
    t = np.clip(time - start, 0, None)
    value = 0.9 + height * (1 - np.exp(-t / tau_rise)) * np.exp(-t / tau_decay)
    return time, value


def test_rise_time_of_a_known_step():
    time, value = _step()
    height, rise = signals.rise_time(time, value, 300e-9)
    # a first-order rise takes ln 9 time constants from 10 to 90%
    # the 7 us decay takes about 1% by the top of the step
    assert height == pytest.approx(0.0495, rel=0.01)
    assert rise == pytest.approx(10e-9 * math.log(9), rel=0.05)


def test_rise_time_of_a_falling_step_is_negative_height():
    time, value = _step(height=-0.07)
    height, rise = signals.rise_time(time, value, 300e-9)
    assert height == pytest.approx(-0.0693, rel=0.01)
    assert rise == pytest.approx(10e-9 * math.log(9), rel=0.05)


def test_decay_time_of_a_known_step():
    time, value = _step(tau_decay=5e-6)
    assert signals.decay_time(time, value, 300e-9) == pytest.approx(5e-6, rel=0.03)


def test_decay_time_fails_on_a_short_record():
    time, value = _step(tau_decay=5e-6, stop=3e-6, count=3001)
    with pytest.raises(signals.MeasurementError):
        signals.decay_time(time, value, 300e-9)


def test_undershoot_of_a_known_pulse():
    time = np.linspace(0, 200e-6, 200001)
    t = np.clip(time - 1e-6, 0, None)
    # a pulse, then an undershoot of up to 5% with a 20 us time constant
    value = 0.4 + 0.3 * (t / 90e-9) * np.exp(1 - t / 90e-9) - 0.015 * (1 - np.exp(-t / 1e-6)) * np.exp(-t / 20e-6)
    depth, recovery = signals.undershoot(time, value, 1e-6, 0.4, 0.3)
    # (1 - exp(-t/1us)) exp(-t/20us) peaks at t = ln 21 us, at 0.818
    assert depth == pytest.approx(0.05 * 0.818, rel=0.02)
    # under 1% once 0.015 exp(-t/20us) < 0.003
    assert recovery == pytest.approx(20e-6 * math.log(5), rel=0.05)


def test_undershoot_fails_before_recovery_and_without_a_peak():
    time = np.linspace(0, 20e-6, 20001)
    value = 0.4 - 0.02 * (time > 2e-6)
    with pytest.raises(signals.MeasurementError):
        signals.undershoot(time, value, 1e-6, 0.4, 0.3)
    with pytest.raises(signals.MeasurementError):
        signals.undershoot(time, value, 1e-6, 0.4, 0.0)
