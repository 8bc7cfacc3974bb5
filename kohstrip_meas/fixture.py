"""The channel testbench that the command benches share."""

import os
import re

from .spice import ROOT

BUS = {"trim": 4, "tpk": 3, "ifb": 2}
LOGIC_DRIVEN = ["trim3", "trim2", "trim1", "trim0", "inj", "hit_clr", "csa_rst"]
EDGE = 1e-9
CLOCK = 100e-9
RTL = os.path.join(ROOT, "rtl", "kohstrip_trim.sv")
TIMING = ("POR_CYCLES", "RESET_CYCLES", "SETTLE_CYCLES", "RETURN_CYCLES", "WAIT_CYCLES")
NEEDED = (1, 4, 16, 64)


def bits(name, value):
    width = BUS[name]
    if not 0 <= value < 1 << width:
        raise ValueError(f"{name} code {value} does not fit {width} bits")
    return {f"{name}{index}": (value >> index) & 1 for index in range(width)}


class Channel:
    """One kohstrip channel with its sensor, loads and pin drivers.

    Digital pins are driven through 1 kOhm with 1 ns edges, either at a fixed
    level, from a list of (time, level) events, or by the trim logic.
    """

    def __init__(self, vdd, cdet="10p", ileak=10e-9, ifb=1, trim=8, tpk=4, pol=0, cal_hi=1.0, cal_lo=0.8, vth=0.7, qsens=0.0, tq=1e-3, logic=False, top="kohstrip"):
        self.vdd = vdd
        self.top = top
        self.cdet = cdet
        self.ileak = ileak
        self.cal_hi = cal_hi
        self.cal_lo = cal_lo
        self.vth = vth
        self.qsens = qsens
        self.tq = tq
        self.logic = logic
        self.levels = {"inj": pol, "csa_rst": 0, "hit_clr": 1, "pol": pol}
        self.levels.update(bits("trim", trim))
        self.levels.update(bits("tpk", tpk))
        self.levels.update(bits("ifb", ifb))
        self.levels["lk_in_en"] = 1 if ileak > 0 else 0
        self.levels["lk_out_en"] = 1 if ileak < 0 else 0
        self.events = {}
        self.ramps = {}

    def ramp(self, name, events, duration=1e-6):
        """Move the bench level cal_hi, cal_lo or vth to each (time, volts) in a linear ramp."""
        if name not in ("cal_hi", "cal_lo", "vth"):
            raise ValueError(f"{name} is not a bench level")
        self.ramps[name] = (sorted(events), duration)

    def _level(self, name, value):
        if name not in self.ramps:
            return f"v{name} {name}_drv 0 dc {value:g}"
        events, duration = self.ramps[name]
        points = [(0.0, value)]
        for time, target in events:
            if time <= points[-1][0]:
                raise ValueError(f"{name}: ramps at {time} overlap")
            points += [(time, points[-1][1]), (time + duration, target)]
        return f"v{name} {name}_drv 0 pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"

    def drive(self, pin, events):
        """Drive pin from (time, level) events; it starts at its present level."""
        self.events[pin] = sorted(events)

    def _source(self, pin):
        high = self.vdd
        start = self.levels[pin] * high
        events = self.events.get(pin)
        if not events:
            return f"v{pin} {pin}_drv 0 dc {start:g}"
        points = [(0.0, start)]
        level = start
        for time, value in events:
            if time <= points[-1][0]:
                raise ValueError(f"{pin}: events at {time} overlap")
            points.append((time, level))
            level = value * high
            points.append((time + EDGE, level))
        return f"v{pin} {pin}_drv 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"

    def netlist(self, trim_logic=None):
        pins = ["inj", "csa_rst", "trim3", "trim2", "trim1", "trim0", "tpk2", "tpk1", "tpk0", "pol", "ifb1", "ifb0", "lk_in_en", "lk_out_en", "hit_clr"]
        driven_by_logic = LOGIC_DRIVEN if self.logic else []
        lines = [
            f"vvdd vdd 0 dc {self.vdd:g}",
            "iiref vdd iref dc 10u",
            self._level("cal_hi", self.cal_hi),
            "rcal_hi cal_hi_drv cal_hi 100",
            self._level("cal_lo", self.cal_lo),
            "rcal_lo cal_lo_drv cal_lo 100",
            self._level("vth", self.vth),
            "rvth vth_drv vth 100",
            f"xsensor in 0 kohstrip_sensor cdet={self.cdet} ileak={self.ileak:g} qsens={self.qsens:g} tq={self.tq:g}",
            f"xdut vdd 0 in out iref vth cal_hi cal_lo inj csa_rst trim3 trim2 trim1 trim0 tpk2 tpk1 tpk0 pol ifb1 ifb0 lk_in_en lk_out_en cmp hit hit_clr {self.top}",
            "cmonitor out 0 0.5p",
            # without these guesses the operating point failed at ss_hot with pol = 1, csa_out at vdd.
            # the second pair names the same nets in the extracted core, and ngspice ignores the absent pair
            f".nodeset v(in)=0.71 v(xdut.csa_out)={0.528 * self.vdd:.3f} v(xdut.xcore.xcsa.x)=0.45 v(xdut.xcore.xkrum.vc)=0.51"
            " v(xdut.xcore.xcsa_x)=0.45 v(xdut.xcore.xkrum_vc)=0.51",
            "ccmp cmp 0 5f",
            "chit hit 0 5f",
        ]
        for pin in pins:
            if pin in driven_by_logic:
                continue
            lines.append(self._source(pin))
            lines.append(f"r{pin} {pin}_drv {pin} 1k")
        if self.logic:
            lines.extend(trim_logic.netlist(self.vdd))
        return "\n".join(lines)


