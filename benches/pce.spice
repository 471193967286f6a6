WENDRA pce: whole macro from pbottom (-18 dBm) to 0 dBm into 50 kOhm on 100 pF
.include benches/board.spice
.include spice/wendra.spice

.param pav_dbm=-18 rload=50k cstore=5p vpreset=0.3
* The bottom of the sweep; make curves sets it lower at 100 kOhm, whose peak lies below -18 dBm.
.param pbottom=-18
.csparam rload={rload}
.csparam pbottom={pbottom}
* The kit's mismatch switch is 1 only in a mismatch sample.
.csparam mismatch={MC_MM_SWITCH}

XANT CP CN 0 wendra_antenna pav_dbm={pav_dbm}
VIP CP RFP 0
VIN CN RFN 0
XPAD RFP RFN 0 wendra_pads
XDUT RFP RFN VOUT VREF PG MOD 0 wendra
VMOD MOD 0 0
VREF VREF 0 {vref}
XLOAD VOUT 0 wendra_load cstore={cstore} rload={rload}
.ic v(VOUT)={vpreset}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(RFP) v(RFN) v(VOUT) vip#branch vin#branch v(xdut.xrect.gp1) v(xdut.xrect.gp2) v(xdut.xlim.gate)

* Every other dB from pbottom to 0 dBm, then the two levels beside the best of them, each
* settled on 5 pF from a nearby level and then run for 600 cycles on 100 pF. A mismatch sample
* only serves the peak, so it runs four levels from pbottom and the two levels beside the best.
let coarse = (0 - pbottom)/2 + 1
if mismatch > 0
  let coarse = 4
end
let best = -99
let bestpce = 0
set vbest = 0.3
let planned = 0
let written = 0
let retries = 0
let step = 0
while step < coarse + 2
  if step < coarse
    let level = pbottom + 2*step
  else
    let level = best - 2*coarse - 1 + 2*step
    alterparam vpreset = $vbest
  end
  if level < pbottom
    let step = step + 1
    continue
  end
  if level gt 0
    let step = step + 1
    continue
  end
  let planned = planned + 1
  alterparam pav_dbm = $&level

* A run that stops short of its end is repeated once with a 10 ps step, and a point whose
* runs both stop short is not written, which fails the post.
  alterparam cstore = 5p
  set tmax = 40p
  let attempt = 0
  while attempt < 2
    reset
    tran 40p 1u 0 $tmax
    if abs(time[length(time)-1] - 1e-6) < 1e-12
      break
    end
    let retries = retries + 1
    set tmax = 10p
    let attempt = attempt + 1
  end
  if attempt = 2
    let step = step + 1
    continue
  end
  meas tran vsettle avg v(VOUT) from=0.77u to=1u
  set settled = $&vsettle
  alterparam vpreset = $settled
  alterparam cstore = 100p
  set tmax = 40p
  let attempt = 0
  while attempt < 2
    reset
    tran 40p 1.3857u 0.92u $tmax
    if abs(time[length(time)-1] - 1.3857e-6) < 1e-12
      break
    end
    let retries = retries + 1
    set tmax = 10p
    let attempt = attempt + 1
  end
  if attempt = 2
    let step = step + 1
    continue
  end

  let pinst = v(RFP)*i(VIP) + v(RFN)*i(VIN)
  meas tran pin avg pinst from=0.9238u to=1.3857u
  meas tran vmean avg v(VOUT) from=0.9238u to=1.3857u
  let estimate = vmean*vmean/rload/pin
  if step < coarse
    if estimate gt bestpce
      let bestpce = estimate
      let best = level
      set vbest = $settled
    end
  end
  let vrfp = v(RFP)
  let irfp = i(VIP)
  let vrfn = v(RFN)
  let irfn = i(VIN)
  let vout = v(VOUT)
  let vgp1 = v(xdut.xrect.gp1)
  let vgp2 = v(xdut.xrect.gp2)
  let vgate = v(xdut.xlim.gate)
  let pav = 0*time + level
  let rl = 0*time + rload
  let cs = 0*time + 100e-12
  wrdata pce_$&step vrfp irfp vrfn irfn vout pav rl cs vgp1 vgp2 vgate
  let written = written + 1
  let step = step + 1
end
echo "points_planned = $&planned" > pce_plan
echo "points_written = $&written" >> pce_plan
echo "retries = $&retries" >> pce_plan
echo "record_stop = 1.3857e-6" >> pce_plan
.endc
.end
