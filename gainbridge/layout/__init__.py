# ============================================================================
# __init__.py     layout primitives on klayout.db
# ============================================================================

from .draw import Canvas, LayoutError
from .mos import MosArray
from .rings import collector_ring, tap_ring, thick_oxide, well
