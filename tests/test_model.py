from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from phasedchop import loop as ideal
from phasedchop import model_bench as bench
from phasedchop.model import (
    SETTLE,
    TRANSFER_SAMPLES,
    Errors,
    average_reading,
    continuous,
    dc_reading,
    dr_db,
    simulate,
    sndr_db,
)
from phasedchop.spectrum import sndr_db as read_sndr
from phasedchop.spectrum import tone

ROOT = Path(__file__).resolve().parents[1]
VREF = 0.9
PERIOD = 1 / 3.072e6
STEP = 2 * VREF / 128**2
PLAIN = ideal.Loop()
RESONATOR_OHM = 63e6


def with_resonator(errors, rres=RESONATOR_OHM, **signal):
    """The model's loop with the first design's resonator from X2 to the first summing node, ideal OTAs only."""
    state, drive, layout = continuous(errors, **signal)
    assert "e1" not in layout and np.isinf(errors.gain1)
    loop = errors.loop
    rate = 1 / (rres * loop.c1)
    state[layout["x1"], layout["x2"]] -= rate
    state[layout["y"], layout["x2"]] -= loop.cf1 / (loop.cf1 + loop.cf2 + loop.cpar) * rate
    return state, drive, layout


def resonator_sndr(errors, records=8, samples=1 << 15):
    """sndr_db of the loop with the resonator, averaged the same way."""
    amplitude, frequency = tone(samples, vref=VREF)
    ratios = []
    for k in range(records):
        phase = np.pi * k / records
        system = with_resonator(errors, amplitude=amplitude, frequency=frequency)
        bits = simulate(errors, samples, amplitude, frequency, phase=phase, system=system)
        ratios.append(10 ** (-read_sndr(bits, frequency, samples, phase=phase) / 10))
    return -10 * np.log10(np.mean(ratios))


@pytest.fixture(scope="module")
def reference():
    return {"resonator": resonator_sndr(Errors()), "plain": sndr_db(Errors())}


def pulse_response(loop, count, resonator=False):
    """Y at each clock edge after a unit (u - v) pulse on [delay, 1 + delay] T, by an ODE solver."""
    state, drive, _ = with_resonator(Errors(loop=loop)) if resonator else continuous(Errors(loop=loop))
    matrix, column = state[:3, :3], -drive[:3, 0]
    edges = PERIOD * np.arange(count)
    response = np.zeros(count)
    x = np.zeros(3)

    # the pulse edges are interval ends, so the solver never steps across them
    spans = [(loop.delay * PERIOD, (1 + loop.delay) * PERIOD, 1.0), ((1 + loop.delay) * PERIOD, edges[-1], 0.0)]
    for first, last, level in spans:
        inside = (edges > first) & (edges <= last)
        times = np.unique(np.append(edges[inside], last))
        solution = solve_ivp(
            lambda time, x: matrix @ x + column * level,
            (first, last),
            x,
            method="Radau",
            t_eval=times,
            rtol=1e-10,
            atol=1e-14,
        )
        response[inside] = solution.y[2, : inside.sum()]
        x = solution.y[:, -1]
    return response, np.linalg.eigvals(matrix)


def discrete_filter(loop, resonator=False):
    """L(z) = N(z) / D(z) from the sampled pulse response and the poles exp(p T)."""
    response, poles = pulse_response(loop, 24, resonator)
    denominator = np.real(np.poly(np.exp(poles * PERIOD)))
    numerator = np.convolve(denominator, response)[:24]
    order = len(denominator) + 1
    assert np.max(np.abs(numerator[order:])) < 1e-6 * np.max(np.abs(numerator[:order]))
    return numerator[:order], denominator


