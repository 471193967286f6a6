WENDRA sense: available power for 1 V across 50 kOhm, whole macro
.include benches/board.spice
.include spice/wendra.spice

.param pav_dbm=-16 rload=50k cstore=5p vpreset=0.6
.csparam rload={rload}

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
save v(RFP) v(RFN) v(VOUT) vip#branch vin#branch

* -16 to -7 dBm a dB apart, settled as in the pce bench
let step = 0
while step < 10
  let level = -16 + step
  alterparam pav_dbm = $&level
  alterparam cstore = 5p
  reset
  tran 40p 1u 0 40p
  meas tran vsettle avg v(VOUT) from=0.77u to=1u
  alterparam vpreset = $&vsettle
  alterparam cstore = 100p
  reset
  tran 40p 1.3857u 0.92u 40p
  let vrfp = v(RFP)
  let irfp = i(VIP)
  let vrfn = v(RFN)
  let irfn = i(VIN)
  let vout = v(VOUT)
  let pav = 0*time + level
  let rl = 0*time + rload
  let cs = 0*time + 100e-12
  wrdata sense_$&step vrfp irfp vrfn irfn vout pav rl cs
  let step = step + 1
end
.endc
.end
