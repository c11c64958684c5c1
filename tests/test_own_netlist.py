import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import own_netlist  # noqa: E402

EXTRACTED = """* block, extracted
.subckt block b a vss
+ vdd
X0 a n#1 vss sky130_fd_pr__res_high_po w=1 l=2
C0 a b 0.5f
C1 b n#1 2e-15
C2 a vss 3e-15
C3 a vdd 0.2f
C4 n#1 a 0.25e-15
.ends
"""


def capacitors(lines):
    """Capacitance between each pair of nets, parallel ones added."""
    caps = {}
    for line in lines:
        if line.startswith("C"):
            _, a, b, value = line.split()
            caps[(a, b)] = caps.get((a, b), 0.0) + own_netlist.value_of(value)
    return caps


def test_ports_follow_the_schematic_and_nets_are_plain():
    lines = own_netlist.rewrite(EXTRACTED.splitlines(), ["vdd", "vss", "a", "b"])
    assert lines[0] == ".subckt block vdd vss a b"
    assert lines[-1] == ".ends block"
    assert "X0 a n_h1 vss sky130_fd_pr__res_high_po w=1 l=2" in lines


def test_small_couplings_go_to_ground_on_both_nets():
    caps = capacitors(own_netlist.rewrite(EXTRACTED.splitlines(), ["vdd", "vss", "a", "b"], below=1e-15))
    assert ("b", "n_h1") in caps and caps[("b", "n_h1")] == pytest.approx(2e-15)
    assert caps[("a", "vdd")] == pytest.approx(0.2e-15)
    assert ("a", "b") not in caps and ("n_h1", "a") not in caps
    assert caps[("a", "vss")] == pytest.approx(3e-15 + 0.5e-15 + 0.25e-15)
    assert caps[("b", "vss")] == pytest.approx(0.5e-15)
    assert caps[("n_h1", "vss")] == pytest.approx(0.25e-15)


def test_nothing_moves_under_a_zero_bound():
    lines = own_netlist.rewrite(EXTRACTED.splitlines(), ["vdd", "vss", "a", "b"], below=0.0)
    caps = capacitors(lines)
    assert caps[("a", "b")] == pytest.approx(0.5e-15)
    assert sum(line.startswith("C") for line in lines) == 5


@pytest.mark.parametrize("text, ports", [
    (EXTRACTED, ["vdd", "vss", "a"]),
    (EXTRACTED, ["vdd", "vss", "a", "b", "c"]),
    (EXTRACTED.replace("C1 b n#1 2e-15", "C1 b n#1"), ["vdd", "vss", "a", "b"]),
    (EXTRACTED.replace("C1 b n#1 2e-15", "C1 b n#1 two"), ["vdd", "vss", "a", "b"]),
    (EXTRACTED.replace(".ends\n", ""), ["vdd", "vss", "a", "b"]),
    ("", ["vdd", "vss", "a", "b"]),
])
def test_garbled_netlist_or_other_ports_fail(text, ports):
    with pytest.raises(ValueError):
        own_netlist.rewrite(text.splitlines(), ports)


def test_schematic_ports_with_continuation():
    text = ".subckt block vdd vss\n+ a b\nx1 a b vss sky130_fd_pr__res_high_po w=1 l=1\n.ends block\n"
    assert own_netlist.subckt_ports(text.splitlines(), "block") == ["vdd", "vss", "a", "b"]
    with pytest.raises(ValueError):
        own_netlist.subckt_ports(text.splitlines(), "other")