def discrete_bits(loop, samples, amplitude, frequency, phase=0.0, resonator=False):
    numerator, denominator = discrete_filter(loop, resonator)
    middle = (np.arange(samples) + loop.delay + 0.5) * PERIOD
    source = amplitude * np.sin(2 * np.pi * frequency * middle + phase)
    drive = np.zeros(samples)
    output = np.zeros(samples)
    bits = np.empty(samples)
    taps, poles = numerator[1:], denominator[1:]
    for n in range(samples):
        past = slice(max(n - len(taps), 0), n)
        recent = drive[past][::-1]
        feedback = output[max(n - len(poles), 0):n][::-1]
        output[n] = taps[: len(recent)] @ recent - poles[: len(feedback)] @ feedback
        bits[n] = 1.0 if output[n] >= 0 else -1.0
        drive[n] = source[n] - bits[n] * VREF
    return bits


# ideal loop against its discrete-time equivalent


@pytest.mark.parametrize("resonator", [False, True], ids=["plain", "resonator"])
def test_ideal_loop_reads_as_its_discrete_equivalent(resonator):
    # one record scatters by about 1 dB with the tone's phase, so eight phases are averaged
    samples = 1 << 15
    amplitude, frequency = tone(samples, vref=VREF)
    phases = np.arange(8) * np.pi / 8
    errors = Errors()
    system = with_resonator(errors, amplitude=amplitude, frequency=frequency) if resonator else None
    continuous_sndr = [
        read_sndr(simulate(errors, samples, amplitude, frequency, phase=phase, system=system), frequency, phase=phase)
        for phase in phases
    ]
    discrete_sndr = [
        read_sndr(discrete_bits(PLAIN, samples, amplitude, frequency, phase, resonator), frequency, phase=phase)
        for phase in phases
    ]
    assert np.mean(continuous_sndr) == pytest.approx(np.mean(discrete_sndr), abs=1.0)


def test_discrete_noise_zeros_sit_at_dc():
    _, denominator = discrete_filter(PLAIN)
    assert np.roots(denominator)[:2] == pytest.approx([1.0, 1.0], abs=1e-4)


def test_discrete_noise_zeros_sit_at_the_resonator():
    _, denominator = discrete_filter(PLAIN, resonator=True)
    zeros = np.roots(denominator)
    pair = zeros[np.abs(zeros.imag) > 0]
    assert len(pair) == 2
    assert np.abs(pair) == pytest.approx([1.0, 1.0], abs=1e-9)
    zero_hz = 1 / (2 * np.pi * np.sqrt(RESONATOR_OHM * PLAIN.c1 * PLAIN.r2 * PLAIN.c2))
    assert np.abs(np.angle(pair)) / (2 * np.pi * PERIOD) == pytest.approx([zero_hz] * 2, rel=1e-6)


@pytest.mark.xfail(
    strict=True,
    reason="the loop with its feedforward sum reads about 76 and 78 dB in this estimator, "
    "5 dB above the review's figures, whose loop and estimator are not in the project",
)
def test_ideal_loop_reads_the_review_figures(reference):
    assert reference["plain"] == pytest.approx(71.0, abs=1.0)
    assert reference["resonator"] == pytest.approx(72.7, abs=1.0)


def test_ideal_loop_reads_its_own_figures(reference):
    # the averaged records read about 76.7 and 77.9 dB, and the average still
    # scatters by about 0.3 dB, so 1.0 dB covers it
    assert reference["plain"] == pytest.approx(76.7, abs=1.0)
    assert reference["resonator"] == pytest.approx(77.9, abs=1.0)
    assert reference["resonator"] > reference["plain"]


@pytest.mark.parametrize("level", [0.3, -0.5, 0.7])
def test_default_model_is_the_ideal_loop(level):
    loop = replace(ideal.Loop(), delay=1 / 16)
    expected, _ = ideal.simulate(loop, 2048, dc=level * VREF)
    assert np.array_equal(simulate(Errors(loop=loop), 2048, dc=level * VREF), expected)


