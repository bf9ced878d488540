import numpy as np
import pytest

from phasedchop.loop import VREF, Loop, coherent_frequency, simulate, sqnr_db


def test_integrating_capacitors_give_the_loop_coefficients():
    # k = T / (R C) of each integrator
    assert 1 / (3.072e6 * Loop().r1 * Loop().c1) == pytest.approx(0.084, abs=0.002)
    assert 1 / (3.072e6 * Loop().r2 * Loop().c2) == pytest.approx(0.29, abs=0.005)


@pytest.mark.parametrize("level", [0.3, -0.5])
def test_dc_input_sets_ones_density(level):
    bits, _ = simulate(Loop(), 4096, dc=level * VREF)
    assert np.mean(bits[512:]) == pytest.approx(level, abs=0.003)


def test_known_sine_reads_its_sqnr():
    samples = 1 << 14
    frequency = coherent_frequency(samples)
    time = np.arange(samples) / 3.072e6
    sine = 0.5 * np.sin(2 * np.pi * frequency * time)
    noise = np.random.default_rng(7).normal(0.0, 0.5e-3, samples)
    # white noise keeps 20 kHz of its 1.536 MHz in band
    expected = 10 * np.log10((0.5**2 / 2) / (0.5e-3**2 * 20e3 / 1.536e6))
    assert sqnr_db(sine + noise, frequency) == pytest.approx(expected, abs=1.0)


def test_swapped_sign_loses_the_signal():
    samples = 1 << 13
    frequency = coherent_frequency(samples)
    bits, _ = simulate(Loop(), samples, VREF * 0.5, frequency)
    assert sqnr_db(bits, frequency) > 55
    flipped = bits * np.sign(np.sin(2 * np.pi * 3 * np.arange(samples) / samples))
    assert sqnr_db(flipped, frequency) < 20
