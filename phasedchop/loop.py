"""Ideal continuous-time loop of phasedchop: two integrators and the passive sum.

The loop is written in the positive-integrator convention:

    C1 dX1/dt = (u - v) / R1
    C2 dX2/dt = X1 / R2
    Ct dY/dt  = Cf1 dX1/dt + Cf2 dX2/dt + (X1 - Y) / Rf1 + (X2 - Y) / Rf2

where Ct = Cf1 + Cf2 + Cpar. With Rf1 Cf1 = Rf2 Cf2 the weights are flat.

The comparator samples Y at each rising clock edge, and the NRZ DAC
(v = ±VREF) follows a fixed delay later. Between DAC steps the system is
linear, so each sub-step is integrated exactly with a matrix exponential.
"""

import argparse
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

FS = 3.072e6
PERIOD = 1.0 / FS
VREF = 0.9
BAND = 20e3


@dataclass(frozen=True)
class Loop:
    r1: float = 400e3
    c1: float = 9.78e-12
    r2: float = 400e3
    c2: float = 2.80e-12
    cf1: float = 0.36e-12
    cf2: float = 0.45e-12
    cpar: float = 0.30e-12
    rf1: float = 5e6
    rf2: float = 4e6
    delay: float = 0.05
    substeps: int = 16

    def scaled(self, rc):
        """Every resistor and capacitor time constant scaled by rc."""
        return replace(
            self, r1=self.r1 * rc, r2=self.r2 * rc, rf1=self.rf1 * rc, rf2=self.rf2 * rc
        )

    def matrices(self):
        ct = self.cf1 + self.cf2 + self.cpar
        a1 = 1.0 / (self.r1 * self.c1)
        a2 = 1.0 / (self.r2 * self.c2)
        rate1 = 1.0 / (self.rf1 * ct)
        rate2 = 1.0 / (self.rf2 * ct)
        state = np.array([
            [0.0, 0.0, 0.0],
            [a2, 0.0, 0.0],
            [self.cf2 * a2 / ct + rate1, rate2, -rate1 - rate2],
        ])
        drive = np.array([a1, 0.0, self.cf1 * a1 / ct])
        step = PERIOD / self.substeps
        block = np.zeros((4, 4))
        block[:3, :3] = state
        block[:3, 3] = drive
        exact = expm(block * step)
        return exact[:3, :3], exact[:3, 3]


def simulate(loop, samples, amplitude=0.0, frequency=1e3, dc=0.0, threshold=0.0):
    """Bits (±1) and the integrator outputs at each clock edge."""
    transition, input_gain = loop.matrices()
    delay_steps = int(round(loop.delay * loop.substeps))
    step = PERIOD / loop.substeps
    state = np.zeros(3)
    bits = np.empty(samples)
    swings = np.empty((samples, 2))
    previous = 1.0
    for n in range(samples):
        bit = 1.0 if state[2] >= threshold else -1.0
        times = n * PERIOD + step * np.arange(loop.substeps)
        inputs = dc + amplitude * np.sin(2 * np.pi * frequency * times)
        for k in range(loop.substeps):
            dac = (previous if k < delay_steps else bit) * VREF
            state = transition @ state + input_gain * (inputs[k] - dac)
        bits[n] = bit
        swings[n] = state[:2]
        previous = bit
    return bits, swings


def coherent_frequency(samples, target=1e3):
    return round(target * samples / FS) * FS / samples


def sqnr_db(bits, frequency):
    """In-band signal to noise of a Hann-windowed spectrum."""
    samples = len(bits)
    spectrum = np.abs(np.fft.rfft(bits * np.hanning(samples))) ** 2
    band_bin = int(BAND * samples / FS)
    signal_bin = int(round(frequency * samples / FS))
    signal = spectrum[signal_bin - 2:signal_bin + 3].sum()
    noise = spectrum[1:band_bin + 1].sum() - signal
    return 10 * np.log10(signal / noise)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phasedchop.loop")
    parser.add_argument("--samples", type=int, default=1 << 15)
    # fast, typical and slow RC, as the model bench finds R1 C1 at ff_hot, tt and ss_cold
    parser.add_argument("--rc", type=float, nargs="+", default=[0.81, 1.0, 1.23])
    args = parser.parse_args(argv)

    amplitude = VREF * 10 ** (-3 / 20)
    frequency = coherent_frequency(args.samples)
    print(f"{'rc':>6} {'sqnr_db':>8} {'x1_pk_v':>8} {'x2_pk_v':>8}")
    for rc in args.rc:
        loop = Loop().scaled(rc)
        bits, swings = simulate(loop, args.samples, amplitude, frequency)
        peaks = np.abs(swings).max(axis=0)
        print(f"{rc:6.3f} {sqnr_db(bits, frequency):8.2f} {peaks[0]:8.3f} {peaks[1]:8.3f}")


if __name__ == "__main__":
    main()
