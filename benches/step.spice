WENDRA step: whole macro on the clamp at 0 dBm on 20 pF, load stepped from 100 kOhm to 50 kOhm and back
.include benches/board.spice
.include spice/wendra.spice

.param pav_dbm=0 rload=100k cstore=20p rstep=100k
.param tadd=2.5u tremove=4u tedge=5n

XANT CP CN 0 wendra_antenna pav_dbm={pav_dbm}
VIP CP RFP 0
VIN CN RFN 0
XPAD RFP RFN 0 wendra_pads
XDUT RFP RFN VOUT VREF PG MOD 0 wendra
VMOD MOD 0 0
VREF VREF 0 {vref}
XLOAD VOUT 0 wendra_load cstore={cstore} rload={rload}

* LOAD STEP
* A second 100 kOhm is ramped in and out as a behavioural conductance, so the edges
* take 5 ns instead of the single time step of a switch element.
VSTEP LOAD 0 pwl(0 0 {tadd} 0 {tadd+tedge} 1 {tremove} 1 {tremove+tedge} 0)
BSTEP VOUT 0 i=v(VOUT)*v(LOAD)/{rstep}

* The limiter's long diode couples a fast rise of VOUT onto its inner nodes, which then take
* several microseconds to discharge, so VOUT starts from near the clamp level with every node
* at its operating point instead of from zero.
.ic v(VOUT)=1.75

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(LOAD)

* 2.5 us to settle on the clamp and 1.5 us after each edge
* A run that stops short of its end is repeated once with a 10 ps step, and the record is not
* written if both stop short, which fails the post.
let written = 0
let retries = 0
set tmax = 40p
let attempt = 0
while attempt < 2
  reset
  tran 40p 5.5u 0 $tmax
  if abs(time[length(time)-1] - 5.5e-6) < 1e-12
    break
  end
  let retries = retries + 1
  set tmax = 10p
  let attempt = attempt + 1
end
if attempt < 2
  let vout = v(VOUT)
  let load = v(LOAD)
  wrdata step.dat vout load
  let written = 1
end
echo "points_planned = 1" > step_plan
echo "points_written = $&written" >> step_plan
echo "retries = $&retries" >> step_plan
echo "record_stop = 5.5e-6" >> step_plan

* CPU TIME
* The kernel's count for this ngspice process, for the ledger. ngspice would expand a dollar
* sign and take a redirection itself, so the process is found through /proc without either.
shell grep PPid /proc/self/status | cut -f2 | xargs -I N grep PPid /proc/N/status | cut -f2 | xargs -I N dd if=/proc/N/stat of=ngspice_stat status=none
.endc
.end
