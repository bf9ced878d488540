import numpy as np
import pytest

from phasedchop import balance, post
from phasedchop.balance import BalanceError
from test_readout import CASES, first_order_bits, logic_waveform, write_waveform

PERIOD = 1 / 3.072e6
FIRST_EDGE = 10e-9
DELAY = 15e-9
EDGE = 100e-12
VREF = 0.9
R1 = 400e3
C1 = 9.78e-12


def synthetic(bits, late_rising=0.0, late_falling=0.0, source=0.0, summing=0.0, core=0.0, c1_start=0.0):
    """Summing-node vectors of an integrator that obeys the charge balance exactly.

    A one drives the differential DAC output to -VREF after DELAY, edges that
    rise or fall come late by their own time, and core is the term that the
    charge taken by the core adds to the reading (-R1 times its current).
    """
    time, dac = [0.0], [-VREF * (2 * bits[0] - 1)]
    for index, bit in enumerate(bits):
        edge = FIRST_EDGE + index * PERIOD
        level = -VREF * (2 * bit - 1)
        late = 0.0
        if index and bit != bits[index - 1]:
            late = late_rising if bit == 0 else late_falling
        change = edge + DELAY + late
        time += [edge, change - EDGE / 2, change + EDGE / 2, edge + PERIOD / 2]
        dac += [dac[-1], dac[-1], level, level]
    time.append(FIRST_EDGE + len(bits) * PERIOD + PERIOD / 4)
    dac.append(dac[-1])
    time, dac = np.array(time), np.array(dac)

    # c1 voltage, x1 side less summing side, from the balance by the trapezoidal rule
    slope = -(source + dac - 2 * summing + core) / (R1 * C1)
    c1 = c1_start + np.concatenate(([0.0], np.cumsum(np.diff(time) * (slope[1:] + slope[:-1]) / 2)))
    vectors = {
        "input_diff": np.full_like(time, source),
        "dac_diff": dac,
        "sum_diff": np.full_like(time, summing),
        "c1_diff": c1,
    }
    return time, vectors


def write_run(folder, bits, names=("input_diff", "dac_diff", "sum_diff", "c1_diff"), **levels):
    time, vectors = synthetic(bits, **levels)
    columns = [time] + [vectors[name] for name in names if name in vectors]
    header = " time " + " ".join(name for name in names if name in vectors)
    np.savetxt(folder / "balance.txt", np.column_stack(columns), fmt="%.15e", header=header, comments="")
    (folder / "integ1_rc.txt").write_text(f"r1_ohm = {R1}\nr1t_ohm = {R1 * 0.9935}\nc1_f = {C1}\n")
    write_waveform(folder / "dout.txt", *logic_waveform(bits, 1.8, first_edge=FIRST_EDGE))


def terms_of(bits, first, count, ideal_input=0.0, **levels):
    time, vectors = synthetic(bits, **levels)
    return balance.balance(time, vectors, bits, FIRST_EDGE, PERIOD, first, count, VREF, R1 * C1, ideal_input)


def window_bits(count=1280):
    """A near-zero pattern with runs, whose window of the last 1024 bits starts and ends without an edge."""
    bits = first_order_bits(0.013, count)
    bits[255] = bits[256]
    bits[-1] = bits[-2]
    return bits


def edges_to(bits, first, count, bit):
    """Clocks of the window whose bit changes to bit; a change to 0 raises the DAC output."""
    part = bits[first - 1:first + count]
    return int(np.sum((part[:-1] != bit) & (part[1:] == bit)))


def late_edge_charge(bits, first, count, late_rising=0.0, late_falling=0.0):
    """DAC term of late edges: each edge's time past the median edge, times its step, under the window's triangle."""
    changes = [index for index in range(first, first + count) if bits[index] != bits[index - 1]]
    delays = np.array([DELAY + (late_rising if bits[index] == 0 else late_falling) for index in changes])
    steps = np.array([2 * VREF * (1 if bits[index] else -1) for index in changes])
    start = FIRST_EDGE + first * PERIOD + np.median(delays)
    span = count * PERIOD
    times = FIRST_EDGE + np.array(changes) * PERIOD + delays
    weights = (1 - np.abs(times - start - span / 2) / (span / 2)) * 2 / span
    return float(np.sum((delays - np.median(delays)) * steps * weights))


@pytest.mark.parametrize("sense, sign", [("late_rising", -1), ("late_falling", +1)])
def test_late_edges_of_one_sense_give_their_charge(sense, sign):
    # a late edge holds the old level 40 ps longer, 2 VREF 40 ps of charge
    # under the window's weight where it falls; the ideal edges sit at the
    # median delay
    bits = window_bits()
    terms = terms_of(bits, 256, 1024, **{sense: 40e-12})
    expected = late_edge_charge(bits, 256, 1024, **{sense: 40e-12})
    assert sign * expected > 10e-6
    assert terms["dac"] == pytest.approx(expected, rel=1e-3)
    assert terms["dac_skew"] == pytest.approx(-sign * 40e-12, abs=1e-15)
    assert terms["core"] == pytest.approx(0.0, abs=0.05e-6)
    assert terms["dac_delay_max"] == pytest.approx(DELAY + 40e-12, abs=1e-14)


