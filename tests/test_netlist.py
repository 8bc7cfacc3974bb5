import pytest

from kohstrip_meas import netlist
from kohstrip_meas.spice import SimulationError

FLAT = """
.subckt kohstrip_core vdd vss in csa_out
X0 x in vss vss sky130_fd_pr__nfet_01v8 w=20 l=1
X1 x in vss vss sky130_fd_pr__nfet_01v8 w=20 l=1
X2 in vref x vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 in csa_out 0.2p
.ends
"""


def test_open_at_gates_moves_every_gate_on_in():
    opened = netlist.open_at_gates(FLAT, "kohstrip_core")
    assert opened[0].split()[1] == "kohstrip_core_open"
    devices = [line.split() for line in opened if line.startswith("X")]
    assert [fields[2] for fields in devices] == ["loop_fb", "loop_fb", "vref"]
    assert devices[2][1] == "in"
    assert "vinj loop_fb in dc 0 ac {acv}" in opened
    assert netlist.has_gate_on(FLAT, "kohstrip_core")


def test_open_at_gates_fails_without_a_gate_on_in():
    with pytest.raises(SimulationError):
        netlist.open_at_gates(FLAT.replace("x in vss", "x vref vss"), "kohstrip_core")
    assert not netlist.has_gate_on(FLAT, "kohstrip_nothing")


def test_farads_reads_suffixes_and_refuses_garbage():
    from kohstrip_meas.spice import farads

    assert farads("10p") == pytest.approx(10e-12)
    assert farads("30P") == pytest.approx(30e-12)
    assert farads("1e-12") == pytest.approx(1e-12)
    with pytest.raises(SimulationError):
        farads("ten")
