"""Peaks, straight-line fits, noise integrals and code searches."""

import math

import numpy as np

ELECTRON = 1.602176634e-19


class MeasurementError(ValueError):
    pass


class BracketError(MeasurementError):
    """The threshold lies outside the bracket searched."""


def _arrays(*columns, minimum=2):
    arrays = []
    for column in columns:
        array = np.asarray(column, dtype=float)
        if array.ndim != 1:
            raise MeasurementError("expected one-dimensional data")
        arrays.append(array)
    length = len(arrays[0])
    if any(len(a) != length for a in arrays):
        raise MeasurementError("columns differ in length")
    if length < minimum:
        raise MeasurementError(f"need at least {minimum} points, got {length}")
    if any(not np.all(np.isfinite(a)) for a in arrays):
        raise MeasurementError("data hold a value that is not finite")
    return arrays


def pulse_peak(time, value, start, baseline=None, stop=None):
    """Peak above the baseline after start, and the time from start to it.

    The baseline is the mean before start unless given.  The peak is refined by
    a parabola through the three samples around the largest one.
    """
    time, value = _arrays(time, value, minimum=3)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if baseline is None:
        before = value[time < start]
        if len(before) == 0:
            raise MeasurementError("no samples before the pulse for the baseline")
        baseline = float(np.mean(before))
    after = (time >= start) if stop is None else (time >= start) & (time <= stop)
    index = np.flatnonzero(after)
    if len(index) < 3:
        raise MeasurementError("too few samples after the pulse start")
    top = index[np.argmax(value[index])]
    if top in (index[0], index[-1]):
        raise MeasurementError("the largest sample lies at the edge of the window, so no peak was found")
    t0, t1, t2 = time[top - 1 : top + 2]
    v0, v1, v2 = value[top - 1 : top + 2]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    c = v1 - a * t1 * t1 - b * t1
    if a < 0:
        t_peak = -b / (2 * a)
        v_peak = c - b * b / (4 * a)
    else:
        t_peak, v_peak = t1, v1
    height = v_peak - baseline
    if height <= 0:
        raise MeasurementError("the pulse does not rise above its baseline")
    return height, t_peak - start


def line_fit(x, y):
    """Least-squares straight line, as (slope, intercept)."""
    x, y = _arrays(x, y)
    if np.ptp(x) == 0:
        raise MeasurementError("all x values are equal")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def linearity_error_pct_fs(charge, peak):
    """Largest deviation of the peaks from their best-fit line, in % of the fitted full scale."""
    charge, peak = _arrays(charge, peak, minimum=3)
    slope, intercept = line_fit(charge, peak)
    full_scale = slope * charge.max() + intercept
    if full_scale <= 0:
        raise MeasurementError("the fitted full scale is not positive")
    deviation = peak - (slope * charge + intercept)
    return float(100 * np.max(np.abs(deviation)) / full_scale)


def noise_rms(frequency, density):
    """rms value of a noise density in V/sqrt(Hz), integrated over the given band."""
    frequency, density = _arrays(frequency, density)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not strictly increasing")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    power = density**2
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def enc_electrons(noise_volts, peak_volts, charge_coulomb):
    """Equivalent noise charge, from output noise and the peak of a known charge."""
    if not (noise_volts > 0 and peak_volts > 0 and abs(charge_coulomb) > 0):
        raise MeasurementError("noise and peak must be positive and the charge not zero")
    return noise_volts / (peak_volts / abs(charge_coulomb)) / ELECTRON


def nearest_code(results, target):
    """Code whose figure lies nearest target; on a tie the lower code."""
    if not results:
        raise MeasurementError("no codes to choose from")
    for code, figure in results.items():
        if figure is None or not math.isfinite(figure):
            raise MeasurementError(f"code {code} has no figure")
    return min(sorted(results), key=lambda code: abs(results[code] - target))


