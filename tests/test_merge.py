import pytest

from phasedchop.merge import NetlistError, merge

NFET = "sky130_fd_pr__nfet_01v8"


def test_parallel_fingers_become_one_instance():
    lines = [
        ".subckt cell a b g vss",
        f"X0 a g b vss {NFET} ad=0.5 pd=3 as=1 ps=6 w=2 l=1",
        "X1 a b vss sky130_fd_pr__res_high_po_0p35 l=45",
        f"X2 b g a vss {NFET} ad=1 pd=6 as=0.5 ps=3 w=2 l=1",
        "C0 a vss 1.5f",
        ".ends",
    ]
    out = merge(lines)
    assert out[0] == ".subckt cell a b g vss"
    assert out[1] == f"X0 a g b vss {NFET} ad=0.5 as=1 pd=3 ps=6 w=2 l=1 m=2 mult=2"
    assert out[2:] == lines[2:3] + lines[4:]


def test_fingers_on_other_nets_stay_apart():
    lines = [
        f"X0 a g b vss {NFET} ad=1 pd=6 as=1 ps=6 w=2 l=1",
        f"X1 a h b vss {NFET} ad=1 pd=6 as=1 ps=6 w=2 l=1",
        f"X2 a g b vss {NFET} ad=1 pd=6 as=1 ps=6 w=2 l=2",
        f"X3 a g c vss {NFET} ad=1 pd=6 as=1 ps=6 w=2 l=1",
    ]
    out = merge(lines)
    assert len(out) == 4
    assert not any("m=" in line for line in out)


def test_continuation_lines_are_read():
    lines = [f"X0 a g b vss {NFET} ad=1 pd=6", "+ as=1 ps=6 w=2 l=1", f"X1 a g b vss {NFET} ad=1 pd=6 as=1 ps=6 w=2 l=1"]
    assert merge(lines) == [f"X0 a g b vss {NFET} ad=1 as=1 pd=6 ps=6 w=2 l=1 m=2 mult=2"]


def test_a_multiplied_transistor_is_refused():
    with pytest.raises(NetlistError, match="already multiplied"):
        merge([f"X0 a g b vss {NFET} ad=1 pd=6 as=1 ps=6 w=2 l=1 m=2"])


def test_a_transistor_without_junctions_is_refused():
    with pytest.raises(NetlistError, match="has no ad"):
        merge([f"X0 a g b vss {NFET} w=2 l=1"])
