"""DNL and INL of a converter from a code-density record of a linear ramp."""

import numpy as np


class RecordError(Exception):
    """The record is missing, garbled or too thin for a histogram."""


def dnl_inl(codes, bits=10, min_hits=4):
    """(dnl, inl) arrays over codes 1 .. 2^bits - 2."""
    top = 2 ** bits - 1
    c = np.asarray(codes)
    if c.ndim != 1 or len(c) == 0:
        raise RecordError("empty record")
    if not np.issubdtype(c.dtype, np.integer):
        if not np.all(np.isfinite(c)) or np.any(c != np.round(c)):
            raise RecordError("a code that is not an integer")
        c = c.astype(int)
    if c.min() < 0 or c.max() > top:
        raise RecordError("a code outside 0 .. %d" % top)
    # the end codes collect the ramp's over-range and are left out
    hits = np.bincount(c, minlength=top + 1)[1:top].astype(float)
    mean = hits.mean()
    if mean < min_hits:
        raise RecordError("%.1f hits a code: too few for a histogram" % mean)
    dnl = hits / mean - 1.0
    # end-point INL, positive when a code's upper edge comes later
    inl = np.cumsum(dnl)
    inl = inl - np.linspace(0.0, inl[-1], len(inl))
    return dnl, inl