def logic_parameters(text):
    """The parameters of kohstrip_trim's parameter list, each a plain integer."""
    header = re.search(r"\bmodule\s+kohstrip_trim\s*#\s*\((.*?)\)\s*\(", text, re.S)
    if not header:
        raise ValueError("kohstrip_trim has no parameter list")
    body = re.sub(r"//[^\n]*|/\*.*?\*/", "", header.group(1), flags=re.S)
    parameters = {}
    for entry in body.split(","):
        found = re.fullmatch(r"\s*parameter\s+(?:int\s+)?([A-Za-z_]\w*)\s*=\s*(\d+)\s*", entry)
        if not found:
            raise ValueError(f"cannot read the logic parameter {entry.strip()!r}")
        name, value = found.group(1), int(found.group(2))
        if name in parameters:
            raise ValueError(f"logic parameter {name} is given twice")
        parameters[name] = value
    missing = [name for name in TIMING if name not in parameters]
    if missing:
        raise ValueError(f"logic parameters missing: {', '.join(missing)}")
    # the strobe and its arming cycle lie inside the return interval
    if parameters["RETURN_CYCLES"] < 3 or min(parameters[name] for name in TIMING) < 2:
        raise ValueError(f"logic timing too short for its state machine: {parameters}")
    return parameters


def trim_cycles(timing, votes):
    """Clock cycles from the edge that takes start to done in a trim."""
    pairs = 4 * NEEDED[votes]
    return timing["RESET_CYCLES"] + timing["SETTLE_CYCLES"] + pairs * (timing["RETURN_CYCLES"] + timing["WAIT_CYCLES"]) - timing["WAIT_CYCLES"]


def count_cycles(timing, votes):
    """Clock cycles from the edge that takes start to done in a count."""
    return NEEDED[votes] * (timing["RETURN_CYCLES"] + timing["WAIT_CYCLES"])


