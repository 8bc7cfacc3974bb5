"""ENC at 90 ns peaking and 10 nA leakage, from .noise at out, on a 10 pF strip unless cdet is set.

ngspice devices are silent in transient, so the figure is a .noise estimate:
the output noise density is integrated to rms and divided by the peak that a
known sensor charge gives at the same settings.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from kohstrip_meas import procedures, signals, spice  # noqa: E402

CHARGE = 10e-15
BAND = (1e3, 1e9)
# the kit's BSIM4 devices list these parts of their noise beside their own total
SUBSOURCES = (".id", ".1overf", ".rd", ".rs", ".rg", ".rbps", ".rbpd", ".rbpb", ".rbsb", ".rbdb", ".igs", ".igd", ".igb")


def main():
    corner = spice.Corner()
    work = corner.directory
    cdet = os.environ.get("SIGNOFF_CDET", "10p")
    spectrum = os.path.join(work, "noise_spectrum.txt")
    parts_file = os.path.join(work, "noise_parts.txt")
    with procedures.PulseBench(corner, work, "noise", cdet=cdet) as bench:
        tpk = bench.select_tpk()
        print(f"tpk_code = {tpk}")
        peak, peaking = bench.pulse("sensor", charge=CHARGE, tpk=tpk, sensor=True)
        print(f"sensor charge {CHARGE * 1e15:g} fC: peak {peak * 1e3:.2f} mV at {peaking * 1e9:.1f} ns")
        bench.configure(tpk=tpk, charge=0.0, window=False)
        bench.session.command(
            "save all",
            # cal_hi is only the nominal input source of the analysis, the output noise is what is used
            "alter vcal_hi acmag=1",
            f"noise v(out) vcal_hi dec 40 {BAND[0]:g} {BAND[1]:g} 1",
            "setplot noise1",
            f"wrdata {spectrum} onoise_spectrum",
            "setplot noise2",
            f"print all > {parts_file}",
        )
    columns = spice.table(spectrum, ["density"])
    rms = signals.noise_rms(columns["scale"], columns["density"])
    enc = signals.enc_electrons(rms, peak, CHARGE)
    volts_per_electron = peak / (CHARGE / signals.ELECTRON)
    print(f"output noise {rms * 1e3:.3f} mV rms from {BAND[0]:g} Hz to {BAND[1]:g} Hz")
    parts = []
    with open(parts_file) as handle:
        for line in handle:
            fields = [field.strip() for field in line.split("=")]
            if len(fields) == 2 and fields[0].startswith("onoise_total.") and not fields[0].endswith(SUBSOURCES):
                parts.append((float(fields[1]), fields[0][len("onoise_total."):]))
    if not parts:
        raise spice.SimulationError("the noise analysis listed no contributions")
    parts.sort(reverse=True)
    print("largest contributions at out, as input charge:")
    for value, name in parts[:10]:
        print(f"  {name}: {value / volts_per_electron:.0f} e- rms")
    print(f"cdet {cdet}: enc {enc:.1f} e- rms")
    print(f"enc_e = {enc:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
