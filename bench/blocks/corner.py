"""Model includes of one process corner with its passives, as the corners of signoff/kohstrip.toml pair them."""

import os
import sys

PASSIVES = {"tt": ("nom", "typical"), "ss": ("high", "high"), "ff": ("low", "low")}


def header(process, vdd=1.8, temp=27):
    if process not in PASSIVES:
        raise SystemExit(f"no corner {process}; one of " + ", ".join(PASSIVES))
    level, rescap = PASSIVES[process]
    combined = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.tech", "combined")
    lines = [f"* {process}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined}/continuous/parameters_fet_{process}.spice"]
    lines += [f".include {combined}/continuous/parameters_{part}_{level}.spice" for part in ("res", "cap")]
    lines += [f".include {combined}/continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {combined}/corners/{process}.spice", f".include {combined}/corners/{process}/specialized_cells.spice"]
    lines += [f".include {combined}/rescap/res_{rescap}__cap_{rescap}{suffix}.spice" for suffix in ("", "__lin")]
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(header(sys.argv[1]))
