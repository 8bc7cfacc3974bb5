#!/usr/bin/env python3
"""Sizes of the kohstrip core (CSA and Krummenacher network) from the gm/ID tables."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid import Table

K_T = 1.380649e-23 * 300.15
Q_E = 1.602177e-19
U_T = K_T / Q_E
SLOPE_N = 1.3

# kit figures found by ngspice checks of single devices
CGD_PER_UM = 0.25e-15  # nfet_01v8 gate-drain overlap, F per um of width
MIM_AREA = 1.995e-15  # cap_mim_m3_1, F per um2
MIM_EDGE = 0.1625e-15  # cap_mim_m3_1, F per um of perimeter
POLY_SHEET = 325.0  # res_high_po body, ohm per square
POLY_HEADS = 420.0  # res_high_po both heads, ohm um


def mim(side):
    return MIM_AREA * side * side + MIM_EDGE * 4 * side


def mim_side(cap):
    a, b, c = MIM_AREA, 4 * MIM_EDGE, -cap
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def poly_length(ohms, width):
    return (ohms * width - POLY_HEADS) / POLY_SHEET


def show(name, **values):
    print(name + ": " + ", ".join(f"{key} = {value:.4g}" for key, value in values.items()))


def main():
    # budgets
    i_input = 1.0e-3
    i_cascode = 100e-6
    i_source = i_input - i_cascode
    i_ref = 10e-6
    c_det = 10e-12
    peaking = 90e-9
    form_v = 0.85  # CR-RC2 series form factor with the peaking time

    # input device
    nin = Table("nfet_01v8", 1.0)
    w_in, l_in, nf_in = 400.0, 1.0, 20
    density = i_input / w_in
    order = np.argsort(nin.id)
    gm_id_in = float(np.interp(density, (nin.id / nin.width)[order], (nin.gm / nin.id)[order]))
    gm_in = gm_id_in * i_input
    cgg_in = nin.cgg_density(gm_id_in) * w_in
    vgs_in = nin.vgs_at(gm_id_in)
    show("input device", w=w_in, l=l_in, nf=nf_in, area_um2=w_in * l_in, gm_id=gm_id_in,
         gm_mS=gm_in * 1e3, vgs=vgs_in, cgg_pF=cgg_in * 1e12)

    # cascode at 100 uA: its gm over the cascode node's capacitance is the loop's second pole
    ncas = Table("nfet_01v8", 1.0)
    w_cas = 150.0
    gm_id_cas = ncas.gm_id_for(w_cas, i_cascode)
    gm_cas = gm_id_cas * i_cascode * 1.2  # with body effect
    gain_x = gm_in / gm_cas
    miller = CGD_PER_UM * w_in * (1 + gain_x)
    c_x = 0.9e-12  # cascode source, input and source drains, from the operating point
    show("cascode", w=w_cas, l=1.0, gm_id=gm_id_cas, node_gain=gain_x, miller_pF=miller * 1e12,
         vgs=ncas.vgs_at(gm_id_cas), second_pole_MHz=gm_cas / c_x / (2 * math.pi) * 1e-6)

    # thermal noise of the input device, 2.4 times 4kT/gm in moderate inversion
    c_total = c_det + cgg_in + miller + 0.35e-12
    noise_v2 = 2.4 * 4 * K_T / gm_in
    enc = c_total * math.sqrt(noise_v2 * form_v / peaking) / Q_E
    show("input noise", c_total_pF=c_total * 1e12, enc_thermal_e=enc)

    # degenerated pmos source and its reference, both at a 0.25 V drop
    plvt = Table("pfet_01v8_lvt", 1.0)
    gm_id_src = 8.0
    finger = plvt.width_for(i_ref, gm_id_src)
    fingers = round(i_source / i_ref)
    drop = 0.25
    r_src = drop / (fingers * i_ref)
    gm_src = gm_id_src * fingers * i_ref
    noise_src = gm_src / (1 + gm_src * r_src) ** 2 + (1 / r_src) * (gm_src * r_src / (1 + gm_src * r_src)) ** 2
    show("pmos source", fingers=fingers, finger_w=finger, w=finger * fingers, l=1.0, r_ohm=r_src,
         r_len_w20=poly_length(r_src, 20.0), noise_vs_input=noise_src / (2.4 * gm_in), vsg=plvt.vgs_at(gm_id_src))
    show("reference", w=finger, r_ohm=drop / i_ref, r_len_w05=poly_length(drop / i_ref, 0.5))

    # pmos cascode between the source and x: short and narrow, because its drain and overlap are the
    # only vdd-referred load it leaves on x. at ss, -20 C and 1.62 V its vsg with body effect sets how
    # low its gate sits, and the 10 uA sink under its bias diode needs 0.18 V there
    plvt_short = Table("pfet_01v8_lvt", 0.35)
    w_sc = 300.0
    gm_id_sc = plvt_short.gm_id_for(w_sc, i_source)
    source_vds = 0.37
    show("source cascode", w=w_sc, l=0.35, nf=12, gm_id=gm_id_sc, vsg=plvt_short.vgs_at(gm_id_sc),
         gain=plvt_short.intrinsic_gain(gm_id_sc), diode_w=w_sc * i_ref / i_source,
         r_cass_ohm=(drop + source_vds) / i_ref, r_len_w05=poly_length((drop + source_vds) / i_ref / 3, 0.5))

    # the stack above csa_out at 1.62 V: 0.76 V less 70 mV of signal and the leakage shift must hold
    # the load's drop, its vds and the cascode's vds, each with 50 mV over vdsat at ss and 85 C
    plvt2 = Table("pfet_01v8_lvt", 2.0)
    plvt1 = Table("pfet_01v8_lvt", 1.0)
    gm_id_load = 12.0
    load_drop = 0.1
    w_load_ref = plvt2.width_for(i_ref, gm_id_load)
    load_fingers = round(i_cascode / i_ref)
    show("load source", ref_w=w_load_ref, fingers=load_fingers, w=w_load_ref * load_fingers, l=2.0,
         r_ref_ohm=load_drop / i_ref, r_ref_len_w05=poly_length(load_drop / i_ref, 0.5),
         r_load_ohm=load_drop / i_cascode, vsg=plvt2.vgs_at(gm_id_load))
    # load cascode at l = 1 and half the width of the first drawing, to halve its drain on csa_out
    w_pc = 150.0
    gm_id_pc = plvt1.gm_id_for(w_pc, i_cascode)
    v_load = 0.24
    show("pmos cascode", w=w_pc, l=1.0, gm_id=gm_id_pc, vsg=plvt1.vgs_at(gm_id_pc), gain=plvt1.intrinsic_gain(gm_id_pc),
         diode_w=w_pc * i_ref / i_cascode, r_casp_ohm=(load_drop + v_load) / i_ref,
         r_len_w05=poly_length((load_drop + v_load) / i_ref / 2, 0.5))
    v_x = 0.4
    nref = Table("nfet_01v8", 1.0)
    show("cascode bias", diode_w=w_cas * i_ref / i_cascode, r_casn_ohm=v_x / i_ref,
         r_len_w05=poly_length(v_x / i_ref, 0.5), nmos_ref_w=nref.width_for(i_ref, 12.0), nmos_ref_vgs=nref.vgs_at(12.0))

    # output resistance from the table gains (|VDS| = 0.9 V, so optimistic)
    a_in = nin.intrinsic_gain(gm_id_in)
    a_cas = ncas.intrinsic_gain(gm_id_cas) * 1.2
    r_up = a_in * a_cas / gm_in
    show("open-loop gain", r_up_Mohm=r_up * 1e-6, gain_db=20 * math.log10(gm_in * r_up))

    # no output compensation: csa_out carries cf, the drains and the next stage's gates, about 1.2 pF
    c_out = 1.2e-12
    for c_strip in (1e-12, 30e-12):
        beta = 250e-15 / (250e-15 + c_strip + cgg_in + miller + 0.35e-12)
        crossover = gm_in * beta / c_out / (2 * math.pi)
        show(f"loop at {c_strip * 1e12:g} pF", beta=beta, crossover_MHz=crossover * 1e-6,
             rise_ns=1e9 / (2 * math.pi * crossover))

    # cf switches: pfet_01v8_lvt at l = 0.35 with nfet_01v8_lvt, because at ss, -20 C and 1.62 V a standard
    # pair at csa_out's level is off. ngspice gives 3.0 and 2.9 kohm for w = 10 at rest there, 1.9 and 19 kohm
    # 70 mV above it, 6.1 and 0.78 kohm 70 mV below
    r_p = {"-70": 6071.0, "0": 3036.0, "+70": 1923.0}
    r_n = {"-70": 781.0, "0": 2944.0, "+70": 19181.0}
    w_p, w_n = 50.0, 30.0
    c_fixed_series = 0.22e-12
    for level in r_p:
        r_on = 1 / (w_p / 10 / r_p[level] + w_n / 10 / r_n[level])
        show(f"fixed switch {level} mV", r_ohm=r_on, pole_GHz=1 / (2 * math.pi * r_on * (c_fixed_series + 0.08e-12)) * 1e-9)

    # feedback and injection capacitors
    unit = mim(1.0)
    # the drawing adds feedback capacitance (in to csa_out, plate wiring), so the fixed part sits 1.25
    # steps low: the extracted core at 228.8 fF gave 29.72 mV/fC on 10 pF at tt and 27.65 mV/fC on 30 pF at ff
    c_fixed = 250e-15 - (8 + 1.25) * unit
    show("feedback", unit_fF=unit * 1e15, fixed_side=mim_side(c_fixed), step_pct=100 * unit / 250e-15,
         range_pct=100 * 8 * unit / 250e-15)
    show("injection", side=mim_side(50e-15))

    # krummenacher pair
    slope = SLOPE_N * U_T
    c_f = 250e-15
    for ikrum in (2.5e-9, 5e-9, 10e-9, 20e-9):
        g_k = ikrum / (4 * slope)
        show(f"krummenacher {ikrum * 1e9:g} nA", g_k_nS=g_k * 1e9, tau_us=c_f / g_k * 1e6)

    # leakage integrator: a tenth of the pair side against Ikrum/20, steering 80 nA in weak inversion
    k_mirror = 0.1
    i_steer = 80e-9
    c_int = 2e-12
    show("integrator", k_mirror=k_mirror, c_int_pF=c_int * 1e12, side=mim_side(c_int))
    for ikrum, leak in ((5e-9, 10e-9), (5e-9, 40e-9), (2.5e-9, 40e-9)):
        g_k = ikrum / (4 * slope)
        g_c = leak * (i_steer - leak) / (i_steer * slope)
        tau_k = c_f / g_k
        w0_sq = k_mirror * g_k * g_c / (c_f * c_int)
        show(f"slow mode {ikrum * 1e9:g} nA {leak * 1e9:g} nA", zeta=1 / (2 * math.sqrt(w0_sq) * tau_k),
             tau_slow_us=1e6 / (w0_sq * tau_k), undershoot_pct=100 * w0_sq * tau_k ** 2)
    # boosters: a 1:8 pair on a 40 nA tail whose small side must pass half the tail
    ratio = 8
    dead_zone = slope * math.log(ratio)
    fraction_15fc = 1 / (1 + ratio * math.exp(-60e-3 / slope))
    show("booster", tail_nA=40, threshold_nA=20, dead_zone_mV=dead_zone * 1e3,
         small_side_at_60mV=fraction_15fc, max_excess_nA=20)
    show("filters", c_mirror_pF=0.5, side=mim_side(0.5e-12), c_replica_pF=mim(10.0) * 1e12)


if __name__ == "__main__":
    main()