def worst(values, limit_side):
    """Worst of several figures against a one-sided limit ('max' or 'min')."""
    values = list(values)
    if not values:
        raise MeasurementError("no figures to judge")
    if any(v is None or not math.isfinite(v) for v in values):
        raise MeasurementError("a figure is missing")
    if limit_side == "max":
        return max(values)
    if limit_side == "min":
        return min(values)
    raise MeasurementError(f"unknown limit side {limit_side!r}")


def sar_code(decide, bits=4):
    """Largest code whose decision passes, searched from the MSB down.

    decide(code) is true where the pulse still crosses the threshold, which
    holds for every code up to the answer and for none above it.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if decide(trial):
            code = trial
    return code


def low_intervals(time, value, threshold):
    """(start, stop) of every stretch where value lies below threshold, by linear crossing."""
    time, value = _arrays(time, value)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    below = value < threshold
    intervals = []
    start = time[0] if below[0] else None
    for index in np.flatnonzero(below[1:] != below[:-1]):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        if below[index + 1]:
            start = crossing
        else:
            intervals.append((start, crossing))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


def fired(time, value, start, stop, threshold):
    """True where value rises above threshold anywhere from start to stop."""
    time, value = _arrays(time, value)
    if stop <= start:
        raise MeasurementError("the window is empty")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError("no samples inside the window")
    return bool(np.max(value[inside]) > threshold)


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injections at one break.

    voltage_ratio is -v(driving side)/v(load side) with a series source, and
    current_ratio is -i(from the driving side)/i(into the load side) with a
    shunt source; both as complex arrays over frequency.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.ndim != 1 or len(tv) < 2:
        raise MeasurementError("injection results differ in length or are too short")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasurementError("an injection result is not finite")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop_gain):
    """Phase margin and unity-gain frequency of a return ratio.

    Every frequency where the loop gain falls through 1 is a crossing, and the
    margin there is 180 degrees less the magnitude of the phase, wrapped to
    plus or minus 180.  The worst crossing is returned, so a loop that another
    loop shunts at low frequency (a band-pass return ratio) is judged where it
    falls through 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or frequency.ndim != 1 or len(frequency) < 3:
        raise MeasurementError("frequency and loop gain differ in length or are too short")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(loop_gain)):
        raise MeasurementError("frequency is not increasing or the loop gain is not finite")
    magnitude = np.abs(loop_gain)
    if magnitude[-1] >= 1:
        raise MeasurementError("the loop gain is still above 1 at the highest frequency")
    falls = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if len(falls) == 0:
        raise MeasurementError("the loop gain never falls through 1")
    crossings = []
    for index in falls:
        x0, x1 = np.log10(frequency[index]), np.log10(frequency[index + 1])
        y0, y1 = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
        share = y0 / (y0 - y1)
        turn = np.angle(loop_gain[index + 1] / loop_gain[index])
        phase = np.angle(loop_gain[index]) + share * turn
        wrapped = np.degrees(np.angle(np.exp(1j * phase)))
        crossings.append((180 - abs(wrapped), 10 ** (x0 + share * (x1 - x0))))
    margin, unity = min(crossings)
    return float(margin), float(unity)


def half_fire_threshold(fires, low, high, tolerance):
    """Threshold at which a pulse stops firing the comparator, by bisection.

    fires(vth) must be true at low and false at high; without device noise the
    half-fire point of a run of strobes is this edge.  An end of the bracket is
    asked only where no decision inside it went that way.
    """
    if not high > low or not tolerance > 0:
        raise MeasurementError("the bracket is empty or the tolerance is not positive")

    def ask(vth):
        answer = fires(vth)
        if not isinstance(answer, bool):
            raise MeasurementError(f"the decision at {vth} is {answer!r}, not a boolean")
        return answer

    bottom, top = low, high
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if ask(middle):
            low = middle
        else:
            high = middle
    if low == bottom and not ask(bottom):
        raise BracketError(f"the pulse does not fire at the low end {bottom}")
    if high == top and ask(top):
        raise BracketError(f"the pulse still fires at the high end {top}")
    return 0.5 * (low + high)


