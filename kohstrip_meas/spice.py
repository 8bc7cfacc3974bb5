"""ngspice runs of the command benches, on the netlists that signoff hands over."""

import os
import re
import subprocess
import threading

import numpy as np

from .signals import MeasurementError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
FAILED = re.compile(r"(error|failed|aborted|singular matrix|timestep too small)", re.IGNORECASE)
# gmin stepping may fail on the way to an operating point; source stepping is the last resort,
# and where it fails ngspice goes on from a transient guess, so that warning stays an error
TOLERATED = ("warning",)
FATAL_WARNING = re.compile(r"source stepping failed", re.IGNORECASE)
PROMPT = re.compile(r"^ngspice \d+ -> ")
REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!$")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
BLOCKS = ["kohstrip_bias", "kohstrip_csa", "kohstrip_krum", "kohstrip_core", "kohstrip_shaper", "kohstrip_comp"]


class SimulationError(RuntimeError):
    pass


MISMATCH_SWITCH = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def mismatch_sample(header):
    """True where the corner's header switches the kit's mismatch on."""
    settings = MISMATCH_SWITCH.findall(header)
    if len(settings) != 1 or settings[0] not in ("0", "1"):
        raise SimulationError(f"the header sets MC_MM_SWITCH {len(settings)} times: {settings}")
    return settings[0] == "1"


PASSIVES = {"tt": ("nom", "typical"), "ss": ("high", "high"), "ff": ("low", "low")}


def model_header(process, vdd=1.8, temp=27.0):
    """Model includes of one process corner with its passives, as the corners of signoff/kohstrip.toml pair them."""
    if process not in PASSIVES:
        raise SimulationError(f"no corner {process}; one of " + ", ".join(PASSIVES))
    level, rescap = PASSIVES[process]
    combined = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.tech", "combined")
    lines = [f"* {process}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined}/continuous/parameters_fet_{process}.spice"]
    lines += [f".include {combined}/continuous/parameters_{part}_{level}.spice" for part in ("res", "cap")]
    lines += [f".include {combined}/continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {combined}/corners/{process}.spice", f".include {combined}/corners/{process}/specialized_cells.spice"]
    lines += [f".include {combined}/rescap/res_{rescap}__cap_{rescap}{suffix}.spice" for suffix in ("", "__lin")]
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


