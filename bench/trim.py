"""Trim at 27 C and 1.8 V, then gains at the corner with the code held.

The corner's process, passives and mismatch sample apply throughout.  tpk is
selected first, V0 is taken as 2 V5 - V10 from the half-fire thresholds of
5 fC and 10 fC at code 8, as in production, and vth is set 300 mV less half a
gain step above it.  The search follows the trim logic's rule (set each bit
from the MSB, keep it where the comparator fires) with one strobed charge a
decision, each from the settled operating point, so a transient without
device noise gives the same code as the logic's votes.  The logic itself runs
on the transistors in the channel bench.  The search runs once with electrons
and once with holes, and each code found is held for the gains of both
polarities.  A mismatch sample runs the electron search only, since its row
asks for the trimmed gain of both polarities and the hole search is judged at
the corners.

After the electron search, 1 and 30 pF strips are trimmed with the same tpk
and vth, and their gains of both polarities at the corner are the strip row's
figures.  The gain at code 8 and the code found are printed for 1, 10 and
30 pF, and the CSA's step per fC, its 10 to 90% rise time and its
Krummenacher decay at the corner.
"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from kohstrip_meas import procedures, signals, spice  # noqa: E402

CHARGE = 10e-15
STRIPS = (1e-12, 10e-12, 30e-12)
ROW_STRIPS = (1e-12, 30e-12)
LABELS = {0: "electrons", 1: "holes"}


def strips(bench, tpk, vth, wafer, code):
    """Code 8 gain and code found at 27 C and 1.8 V on each strip, then the row's gains at the corner."""
    for cdet in STRIPS:
        name = f"{cdet * 1e12:g}p"
        size = f"{cdet * 1e12:g} pF"
        peak, _ = bench.pulse(f"strip_{name}", charge=CHARGE, pol=0, trim=8, tpk=tpk, temp=wafer["temp"], vdd=wafer["vdd"], cdet=cdet)
        # the bench's own strip was trimmed by the electron search
        found = code if math.isclose(cdet, bench.cdet) else signals.sar_code(lambda trial: bench.decide(vth, trim=trial, cdet=cdet, **wafer))
        print(f"strip {size}: {peak * 1e3 / (CHARGE * 1e15):.3f} mV/fC at code 8, trims to code {found}")
        if not any(math.isclose(cdet, strip) for strip in ROW_STRIPS):
            continue
        for pol in (0, 1):
            peak, peaking = bench.pulse(f"strip_{name}_{LABELS[pol]}", charge=CHARGE, pol=pol, trim=found, tpk=tpk, cdet=cdet)
            print(f"  {size}, {LABELS[pol]} at code {found}: peak {peak * 1e3:.2f} mV at {peaking * 1e9:.1f} ns")
            print(f"strip_gain_mv_fc = {peak * 1e3 / (CHARGE * 1e15):.4f}")
            if pol == 0 and math.isclose(cdet, max(STRIPS)):
                print(f"peaking_30p_ns = {peaking * 1e9:.3f}")
    bench.configure(cdet=bench.cdet)


def main():
    corner = spice.Corner()
    with procedures.PulseBench(corner, corner.directory, "trim") as bench:
        tpk = bench.select_tpk()
        print(f"tpk_code = {tpk}")
        raw, _ = bench.pulse("raw", charge=CHARGE, trim=8, tpk=tpk)
        print(f"raw_gain_mv_fc = {raw * 1e3 / (CHARGE * 1e15):.4f}")
        searches = (0,) if corner.mismatch else (0, 1)
        offsets = None
        for search in searches:
            baseline, v0, offsets = bench.v0_from_pulses(tpk, pol=search, offsets=offsets)
            vth = v0 + procedures.TRIM_VOLTS_ABOVE_V0
            print(f"search with {LABELS[search]}: baseline {baseline:.4f} V, V0 {v0:.4f} V, vth {vth:.4f} V")
            wafer = dict(tpk=tpk, pol=search, charge=CHARGE, temp=procedures.WAFER_TEMP, vdd=procedures.WAFER_VDD)
            code = signals.sar_code(lambda trial: bench.decide(vth, trim=trial, **wafer))
            print(f"search with {LABELS[search]}: code {code}")
            for pol in (0, 1):
                peak, peaking = bench.pulse(f"{LABELS[search]}_{LABELS[pol]}", charge=CHARGE, pol=pol, trim=code, tpk=tpk)
                print(f"  {LABELS[pol]} at code {code}: peak {peak * 1e3:.2f} mV at {peaking * 1e9:.1f} ns")
                print(f"gain_mv_fc = {peak * 1e3 / (CHARGE * 1e15):.4f}")
            if search == 0:
                sensor, _ = bench.pulse("sensor", charge=CHARGE, pol=0, trim=code, tpk=tpk, sensor=True)
                print(f"sensor_gain_mv_fc = {sensor * 1e3 / (CHARGE * 1e15):.4f}")
                if corner.mismatch:
                    print("mismatch sample: strips and CSA step not run")
                    continue
                strips(bench, tpk, vth, wafer, code)
                step, rise, decay = bench.csa_step("csa_step", charge=CHARGE, pol=0, trim=code, tpk=tpk)
                print(f"CSA at code {code}: step {step * 1e3 / (CHARGE * 1e15):.4f} mV/fC, rise {rise * 1e9:.2f} ns, decay {decay * 1e6:.2f} us")
                print(f"csa_step_mv_fc = {abs(step) * 1e3 / (CHARGE * 1e15):.4f}")
                print(f"csa_rise_ns = {rise * 1e9:.3f}")
                print(f"krum_decay_us = {decay * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
