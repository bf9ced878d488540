import pytest

from phasedchop.loop_bench import break_loop
from phasedchop.model_bench import BenchError

CORE = """\
.subckt ota1 a b sp sn
xrsp a sp vss sky130_fd_pr__res_high_po w=5.73 l=262
.ends
.subckt integ1_core xp xn vdd vss
X1 o1p vbn sp vss sky130_fd_pr__nfet_01v8 w=10 l=2
X2 o1n vbn sn vss sky130_fd_pr__nfet_01v8 w=10 l=2
X3 net_a sp vss sky130_fd_pr__res_high_po_5p73 l=65.5
X4 sn net_b vss sky130_fd_pr__res_high_po_5p73 l=65.5
C1 sp vss 4.9e-15
.ends
"""


def test_each_source_leaves_its_resistor_only():
    lines = break_loop(CORE).splitlines()
    assert "X3 net_a sp_rs vss sky130_fd_pr__res_high_po_5p73 l=65.5" in lines
    assert "X4 sn_rs net_b vss sky130_fd_pr__res_high_po_5p73 l=65.5" in lines
    assert "X1 o1p vbn sp vss sky130_fd_pr__nfet_01v8 w=10 l=2" in lines
    assert "C1 sp vss 4.9e-15" in lines
    assert "xrsp a sp vss sky130_fd_pr__res_high_po w=5.73 l=262" in lines


def test_injection_joins_the_two_parts_inside_the_core():
    lines = break_loop(CORE).splitlines()
    end = lines.index(".ends", lines.index(".subckt integ1_core xp xn vdd vss"))
    assert lines[end - 4:end] == [
        "vloopp sp sp_rs dc 0 ac 0",
        "iloopp 0 sp dc 0 ac 0",
        "vloopn sn sn_rs dc 0 ac 0",
        "iloopn 0 sn dc 0 ac 0",
    ]


def test_two_resistors_on_a_source_fail():
    text = CORE.replace("X4 sn net_b", "X4 sp net_b")
    with pytest.raises(BenchError, match="2 poly resistors"):
        break_loop(text)


def test_no_resistor_on_a_source_fails():
    with pytest.raises(BenchError, match="0 poly resistors"):
        break_loop(CORE.replace("X4 sn net_b", "X4 net_c net_b"))


def test_missing_core_fails():
    with pytest.raises(BenchError, match="0 definitions"):
        break_loop(CORE.replace("integ1_core", "integ2_core"))


def test_continuation_lines_fail():
    with pytest.raises(BenchError, match="continuation"):
        break_loop(CORE.replace("l=65.5\nX4", "\n+ l=65.5\nX4"))
