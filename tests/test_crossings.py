from phasedchop.crossings import CORE_CONFIG, CROSSINGS, GRID, SIGNOFF_CORNERS, Limit, Run, cell, corners_of, parse_summary, read_limits

PRINTED = """\
delay ss_cold: dt_rise_ns=3.5, delay_ratio=0.855, bypass_ok=1
delay ff_hot_slow_rc: ngspice stopped: timestep too small; see build/crossings/delay/spec/delay/ff_hot_slow_rc/run.log
delay ss_hot_fast_rc: dt_rise_ns=none, delay_ratio=0.61, bypass_ok=1
row delay_ratio, missed on the schematic: 0.61 (at least 0.72, at most 0.88) at ss_hot_fast_rc
"""


def test_printed_figures_are_read():
    runs = parse_summary(PRINTED, "delay")
    assert runs["ss_cold"].values == {"dt_rise_ns": 3.5, "delay_ratio": 0.855, "bypass_ok": 1.0}
    assert not runs["ss_cold"].fault


def test_crashed_run_fails_every_figure():
    runs = parse_summary(PRINTED, "delay")
    assert runs["ff_hot_slow_rc"].fault.startswith("ngspice stopped")
    assert cell(runs["ff_hot_slow_rc"], "delay_ratio", None).startswith("failed")


def test_missing_or_none_figure_fails():
    runs = parse_summary(PRINTED, "delay")
    assert cell(runs["ss_hot_fast_rc"], "dt_rise_ns", None).startswith("failed")
    assert cell(runs["ss_cold"], "clkr_delay_ns", None).startswith("failed")


def test_limits_mark_misses():
    ratio = Limit(low=0.72, high=0.88)
    assert cell(Run({"delay_ratio": 0.61}), "delay_ratio", ratio) == "**0.61 miss**"
    assert cell(Run({"delay_ratio": 0.8}), "delay_ratio", ratio) == "0.8"
    assert Limit(high=3).missed(-0.5)


def test_limits_come_from_the_configuration():
    limits = read_limits()
    assert limits["ota1_loop.dm_phase_margin_deg"].low == 55
    assert limits["halfscale.density_error_pct"].high == 0.5
    assert limits["dac.dac_offset_uv"].statistic == "sigma"
    assert not limits["dac.dac_offset_uv"].missed(9.0)


def test_crossings_reach_the_range_ends():
    assert {crossing.vdd for crossing in CROSSINGS} == {1.62, 1.98}
    assert {crossing.temp for crossing in CROSSINGS} == {-40, 125}
    assert len({crossing.name for crossing in CROSSINGS}) == len(CROSSINGS)


def test_core_loops_are_held_to_the_core_rows():
    limits = read_limits(CORE_CONFIG)
    assert limits["core_loop.dm_phase_margin_deg"].low == 55
    assert limits["integ1_loop.dm_phase_margin_deg"].low == 55
    assert limits["integ1_loop.cm_phase_margin_deg"].low == 55


def test_grid_takes_every_supply_and_temperature_end():
    names = [crossing.name for crossing in CROSSINGS + GRID]
    assert len(set(names)) == len(names)
    following = {"tt": "nominal", "ss": "high", "ff": "low"}
    covered = {(c.process, c.vdd, c.temp) for c in CROSSINGS + GRID if c.passives == following[c.process]}
    # ff_hot is a sign-off corner, which the loop benches also take
    covered.add(("ff", 1.98, 125))
    assert covered == {(process, vdd, temp) for process in following for vdd in (1.62, 1.98) for temp in (-40, 125)}


def test_loop_benches_take_the_grid_and_others_do_not():
    assert set(corners_of("integ1_loop")) >= set(SIGNOFF_CORNERS) | {crossing.name for crossing in GRID}
    assert corners_of("halfscale") == [crossing.name for crossing in CROSSINGS]