def test_dynamic_range_lies_above_the_peak_sndr(reference):
    assert reference["plain"] + 3 < dr_db(Errors(), records=2) < reference["plain"] + 10


def test_averaged_sndr_is_steady():
    errors = Errors(noise_density=250e-9)
    first, second = sndr_db(errors), sndr_db(replace(errors, seed=101))
    assert first == pytest.approx(second, abs=0.3)


# one error at a time

# each of these moves SNDR by 3 dB or more, so two records are enough


def test_low_dc_gain_lowers_sndr(reference):
    assert sndr_db(Errors(gain1=10, gain2=10), records=2) < reference["plain"] - 3


def test_dc_gain_of_a_hundred_costs_little(reference):
    # a gain above the OSR moves the noise zeros by less than the band, so the cost
    # stays inside the scatter of the estimate
    assert sndr_db(Errors(gain1=100, gain2=100)) == pytest.approx(reference["plain"], abs=1.0)


def test_slow_ota1_lowers_sndr(reference):
    assert sndr_db(Errors(gbw1=1e6), records=2) < reference["plain"] - 3


def test_ota2_errors_are_shaped(reference):
    assert sndr_db(Errors(gbw2=1e6), records=2) > sndr_db(Errors(gbw1=1e6), records=2) + 6
    # below the second integrator's own unity-gain frequency (142 kHz) the loop does suffer
    assert sndr_db(Errors(gbw2=100e3), records=2) < reference["plain"] - 3


def test_late_dac_lowers_sndr(reference):
    assert sndr_db(Errors(loop=replace(ideal.Loop(), delay=0.3)), records=2) < reference["plain"] - 3


def test_dead_zone_lowers_sndr(reference):
    assert sndr_db(Errors(dead_zone=50e-3), records=2) < reference["plain"] - 3


def test_dead_zone_holds_the_dac():
    dead_zone = 20e-3
    bits, swings = simulate(Errors(dead_zone=dead_zone), 4096, dc=0.3 * VREF, swings=True)
    still = np.abs(swings[1:, 2]) < dead_zone
    assert still.sum() > 100
    assert np.all(bits[1:][still] == bits[:-1][still])


def test_edge_skew_lowers_sndr(reference):
    assert sndr_db(Errors(skew=0.002), records=2) < reference["plain"] - 3


def test_edge_loss_lowers_sndr(reference):
    assert sndr_db(Errors(edge_loss=0.0015), records=2) < reference["plain"] - 1


def test_noise_density_sets_the_floor(reference):
    density = 5e-6
    amplitude, _ = tone(1 << 15, vref=VREF)
    quantization = amplitude**2 / 2 * 10 ** (-reference["plain"] / 10)
    expected = 10 * np.log10(amplitude**2 / 2 / (quantization + density**2 * 20e3))
    assert sndr_db(Errors(noise_density=density), records=2) == pytest.approx(expected, abs=1.0)


def test_noise_is_seeded():
    errors = Errors(noise_density=5e-6, seed=4)
    assert np.array_equal(simulate(errors, 512, dc=0.1), simulate(errors, 512, dc=0.1))
    assert not np.array_equal(simulate(errors, 512, dc=0.1), simulate(replace(errors, seed=5), 512, dc=0.1))


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_comparator_offset_leaves_the_plain_loop_reading(offset):
    # both integrators hold their mean input at zero, so an offset at Y only moves X2
    shift = average_reading(Errors(comparator_offset=offset), 0.0, TRANSFER_SAMPLES) - average_reading(
        Errors(), 0.0, TRANSFER_SAMPLES
    )
    assert shift == pytest.approx(0.0, abs=0.5e-6)


