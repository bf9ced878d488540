import numpy as np
import pytest

from phasedchop import STEP, WINDOW, BitstreamError
from phasedchop import post
from test_readout import CASES, logic_waveform, write_waveform

# every window wholly inside one of these patterns reads its density exactly
PATTERNS = {0.25: [1, 0, 0, 0], 0.5: [1, 0], 0.625: [1, 1, 1, 1, 1, 0, 0, 0], 0.75: [1, 1, 1, 0]}
SEGMENT = 640
OFFSET = 5
STARTS = [0, OFFSET + SEGMENT, OFFSET + 2 * SEGMENT]
CYCLES = OFFSET + 3 * SEGMENT


def stream(*pieces):
    """Bits from (density, clocks) pieces, each pattern starting afresh."""
    return np.concatenate([np.resize(PATTERNS[level], clocks) for level, clocks in pieces]).astype(int)


def steps_after_changes(first, second, third, delays):
    """Three segments whose level moves the given clocks after each change."""
    return stream(
        (first, STARTS[1] + delays[0]),
        (second, SEGMENT - delays[0] + delays[1]),
        (third, SEGMENT + OFFSET - delays[1]),
    )


def run_modes(tmp_path, monkeypatch, capsys, bits, arguments):
    time, voltage = logic_waveform(bits, 1.8)
    write_waveform(tmp_path / "dout.txt", time, voltage)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    monkeypatch.delenv("SIGNOFF_SEGMENT", raising=False)
    status = post.main(["modes", "--first-edge", "10e-9", "--segment", str(SEGMENT), "--offset", str(OFFSET)] + arguments)
    output = capsys.readouterr()
    return status, dict(line.split(" = ") for line in output.out.splitlines()), output.err


@pytest.mark.parametrize("delays", [(0, 100), (100, 0), (37, 90)])
def test_settling_follows_a_level_step_at_a_known_clock(delays):
    bits = steps_after_changes(0.5, 0.75, 0.25, delays)
    results = post.settling(bits, STARTS)
    for (_, clocks, _), delay in zip(results[1:], delays):
        assert abs(clocks - (delay + WINDOW)) <= 16


def test_settled_readings_carry_level_and_sign():
    bits = steps_after_changes(0.5, 0.75, 0.25, (0, 0))
    densities = [density for density, _, _ in post.settling(bits, STARTS)]
    assert densities == [0.5, 0.75, 0.25]


def test_small_step_settles_sooner_than_a_large_one():
    # a step of 0.125 in density leaves the old bits a larger share before the reading is within one step
    small = post.settling(steps_after_changes(0.5, 0.625, 0.625, (0, 0)), STARTS)[1][1]
    large = post.settling(steps_after_changes(0.5, 0.25, 0.25, (0, 0)), STARTS)[1][1]
    assert small <= large <= small + 16


def test_a_late_excursion_restarts_the_settling():
    bits = stream((0.5, 1029 + 400), (0.75, 2053 - 1029 - 400))
    bits[1029 + 400:1029 + 404] = 1 - bits[1029 + 400:1029 + 404]
    clocks = post.settling(bits, [0, 1029])[1][1]
    assert abs(clocks - (404 + WINDOW)) <= 16


def test_an_unchanged_level_settles_at_the_first_window():
    bits = stream((0.5, CYCLES))
    results = post.settling(bits, STARTS)
    assert [clocks for _, clocks, _ in results] == [WINDOW, 16, 16]
    assert [spread for _, _, spread in results] == [0, 0, 0]


def test_a_segment_too_short_to_settle_fails():
    bits = steps_after_changes(0.5, 0.75, 0.25, (0, 500))
    with pytest.raises(BitstreamError, match="segment 3 is too short to settle"):
        post.settling(bits, STARTS)


def test_a_segment_shorter_than_a_window_fails():
    bits = stream((0.5, 900))
    with pytest.raises(BitstreamError, match="segment 2 holds 255 clocks"):
        post.settling(bits, [0, 645])


