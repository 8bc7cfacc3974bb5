"""Model includes of one process corner with its passives, for the block benches."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))

from kohstrip_meas import spice  # noqa: E402

if __name__ == "__main__":
    if len(sys.argv) not in (2, 4):
        sys.exit("usage: corner.py PROCESS [VDD TEMP]")
    settings = [float(value) for value in sys.argv[2:]]
    sys.stdout.write(spice.model_header(sys.argv[1], *settings))
