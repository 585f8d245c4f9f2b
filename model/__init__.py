from .params import check, load, save
from .sampler import (Curve, curves, hold_dynamic, hold_static, noise, record, sample,
                      settle_error, track)

__all__ = [
    "Curve", "check", "curves", "hold_dynamic", "hold_static", "load", "noise", "record",
    "sample", "save", "settle_error", "track",
]
