WENDRA model: limiter and monitor current against VOUT
.include benches/board.spice

VLIM VLIM 0 0
XLIM VLIM 0 wendra_limiter

VMON VMON 0 0
VREF VREF 0 {vref}
XDIV VMON PGB TAP 0 wendra_pgdiv
XCMP VMON VREF TAP PG PGB 0 wendra_pgcomp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The monitor is swept upwards, so its hysteresis band reads as on a rising rail.
dc VLIM 0 2.2 0.01
let ilimiter = -i(VLIM)
wrdata limiter.dat ilimiter
dc VMON 0 2.2 0.01
let imonitor = -i(VMON)
let vpg = v(PG)
wrdata monitor.dat imonitor vpg
.endc
.end
