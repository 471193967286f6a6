pins: a resistor behind the match must read 100% PCE at the pins
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include @COMBINED@/continuous/parameters_fet_tt.spice
.include @COMBINED@/continuous/parameters_res_nom.spice
.include @COMBINED@/continuous/parameters_cap_nom.spice
.include @COMBINED@/continuous/models_global.spice
.include @COMBINED@/continuous/models_fet.spice
.include @COMBINED@/continuous/models_capacitors.spice
.include @ROOT@/benches/board.spice
.include @ROOT@/spice/wendra_match.spice

XANT CP CN 0 wendra_antenna pav_dbm=-10
VIP CP RFP 0
VIN CN RFN 0
XPAD RFP RFN 0 wendra_pads
XMATCH RFP RFN 0 wendra_match
RLOAD RFP RFN 18k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 1.3857u 0.92u 20p
let vrfp = v(RFP)
let irfp = i(VIP)
let vrfn = v(RFN)
let irfn = i(VIN)
let vout = v(RFP) - v(RFN)
let pav = 0*time - 10
let rl = 0*time + 18e3
let cs = 0*time
wrdata @OUT@ vrfp irfp vrfn irfn vout pav rl cs
.endc
.end
