"""Parameters of the behavioural model from the transistors, then model and transistors at 10 fC.

Every charge comes from the sensor model as a 2 ns current pulse, the drive
that the model takes at its own input.  Cf_eff = Q / step, the step being the
CSA's largest excursion, is taken at two codes and, at code 0, on a second
strip, for Cf(code) and A0.  Steps alone cannot tell Cin / A0 from Cf, so Cin
stays at zero and its share is part of Cf.  The same records give the
Krummenacher return tau_k and the CSA's rise.  The shaper's tau and gain are
fitted to the CSA and out records of the code 0 charge, and the leakage slope
and the baseline come from operating points.  The model then runs at code 8
beside the transistors.
"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from kohstrip_meas import model, procedures, signals, spice  # noqa: E402

CHARGE = 10e-15
CODE = 8
TPK = 4
CODES = (0, 15)
STRIP = 30e-12
LEAKAGES = (10e-9, 30e-9)
RECORD = 3e-6
EDGE = procedures.EDGE_AT
LABELS = {0: "electrons", 1: "holes"}


def operating_point(bench, ileak):
    bench.session.command(f"alter @i.xsensor.ileak[dc]={ileak:g}")
    bench.configure(charge=0.0, trim=CODE, tpk=TPK, window=False)
    return bench.analysis("op", "print v(out) v(in) v(xdut.csa_out)", "destroy all", expect=["v(out)", "v(in)", "v(xdut.csa_out)"])


def record(bench, label, trim, cdet):
    """CSA output and out after an electron charge."""
    bench.configure(charge=CHARGE, sensor=True, pol=0, trim=trim, tpk=TPK, window=False, cdet=cdet)
    data = os.path.join(bench.work, f"model_{label}.txt")
    bench.analysis("save v(xdut.csa_out) v(out)", f"tran 0.5n {EDGE + RECORD:g} 0 0.5n", f"wrdata {data} v(xdut.csa_out) v(out)", "destroy all")
    columns = spice.table(data, ["csa", "out"])
    height, rise = signals.rise_time(columns["scale"], columns["csa"], EDGE)
    tau_rise = rise / math.log(9.0)
    tau_k = model.decay_constant(columns["scale"], columns["csa"], EDGE, EDGE + RECORD)
    cf_eff = CHARGE / height
    print(f"code {trim}, {cdet * 1e12:g} pF: CSA step {height * 1e3:.3f} mV, Cf_eff {cf_eff * 1e15:.2f} fF, tau_k {tau_k * 1e6:.2f} us, rise constant {tau_rise * 1e9:.2f} ns")
    return columns, cf_eff, tau_k, tau_rise


def main():
    corner = spice.Corner()
    if not os.path.exists(model.OSDI):
        raise spice.SimulationError(f"{model.OSDI} is missing (run make model)")

    with procedures.PulseBench(corner, corner.directory, "model") as bench:
        cdet = bench.cdet
        points = {ileak: operating_point(bench, ileak) for ileak in LEAKAGES}
        ileak = LEAKAGES[0]
        bench.session.command(f"alter @i.xsensor.ileak[dc]={ileak:g}")
        rest = points[ileak]
        leak_slope = (points[LEAKAGES[1]]["v(xdut.csa_out)"] - rest["v(xdut.csa_out)"]) / (LEAKAGES[1] - LEAKAGES[0])

        first, cf_first, tau_k_first, rise_first = record(bench, "code0", CODES[0], cdet)
        _, cf_last, tau_k_last, rise_last = record(bench, "code15", CODES[1], cdet)
        _, cf_strip, _, _ = record(bench, "strip", CODES[0], STRIP)
        a0 = model.open_loop_gain([cdet, STRIP], [cf_first, cf_strip])
        cf0, cf_unit = model.feedback_line(CODES, [cf_first - cdet / a0, cf_last - cdet / a0])
        tau_k = (tau_k_first + tau_k_last) / 2
        tau_rise = (rise_first + rise_last) / 2
        tau, gain = model.shaper_fit(first["scale"], first["csa"], first["out"], EDGE, procedures.PULSE_STOP - 20e-9)

        transistor = {}
        for pol in (0, 1):
            transistor[pol], _ = bench.pulse(f"model_{LABELS[pol]}", charge=CHARGE, pol=pol, trim=CODE, tpk=TPK, sensor=True)

    parameters = dict(cf0=cf0, cf_unit=cf_unit, a0=a0, cdet=cdet, cin=0.0, tau_k=tau_k, tau_rise=tau_rise, vin=rest["v(in)"], ileak=ileak, leak_slope=leak_slope, tau=tau, g=gain, vbase=rest["v(out)"])
    card = model.model_card("kohstrip_model", **parameters)
    print(card)
    # make model-records runs the model with the card of the last tt run
    with open(os.path.join(corner.directory, "kohstrip_model.card"), "w") as handle:
        handle.write(card + "\n")
    print(f"cf0_ff = {cf0 * 1e15:.3f}")
    print(f"cf_unit_ff = {cf_unit * 1e15:.4f}")
    print(f"cf_eff_code{CODE}_ff = {(cf0 + CODE * cf_unit) * (1 + cdet / (a0 * (cf0 + CODE * cf_unit))) * 1e15:.3f}")
    print(f"a0 = {a0:.1f}")
    print(f"tau_k_us = {tau_k * 1e6:.3f}")
    print(f"tau_rise_ns = {tau_rise * 1e9:.3f}")
    print(f"leak_slope_mv_na = {leak_slope * 1e-6:.5f}")
    print(f"tau_ns = {tau * 1e9:.3f}")
    print(f"shaper_gain = {gain:.4f}")
    print(f"baseline_v = {rest['v(out)']:.5f}")
    print(f"vin_v = {rest['v(in)']:.5f}")

    work = os.path.join(corner.directory, "model")
    data = os.path.join(work, "model_pulses.txt")
    stop = procedures.PULSE_STOP
    deck = model.pulse_deck(card, corner.vdd, CODE, CHARGE, EDGE, stop, data, cdet=cdet, ileak=ileak)
    spice.run(deck, work, "model_pulses")
    columns = spice.table(data, [LABELS[0], LABELS[1]])
    errors = []
    for pol in (0, 1):
        peak, peaking = signals.pulse_peak(columns["scale"], columns[LABELS[pol]], EDGE + 1e-9, stop=stop - 20e-9)
        print(f"{LABELS[pol]}: model {peak * 1e3:.2f} mV at {peaking * 1e9:.1f} ns, transistors {transistor[pol] * 1e3:.2f} mV")
        print(f"peak_model_{LABELS[pol]}_mv = {peak * 1e3:.3f}")
        print(f"peak_transistor_{LABELS[pol]}_mv = {transistor[pol] * 1e3:.3f}")
        errors.append((peak, transistor[pol]))
    print(f"peak_error_pct = {model.peak_error_pct(*zip(*errors)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