def test_comparator_offset_moves_the_resonator_loop_reading():
    offset = 20e-3
    errors = Errors(comparator_offset=offset)
    shift = average_reading(errors, 0.0, system=with_resonator(errors)) - average_reading(
        Errors(), 0.0, system=with_resonator(Errors())
    )
    # the loop holds Y near the offset, which puts offset / w2 on X2 and X2 R1 / Rres at the input
    weight = PLAIN.rf1 / (PLAIN.rf1 + PLAIN.rf2)
    expected = -offset / weight * PLAIN.r1 / RESONATOR_OHM
    assert shift == pytest.approx(expected, abs=STEP)


@pytest.mark.parametrize("high, low", [(0.01, 0.01), (0.01, 0.0), (-0.005, 0.01)])
@pytest.mark.parametrize("level", [0.3, -0.5])
def test_dac_levels_set_gain_and_offset(high, low, level):
    errors = Errors(dac_high=high, dac_low=low)
    expected = errors.expected_reading(level * VREF)
    assert abs(expected - level * VREF) > 10 * STEP
    assert average_reading(errors, level * VREF) == pytest.approx(expected, abs=STEP)


def test_edge_skew_shifts_the_reading_with_the_edge_count():
    errors = Errors(skew=0.002)
    bits = simulate(errors, 8192, dc=0.1 * VREF)
    edges = np.mean(bits[1024:] != bits[1023:-1])
    # every edge, rising late or falling early, takes VREF skew T from the DAC
    expected = 0.1 * VREF + VREF * errors.skew * edges
    assert average_reading(errors, 0.1 * VREF) == pytest.approx(expected, abs=STEP)


def test_chopper_offset_adds_at_the_input():
    shift = average_reading(Errors(chopper_offset=500e-6), 0.1 * VREF) - average_reading(Errors(), 0.1 * VREF)
    assert shift == pytest.approx(500e-6, abs=STEP)


# small inputs and the zero-input reading over a long window


def test_resonator_loop_loses_a_small_input():
    errors = Errors()
    reading = average_reading(errors, 10e-6, TRANSFER_SAMPLES, system=with_resonator(errors, dc=10e-6))
    assert abs(reading) < 2e-6


def test_plain_loop_reads_a_small_input():
    assert average_reading(Errors(), 10e-6, TRANSFER_SAMPLES) == pytest.approx(10e-6, abs=0.5e-6)


@pytest.mark.parametrize("skew_ps", [24.0, -24.0])
def test_edge_skew_shifts_the_zero_reading_with_the_transition_density(skew_ps):
    errors = Errors(skew=skew_ps * 1e-12 / PERIOD)
    bits = simulate(errors, TRANSFER_SAMPLES)
    # transitions weighted as the reading weights its bits
    length = (TRANSFER_SAMPLES - SETTLE) // 2
    weights = np.convolve(np.ones(length), np.ones(length))
    transitions = (bits[1:] != bits[:-1])[-len(weights):]
    density = np.dot(weights, transitions) / weights.sum()
    expected = VREF * errors.skew * density
    assert 0.5 < density < 0.9
    assert average_reading(errors, 0.0, TRANSFER_SAMPLES) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("loss", [0.0005, 0.0015])
def test_locked_charge_loss_stays_within_its_bound(loss):
    errors = Errors(edge_loss=loss)
    bits = simulate(errors, TRANSFER_SAMPLES)
    # the bits at chopper clocks lean to one level, so the loss does not average out
    chopper_bits = bits[SETTLE:][np.arange(SETTLE, TRANSFER_SAMPLES) % 8 == 0]
    assert abs(np.mean(chopper_bits)) > 0.2
    reading = average_reading(errors, 0.0, TRANSFER_SAMPLES)
    assert 0.1 * loss * VREF / 8 < abs(reading) <= loss * VREF / 8


# overload and swing at the RC extremes


