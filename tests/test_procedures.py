import types

import pytest

from kohstrip_meas import procedures, spice
from kohstrip_meas.signals import MeasurementError

BASELINE = 0.41
VOLTS_PER_COULOMB = 30e-3 / 1e-15
STEP = procedures.HALF_FIRE_TOLERANCE


class Comparator(procedures.PulseBench):
    """The V0 procedure on an ideal channel whose comparator fires below the peak by a + b times its height."""

    def __init__(self, a, b=2e-3, mismatch=False, answer=None):
        self.corner = types.SimpleNamespace(mismatch=mismatch)
        self.a, self.b = a, b
        self.answer = answer
        self.asked = []

    def configure(self, **settings):
        pass

    def analysis(self, *lines, expect=()):
        return {"v(out)": BASELINE}

    def pulse(self, label, charge=10e-15, **settings):
        return charge * VOLTS_PER_COULOMB, 90e-9

    def decide(self, vth, charge=10e-15, **settings):
        self.asked.append(vth)
        if self.answer is not None:
            return self.answer
        height = charge * VOLTS_PER_COULOMB
        return BASELINE + height - (self.a + self.b * height) > vth


def quiet(text):
    pass


# a sample's offset lies outside the corners' first bracket
@pytest.mark.parametrize("a, mismatch, decisions", [(1e-3, False, 7), (-0.5e-3, False, 7), (8e-3, True, 10)])
def test_v0_removes_the_offset_shared_by_both_thresholds(a, mismatch, decisions):
    bench = Comparator(a, mismatch=mismatch)
    baseline, v0, offsets = bench.v0_from_pulses(3, report=quiet)
    assert baseline == BASELINE
    assert v0 == pytest.approx(BASELINE - a, abs=1.5 * STEP)
    assert offsets[10e-15] - offsets[5e-15] == pytest.approx(0.15 * bench.b, abs=STEP)
    assert len(bench.asked) == decisions


def test_v0_of_the_other_polarity_starts_from_the_offsets_found():
    first = Comparator(1e-3)
    _, v0, offsets = first.v0_from_pulses(3, report=quiet)
    second = Comparator(1.2e-3)
    _, other, _ = second.v0_from_pulses(3, pol=1, offsets=offsets, report=quiet)
    assert other == pytest.approx(BASELINE - 1.2e-3, abs=1.5 * STEP)
    assert len(second.asked) == 6


def test_v0_widens_a_bracket_that_misses():
    bench = Comparator(1e-3)
    _, v0, _ = bench.v0_from_pulses(3, offsets={5e-15: 4e-3, 10e-15: 4e-3}, report=quiet)
    assert v0 == pytest.approx(BASELINE - 1e-3, abs=1.5 * STEP)
    assert len(bench.asked) > 6


def test_v0_fails_on_a_garbled_decision_and_a_comparator_that_never_fires():
    with pytest.raises(MeasurementError):
        Comparator(0.0, answer=1.0).v0_from_pulses(3, report=quiet)
    with pytest.raises(MeasurementError):
        Comparator(0.0, answer=False).v0_from_pulses(3, report=quiet)


def test_node_voltages_leave_out_branches_and_prompts():
    lines = ["ngspice 12 -> print all", "in = 7.1e-01", "out = 4.056757e-01", "xdut.csa_out = 9.50e-01", "vvdd#branch = -1.878e-03", ""]
    assert procedures.node_voltages(lines) == {"in": 0.71, "out": 0.4056757, "xdut.csa_out": 0.95}


def test_node_voltages_of_a_partial_save_list_fail():
    with pytest.raises(spice.SimulationError):
        procedures.node_voltages(["out = 4.056757e-01"])
    with pytest.raises(spice.SimulationError):
        procedures.node_voltages(["all = 3.659032e-01"])
    with pytest.raises(spice.SimulationError):
        procedures.node_voltages(["in = 7.1e-01", "out = garbled", "xdut.csa_out = 9.50e-01"])
