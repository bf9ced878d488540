import pytest

from phasedchop import plots, sweep


def run_folder(root, name, text):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


BALANCE = "input_path_uv = -1.5\ndac_uv = 2.0\nvirtual_ground_uv = -3.0\ncore_uv = -40.0\nnet_uv = -42.5\nc1_uv = 7.25\n"


def test_points_come_back_with_their_corners_and_terms(tmp_path):
    run_folder(tmp_path, "ss_cold_cycles_2304.0_uin_0.0", "reading_uv = -5.0\ninput_uv = 0.000\n" + BALANCE)
    run_folder(tmp_path, "tt_cycles_2304.0_uin_0.5", "input_uv = 450000.000\nreading_uv = 448927.1\n" + BALANCE)
    points = sweep.collect(tmp_path)
    terms = [pytest.approx(value * 1e-6) for value in (-1.5, 2.0, -3.0, -40.0, -42.5, 7.25)]
    assert points == [
        ("ss_cold", 0.0, pytest.approx(-5e-6), *terms),
        ("tt", pytest.approx(0.45), pytest.approx(0.4489271), *terms),
    ]


def test_written_file_reads_back_for_the_plots(tmp_path):
    out = tmp_path / "results.csv"
    sweep.write([("ff_hot", 1e-4, 1.2e-4, 1e-6, 2e-6, 3e-6, 4e-6, 10e-6, 5e-6)], out, "a run")
    assert out.read_text().splitlines()[1] == "corner,input_v,reading_v,input_path_v,dac_v,virtual_ground_v,core_v,net_v,c1_v"
    source, points = plots.read_dcsweep(out)
    assert "a run" in source
    assert points == {"ff_hot": [(pytest.approx(1e-4), pytest.approx(1.2e-4))]}


def test_run_without_the_balance_fails(tmp_path):
    run_folder(tmp_path, "tt_uin_0.0", "input_uv = 0\nreading_uv = 1\ndac_uv = 2.0\n")
    with pytest.raises(sweep.SweepError, match="no input_path_uv, virtual_ground_uv"):
        sweep.collect(tmp_path)


def test_run_without_post_log_fails(tmp_path):
    (tmp_path / "tt_cycles_2304.0_uin_0.0").mkdir()
    with pytest.raises(sweep.SweepError, match="missing"):
        sweep.collect(tmp_path)


def test_garbled_reading_fails(tmp_path):
    run_folder(tmp_path, "tt_uin_0.0", "input_uv = 0\nreading_uv = nan?\n")
    with pytest.raises(sweep.SweepError, match="reads"):
        sweep.collect(tmp_path)


def test_unknown_corner_fails(tmp_path):
    run_folder(tmp_path, "nokit_uin_0.0", "input_uv = 0\nreading_uv = 1\n" + BALANCE)
    with pytest.raises(sweep.SweepError, match="no known corner"):
        sweep.collect(tmp_path)
