WENDRA harvest: match, core and the off modulator from -20 to -10 dBm into 50 kOhm on 100 pF
.include benches/board.spice

.param pav_dbm=-20 rload=50k cstore=5p vpreset=0.3
.csparam rload={rload}

XANT CP CN 0 wendra_antenna pav_dbm={pav_dbm}
VIP CP RFP 0
VIN CN RFN 0
XPAD RFP RFN 0 wendra_pads
XMATCH RFP RFN 0 wendra_match
XRECT RFP RFN VOUT 0 wendra_rect
VMP RFP MP 0
VMN RFN MN 0
XMOD MP MN MOD VOUT 0 wendra_mod
VMOD MOD 0 0
XLOAD VOUT 0 wendra_load cstore={cstore} rload={rload}
.ic v(VOUT)={vpreset}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(RFP) v(RFN) v(VOUT) vip#branch vin#branch vmp#branch vmn#branch
+ v(xmod.swp) v(xmod.swn) v(xmod.gate)

* every 2 dB: settle on 5 pF from the last point's level, then 600 cycles on 100 pF
* A run that stops short of its end is repeated once with a 10 ps step, and a point whose runs
* both stop short is not written, which fails the post.
let planned = 0
let written = 0
let retries = 0
let step = 0
while step < 6
  let level = -20 + 2*step
  let planned = planned + 1
  alterparam pav_dbm = $&level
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
  alterparam vpreset = $&vsettle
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
  let vrfp = v(RFP)
  let irfp = i(VIP)
  let vrfn = v(RFN)
  let irfn = i(VIN)
  let vout = v(VOUT)
  let pav = 0*time + level
  let rl = 0*time + rload
  let cs = 0*time + 100e-12
  let imodp = i(VMP)
  let imodn = i(VMN)
  let vswp = v(xmod.swp)
  let vswn = v(xmod.swn)
  let vmsg = v(xmod.gate)
  wrdata harvest_$&step vrfp irfp vrfn irfn vout pav rl cs imodp imodn vswp vswn vmsg
  let written = written + 1
  let step = step + 1
end
echo "points_planned = $&planned" > harvest_plan
echo "points_written = $&written" >> harvest_plan
echo "retries = $&retries" >> harvest_plan
echo "record_stop = 1.3857e-6" >> harvest_plan

* CPU TIME
* The kernel's count for this ngspice process, for the ledger. ngspice would expand a dollar
* sign and take a redirection itself, so the process is found through /proc without either.
shell grep PPid /proc/self/status | cut -f2 | xargs -I N grep PPid /proc/N/status | cut -f2 | xargs -I N dd if=/proc/N/stat of=ngspice_stat status=none
.endc
.end