class Corner:
    """The corner and files that signoff sets for one run of a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.directory = environ["SIGNOFF_DIR"]
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not os.path.exists(path):
                raise SimulationError(f"signoff file {path} is missing")
        with open(self.header) as handle:
            self.mismatch = mismatch_sample(handle.read())

    @classmethod
    def standalone(cls, directory, process="tt", vdd=1.8, temp=27.0):
        """A corner outside signoff: the kit's models of the process with its passives, and the block schematics."""
        os.makedirs(directory, exist_ok=True)
        header = os.path.join(directory, "header.spice")
        with open(header, "w") as handle:
            handle.write(model_header(process, vdd, temp))
        cells = os.path.join(directory, "cells.spice")
        with open(cells, "w") as handle:
            handle.write("* block schematics\n")
            for block in BLOCKS:
                with open(os.path.join(ROOT, "spice", f"{block}.spice")) as source:
                    handle.write(source.read() + "\n")
        return cls({"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells, "SIGNOFF_DIR": directory, "SIGNOFF_CORNER": process, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp)})

    def preamble(self):
        """Model and cell includes of this corner."""
        lines = [f".include {self.header}", f".include {self.netlist}", f".include {ROOT}/spice/kohstrip.spice", f".include {ROOT}/bench/sensor.spice"]
        return "\n".join(lines)


def _bad_line(line):
    if PROMPT.match(line) or _small_reversal(line):
        return False
    if FATAL_WARNING.search(line):
        return True
    return bool(FAILED.search(line)) and not line.lower().lstrip().startswith(TOLERATED)


def _small_reversal(line):
    """The Icarus shim reports a step back of the analog solver behind the logic.

    The logic then waits for the analog time to catch up and takes its inputs
    that much late.  The benches change the logic's inputs 50 ns from any
    rising clock edge, and hit settles 100 ns before the edge that samples it,
    so a step back of up to 25 ns (seen: 11 ns, within the 20 ns largest
    analog step) cannot move a decision.  Larger ones stay errors.
    """
    match = REVERSAL.search(line)
    return bool(match) and 0 <= float(match.group(1)) - float(match.group(2)) < 25e-9


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    """A capacitance such as 10p or 1e-11 as a number."""
    text = str(text).strip().lower()
    try:
        if text and text[-1] in SUFFIX:
            return float(text[:-1]) * SUFFIX[text[-1]]
        return float(text)
    except ValueError as exc:
        raise SimulationError(f"{text!r} is not a capacitance") from exc


def figures(text):
    """name = number lines of an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def run(deck, directory, name, expect=(), timeout=1800):
    """Run one deck in batch mode and return the figures that it printed.

    Every name in expect must be printed, and no line may report an error, so
    that a failed measure never passes on as an old value.
    """
    os.makedirs(directory, exist_ok=True)
    init = os.path.join(directory, ".spiceinit")
    if not os.path.exists(init):
        # the kit's scale and nf handling need hsa before the netlist is read
        with open(init, "w") as handle:
            handle.write(SPICEINIT)
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=directory, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from exc
    log = done.stdout + done.stderr
    with open(os.path.join(directory, f"{name}.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}; see {name}.log")
    bad = [line for line in log.splitlines() if _bad_line(line)]
    if bad:
        raise SimulationError(f"{name}: " + bad[0].strip())
    found = figures(done.stdout)
    missing = [key for key in expect if key.lower() not in found]
    if missing:
        raise SimulationError(f"{name}: no figure for " + ", ".join(missing))
    return found


def table(path, names, merge_repeated_times=False):
    """Columns of a wrdata file, which writes a scale column before each vector.

    With the trim logic in d_cosim a time point can repeat where an event
    lands; merge_repeated_times keeps the last row of each repeated time.
    """
    if not os.path.exists(path):
        raise SimulationError(f"no data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if merge_repeated_times and len(data) > 1:
        step = np.diff(data[:, 0])
        if np.any(step < 0):
            raise MeasurementError(f"{path}: time runs backwards")
        data = data[np.append(step > 0, True)]
    if data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


class Session:
    """One ngspice process in pipe mode, so that the kit is read once for many analyses."""

    MARK = "__kohstrip_done__"

    def __init__(self, text, directory, name, timeout=1800):
        os.makedirs(directory, exist_ok=True)
        init = os.path.join(directory, ".spiceinit")
        if not os.path.exists(init):
            with open(init, "w") as handle:
                handle.write(SPICEINIT)
        self.name = name
        self.timeout = timeout
        self.path = os.path.join(directory, f"{name}.sp")
        with open(self.path, "w") as handle:
            handle.write(text)
        self.log = open(os.path.join(directory, f"{name}.log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", self.path], cwd=directory, stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")

    def command(self, *lines):
        """Send lines, wait for them to finish and return what ngspice printed."""
        if self.process.poll() is not None:
            raise SimulationError(f"{self.name}: ngspice has exited")
        text = "".join(line + "\n" for line in lines) + f"echo {self.MARK}\n"
        self.log.write(text)
        self.process.stdin.write(text)
        self.process.stdin.flush()
        output = []
        timer = threading.Timer(self.timeout, self.process.kill)
        timer.start()
        try:
            while True:
                line = self.process.stdout.readline()
                if not line:
                    raise SimulationError(f"{self.name}: ngspice stopped during {lines[0]!r}")
                if line.strip() == self.MARK:
                    break
                output.append(line.rstrip("\n"))
        finally:
            timer.cancel()
        self.log.write("\n".join(output) + "\n")
        self.log.flush()
        bad = [line for line in output if _bad_line(line)]
        if bad:
            raise SimulationError(f"{self.name}: {bad[0].strip()}")
        return output

    def figures(self, *lines, expect=()):
        found = figures("\n".join(self.command(*lines)))
        missing = [key for key in expect if key.lower() not in found]
        if missing:
            raise SimulationError(f"{self.name}: no figure for " + ", ".join(missing))
        return found

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
