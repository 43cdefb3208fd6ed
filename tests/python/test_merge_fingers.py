"""Collapsing parallel fingers of an extracted netlist."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "spice" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

NETLIST = """\
* test cell
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=1.2 ps=8.6 w=4 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=4.1 as=0.6 ps=4.3 w=4 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=0.6 ps=4.3 w=2 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3 as=3 pd=20 ps=20
X4 a g b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1 as=1 pd=1 ps=1 $ l=8 in a comment
C0 a vss 1f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def test_fingers_in_both_orientations_become_one():
    merged = devices(merge.rewrite(NETLIST, "test"))
    four = [line for line in merged if "w=4" in line and "m=2" in line]
    assert len(four) == 1
    fields = dict(item.split("=") for item in four[0][6:])
    # X1 is flipped: its as and ps belong to net a
    assert float(fields["ad"]) == pytest.approx((0.6 + 0.6) / 2)
    assert float(fields["as"]) == pytest.approx((1.2 + 0.4) / 2)
    assert float(fields["pd"]) == pytest.approx((4.3 + 4.3) / 2)
    assert float(fields["ps"]) == pytest.approx((8.6 + 4.1) / 2)


def test_other_widths_and_shapes_stay_apart():
    text = merge.rewrite(NETLIST, "test")
    assert any("w=2" in line and "m=" not in line for line in text.splitlines() if line.startswith("XF"))
    assert "X3 a g b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5" in text
    assert "$ l=8 in a comment" in text
    assert "C0 a vss 1f" in text
    assert text.index("C0 a vss 1f") < text.index(".ends cell")


def test_unclosed_subcircuit_fails():
    with pytest.raises(merge.NetlistError):
        merge.rewrite(NETLIST.replace(".ends cell\n", ""), "test")


def test_transistor_outside_subcircuit_fails():
    with pytest.raises(merge.NetlistError):
        merge.rewrite("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=0.15\n", "test")


STACKS = """\
* test cell with cascoded units
.subckt cell out bias vdd
X0 mid1 bias vdd vdd sky130_fd_pr__pfet_01v8 ad=2 pd=16 as=4 ps=32 w=16 l=4
X1 out bias mid1 vdd sky130_fd_pr__pfet_01v8 ad=4 pd=32 as=2 ps=16 w=16 l=4
X2 mid2 bias vdd vdd sky130_fd_pr__pfet_01v8 ad=2 pd=16 as=4 ps=32 w=16 l=4
X3 out bias mid2 vdd sky130_fd_pr__pfet_01v8 ad=4 pd=32 as=2 ps=16 w=16 l=4
X4 mid3 vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=2 pd=16 as=4 ps=32 w=16 l=4
X5 out bias mid3 vdd sky130_fd_pr__pfet_01v8 ad=4 pd=32 as=2 ps=16 w=16 l=4
C0 mid1 vdd 1f
C1 mid2 vdd 2f
C2 mid1 mid2 5f
C3 mid3 out 1f
.ends cell
"""


def test_unit_stacks_join_on_their_middle_node():
    text = merge.rewrite(STACKS, "test")
    merged = devices(text)
    # units 1 and 2 are the same stack; unit 3 has another gate and stays apart
    assert sorted(line[0:5] + [line[-1]] for line in merged if line[-1] == "m=2") == [
        ["XF0", "mid1", "bias", "vdd", "vdd", "m=2"], ["XF1", "mid1", "bias", "out", "vdd", "m=2"]]
    assert any(line[1:5] == ["mid3", "vdd", "vdd", "vdd"] for line in merged)
    assert "mid2" not in text
    # the joined node keeps both capacitances to vdd, and the one between them is gone
    capacitors = [line.split() for line in text.splitlines() if line.startswith("C")]
    assert ["C0", "mid1", "vdd"] in [line[:3] for line in capacitors]
    assert float(next(line[3] for line in capacitors if line[0] == "C0")) == pytest.approx(3e-15)
    assert not any(line[1] == line[2] for line in capacitors)
    assert "C3 mid3 out 1f" in text


def test_node_of_another_element_is_no_stack_node():
    # a resistor on mid2 (as on the gain step's driver output) keeps that stack apart
    text = merge.rewrite(STACKS.replace("C3 mid3 out 1f", "C3 mid3 out 1f\nX9 mid2 bias vdd sky130_fd_pr__res_high_po_0p35 l=14"), "test")
    assert "X9 mid2 bias vdd sky130_fd_pr__res_high_po_0p35 l=14" in text
    merged = devices(text)
    assert any(line[1] == "mid2" or line[3] == "mid2" for line in merged)
    assert not any(line[-1] == "m=2" and "mid1" in line[1:5] for line in merged)
