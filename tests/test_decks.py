import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
HARNESS = ".include $ROOT/benches/whole_circuit.spice"
CONTROLS = ".include $ROOT/benches/controls.spice"
PIN_SOURCES = ("vm0", "vm1", "vbyp")


def harness_decks():
    return sorted(path for path in (ROOT / "benches").glob("*.sp") if HARNESS in path.read_text())


def drives(text, name):
    return re.search(rf"(?mi)^{name}\s", text) is not None


def test_the_harness_leaves_the_mode_pins_to_the_deck():
    text = (ROOT / "benches/whole_circuit.spice").read_text()
    assert not any(drives(text, name) for name in PIN_SOURCES)
    controls = (ROOT / "benches/controls.spice").read_text()
    assert all(drives(controls, name) for name in PIN_SOURCES)


def test_harness_decks_are_found():
    names = {path.stem for path in harness_decks()}
    assert {"main", "stability", "zero", "halfscale", "dcsweep", "modes"} <= names


@pytest.mark.parametrize("deck", harness_decks(), ids=lambda path: path.stem)
def test_every_harness_deck_drives_each_mode_pin_once(deck):
    text = deck.read_text()
    included = CONTROLS in text
    own = [name for name in PIN_SOURCES if drives(text, name)]
    assert included != bool(own), f"{deck.name}: controls included {included}, own sources {own}"
    assert included or len(own) == len(PIN_SOURCES)


def guide_breakpoints(text):
    """Times in ns of the harness's vguide corners, before its last corner at one period."""
    match = re.search(r"(?ms)^vguide\s+guide\s+0\s+pwl\((.*?)\)\s*r=0", text)
    assert match, "no repeating vguide pwl in the harness"
    fields = match.group(1).replace("\n+", " ").split()
    times = fields[0::2]
    assert times[-1] == "{period}", "the guide must repeat once a period"
    return [float(time.rstrip("n")) for time in times[:-1]]


def test_the_guide_steps_every_latch_decision_to_past_the_falling_clock_edge():
    # CLK is high for half of a 3.072 MHz period, 162.8 ns; the retimer's
    # slave resolves after CLK falls, so the window runs 12 ns past that.
    text = (ROOT / "benches/whole_circuit.spice").read_text()
    times = guide_breakpoints(text)
    assert times[0] == 0.0
    assert max(b - a for a, b in zip(times, times[1:])) <= 1.0
    assert times[-1] >= 1e9 / 3.072e6 / 2 + 12
