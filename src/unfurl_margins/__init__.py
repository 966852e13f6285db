"""DC noise margins and timing of CMOS cells."""
