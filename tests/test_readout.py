import numpy as np
import pytest

from phasedchop import (
    STEP,
    WINDOW,
    BitstreamError,
    density_to_volts,
    read_bits,
    read_waveform,
    sample_bits,
    sinc2_mean,
    sinc2_weights,
    window_means,
    worst,
)
from phasedchop import post

PERIOD = post.PERIOD
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def first_order_bits(level, count):
    """Ideal first-order modulator, +1 as 1, for a DC level in (-1, 1)."""
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1 if state >= 0 else 0
        state += level - (2 * bit - 1)
        bits.append(bit)
    return np.array(bits)


def logic_waveform(bits, vdd, first_edge=10e-9, delay=25e-9, edge=1e-9):
    """Piecewise-linear DOUT that changes 25 ns after each rising clock edge."""
    time, voltage = [0.0], [vdd * bits[0]]
    for index, bit in enumerate(bits):
        change = first_edge + index * PERIOD + delay
        time += [change, change + edge]
        voltage += [voltage[-1], vdd * bit]
    time.append(first_edge + len(bits) * PERIOD + 100e-9)
    voltage.append(voltage[-1])
    return np.array(time), np.array(voltage)


def write_waveform(path, time, voltage):
    np.savetxt(path, np.column_stack([time, voltage]))


def test_step_is_two_vref_over_128_squared():
    assert STEP * 2 * 0.9 == pytest.approx(109.86e-6, rel=1e-3)


def test_weights_are_two_boxcars():
    weights = sinc2_weights()
    assert len(weights) == 255
    assert weights.sum() == pytest.approx(1.0)
    assert weights[127] == pytest.approx(128 / 128**2)
    assert weights[0] == pytest.approx(1 / 128**2)


IDLE_TONE = pytest.mark.xfail(
    reason="listed miss: a first-order idle tone near zero reads 4.5 steps off, the scatter of DR8",
    strict=True,
)


@pytest.mark.parametrize("level", [0.3, -0.5, 0.0, 0.7, pytest.param(-0.013, marks=IDLE_TONE)])
def test_known_dc_reads_within_one_step(level):
    bits = first_order_bits(level, 400)
    volts = density_to_volts(sinc2_mean(bits), 0.9)
    assert abs(volts - level * 0.9) <= 2 * 0.9 * STEP


def test_period_dividing_128_reads_exactly():
    bits = np.tile([1, 1, 1, 0], 80)
    assert sinc2_mean(bits) == 0.75


def test_swapped_polarity_fails():
    bits = first_order_bits(0.3, 400)
    right = density_to_volts(sinc2_mean(bits), 0.9) / 0.9
    swapped = density_to_volts(sinc2_mean(1 - bits), 0.9) / 0.9
    assert abs(right - 0.3) < 0.005
    assert abs(swapped - 0.3) > 0.5


