"""Long records on the behavioural model alone: linearity in fine steps, and gain against hit rate.

The model card comes from the model bench's last run (make model-records
runs it at tt first).  Each polarity's linearity is the deviation of its
peaks from their best-fit line, and the gain shift at a rate is the peak of
the last charge of a train, above the quiet baseline, against the peak of the
first.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from kohstrip_meas import model, signals, spice  # noqa: E402

CODE = 8
EDGE = 100e-9
WINDOW = 700e-9
CHARGES = np.round(np.arange(0.5, 15.0 + 1e-9, 0.1), 1) * 1e-15
RATE_CHARGE = 10e-15
RATES = (1e3, 10e3, 50e3, 100e3, 200e3, 300e3, 400e3, 500e3)
# ten Krummenacher time constants and more, so the train reaches its steady state
SETTLE = 150e-6
LABELS = {0: "electrons", 1: "holes"}


def linearity(card, vdd, work):
    channels = [(pol, charge) for pol in (0, 1) for charge in CHARGES]
    data = os.path.join(work, "linearity.txt")
    spice.run(model.channels_deck(card, vdd, CODE, channels, EDGE, EDGE + WINDOW, data), work, "linearity")
    names = [f"out{index}" for index in range(len(channels))]
    columns = spice.table(data, names)
    for pol in (0, 1):
        peaks = [signals.pulse_peak(columns["scale"], columns[name], EDGE + 1e-9, stop=EDGE + WINDOW - 20e-9)[0] for name, (which, _) in zip(names, channels) if which == pol]
        error = signals.linearity_error_pct_fs(CHARGES * 1e15, peaks)
        slope, _ = signals.line_fit(CHARGES * 1e15, peaks)
        print(f"linearity {LABELS[pol]}: {len(peaks)} charges from 0.5 to 15 fC, {slope * 1e3:.3f} mV/fC, {error:.4f} % FS")


def rate(card, vdd, work, frequency):
    period = 1.0 / frequency
    count = max(5, int(np.ceil(SETTLE / period)))
    last = EDGE + count * period
    stop = last + WINDOW
    data = os.path.join(work, f"rate_{frequency:g}.txt")
    # a coarser step at low rates, where the quiet gaps are long
    step = 1e-9 if period < 20e-6 else 4e-9
    spice.run(model.channels_deck(card, vdd, CODE, [(0, RATE_CHARGE), (1, RATE_CHARGE)], EDGE, stop, data, period=period, step=step), work, f"rate_{frequency:g}")
    columns = spice.table(data, ["out0", "out1"])
    time = columns["scale"]
    results = []
    for pol in (0, 1):
        value = columns[f"out{pol}"]
        rest = float(np.mean(value[time < EDGE]))
        first, _ = signals.pulse_peak(time, value, EDGE + 1e-9, baseline=rest, stop=EDGE + WINDOW - 20e-9)
        final, _ = signals.pulse_peak(time, value, last + 1e-9, baseline=rest, stop=stop - 20e-9)
        before = float(np.interp(last, time, value)) - rest
        results.append((100 * (final / first - 1), before * 1e3))
    shift = ", ".join(f"{LABELS[pol]} {results[pol][0]:+.3f}% (baseline {results[pol][1]:+.2f} mV)" for pol in (0, 1))
    print(f"rate {frequency / 1e3:g} kHz, {count + 1} charges of {RATE_CHARGE * 1e15:g} fC: gain shift {shift}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--card", required=True, help="model card written by the model bench")
    parser.add_argument("--out", required=True)
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    with open(args.card) as handle:
        card = handle.read().strip()
    if not card.startswith(".model kohstrip_model kohstrip "):
        raise spice.SimulationError(f"{args.card} holds no kohstrip model card")
    work = os.path.abspath(args.out)
    print(card)
    linearity(card, args.vdd, work)
    for frequency in RATES:
        rate(card, args.vdd, work, frequency)
    return 0


if __name__ == "__main__":
    sys.exit(main())
