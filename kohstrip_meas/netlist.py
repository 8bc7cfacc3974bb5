"""Subcircuit text taken from the netlists that signoff hands over."""

from .spice import SimulationError, farads


def _span(lines, name):
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            start = index
        elif start is not None and fields and fields[0].lower() == ".ends":
            return start, index + 1
    raise SimulationError(f"no subcircuit {name} in the netlist")


def subckt(text, name):
    """The .subckt NAME ... .ends block, continuation lines joined."""
    lines = text.replace("\n+", " ").splitlines()
    start, end = _span(lines, name)
    return lines[start:end]


def without(text, name):
    """The netlist text without the .subckt NAME ... .ends block, continuation lines joined."""
    lines = text.replace("\n+", " ").splitlines()
    start, end = _span(lines, name)
    return "\n".join(lines[:start] + lines[end:]) + "\n"


def has_block(text, name):
    try:
        subckt(text, name)
    except SimulationError:
        return False
    return True


def rename(block, old, new):
    """Rename a subcircuit block and every instance of old inside it."""
    renamed = []
    for line in block:
        fields = line.split()
        if fields and fields[0].lower() in (".subckt", ".ends") and len(fields) > 1 and fields[1].lower() == old.lower():
            fields[1] = new
            line = " ".join(fields)
        renamed.append(line)
    return renamed


def replace_model(block, old, new):
    out = []
    for line in block:
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            fields = [new if (field.lower() == old.lower() and "=" not in field) else field for field in fields]
            line = " ".join(fields)
        out.append(line)
    return out


def is_extracted(block):
    """True where the block carries wiring capacitors, as an extracted netlist does and a schematic does not."""
    return any(line.split()[0].lower().startswith("c") for line in block if line.split())


def wire_loads(block, first, second):
    """Capacitance of a drawn block's wiring on two nets: each net's own, and between them.

    Every C element of the block counts, and a coupling to any other net is
    taken as a load to ground.
    """
    own = {first: 0.0, second: 0.0}
    between = 0.0
    found = 0
    for line in block:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) != 4:
            raise SimulationError(f"unparsed capacitor line: {line!r}")
        nets = {fields[1], fields[2]}
        value = farads(fields[3])
        found += 1
        if nets == {first, second}:
            between += value
        else:
            for net in own:
                if net in nets:
                    own[net] += value
    if not found:
        raise SimulationError("the block has no capacitor: not an extracted netlist")
    return own[first], own[second], between


def ports(text, name):
    return subckt(text, name)[0].split()[2:]



def open_loop(cells, parent, child, instance_name=None):
    """Copy of subcircuit parent with the child's fb port split from its amplifier output.

    The child's amp_out (or csa_out) and fb ports must share one node in parent.
    A series source vinj (AC {acv}) joins them again and iinj (AC {aci}) feeds
    fb, so that the parent keeps its operating point and loading.
    """
    block = subckt(cells, parent)
    child_ports = ports(cells, child)
    output = "amp_out" if "amp_out" in child_ports else "csa_out"
    if "fb" not in child_ports or output not in child_ports:
        raise SimulationError(f"{child} has no fb and {output} ports to break")
    candidates = [(i, line.split()) for i, line in enumerate(block) if line.split() and line.split()[0].lower().startswith("x") and line.split()[-1].lower() == child.lower()]
    if instance_name is not None:
        candidates = [c for c in candidates if c[1][0].lower() == instance_name.lower()]
    if len(candidates) != 1:
        raise SimulationError(f"expected one instance of {child} in {parent}, found {len(candidates)}")
    index, fields = candidates[0]
    amplifier = fields[1 + child_ports.index(output)]
    if fields[1 + child_ports.index("fb")] != amplifier:
        raise SimulationError(f"{parent} does not join fb of {fields[0]} to its amplifier output")
    fields[1 + child_ports.index("fb")] = "loop_fb"
    block[index] = " ".join(fields)
    block = rename(block, parent, f"{parent}_open")
    probe = [f"vinj loop_fb {amplifier} dc 0 ac {{acv}}", "iinj 0 loop_fb dc 0 ac {aci}"]
    return block[:-1] + probe + block[-1:], amplifier



def _gate_on(fields, net):
    """Whether an instance line is a kit MOSFET with its gate on net."""
    if len(fields) < 6 or not fields[0].lower().startswith("x"):
        return False
    model = [field for field in fields[1:] if "=" not in field][-1].lower()
    return model.startswith("sky130_fd_pr__") and "fet" in model and fields[2] == net


def has_gate_on(cells, block, net="in"):
    """Whether a MOSFET of block itself (not of its children) has its gate on net."""
    try:
        lines = subckt(cells, block)
    except SimulationError:
        return False
    return any(_gate_on(line.split(), net) for line in lines[1:-1])


def open_at_gates(cells, block, net="in"):
    """Copy of subcircuit block with every MOSFET gate on its port net moved to loop_fb.

    This breaks a loop at the gates of an amplifier's input device, which
    works on a hierarchical schematic and on a flat extracted netlist alike.
    A series source vinj (AC {acv}) joins net to loop_fb again and iinj
    (AC {aci}) feeds loop_fb.
    """
    lines = subckt(cells, block)
    if net not in lines[0].split()[2:]:
        raise SimulationError(f"{block} has no port {net}")
    moved = 0
    for index, line in enumerate(lines[1:-1], start=1):
        fields = line.split()
        if _gate_on(fields, net):
            fields[2] = "loop_fb"
            lines[index] = " ".join(fields)
            moved += 1
    if not moved:
        raise SimulationError(f"no MOSFET gate on {net} in {block}")
    lines = rename(lines, block, f"{block}_open")
    probe = [f"vinj loop_fb {net} dc 0 ac {{acv}}", "iinj 0 loop_fb dc 0 ac {aci}"]
    return lines[:-1] + probe + lines[-1:]