class TrimLogic:
    """rtl/kohstrip_trim.sv in d_cosim, with its bench-side pins."""

    def __init__(self, vvp=None, mode=0, votes=1, rst_release=0.5e-6, starts=(), rtl=RTL):
        self.vvp = vvp or os.path.join(ROOT, "build", "rtl", "kohstrip_trim.vvp")
        if not os.path.exists(self.vvp):
            raise FileNotFoundError(f"{self.vvp} is missing (run make rtl)")
        with open(rtl) as source:
            self.timing = logic_parameters(source.read())
        self.mode = mode
        self.votes = votes
        self.rst_release = rst_release
        self.starts = list(starts)
        self.mode_events = []
        self.votes_events = []

    def netlist(self, vdd):
        high = vdd
        lines = [
            # a digital clock: an analog one forces four breakpoints a cycle and triples the run time.
            # init_phase=0 puts the rising edges at 50 ns past each 100 ns, so bench events on
            # whole multiples of 100 ns stay half a cycle from the edges that sample them
            "vclock_control clock_control 0 dc 1",
            "aclock clock_control d_clk clock",
            f".model clock d_osc cntl_array=[0 2] freq_array=[{1 / CLOCK:g} {1 / CLOCK:g}] duty_cycle=0.5 init_phase=0 rise_delay=0.1n fall_delay=0.1n",
            f"vrst_n rst_n 0 pwl(0 0 {self.rst_release:g} 0 {self.rst_release + EDGE:g} {high:g})",
        ]
        start = [(0.0, 0.0)]
        for time in self.starts:
            start += [(time, 0.0), (time + EDGE, high), (time + CLOCK * 2, high), (time + CLOCK * 2 + EDGE, 0.0)]
        lines.append("vstart start 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in start) + ")")
        lines.append(f"vmode mode 0 {self._pwl(self.mode, self.mode_events, high)}")
        for index in (1, 0):
            events = [(time, (value >> index) & 1) for time, value in self.votes_events]
            lines.append(f"vvotes{index} votes{index} 0 {self._pwl((self.votes >> index) & 1, events, high)}")
        lines.append(f"vload load 0 dc 0")
        for index in range(4):
            lines.append(f"vcode_in{index} code_in{index} 0 dc 0")
        lines += [
            "abridge_in [rst_n start mode votes1 votes0 pol hit load code_in3 code_in2 code_in1 code_in0]"
            " [d_rst_n d_start d_mode d_votes1 d_votes0 d_pol d_hit d_load d_code_in3 d_code_in2 d_code_in1 d_code_in0] bridge_in",
            f".model bridge_in adc_bridge in_low={high / 2:g} in_high={high / 2:g} rise_delay=0.1n fall_delay=0.1n",
            "alogic [d_clk d_rst_n d_start d_mode d_votes1 d_votes0 d_pol d_hit d_load d_code_in3 d_code_in2 d_code_in1 d_code_in0]"
            " [d_trim3 d_trim2 d_trim1 d_trim0 d_inj d_hit_clr d_csa_rst d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_busy d_done] trim_logic",
            f'.model trim_logic d_cosim simulation="ivlng" sim_args=["{self.vvp}"]',
            "abridge_out [d_trim3 d_trim2 d_trim1 d_trim0 d_inj d_hit_clr d_csa_rst d_busy d_done d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]"
            " [trim3_drv trim2_drv trim1_drv trim0_drv inj_drv hit_clr_drv csa_rst_drv busy done count6 count5 count4 count3 count2 count1 count0] bridge_out",
            f".model bridge_out dac_bridge out_low=0 out_high={high:g} t_rise=1n t_fall=1n",
        ]
        for node in ["busy", "done"] + [f"count{index}" for index in range(7)]:
            lines.append(f"r{node} {node} 0 1meg")
        for pin in LOGIC_DRIVEN:
            lines.append(f"r{pin} {pin}_drv {pin} 1k")
        return lines

    @staticmethod
    def _pwl(level, events, high):
        if not events:
            return f"dc {level * high:g}"
        points = [(0.0, level * high)]
        for time, value in sorted(events):
            points += [(time, points[-1][1]), (time + EDGE, value * high)]
        return "pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"
