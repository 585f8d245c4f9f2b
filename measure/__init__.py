from .figures import (NotReady, first_crossing, gain_offset, held_samples, hold_edges, ready_time,
                      settle_error_pct, sfdr_db, sndr_db, worst_error_pct)
from .loop import combine_injections, gain_at_level, loop_gain, min_gain_db, phase_margin_deg
from .wrdata import read_wrdata

__all__ = [
    "NotReady", "combine_injections", "first_crossing", "gain_at_level", "gain_offset",
    "held_samples", "hold_edges", "loop_gain", "min_gain_db", "phase_margin_deg", "read_wrdata",
    "ready_time", "settle_error_pct", "sfdr_db", "sndr_db", "worst_error_pct",
]
