#!/usr/bin/env python3
"""Sizes of kohstrip_bias from the gm/ID tables and the kit's resistor and MIM figures."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid_tables  # noqa: E402
from gmid import Table  # noqa: E402

VDD = 1.8
IREF = 10e-6
UNIT = 1e-6
OUTPUTS = {"ib_csa": 10, "ib_cmp": 5, "ib_krum": 1}
MIRROR_VDS = 0.15

# kit figures at the nominal corner
HPO_SHEET = 325.0
HPO_HEAD = 345.8
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15

# reference ladder: taps at 8, 10.5 and 19 of 36 equal units from vss
TAPS = {"vref_out": 8, "vref_sh": 10.5, "vref_k": 19}
LADDER_UNITS = 36
LADDER_WIDTH, LADDER_LENGTH = 2.0, 9.36

# reference filters, every capacitor to vss; vref_out and vref_sh share one time constant,
# both short because stage 1 draws nA from vref_sh, and vref_k's because the off cf switches leak into it
FILTER_WIDTH = 0.35
FILTER_LENGTHS = {"vref_out": 50.0, "vref_sh": 50.0, "vref_k": 200.0}
FILTER_CAP = 27e-12
CAP_WIDTH = 80.0


def effective_width(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0.0)


def hpo(width, length):
    weff = effective_width(width)
    return HPO_SHEET * (length + 0.247) / weff + HPO_HEAD / (weff + 0.1558)


mirror = Table("nfet_01v8", 4)
cascode = Table("nfet_01v8", 1)

# mirror and cascode units
mirror_width = round(mirror.width_for(UNIT, 18.0), 1)
mirror_gm_id = mirror.gm_id_for(mirror_width, UNIT)
cascode_width = round(cascode.width_for(UNIT, 20.0), 1)
cascode_gm_id = cascode.gm_id_for(cascode_width, UNIT)
mirror_vgs = mirror.vgs_at(mirror_gm_id)
cascode_vgs = cascode.vgs_at(cascode_gm_id)
print(f"mirror unit  nfet_01v8 W={mirror_width} L=4 at 1 uA: gm/id {mirror_gm_id:.1f}, vgs {mirror_vgs:.3f} V, "
      f"vdsat {2 / mirror_gm_id:.3f} V, gain {mirror.intrinsic_gain(mirror_gm_id):.0f}")
print(f"cascode unit nfet_01v8 W={cascode_width} L=1 at 1 uA: gm/id {cascode_gm_id:.1f}, vgs {cascode_vgs:.3f} V, "
      f"vdsat {2 / cascode_gm_id:.3f} V")
for name, units in OUTPUTS.items():
    print(f"{name:8s}     {units:2d} units: mirror W={units * mirror_width:.1f} nf={units}, "
          f"cascode W={units * cascode_width:.1f} nf={units}")
print(f"reference    {IREF / UNIT:.0f} units")
print(f"compliance   {MIRROR_VDS + 2 / cascode_gm_id:.2f} V (mirror vds {MIRROR_VDS} V plus cascode vdsat)")

# cascode gate sits iref * r above the mirror gate; the table has no body effect, so the bench trims this
shift = cascode_vgs + MIRROR_VDS - mirror_vgs
bias_resistor = shift / IREF
bias_length = (bias_resistor - HPO_HEAD / 1.1548) * 0.999 / HPO_SHEET - 0.247
print(f"bias r       {bias_resistor / 1e3:.1f} kOhm for a {shift * 1e3:.0f} mV shift, "
      f"res_high_po w=1 l={bias_length:.1f} (body effect on the cascode needs more, so the netlist has l=58 from the bench)")

# ladder
unit_r = hpo(LADDER_WIDTH, LADDER_LENGTH)
ladder_current = VDD / (LADDER_UNITS * unit_r)
print(f"ladder       {LADDER_UNITS} x res_high_po w={LADDER_WIDTH} l={LADDER_LENGTH} = {LADDER_UNITS * unit_r / 1e3:.0f} kOhm, "
      f"{ladder_current * 1e6:.2f} uA at {VDD} V")
half_length = (unit_r / 2 - HPO_HEAD / (effective_width(LADDER_WIDTH) + 0.1558)) * effective_width(LADDER_WIDTH) / HPO_SHEET - 0.247
print(f"half unit    res_high_po w={LADDER_WIDTH} l={half_length:.2f}, two in series for the tap at 10.5")
for name, tap in TAPS.items():
    ratio = tap / LADDER_UNITS
    thevenin = unit_r * tap * (LADDER_UNITS - tap) / LADDER_UNITS
    print(f"{name:8s}     {ratio:.4f} vdd = {ratio * VDD:.3f} V, source {thevenin / 1e3:.0f} kOhm")

# reference filters: series poly, then one MIM to vss
cap_length = FILTER_CAP / MIM_DENSITY / (CAP_WIDTH + MIM_GROWTH) - MIM_GROWTH
print(f"filter cap   {FILTER_CAP * 1e12:.0f} pF to vss, w={CAP_WIDTH:.0f} l={cap_length:.1f}")
for name, tap in TAPS.items():
    length = FILTER_LENGTHS[name]
    source = unit_r * tap * (LADDER_UNITS - tap) / LADDER_UNITS
    series = hpo(FILTER_WIDTH, length)
    tau = (series + source) * FILTER_CAP
    print(f"{name:8s}     res_high_po w={FILTER_WIDTH} l={length:.0f} = {series / 1e3:.0f} kOhm plus {source / 1e3:.0f} kOhm of ladder, "
          f"tau {tau * 1e6:.1f} us, corner {1 / (2 * math.pi * tau) / 1e3:.1f} kHz")

# gate line filters
gate_r = hpo(0.35, 540)
gate_c = MIM_DENSITY * (30 + MIM_GROWTH) ** 2
load = sum(OUTPUTS.values()) * mirror_width * 4 * 8.5e-15
print(f"gate lines   res_high_po w=0.35 l=540 = {gate_r / 1e3:.0f} kOhm, MIM 30 x 30 = {gate_c * 1e12:.1f} pF "
      f"plus about {load * 1e12:.1f} pF of gates, tau {gate_r * (gate_c + load) * 1e6:.1f} us")

total = IREF + sum(OUTPUTS.values()) * UNIT + ladder_current
print(f"total        {total * 1e6:.0f} uA with iref and the sunk currents")

# constant-gm reference for the shaper: nfet_01v8_lvt core of 1 and 4 units, both cascoded
CORE = 5e-6
RATIO = 4
BOLTZMANN_OVER_Q = 8.617333e-5
# the core sits in moderate inversion, where i r is 1.31 times vt ln 4 (bias bench at tt)
INVERSION = 1.31
sweep = gmid_tables.sweep("nfet_01v8_lvt", 2.0)
ratio = sweep[:, 2] / sweep[:, 1]
density = sweep[:, 1] / gmid_tables.WIDTH
core_width = 64.0
core_gm_id = float(np.interp(CORE / core_width, density, ratio))
drop = INVERSION * BOLTZMANN_OVER_Q * 300.15 * math.log(RATIO)
core_r = drop / CORE
core_length = (core_r - HPO_HEAD / (effective_width(2.0) + 0.1558)) * effective_width(2.0) / HPO_SHEET - 0.247
print(f"cgm core     nfet_01v8_lvt L=2, {core_width:.0f} um and {RATIO} x {core_width:.0f} um at {CORE * 1e6:.0f} uA, "
      f"gm/id {core_gm_id:.1f}, gm r {core_gm_id * CORE * core_r:.2f}")
print(f"cgm poly     {drop * 1e3:.1f} mV, {core_r / 1e3:.2f} kOhm, res_high_po w=2 l={core_length:.1f}")
print(f"cgm outputs  ib_shp {2 * CORE * 1e6:.0f} uA (nmos, 2 units), ib_pol {2 * CORE * 1e6:.0f} uA (pmos, 2 units); "
      f"with the core and the nmos cascode gate branch {7 * CORE * 1e6:.0f} uA")

# pmos cascode gate, a resistor under pgate in the diode branch, so that xmp1's vds is the drop plus
# vgs(xmp1) - vgs(xmp1c). At ff, 85 C and 1.62 V that difference is about 0.15 V, and xmp1 and
# xmp1c share about 0.14 V above their two vdsat, so the drop splits it evenly (bench figures)
PMOS_CASCODE_DROP = 0.137
cascode_r = PMOS_CASCODE_DROP / (1.1 * CORE)
cascode_length = (cascode_r - HPO_HEAD / (effective_width(0.35) + 0.1558)) * effective_width(0.35) / HPO_SHEET - 0.247
print(f"cgm p casc   {PMOS_CASCODE_DROP * 1e3:.0f} mV at the loop's {1.1 * CORE * 1e6:.1f} uA at 85 C, "
      f"{cascode_r / 1e3:.1f} kOhm, res_high_po w=0.35 l={cascode_length:.1f}")
