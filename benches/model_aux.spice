WENDRA model: limiter and monitor current against VOUT
.include benches/board.spice
.include spice/wendra_limiter.spice

VLIM VLIM 0 0
XLIM VLIM 0 wendra_limiter

* The monitor's rail rises at 1 mV/us from zero, which reads its hysteresis band as on a
* rising rail. A DC sweep of the res_xhigh_po divider jumped to a false operating point
* (TAP at 3.7 kV, 4.8 mA) at two steps at ff, 70 C, resistors and caps high.
VMON VMON 0 pwl(0 0 2200u 2.2)
VREF VREF 0 {vref}
XDIV VMON PGB TAP 0 wendra_pgdiv
XCMP VMON VREF TAP PG PGB 0 wendra_pgcomp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc VLIM 0 2.2 0.01
let ilimiter = -i(VLIM)
let vgate = v(xlim.gate)
wrdata limiter.dat ilimiter vgate

* monitor.dat is written only from a ramp that reached its end
save v(VMON) v(TAP) v(PG) vmon#branch
tran 1u 2200u 0 1u
let reached = time[length(time)-1]
if abs(reached - 2200e-6) < 1e-12
  linearize v(VMON) v(TAP) v(PG) vmon#branch
  let vmon = v(VMON)
  let imonitor = -vmon#branch
  let vpg = v(PG)
  let tap = v(TAP)
  wrdata monitor.dat vmon imonitor vpg tap
else
  echo "monitor ramp stopped at $&reached s"
end
.endc
.end
