"""Error model of the phasedchop loop: the ideal loop of phasedchop.loop with circuit errors.

Each integrator holds a one-pole OTA. In the positive-integrator convention, with
e the virtual-ground error, G the conductance into the summing node and I the
ideal current of the loop equations:

    C (dX/dt + de/dt) = I - G e
    dX/dt             = 2π GBW (e - X / A0)

With an infinite GBW the OTA is static (e = X / A0), and with an infinite A0 as
well the integrator is ideal, so the default parameters give the ideal loop.
The input is generated inside the state (a sine oscillator and a constant), so
every interval between DAC edges and chopper edges is integrated exactly with a
matrix exponential.

The input-referred noise density is a parameter, which the model bench takes from a
.noise simulation of the first integrator.
"""

import argparse
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.linalg import expm

from .loop import FS, PERIOD, VREF, Loop
from .readout import density_to_volts, sinc2_mean
from .spectrum import sndr_db as spectrum_sndr_db
from .spectrum import tone

CHOPPER_CLOCKS = 8
SAMPLES = 1 << 15
SMALL_DBFS = -40.0
SETTLE = 1024
# one record scatters by about 1.5 dB, so SNDR is read from the noise power of several
RECORDS = 32
# a sinc-squared window of 16399 clocks after settling
TRANSFER_SAMPLES = SETTLE + 16400


@dataclass(frozen=True)
class Errors:
    """Circuit errors around the loop. Voltages are in volts, delays in clock periods.

    The comparator offset and dead zone are referred to Y. A decision closer to the
    offset than dead_zone gives a still cycle. dac_high and dac_low are the relative
    errors of the two DAC levels and input_gain that of the input path (R1 and its mode
    switch), each against VREF through a bare RDAC, and skew is the rising edge's delay less the
    falling edge's. edge_loss is the fraction of one clock's stage-1 charge lost at
    each chopper edge, 2 Cin / (C1 2π GBW T). noise_density is the input-referred
    white noise in V/sqrt(Hz), to be taken from a .noise simulation.
    """

    loop: Loop = field(default_factory=Loop)
    gain1: float = np.inf
    gbw1: float = np.inf
    gain2: float = np.inf
    gbw2: float = np.inf
    comparator_offset: float = 0.0
    dead_zone: float = 0.0
    dac_high: float = 0.0
    dac_low: float = 0.0
    input_gain: float = 0.0
    skew: float = 0.0
    chopper_offset: float = 0.0
    edge_loss: float = 0.0
    noise_density: float = 0.0
    seed: int = 1

    def delays(self):
        """DAC edge delay after the clock, rising and falling."""
        rise = self.loop.delay + self.skew / 2
        fall = self.loop.delay - self.skew / 2
        if not (0 < fall < 0.5 and 0 < rise < 0.5):
            raise ValueError(f"DAC edges at {rise:.3f} and {fall:.3f} T must fall before the chopper edge at T/2")
        return rise, fall

    def levels(self):
        """DAC output for a one and for a zero."""
        return VREF * (1 + self.dac_high), -VREF * (1 + self.dac_low)

    def noise_rms(self):
        """Sample spread of the held input noise whose low-frequency density is noise_density."""
        return self.noise_density * np.sqrt(FS / 2)

    def expected_reading(self, level):
        """DC reading of an ideal loop with these DAC levels, input offsets included."""
        high, low = self.levels()
        source = level * (1 + self.input_gain) + self.chopper_offset
        return VREF * (2 * source - high - low) / (high - low)


class Layout:
    """State indices: integrator outputs, virtual-ground errors, the sum node, the input generator."""

    def __init__(self, errors):
        names = ["x1", "x2", "y"]
        if np.isfinite(errors.gbw1):
            names.append("e1")
        if np.isfinite(errors.gbw2):
            names.append("e2")
        names += ["sine", "cosine", "one"]
        self.names = names
        self.index = {name: position for position, name in enumerate(names)}
        self.size = len(names)

    def __getitem__(self, name):
        return self.index[name]

    def __contains__(self, name):
        return name in self.index


