import math
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
ELECTRON_FC = 1.602176634e-4


def measurement():
    """The supply deck's band search, from its ac run to the end of its prints."""
    with open(os.path.join(ROOT, "bench", "supply.spice")) as handle:
        lines = handle.read().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("ac dec"))
    end = next(i for i, line in enumerate(lines) if line.strip() == "destroy all")
    return "\n".join(lines[start:end])


def resonator(name, node, f0, gain):
    # series rlc read across r: unity at f0, so the vcvs sets the peak exactly
    inductance = 1e-3
    capacitance = 1 / ((2 * math.pi * f0) ** 2 * inductance)
    return (f"l{name} vdd {name}_a {inductance}\nc{name} {name}_a {name}_b {capacitance}\n"
            f"r{name} {name}_b 0 2k\ne{name} {node} 0 {name}_b 0 {gain}\n")


def run(tmp_path, network):
    deck = ("* supply band search\nvvdd vdd 0 dc 0 ac 1\n" + network
            + ".control\n" + measurement() + "\n.endc\n.end\n")
    path = tmp_path / "search.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    figures = {}
    for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures


def channel(csa_network):
    return f".subckt chan vdd\n{csa_network}.ends chan\n.subckt bench vdd\nxchannel vdd chan\n.ends bench\nxbench vdd bench\n"


def test_known_peak(tmp_path):
    # 10 dB at 1 MHz on out, and csa_out an rc low pass whose worst is the band's lower edge
    network = resonator("p", "out", 1e6, 10 ** 0.5) + channel(f"r1 vdd csa_out 1k\nc1 csa_out 0 {1 / (2 * math.pi * 1e3 * 1e5)}\n")
    figures = run(tmp_path, network)
    assert figures["out_vdd_db"] == pytest.approx(10.0, abs=0.05)
    assert figures["out_vdd_hz"] == pytest.approx(1e6, rel=0.01)
    assert figures["out_e_per_mv"] == pytest.approx(10 ** 0.5 / 30 / ELECTRON_FC, rel=0.01)
    assert figures["csa_out_vdd_db"] == pytest.approx(-20 * math.log10(math.hypot(1, 0.1)), abs=0.05)


@pytest.mark.parametrize("low, high", [(2.0, 5.0), (5.0, 2.0)])
def test_worst_of_two_peaks(tmp_path, low, high):
    # two resonators summed into out, far enough apart that each peak stands alone
    network = resonator("a", "out_a", 1e5, low) + resonator("b", "out_b", 3.16228e6, high)
    network += "eout out out_b out_a 0 1\n" + channel("r1 vdd csa_out 1k\nr2 csa_out 0 1k\n")
    figures = run(tmp_path, network)
    worst = max(low, high)
    assert figures["out_vdd_db"] == pytest.approx(20 * math.log10(worst), abs=0.2)
    assert figures["out_vdd_hz"] == pytest.approx(1e5 if low > high else 3.16228e6, rel=0.02)
    assert figures["csa_out_vdd_db"] == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_missing_output_gives_no_figure(tmp_path):
    network = "rload vdd other 1k\nrother other 0 1k\n" + channel("r1 vdd csa_out 1k\nr2 csa_out 0 1k\n")
    figures = run(tmp_path, network)
    assert "out_vdd_db" not in figures
    assert "out_e_per_mv" not in figures
