#!/usr/bin/env python3
"""Sizes of kohstrip_comp from the gm/ID tables."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid_tables  # noqa: E402
from gmid import Table  # noqa: E402

IB_CMP = 5e-6
TAIL = 20e-6
HYSTERESIS = 4.5e-3


def show(name, table, width, current):
    gm_id = table.gm_id_for(width, current)
    print(f"{name:12s} {table.device:14s} W={width:6.2f} L={table.length:<4g} "
          f"I={current * 1e6:6.2f} uA  gm/id={gm_id:5.1f}  vgs={table.vgs_at(gm_id):.3f} V  "
          f"gm={gm_id * current * 1e6:6.1f} uS  gain={table.intrinsic_gain(gm_id):5.0f}")
    return gm_id


lvt1 = Table("pfet_01v8_lvt", 1)
lvt05 = Table("pfet_01v8_lvt", 0.5)
lvt2 = Table("pfet_01v8_lvt", 2)

# bias and tail
diode_width = 30.0
diode_gm_id = show("bias diode", lvt1, diode_width, IB_CMP)
tail_width = diode_width * TAIL / IB_CMP
tail_gm_id = show("tail", lvt1, tail_width, TAIL)
tail_vdsat = 2.0 / tail_gm_id

# input pair, sized for area first
input_width, input_length = 80.0, 0.5
input_gm_id = show("input", lvt05, input_width, TAIL / 2)
input_gm = input_gm_id * TAIL / 2
print(f"input area   {input_width * input_length:.0f} um2 each (30 um2 minimum)")
print(f"tail vdsat   {tail_vdsat:.3f} V (the tables carry no body effect, so headroom is taken from the bench)")

# diode loads and second stage
# at rest the whole tail flows in one load, and its vgs is what the input device's vds loses
load_width = 6.0
standard = gmid_tables.sweep("nfet_01v8", 0.5)
low_threshold = gmid_tables.sweep("nfet_01v8_lvt", 0.5)
rest_density = TAIL / load_width * gmid_tables.WIDTH
standard_vgs = float(np.interp(rest_density, standard[:, 1], standard[:, 0]))
low_vgs = float(np.interp(rest_density, low_threshold[:, 1], low_threshold[:, 0]))
print(f"load at rest W={load_width} L=0.5 at {TAIL * 1e6:.0f} uA: vgs {standard_vgs:.3f} V as nfet_01v8, "
      f"{low_vgs:.3f} V as nfet_01v8_lvt, so the lvt load gives the input device {1e3 * (standard_vgs - low_vgs):.0f} mV more vds")

# hysteresis: the steered current must be matched by gm times half the hysteresis
steer_target = HYSTERESIS * input_gm / 2
diode_vsg = lvt1.vgs_at(diode_gm_id)
stack_width = 5.8
steer_estimate = stack_width * lvt2.current_density(lvt2.gm_id_at_vgs(diode_vsg))
print(f"steered      target {steer_target * 1e9:.0f} nA, two W={stack_width} L=1 in series "
      f"(as W={stack_width} L=2 at vsg {diode_vsg:.3f} V) give about {steer_estimate * 1e9:.0f} nA")

print(f"current      {IB_CMP * 1e6:.0f} uA diode + {TAIL * 1e6:.0f} uA tail + {TAIL * 1e6:.0f} uA second stage "
      f"= {(IB_CMP + 2 * TAIL) * 1e6:.0f} uA")
