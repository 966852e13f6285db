* Test source whose loop has no DC solution once TRIP passes 0.5 V
VTRIP trip 0 0
BLOST lost 0 V = v(lost) * v(lost) + 0.5 * v(trip)
RLOST lost 0 1k
