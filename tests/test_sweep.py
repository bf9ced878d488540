import pytest

from phasedchop import plots, sweep


def run_folder(root, name, text):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_points_come_back_with_their_corners(tmp_path):
    run_folder(tmp_path, "ss_cold_cycles_2304.0_uin_0.0", "reading_uv = -5.0\ninput_uv = 0.000\n")
    run_folder(tmp_path, "tt_cycles_2304.0_uin_0.5", "input_uv = 450000.000\nreading_uv = 448927.1\n")
    points = sweep.collect(tmp_path)
    assert points == [("ss_cold", 0.0, pytest.approx(-5e-6)), ("tt", pytest.approx(0.45), pytest.approx(0.4489271))]


def test_written_file_reads_back_for_the_plots(tmp_path):
    out = tmp_path / "results.csv"
    sweep.write([("ff_hot", 1e-4, 1.2e-4)], out, "a run")
    source, points = plots.read_dcsweep(out)
    assert "a run" in source
    assert points == {"ff_hot": [(pytest.approx(1e-4), pytest.approx(1.2e-4))]}


def test_run_without_post_log_fails(tmp_path):
    (tmp_path / "tt_cycles_2304.0_uin_0.0").mkdir()
    with pytest.raises(sweep.SweepError, match="missing"):
        sweep.collect(tmp_path)


def test_garbled_reading_fails(tmp_path):
    run_folder(tmp_path, "tt_uin_0.0", "input_uv = 0\nreading_uv = nan?\n")
    with pytest.raises(sweep.SweepError, match="reads"):
        sweep.collect(tmp_path)


def test_unknown_corner_fails(tmp_path):
    run_folder(tmp_path, "nokit_uin_0.0", "input_uv = 0\nreading_uv = 1\n")
    with pytest.raises(sweep.SweepError, match="no known corner"):
        sweep.collect(tmp_path)
