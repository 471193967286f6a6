WENDRA startup: power-good from zero at -10 dBm into 50 kOhm on 20 pF
.include benches/board.spice
.include spice/wendra.spice

.param pav_dbm=-10 rload=50k cstore=20p

XANT CP CN 0 wendra_antenna pav_dbm={pav_dbm}
VIP CP RFP 0
VIN CN RFN 0
XPAD RFP RFN 0 wendra_pads
XDUT RFP RFN VOUT VREF PG 0 wendra
VREF VREF 0 {vref}
XLOAD VOUT 0 wendra_load cstore={cstore} rload={rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(PG)

* every node from zero but the bench reference, RF on at once
tran 40p 5u 0 40p uic
let vout = v(VOUT)
let pg = v(PG)
wrdata startup vout pg
.endc
.end
