WENDRA clamp: whole macro from zero at 0 dBm into 100 kOhm on 100 pF and on 20 pF
.include benches/board.spice
.include spice/wendra.spice

.param pav_dbm=0 rload=100k cstore=100p vpreset=0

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
save v(RFP) v(RFN) v(VOUT) v(xdut.xrect.gp1) v(xdut.xrect.gp2) v(xdut.xlim.gate)
+ v(xdut.xmod.swp) v(xdut.xmod.swn) v(xdut.xmod.gate)

* every node from zero, RF on at once, on 100 pF and then on 20 pF
* A run that stops short of its end is repeated once with a 10 ps step, and a record is not
* written if both stop short, which fails the post.
let written = 0
let retries = 0
let storage = 0
while storage < 2
  if storage = 0
    alterparam cstore = 100p
    set name = clamp_100p
  else
    alterparam cstore = 20p
    set name = clamp_20p
  end
  set tmax = 40p
  let attempt = 0
  while attempt < 2
    reset
    tran 40p 4u 0 $tmax uic
    if abs(time[length(time)-1] - 4e-6) < 1e-12
      break
    end
    let retries = retries + 1
    set tmax = 10p
    let attempt = attempt + 1
  end
  if attempt < 2
    let vrfp = v(RFP)
    let vrfn = v(RFN)
    let vout = v(VOUT)
    let vgp1 = v(xdut.xrect.gp1)
    let vgp2 = v(xdut.xrect.gp2)
    let vgate = v(xdut.xlim.gate)
    let vswp = v(xdut.xmod.swp)
    let vswn = v(xdut.xmod.swn)
    let vmsg = v(xdut.xmod.gate)
    wrdata $name vrfp vrfn vout vgp1 vgp2 vgate vswp vswn vmsg
    let written = written + 1
  end
  let storage = storage + 1
end

* The limiter's long diode takes several microseconds to give up the charge that the fast
* rise couples onto its inner nodes, and until then VOUT creeps up by 10 to 40 mV. A run
* from the operating point at the end level, on 5 pF, shows where VOUT settles. It starts
* only from a 20 pF run that reached its end.
if attempt < 2
  meas tran vend avg v(VOUT) from=3.9u to=4u
  alterparam vpreset = $&vend
  alterparam cstore = 5p
  set tmax = 40p
  let attempt = 0
  while attempt < 2
    reset
    tran 40p 2u 0 $tmax
    if abs(time[length(time)-1] - 2e-6) < 1e-12
      break
    end
    let retries = retries + 1
    set tmax = 10p
    let attempt = attempt + 1
  end
  if attempt < 2
    let vrfp = v(RFP)
    let vrfn = v(RFN)
    let vout = v(VOUT)
    let vgp1 = v(xdut.xrect.gp1)
    let vgp2 = v(xdut.xrect.gp2)
    let vgate = v(xdut.xlim.gate)
    let vswp = v(xdut.xmod.swp)
    let vswn = v(xdut.xmod.swn)
    let vmsg = v(xdut.xmod.gate)
    wrdata clamp_settled vrfp vrfn vout vgp1 vgp2 vgate vswp vswn vmsg
    let written = written + 1
  end
end
echo "points_planned = 3" > clamp_plan
echo "points_written = $&written" >> clamp_plan
echo "retries = $&retries" >> clamp_plan
echo "record_stop = 4e-6" >> clamp_plan
echo "settled_stop = 2e-6" >> clamp_plan

* CPU TIME
* The kernel's count for this ngspice process, for the ledger. ngspice would expand a dollar
* sign and take a redirection itself, so the process is found through /proc without either.
shell grep PPid /proc/self/status | cut -f2 | xargs -I N grep PPid /proc/N/status | cut -f2 | xargs -I N dd if=/proc/N/stat of=ngspice_stat status=none
.endc
.end
