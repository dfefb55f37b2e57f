# ============================================================================
# conftest.py     shared test helpers
# ============================================================================

import klayout.db as db
import pytest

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
