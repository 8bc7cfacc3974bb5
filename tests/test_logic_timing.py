import pytest

from kohstrip_meas import fixture
from kohstrip_meas.fixture import count_cycles, logic_parameters, trim_cycles

KNOWN = """`timescale 1ns / 1ps

module kohstrip_trim #(
    parameter int POR_CYCLES = 200,
    parameter int RESET_CYCLES = 10,  // 1 us
    parameter int SETTLE_CYCLES = 100,
    parameter int RETURN_CYCLES = 10,
    parameter int WAIT_CYCLES = 350
) (
    input logic clk,
    output logic done
);
endmodule
"""


def test_known_text():
    assert logic_parameters(KNOWN) == {
        "POR_CYCLES": 200,
        "RESET_CYCLES": 10,
        "SETTLE_CYCLES": 100,
        "RETURN_CYCLES": 10,
        "WAIT_CYCLES": 350,
    }


def test_trim_and_count_length():
    timing = logic_parameters(KNOWN)
    # reset 1 us, first edge 10 us later, four pairs of 1 us and 35 us, no wait after the last
    assert trim_cycles(timing, 0) == 10 + 100 + 4 * 360 - 350
    assert trim_cycles(timing, 2) == 10 + 100 + 64 * 360 - 350
    assert count_cycles(timing, 1) == 4 * 360


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="WAIT_CYCLES"):
        logic_parameters(KNOWN.replace("WAIT_CYCLES = 350", "WAIT_CYCLES = 35O"))


def test_expression_fails():
    with pytest.raises(ValueError, match="SETTLE_CYCLES"):
        logic_parameters(KNOWN.replace("SETTLE_CYCLES = 100", "SETTLE_CYCLES = 10 * 10"))


def test_missing_parameter_fails():
    with pytest.raises(ValueError, match="RETURN_CYCLES"):
        logic_parameters(KNOWN.replace("    parameter int RETURN_CYCLES = 10,\n", ""))


def test_repeated_parameter_fails():
    with pytest.raises(ValueError, match="twice"):
        logic_parameters(KNOWN.replace("RETURN_CYCLES = 10", "WAIT_CYCLES = 10"))


def test_missing_list_fails():
    with pytest.raises(ValueError, match="no parameter list"):
        logic_parameters(KNOWN.replace("#(", "(", 1))


def test_return_shorter_than_strobe_fails():
    with pytest.raises(ValueError, match="too short"):
        logic_parameters(KNOWN.replace("RETURN_CYCLES = 10", "RETURN_CYCLES = 2"))


def test_logic_source_reads():
    with open(fixture.RTL) as source:
        timing = logic_parameters(source.read())
    assert set(fixture.TIMING) <= set(timing)