def continuous(errors, amplitude=0.0, frequency=1e3, dc=0.0):
    """State matrix and input matrix (columns: DAC level, held noise) of the loop in continuous time."""
    loop = errors.loop
    layout = Layout(errors)
    size = layout.size
    state = np.zeros((size, size))
    drive = np.zeros((size, 2))

    def row(values=None, inputs=(0.0, 0.0)):
        line = np.zeros(size + 2)
        for name, value in (values or {}).items():
            line[layout[name]] += value
        line[size:] = inputs
        return line

    # input source u
    gain = 1 + errors.input_gain
    source = row({"sine": amplitude * gain, "one": dc * gain + errors.chopper_offset}, (0.0, 1.0))
    omega = 2 * np.pi * frequency

    # ideal currents into each summing node
    conductance1 = 2 / loop.r1
    current1 = source / loop.r1 + row(inputs=(-1 / loop.r1, 0.0))
    current2 = row({"x1": 1 / loop.r2})
    conductance2 = 1 / loop.r2

    def integrator(output, error, current, conductance, capacitance, gain, gbw):
        if error in layout:
            omega_u = 2 * np.pi * gbw
            slope = omega_u * (row({error: 1.0}) - row({output: 1 / gain}))
            settling = (current - conductance * row({error: 1.0})) / capacitance - slope
            return slope, settling
        if np.isfinite(gain):
            leak = capacitance * (1 + 1 / gain)
            return (current - conductance / gain * row({output: 1.0})) / leak, None
        return current / capacitance, None

    slope1, settling1 = integrator("x1", "e1", current1, conductance1, loop.c1, errors.gain1, errors.gbw1)
    slope2, settling2 = integrator("x2", "e2", current2, conductance2, loop.c2, errors.gain2, errors.gbw2)

    # passive sum
    total = loop.cf1 + loop.cf2 + loop.cpar
    summing = (
        loop.cf1 * slope1
        + loop.cf2 * slope2
        + row({"x1": 1 / loop.rf1, "y": -1 / loop.rf1})
        + row({"x2": 1 / loop.rf2, "y": -1 / loop.rf2})
    ) / total

    rows = {"x1": slope1, "x2": slope2, "y": summing, "e1": settling1, "e2": settling2}
    rows["sine"] = row({"cosine": omega})
    rows["cosine"] = row({"sine": -omega})
    for name, line in rows.items():
        if name in layout:
            state[layout[name]] = line[:size]
            drive[layout[name]] = line[size:]
    return state, drive, layout


def exact(state, drive, duration):
    """Transition and input matrices over an interval of constant inputs."""
    size = len(state)
    block = np.zeros((size + drive.shape[1], size + drive.shape[1]))
    block[:size, :size] = state
    block[:size, size:] = drive
    solution = expm(block * duration)
    return solution[:size, :size], solution[:size, size:]


