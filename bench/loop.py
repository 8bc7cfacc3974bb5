"""CSA loop gain, broken at the input device's gates.

The loop is opened inside a copy of the netlist that signoff hands over, the
schematic or the extracted core, so the operating point and the loading on
both sides stay.  A series voltage and a shunt current are injected in two AC
runs, and the return ratio follows from Middlebrook's double injection.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from kohstrip_meas import loops, signals, spice  # noqa: E402


def main():
    corner = spice.Corner()
    cdet = os.environ.get("SIGNOFF_CDET", "10p")
    frequency, loop = loops.measure_csa(corner, corner.directory, "loop", cdet=cdet)
    margin, unity = signals.phase_margin(frequency, loop)
    print(f"cdet {cdet}: unity loop gain at {unity / 1e6:.2f} MHz")
    print(f"loop_gain_low_db = {loops.gain_db_at(frequency, loop, frequency[0]):.2f}")
    print(f"phase_margin_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
