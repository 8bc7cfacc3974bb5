"""Parameters of the behavioural model from transistor records, and the model's own testbench."""

import math
import os

import numpy as np

from .signals import MeasurementError, _arrays, line_fit, pulse_peak
from .spice import ROOT

OSDI = os.path.join(ROOT, "build", "model", "kohstrip.osdi")
# samples of the resampled records that the shaper fit filters
SHAPER_SAMPLES = 2000


def _sorted_time(time, value):
    time, value = _arrays(time, value, minimum=3)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, value


def decay_constant(time, value, start, stop):
    """Time constant of the exponential that fits a step's return from its largest excursion to stop.

    The baseline is the mean before start.  The Krummenacher return starts
    slowly and speeds up, so the fit gives the mean rate over the window.
    """
    time, value = _sorted_time(time, value)
    before = value[time < start]
    if len(before) == 0:
        raise MeasurementError("no samples before the step for the baseline")
    if time[-1] < stop or not stop > start:
        raise MeasurementError("the record ends before the fit window does")
    level = value - float(np.mean(before))
    after = np.flatnonzero((time >= start) & (time <= stop))
    top = after[np.argmax(np.abs(level[after]))]
    window = np.arange(top, after[-1] + 1)
    if len(window) < 3:
        raise MeasurementError("too few samples between the step's top and the end of the fit window")
    sign = 1.0 if level[top] > 0 else -1.0
    if np.any(sign * level[window] <= 0):
        raise MeasurementError("the step crosses its baseline inside the fit window")
    slope, _ = line_fit(time[window], np.log(sign * level[window]))
    if not slope < 0:
        raise MeasurementError("the step does not decay")
    return -1.0 / slope


def first_order(signal, step, tau):
    """Low-pass response of time constant tau to a signal sampled every step, linear between samples."""
    decay = math.exp(-step / tau)
    ramp = 1.0 - tau * (1.0 - decay) / step
    out = np.empty_like(signal)
    level = out[0] = signal[0]
    for index in range(1, len(signal)):
        level = decay * level + (1.0 - decay) * signal[index - 1] + ramp * (signal[index] - signal[index - 1])
        out[index] = level
    return out


def cr_rc2(signal, step, tau):
    """One CR and two RC sections of time constant tau, as the model's shaper."""
    high = signal - first_order(signal, step, tau)
    return first_order(first_order(high, step, tau), step, tau)


def shaper_fit(time, csa, out, start, stop, sign=1.0):
    """tau and gain G of the CR-RC2 whose response to the CSA record peaks at the same time and height as out.

    Both records are taken from their means before start, and sign is the
    polarity stage's sign for the record.  The peaking time grows with tau,
    so tau is found by bisection between a tenth of the peaking time and the
    peaking time itself.
    """
    time, csa = _sorted_time(time, csa)
    _, out = _sorted_time(time, out)
    if sign not in (1.0, -1.0, 1, -1):
        raise MeasurementError("the sign must be 1 or -1")
    peak, peaking = pulse_peak(time, out, start, stop=stop)
    before = time < start
    # the grid begins at rest before start, so that the filters see the whole step
    grid = np.linspace(start - (stop - start) / 10, stop, SHAPER_SAMPLES)
    step = grid[1] - grid[0]
    signal = sign * (np.interp(grid, time, csa) - float(np.mean(csa[before])))

    def response(tau):
        shaped = cr_rc2(signal, step, tau)
        try:
            return pulse_peak(grid, shaped, start, baseline=0.0)
        except MeasurementError as exc:
            raise MeasurementError(f"the CSA record gives no positive pulse at tau {tau:.3g} s: {exc}") from exc

    low, high = peaking / 10, peaking
    if response(low)[1] > peaking or response(high)[1] < peaking:
        raise MeasurementError("no tau in the bracket gives the measured peaking time")
    while high - low > 1e-4 * peaking:
        middle = 0.5 * (low + high)
        if response(middle)[1] < peaking:
            low = middle
        else:
            high = middle
    tau = 0.5 * (low + high)
    return tau, peak / response(tau)[0]


