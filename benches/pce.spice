WENDRA pce: peak PCE of the whole macro into 50 kOhm on 100 pF
.include benches/board.spice
.include spice/wendra.spice

.param pav_dbm=-18 rload=50k cstore=5p vpreset=0.3
* sweep=1 runs the whole curve for make curves, which sets pbottom lower at 100 kOhm, whose
* peak lies below -18 dBm.
.param sweep=0 pbottom=-18
.csparam rload={rload}
.csparam pbottom={pbottom}
.csparam sweep={sweep}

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

* PEAK SEARCH
* The search starts at -16 dBm and runs the missing 1 dB neighbour of the best level so far,
* the upper one first, until the best has both. It climbs to the peak and stops 1 dB past it,
* and each level is settled from the best. Its PCE estimate counts the storage capacitor's
* energy as the post does, so both pick the same best level. The sweep (sweep=1) runs every
* other dB from pbottom to 0 dBm, each level settled from the one before, then the two levels
* beside the best of them. Every level is settled on 5 pF and then run for 600 cycles on 100 pF.
let coarse = (0 - pbottom)/2 + 1
let lowest = -25
let done = vector(27)*0
let best = -99
let bestpce = 0
set vbest = 0.3
let level = -16
let planned = 0
let written = 0
let retries = 0
let step = 0
while step < 25
  if sweep > 0
    if step >= coarse + 2
      break
    end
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
  else
    if step > 0
      let level = best + 1
      if done[best + 1 - lowest] > 0
        let level = best - 1
      end
      if done[level - lowest] > 0
        break
      end
      alterparam vpreset = $vbest
    end
* A search that leaves its range stops there, and the post fails on the missing neighbour.
    if level < -24
      break
    end
    if level gt 0
      break
    end
  end
  let planned = planned + 1
  alterparam pav_dbm = $&level

* A run that stops short of its end is repeated once with a 10 ps step, and a point whose
* runs both stop short is not written, which fails the post. The search cannot go on from it.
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
    if sweep = 0
      break
    end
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
    if sweep = 0
      break
    end
    let step = step + 1
    continue
  end

  let pinst = v(RFP)*i(VIP) + v(RFN)*i(VIN)
  let vsquare = v(VOUT)*v(VOUT)
  meas tran pin avg pinst from=0.923806u to=1.3857u
  meas tran msquare avg vsquare from=0.923806u to=1.3857u
  meas tran vfirst find v(VOUT) at=0.923806u
  meas tran vlast find v(VOUT) at=1.3857u
  let estimate = (msquare/rload + 50e-12*(vlast*vlast - vfirst*vfirst)/461.894e-9)/pin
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
  let counts = 1
  if sweep > 0
    if step >= coarse
      let counts = 0
    end
  else
    let done[level - lowest] = 1
  end
  if counts > 0
    if estimate gt bestpce
      let bestpce = estimate
      let best = level
      set vbest = $settled
    end
  end
  let step = step + 1
end
echo "points_planned = $&planned" > pce_plan
echo "points_written = $&written" >> pce_plan
echo "retries = $&retries" >> pce_plan
echo "record_stop = 1.3857e-6" >> pce_plan
echo "sweep = $&sweep" >> pce_plan

* CPU TIME
* The kernel's count for this ngspice process, for the ledger. ngspice would expand a dollar
* sign and take a redirection itself, so the process is found through /proc without either.
shell grep PPid /proc/self/status | cut -f2 | xargs -I N grep PPid /proc/N/status | cut -f2 | xargs -I N dd if=/proc/N/stat of=ngspice_stat status=none
.endc
.end
