* shunt limiter

.include spice/wendra_limiter_sense.spice
.include spice/wendra_limiter_clamp.spice

* The loop bench opens the gate net between these two halves.
.subckt wendra_limiter VOUT VSS
XSENSE VOUT GATE VSS wendra_limiter_sense
XCLAMP VOUT GATE VSS wendra_limiter_clamp
.ends wendra_limiter
