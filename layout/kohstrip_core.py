#!/usr/bin/env python3
import fnmatch
import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ["spice/kohstrip_core.spice", "spice/kohstrip_csa.spice", "spice/kohstrip_krum.spice"]
TOP = "kohstrip_core"
OUT = ROOT / "build/layout/kohstrip_core.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "hvtp": (78, 44),
}

# floorplan, um
WIDTH = 60.0
VSS_RAIL = (0.3, 1.5)
VDD_RAIL = (1.9, 3.1)
AREA_X0 = 4.0
AREA_X1 = 37.6
MIM_X1 = 58.6
CHANNEL_X0 = 38.58
TRACK_PITCH = 0.42
TRACK_WIDTH = 0.28
MAX_FINGER_W = 26.0
MAX_SEGMENT_L = 50.0
GAP = 0.6

BOTTOM_PORTS = ["in", "cal_hi", "cal_lo", "inj", "vref_k", "ib_csa", "ib_krum", "csa_rst", "trim3",
                "trim2", "trim1", "trim0", "ifb1", "ifb0", "lk_in_en", "lk_out_en"]
TOP_PORTS = ["csa_out"]
RAILS = {"vss": VSS_RAIL, "vdd": VDD_RAIL}
QUIET = ["in", "csa_out"]
GUARDED = ["in", "xkrum/ic"]
DIGITAL = ["csa_rst", "inj", "trim?", "ifb?", "lk_*_en", "xcsa/rst_*", "xcsa/inj_*", "xcsa/trim?_n", "xcsa/sel*",
           "xkrum/rst_*", "xkrum/ifb*", "xkrum/lkin_*", "xkrum/lkout_*", "xkrum/bd"]

