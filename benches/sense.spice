WENDRA sense: available power for 1 V across 50 kOhm, whole macro
.include benches/board.spice
.include spice/wendra.spice

.param pav_dbm=-15 rload=50k cstore=5p vpreset=0.6
.csparam rload={rload}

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
save v(RFP) v(RFN) v(VOUT) vip#branch vin#branch

* The crossing is bracketed a dB at a time from -11 dBm, upwards while VOUT stays below 1 V and
* downwards while it stays above, and the bracket is then halved four times. The brackets are
* whole dBm whichever way the search goes, so it halves the same bracket as a climb from lower
* down would. The post interpolates inside the last bracket, 1/16 dB wide, where VOUT is
* straight to well under a millivolt. The first level starts from 1 V, near where it settles.
let found = 0
let direction = 0
let level = -11
let refine = 0
let lower = -99
let upper = 99
let planned = 0
let written = 0
let retries = 0
let step = 0
alterparam vpreset = 1.0
while step < 24
  if found = 1
    if upper - lower < 0.1
      break
    end
    let level = (lower + upper)/2
    let refine = refine + 1
  end

* settle on 5 pF from the last level, then 600 cycles on 100 pF
* A run that stops short of its end is repeated once with a 10 ps step. A level whose runs
* both stop short ends the search unwritten, which fails the post.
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
    break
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
    break
  end
  meas tran vmean avg v(VOUT) from=0.9238u to=1.3857u
  let vrfp = v(RFP)
  let irfp = i(VIP)
  let vrfn = v(RFN)
  let irfn = i(VIN)
  let vout = v(VOUT)
  let pav = 0*time + level
  let rl = 0*time + rload
  let cs = 0*time + 100e-12
  wrdata sense_$&step vrfp irfp vrfn irfn vout pav rl cs
  let written = written + 1

  if found = 0
    if vmean >= 1.0
      if direction > 0
        let found = 1
        let upper = level
        let lower = level - 1
      else
        let direction = -1
        let level = level - 1
      end
    else
      if direction < 0
        let found = 1
        let lower = level
        let upper = level + 1
      else
        let direction = 1
        let level = level + 1
      end
    end
  else
    if vmean < 1.0
      let lower = level
    else
      let upper = level
    end
  end
  let step = step + 1
end
echo "refined_points = $&refine"
echo "points_planned = $&planned" > sense_plan
echo "points_written = $&written" >> sense_plan
echo "retries = $&retries" >> sense_plan
echo "record_stop = 1.3857e-6" >> sense_plan

* CPU TIME
* The kernel's count for this ngspice process, for the ledger. ngspice would expand a dollar
* sign and take a redirection itself, so the process is found through /proc without either.
shell grep PPid /proc/self/status | cut -f2 | xargs -I N grep PPid /proc/N/status | cut -f2 | xargs -I N dd if=/proc/N/stat of=ngspice_stat status=none
.endc
.end
