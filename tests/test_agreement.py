import re
from pathlib import Path

import numpy as np
import pytest

from phasedchop import agreement_bench as bench
from phasedchop.model_bench import BenchError

ROOT = Path(__file__).parent.parent
VDD = 1.8


def dout_waveform(path, bits, first_edge, delay=25e-9, edge=1e-9):
    """DOUT that takes each bit 25 ns after its rising CLK edge, as wrdata writes it."""
    time, voltage = [0.0], [VDD * bits[0]]
    for index, bit in enumerate(bits):
        change = first_edge + index * bench.PERIOD + delay
        time += [change, change + edge]
        voltage += [voltage[-1], VDD * bit]
    time.append(first_edge + len(bits) * bench.PERIOD)
    voltage.append(voltage[-1])
    np.savetxt(path, np.column_stack([time, voltage]))


# worst difference

@pytest.mark.parametrize(
    "transistor, model, expected",
    [
        ({"m05": -0.4990, "zero": 0.0002, "p05": 0.4970}, {"m05": -0.4985, "zero": 0.0, "p05": 0.4985}, 0.0015),
        ({"m05": -0.5010, "zero": 0.0002, "p05": 0.4990}, {"m05": -0.4985, "zero": 0.0, "p05": 0.4985}, 0.0025),
        ({"p05": 0.4990, "zero": -0.0030, "m05": -0.4980}, {"m05": -0.4985, "zero": 0.0, "p05": 0.4985}, 0.0030),
    ],
)
def test_worst_difference_is_the_largest_magnitude(transistor, model, expected):
    assert bench.worst_difference(transistor, model) == pytest.approx(expected)
    assert bench.worst_difference(model, transistor) == pytest.approx(expected)


def test_worst_difference_needs_the_same_inputs():
    with pytest.raises(BenchError):
        bench.worst_difference({"m05": -0.5, "zero": 0.0}, {"m05": -0.5, "p05": 0.5})


# bitstream

FIRST_EDGE = bench.RAMP + 1e-6


def test_bitstream_reads_every_cycle(tmp_path):
    bits = np.random.default_rng(3).integers(0, 2, 300)
    dout_waveform(tmp_path / "dout.txt", bits, FIRST_EDGE)
    assert np.array_equal(bench.bitstream(tmp_path / "dout.txt", 300, VDD), bits)


def test_missing_bitstream_fails(tmp_path):
    with pytest.raises(BenchError, match="no bitstream"):
        bench.bitstream(tmp_path / "dout.txt", 300, VDD)


def test_empty_bitstream_fails(tmp_path):
    (tmp_path / "dout.txt").write_text("")
    with pytest.raises(BenchError, match="no bitstream"):
        bench.bitstream(tmp_path / "dout.txt", 300, VDD)


def test_truncated_bitstream_fails(tmp_path):
    dout_waveform(tmp_path / "dout.txt", np.ones(200, dtype=int), FIRST_EDGE)
    with pytest.raises(BenchError, match="300 bits need"):
        bench.bitstream(tmp_path / "dout.txt", 300, VDD)


# decks

@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt integ1_core xp xn x1p x1n m1 m1b m2 m2b ib cmo vdd vss\n.ends\n")
    return path


def test_harness_takes_the_netlist_cells_from_the_netlist(netlist):
    text = bench.harness(ROOT, netlist)
    assert "$ROOT" not in text
    assert "integ1_core.spice" not in text
    assert f".include {ROOT}/spice/integ1.spice" in text
    assert f".include {ROOT}/spice/phasedchop.spice" in text


def test_decks_set_the_harness_parameters(tmp_path, netlist):
    decks = bench.whole_circuit_decks(ROOT, tmp_path, "header.spice", netlist)
    assert list(decks) == list(bench.INPUTS)
    for label, uin in bench.INPUTS.items():
        params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"(?m)^\.param .*$", decks[label])[0]))
        assert float(params["uin"]) == uin
        assert (params["mode0"], params["mode1"], params["chopbyp"]) == ("0", "0", "0")
        assert int(params["cycles"]) == bench.CYCLES
        assert float(params["tramp"]) == bench.RAMP
        assert f"wrdata dout_{label}.txt v(dout)" in decks[label]
        assert f".include {ROOT}/benches/controls.spice" in decks[label]


def test_harness_copy_leaves_the_mode_pins_to_the_deck(tmp_path, netlist):
    bench.whole_circuit_decks(ROOT, tmp_path, "header.spice", netlist)
    harness = (tmp_path / "whole_circuit.spice").read_text()
    assert not re.search(r"(?m)^(vm0|vm1|vbyp)\b", harness)


def test_earlier_windows_end_inside_the_run():
    assert all(bench.WINDOW <= end < bench.CYCLES for end in bench.EARLIER)


# concurrent runs

def test_failed_run_stops_the_bench(tmp_path):
    decks = {"good": "good\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", "bad": "bad\n.include /no/such/file.spice\n.end\n"}
    with pytest.raises(BenchError, match="bad"):
        bench.run_together(decks, tmp_path, minutes=1)
