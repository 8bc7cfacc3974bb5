import pytest

from kohstrip_meas import oppoint
from kohstrip_meas.signals import MeasurementError

CELLS = """
.subckt pair a b vdd vss
xn1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xp1 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends pair
.subckt top a b vdd vss
xleft a b vdd vss pair
xright b a vdd vss pair
xsw a b
+ vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
rload a vss 1k
.ends top
"""


def line(device, vds, vdsat, current, gds):
    return [f"@{device}[vds] = {vds}", f"@{device}[vdsat] = {vdsat}", f"@{device}[id] = {current}", f"@{device}[gds] = {gds}"]


def test_fets_walks_the_hierarchy():
    names = oppoint.fets(CELLS, "xdut a b vdd 0 top")
    assert names == [
        "m.xdut.xleft.xn1.msky130_fd_pr__nfet_01v8",
        "m.xdut.xleft.xp1.msky130_fd_pr__pfet_01v8_lvt",
        "m.xdut.xright.xn1.msky130_fd_pr__nfet_01v8",
        "m.xdut.xright.xp1.msky130_fd_pr__pfet_01v8_lvt",
        "m.xdut.xsw.msky130_fd_pr__nfet_01v8",
    ]


def test_fets_fails_without_devices():
    with pytest.raises(MeasurementError):
        oppoint.fets(CELLS, "xdut a b vdd 0 nothing")


def test_margin_and_classes():
    devices = ["m.xdut.xa.msky130_fd_pr__nfet_01v8", "m.xdut.xb.msky130_fd_pr__pfet_01v8", "m.xdut.xsw.msky130_fd_pr__nfet_01v8", "m.xdut.xoff.msky130_fd_pr__nfet_01v8"]
    lines = line(devices[0], 0.30, 0.10, 1e-5, 1e-6) + line(devices[1], -0.12, -0.20, -2e-5, 1e-6) + line(devices[2], 0.001, 0.1, 1e-9, 2e-3) + line(devices[3], 0.0, 0.04, 1e-13, 1e-9)
    rows = {row["name"]: row for row in oppoint.classify(oppoint.parse(lines, devices), {"*.xsw": "switch"})}
    assert rows["xdut.xa"]["kind"] == "saturated"
    assert rows["xdut.xa"]["margin"] == pytest.approx(0.20)
    assert rows["xdut.xb"]["kind"] == "triode"
    assert rows["xdut.xb"]["margin"] == pytest.approx(-0.08)
    assert rows["xdut.xsw"]["kind"] == "exempt"
    assert rows["xdut.xsw"]["ron"] == pytest.approx(500.0)
    assert rows["xdut.xoff"]["kind"] == "off"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_least_margin_in_either_order(order):
    devices = ["m.xdut.xa.msky130_fd_pr__nfet_01v8", "m.xdut.xb.msky130_fd_pr__nfet_01v8"]
    margins = [(0.40, 0.10), (0.15, 0.10)]
    lines = []
    for index in order:
        lines += line(devices[index], margins[index][0], margins[index][1], 1e-6, 1e-6)
    rows = oppoint.classify(oppoint.parse(lines, devices), {})
    assert oppoint.worst(rows)["name"] == "xdut.xb"
    assert oppoint.worst(rows)["margin"] == pytest.approx(0.05)


def test_missing_value_fails():
    device = "m.xdut.xa.msky130_fd_pr__nfet_01v8"
    lines = line(device, 0.3, 0.1, 1e-6, 1e-6)[:3]
    with pytest.raises(MeasurementError):
        oppoint.parse(lines, [device])


def test_garbled_value_is_not_taken():
    device = "m.xdut.xa.msky130_fd_pr__nfet_01v8"
    lines = line(device, 0.3, 0.1, 1e-6, 1e-6)
    lines[1] = f"@{device}[vdsat] = garbled"
    with pytest.raises(MeasurementError):
        oppoint.parse(lines, [device])


def test_nothing_to_judge_fails():
    device = "m.xdut.xsw.msky130_fd_pr__nfet_01v8"
    rows = oppoint.classify(oppoint.parse(line(device, 0.0, 0.1, 1e-6, 1e-3), [device]), {"*.xsw": "switch"})
    with pytest.raises(MeasurementError):
        oppoint.worst(rows)