# placement from the sensor side, by device name; "dummy:NET" adds a finger with every
# terminal on NET, "|" starts a new row and "ring" closes the body tie around the rows
PLACEMENT = [
    ["xcsa.xsinj*", "xcsa.xiinj*"],
    ["xcsa.xcinj"],
    ["bank", "xcsa.xct3_*", "|", "xcsa.xct2_*", "|", "xcsa.xct1_*", "|", "xcsa.xct0_*"],
    ["xcsa.xcf0"],
    # the krummenacher's gate and integrator capacitors near their devices, so that their short
    # trunks run beside no long digital one (csa_rst beside sy_g over 230 um coupled 26 fF)
    ["xkrum.xcsy"], ["xkrum.xcsx"], ["xkrum.xcgr"], ["xkrum.xcvc"],
    ["xcsa.xst3*", "xcsa.xst2*", "xcsa.xst1*", "xcsa.xst0*", "xcsa.xsf0*", "xcsa.xsrst*"],
    ["xcsa.xit*", "xcsa.xsel*", "xcsa.xisel*", "xcsa.xirst*"],
    # the krummenacher's buffers and switches follow the csa's, so that every control line ends
    # here; buffers apart from the switches, so that no band holds both their outputs and the
    # switched integrator nodes
    ["xkrum.xi*", "xkrum.xbdup"],
    ["xkrum.xsa1", "xkrum.xst1", "xkrum.xsc1", "xkrum.xshold*", "xkrum.xspark*", "xkrum.xsin*", "xkrum.xsout*",
     "xkrum.xsyoff", "xkrum.xsxoff", "xkrum.xbddn_*", "xkrum.xbloff", "xkrum.xbhoff", "xkrum.xnca"],
    # tail and replica-tail mirrors mirrored about the diode row, next to the pair, because kt
    # falls with csa_out during reset and its wiring must recharge from the 2.5 nA tail
    ["xkrum.xpt1_0", "xkrum.xpc1_0", "xkrum.xpt1_1", "xkrum.xpc1_1", "xkrum.xpt1_2", "xkrum.xpc1_2", "|",
     "xkrum.xpt0_0", "xkrum.xpc0_0", "xkrum.xpb_0", "xkrum.xpb_1", "xkrum.xpc0_1", "xkrum.xpt0_1", "|",
     "xkrum.xpc1_3", "xkrum.xpt1_3", "xkrum.xpc1_4", "xkrum.xpt1_4", "xkrum.xpc1_5", "xkrum.xpt1_5"],
    # krummenacher pair, ABBA rows with the csa_out side's odd unit in the middle row
    ["dummy:vdd", "xkrum.xma_0", "xkrum.xmb2_0", "xkrum.xmb2_1", "xkrum.xma_1", "dummy:vdd", "|",
     "dummy:vdd", "xkrum.xmb2_2", "xkrum.xma_2", "xkrum.xma_3", "xkrum.xmb2_3", "dummy:vdd", "|",
     "dummy:vdd", "xkrum.xma_4", "xkrum.xmb1_0", "xkrum.xmb2_4", "xkrum.xma_5", "dummy:vdd", "|",
     "dummy:vdd", "xkrum.xmb2_5", "xkrum.xma_6", "xkrum.xma_7", "xkrum.xmb2_6", "dummy:vdd", "|",
     "dummy:vdd", "xkrum.xma_8", "xkrum.xmb2_7", "xkrum.xmb2_8", "xkrum.xma_9", "dummy:vdd", "|",
     "dummy:vdd", "xkrum.xra_*", "xkrum.xrb_*", "dummy:vdd"],
    # every device on the integrator input ic right after the pair, for the shortest ic trunk
    ["xkrum.xdc_0", "xkrum.xdc_1", "xkrum.xdc_2", "xkrum.xdc_3", "xkrum.xdc_4", "xkrum.xdc_5", "|",
     "xkrum.xdc_6", "xkrum.xdc_7", "xkrum.xnkr_0", "xkrum.xnkc_0", "xkrum.xdc_8", "xkrum.xdc_9",
     "xkrum.xdc_*", "xkrum.xnkr_*", "xkrum.xnkc_*"],
    # integrator dump diodes, stacked pairs interleaved
    ["xkrum.xdt_0", "xkrum.xdb_0", "xkrum.xdt_1", "xkrum.xdb_1", "xkrum.xdt_2", "xkrum.xdb_2", "|",
     "xkrum.xdb_3", "xkrum.xdt_3", "xkrum.xdb_4", "xkrum.xdt_4", "xkrum.xdb_5", "xkrum.xdt_5", "|",
     "xkrum.xdt_6", "xkrum.xdb_6", "xkrum.xdt_7", "xkrum.xdb_7", "xkrum.xdt_8", "xkrum.xdb_8",
     "xkrum.xdt_*", "xkrum.xdb_*"],
    ["xkrum.xbl*", "xkrum.xbh*", "xkrum.xdbl_*", "xkrum.xdbh_*", "xkrum.xbph"],
    ["xkrum.xpq*", "xkrum.xcx", "xkrum.xcy", "xkrum.xpx"],
    ["xkrum.xdy", "xkrum.xdx", "xkrum.xnx2"],
    # vc's follower beside the steering pair that shares its gate
    ["xkrum.xfa_0", "xkrum.xfb_0", "xkrum.xfb_1", "xkrum.xfa_1", "xkrum.xpkf_0", "xkrum.xfb_2",
     "xkrum.xfa_2", "xkrum.xfa_3", "xkrum.xfb_3"],
    ["xkrum.xfd_0", "xkrum.xfm_0"],
    # compensation sink and its diode, interleaved two to one
    ["xkrum.xsr_0", "xkrum.xdr_0", "xkrum.xsr_1", "xkrum.xsr_2", "xkrum.xdr_1", "xkrum.xsr_3", "|",
     "xkrum.xsr_4", "xkrum.xdr_2", "xkrum.xsr_5", "xkrum.xsr_6", "xkrum.xdr_3", "xkrum.xsr_7", "|",
     "xkrum.xsr_8", "xkrum.xdr_4", "xkrum.xsr_9", "xkrum.xsr_10", "xkrum.xdr_5", "xkrum.xsr_11", "|",
     "xkrum.xsr_12", "xkrum.xdr_6", "xkrum.xsr_13", "xkrum.xsr_14", "xkrum.xdr_7", "xkrum.xsr_15", "|",
     "xkrum.xsr_16", "xkrum.xdr_8", "xkrum.xsr_17", "xkrum.xsr_18", "xkrum.xdr_9", "xkrum.xsr_19",
     "xkrum.xsr_*", "xkrum.xdr_*"],
    ["xkrum.xsy", "xkrum.xbpl"],
    ["xkrum.xsx", "xkrum.xpp2", "xkrum.xpp"],
    # reference mirror with its copies in the middle rows
    ["xkrum.xpk_0", "xkrum.xpk_1", "xkrum.xpk_2", "xkrum.xpk_3", "xkrum.xpk_4", "xkrum.xpk_5", "|",
     "xkrum.xpk_6", "xkrum.xpk_7", "xkrum.xpka_0", "xkrum.xpkc_0", "xkrum.xpk_8", "xkrum.xpk_9", "|",
     "xkrum.xpk_10", "xkrum.xpk_11", "xkrum.xpkb_0", "xkrum.xpkh_0", "xkrum.xpk_12", "xkrum.xpk_13", "|",
     "xkrum.xpk_14", "xkrum.xpk_15", "xkrum.xpkc_1", "xkrum.xpk_16", "xkrum.xpk_17", "xkrum.xpk_18", "|",
     "xkrum.xpk_19", "xkrum.xpk_20", "xkrum.xpk_21", "xkrum.xpk_22", "xkrum.xpk_23", "xkrum.xpk_24",
     "xkrum.xpk_*", "xkrum.xpka_*", "xkrum.xpkc_*", "xkrum.xpkb_*", "xkrum.xpkh_*"],
    # booster tails interleaved, divider diodes between them
    ["xkrum.xthl_0", "xkrum.xthh_0", "xkrum.xthl_1", "xkrum.xthh_1", "xkrum.xthl_2", "xkrum.xthh_2", "|",
     "xkrum.xthl_3", "xkrum.xthh_3", "xkrum.xna_0", "xkrum.xna_1", "xkrum.xthh_4", "xkrum.xthl_4", "|",
     "xkrum.xna_2", "xkrum.xna_3", "xkrum.xna_4", "xkrum.xna_5", "xkrum.xna_6", "xkrum.xna_7", "|",
     "xkrum.xna_8", "xkrum.xna_9", "xkrum.xna0_0", "xkrum.xna1_0", "xkrum.xna_10", "|",
     "xkrum.xna_11", "xkrum.xna_12", "xkrum.xna_13", "xkrum.xna_14", "xkrum.xna_15", "|",
     "xkrum.xthh_5", "xkrum.xthl_5", "xkrum.xthh_6", "xkrum.xthl_6", "xkrum.xthh_7", "xkrum.xthl_7",
     "xkrum.xna*", "xkrum.xth*"],
    # the csa's own devices after the whole krummenacher, so that its nodes keep short trunks
    # (the integrator input ic shares its wiring's charge with the held vc at every release)
    ["ring", "dummy:vss", "xcsa.xmin", "dummy:vss"],
    ["xcsa.xmcas"],
    # bias filters past the input device, so that no vdd plate lies over a row of in or kt
    ["xcsa.xcfilt*"], ["xcsa.xcfl*"], ["xcsa.xcfcn*"], ["xcsa.xcfcp*"], ["xcsa.xcfcs*"],
    ["xcsa.xccomp"],
    # the source cascode between the cascode and the source, so that x stays short
    ["xcsa.xmsc"],
    ["xcsa.xmsrc"],
    ["xcsa.xmload", "xcsa.xmpc"],
    ["xcsa.xpref", "xcsa.xpnb", "xcsa.xpcn", "xcsa.xpld", "xcsa.xpcd", "xcsa.xpsd"],
    ["xcsa.xnbd", "xcsa.xncl", "xcsa.xncd", "xcsa.xncp", "xcsa.xncs"],
    ["xcsa.xrsrc*", "xcsa.xrload*", "xcsa.xrref*", "xcsa.xrnb*", "xcsa.xrcn*", "xcsa.xrpld*",
     "xcsa.xrncd*", "xcsa.xrncp*", "xcsa.xrpcd*", "xcsa.xrpsd*"],
    ["xcsa.xrfilt*", "xcsa.xrfl*"], ["xcsa.xrfcn*", "xcsa.xrfcp*", "xcsa.xrfcs*"],
]