@pytest.mark.parametrize("rc", [0.81, 1.23])
def test_loop_recovers_from_an_overload(rc):
    errors = Errors(loop=ideal.Loop().scaled(rc))
    level = 0.7 * VREF
    # both outputs start at a rail, differential 1.2 V, the wrong way for the input
    bits, swings = simulate(errors, TRANSFER_SAMPLES, dc=level, swings=True, initial={"x1": -1.2, "x2": -1.2, "y": -1.2})
    settled = np.abs(swings[SETTLE:, :2]).max(axis=0)
    assert np.all(settled < 0.6)
    assert np.mean(bits[SETTLE:]) * VREF == pytest.approx(level, abs=2 * STEP)


@pytest.mark.parametrize("rc", [0.81, 1.23])
@pytest.mark.parametrize("signal", ["dc", "sine"])
def test_swings_stay_within_the_headroom(rc, signal):
    errors = Errors(loop=ideal.Loop().scaled(rc))
    amplitude, frequency = tone(1 << 14, vref=VREF)
    drive = {"dc": 0.7 * VREF} if signal == "dc" else {"amplitude": amplitude, "frequency": frequency}
    _, swings = simulate(errors, 1 << 14, swings=True, **drive)
    # the states are differential, and single-ended swing is half of them
    assert np.all(np.abs(swings[SETTLE:, :2]).max(axis=0) / 2 < 0.3)


# one sinc-squared reading of the default model

SCATTER = "one 256-bit window scatters by about 0.7 step rms with its placement against the bit pattern"


@pytest.mark.parametrize(
    "level",
    [
        0.0,
        pytest.param(0.1, marks=pytest.mark.xfail(strict=True, reason=SCATTER)),
        -0.1,
        pytest.param(0.3, marks=pytest.mark.xfail(strict=True, reason=SCATTER)),
        -0.5,
        0.7,
    ],
)
def test_plain_loop_reads_within_a_step(level):
    assert dc_reading(Errors(), level * VREF) == pytest.approx(level * VREF, abs=STEP)


# model bench figures and measurements

FIGURES = {
    "sndr_db": 75.3,
    "rc_scale": 1.2,
    "ota1_gain_db": 100.0,
    "ota1_gbw_mhz": 40.0,
    "ota2_gain_db": 52.0,
    "ota2_gbw_mhz": 17.0,
    "noise_nv_rthz": 237.0,
    "edge_loss_pct": 0.04,
    "comparator_offset_uv": -0.8,
    "dead_zone_rise_uv": 0.5,
    "dead_zone_fall_uv": 6.0,
    "dac_high_ppm": -414.0,
    "dac_low_ppm": -400.0,
    "input_gain_ppm": -634.0,
    "dac_delay_ns": 15.3,
    "dac_skew_ns": 0.012,
    "chopper_offset_uv": -2.3,
}


def test_errors_come_back_from_the_printed_figures():
    errors = bench.errors_from_figures(FIGURES)
    assert errors.loop.r1 == pytest.approx(1.2 * 400e3)
    assert errors.loop.c1 == pytest.approx(9.78e-12)
    assert errors.loop.delay == pytest.approx(15.3e-9 / PERIOD)
    assert errors.gain1 == pytest.approx(1e5)
    assert errors.gbw1 == pytest.approx(40e6)
    assert errors.gain2 == pytest.approx(10 ** (52 / 20))
    assert errors.gbw2 == pytest.approx(17e6)
    assert errors.noise_density == pytest.approx(237e-9)
    assert errors.edge_loss == pytest.approx(4e-4)
    # an undecided falling decision reads a one, so 5.5 uV under the offset reads high
    assert errors.comparator_offset == pytest.approx(-6.3e-6)
    assert errors.dead_zone == pytest.approx(0.5e-6)
    assert (errors.dac_high, errors.dac_low) == pytest.approx((-414e-6, -400e-6))
    assert errors.input_gain == pytest.approx(-634e-6)
    assert errors.skew == pytest.approx(12e-12 / PERIOD)
    assert errors.chopper_offset == pytest.approx(-2.3e-6)


