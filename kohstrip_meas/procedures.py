"""Procedures that several benches share, run in one ngspice session a bench.

tpk selection, single pulses from the settled operating point, one strobed
SAR decision, and V0 from the half-fire thresholds of two charges.
"""

import os
import re

from . import signals, spice
from .fixture import Channel

TEST_CAP = 50e-15
CAL_MID = 0.9
TARGET_PEAKING = 90e-9
TRIM_VOLTS_ABOVE_V0 = 0.300 - 0.0016
WAFER_TEMP = 27.0
WAFER_VDD = 1.8
# every run starts from its operating point, so 100 ns of rest is enough for the baseline
EDGE_AT = 100e-9
PULSE_STOP = EDGE_AT + 700e-9
# 0.25 mV puts V0 = 2 V5 - V10 within 0.4 mV, a tenth of a trim step at 10 fC
HALF_FIRE_TOLERANCE = 0.25e-3
HALF_FIRE_SPAN = 15e-3
SAMPLE_SPAN = 12e-3
GUESSES = re.compile(r"^\.nodeset .*$", re.MULTILINE)
NODE_VALUE = re.compile(r"^([A-Za-z_][\w.]*) = ([-+0-9.eE]+)$")


def cal_levels(charge):
    """cal_hi and cal_lo for a test charge of the given magnitude, centred on CAL_MID."""
    step = abs(charge) / TEST_CAP
    return CAL_MID + step / 2, CAL_MID - step / 2


def node_voltages(lines):
    """Node voltages of an operating point from the lines that print all gives; branch currents are left out."""
    values = {}
    for line in lines:
        match = NODE_VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [node for node in ("in", "out", "xdut.csa_out") if node not in values]
    if missing:
        raise spice.SimulationError("the operating point printed no voltage for " + ", ".join(missing))
    return values


def _pwl(points):
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