def snap(value):
    return round(value / 0.005) * 0.005


# netlist

def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumk])?", text.lower())
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in (ROOT / path).read_text().splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
                continue
            lines.append(line.lower())
        current = None
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "items": []}
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["items"].append((words[0], nodes[:-1], nodes[-1], params))
            elif current is not None:
                sys.exit(f"{path}: element that is not a subcircuit or kit device: {line}")
    return subckts


class Device:
    def __init__(self, name, model, nodes, params):
        self.name, self.model, self.nodes = name, model, nodes
        self.params = {key: number(value) for key, value in params.items()}
        self.kind = "mos" if "fet" in model else "res" if "res_" in model else "mim" if "cap_mim" in model else None
        if self.kind is None:
            sys.exit(f"no drawing for {model} ({name})")


def flatten(subckts, cell, prefix="", netmap=None):
    netmap = netmap or {}
    devices = []
    for name, nodes, model, params in subckts[cell]["items"]:
        mapped = [netmap.get(node, prefix + node) for node in nodes]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], mapped))
            devices += flatten(subckts, model, prefix + name + "/", inner)
        else:
            devices.append(Device(prefix.replace("/", ".") + name, model, mapped, params))
    return devices


def role(net):
    # every krummenacher node that is not a control line runs at na, so it counts as quiet
    if any(fnmatch.fnmatchcase(net, pattern) for pattern in DIGITAL):
        return "digital"
    if net in QUIET or net.startswith("xkrum/"):
        return "quiet"
    return "plain"


# drawing primitives

class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell(TOP)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            number_, datatype = LAYERS[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number_, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        # centred array of square cuts inside the box
        columns = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
        rows = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * (size + space))
                y = snap(bottom + row * (size + space))
                self.rect(layer, x, y, x + size, y + size)
        return snap(bottom), snap(bottom + rows * size + (rows - 1) * space)

    def label(self, layer, text, x, y, box):
        number_, _ = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number_, texttype=5))
        self.cell.add(gdstk.rectangle(*box, layer=number_, datatype=16))


# where each net meets its trunk: met1 lines, met3 tabs (via2) and met4 tabs (via3)
class Pins:
    def __init__(self):
        self.points = {}

    def add(self, net, y, kind):
        self.points.setdefault(net, []).append((y, kind))


def lines(draw, pins, risers, line_y):
    # risers are (net, x, y) on a via1, each net gets one met1 line to its trunk or rail
    for net, x, y in risers:
        ly = line_y[net]
        draw.rect("met2", x - 0.13, min(y, ly) - 0.16, x + 0.13, max(y, ly) + 0.16)
        draw.rect("via1", x - 0.075, ly - 0.075, x + 0.075, ly + 0.075)
    shielded = "vss" in line_y and {role(net) for net in line_y} >= {"digital", "quiet"}
    for net, ly in line_y.items():
        xs = [x for name, x, _ in risers if name == net]
        if net in RAILS:
            rail = RAILS[net]
            end = CHANNEL_X0 - 0.3 if shielded and net == "vss" else max(xs) + 0.16
            draw.rect("met1", rail[0], ly - 0.13, end, ly + 0.13)
            draw.cuts("via1", rail[0] + 0.1, ly - 0.075, rail[1] - 0.1, ly + 0.075, 0.15, 0.17)
        else:
            draw.rect("met1", min(xs) - 0.16, ly - 0.13, CHANNEL_X0 + 0.5, ly + 0.13)
            pins.add(net, ly, "line")


def band_order(nets):
    # control lines first, then a vss line as a shield wherever quiet lines follow them, quiet
    # lines last; ic keeps to the inner side, in and csa_out take the outer lines, each with an
    # empty slot before it
    nets = list(dict.fromkeys(nets))
    roles = {role(net) for net in nets}
    if {"digital", "quiet"} <= roles and "vss" not in nets:
        nets.append("vss")
    rank = {"digital": 0, "plain": 3, "quiet": 4}

    def key(net):
        if net == "vss":
            return 1, False
        return (2 if net == "xkrum/ic" else rank[role(net)]), net in QUIET
    return sorted(nets, key=key)


def band_slots(nets):
    order = band_order(nets)
    return len(order) + len(set(order) & set(QUIET))


def band(risers, y0):
    line_y = {}
    y = y0
    for net in band_order(net for net, _, _ in risers):
        y += 0.46 if net in QUIET else 0.0
        line_y[net] = y + 0.13
        y += 0.46
    return line_y


def riser_band(draw, pins, risers, y0):
    line_y = band(risers, y0)
    lines(draw, pins, risers, line_y)
    return max(line_y.values()) + 0.33