def test_each_clock_takes_its_share_of_the_triangle():
    weights = balance.bit_weights(8)
    assert weights.sum() == pytest.approx(1.0, abs=1e-15)
    assert list(weights * 32) == pytest.approx([1, 3, 5, 7, 7, 5, 3, 1])


def test_common_delay_gives_no_dac_term():
    bits = window_bits()
    terms = terms_of(bits, 256, 1024, late_rising=2e-9, late_falling=2e-9)
    assert terms["dac"] == pytest.approx(0.0, abs=1e-9)
    assert terms["dac_delay"] == pytest.approx(DELAY + 2e-9, abs=1e-14)


def test_virtual_ground_offset_counts_twice():
    bits = window_bits()
    terms = terms_of(bits, 256, 1024, summing=37e-6)
    assert terms["virtual_ground"] == pytest.approx(-74e-6, abs=1e-11)
    assert terms["dac"] == pytest.approx(0.0, abs=1e-9)
    assert terms["core"] == pytest.approx(0.0, abs=0.05e-6)


def test_c1_takes_up_a_bit_that_the_window_weighs():
    # 513 ones in 1024 bits read above zero by the extra bit's weight, and C1
    # holds that bit's charge, so the net is zero
    bits = np.tile([1, 0], 640)
    bits[701] = 1
    terms = terms_of(bits, 256, 1024)
    expected = 2 * VREF * balance.bit_weights(1024)[701 - 256]
    assert expected > 1e-6
    assert terms["reading_error"] == pytest.approx(expected, rel=1e-9)
    assert terms["c1"] == pytest.approx(expected, abs=0.05e-6)
    assert terms["net"] == pytest.approx(0.0, abs=0.05e-6)


def test_c1_state_change_is_read_at_the_corner_r1_c1():
    # a steady pattern leaves C1 where it was whatever its start, and a core
    # charge of -20 uV then ramps C1 by 20 uV T / (R1 C1)
    bits = np.tile([1, 0], 640)
    steady = terms_of(bits, 256, 1024)
    moved = terms_of(bits, 256, 1024, c1_start=0.25)
    ramp = terms_of(bits, 256, 1024, core=-20e-6)
    assert moved["c1"] == pytest.approx(steady["c1"], abs=1e-12)
    assert steady["c1"] == pytest.approx(0.0, abs=0.2e-6)
    assert ramp["c1"] - steady["c1"] == pytest.approx(20e-6, rel=1e-6)
    assert ramp["core"] == pytest.approx(-20e-6, abs=0.2e-6)
    assert ramp["net"] == pytest.approx(steady["net"] - 20e-6, abs=1e-12)


def test_core_charge_and_input_path_come_back():
    bits = window_bits()
    terms = terms_of(bits, 256, 1024, ideal_input=100e-6, source=99.5e-6, core=-23e-6)
    assert terms["input_path"] == pytest.approx(-0.5e-6, abs=1e-12)
    assert terms["core"] == pytest.approx(-23e-6, abs=0.05e-6)
    assert terms["net"] == pytest.approx(terms["reading_error"] - terms["c1"], abs=1e-12)


def test_ladder_path_is_referred_to_r1():
    bits = window_bits()
    time, vectors = synthetic(bits, source=10e-6, summing=5e-6)
    vectors["ladder_diff"] = vectors.pop("input_diff")
    terms = balance.balance(time, vectors, bits, FIRST_EDGE, PERIOD, 256, 1024, VREF, R1 * C1, 0.0, 1.01)
    assert terms["input_path"] == pytest.approx(1.01 * 10e-6 - 0.01 * 5e-6, abs=1e-12)


def test_swapped_dac_sense_fails():
    bits = window_bits()
    time, vectors = synthetic(bits)
    vectors["dac_diff"] = -vectors["dac_diff"]
    with pytest.raises(BalanceError, match="does not (rise|fall)"):
        balance.balance(time, vectors, bits, FIRST_EDGE, PERIOD, 256, 1024, VREF, R1 * C1, 0.0)


