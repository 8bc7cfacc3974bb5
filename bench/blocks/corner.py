"""Model includes of one process corner with its passives, for the block benches."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))

from kohstrip_meas import spice  # noqa: E402

if __name__ == "__main__":
    sys.stdout.write(spice.model_header(sys.argv[1]))
