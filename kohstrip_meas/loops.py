"""Loop gain of one feedback loop inside the whole channel, by double injection."""

import os

import numpy as np

from . import netlist, signals, spice
from .fixture import Channel

BAND = "dec 40 10 10g"


def measure(corner, work, name, parent, child, instance, cdet="10p"):
    """Return frequency and return ratio of the loop of child inside parent.

    The loop is broken where child's fb port meets its amplifier output.
    instance is the hierarchical path of parent in the channel, such as
    xdut.xshaper, where the probe sources sit.
    """
    with open(corner.netlist) as handle:
        cells = handle.read()
    top = _top()
    opened, amplifier = netlist.open_loop(cells, parent, child)
    top = netlist.replace_model(netlist.rename(top, "kohstrip", "kohstrip_open"), parent, f"{parent}_open")
    probe_node = _resolve(amplifier, opened, top, instance)
    return _inject(corner, work, name, opened + top, cdet, probe_node, instance)


def measure_csa(corner, work, name, cdet="10p"):
    """Return frequency and return ratio of the CSA loop, broken at the input device's gates.

    On the schematic the input device sits in kohstrip_csa inside kohstrip_core;
    on an extracted core every device sits in kohstrip_core itself.  The
    channel's other blocks come from their schematics where the netlist that
    signoff hands over lacks them, as it does for the drawn core alone.
    """
    with open(corner.netlist) as handle:
        cells = handle.read()
    extra = []
    for block in ("kohstrip_bias", "kohstrip_shaper", "kohstrip_comp"):
        if not netlist.has_block(cells, block):
            with open(os.path.join(spice.ROOT, "spice", f"{block}.spice")) as handle:
                extra += handle.read().splitlines()
    top = netlist.rename(_top(), "kohstrip", "kohstrip_open")
    if netlist.has_gate_on(cells, "kohstrip_core"):
        opened = netlist.open_at_gates(cells, "kohstrip_core")
        instance = "xdut.xcore"
    else:
        opened = netlist.open_at_gates(cells, "kohstrip_csa")
        core = netlist.replace_model(netlist.rename(netlist.subckt(cells, "kohstrip_core"), "kohstrip_core", "kohstrip_core_open"), "kohstrip_csa", "kohstrip_csa_open")
        opened += core
        instance = "xdut.xcore.xcsa"
    top = netlist.replace_model(top, "kohstrip_core", "kohstrip_core_open")
    # the sensor and every level above the break share the channel's in pin
    return _inject(corner, work, name, extra + opened + top, cdet, "in", instance)


def _top():
    with open(os.path.join(spice.ROOT, "spice", "kohstrip.spice")) as handle:
        return netlist.subckt(handle.read(), "kohstrip")


def _inject(corner, work, name, cells, cdet, probe_node, instance):
    channel = Channel(corner.vdd, cdet=cdet, ileak=10e-9, top="kohstrip_open")
    results = {}
    for run, (acv, aci) in (("voltage", (1, 0)), ("current", (0, 1))):
        data = os.path.join(work, f"{name}_{run}.txt")
        deck = f"""* kohstrip loop gain {name}, {run} injection
{corner.preamble()}
.param acv={acv} aci={aci}
{chr(10).join(cells)}
{channel.netlist()}
.control
set num_threads=1
ac {BAND}
let amp = v({probe_node})
let fb = v({instance}.loop_fb)
let probe = i(v.{instance}.vinj)
wrdata {data} real(amp) imag(amp) real(fb) imag(fb) real(probe) imag(probe)
echo loop_done = 1
.endc
.end
"""
        spice.run(deck, work, f"{name}_{run}", expect=["loop_done"])
        results[run] = spice.table(data, ["amp_re", "amp_im", "fb_re", "fb_im", "probe_re", "probe_im"])
    voltage, current = results["voltage"], results["current"]
    tv = -(voltage["amp_re"] + 1j * voltage["amp_im"]) / (voltage["fb_re"] + 1j * voltage["fb_im"])
    probe = current["probe_re"] + 1j * current["probe_im"]
    return voltage["scale"], signals.double_injection(tv, probe / (1 - probe))


def _resolve(node, opened, top, instance):
    """Name that ngspice gives a node of the opened block, which may be one of its ports."""
    ports = opened[0].split()[2:]
    if node not in ports:
        return f"{instance}.{node}"
    child = instance.split(".")[-1]
    fields = next(line.split() for line in top if line.split() and line.split()[0].lower() == child.lower())
    outer = fields[1 + ports.index(node)]
    top_ports = top[0].split()[2:]
    if outer in top_ports:
        # the channel's pins carry the bench's net names, with vss on ground
        return "0" if outer == "vss" else outer
    return ".".join(instance.split(".")[:-1] + [outer])


def gain_db_at(frequency, loop, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise signals.MeasurementError(f"{at} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(np.abs(loop))))
