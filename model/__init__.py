"""korva-bank's Python model of the bitcell, its mismatch and the sense amplifier."""