def feedback_line(codes, capacitances):
    """Cf at code 0 and one code step, from the effective feedback capacitance at two or more codes."""
    unit, base = line_fit(codes, capacitances)
    if not base > 0 or not unit > 0:
        raise MeasurementError("the feedback capacitance must be positive and rise with the code")
    return base, unit


def open_loop_gain(strips, capacitances):
    """A0 from the rise of Cf_eff with the strip capacitance, whose slope is 1 / A0."""
    slope, _ = line_fit(strips, capacitances)
    if not slope > 0:
        raise MeasurementError("Cf_eff does not rise with the strip capacitance")
    return 1.0 / slope


def peak_error_pct(model, transistor):
    """Worst |peak_model / peak_transistor - 1| over the pairs given, in percent."""
    model, transistor = _arrays(model, transistor, minimum=1)
    if np.any(transistor <= 0) or np.any(model <= 0):
        raise MeasurementError("every peak must be positive")
    return float(100 * np.max(np.abs(model / transistor - 1)))


PARAMETERS = ("cf0", "cf_unit", "a0", "cdet", "cin", "tau_k", "tau_rise", "vin", "ileak", "leak_slope", "tau", "g", "vbase")


def model_card(name, **values):
    missing = [key for key in PARAMETERS if key not in values]
    unknown = [key for key in values if key not in PARAMETERS]
    if missing or unknown:
        raise MeasurementError(f"model parameters missing {missing}, unknown {unknown}")
    bad = [key for key, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasurementError(f"model parameters not finite: {bad}")
    return f".model {name} kohstrip " + " ".join(f"{key}={values[key]:.9g}" for key in PARAMETERS)


def pulse_deck(card, vdd, trim, charge, edge, stop, data, cdet=10e-12, ileak=10e-9, osdi=OSDI):
    """Both polarities of one charge into two copies of the model, each on its own bench sensor."""
    return channels_deck(card, vdd, trim, [(0, charge), (1, charge)], edge, stop, data, cdet=cdet, ileak=ileak, osdi=osdi)


def channels_deck(card, vdd, trim, charges, edge, stop, data, period=None, step=0.5e-9, cdet=10e-12, ileak=10e-9, osdi=OSDI):
    """One copy of the model on its own bench sensor for each (pol, charge), all in one transient.

    The charge is electrons at pol 0 and holes at pol 1.  With a period, each
    sensor repeats its charge at that period from edge on.  wrdata writes
    v(out0), v(out1) and so on in the order given.
    """
    if not charges:
        raise MeasurementError("no charge to simulate")
    lines = [f"* kohstrip behavioural model, {len(charges)} channels", f".include {ROOT}/bench/sensor.spice", f"vvdd vdd 0 dc {vdd:g}", "vpol0 pol0 0 dc 0", f"vpol1 pol1 0 dc {vdd:g}"]
    lines += [f"vtrim{bit} trim{bit} 0 dc {vdd * ((trim >> bit) & 1):g}" for bit in range(4)]
    for index, (pol, charge) in enumerate(charges):
        if pol not in (0, 1) or not charge > 0:
            raise MeasurementError(f"channel {index}: pol {pol} and charge {charge} are not a polarity and a positive charge")
        signed = charge if pol else -charge
        if period is None:
            lines.append(f"xsensor{index} in{index} 0 kohstrip_sensor cdet={cdet:g} ileak={ileak:g} qsens={signed:g} tq={edge:g}")
        else:
            lines.append(f"xsensor{index} in{index} 0 kohstrip_sensor cdet={cdet:g} ileak={ileak:g} qsens=0 tq={edge:g}")
            lines.append(f"itrain{index} 0 in{index} pulse 0 {signed / 2e-9:g} {edge:g} 0.1n 0.1n 1.9n {period:g}")
        lines.append(f"nmodel{index} in{index} out{index} trim3 trim2 trim1 trim0 pol{pol} vdd 0 kohstrip_model")
    outputs = " ".join(f"v(out{index})" for index in range(len(charges)))
    lines += [card, ".control", f"pre_osdi {osdi}", f"save {outputs}", f"tran {step:g} {stop:g} 0 {step:g}", f"wrdata {data} {outputs}", ".endc", ".end", ""]
    return "\n".join(lines)
