#!/usr/bin/env python3
"""Sizes of the kohstrip shaper: polarity stage, two folded-cascode stages, CR-RC2 network."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid_tables  # noqa: E402
from gmid import Table  # noqa: E402

# targets
TAU = 45e-9
# the finite loop gain of the stages adds about 9 ns to the peaking time at tt (block bench)
TAU_SET = 0.9 * TAU
# gain lost to the finite loop gain of the stages and to the pair, from the pulse bench at tt
LOOP_LOSS = 0.806
# in the whole channel the csa rise and the tpk code chosen at tt (2) leave 7.5% less peak
# than the block bench gives (pulse bench, 10 fC at trim code 8), and stage 1's lift with the
# smaller return of stage 2 another 0.5% through the loop gains, so stage 2 gains that much more
CHANNEL_LOSS = 0.920
CR_RC2_PEAK = 2 * math.exp(-2)
CSA_STEP = 40e-3
PEAK = 0.300
# ladder taps of vref_sh and vref_out, as fractions of vdd
TAP_SH = 10.5 / 36
TAP_OUT = 8 / 36
LOAD_OUT = 0.6e-12
F_SHAPE = 3.5e6
LOOP_GAIN = 10 ** (26 / 20)
IB = 10e-6

# stage 1's output at ss, 85 C and 1.62 V (op bench): fold node, and the fall of the output
# at 16 fC and trim code 0 at its own peak, 45 ns before out peaks where the op table reads it
VDD = 1.8
VDD_LOW = 1.62
KT_Q_HOT = 1.380649e-23 * 358.15 / 1.602176634e-19
FOLD_HOT = 0.21
SWING_1 = 0.163
HEADROOM = 0.05

# poly and mim
RES_W = 0.35
MIM_DENSITY = 2e-15


def res_weff(w):
    return w - 0.001 - 0.0672 * max(0.69 - w, 0)


def res_value(l, w=RES_W):
    weff = res_weff(w)
    return 345.8312 / (weff + 0.1558) + 325.0 * (l + 0.247) / weff


def res_length(r, w=RES_W):
    weff = res_weff(w)
    return (r - 345.8312 / (weff + 0.1558)) * weff / 325.0 - 0.247


class SweptTable(Table):
    """A device or corner that make tables does not sweep, swept here."""

    def __init__(self, device, length, corner="tt", temp=27):
        data = gmid_tables.sweep(device, length, corner, temp)
        keep = data[:, 1] > 1e-12 * gmid_tables.WIDTH
        self.vgs, self.id, self.gm, self.gds, self.cgg, self.vth = data[keep].T
        self.width = gmid_tables.WIDTH
        self.length = length
        self.device = device

    def vth_at(self, gm_id):
        return self._at(gm_id, self.vth)


def device(name, table, current, gm_id):
    width = table.width_for(current, gm_id)
    gm = gm_id * current
    print(f"{name:14s} {table.device:14s} L={table.length:<5g} W={width:7.1f} um  "
          f"id={current * 1e6:6.1f} uA  gm={gm * 1e3:5.3f} mS  vgs={table.vgs_at(gm_id):.3f} V  "
          f"cgg={table.cgg_density(gm_id) * width * 1e15:6.1f} fF")
    return width, gm


def main():
    n05 = Table("nfet_01v8", 0.5)
    n1 = Table("nfet_01v8", 1.0)
    n2 = Table("nfet_01v8", 2.0)
    # every pmos but the load mirrors is lvt, because pfet_01v8 needs about 1.07 V of gate drive at ss
    # and -20 C. the load mirrors are diodes, where that drive costs nothing, and their cascode needs
    # the load's vgs less its vds to exceed its own vdsat, which an lvt load misses at ff and 85 C
    p05 = Table("pfet_01v8_lvt", 0.5)
    p05_standard = Table("pfet_01v8", 0.5)
    p1 = Table("pfet_01v8_lvt", 1.0)
    lvt = Table("pfet_01v8_lvt", 0.35)
    n05_lvt = SweptTable("nfet_01v8_lvt", 0.5)

    # gain split
    gain_total = PEAK / (CR_RC2_PEAK * CSA_STEP)
    gain_pol = 2.0
    gain_1 = 3.5
    gain_2 = gain_total / (gain_pol * gain_1)
    print(f"mid-band gain {gain_total:.2f}: polarity {gain_pol}, stage 1 {gain_1}, stage 2 {gain_2:.2f}")

    # polarity stage, both drains feed stage 1, so the gain is differential
    print("\npolarity stage")
    i_pol = 90e-6
    # lvt pair at the density of the constant-gm core, so gm times the poly holds
    pair_width, gm_pol = device("input", n05_lvt, i_pol, 22)
    r_eff = 0.55 / i_pol
    r_deg = r_eff - 2 / gm_pol
    r_load = gain_pol / LOOP_LOSS * r_eff / 2
    print(f"degeneration {r_deg / 1e3:.2f} kOhm, load {r_load / 1e3:.2f} kOhm, "
          f"load drop {i_pol * r_load:.2f} V, 2/gm share {2 / gm_pol / r_eff:.0%}")
    # the gate load counts in the csa's rise time and phase margin
    print(f"gate load on csa_out {n05_lvt.cgg_density(22) * pair_width * 1e15:.0f} fF (at most 1 pF)")
    # long tails for output resistance, because the sources follow vref_k and so vdd
    # 18 fingers of 7 um, gm/id near 16
    device("tail", n2, i_pol, n2.gm_id_for(126, i_pol))
    r_tail = 0.072 / i_pol
    print(f"tail degeneration {r_tail / 1e3:.2f} kOhm, diode's nine units in series {9 * r_tail / 1e3:.2f} kOhm")
    for name, value in (("degeneration", r_deg), ("load", r_load), ("tail", r_tail)):
        print(f"  {name}: l = {res_length(value, 2.0):.2f} um at w = 2")

    # stage impedances, unit resistor of 40 kOhm
    print("\nnetwork at code 4")
    r_unit = 40e3
    r2 = 4 * r_unit
    r1_total = r2 / gain_1
    # a differentiator 6% longer than the integrators gives the pulse bench its 300 mV at code 8
    r1 = 1.062 * r1_total - r_load
    c1 = TAU_SET / r1_total
    c2 = TAU_SET / r2
    r3 = 3 * r_unit * CHANNEL_LOSS
    r4 = 12 * r_unit
    c4 = TAU_SET / r4

    # stage 1's output only falls on a pulse, so r6 from its inverting input to vss lifts its rest
    # above vref_sh by r2 / r6, enough for the n cascode at full scale. the same r6 goes from the
    # non-inverting input to ref, where it carries no current, so the two sides stay matched.
    # the cascode's vdsat taken as its overdrive plus 2 kT/q, as the kit reports in moderate inversion
    n05_hot = SweptTable("nfet_01v8", 0.5, "ss", 85)
    gm_id_cascode = n05_hot.gm_id_for(14.0, 14e-6)
    overdrive = n05_hot.vgs_at(gm_id_cascode) - n05_hot.vth_at(gm_id_cascode)
    vdsat_cascode = overdrive + 2 * KT_Q_HOT
    rest_needed = FOLD_HOT + vdsat_cascode + HEADROOM + SWING_1
    r6_unit = 4 * r_unit
    r6 = r6_unit * math.floor(r2 / (rest_needed / (TAP_SH * VDD_LOW) - 1) / r6_unit)
    lift = 1 + r2 / r6
    # r5 to vss carries r3's current, so out rests at vref_out. stage 1 sources that current and
    # r6's, and the input offset that this takes from its pair is lifted with ref, so it counts
    gm_input_1 = 14 * 80e-6
    rest_1 = TAP_SH * VDD * lift
    for _ in range(4):
        current_1 = (rest_1 - TAP_OUT * VDD) / r3 + TAP_SH * VDD / r6
        rest_1 = (TAP_SH * VDD - current_1 / gm_input_1) * lift
    r5 = r3 * TAP_OUT * VDD / (rest_1 - TAP_OUT * VDD)
    print(f"stage 1: R1 {r1 / 1e3:.1f} kOhm (+ load {r_load / 1e3:.1f}k), C1 {c1 * 1e15:.0f} fF, "
          f"R2 {r2 / 1e3:.0f} kOhm, C2 {c2 * 1e15:.0f} fF, the same network again on the non-inverting side")
    print(f"stage 2: R3 {r3 / 1e3:.0f} kOhm, R4 {r4 / 1e3:.0f} kOhm, C4 {c4 * 1e15:.1f} fF, "
          f"R5 to vss {r5 / 1e3:.0f} kOhm (holds out at vref_out)")
    print(f"stage 1 rest: cascode gm/id {gm_id_cascode:.1f} at ss and 85 C, vdsat near {vdsat_cascode:.3f} V, "
          f"needs {rest_needed:.3f} V at {VDD_LOW} V; R6 {r6 / 1e3:.0f} kOhm "
          f"({r6 / r6_unit:.0f} units of {r6_unit / 1e3:.0f}k, l = {res_length(r6_unit):.2f} um) "
          f"gives {TAP_SH * VDD_LOW * lift:.3f} V, {lift:.4f} of vref_sh; "
          f"{rest_1:.4f} V at {VDD} V with {current_1 * 1e6:.2f} uA out")
    print(f"unit resistor {r_unit / 1e3:.0f}k: l = {res_length(r_unit):.2f} um at w = {RES_W}")
    # a short remainder joins the last unit
    r5_units = math.floor(r5 / (r3 / 3))
    if r5 - r5_units * r3 / 3 < r3 / 6:
        r5_units -= 1
    r5_piece = r5 - r5_units * r3 / 3
    print(f"R3 and R5 unit {r3 / 3 / 1e3:.1f}k: l = {res_length(r3 / 3):.2f} um at w = {RES_W}, "
          f"R5 {r5_units} units and {r5_piece / 1e3:.1f}k, l = {res_length(r5_piece):.2f} um")
    for name, value in (("R1", r1), ("n cascode bias", 40.8e3)):
        print(f"  {name}: l = {res_length(value):.2f} um")

    # tpk bank, linear from 0.60 to 1.40 of the bank unit, code 4 sets tau
    print("\ntpk bank (C = C0 + code Cu)")
    scale = 0.6 + 4 * 0.8 / 7
    for name, c in (("C1", c1), ("C2", c2), ("C4", c4)):
        c_nom = c / scale
        c0 = 0.6 * c_nom
        cu = 0.8 / 7 * c_nom
        side = lambda cap: math.sqrt(cap / MIM_DENSITY)
        print(f"  {name}: C0 {c0 * 1e15:6.1f} fF ({side(c0):.2f} um square), Cu {cu * 1e15:5.1f} fF ({side(cu):.2f}), "
              f"2Cu ({side(2 * cu):.2f}), 4Cu ({side(4 * cu):.2f})")
    print("  code 0, 4, 7 relative to code 4: "
          f"{0.6 / scale:.3f}, 1.000, {1.4 / scale:.3f}")

    # loop gain at the shaping frequency
    print("\nfolded-cascode stages")
    w = 2 * math.pi * F_SHAPE
    s = 1j * w
    z1 = r1_total + 1 / (s * c1)
    z1 = z1 * r6 / (z1 + r6)
    z2 = r2 / (1 + s * r2 * c2)
    beta_1 = abs(z1 / (z1 + z2))
    z3 = r3 * r5 / (r3 + r5)
    z4 = r4 / (1 + s * r4 * c4)
    beta_2 = abs(z3 / (z3 + z4))
    c_comp = 0.45e-12
    load_1 = abs(1 / (1 / r3 + 1 / (r2 + r1_total) + s * c_comp))
    load_2 = abs(1 / (1 / (r4 + z3) + s * LOAD_OUT))
    gm_need_1 = LOOP_GAIN / (beta_1 * load_1)
    gm_need_2 = LOOP_GAIN / (beta_2 * load_2)
    print(f"stage 1: beta {beta_1:.3f}, load {load_1 / 1e3:.0f} kOhm, gm for 26 dB {gm_need_1 * 1e3:.2f} mS")
    print(f"stage 2: beta {beta_2:.3f}, load {load_2 / 1e3:.0f} kOhm, gm for 26 dB {gm_need_2 * 1e3:.2f} mS")

    print(f"stage 1 compensation {c_comp * 1e15:.0f} fF ({math.sqrt(c_comp / MIM_DENSITY):.1f} um square), "
          "sized for 55 degrees in the loop bench")
    for label, tail, cascode in (("stage 1", 160e-6, 20e-6), ("stage 2", 280e-6, 30e-6)):
        print(label)
        device("input", lvt, tail / 2, 14)
        device("sink", n1, tail / 2 + cascode, 17)
        device("n cascode", n05, cascode, 18)
        device("p load", p05_standard, cascode, 11.4)
        device("p cascode", p05, cascode, 12)
        device("tail", p1, tail, 10)

    print("\nbias")
    device("p mirror", p1, IB, 10)
    device("n mirror", n1, IB, 17)
    device("n casc diode", n05, 5e-6, 18)
    device("p casc diode", p05, 5e-6, 12)
    # the mirrors of vbp and the amplifiers' tails are cascoded from vbp3, which keeps 0.3 V on them
    # the bias takes vbp3's current from vbt, each amplifier its own from vbn
    print(f"tail cascode bias {0.36 / IB / 1e3:.0f} kOhm at 10 uA: l = {res_length(0.36 / IB):.2f} um, "
          f"in each amplifier {0.36 / 5e-6 / 1e3:.0f} kOhm at 5 uA: l = {res_length(0.36 / 5e-6):.2f} um, "
          f"p cascode bias {0.28 / 5e-6 / 1e3:.0f} kOhm: l = {res_length(0.28 / 5e-6):.2f} um")
    # ib_pol comes straight from the constant-gm reference into this diode
    device("pol tail diode", n2, IB, n2.gm_id_for(14, IB))
    total = IB + IB + 2 * 5e-6 + IB + IB + 2 * 5e-6 + 2 * i_pol + 160e-6 + 40e-6 + 280e-6 + 60e-6
    print(f"\ntotal shaper current {total * 1e6:.0f} uA")


if __name__ == "__main__":
    main()