def test_zero_post_prints_the_balance_beside_the_long_reading(tmp_path, monkeypatch, capsys):
    bits = window_bits()
    write_run(tmp_path, bits, summing=20e-6, core=-30e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    status = post.main(["zero", "--readings", "6", "--cycles", "1280", "--first-edge", str(FIRST_EDGE),
                        "--balance", "balance.txt"])
    output = capsys.readouterr()
    assert status == 0, output.err
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(figures["virtual_ground_uv"]) == pytest.approx(-40.0, abs=0.01)
    assert float(figures["core_uv"]) == pytest.approx(-30.0, abs=0.05)
    assert float(figures["r1c1_ns"]) == pytest.approx(R1 * C1 * 1e9)
    assert int(figures["long_cycles"]) == 1024
    assert float(figures["long_step_uv"]) == pytest.approx(2 * VREF / 512**2 * 1e6, abs=0.01)
    assert int(figures["first_bit"]) == 385


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(BalanceError, match="missing"):
        balance.read_vectors(tmp_path / "balance.txt")


def test_missing_rc_file_fails(tmp_path):
    bits = window_bits()
    write_run(tmp_path, bits)
    (tmp_path / "integ1_rc.txt").unlink()
    with pytest.raises(BalanceError, match="missing"):
        balance.run_balance(tmp_path, "balance.txt", "integ1_rc.txt", bits, FIRST_EDGE, PERIOD, 256, 1024, VREF, 0.0)


def test_short_waveform_fails(tmp_path):
    bits = window_bits()
    write_run(tmp_path, bits[:1200])
    with pytest.raises(BalanceError, match="runs past"):
        balance.run_balance(tmp_path, "balance.txt", "integ1_rc.txt", bits, FIRST_EDGE, PERIOD, 256, 1024, VREF, 0.0)


def test_missing_column_fails(tmp_path):
    bits = window_bits()
    write_run(tmp_path, bits, names=("input_diff", "dac_diff", "sum_diff"))
    with pytest.raises(BalanceError, match="no c1_diff column"):
        balance.run_balance(tmp_path, "balance.txt", "integ1_rc.txt", bits, FIRST_EDGE, PERIOD, 256, 1024, VREF, 0.0)


def test_garbled_waveform_fails():
    with pytest.raises(BalanceError, match="not a table of numbers"):
        balance.read_vectors(CASES / "garbled_balance.txt")


def test_headless_waveform_fails(tmp_path):
    np.savetxt(tmp_path / "balance.txt", np.ones((4, 5)))
    with pytest.raises(BalanceError, match="no time column"):
        balance.read_vectors(tmp_path / "balance.txt")


def test_backward_time_fails(tmp_path):
    (tmp_path / "balance.txt").write_text(" time dac_diff\n0 1\n2e-9 1\n1e-9 1\n")
    with pytest.raises(BalanceError, match="backwards at row 4"):
        balance.read_vectors(tmp_path / "balance.txt")


@pytest.mark.parametrize("text", ["r1_ohm = 4e5\nc1_f = 9.78e-12\n", "r1_ohm = 4e5\nr1t_ohm = 4e5\nc1_f = -1\n",
                                  "r1_ohm = 4e5\nr1t_ohm = four\nc1_f = 1e-11\n"])
def test_garbled_rc_file_fails(tmp_path, text):
    (tmp_path / "integ1_rc.txt").write_text(text)
    with pytest.raises(BalanceError):
        balance.read_rc(tmp_path / "integ1_rc.txt")


def test_sweep_post_prints_the_balance_beside_the_reading(tmp_path, monkeypatch, capsys):
    # 100 uV in, 0.5 uV lost across the source, 12 uV taken by the core
    bits = window_bits()
    write_run(tmp_path, bits, source=99.5e-6, core=-12e-6, late_falling=20e-12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    monkeypatch.delenv("SIGNOFF_UIN", raising=False)
    status = post.main(["sweep", "--first-edge", str(FIRST_EDGE), "--input", str(100e-6 / VREF), "--balance", "balance.txt"])
    output = capsys.readouterr()
    assert status == 0, output.err
    figures = {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}
    assert figures["window_cycles"] == 1024
    assert figures["input_path_uv"] == pytest.approx(-0.5, abs=0.01)
    assert figures["core_uv"] == pytest.approx(-12.0, abs=0.05)
    assert figures["dac_uv"] == pytest.approx(late_edge_charge(bits, 256, 1024, late_falling=20e-12) * 1e6, abs=0.01)
    assert figures["net_uv"] == pytest.approx(figures["reading_error_uv"] - figures["c1_uv"], abs=0.01)


def test_sweep_post_without_the_balance_file_fails(tmp_path, monkeypatch, capsys):
    bits = window_bits()
    write_run(tmp_path, bits)
    (tmp_path / "balance.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    status = post.main(["sweep", "--first-edge", str(FIRST_EDGE), "--input", "0", "--balance", "balance.txt"])
    assert status == 1
    assert "balance.txt: missing" in capsys.readouterr().err


def test_c1_term_takes_r1_c1_from_the_run(tmp_path):
    # the same waveforms with C1 read 20 % high give a C1 term 20 % larger
    bits = np.tile([1, 0], 640)
    write_run(tmp_path, bits, core=-20e-6)
    typical = balance.run_balance(tmp_path, "balance.txt", "integ1_rc.txt", bits, FIRST_EDGE, PERIOD, 256, 1024, VREF, 0.0)
    (tmp_path / "integ1_rc.txt").write_text(f"r1_ohm = {R1}\nr1t_ohm = {R1}\nc1_f = {1.2 * C1}\n")
    slow = balance.run_balance(tmp_path, "balance.txt", "integ1_rc.txt", bits, FIRST_EDGE, PERIOD, 256, 1024, VREF, 0.0)
    assert slow["r1c1"] == pytest.approx(1.2 * R1 * C1)
    assert slow["c1"] == pytest.approx(1.2 * typical["c1"], rel=1e-9)
    assert typical["c1"] == pytest.approx(20e-6, abs=0.2e-6)