def clock_maps(errors, state, drive, layout, chopper):
    """Per-clock update z -> transition z + offsets[previous, bit] + noise_gain n.

    Index 0 of offsets is a zero and 1 a one. On chopper clocks the first
    integrator loses edge_loss T dX1/dt of its output at T/2.
    """
    high, low = errors.levels()
    level = (low, high)
    rise, fall = errors.delays()
    size = layout.size
    x1, y = layout["x1"], layout["y"]
    ratio = errors.loop.cf1 / (errors.loop.cf1 + errors.loop.cf2 + errors.loop.cpar)

    # maps act on [z, 1, n]: the DAC level is folded into the constant column
    def span(duration, value):
        transition, inputs = exact(state, drive, duration)
        step = np.eye(size + 2)
        step[:size, :size] = transition
        step[:size, size] = inputs[:, 0] * value
        step[:size, size + 1] = inputs[:, 1]
        return step

    def lost(value):
        slope = np.concatenate([state[x1], [drive[x1, 0] * value, drive[x1, 1]]])
        step = np.eye(size + 2)
        step[x1] -= errors.edge_loss * PERIOD * slope
        step[y] -= ratio * errors.edge_loss * PERIOD * slope
        return step

    offsets = np.zeros((2, 2, size))
    for previous in (0, 1):
        for bit in (0, 1):
            delay = (rise if bit else fall) if previous != bit else errors.loop.delay
            unit = span(delay * PERIOD, level[previous])
            if chopper:
                unit = span((0.5 - delay) * PERIOD, level[bit]) @ unit
                unit = lost(level[bit]) @ unit
                unit = span(0.5 * PERIOD, level[bit]) @ unit
            else:
                unit = span((1 - delay) * PERIOD, level[bit]) @ unit
            offsets[previous, bit] = unit[:size, size]

    # the transition and the noise gain are the same for every pair of levels
    return unit[:size, :size], offsets, unit[:size, size + 1]


def simulate(errors, samples, amplitude=0.0, frequency=1e3, dc=0.0, swings=False, phase=0.0, initial=None, system=None):
    """Bits (±1) for dc plus amplitude sin(2π frequency t + phase), from reset or from initial.

    With swings, X1, X2 and the comparator input Y at each clock edge come back as well.
    initial maps state names (x1, x2, y) to their values at the first edge. system is a
    (state, drive, layout) of continuous() to run in place of the one that errors gives.
    """
    state, drive, layout = system if system is not None else continuous(errors, amplitude, frequency, dc)
    plain = clock_maps(errors, state, drive, layout, chopper=False)
    chopped = clock_maps(errors, state, drive, layout, chopper=True)
    noise = np.zeros(samples)
    if errors.noise_density > 0:
        noise = np.random.default_rng(errors.seed).normal(0.0, errors.noise_rms(), samples)

    z = np.zeros(layout.size)
    z[layout["sine"]] = np.sin(phase)
    z[layout["cosine"]] = np.cos(phase)
    z[layout["one"]] = 1.0
    for name, value in (initial or {}).items():
        z[layout[name]] = value
    y, x1, x2 = layout["y"], layout["x1"], layout["x2"]
    offset = errors.comparator_offset
    dead_zone = errors.dead_zone

    # noise rows and per-clock maps are laid out ahead, because the loop below runs for every clock
    chopper_clock = np.arange(samples) % CHOPPER_CLOCKS == 0
    kicks = np.where(chopper_clock[:, None], chopped[2], plain[2]) * noise[:, None]
    maps = [(chopped if n == 0 else plain)[:2] for n in range(CHOPPER_CLOCKS)]
    maps = [(transition, [[offsets[0, 0], offsets[0, 1]], [offsets[1, 0], offsets[1, 1]]]) for transition, offsets in maps]

    bits = np.empty(samples)
    outputs = np.empty((samples, 3)) if swings else None
    previous = 1
    for n in range(samples):
        level = z[y]
        if swings:
            outputs[n] = z[x1], z[x2], level
        decision = level - offset
        # an undecided comparator leaves the retimer, and so the DAC and DOUT, where they were
        if abs(decision) < dead_zone:
            bit = previous
        else:
            bit = 1 if decision >= 0 else 0
        transition, offsets = maps[n % CHOPPER_CLOCKS]
        z = transition.dot(z) + offsets[previous][bit] + kicks[n]
        bits[n] = 2 * bit - 1
        previous = bit
    return (bits, outputs) if swings else bits


def record_sndr_db(errors, samples=SAMPLES, level_dbfs=-3.0, phase=0.0):
    """SNDR in the band of one record, a 1 kHz sine at level_dbfs of VREF."""
    amplitude, frequency = tone(samples, level_dbfs, vref=VREF)
    bits = simulate(errors, samples, amplitude, frequency, phase=phase)
    return spectrum_sndr_db(bits, frequency, samples, phase=phase)


