WENDRA function at -10 dBm into 50 kOhm
.include benches/board.spice
.include spice/wendra.spice
.param pav_dbm=-10 cstore=10p vpreset=1.0 rload=50k

XANT CP CN 0 wendra_antenna pav_dbm={pav_dbm}
VIP CP RFP 0
VIN CN RFN 0
XPAD RFP RFN 0 wendra_pads
XDUT RFP RFN VOUT VREF PG 0 wendra
VREF VREF 0 {vref}
CSTORE VOUT 0 {cstore}
RLOAD VOUT 0 {rload}
.ic v(VOUT)={vpreset}

.control
set num_threads=1
tran 20p 1.5u 0 uic
meas tran vout_pre avg v(VOUT) from=1.3u to=1.5u
print vout_pre
.endc
.end
