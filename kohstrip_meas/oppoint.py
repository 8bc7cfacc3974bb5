"""Operating-point tables: saturation margin of every MOSFET and on-resistance of the switches."""

import fnmatch
import re

from .signals import MeasurementError

PARAMETERS = ("vds", "vdsat", "id", "gds")
KIT_FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
PRINTED = re.compile(r"^@(m\.[\w.]+)\[(\w+)\]\s*=\s*([-+0-9.eE]+)\s*$")
# below this a device carries no current worth a margin, such as an idle booster or a unit behind an open switch
OFF_CURRENT = 100e-12


def _blocks(text):
    """Subcircuit bodies by name, continuation lines joined."""
    blocks = {}
    current = None
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise MeasurementError(f"a .subckt line without a name: {line!r}")
            current = fields[1].lower()
            blocks[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            blocks[current].append(fields)
    return blocks


def _model(fields):
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) < 2:
        raise MeasurementError(f"instance {fields[0]} names no subcircuit")
    return names[-1].lower()


def fets(text, instance):
    """Full ngspice names of the kit MOSFETs below one top-level instance line.

    text holds every subcircuit; instance is the top instance line, such as
    'xdut vdd 0 in ... kohstrip'.  A kit MOSFET is itself a subcircuit around
    one M device, so its name ends in .msky130_fd_pr__MODEL.
    """
    blocks = _blocks(text)
    found = []

    def walk(fields, path):
        model = _model(fields)
        name = fields[0].lower()
        if KIT_FET.match(model):
            found.append(f"m.{'.'.join(path + [name])}.m{model}")
            return
        if model not in blocks:
            return
        for inner in blocks[model]:
            if inner[0].lower().startswith("x"):
                walk(inner, path + [name])

    walk(instance.split(), [])
    if not found:
        raise MeasurementError("no kit MOSFET below " + instance.split()[0])
    return found


def print_commands(devices):
    """ngspice lines that print every parameter the table needs."""
    return [f"print " + " ".join(f"@{device}[{parameter}]" for parameter in PARAMETERS) for device in devices]


def parse(lines, devices):
    """Parameters of each device from the printed lines; every one must be there."""
    values = {device: {} for device in devices}
    for line in lines:
        match = PRINTED.match(line.strip())
        if not match:
            continue
        device, parameter, number = match.group(1).lower(), match.group(2).lower(), float(match.group(3))
        if device in values:
            values[device][parameter] = number
    for device, found in values.items():
        missing = [parameter for parameter in PARAMETERS if parameter not in found]
        if missing:
            raise MeasurementError(f"{device}: no value for " + ", ".join(missing))
    return values


def short_name(device):
    """x-path of a device without the m. prefix and the kit's inner M name."""
    parts = device.split(".")
    if len(parts) < 3 or parts[0] != "m":
        raise MeasurementError(f"{device} is not a full MOSFET name")
    return ".".join(parts[1:-1])


def classify(values, exempt):
    """One row a device: margin in volts, on-resistance, and its class.

    exempt maps glob patterns of short names to the reason a device is not
    meant to be saturated (a switch, a logic gate).  Exempt devices get their
    on-resistance 1/gds; the others a margin |vds| - |vdsat|, or the class
    off where they carry no current.
    """
    rows = []
    for device, found in values.items():
        name = short_name(device)
        reason = next((why for pattern, why in exempt.items() if fnmatch.fnmatch(name, pattern)), None)
        margin = abs(found["vds"]) - abs(found["vdsat"])
        current = abs(found["id"])
        if reason is not None:
            kind = "exempt"
        elif current < OFF_CURRENT:
            kind = "off"
        else:
            kind = "saturated" if margin >= 0 else "triode"
        resistance = 1.0 / found["gds"] if found["gds"] > 0 else float("inf")
        rows.append({"name": name, "kind": kind, "margin": margin, "vds": found["vds"], "vdsat": found["vdsat"], "id": found["id"], "ron": resistance, "reason": reason or ""})
    return rows


def worst(rows):
    """The judged row with the least margin."""
    judged = [row for row in rows if row["kind"] in ("saturated", "triode")]
    if not judged:
        raise MeasurementError("no device to judge")
    return min(judged, key=lambda row: row["margin"])


def format_table(rows, title):
    lines = [f"{title}", f"{'device':48s} {'class':9s} {'vds':>8s} {'vdsat':>8s} {'margin':>8s} {'id':>10s} {'ron':>10s}  reason"]
    for row in sorted(rows, key=lambda row: (row["kind"] != "triode", row["kind"], row["margin"])):
        ron = f"{row['ron']:10.4g}" if row["kind"] == "exempt" else f"{'':10s}"
        lines.append(f"{row['name']:48s} {row['kind']:9s} {row['vds']:8.4f} {row['vdsat']:8.4f} {row['margin']:8.4f} {row['id']:10.3e} {ron}  {row['reason']}")
    return "\n".join(lines)
