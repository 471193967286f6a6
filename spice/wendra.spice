* WENDRA macro

.include spice/wendra_match.spice
.include spice/wendra_rect.spice
.include spice/wendra_limiter.spice
.include spice/wendra_pgdiv.spice
.include spice/wendra_pgcomp.spice

.subckt wendra RFP RFN VOUT VREF PG VSS
XMATCH RFP RFN VSS wendra_match
XRECT RFP RFN VOUT VSS wendra_rect
XLIM VOUT VSS wendra_limiter
XDIV VOUT PGB TAP VSS wendra_pgdiv
XCMP VOUT VREF TAP PG PGB VSS wendra_pgcomp
.ends wendra
