"""Peaking time at 10 pF and 10 fC after tpk selection, and the undershoot after 15 fC."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from kohstrip_meas import procedures, spice  # noqa: E402


def main():
    corner = spice.Corner()
    with procedures.PulseBench(corner, corner.directory, "pulse") as bench:
        tpk = bench.select_tpk()
        print(f"tpk_code = {tpk}")
        peak, peaking = bench.pulse("10fc", tpk=tpk)
        large, _ = bench.pulse("15fc", tpk=tpk, charge=15e-15)
        depth, recovery = bench.undershoot("15fc_tail", large, tpk=tpk, charge=15e-15)
    print(f"undershoot after 15 fC: {depth * 100:.2f}% of the {large * 1e3:.1f} mV peak, under 1% after {recovery * 1e6:.1f} us")
    print(f"undershoot_pct = {depth * 100:.3f}")
    print(f"undershoot_recovery_us = {recovery * 1e6:.2f}")
    print(f"peak_mv = {peak * 1e3:.3f}")
    print(f"peaking_ns = {peaking * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
