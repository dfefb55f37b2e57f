# ============================================================================
# conftest.py     shared test helpers
# ============================================================================

import re

import klayout.db as db
import pytest

from gainbridge import spice, waveform

from gainbridge.layout.tech import LAYERS


def read_layer(path, name, purpose=None):
    layout = db.Layout()
    layout.read(str(path))
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype if purpose is None else purpose)
    top = layout.top_cell()
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


@pytest.fixture
def layer():
    return read_layer


@pytest.fixture(scope="module")
def tt():
    return spice.read_corners("signoff/bridge.limits.toml")["tt"]


def run_changed(case, folder, corner, **changes):
    """Run a case deck with some of its name=value settings changed."""
    text = case.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    deck = folder / "deck.sp"
    deck.write_text(text)
    return spice.run(deck, folder / "run", corner)


def read_cut(path, name, columns, folder):
    """A cut of a run's wrdata table, whose first line names its source table."""
    lines = path.read_text().splitlines()
    assert lines[0].startswith(f"# cut from {name}")
    table = folder / name
    table.write_text("\n".join(lines[1:]) + "\n")
    return waveform.read_table(table, columns)


def without_column(text, column):
    """A wrdata table's text with one named column taken out."""
    rows = [line.split() for line in text.splitlines()]
    index = rows[0].index(column)
    return "".join(" ".join(words[:index] + words[index + 1:]) + "\n" for words in rows)