@pytest.mark.parametrize("values, expected", [([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3), ([0.4, 0.2], 0.4), ([0.2, 0.4], 0.4)])
def test_worst_in_both_orders(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


def test_sampling_reads_written_waveform(tmp_path):
    bits = first_order_bits(0.3, 300)
    time, voltage = logic_waveform(bits, 1.8)
    path = tmp_path / "dout.txt"
    write_waveform(path, time, voltage)
    read = read_bits(path, 10e-9 + 160e-9, PERIOD, len(bits), 1.8)
    assert np.array_equal(read, bits)


def test_too_few_bits_fail():
    with pytest.raises(BitstreamError, match="at least 256"):
        sinc2_mean(np.ones(WINDOW - 1, dtype=int))


def test_truncated_waveform_fails(tmp_path):
    bits = first_order_bits(0.3, 300)
    time, voltage = logic_waveform(bits, 1.8)
    keep = time < 200 * PERIOD
    path = tmp_path / "dout.txt"
    write_waveform(path, time[keep], voltage[keep])
    with pytest.raises(BitstreamError, match="bits need"):
        read_bits(path, 170e-9, PERIOD, 300, 1.8)


def test_garbled_line_fails():
    with pytest.raises(BitstreamError, match="not a number"):
        read_waveform(CASES / "garbled_dout.txt")


def test_mid_level_fails():
    time = np.array([0.0, 1e-6])
    voltage = np.array([0.9, 0.9])
    with pytest.raises(BitstreamError, match="neither low nor high"):
        sample_bits(time, voltage, 0.1e-6, 0.1e-6, 5, 1.8)


def test_post_prints_error(tmp_path, monkeypatch, capsys):
    bits = first_order_bits(0.3, 330)
    time, voltage = logic_waveform(bits, 1.8)
    write_waveform(tmp_path / "dout.txt", time, voltage)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    assert post.main(["error", "--input", "0.3", "--cycles", "330", "--first-edge", "10e-9"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["error_pct_fs"]) < 0.05
    assert float(figures["reading_fs"]) == pytest.approx(0.3, abs=0.0005)


def test_post_fails_without_waveform(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    assert post.main(["offset", "--cycles", "330", "--first-edge", "10e-9"]) == 1


def test_window_means_follow_a_step_in_density():
    bits = np.concatenate([np.zeros(256, dtype=int), np.ones(64, dtype=int)])
    early, late = window_means(bits, [256, 320])
    assert early == 0.0
    # the last 64 weights fall from 64 to 1 over 128 squared
    assert late == pytest.approx(64 * 65 / 2 / 128**2, abs=1e-12)


def test_window_means_reject_ends_outside_the_bits():
    bits = np.tile([1, 0], 150)
    with pytest.raises(BitstreamError, match="needs 256 to 300"):
        window_means(bits, [255])
    with pytest.raises(BitstreamError, match="needs 256 to 300"):
        window_means(bits, [301])


def test_post_prints_offset_at_each_window_end(tmp_path, monkeypatch, capsys):
    bits = np.concatenate([np.tile([1, 0], 144), np.tile([1, 1, 1, 0], 8)])
    time, voltage = logic_waveform(bits, 1.8)
    write_waveform(tmp_path / "dout.txt", time, voltage)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    arguments = ["offset", "--cycles", "320", "--first-edge", "10e-9", "--window-ends", "288,320"]
    assert post.main(arguments) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["offset_end_288_uv"]) == 0.0
    assert float(figures["offset_end_320_uv"]) > 0.0
    assert float(figures["offset_end_320_uv"]) == pytest.approx(float(figures["offset_uv"]))


def test_equal_times_are_accepted(tmp_path):
    bits = first_order_bits(0.3, 300)
    time, voltage = logic_waveform(bits, 1.8)
    # a long run printed two rows at 400.8 us with the same 14 digits
    middle = len(time) // 2
    time = np.insert(time, middle, time[middle])
    voltage = np.insert(voltage, middle, voltage[middle])
    path = tmp_path / "dout.txt"
    with open(path, "w") as handle:
        for instant, level in zip(time, voltage):
            handle.write(f"{instant:.14g} {level:.6g}\n")
    read = read_bits(path, 10e-9 + 160e-9, PERIOD, len(bits), 1.8)
    assert np.array_equal(read, bits)


def test_backward_time_fails(tmp_path):
    bits = first_order_bits(0.3, 300)
    time, voltage = logic_waveform(bits, 1.8)
    middle = len(time) // 2
    time[middle], time[middle + 1] = time[middle + 1], time[middle]
    path = tmp_path / "dout.txt"
    write_waveform(path, time, voltage)
    with pytest.raises(BitstreamError, match="time runs backwards at row"):
        read_waveform(path)


def test_constant_time_fails(tmp_path):
    path = tmp_path / "dout.txt"
    write_waveform(path, np.full(4, 1e-6), np.full(4, 1.8))
    with pytest.raises(BitstreamError, match="time does not increase"):
        read_waveform(path)


def test_long_weights_are_two_longer_boxcars():
    weights = sinc2_weights(1024)
    assert len(weights) == 2047
    assert weights.sum() == pytest.approx(1.0)
    assert weights[1023] == pytest.approx(1 / 1024)


@pytest.mark.parametrize("level", [0.3, -0.2])
def test_long_window_reads_within_its_own_step(level):
    bits = first_order_bits(level, 2304)
    volts = density_to_volts(sinc2_mean(bits[-2048:], 1024), 0.9)
    assert abs(volts - level * 0.9) <= 2 * 0.9 / 1024**2


def sweep_figures(tmp_path, monkeypatch, capsys, bits, arguments):
    time, voltage = logic_waveform(bits, 1.8)
    write_waveform(tmp_path / "dout.txt", time, voltage)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    status = post.main(["sweep", "--first-edge", "10e-9"] + arguments)
    return status, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_sweep_reads_a_known_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_UIN", "0.3")
    status, figures = sweep_figures(tmp_path, monkeypatch, capsys, first_order_bits(0.3, 2304), ["--settle", "256"])
    assert status == 0
    assert int(figures["cycles"]) == 2304
    assert int(figures["window_cycles"]) == 2048
    assert float(figures["input_uv"]) == pytest.approx(270000)
    assert abs(float(figures["error_uv"])) < 2
    assert abs(float(figures["drift_uv"])) < 10
    assert float(figures["window_end_2304_uv"]) == pytest.approx(270000, abs=2 * 0.9 * STEP * 1e6)


def test_sweep_shows_drift_with_its_sign(tmp_path, monkeypatch, capsys):
    bits = np.concatenate([first_order_bits(0.1, 1280), first_order_bits(0.102, 1024)])
    status, figures = sweep_figures(tmp_path, monkeypatch, capsys, bits, ["--settle", "256"])
    assert status == 0
    assert float(figures["drift_uv"]) == pytest.approx(0.002 * 0.9e6, rel=0.05)
    assert float(figures["reading_uv"]) < float(figures["second_half_uv"])


def test_sweep_too_short_fails(tmp_path, monkeypatch, capsys):
    status, _ = sweep_figures(tmp_path, monkeypatch, capsys, first_order_bits(0.3, 700), ["--settle", "256"])
    assert status == 1


def write_nodes(path, time, levels):
    columns = []
    for level in levels:
        columns += [time, level]
    np.savetxt(path, np.column_stack(columns))


def test_node_drift_reads_a_known_step(tmp_path):
    time = np.arange(0, 1100 * PERIOD, 50e-9)
    levels = [np.full(len(time), 0.65) for _ in post.NODES]
    # x2p steps up by 1 mV at the middle of a 1024-cycle window that starts at cycle 64
    levels[post.NODES.index("x2p")] = np.where(time < 10e-9 + 576 * PERIOD, 0.8, 0.801)
    write_nodes(tmp_path / "nodes.txt", time, levels)
    figures = post.node_drift(tmp_path / "nodes.txt", 10e-9, 64, 1024)
    assert figures["x2_diff_drift_uv"] == pytest.approx(1000, rel=1e-6)
    assert figures["x2_cm_drift_uv"] == pytest.approx(500, rel=1e-6)
    assert figures["x1_diff_drift_uv"] == pytest.approx(0, abs=1e-6)


def test_node_drift_rejects_missing_columns(tmp_path):
    time = np.arange(0, 1100 * PERIOD, 50e-9)
    write_nodes(tmp_path / "nodes.txt", time, [np.zeros(len(time))] * (len(post.NODES) - 1))
    with pytest.raises(BitstreamError, match="columns"):
        post.node_drift(tmp_path / "nodes.txt", 10e-9, 64, 1024)


def test_sweep_reads_the_bit_at_chopper_edges(tmp_path, monkeypatch, capsys):
    # ones at every chopper edge in the first half, zeros in the second
    bits = np.tile([1, 0], 1152)
    bits[1280::8] = 0
    bits[1281::8] = 1
    status, figures = sweep_figures(tmp_path, monkeypatch, capsys, bits, ["--settle", "256"])
    assert status == 0
    assert float(figures["edge_bit_first_half"]) == 1.0
    assert float(figures["edge_bit_second_half"]) == -1.0
