* guard ring: a closed ring of substrate taps on vss
.subckt guard_ring vss
.ends