class PulseBench:
    """The channel with its sensor in one ngspice session; each call sets the pins it needs.

    A test charge moves the Cinj plate on the edge that pol selects at EDGE_AT.
    A sensor charge comes from the sensor model at the same time instead
    (electrons for pol = 0, holes for pol = 1).
    """

    def __init__(self, corner, work, name, cdet="10p", ileak=10e-9, ifb=1):
        self.corner = corner
        self.work = work
        self.name = name
        self.cdet = spice.farads(cdet)
        channel = Channel(corner.vdd, cdet=cdet, ileak=ileak, ifb=ifb, cal_hi=CAL_MID, cal_lo=CAL_MID, vth=1.0, tq=EDGE_AT)
        channel.drive("inj", [(EDGE_AT, 1)])
        channel.drive("hit_clr", [(EDGE_AT - 50e-9, 0), (EDGE_AT + 200e-9, 1)])
        channel.ramp("vth", [(1.0, 1.0)])
        self.channel = channel
        self.text = f"""* kohstrip pulse bench {name}
{corner.preamble()}
{channel.netlist()}
* spice3 gmin stepping reaches the same operating point as the default in a third of the time
.options method=gear reltol=1e-4 gminsteps=20
.end
"""
        self.session = spice.Session(self.text, work, name)
        self.state = {}
        self.solutions = {}
        self.loaded = None
        self.peaks = {}

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def configure(self, vdd=None, temp=None, trim=8, tpk=4, pol=0, charge=10e-15, sensor=False, vth=1.0, window=True, cdet=None):
        vdd = self.corner.vdd if vdd is None else vdd
        temp = self.corner.temp if temp is None else temp
        cdet = self.cdet if cdet is None else cdet
        family = (pol, vdd, temp)
        if family != self.loaded:
            if family not in self.solutions:
                self.loaded = family
                self.configure(vdd, temp, trim, tpk, pol, charge, sensor, vth, window, cdet)
                # save lists outlive their analysis, so print all would list only the last one's vectors
                self.solutions[family] = node_voltages(self.stepped("save all", "op", "print all", "destroy all"))
            self._warm_start(family)
        lines = []
        if self.state.get("cdet", self.cdet) != cdet:
            lines.append(f"alter @c.xsensor.cdet[capacitance]={cdet:g}")
            self.state["cdet"] = cdet
        if self.state.get("temp") != temp:
            lines.append(f"option temp={temp:g}")
        levels = dict(self.channel.levels)
        levels.update({f"trim{bit}": (trim >> bit) & 1 for bit in range(4)})
        levels.update({f"tpk{bit}": (tpk >> bit) & 1 for bit in range(3)})
        levels["pol"] = pol
        for pin, level in sorted(levels.items()):
            if pin in ("inj", "hit_clr"):
                continue
            if self.state.get(pin) != (level, vdd):
                lines.append(f"alter v{pin} dc={level * vdd:g}")
                self.state[pin] = (level, vdd)
        if self.state.get("vdd") != vdd:
            lines.append(f"alter vvdd dc={vdd:g}")
        rest, edge = pol * vdd, (1 - pol) * vdd
        lines.append(f"alter @vinj[pwl] = {_pwl([(0, rest), (EDGE_AT, rest), (EDGE_AT + 1e-9, edge)])}")
        if window:
            clear = [(0, vdd), (EDGE_AT - 50e-9, vdd), (EDGE_AT - 49e-9, 0), (EDGE_AT + 200e-9, 0), (EDGE_AT + 201e-9, vdd)]
        else:
            clear = [(0, vdd), (1.0, vdd)]
        lines.append(f"alter @vhit_clr[pwl] = {_pwl(clear)}")
        if sensor:
            cal_hi = cal_lo = CAL_MID
            current = (-1 if pol == 0 else 1) * abs(charge) / 2e-9
        else:
            cal_hi, cal_lo = cal_levels(charge)
            current = 0.0
        lines.append(f"alter vcal_hi dc={cal_hi:g}")
        lines.append(f"alter vcal_lo dc={cal_lo:g}")
        lines.append(f"alter @i.xsensor.iq[pulse] = [ 0 {current:g} {EDGE_AT:g} 1e-10 1e-10 1.9e-09 1 ]")
        lines.append(f"alter @vvth[pwl] = {_pwl([(0, vth), (1.0, vth)])}")
        self.state.update(temp=temp, vdd=vdd)
        self.session.command(*lines)
        return (vdd, temp, trim, tpk, pol, charge, sensor, vth, window, cdet)

    def _warm_start(self, family):
        """Reload the deck with the operating point of this polarity, supply and temperature as nodesets.

        From its own solution the operating point converges in a few Newton
        iterations instead of about 1500 of gmin stepping, half the time of a
        pulse.  A change of polarity or corner moves it too far for one set.
        """
        nodesets = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in sorted(self.solutions[family].items()))
        path = os.path.join(self.work, f"{self.name}_warm.sp")
        with open(path, "w") as handle:
            handle.write(GUESSES.sub("", self.text).replace("\n.end\n", f"\n{nodesets}\n.end\n"))
        self.session.command("remcirc", f"source {path}")
        self.state = {}
        self.loaded = family

    def analysis(self, *lines, expect=()):
        """Run lines that start with an operating point and return their figures."""
        found = spice.figures("\n".join(self.stepped(*lines)))
        missing = [key for key in expect if key.lower() not in found]
        if missing:
            raise spice.SimulationError(f"{self.session.name}: no figure for " + ", ".join(missing))
        return found

    def stepped(self, *lines):
        """Run lines that start with an operating point, trying other stepping where it fails.

        At some settings of the corners spice3 gmin stepping and source stepping
        both fail, while plain source stepping, the default dynamic stepping or,
        at ff, 85 C and 1.62 V, true gmin stepping (gminsteps=1) then converge;
        a failure of all four stays an error.
        """
        attempts = ("gminsteps=20", "gminsteps=0", "gminsteps=10", "gminsteps=1")
        for attempt, stepping in enumerate(attempts):
            try:
                if attempt:
                    self.session.command("destroy all", f"option {stepping}")
                return self.session.command(*lines)
            except spice.SimulationError as error:
                if "source stepping failed" not in str(error) or attempt == len(attempts) - 1:
                    raise
            finally:
                if attempt:
                    self.session.command("option gminsteps=20")

    def pulse(self, label, **settings):
        """Peak above baseline and peaking time of one charge; a repeated setting reuses its result."""
        key = self.configure(window=False, **settings)
        if key not in self.peaks:
            data = os.path.join(self.work, f"{self.name}_{label}.txt")
            self.analysis("save v(out)", f"tran 2n {PULSE_STOP:g} 0 2n", f"wrdata {data} v(out)", "destroy all")
            columns = spice.table(data, ["out"])
            self.peaks[key] = signals.pulse_peak(columns["scale"], columns["out"], EDGE_AT + 1e-9, stop=PULSE_STOP - 20e-9)
        return self.peaks[key]

    def undershoot(self, label, peak, stop=250e-6, **settings):
        """Undershoot after one charge, as a fraction of its peak, and the time until it is under 1%."""
        self.configure(window=False, **settings)
        data = os.path.join(self.work, f"{self.name}_{label}.txt")
        self.analysis("save v(out)", f"tran 20n {stop:g} 0 100n", f"wrdata {data} v(out)", "destroy all")
        columns = spice.table(data, ["out"])
        before = columns["out"][columns["scale"] < EDGE_AT]
        return signals.undershoot(columns["scale"], columns["out"], EDGE_AT, float(before.mean()), peak)

    def csa_step(self, label, **settings):
        """CSA output step (signed), its 10 to 90% rise time and its decay to 1/e."""
        self.configure(window=False, **settings)
        data = os.path.join(self.work, f"{self.name}_{label}.txt")
        self.analysis("save v(xdut.csa_out)", f"tran 0.2n {EDGE_AT + 300e-9:g} 0 0.2n", f"wrdata {data} v(xdut.csa_out)", "destroy all")
        columns = spice.table(data, ["csa"])
        height, rise = signals.rise_time(columns["scale"], columns["csa"], EDGE_AT)
        self.analysis("save v(xdut.csa_out)", f"tran 10n {EDGE_AT + 40e-6:g} 0 50n", f"wrdata {data} v(xdut.csa_out)", "destroy all")
        columns = spice.table(data, ["csa"])
        return height, rise, signals.decay_time(columns["scale"], columns["csa"], EDGE_AT)

    def decide(self, vth, **settings):
        """One SAR decision: is hit set when the strobe window closes?

        hit_clr falls 50 ns before the charge edge and rises 200 ns after it,
        as the trim logic drives it, and hit is read where the logic samples it.
        Near the threshold cmp can give a runt that the latch does not take, so
        the decision is the latch's, as it is for the logic.
        """
        self.configure(vth=vth, window=True, **settings)
        found = self.analysis(
            "save v(hit)",
            f"tran 2n {EDGE_AT + 250e-9:g} 0 2n",
            f"meas tran hit_v find v(hit) at={EDGE_AT + 199e-9:g}",
            "destroy all",
            expect=["hit_v"],
        )
        return bool(found["hit_v"] > self.state["vdd"] / 2)

    def select_tpk(self, report=print):
        """tpk code whose 10 fC peaking time at 27 C and 1.8 V lies nearest 90 ns.

        The peaking time rises with the code, so the code nearest the estimate
        from code 4 and its neighbours are enough.
        """
        times = {}

        def measure(code):
            if code not in times:
                _, times[code] = self.pulse(f"tpk{code}", tpk=code, temp=WAFER_TEMP, vdd=WAFER_VDD)
                report(f"tpk code {code}: peaking {times[code] * 1e9:.1f} ns")
            return times[code]

        nominal = measure(4)
        # code k scales the time constants by about 0.6 + 0.114 k
        guess = round((0.6 + 0.114 * 4) * TARGET_PEAKING / nominal / 0.114 - 0.6 / 0.114)
        measure(min(7, max(0, guess)))
        while True:
            best = signals.nearest_code(times, TARGET_PEAKING)
            neighbour = best + (1 if times[best] < TARGET_PEAKING else -1)
            if not 0 <= neighbour <= 7 or neighbour in times:
                return best
            measure(neighbour)

    def v0_from_pulses(self, tpk, trim=8, pol=0, temp=WAFER_TEMP, vdd=WAFER_VDD, offsets=None, report=print):
        """Baseline, V0 = 2 V5 - V10 at a fixed code, and how far below each peak its threshold lay.

        The comparator's overdrive on a pulse and the baseline are common to both
        thresholds and cancel, as they do in production, where device noise
        would bias a threshold found on the idle baseline.  The offsets of an
        earlier search (the other polarity) narrow the brackets of this one.
        """
        settings = dict(tpk=tpk, trim=trim, pol=pol, temp=temp, vdd=vdd)
        self.configure(charge=0.0, window=False, **settings)
        baseline = self.analysis("op", "print v(out)", "destroy all", expect=["v(out)"])["v(out)"]
        found, thresholds = {}, []
        for charge in (5e-15, 10e-15):
            peak, _ = self.pulse(f"v0_{charge * 1e15:g}fc", charge=charge, **settings)
            top = baseline + peak
            if offsets:
                bracket = self._bracket(top, top - offsets[charge], 4, 4)
            elif found:
                # the larger pulse fires further below its peak (0.6 to 0.8 mV more at 10 fC)
                bracket = self._bracket(top, top - found[5e-15], 6, 2)
            else:
                bracket = None
            edge = self._half_fire(charge, top, settings, bracket)
            report(f"{charge * 1e15:g} fC: peak {top:.4f} V, half-fire threshold {edge:.4f} V")
            found[charge] = top - edge
            thresholds.append(edge)
        return baseline, signals.v0_from_pulses(*thresholds), found

    @staticmethod
    def _bracket(top, guess, below, above):
        """A bracket around guess on the 0.25 mV grid of the default bracket, below and above steps wide."""
        origin = top - 3e-3
        steps = round((guess - origin) / HALF_FIRE_TOLERANCE)
        return origin + (steps - below) * HALF_FIRE_TOLERANCE, origin + (steps + above) * HALF_FIRE_TOLERANCE

    def _half_fire(self, charge, top, settings, bracket=None):
        # the comparator fires about 1 mV below the peak. in a mismatch sample its offset
        # moves that by several mV (-4 to +10 mV in the ten samples), so a sample starts wide
        if bracket:
            low, high = bracket
        elif self.corner.mismatch:
            low, high = top - SAMPLE_SPAN, top + SAMPLE_SPAN
        else:
            low, high = top - 3e-3, top + 1e-3
        while True:
            try:
                return signals.half_fire_threshold(lambda vth: self.decide(vth, charge=charge, **settings), low, high, HALF_FIRE_TOLERANCE)
            except signals.BracketError:
                if high - low > 2 * HALF_FIRE_SPAN:
                    raise
                low, high = low - (high - low), high + (high - low)
