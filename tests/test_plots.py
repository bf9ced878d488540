import math

import numpy as np
import pytest

from phasedchop import model, model_bench, plots

def write_log(folder, corner, text):
    path = folder / "model" / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_model_figures_by_corner(tmp_path):
    write_log(tmp_path, "tt", "sndr_db = 75.5\nota1_gain_db = 102.8\n")
    write_log(tmp_path, "ff_hot", "# a comment\nsndr_db = 73.2\n")
    figures = plots.printed_figures(tmp_path)
    assert figures == {"tt": {"sndr_db": 75.5, "ota1_gain_db": 102.8}, "ff_hot": {"sndr_db": 73.2}}


def test_garbled_value_fails(tmp_path):
    write_log(tmp_path, "tt", "sndr_db = n/a\n")
    with pytest.raises(plots.ValuesError, match="reads 'n/a'"):
        plots.printed_figures(tmp_path)


def test_run_without_model_folders_fails(tmp_path):
    with pytest.raises(plots.ValuesError, match="no run folder of the model bench"):
        plots.printed_figures(tmp_path)


def test_corner_without_its_log_fails(tmp_path):
    write_log(tmp_path, "tt", "sndr_db = 75.5\n")
    (tmp_path / "model" / "ff_hot").mkdir()
    with pytest.raises(plots.ValuesError, match="missing"):
        plots.printed_figures(tmp_path)


@pytest.mark.parametrize(
    "figures, expected",
    [
        ({"tt": {"sndr_db": 75.5}, "ff_hot": {"sndr_db": 73.2}}, "ff_hot"),
        ({"ff_hot": {"sndr_db": 73.2}, "tt": {"sndr_db": 75.5}}, "ff_hot"),
        ({"ss_cold": {"sndr_db": 72.1}, "tt": {"sndr_db": 75.5}}, "ss_cold"),
        ({"tt": {"sndr_db": 75.5}, "ss_cold": {"sndr_db": 72.1}}, "ss_cold"),
    ],
)
def test_worst_corner_in_both_orders(figures, expected):
    assert plots.worst_corner(figures) == expected


def test_worst_corner_needs_an_sndr():
    with pytest.raises(plots.ValuesError, match="no corner"):
        plots.worst_corner({"tt": {"ota1_gain_db": 80.0}})


def test_errors_come_from_the_model_bench(monkeypatch):
    def stand_in(figures):
        return model.Errors(skew=figures["dac_skew_ns"] * 1e-9 * 3.072e6)

    monkeypatch.setattr(model_bench, "errors_from_figures", stand_in, raising=False)
    errors = plots.corner_errors({"ff_hot": {"dac_skew_ns": 0.024}}, "ff_hot")
    assert errors.skew == pytest.approx(0.024e-9 * 3.072e6)


def test_missing_model_figure_fails(monkeypatch):
    monkeypatch.setattr(model_bench, "errors_from_figures", lambda figures: figures["rc_scale"], raising=False)
    with pytest.raises(plots.ValuesError, match="at tt do not rebuild"):
        plots.corner_errors({"tt": {"sndr_db": 75.0}}, "tt")


def test_seeds_average_noise_power(monkeypatch):
    monkeypatch.setattr(model, "sndr_db", lambda errors, samples, level: {1: 70.0, 2: 80.0}[errors.seed])
    # the mean of 1e-7 and 1e-8 in power, not the mean of 70 and 80 dB
    expected = -10 * math.log10(0.55e-7)
    assert plots.mean_sndr_db(model.Errors(), -3.0, 1024, (1, 2)) == pytest.approx(expected)
    assert plots.mean_sndr_db(model.Errors(), -3.0, 1024, (2, 1)) == pytest.approx(expected)


def test_transfer_levels_reach_small_inputs_of_both_signs():
    levels = plots.transfer_levels(count=5)
    assert len(levels) == 11
    assert levels[5] == 0.0
    assert np.allclose(levels[:5], -levels[6:][::-1])
    assert levels[6] == pytest.approx(10e-6)
    assert levels[-1] == pytest.approx(0.63)


def write_sweep(tmp_path, text):
    path = tmp_path / "results.csv"
    path.write_text(text)
    return path


def test_dcsweep_points_by_corner(tmp_path):
    path = write_sweep(
        tmp_path,
        "# make dcsweep at commit 0000000\ncorner,input_v,reading_v\ntt,1e-4,1.1e-4\nff_hot,-0.45,-0.4502\ntt,0,-2e-6\n",
    )
    run, points = plots.read_dcsweep(path)
    assert run == "make dcsweep at commit 0000000"
    assert points == {"tt": [(1e-4, 1.1e-4), (0.0, -2e-6)], "ff_hot": [(-0.45, -0.4502)]}


@pytest.mark.parametrize(
    "text, message",
    [
        ("corner,input_v,reading_v\ntt,0,0\n", "comment naming its run"),
        ("# run\ncorner,input_v,reading_v\n", "at least one point"),
        ("# run\ncorner,reading_v,input_v\ntt,0,0\n", "does not start corner,input_v,reading_v"),
        ("# run\ncorner,input_v,reading_v\ntt,0.1,0.1x\n", "not a number"),
        ("# run\ncorner,input_v,reading_v\ntt,0.1\n", "expected 3 fields"),
        ("# run\ncorner,input_v,reading_v\ntt,0.1,nan\n", "not finite"),
    ],
)
def test_bad_dcsweep_fails(tmp_path, text, message):
    with pytest.raises(plots.ValuesError, match=message):
        plots.read_dcsweep(write_sweep(tmp_path, text))