# transistors: fingers side by side across the channel, gates along it

class Finger:
    def __init__(self, device, width, gate, left, right):
        self.device, self.width, self.gate, self.left, self.right = device, width, gate, left, right
        self.new_row = False
        self.model = device.model if device else None
        self.length = device.params["l"] if device else None


def fingers_of(device):
    drain, gate, source, _ = device.nodes
    total = device.params["w"]
    fingers = int(device.params.get("nf", 1))
    split = math.ceil(total / fingers / MAX_FINGER_W - 1e-9)
    count = fingers * split
    width = snap(total / count)
    result = []
    for index in range(count):
        ends = (source, drain) if index % 2 == 0 else (drain, source)
        result.append(Finger(device, width, gate, *ends))
    return result


def source_drain(length):
    # short gates need the room for staggered contact heads
    return 0.29 if length >= 0.33 else 0.36


def mos_rows(group):
    rows = []
    row = []
    x = 0.0
    for finger in group:
        pitch = finger.length + source_drain(finger.length)
        if not row or finger.device is not row[-1].device:
            pitch += 0.6
        # tall fingers keep to rows of their own, so that few gate lines lie between them and the body tie
        tall = (finger.width > 8.0) != (row[0].width > 8.0) if row else False
        if row and (finger.new_row or tall or finger.model != row[0].model or x + pitch > AREA_X1 - AREA_X0 - 1.8):
            rows.append(row)
            row, x = [], 0.6
        row.append(finger)
        x += pitch
    if row:
        rows.append(row)
    return rows


def draw_mos_row(draw, pins, row, y0, ring=False):
    model = row[0].model
    pmos = "pfet" in model
    # fingers: orient to share diffusion with the previous one, break otherwise
    x = AREA_X0 + (1.1 if ring else 0.6)
    previous = None
    for finger in row:
        sd = source_drain(finger.length)
        finger.sd = sd
        if previous and previous.width == finger.width and finger.right == previous.right:
            finger.left, finger.right = finger.right, finger.left
        finger.shared = (previous is not None and previous.width == finger.width
                         and previous.length == finger.length and finger.left == previous.right)
        if previous is not None and not finger.shared:
            x += previous.sd + 0.3
        finger.gate_x = x + sd
        x = finger.gate_x + finger.length
        previous = finger
    diff_end = x + row[-1].sd
    wmax = max(f.width for f in row)
    gate_nets = {finger.gate for finger in row}

    # from the bottom: body tie, gate lines, gate heads, diffusion, source and drain lines
    tap_y = y0
    gate_band = tap_y + 0.41 + 0.5
    head_y = gate_band + 0.46 * band_slots(gate_nets) + 0.5
    staggered = any(f.length < 0.33 for f in row)
    yd = head_y + (0.6 if staggered else 0.0) + 0.165 + 0.5

    risers = []
    segments = []
    for finger in row:
        if not finger.shared:
            segments.append([finger.gate_x - finger.sd, 0, finger.width, [(finger.gate_x - finger.sd / 2, finger.left)]])
        segments[-1][1] = finger.gate_x + finger.length + finger.sd
        segments[-1][3].append((finger.gate_x + finger.length + finger.sd / 2, finger.right))
    for sx0, sx1, width, stripes in segments:
        draw.rect("diff", sx0, yd, sx1, yd + width)
        for xc, net in stripes:
            low, high = draw.cuts("licon", xc - 0.085, yd + 0.06, xc + 0.085, yd + width - 0.06, 0.17, 0.17)
            draw.rect("li", xc - 0.085, low - 0.08, xc + 0.085, high + 0.08)
            draw.cuts("mcon", xc - 0.085, max(low - 0.08, yd + 0.06), xc + 0.085, min(high + 0.08, yd + width - 0.06),
                      0.17, 0.19)
            draw.rect("met1", xc - 0.13, yd, xc + 0.13, yd + width)
            top = yd + width - 0.085
            draw.rect("via1", xc - 0.075, top - 0.15, xc + 0.075, top)
            risers.append((net, xc, top - 0.075))

    gate_risers = []
    high = True
    for finger in row:
        gx, length = finger.gate_x, finger.length
        xc = gx + length / 2
        if length < 0.33:
            high = not high if finger.shared else True
        cy = head_y + (0.6 if high and staggered else 0.0)
        half = max(length, 0.33) / 2
        draw.rect("poly", gx, cy - 0.165, gx + length, yd + finger.width + 0.13)
        draw.rect("poly", xc - half, cy - 0.165, xc + half, cy + 0.165)
        draw.rect("licon", xc - 0.085, cy - 0.085, xc + 0.085, cy + 0.085)
        draw.rect("li", xc - 0.165, cy - 0.165, xc + 0.165, cy + 0.165)
        draw.rect("mcon", xc - 0.085, cy - 0.085, xc + 0.085, cy + 0.085)
        draw.rect("met1", xc - 0.16, cy - 0.16, xc + 0.16, cy + 0.16)
        draw.rect("via1", xc - 0.075, cy - 0.075, xc + 0.075, cy + 0.075)
        gate_risers.append((finger.gate, xc, cy))
    first_x = segments[0][0]
    draw.rect("npc", first_x - 0.1, head_y - 0.3, diff_end + 0.1, head_y + (0.6 if staggered else 0.0) + 0.3)

    # gate lines below the heads
    lines(draw, pins, gate_risers, band(gate_risers, gate_band))

    # body ties along the bottom, and along the top of tall rows for the latch-up distance
    tap_x1 = diff_end + (0.8 if ring else 0.3)
    body = "vdd" if pmos else "vss"
    ties = [tap_y] + ([yd + wmax + 0.5] if yd + wmax - tap_y > 12.0 or ring else [])
    if ring:
        for side in (AREA_X0, tap_x1 - 0.41):
            draw.rect("tap", side, tap_y, side + 0.41, ties[-1] + 0.41)
            draw.cuts("licon", side + 0.12, tap_y + 0.5, side + 0.29, ties[-1] - 0.1, 0.17, 0.17)
            draw.rect("li", side + 0.12, tap_y + 0.12, side + 0.29, ties[-1] + 0.29)
            draw.rect("nsdm" if pmos else "psdm", side - 0.125, tap_y - 0.125, side + 0.535, ties[-1] + 0.535)
    for tie_y in ties:
        draw.rect("tap", AREA_X0, tie_y, tap_x1, tie_y + 0.41)
        draw.cuts("licon", AREA_X0 + 0.12, tie_y + 0.12, tap_x1 - 0.12, tie_y + 0.29, 0.17, 0.17)
        draw.rect("li", AREA_X0 + 0.04, tie_y + 0.12, tap_x1 - 0.04, tie_y + 0.29)
        draw.rect("mcon", AREA_X0 + 0.12, tie_y + 0.12, AREA_X0 + 0.29, tie_y + 0.29)
        rail = RAILS[body]
        draw.rect("met1", rail[0], tie_y + 0.075, AREA_X0 + 0.35, tie_y + 0.335)
        draw.cuts("via1", rail[0] + 0.1, tie_y + 0.13, rail[1] - 0.1, tie_y + 0.28, 0.15, 0.17)
        draw.rect("nsdm" if pmos else "psdm", AREA_X0 - 0.125, tie_y - 0.125, tap_x1 + 0.125, tie_y + 0.535)

    # wells and implants
    well_top = ties[-1] + 0.59 if len(ties) > 1 else yd + wmax + 0.18
    draw.rect("psdm" if pmos else "nsdm", first_x - 0.125, yd - 0.125, diff_end + 0.125, yd + wmax + 0.125)
    if pmos:
        draw.rect("nwell", AREA_X0 - 0.18, tap_y - 0.18, tap_x1 + 0.18, well_top)
    for suffix, layer in (("_lvt", "lvtn"), ("_hvt", "hvtp")):
        if model.endswith(suffix):
            draw.rect(layer, first_x - 0.18, yd - 0.18, diff_end + 0.18, yd + wmax + 0.18)

    return riser_band(draw, pins, risers, ties[-1] + 0.9 if len(ties) > 1 else yd + wmax + 0.6)