def test_modes_prints_readings_and_settling(tmp_path, monkeypatch, capsys):
    bits = steps_after_changes(0.5, 0.75, 0.25, (0, 100))
    names = ["--names", "normal,halfscale,zero"]
    status, figures, _ = run_modes(tmp_path, monkeypatch, capsys, bits, names)
    assert status == 0
    assert float(figures["reading_1_normal_uv"]) == 0.0
    assert float(figures["reading_2_halfscale_uv"]) == pytest.approx(450000.0)
    assert float(figures["reading_3_zero_uv"]) == pytest.approx(-450000.0)
    assert abs(int(figures["settle_2_halfscale_clocks"]) - WINDOW) <= 16
    assert abs(int(figures["settle_3_zero_clocks"]) - (100 + WINDOW)) <= 16
    assert float(figures["settle_3_zero_us"]) == pytest.approx(int(figures["settle_3_zero_clocks"]) * post.PERIOD * 1e6, abs=1e-3)
    assert float(figures["step_uv"]) == pytest.approx(2 * 0.9 * STEP * 1e6, abs=1e-3)


@pytest.mark.parametrize("delays, longer", [((0, 100), 3), ((100, 0), 2)])
def test_longest_settling_in_both_orders(tmp_path, monkeypatch, capsys, delays, longer):
    bits = steps_after_changes(0.5, 0.75, 0.25, delays)
    status, figures, _ = run_modes(tmp_path, monkeypatch, capsys, bits, ["--names", "a,b,c"])
    assert status == 0
    assert int(figures["settle_max_clocks"]) == int(figures[f"settle_{longer}_{'abc'[longer - 1]}_clocks"])
    assert abs(int(figures["settle_max_clocks"]) - (100 + WINDOW)) <= 16


def test_segment_from_the_run_overrides_the_argument(tmp_path, monkeypatch, capsys):
    bits = stream((0.5, 5 + 528), (0.75, 528))
    time, voltage = logic_waveform(bits, 1.8)
    write_waveform(tmp_path / "dout.txt", time, voltage)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_VREF", "0.9"), ("SIGNOFF_SEGMENT", "528.0")):
        monkeypatch.setenv(name, value)
    assert post.main(["modes", "--first-edge", "10e-9", "--names", "normal,halfscale", "--segment", "640"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(int(figures["settle_2_halfscale_clocks"]) - WINDOW) <= 16


def test_modes_reports_a_short_segment_without_a_figure(tmp_path, monkeypatch, capsys):
    bits = steps_after_changes(0.5, 0.75, 0.25, (0, 500))
    status, figures, error = run_modes(tmp_path, monkeypatch, capsys, bits, ["--names", "normal,halfscale,zero"])
    assert status == 1
    assert figures == {}
    assert "too short to settle" in error


def test_modes_fails_when_the_run_ends_early(tmp_path, monkeypatch, capsys):
    bits = stream((0.5, CYCLES - 100))
    status, _, error = run_modes(tmp_path, monkeypatch, capsys, bits, ["--names", "normal,zero,halfscale"])
    assert status == 1
    assert "bits need" in error


def test_modes_fails_without_names(tmp_path, monkeypatch, capsys):
    status, _, error = run_modes(tmp_path, monkeypatch, capsys, stream((0.5, CYCLES)), [])
    assert status == 1
    assert "--names" in error


def test_modes_fails_on_a_garbled_or_missing_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    arguments = ["modes", "--first-edge", "0", "--names", "normal", "--waveform", "garbled_dout.txt"]
    assert post.main(arguments) == 1
    assert "not a number" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["modes", "--first-edge", "0", "--names", "normal"]) == 1


def test_scatter_within_the_tolerance_settles_at_once_and_shows_its_spread():
    bits = stream((0.5, 2048))
    bits[1024 + 128] = 1 - bits[1024 + 128]
    strict = post.settling(bits, [0, 512], tolerance=1)[1]
    assert strict[1] > 1024 - 512
    loose = post.settling(bits, [0, 512], tolerance=200)[1]
    assert loose[1] == 16
    assert loose[2] == pytest.approx(128, abs=1)


def test_a_longer_settled_part_reads_the_mean_of_a_slow_scatter():
    bits = stream((0.5, 2048))
    bits[2048 - 128] = 1 - bits[2048 - 128]
    last = post.settling(bits, [0, 1024], tolerance=200)[1][0]
    longer = post.settling(bits, [0, 1024], tolerance=200, last=1024)[1][0]
    assert last - 0.5 == pytest.approx(-128 * STEP)
    assert abs(longer - 0.5) < abs(last - 0.5) / 2


@pytest.mark.parametrize("tolerance, last", [(0, 256), (1, 255), (1, 100)])
def test_meaningless_settings_fail(tolerance, last):
    with pytest.raises(BitstreamError):
        post.settling(stream((0.5, 2048)), [0, 512], tolerance=tolerance, last=last)