def test_errors_come_back_from_values_csv_names():
    named = {f"model.{name}": value for name, value in FIGURES.items()}
    assert bench.errors_from_figures(named) == bench.errors_from_figures(FIGURES)


def test_a_rising_dead_zone_moves_the_offset_up():
    errors = bench.errors_from_figures(FIGURES | {"dead_zone_rise_uv": 8.0, "dead_zone_fall_uv": 0.5})
    assert errors.comparator_offset == pytest.approx(6.7e-6)
    assert errors.dead_zone == pytest.approx(0.5e-6)


@pytest.mark.parametrize("name", ["dac_skew_ns", "rc_scale"])
def test_errors_need_every_figure(name):
    with pytest.raises(bench.BenchError, match=name):
        bench.errors_from_figures({key: value for key, value in FIGURES.items() if key != name})
    with pytest.raises(bench.BenchError, match=name):
        bench.errors_from_figures(FIGURES | {name: float("nan")})


def ramps(time, edges, low, high, width=0.5e-9):
    """A signal that starts low and ramps linearly between low and high at each edge in turn."""
    signal = np.full_like(time, low)
    for index, edge in enumerate(edges):
        share = np.clip((time - edge) / width + 0.5, 0.0, 1.0)
        signal += (high - low) * share * (1 if index % 2 == 0 else -1)
    return signal


def edge_waveform(path, rise_delay, fall_delay, lead=14.3e-9, vdd=1.8, periods=8):
    """CLK, clks, clkr and a DAC that toggles every clock, as wrdata writes four vectors."""
    time = np.arange(0, 20e-9 + periods * PERIOD, 0.05e-9)
    rises = 20e-9 + PERIOD * np.arange(periods)
    clock_edges = np.ravel(np.column_stack([rises, rises + PERIOD / 2]))
    signals = [ramps(time, clock_edges + shift, 0.0, vdd) for shift in (0.0, 0.2e-9, 0.2e-9 + lead)]
    dac_edges = [rise + (rise_delay if index % 2 == 0 else fall_delay) for index, rise in enumerate(rises)]
    signals.append(ramps(time, dac_edges, -0.9, 0.9))
    np.savetxt(path, np.column_stack([column for signal in signals for column in (time, signal)]))


@pytest.mark.parametrize("rise, fall", [(15.02e-9, 15.0e-9), (15.0e-9, 15.03e-9)])
def test_dac_edges_read_delay_skew_and_decision_time(tmp_path, rise, fall):
    edge_waveform(tmp_path / "edges.txt", rise, fall)
    edges = bench.dac_edges(tmp_path / "edges.txt", 1.8)
    assert edges["skew"] == pytest.approx(rise - fall, abs=2e-12)
    assert edges["delay"] == pytest.approx((rise + fall) / 2, abs=2e-12)
    assert edges["decision_time"] == pytest.approx(14.3e-9, abs=2e-12)


def test_dac_edges_need_a_whole_waveform(tmp_path):
    with pytest.raises(OSError):
        bench.dac_edges(tmp_path / "missing.txt", 1.8)
    (tmp_path / "short.txt").write_text("0 0 0 1\n1e-9 1 1e-9 1\n")
    with pytest.raises(bench.BenchError):
        bench.dac_edges(tmp_path / "short.txt", 1.8)


# model bench decks

DECKS = ["model_integrators", "model_dac_edges", "model_dac_levels", "model_comparator", "model_chopper", "model_edge"]


def test_bench_deck_keeps_the_title_first_and_its_values_last(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "trial.sp").write_text("trial deck\n.param shift = 0\nv1 a 0 {shift}\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dac a b\n.ends\n")
    lines = bench.bench_deck(tmp_path, "trial", "header.spice", netlist, ["dac", "retimer"], {"shift": 1}).splitlines()
    assert lines[0] == "trial deck"
    assert lines[1:4] == [".include header.spice", f".include {netlist}", f".include {tmp_path}/spice/retimer.spice"]
    # ngspice takes the last of two .param lines, so the bench's value must follow the default
    assert lines.index(".param shift = 1") > lines.index(".param shift = 0")
    assert lines[-1] == ".end"


