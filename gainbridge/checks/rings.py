# ============================================================================
# rings.py     guard-ring closure on klayout.db regions
# ============================================================================

import klayout.db as db


class RingError(ValueError):
    """The check cannot decide: a layer it needs is empty."""


def is_closed(ring: db.Region, inside: db.Region) -> bool:
    """True when ring cuts every shape of inside off from the space outside the ring."""
    if ring.is_empty():
        raise RingError("the ring layer holds no shape")
    if inside.is_empty():
        raise RingError("there is nothing for the ring to enclose")
    frame = ring.bbox() + inside.bbox()
    frame = frame.enlarged(10, 10)
    border = db.Region(frame) - db.Region(frame.enlarged(-1, -1))
    space = (db.Region(frame) - ring.merged()).merged()
    outside = space.interacting(border)
    return outside.interacting(inside).is_empty()
