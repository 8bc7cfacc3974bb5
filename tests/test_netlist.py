import pytest

from kohstrip_meas import netlist, spice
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


def test_mismatch_sample_reads_the_switch():
    assert spice.mismatch_sample("* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not spice.mismatch_sample("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")


def test_mismatch_sample_refuses_a_missing_or_garbled_switch():
    for header in ("* tt\n.param MC_PR_SWITCH=0\n", ".param MC_MM_SWITCH=yes\n", ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n"):
        with pytest.raises(spice.SimulationError):
            spice.mismatch_sample(header)


def test_wire_loads_split_own_and_between():
    block = netlist.subckt(FLAT + "\n.subckt top a\nCw0 in vss 1f\nCw1 csa_out in 2f\nCw2 x csa_out 5f\nCw3 csa_out vss 0.5f\n.ends\n", "top")
    own_in, own_out, between = netlist.wire_loads(block, "in", "csa_out")
    assert own_in == pytest.approx(1e-15)
    assert own_out == pytest.approx(5.5e-15)
    assert between == pytest.approx(2e-15)
    own_out, own_in, between = netlist.wire_loads(block, "csa_out", "in")
    assert (own_out, own_in) == (pytest.approx(5.5e-15), pytest.approx(1e-15))


def test_wire_loads_refuse_a_schematic_or_garbled_line():
    with pytest.raises(SimulationError):
        netlist.wire_loads(netlist.subckt(FLAT.replace("C0 in csa_out 0.2p\n", ""), "kohstrip_core"), "in", "csa_out")
    with pytest.raises(SimulationError):
        netlist.wire_loads([".subckt t a", "Cw0 in vss 1f x", ".ends"], "in", "csa_out")
    with pytest.raises(SimulationError):
        netlist.wire_loads([".subckt t a", "Cw0 in vss one", ".ends"], "in", "csa_out")


def test_without_drops_only_the_named_block():
    text = ".subckt kohstrip_comp a b\nR1 a b 1k\n.ends\n" + FLAT + "Xtop in out vdd vss kohstrip_core\n"
    left = netlist.without(text, "KOHSTRIP_CORE")
    assert "X0 x in vss" not in left
    assert "R1 a b 1k" in left and "Xtop in out vdd vss kohstrip_core" in left
    assert left.count(".ends") == 1
    assert netlist.subckt(left, "kohstrip_comp") == [".subckt kohstrip_comp a b", "R1 a b 1k", ".ends"]


def test_without_fails_on_a_missing_or_open_block():
    with pytest.raises(SimulationError):
        netlist.without(FLAT, "kohstrip_shaper")
    with pytest.raises(SimulationError):
        netlist.without(FLAT.replace(".ends", ""), "kohstrip_core")


def test_is_extracted_tells_wiring_from_a_schematic():
    block = netlist.subckt(FLAT, "kohstrip_core")
    assert netlist.is_extracted(block)
    assert not netlist.is_extracted([line for line in block if not line.startswith("C")])


def test_model_header_pairs_passives_and_refuses_an_unknown_corner():
    header = spice.model_header("ss", vdd=1.62, temp=-20)
    assert "parameters_fet_ss.spice" in header and "parameters_res_high.spice" in header
    assert "res_high__cap_high.spice" in header and "corners/ss.spice" in header
    assert ".temp -20" in header and ".param vdd=1.62" in header
    assert not spice.mismatch_sample(header)
    with pytest.raises(SimulationError):
        spice.model_header("nokit")
