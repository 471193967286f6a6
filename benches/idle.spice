WENDRA idle: limiter and monitor current at the rail with no RF
.include spice/wendra_limiter.spice

* rail ramped up from zero so the monitor settles as in use, then held
VOUT VOUT 0 pwl(0 0 10u {vdd})
VREF VREF 0 {vref}
XLIM VOUT 0 wendra_limiter
XDIV VOUT PGB TAP 0 wendra_pgdiv
XCMP VOUT VREF TAP PG PGB 0 wendra_pgcomp

.control
set num_threads=1
save VOUT#branch v(PG)
tran 10n 60u 0 10n
meas tran i_avg avg VOUT#branch from=50u to=60u
meas tran pg_v find v(PG) at=60u
let i_ua = -1e6*i_avg
echo "i_ua = $&i_ua"

* CPU TIME
* The kernel's count for this ngspice process, for the ledger. ngspice would expand a dollar
* sign and take a redirection itself, so the process is found through /proc without either.
shell grep PPid /proc/self/status | cut -f2 | xargs -I N grep PPid /proc/N/status | cut -f2 | xargs -I N dd if=/proc/N/stat of=ngspice_stat status=none
.endc
.end
