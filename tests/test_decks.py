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