def v0_from_pulses(v_half, v_full):
    """Idle level from the half-fire thresholds of a charge and of twice that charge."""
    for value in (v_half, v_full):
        if value is None or not math.isfinite(value):
            raise MeasurementError("a half-fire threshold is missing")
    if not v_full > v_half:
        raise MeasurementError("the larger charge must fire to a higher threshold")
    return 2 * v_half - v_full


def _step_direction(time, value, start):
    """Baseline before start, and the sign and index of the largest excursion after it."""
    time, value = _arrays(time, value, minimum=3)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    before = value[time < start]
    if len(before) == 0:
        raise MeasurementError("no samples before the step for the baseline")
    baseline = float(np.mean(before))
    after = np.flatnonzero(time >= start)
    if len(after) < 3:
        raise MeasurementError("too few samples after the step")
    excursion = value[after] - baseline
    top = after[np.argmax(np.abs(excursion))]
    sign = 1.0 if value[top] >= baseline else -1.0
    if value[top] == baseline:
        raise MeasurementError("the signal does not move after the step")
    return time, value, baseline, sign, top


def _first_crossing(time, level, start_index, stop_index):
    """Time where level (baseline-relative, rising) first reaches a fraction, by interpolation."""
    for index in range(start_index, stop_index):
        if level[index] <= 0 < level[index + 1] or level[index] == 0:
            if level[index] == 0:
                return float(time[index])
            return float(time[index] + (time[index + 1] - time[index]) * (-level[index]) / (level[index + 1] - level[index]))
    raise MeasurementError("the level is never crossed")


def rise_time(time, value, start, low=0.1, high=0.9):
    """Step height, signed, and its low to high rise time, the top being the largest excursion."""
    time, value, baseline, sign, top = _step_direction(time, value, start)
    height = (value[top] - baseline) * sign
    first = int(np.flatnonzero(time >= start)[0])
    relative = (value - baseline) * sign / height
    t_low = _first_crossing(time, relative - low, first, top)
    t_high = _first_crossing(time, relative - high, first, top)
    return float(sign * height), t_high - t_low


def decay_time(time, value, start):
    """Time from the largest excursion after start until it has fallen to 1/e of itself."""
    time, value, baseline, sign, top = _step_direction(time, value, start)
    height = (value[top] - baseline) * sign
    relative = (value - baseline) * sign / height
    below = np.flatnonzero(relative[top:] <= math.exp(-1))
    if len(below) == 0:
        raise MeasurementError("the record ends before the step has decayed to 1/e")
    index = top + int(below[0])
    t_cross = time[index - 1] + (time[index] - time[index - 1]) * (relative[index - 1] - math.exp(-1)) / (relative[index - 1] - relative[index])
    return float(t_cross - time[top])


def undershoot(time, value, start, baseline, peak, fraction=0.01):
    """Depth of the undershoot after a positive pulse, as a fraction of its peak, and the time
    from start until the output stays within fraction of the peak below the baseline.

    The record must end inside that band, or the recovery is not seen.
    """
    time, value = _arrays(time, value, minimum=3)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if not peak > 0:
        raise MeasurementError("the peak must be positive")
    after = time >= start
    if np.count_nonzero(after) < 3:
        raise MeasurementError("too few samples after the pulse")
    top = np.flatnonzero(after)[np.argmax(value[after])]
    below = (baseline - value[top:]) / peak
    depth = max(0.0, float(np.max(below)))
    if below[-1] > fraction:
        raise MeasurementError("the record ends before the undershoot recovers")
    outside = np.flatnonzero(below > fraction)
    if len(outside) == 0:
        return depth, 0.0
    last = top + int(outside[-1])
    return depth, float(time[last + 1] - start)
