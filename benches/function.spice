WENDRA function: whole macro at -10 dBm into 50 kOhm on 100 pF
.include benches/board.spice
.include spice/wendra.spice

.param pav_dbm=-10 rload=50k cstore=5p vpreset=1.0
.csparam pav_dbm={pav_dbm}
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

* settle for 1 us on 5 pF, then 1 us and 600 cycles on 100 pF, of which the last 200 are read
* The 5 pF preset is off the 100 pF steady state, and VOUT then relaxes with a time constant of
* 0.5 to 0.9 us (0.87 us at ss_cold with the coupling capacitors on the same-side node), so the
* first microsecond on 100 pF is not recorded. The post prints the creep that is left across
* the averaged window as vout_drift_mv, and a positive creep means that vout_v reads low.
* A run that stops short of its end is repeated once with a 10 ps step, and the point is not
* written if both stop short, which fails the post.
let written = 0
let retries = 0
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
if attempt < 2
  meas tran vsettle avg v(VOUT) from=0.77u to=1u
  alterparam vpreset = $&vsettle
  alterparam cstore = 100p
  set tmax = 40p
  let attempt = 0
  while attempt < 2
    reset
    tran 40p 2.3857u 1.92u $tmax
    if abs(time[length(time)-1] - 2.3857e-6) < 1e-12
      break
    end
    let retries = retries + 1
    set tmax = 10p
    let attempt = attempt + 1
  end
end
if attempt < 2
  let vrfp = v(RFP)
  let irfp = i(VIP)
  let vrfn = v(RFN)
  let irfn = i(VIN)
  let vout = v(VOUT)
  let pav = 0*time + pav_dbm
  let rl = 0*time + rload
  let cs = 0*time + 100e-12
  wrdata function.dat vrfp irfp vrfn irfn vout pav rl cs
  let written = 1
end
echo "points_planned = 1" > function_plan
echo "points_written = $&written" >> function_plan
echo "retries = $&retries" >> function_plan
echo "record_stop = 2.3857e-6" >> function_plan

* CPU TIME
* The kernel's count for this ngspice process, for the ledger. ngspice would expand a dollar
* sign and take a redirection itself, so the process is found through /proc without either.
shell grep PPid /proc/self/status | cut -f2 | xargs -I N grep PPid /proc/N/status | cut -f2 | xargs -I N dd if=/proc/N/stat of=ngspice_stat status=none
.endc
.end
