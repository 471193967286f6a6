WENDRA clamp: whole macro from zero at 0 dBm into 100 kOhm on 100 pF and on 20 pF
.include benches/board.spice
.include spice/wendra.spice

.param pav_dbm=0 rload=100k cstore=100p vpreset=0

XANT CP CN 0 wendra_antenna pav_dbm={pav_dbm}
VIP CP RFP 0
VIN CN RFN 0
XPAD RFP RFN 0 wendra_pads
XDUT RFP RFN VOUT VREF PG 0 wendra
VREF VREF 0 {vref}
XLOAD VOUT 0 wendra_load cstore={cstore} rload={rload}
.ic v(VOUT)={vpreset}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(RFP) v(RFN) v(VOUT) v(xdut.xrect.gp1) v(xdut.xrect.gp2) v(xdut.xlim.gate)

* every node from zero, RF on at once
tran 40p 4u 0 40p uic
let vrfp = v(RFP)
let vrfn = v(RFN)
let vout = v(VOUT)
let vgp1 = v(xdut.xrect.gp1)
let vgp2 = v(xdut.xrect.gp2)
let vgate = v(xdut.xlim.gate)
wrdata clamp_100p vrfp vrfn vout vgp1 vgp2 vgate

alterparam cstore = 20p
reset
tran 40p 4u 0 40p uic
let vrfp = v(RFP)
let vrfn = v(RFN)
let vout = v(VOUT)
let vgp1 = v(xdut.xrect.gp1)
let vgp2 = v(xdut.xrect.gp2)
let vgate = v(xdut.xlim.gate)
wrdata clamp_20p vrfp vrfn vout vgp1 vgp2 vgate

* The limiter's long diode takes several microseconds to give up the charge that the fast
* rise couples onto its inner nodes, and until then VOUT creeps up by 10 to 40 mV. A run
* from the operating point at the end level, on 5 pF, shows where VOUT settles.
meas tran vend avg v(VOUT) from=3.9u to=4u
alterparam vpreset = $&vend
alterparam cstore = 5p
reset
tran 40p 2u 0 40p
let vrfp = v(RFP)
let vrfn = v(RFN)
let vout = v(VOUT)
let vgp1 = v(xdut.xrect.gp1)
let vgp2 = v(xdut.xrect.gp2)
let vgate = v(xdut.xlim.gate)
wrdata clamp_settled vrfp vrfn vout vgp1 vgp2 vgate
.endc
.end