def test_bench_deck_needs_a_whole_deck(tmp_path):
    (tmp_path / "benches").mkdir()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(OSError):
        bench.bench_deck(tmp_path, "missing", "header.spice", netlist, [])
    (tmp_path / "benches" / "cut.sp").write_text("cut deck\nv1 a 0 1\n.control\nop\n")
    with pytest.raises(bench.BenchError, match="cut"):
        bench.bench_deck(tmp_path, "cut", "header.spice", netlist, [])


@pytest.mark.parametrize("name", DECKS)
def test_model_decks_are_plain_decks(name, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    deck = bench.bench_deck(ROOT, name, "header.spice", netlist, [])
    title = deck.splitlines()[0]
    assert title.startswith("model bench: ")
    assert "{" not in title and not title.startswith((".", "*"))


def test_no_deck_text_is_left_in_the_bench():
    source = (ROOT / "phasedchop" / "model_bench.py").read_text().lower()
    for card in (".control", ".endc", ".tran", ".options", "alterparam", "wrdata"):
        assert card not in source


# transfer figures over the fixed starts

@pytest.mark.parametrize("offset", [50e-6, -50e-6])
def test_zero_reading_keeps_its_sign(offset):
    results = bench.transfer_figures(Errors(chopper_offset=offset), starts=bench.STARTS[:2])
    assert results["model_zero_uv"] == pytest.approx(offset * 1e6, abs=5)
    assert results["model_offset_uv"] == pytest.approx(50, abs=5)


def test_transfer_figures_are_means_over_the_starts(monkeypatch):
    levels = list(bench.TRANSFER_INPUTS.values())

    def stand_in(errors, inputs, initial):
        # start k reads k uV at zero and k limits of error at the first input alone
        k = initial["x1"]
        return k * 1e-6, {level: (k * bench.transfer_limit(level) if level == levels[0] else 0.0) for level in inputs}

    monkeypatch.setattr(bench, "dc_transfer", stand_in)
    results = bench.transfer_figures(Errors(), starts=[(3.0, 0.0), (1.0, 0.0), (-2.0, 0.0)])
    assert results["model_zero_uv"] == pytest.approx(2 / 3)
    assert results["model_offset_uv"] == pytest.approx(2 / 3)
    # the worst ratio of each start, then their mean and spread
    assert results["model_transfer_ratio"] == pytest.approx(2.0)
    assert results["model_transfer_scatter"] == pytest.approx(1.0)
    first = next(iter(bench.TRANSFER_INPUTS))
    assert results[f"transfer_{first}_uv"] == pytest.approx(2 / 3 * bench.transfer_limit(levels[0]) * 1e6)
    assert results[f"transfer_{list(bench.TRANSFER_INPUTS)[1]}_uv"] == 0.0


def printed_figures(path):
    """Figures as the model bench printed them, one name = value a line, # for a note."""
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def half_digit_up(value, digits=4):
    """The far end of the interval that value, printed to digits significant digits, stands for."""
    if value == 0:
        return value
    return value + 0.5 * 10 ** (np.floor(np.log10(abs(value))) - digits + 1)


@pytest.mark.parametrize("shift", [False, True])
def test_printed_block_figures_read_the_printed_transfer(shift):
    # the bench read its transfer from block figures at full precision
    printed = printed_figures(ROOT / "tests" / "cases" / "model_ff_hot.txt")
    blocks = {name: half_digit_up(printed[name]) if shift else printed[name] for name in bench.FIGURES}
    results = bench.transfer_figures(bench.errors_from_figures(blocks))
    assert abs(results["model_transfer_ratio"] - printed["model_transfer_ratio"]) <= printed["model_transfer_scatter"]

