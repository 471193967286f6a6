WENDRA modulator: match, core and modulator at -10 dBm into 50 kOhm, 0.5 us in each MOD state
.include benches/board.spice

.param pav_dbm=-10 rload=50k cstore=5p vpreset=1.0 vmod=1.0
.csparam pav_dbm={pav_dbm}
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
XLOAD VOUT 0 wendra_load cstore={cstore} rload={rload}
.ic v(VOUT)={vpreset}

* MOD from the chip's logic, at the rail's settled level, through its output resistance
VMOD MODS 0 pwl(0 0 0.5u 0 0.502u {vmod} 1u {vmod})
RMOD MODS MOD 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(RFP) v(RFN) v(VOUT) v(MOD) v(xant.ap) v(xant.an) vip#branch vin#branch vmp#branch vmn#branch

* settle for 1 us on 5 pF with MOD low, then 0.5 us in each state on 100 pF from that level
* A run that stops short of its end is repeated once with a 10 ps step, and the record is not
* written if both stop short, which fails the post.
let written = 0
let retries = 0
alterparam vmod = 0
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
  alterparam vmod = $&vsettle
  alterparam cstore = 100p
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
end
if attempt < 2
  let vrfp = v(RFP)
  let irfp = i(VIP)
  let vrfn = v(RFN)
  let irfn = i(VIN)
  let vap = v(xant.ap)
  let van = v(xant.an)
  let imodp = i(VMP)
  let imodn = i(VMN)
  let vout = v(VOUT)
  let vmod = v(MOD)
  wrdata modulator.dat vrfp irfp vrfn irfn vap van imodp imodn vout vmod
  let written = 1
end
echo "points_planned = 1" > modulator_plan
echo "points_written = $&written" >> modulator_plan
echo "retries = $&retries" >> modulator_plan
echo "record_stop = 1e-6" >> modulator_plan
echo "switch_time = 0.5e-6" >> modulator_plan

* CPU TIME
* The kernel's count for this ngspice process, for the ledger. ngspice would expand a dollar
* sign and take a redirection itself, so the process is found through /proc without either.
shell grep PPid /proc/self/status | cut -f2 | xargs -I N grep PPid /proc/N/status | cut -f2 | xargs -I N dd if=/proc/N/stat of=ngspice_stat status=none
.endc
.end
