WENDRA startup: power-good from zero at -10 dBm into 50 kOhm on 20 pF
.include benches/board.spice
.include spice/wendra.spice

.param pav_dbm=-10 rload=50k cstore=20p

XANT CP CN 0 wendra_antenna pav_dbm={pav_dbm}
VIP CP RFP 0
VIN CN RFN 0
XPAD RFP RFN 0 wendra_pads
XDUT RFP RFN VOUT VREF PG MOD 0 wendra
VMOD MOD 0 0
VREF VREF 0 {vref}
XLOAD VOUT 0 wendra_load cstore={cstore} rload={rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(PG)

* every node from zero but the bench reference, RF on at once
* A run that stops short of its end is repeated once with a 10 ps step, and the record is not
* written if both stop short, which fails the post.
let written = 0
let retries = 0
set tmax = 40p
let attempt = 0
while attempt < 2
  reset
  tran 40p 5u 0 $tmax uic
  if abs(time[length(time)-1] - 5e-6) < 1e-12
    break
  end
  let retries = retries + 1
  set tmax = 10p
  let attempt = attempt + 1
end
if attempt < 2
  let vout = v(VOUT)
  let pg = v(PG)
  wrdata startup vout pg
  let written = 1
end
echo "points_planned = 1" > startup_plan
echo "points_written = $&written" >> startup_plan
echo "retries = $&retries" >> startup_plan
echo "record_stop = 5e-6" >> startup_plan

* CPU TIME
* The kernel's count for this ngspice process, for the ledger. ngspice would expand a dollar
* sign and take a redirection itself, so the process is found through /proc without either.
shell grep PPid /proc/self/status | cut -f2 | xargs -I N grep PPid /proc/N/status | cut -f2 | xargs -I N dd if=/proc/N/stat of=ngspice_stat status=none
.endc
.end
