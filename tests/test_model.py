import math

import numpy as np
import pytest

from kohstrip_meas import model
from kohstrip_meas.signals import MeasurementError

START = 100e-9


def csa_record(height=0.04, tau_k=8e-6, tau_rise=6e-9, stop=3.1e-6, step=0.5e-9):
    time = np.arange(0, stop, step)
    after = np.clip(time - START, 0, None)
    value = 0.95 + height * (np.exp(-after / tau_k) - np.exp(-after / tau_rise))
    return time, value


def shaped(time, tau, gain, height):
    """Ideal step of height through the CR-RC2 of tau and gain."""
    x = np.clip((time - START) / tau, 0, None)
    return 0.4 + gain * height * x**2 * np.exp(-x) / 2


def test_decay_constant_of_known_step():
    time, value = csa_record()
    assert model.decay_constant(time, value, START, 3e-6) == pytest.approx(8e-6, rel=5e-3)


def test_decay_constant_of_negative_step():
    time, value = csa_record(height=-0.04, tau_k=4e-6)
    assert model.decay_constant(time, value, START, 3e-6) == pytest.approx(4e-6, rel=5e-3)


def test_decay_constant_rejects_growth_and_short_records():
    time, value = csa_record(tau_k=-8e-6)
    with pytest.raises(MeasurementError):
        model.decay_constant(time, value, START, 3e-6)
    time, value = csa_record(stop=1e-6)
    with pytest.raises(MeasurementError):
        model.decay_constant(time, value, START, 3e-6)


@pytest.mark.parametrize("time, value", [([], []), ([0, 1e-7, 2e-7], [0, 1]), ([0, 2e-7, 1e-7, 3e-7], [0, 0, 1, 1]), ([0, 1e-7, 2e-7, 3e-7], [0, float("nan"), 1, 1])])
def test_decay_constant_rejects_garbled_input(time, value):
    with pytest.raises(MeasurementError):
        model.decay_constant(time, value, 0.5e-7, 2e-7)


def test_cr_rc2_matches_closed_form():
    step, tau = 0.5e-9, 45e-9
    time = np.arange(0, 700e-9, step)
    signal = np.where(time >= START, 1.0, 0.0)
    response = model.cr_rc2(signal, step, tau)
    x = np.clip((time - START) / tau, 0, None)
    assert np.max(np.abs(response - x**2 * np.exp(-x) / 2)) < 2e-3
    assert np.max(response) == pytest.approx(2 * math.exp(-2), rel=1e-3)


def test_shaper_fit_known_shaper():
    time = np.arange(0, 800e-9, 0.5e-9)
    csa = 0.95 + np.where(time >= START, 0.04, 0.0)
    out = shaped(time, 45e-9, 25.0, 0.04)
    tau, gain = model.shaper_fit(time, csa, out, START, 780e-9)
    assert tau == pytest.approx(45e-9, rel=5e-3)
    assert gain == pytest.approx(25.0, rel=5e-3)


def test_shaper_fit_sign():
    time = np.arange(0, 800e-9, 0.5e-9)
    csa = 0.95 - np.where(time >= START, 0.04, 0.0)
    out = shaped(time, 45e-9, 25.0, 0.04)
    tau, gain = model.shaper_fit(time, csa, out, START, 780e-9, sign=-1)
    assert gain == pytest.approx(25.0, rel=5e-3)
    with pytest.raises(MeasurementError):
        model.shaper_fit(time, csa, out, START, 780e-9)


def test_shaper_fit_rejects_garbled_input():
    time = np.arange(0, 800e-9, 0.5e-9)
    csa = 0.95 + np.where(time >= START, 0.04, 0.0)
    with pytest.raises(MeasurementError):
        model.shaper_fit(time, csa, np.full_like(time, 0.4), START, 780e-9)
    with pytest.raises(MeasurementError):
        model.shaper_fit(time, csa, shaped(time, 45e-9, 25.0, 0.04)[:-1], START, 780e-9)


def test_feedback_line_and_open_loop_gain():
    base, unit = model.feedback_line([0, 15], [228e-15, 268.5e-15])
    assert base == pytest.approx(228e-15)
    assert unit == pytest.approx(2.7e-15)
    assert model.open_loop_gain([10e-12, 30e-12], [228e-15, 230e-15]) == pytest.approx(1e4)
    with pytest.raises(MeasurementError):
        model.feedback_line([0, 15], [268e-15, 228e-15])
    with pytest.raises(MeasurementError):
        model.open_loop_gain([10e-12, 30e-12], [230e-15, 228e-15])
    with pytest.raises(MeasurementError):
        model.open_loop_gain([10e-12], [228e-15])


def test_peak_error_is_the_worse_polarity():
    assert model.peak_error_pct([0.303, 0.294], [0.300, 0.300]) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        model.peak_error_pct([0.3, -0.3], [0.3, 0.3])
    with pytest.raises(MeasurementError):
        model.peak_error_pct([0.3], [])


def test_model_card_needs_every_parameter():
    values = {key: 1.0 for key in model.PARAMETERS}
    assert model.model_card("m", **values).startswith(".model m kohstrip cf0=1 ")
    del values["tau"]
    with pytest.raises(MeasurementError):
        model.model_card("m", **values)
    values["tau"] = float("nan")
    with pytest.raises(MeasurementError):
        model.model_card("m", **values)


def test_channels_deck_lists_every_channel():
    deck = model.channels_deck(".model kohstrip_model kohstrip", 1.8, 8, [(0, 10e-15), (1, 5e-15)], 100e-9, 800e-9, "out.txt")
    assert "qsens=-1e-14" in deck and "qsens=5e-15" in deck
    assert "nmodel1 in1 out1 trim3 trim2 trim1 trim0 pol1 vdd 0 kohstrip_model" in deck
    assert "vtrim3 trim3 0 dc 1.8" in deck and "vtrim2 trim2 0 dc 0" in deck
    assert "wrdata out.txt v(out0) v(out1)" in deck


@pytest.mark.parametrize("charges", [[], [(2, 10e-15)], [(0, -10e-15)]])
def test_channels_deck_rejects_bad_channels(charges):
    with pytest.raises(MeasurementError):
        model.channels_deck(".model kohstrip_model kohstrip", 1.8, 8, charges, 100e-9, 800e-9, "out.txt")
