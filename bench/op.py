"""Saturation margin of every MOSFET of the channel, at rest and at full scale of both polarities.

Full scale is a test charge that moves csa_out by 70 mV at trim code 0,
read where the shaper output peaks.  Switches and logic are listed with the
reason and get their on-resistance instead.  The table needs the devices'
names, so the core is always its schematic here, loaded by the extracted
wiring on in and csa_out.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from kohstrip_meas import netlist, oppoint, procedures, spice  # noqa: E402

# 70 mV on the 225.5 fF of trim code 0
FULL_SCALE = 16e-15
READ_AFTER = 90e-9
BATCH = 40

EXEMPT = {
    "*.xirst*": "logic buffer",
    "*.xiinj*": "logic buffer",
    "*.xit[0-9]*": "logic buffer",
    "*.xsel*": "logic gate",
    "*.xisel*": "logic buffer",
    "*.xcsa.xsf0*": "Cf switch",
    "*.xcsa.xst[0-9]*": "Cf switch",
    "*.xcsa.xsrst*": "reset switch",
    "*.xcsa.xsinj*": "injection switch",
    "*.xkrum.xif*": "logic buffer",
    "*.xkrum.xilk*": "logic buffer",
    "*.xkrum.xsa1": "ifb switch",
    "*.xkrum.xst1": "ifb switch",
    "*.xkrum.xsc1": "ifb switch",
    "*.xkrum.xpt1_*": "tail units that ifb1 switches on, off at ifb 01",
    "*.xkrum.xpc1_*": "replica tail units that ifb1 switches on, off at ifb 01",
    "*.xkrum.xpp": "booster fold diode, a few pA while its booster is idle",
    "*.xkrum.xshold*": "integrator hold switch",
    "*.xkrum.xspark*": "integrator park switch",
    "*.xkrum.xbdup": "booster delay switch",
    "*.xkrum.xbddn*": "booster delay pull-down, at vss while idle",
    "*.xkrum.xth[lh]_*": "booster threshold sink, at vss while its booster is idle",
    "*.xkrum.xbloff": "booster off switch",
    "*.xkrum.xbhoff": "booster off switch",
    "*.xkrum.xsinn": "leakage enable switch",
    "*.xkrum.xsinp": "leakage enable switch",
    "*.xkrum.xsyoff": "leakage enable switch",
    "*.xkrum.xsoutn": "leakage enable switch",
    "*.xkrum.xsoutp": "leakage enable switch",
    "*.xkrum.xsxoff": "leakage enable switch",
    "*.xshaper.xi*": "logic buffer",
    "*.xshaper.*.xs[0-9]u*": "tpk switch",
    "*.xshaper.*.xt[0-9]u*": "tpk switch",
    "*.xshaper.xpol.xs[abcd][np]": "polarity select switch, at a gate",
    "*.xbias.xcgm.xmsp[0-9]": "start-up pull-up, a weak stack held in triode",
    "*.xbias.xcgm.xmsn": "start-up sense, pulls its node to vss while the reference runs",
    "*.xcomp.xi[0-9]*": "logic gate",
    "*.xcomp.xg[0-9]*": "logic gate",
    "*.xcomp.xs[ab]": "hysteresis steering switch",
    "*.xcomp.xmh2": "lower half of a stacked long current source",
    "*.xcomp.xm7": "output stage at a logic level",
    "*.xcomp.xm8": "output stage at a logic level",
    "*.xcomp.xm9": "output stage at a logic level",
    "*.xcomp.xm10": "output stage at a logic level",
}


CORE_SCHEMATIC = ("kohstrip_core", "kohstrip_csa", "kohstrip_krum")


def with_core_schematic(corner):
    """The corner with the core as its schematic, so that the table names its devices.

    Where signoff hands over the extracted core, its wiring on in and csa_out
    goes onto the schematic as three capacitors, because the full-scale swing
    at out depends on the load on csa_out.  A schematic core carries no wiring.
    """
    with open(corner.netlist) as handle:
        cells = handle.read()
    loads = None
    if netlist.has_block(cells, "kohstrip_core"):
        handed = netlist.subckt(cells, "kohstrip_core")
        # a schematic run (the crossings) hands over the core without wiring
        if netlist.is_extracted(handed):
            loads = netlist.wire_loads(handed, "in", "csa_out")
        else:
            print("core as its schematic: the netlist carries no extracted wiring")
        cells = netlist.without(cells, "kohstrip_core")
    schematic = ""
    for block in CORE_SCHEMATIC:
        with open(os.path.join(spice.ROOT, "spice", f"{block}.spice")) as handle:
            schematic += "\n" + handle.read()
    if loads is not None:
        wiring = f"cwire_in in vss {loads[0]:.4g}\ncwire_out csa_out vss {loads[1]:.4g}\ncwire_in_out in csa_out {loads[2]:.4g}\n"
        schematic = schematic.replace(".ends kohstrip_core\n", wiring + ".ends kohstrip_core\n", 1)
        if wiring not in schematic:
            raise spice.SimulationError("the core's schematic has no '.ends kohstrip_core' line")
        print(f"core wiring from the extracted netlist: in {loads[0] * 1e15:.1f} fF, csa_out {loads[1] * 1e15:.1f} fF, between {loads[2] * 1e15:.1f} fF")
    cells += schematic
    path = os.path.join(corner.directory, "cells_with_core.spice")
    with open(path, "w") as handle:
        handle.write(cells)
    environ = dict(os.environ, SIGNOFF_NETLIST=path)
    return spice.Corner(environ), cells


def main():
    corner, cells = with_core_schematic(spice.Corner())
    with open(os.path.join(spice.ROOT, "spice", "kohstrip.spice")) as handle:
        cells += "\n" + handle.read()
    worst_of_all = None
    with procedures.PulseBench(corner, corner.directory, "op") as bench:
        top = next(line for line in bench.channel.netlist().splitlines() if line.startswith("xdut "))
        devices = oppoint.fets(cells, top)
        prints = oppoint.print_commands(devices)
        states = (
            ("rest", dict(charge=0.0, pol=0), ["op"]),
            ("electrons", dict(charge=FULL_SCALE, pol=0), [f"tran 1n {procedures.EDGE_AT + READ_AFTER:g} 0 1n"]),
            ("holes", dict(charge=FULL_SCALE, pol=1), [f"tran 1n {procedures.EDGE_AT + READ_AFTER:g} 0 1n"]),
        )
        for label, settings, analysis in states:
            bench.configure(trim=0, tpk=2, window=False, **settings)
            # in batches, because ngspice blocks on a full output pipe while the bench is still writing
            output = bench.stepped(*analysis)
            for start in range(0, len(prints), BATCH):
                output += bench.session.command(*prints[start : start + BATCH])
            bench.session.command("destroy all")
            rows = oppoint.classify(oppoint.parse(output, devices), EXEMPT)
            print(oppoint.format_table(rows, f"{corner.name} {label}"))
            print()
            worst = oppoint.worst(rows)
            print(f"worst at {label}: {worst['name']} {worst['margin'] * 1e3:.1f} mV")
            if worst_of_all is None or worst["margin"] < worst_of_all["margin"]:
                worst_of_all = worst
    print(f"margin_mv = {worst_of_all['margin'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
