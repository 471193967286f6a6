* WENDRA macro

.include spice/wendra_match.spice
.include spice/wendra_rect.spice
.include spice/wendra_limiter.spice
.include spice/wendra_pgdiv.spice
.include spice/wendra_pgcomp.spice
.include spice/wendra_mod.spice

.subckt wendra RFP RFN VOUT VREF PG MOD VSS
XMATCH RFP RFN VSS wendra_match
XRECT RFP RFN VOUT VSS wendra_rect
XMOD RFP RFN MOD VOUT VSS wendra_mod
XLIM VOUT VSS wendra_limiter
XDIV VOUT PGB TAP VSS wendra_pgdiv
XCMP VOUT VREF TAP PG PGB VSS wendra_pgcomp
.ends wendra
