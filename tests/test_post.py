import numpy as np
import pytest

from phasedchop import BitstreamError, density_to_volts, sinc2_mean
from phasedchop import post
from test_readout import CASES, first_order_bits, logic_waveform, write_waveform


def run_post(tmp_path, monkeypatch, capsys, bits, arguments):
    time, voltage = logic_waveform(bits, 1.8)
    write_waveform(tmp_path / "dout.txt", time, voltage)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    status = post.main(arguments + ["--cycles", str(len(bits)), "--first-edge", "10e-9"])
    output = capsys.readouterr()
    return status, dict(line.split(" = ") for line in output.out.splitlines()), output.err


def test_steady_pattern_reads_its_density():
    bits = np.tile([1, 1, 1, 0], 150)
    density, readings, first = post.mean_reading(bits, 3, 128)
    assert density == 0.75
    assert readings == [0.75, 0.75, 0.75]
    assert first == 600 - 512 + 1


def test_mean_weighs_each_reading_alike():
    bits = np.concatenate([np.tile([1, 0], 128), np.tile([1, 1, 1, 0], 64)])
    density, readings, first = post.mean_reading(bits, 2, 256)
    assert readings == [0.5, 0.75]
    assert density == 0.625
    assert first == 1


def test_mean_of_readings_beats_one_reading():
    level = 0.0013
    bits = first_order_bits(level, 1500)
    single = density_to_volts(sinc2_mean(bits), 1.0)
    density, _, _ = post.mean_reading(bits, 8, 128)
    assert abs(single - level) > 4 * abs(density_to_volts(density, 1.0) - level)


def test_too_few_bits_for_the_readings_fail():
    bits = np.tile([1, 0], 300)
    with pytest.raises(BitstreamError, match="need 640 bits, got 600"):
        post.mean_reading(bits, 4, 128)


@pytest.mark.parametrize("count, spacing", [(0, 128), (2, 0)])
def test_no_readings_fail(count, spacing):
    with pytest.raises(BitstreamError, match="no figure"):
        post.mean_reading(np.ones(1000, dtype=int), count, spacing)


def test_zero_prints_signed_mean_and_readings(tmp_path, monkeypatch, capsys):
    # 33 ones in 64 bits reads (2 33 / 64 - 1) 0.9 V = +28.125 mV in every window
    period = np.zeros(64, dtype=int)
    period[:33] = 1
    bits = np.tile(period, 20)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, bits, ["zero", "--readings", "3"])
    assert status == 0
    assert float(figures["mean_reading_uv"]) == pytest.approx(28125.0)
    assert float(figures["offset_uv"]) == pytest.approx(28125.0)
    assert float(figures["spread_uv"]) == 0.0
    assert int(figures["first_bit"]) == 1280 - 512 + 1
    assert float(figures["long_reading_uv"]) == pytest.approx(28125.0)
    assert float(figures["long_offset_uv"]) == pytest.approx(28125.0)
    assert [float(figures[f"reading_{index}_uv"]) for index in (1, 2, 3)] == [28125.0] * 3


def test_zero_reads_a_negative_offset_negative(tmp_path, monkeypatch, capsys):
    period = np.zeros(64, dtype=int)
    period[:31] = 1
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, np.tile(period, 20), ["zero", "--readings", "2"])
    assert status == 0
    assert float(figures["mean_reading_uv"]) == pytest.approx(-28125.0)
    assert float(figures["offset_uv"]) == pytest.approx(28125.0)
    assert float(figures["long_reading_uv"]) == pytest.approx(-28125.0)
    assert float(figures["long_offset_uv"]) == pytest.approx(28125.0)


def test_zero_reading_before_settling_fails(tmp_path, monkeypatch, capsys):
    bits = np.tile([1, 0], 640)
    status, _, error = run_post(tmp_path, monkeypatch, capsys, bits, ["zero", "--readings", "9"])
    assert status == 1
    assert "before the 256 bits of settling end" in error


def test_long_reading_is_sinc2_over_the_bits_after_settling(tmp_path, monkeypatch, capsys):
    # ones before clock 256 and a steady 3 in 4 after it: only the steady part is read
    bits = np.concatenate([np.ones(256, dtype=int), np.tile([1, 1, 1, 0], 256)])
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, bits, ["zero", "--readings", "2"])
    assert status == 0
    assert int(figures["long_cycles"]) == 1024
    assert float(figures["long_reading_uv"]) == pytest.approx(450000.0)
    assert float(figures["long_step_uv"]) == pytest.approx(6.87, abs=0.01)


def test_zero_fails_on_a_short_run(tmp_path, monkeypatch, capsys):
    bits = np.tile([1, 0], 200)
    status, _, error = run_post(tmp_path, monkeypatch, capsys, bits, ["zero", "--readings", "2", "--spacing", "256"])
    assert status == 1
    assert "need 512 bits, got 400" in error


def test_zero_fails_on_a_garbled_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    arguments = ["zero", "--readings", "1", "--cycles", "256", "--first-edge", "0", "--waveform", "garbled_dout.txt"]
    assert post.main(arguments) == 1
    assert "not a number" in capsys.readouterr().err


def test_zero_fails_without_supplies(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["zero", "--readings", "1", "--cycles", "256", "--first-edge", "0"]) == 1


@pytest.mark.parametrize("density, count", [(0.75, 3072.0), (0.749, 3067.904), (0.7515, 3078.144)])
def test_halfscale_count_scales_density_to_4096(density, count):
    assert post.halfscale_count(density) == pytest.approx(count)


def test_halfscale_prints_count(tmp_path, monkeypatch, capsys):
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, np.tile([1, 1, 1, 0], 80), ["halfscale"])
    assert status == 0
    assert float(figures["count_4096"]) == 3072.0
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys, np.tile([1, 0, 0, 0], 80), ["halfscale"])
    assert float(figures["count_4096"]) == 1024.0
