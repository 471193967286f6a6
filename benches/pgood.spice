WENDRA power-good threshold, hysteresis and late reference

.param trise=5u

* RAMPS
* 2.5 mV/us up through the rising threshold and down through the falling one. A run at a
* quarter of this rate moved neither threshold by more than 2 mV at tt, ss_cold or ff_hot,
* so comparator delay costs under 5 mV.
VSRAMP SRAMP 0 pwl(0 0 5u 0.7 125u 1.0 135u 1.0 255u 0.7)
RSRAMP SRAMP VRAMP 1k
CSRAMP VRAMP 0 100p
VREFRAMP REFRAMP 0 {vref}
XDIVRAMP VRAMP PGBRAMP TAPRAMP 0 wendra_pgdiv
XCMPRAMP VRAMP REFRAMP TAPRAMP PGRAMP PGBRAMP 0 wendra_pgcomp
CLRAMP PGRAMP 0 20f

* LATE REFERENCE
* A second copy comes up at 0.9 V with VREF at 0 (switch resistance sample) and settles at
* 0.85 V. VREF then rises in 5 us, the slowest rise the monitor allows, and PG must stay low.
VSLATE SLATE 0 pwl(0 0 5u 0.9 15u 0.9 17u 0.85)
RSLATE SLATE VLATE 1k
CSLATE VLATE 0 100p
VREFLATE REFLATE 0 pwl(0 0 30u 0 {30u+trise} {vref})
XDIVLATE VLATE PGBLATE TAPLATE 0 wendra_pgdiv
XCMPLATE VLATE REFLATE TAPLATE PGLATE PGBLATE 0 wendra_pgcomp
CLLATE PGLATE 0 20f

* SLOW RAMPS
* Two more copies ride VOUT from zero to the clamp level and back, one with VREF present
* and one with VREF held at 0. The reference watch sees its widest range of TAP here.
VSSLOW SSLOW 0 pwl(0 0 120u 1.95 130u 1.95 250u 0.6)
RSSLOW SSLOW VSLOW 1k
CSSLOW VSLOW 0 100p
VREFSLOW REFSLOW 0 {vref}
XDIVSLOW VSLOW PGBSLOW TAPSLOW 0 wendra_pgdiv
XCMPSLOW VSLOW REFSLOW TAPSLOW PGSLOW PGBSLOW 0 wendra_pgcomp
CLSLOW PGSLOW 0 20f

VSNOREF SNOREF 0 pwl(0 0 120u 1.95 130u 1.95 250u 0.6)
RSNOREF SNOREF VNOREF 1k
CSNOREF VNOREF 0 100p
VREFNOREF REFNOREF 0 0
XDIVNOREF VNOREF PGBNOREF TAPNOREF 0 wendra_pgdiv
XCMPNOREF VNOREF REFNOREF TAPNOREF PGNOREF PGBNOREF 0 wendra_pgcomp
CLNOREF PGNOREF 0 20f

* Two mismatch samples at tt found an operating point with VSLOW at -1.15 V, a false solution
* of the res_xhigh_po divider that a nodeset did not prevent, and fs at 70 C found one with
* VRAMP at -1.54 V and TAP at 7 kV. Every rail is held at zero for the operating point.
.ic v(VRAMP)=0 v(VLATE)=0 v(VSLOW)=0 v(VNOREF)=0

.control
set num_threads=1
tran 20n 260u 0 100n
set wr_singlescale
set wr_vecnames
wrdata pgood.dat v(VRAMP) v(REFRAMP) v(PGRAMP) v(TAPRAMP) v(XDIVRAMP.BOT) v(VLATE) v(REFLATE) v(PGLATE) v(TAPLATE) v(XDIVLATE.BOT)
wrdata slow.dat v(VSLOW) v(REFSLOW) v(PGSLOW) v(VNOREF) v(REFNOREF) v(PGNOREF)

* CPU TIME
* The kernel's count for this ngspice process, for the ledger. ngspice would expand a dollar
* sign and take a redirection itself, so the process is found through /proc without either.
shell grep PPid /proc/self/status | cut -f2 | xargs -I N grep PPid /proc/N/status | cut -f2 | xargs -I N dd if=/proc/N/stat of=ngspice_stat status=none
.endc
.end
