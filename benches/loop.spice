WENDRA limiter loop gain by double injection at the clamp gate
* The halves of the limiter are taken from its schematic, so that the gate net can be opened.
.include spice/wendra_limiter.spice
.param vopen=4.2 rsource=5k rload=100k

* RECTIFIER AT 0 DBM INTO 100 KOHM
* Its open-circuit voltage behind its output resistance gives about 450 uA at 1.95 V.
VRECT OPEN 0 {vopen}
RRECT OPEN VOUT {rsource}
CSTORE VOUT 0 {cstore}
RLOAD VOUT 0 {rload}

* LIMITER OPENED AT THE CLAMP GATE
XSENSE VOUT GSTACK 0 wendra_limiter_sense
VSENSE GNODE GSTACK 0
VINJ GNODE GCLAMP dc 0 ac 0
IINJ 0 GNODE dc 0 ac 0
VDRAIN VOUT DRAIN 0
XCLAMP DRAIN GCLAMP 0 wendra_limiter_clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vout_v = v(vout)
let iclamp_ua = i(vdrain)*1e6
print vout_v iclamp_ua

* voltage injection in series with the gate
alter vinj acmag=1
ac dec 40 1k 10g
let vs_re = real(v(gnode))
let vs_im = imag(v(gnode))
let vg_re = real(v(gclamp))
let vg_im = imag(v(gclamp))
wrdata loop_voltage.dat vs_re vs_im vg_re vg_im

* current injection into the gate node
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 10g
let is_re = real(i(vsense))
let is_im = imag(i(vsense))
let ig_re = real(i(vinj))
let ig_im = imag(i(vinj))
wrdata loop_current.dat is_re is_im ig_re ig_im

* CPU TIME
* The kernel's count for this ngspice process, for the ledger. ngspice would expand a dollar
* sign and take a redirection itself, so the process is found through /proc without either.
shell grep PPid /proc/self/status | cut -f2 | xargs -I N grep PPid /proc/N/status | cut -f2 | xargs -I N dd if=/proc/N/stat of=ngspice_stat status=none
.endc
.end