# poly resistors: vertical segments in series, joined by li at alternate ends

def res_chains(resistors, usage):
    # series resistors joined by nets that nothing else touches, as (start, end, devices)
    left = list(resistors)
    chains = []
    while left:
        first = left.pop(0)
        parts, start, end = [first], first.nodes[0], first.nodes[1]
        grown = True
        while grown:
            grown = False
            for device in left:
                a, b = device.nodes[:2]
                if device.params["w"] != first.params["w"]:
                    continue
                if usage[end] == 2 and end in (a, b):
                    parts.append(device)
                    end = b if a == end else a
                elif usage[start] == 2 and start in (a, b):
                    parts.insert(0, device)
                    start = b if a == start else a
                else:
                    continue
                left.remove(device)
                grown = True
                break
        chains.append((start, end, parts))
    return chains


def chain_segments(parts):
    lengths = []
    for device in parts:
        count = max(1, math.ceil(device.params["l"] / MAX_SEGMENT_L - 1e-9))
        lengths += [snap(device.params["l"] / count)] * count
    return lengths


def draw_res_slice(draw, pins, chains, y0):
    head = 2.08
    segments = []
    x = AREA_X0 - 0.5
    for start, end, parts in chains:
        width = parts[0].params["w"]
        lengths = chain_segments(parts)
        count = len(lengths)
        for index, length in enumerate(lengths):
            segments.append({"x": x, "w": width, "l": length, "index": index, "count": count,
                             "ends": (start, end)})
            x += width + 0.4
        if count % 2:
            x += 1.0
    yb = y0 + head
    risers = []
    for segment in segments:
        sx, width, length = segment["x"], segment["w"], segment["l"]
        index, count = segment["index"], segment["count"]
        draw.rect("poly", sx, yb - head, sx + width, yb + length + head)
        draw.rect("polyres", sx, yb, sx + width, yb + length)
        slots = max(1, int((width - 0.16 + 0.52) // 0.71))
        pitch = 0.71
        first = sx + width / 2 - ((slots - 1) * pitch) / 2 - 0.095
        for slot in range(slots):
            lx = first + slot * pitch
            draw.rect("licon", lx, yb - 2.0, lx + 0.19, yb)
            draw.rect("licon", lx, yb + length, lx + 0.19, yb + length + 2.0)
        draw.rect("li", sx, yb - head, sx + width, yb + 0.08)
        draw.rect("li", sx, yb + length - 0.08, sx + width, yb + length + head)
        # bridges: to the next segment at the bottom after an even index, at the top after an odd one
        if index + 1 < count:
            following = segments[segments.index(segment) + 1]
            if index % 2 == 0:
                draw.rect("li", sx, yb - head, following["x"] + following["w"], yb - head + 0.6)
            else:
                draw.rect("li", sx, yb + length + head - 0.6, following["x"] + following["w"], yb + length + head)
        terminals = []
        if index == 0:
            terminals.append(("top", segment["ends"][0]))
        if index == count - 1:
            terminals.append(("top" if count % 2 == 0 else "bottom", segment["ends"][1]))
        for side, net in terminals:
            hy0, hy1 = (yb + length, yb + length + head) if side == "top" else (yb - head, yb)
            draw.cuts("mcon", sx + 0.05, hy0 + 0.1, sx + width - 0.05, hy1 - 0.1, 0.17, 0.19)
            draw.rect("met1", sx + 0.02, hy0 + 0.03, sx + width - 0.02, hy1 - 0.03)
            if side == "top":
                xc = sx + width / 2
                draw.rect("via1", xc - 0.075, hy1 - 0.3, xc + 0.075, hy1 - 0.15)
                risers.append((net, xc, hy1 - 0.225))
            else:
                xc = sx + width + 0.6
                draw.rect("met1", sx + 0.02, hy0 + 0.2, xc + 0.16, hy0 + 0.52)
                draw.rect("via1", xc - 0.075, hy0 + 0.285, xc + 0.075, hy0 + 0.435)
                risers.append((net, xc, hy0 + 0.36))
    x0 = segments[0]["x"]
    x1 = max(s["x"] + s["w"] for s in segments)
    top_poly = yb + max(s["l"] for s in segments) + head
    draw.rect("rpm", x0 - 0.3, y0 - 0.2, x1 + 0.3, top_poly + 0.2)
    draw.rect("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, top_poly + 0.11)
    draw.rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, top_poly + 0.095)
    return riser_band(draw, pins, risers, top_poly + 0.6)


# MIM capacitors: capm on a met3 plate, met4 top plate, tabs to the trunks

def draw_mim_slice(draw, pins, devices, y0):
    top_net, bottom_net = devices[0].nodes[:2]
    cy0 = y0 + 0.6
    rects = []
    x, y, row_height = 1.0, cy0, 0.0
    for device in devices:
        width, length = device.params["w"], device.params["l"]
        if 1.0 + width > MIM_X1:
            sys.exit(f"{device.name}: {width} um MIM is wider than the cell allows")
        if x + width > MIM_X1:
            x, y, row_height = 1.0, y + row_height + 1.0, 0.0
        rects.append((x, y, width, length))
        x += width + 1.5
        row_height = max(row_height, length)
    cx0 = 1.0
    cx1 = max(r[0] + r[2] for r in rects)
    height = max(r[1] + r[3] for r in rects) - cy0
    for rx, ry, width, length in rects:
        draw.rect("capm", rx, ry, rx + width, ry + length)
        draw.cuts("via3", rx + 0.3, ry + 0.3, rx + width - 0.3, ry + length - 0.3, 0.2, 0.2)
        draw.rect("met4", rx + 0.1, ry + 0.1, rx + width - 0.1, ry + length - 0.1)
    # bottom plate and its tab
    draw.rect("met3", cx0 - 0.14, y0, cx1 + 0.14, cy0 + height + 0.14)
    if bottom_net in RAILS:
        rail = RAILS[bottom_net]
        draw.rect("met3", rail[0], y0, cx0, y0 + 0.5)
        draw.cuts("via2", rail[0] + 0.1, y0 + 0.15, rail[1] - 0.1, y0 + 0.35, 0.2, 0.2)
    else:
        draw.rect("met3", cx0, y0, CHANNEL_X0 + 0.2, y0 + 0.5)
        pins.add(bottom_net, y0 + 0.25, "via2")
    # top plate, its tab and the stacked via down to the trunk
    if top_net in RAILS:
        sys.exit(f"{devices[0].name}: top plate on a supply is not drawn")
    # the stacked vias must keep 1.34 um from the capm, which may reach over the channel
    ty = cy0 + height + 1.75
    draw.rect("met4", cx0 + 0.1, cy0 + 0.1, cx1 - 0.1, cy0 + height - 0.1)
    draw.rect("met4", cx0 + 0.1, cy0 + height - 0.5, cx0 + 0.9, ty + 0.25)
    draw.rect("met4", cx0 + 0.1, ty - 0.25, CHANNEL_X0 + 0.2, ty + 0.25)
    pins.add(top_net, ty, "via3")
    return ty + 0.25


def draw_bank(draw, pins, rows, y0, pitch=2.8):
    # a row per trim group on its own plate, shorted dummies around
    columns = max(len(units) for units in rows) + 2
    y = y0
    for index, units in enumerate([[]] + rows + [[]]):
        dummy_row = not units
        bottom = "vss" if dummy_row else units[0].nodes[1]
        cy0 = y + 0.6
        x_end = 1.0 + (columns - 1) * pitch + 1.0
        draw.rect("met3", 1.0 - 0.14, y, x_end + 0.14, cy0 + 1.14)
        if bottom in RAILS:
            rail = RAILS[bottom]
            draw.rect("met3", rail[0], y, 1.0, y + 0.5)
            draw.cuts("via2", rail[0] + 0.1, y + 0.15, rail[1] - 0.1, y + 0.35, 0.2, 0.2)
        else:
            draw.rect("met3", x_end, y, CHANNEL_X0 + 0.2, y + 0.5)
            pins.add(bottom, y + 0.25, "via2")
        for column in range(columns):
            rx = 1.0 + column * pitch
            draw.rect("capm", rx, cy0, rx + 1.0, cy0 + 1.0)
            draw.rect("via3", rx + 0.4, cy0 + 0.4, rx + 0.6, cy0 + 0.6)
            if dummy_row or not 1 <= column <= len(units):
                # dummy: its top plate tied down to its own bottom plate
                draw.rect("met4", rx + 0.1, y + 0.05, rx + 0.9, cy0 + 0.9)
                draw.rect("via3", rx + 0.4, y + 0.15, rx + 0.6, y + 0.35)
        if dummy_row:
            y = cy0 + 1.14 + 1.5
            continue
        top = units[0].nodes[0]
        first = 1.0 + pitch
        last = 1.0 + len(units) * pitch + 1.0
        ty = cy0 + 1.0 + 1.75
        draw.rect("met4", first + 0.1, cy0 + 0.1, last - 0.1, cy0 + 0.9)
        draw.rect("met4", first + 0.1, cy0 + 0.5, first + 0.9, ty + 0.25)
        draw.rect("met4", first + 0.1, ty - 0.25, CHANNEL_X0 + 0.2, ty + 0.25)
        pins.add(top, ty, "via3")
        y = ty + 0.25 + GAP + 0.6
    return y


# track assignment and trunks

def draw_trunks(draw, pins, height):
    spans = {}
    for net, points in pins.points.items():
        ys = [y for y, _ in points]
        low, high = min(ys) - 0.3, max(ys) + 0.3
        if net in BOTTOM_PORTS:
            low = 0.0
        if net in TOP_PORTS:
            high = height
        spans[net] = (low, high)
    for net in BOTTOM_PORTS + TOP_PORTS:
        if net not in spans:
            sys.exit(f"port {net} has no terminal in the drawing")
    # left-edge assignment in two zones: control lines next to the devices, then a vss shield
    # track as far as they reach, then the quiet nets. csa_rst beside the booster node nbl
    # coupled 26 fF, enough to move the integrator at every reset. a quiet net wholly beyond
    # the shield's reach may take any track.
    # in and the integrator input ic keep both neighbours empty, ic on the first quiet track,
    # because ic's wiring shares its charge with the held vc at every release
    tracks = []
    where = {}

    def free(index, low, high):
        if index < 0:
            return True
        while len(tracks) <= index:
            tracks.append([])
        return all(high + 0.8 < start or end + 0.8 < low for start, end, owner in tracks[index])

    def place(net, first):
        low, high = spans[net]
        index = first
        while True:
            span = (index - 1, index, index + 1) if net in GUARDED else (index,)
            if all(free(i, low, high) for i in span):
                break
            index += 1
        for i in span:
            if i >= 0:
                tracks[i].append((low, high, net if i == index else net + " guard"))
        where[net] = index

    count = int((WIDTH - 0.6 - CHANNEL_X0 - 0.25) / TRACK_PITCH) + 1
    by_start = sorted(spans, key=lambda n: spans[n][0])
    for net in by_start:
        if role(net) == "digital":
            place(net, 0)
    shield = len(tracks)
    reach = max(spans[net][1] for net in spans if role(net) == "digital") + 1.0
    tracks.append([(0.0, reach, None)])
    for net in sorted(by_start, key=lambda n: (n != "xkrum/ic", n in QUIET)):
        if role(net) == "quiet":
            place(net, 0 if spans[net][0] > reach + 1.0 else shield + 2 if net in GUARDED else shield + 1)
    for net in by_start:
        if role(net) == "plain":
            place(net, 0)
    if len(tracks) > count:
        sys.exit(f"{len(tracks)} tracks do not fit the channel's {count}")
    xs = CHANNEL_X0 + 0.25 + TRACK_PITCH * shield
    draw.rect("met2", xs - TRACK_WIDTH / 2, 0.0, xs + TRACK_WIDTH / 2, reach)
    rail = RAILS["vss"]
    draw.rect("met1", rail[0], 0.22, xs + 0.16, 0.48)
    draw.rect("via1", xs - 0.075, 0.275, xs + 0.075, 0.425)
    draw.cuts("via1", rail[0] + 0.1, 0.275, rail[1] - 0.1, 0.425, 0.15, 0.17)
    # in's guard tracks are vss lines, so that no bias line that follows vdd runs beside in.
    # ib_krum there put 56 fF from in to a vdd-referred node, which reached csa_out as c / cf
    guards = [CHANNEL_X0 + 0.25 + TRACK_PITCH * (where["in"] + side) for side in (-1, 1)]
    for xg in guards:
        draw.rect("met2", xg - TRACK_WIDTH / 2, 0.0, xg + TRACK_WIDTH / 2, spans["in"][1])
        draw.rect("via1", xg - 0.075, 0.275, xg + 0.075, 0.425)
    draw.rect("met1", xs, 0.22, max(guards) + 0.16, 0.48)
    for net, (low, high) in spans.items():
        xc = CHANNEL_X0 + 0.25 + TRACK_PITCH * where[net]
        draw.rect("met2", xc - TRACK_WIDTH / 2, low, xc + TRACK_WIDTH / 2, high)
        for y, kind in pins.points[net]:
            if kind == "line":
                draw.rect("met1", CHANNEL_X0 + 0.4, y - 0.13, xc + 0.16, y + 0.13)
                draw.rect("via1", xc - 0.075, y - 0.075, xc + 0.075, y + 0.075)
            elif kind == "via2":
                draw.rect("met3", CHANNEL_X0, y - 0.25, xc + 0.25, y + 0.25)
                draw.rect("via2", xc - 0.1, y - 0.1, xc + 0.1, y + 0.1)
            else:
                draw.rect("met4", CHANNEL_X0, y - 0.25, xc + 0.25, y + 0.25)
                draw.rect("via3", xc - 0.1, y - 0.1, xc + 0.1, y + 0.1)
                draw.rect("met3", xc - 0.25, y - 0.25, xc + 0.25, y + 0.25)
                draw.rect("via2", xc - 0.1, y - 0.1, xc + 0.1, y + 0.1)
        box = ((xc - TRACK_WIDTH / 2, low if net in BOTTOM_PORTS else high - 0.6),
               (xc + TRACK_WIDTH / 2, low + 0.6 if net in BOTTOM_PORTS else high))
        if net in BOTTOM_PORTS or net in TOP_PORTS:
            draw.label("met2", net, xc, (box[0][1] + box[1][1]) / 2, box)
    return len(tracks), shield


def plot(cell, height, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    shown = [("nwell", "#f2d98c", 0.5), ("diff", "#2e8b57", 0.8), ("tap", "#7fc97f", 0.8),
             ("poly", "#d7301f", 0.8), ("polyres", "#fd8d3c", 0.9), ("met1", "#3f6fd8", 0.35),
             ("met2", "#9e4fb8", 0.35), ("capm", "#404040", 0.35)]
    half = height / 2
    figure, axes = plt.subplots(2, 1, figsize=(15, 4.8), dpi=90)
    for axis, start in zip(axes, (0.0, half)):
        for name, colour, alpha in shown:
            key = LAYERS[name]
            shapes = [polygon.points[:, ::-1] for polygon in cell.polygons
                      if (polygon.layer, polygon.datatype) == key
                      and polygon.bounding_box()[1][1] >= start and polygon.bounding_box()[0][1] <= start + half]
            axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        axis.set_xlim(start, start + half)
        axis.set_ylim(WIDTH, 0)
        axis.set_aspect("equal")
        axis.tick_params(labelsize=7)
    axes[1].set_xlabel("distance from the sensor edge (um)", fontsize=8)
    figure.subplots_adjust(left=0.03, right=0.99, top=0.98, bottom=0.1, hspace=0.25)
    figure.savefig(path)


def main():
    subckts = read_subckts(NETLISTS)
    devices = flatten(subckts, TOP)
    usage = {}
    for device in devices:
        for net in device.nodes[:2] if device.kind == "res" else device.nodes:
            usage[net] = usage.get(net, 0) + 1
    usage.update({port: 99 for port in subckts[TOP]["ports"]})
    used = set()
    groups = []
    for entry in PLACEMENT:
        group = []
        for pattern in entry:
            if pattern.startswith("dummy:") or pattern in ("|", "ring", "bank"):
                group.append(pattern)
                continue
            for device in devices:
                if device.name not in used and fnmatch.fnmatchcase(device.name, pattern):
                    used.add(device.name)
                    group.append(device)
        if any(not isinstance(item, str) for item in group):
            groups.append(group)
    leftover = [device for device in devices if device.name not in used]
    for kind in ("mos", "res", "mim"):
        for model in sorted({d.model for d in leftover if d.kind == kind}):
            rest = [d for d in leftover if d.kind == kind and d.model == model]
            if rest:
                print(f"placed at the end: {' '.join(d.name for d in rest)}", file=sys.stderr)
                groups += [[d] for d in rest] if kind == "mim" else [rest]

    draw = Drawing()
    pins = Pins()
    y = 1.0
    y_mim = 1.0
    for group in groups:
        kinds = {item.kind for item in group if not isinstance(item, str)}
        if "bank" in group:
            rows = [[]]
            for item in group[1:]:
                if item == "|":
                    rows.append([])
                else:
                    rows[-1].append(item)
            y_mim = draw_bank(draw, pins, [row for row in rows if row], max(y_mim, y)) + GAP
        elif kinds == {"mos"}:
            fingers = []
            new_row = False
            for item in group:
                if item == "|":
                    new_row = True
                    continue
                if item == "ring":
                    continue
                if isinstance(item, str):
                    net = item.split(":", 1)[1]
                    neighbour = fingers_of(next(d for d in group if not isinstance(d, str)))[0]
                    dummy = Finger(None, neighbour.width, net, net, net)
                    dummy.model, dummy.length = neighbour.model, neighbour.length
                    added = [dummy]
                else:
                    added = fingers_of(item)
                added[0].new_row = new_row
                new_row = False
                fingers += added
            models = []
            for finger in fingers:
                if finger.model not in models:
                    models.append(finger.model)
            fingers.sort(key=lambda finger: models.index(finger.model))
            for row in mos_rows(fingers):
                y = draw_mos_row(draw, pins, row, y, ring="ring" in group) + GAP
        elif kinds == {"res"}:
            slice_ = []
            width = 0.0
            for chain in res_chains([d for d in group if not isinstance(d, str)], usage):
                count = len(chain_segments(chain[2]))
                need = count * (chain[2][0].params["w"] + 0.4) + (1.0 if count % 2 else 0)
                if slice_ and width + need > AREA_X1 - AREA_X0 + 0.3:
                    y = draw_res_slice(draw, pins, slice_, y) + GAP
                    slice_, width = [], 0.0
                slice_.append(chain)
                width += need
            y = draw_res_slice(draw, pins, slice_, y) + GAP
        elif kinds == {"mim"}:
            nets = {tuple(d.nodes[:2]) for d in group}
            for pair in sorted(nets):
                members = [d for d in group if tuple(d.nodes[:2]) == pair]
                y_mim = draw_mim_slice(draw, pins, members, max(y_mim, y)) + GAP + 0.6
        else:
            sys.exit(f"a placement group mixes device kinds: {[d.name for d in group if not isinstance(d, str)]}")
    height = snap(max(y, y_mim) + 1.0)

    for net, (x0, x1) in RAILS.items():
        draw.rect("met2", x0, 0, x1, height)
        draw.label("met2", net, (x0 + x1) / 2, height - 0.5, ((x0, height - 1.0), (x1, height)))
    tracks, shield = draw_trunks(draw, pins, height)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(draw.cell)
    library.write_gds(OUT)
    print(f"{OUT.relative_to(ROOT)}: {WIDTH:.2f} x {height:.2f} um (devices to {y:.1f}, capacitors to {y_mim:.1f}), {len(devices)} devices, {tracks} tracks, shield on track {shield}")
    if len(sys.argv) == 3 and sys.argv[1] == "--png":
        plot(draw.cell, height, sys.argv[2])


if __name__ == "__main__":
    main()