def sndr_db(errors, samples=SAMPLES, level_dbfs=-3.0, records=RECORDS):
    """SNDR from the in-band noise power averaged over records.

    Record k runs with noise seed errors.seed + k and the tone's phase at k π / records,
    so a noiseless loop is averaged over its quantization patterns as well.
    """
    ratios = [
        10 ** (-record_sndr_db(replace(errors, seed=errors.seed + k), samples, level_dbfs, np.pi * k / records) / 10)
        for k in range(records)
    ]
    return float(-10 * np.log10(np.mean(ratios)))


def dr_db(errors, samples=SAMPLES, level_dbfs=SMALL_DBFS, records=RECORDS):
    """Dynamic range extrapolated from the noise floor under a small sine.

    The SNDR at level_dbfs is taken to fall one for one with the level, so the
    input that would read 0 dB lies SNDR below level_dbfs. Idle tones near zero
    input are not caught by this.
    """
    return sndr_db(errors, samples, level_dbfs, records) - level_dbfs


def dc_reading(errors, level, samples=SETTLE):
    """Sinc-squared reading in volts of the last 256 bits for a DC input of level volts."""
    bits = simulate(errors, samples, dc=level)
    return density_to_volts(sinc2_mean((bits + 1) / 2), VREF)


def long_reading(bits):
    """Reading in volts with the two boxcars stretched over every bit after SETTLE clocks."""
    length = (len(bits) - SETTLE) // 2
    if length < 1:
        raise ValueError(f"{len(bits)} bits leave nothing after {SETTLE} clocks of settling")
    weights = np.convolve(np.ones(length), np.ones(length))
    density = np.dot(weights, (bits[-len(weights):] + 1) / 2) / weights.sum()
    return density_to_volts(density, VREF)


def average_reading(errors, level, samples=8 * SETTLE, system=None, initial=None):
    """Long reading (see long_reading) of a DC input of level volts, from reset or from initial.

    The long window leaves no visible pattern error, so the result is the loop's own DC
    transfer rather than one reading of the product.
    """
    return long_reading(simulate(errors, samples, dc=level, initial=initial, system=system))


def dc_transfer(errors, levels, samples=TRANSFER_SAMPLES, initial=None):
    """Noiseless long reading at zero input, and each level's reading less it less the level."""
    quiet = replace(errors, noise_density=0.0)
    zero = average_reading(quiet, 0.0, samples, initial=initial)
    return zero, {level: average_reading(quiet, level, samples, initial=initial) - zero - level for level in levels}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phasedchop.model")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--rc", type=float, default=1.0)
    parser.add_argument("--gain", type=float, default=np.inf, help="DC gain of both OTAs")
    parser.add_argument("--gbw1", type=float, default=np.inf, help="OTA1 unity-gain frequency, Hz")
    parser.add_argument("--gbw2", type=float, default=np.inf, help="OTA2 unity-gain frequency, Hz")
    parser.add_argument("--comparator-offset", type=float, default=0.0)
    parser.add_argument("--dead-zone", type=float, default=0.0)
    parser.add_argument("--skew", type=float, default=0.0)
    parser.add_argument("--edge-loss", type=float, default=0.0)
    parser.add_argument("--noise-density", type=float, default=0.0, help="input-referred, V/sqrt(Hz)")
    args = parser.parse_args(argv)

    loop = Loop().scaled(args.rc)
    errors = Errors(
        loop=loop,
        gain1=args.gain,
        gain2=args.gain,
        gbw1=args.gbw1,
        gbw2=args.gbw2,
        comparator_offset=args.comparator_offset,
        dead_zone=args.dead_zone,
        skew=args.skew,
        edge_loss=args.edge_loss,
        noise_density=args.noise_density,
    )
    print(f"sndr_db {sndr_db(errors, args.samples):.2f}")
    print(f"dr_db {dr_db(errors, args.samples):.2f}")


if __name__ == "__main__":
    main()
