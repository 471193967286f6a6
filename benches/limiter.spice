WENDRA limiter current against VOUT
.include spice/wendra_limiter.spice

XDUT VOUT 0 wendra_limiter
VOUT VOUT 0 {vdd}

.control
set num_threads=1
dc VOUT 0.9 2.1 0.005
let i_ua = -i(VOUT)*1e6
meas dc i_1v0_ua find i_ua at=1.0
meas dc i_1v2_ua find i_ua at=1.2
meas dc i_1v3_ua find i_ua at=1.3
meas dc i_1v4_ua find i_ua at=1.4
meas dc i_1v5_ua find i_ua at=1.5
meas dc i_1v6_ua find i_ua at=1.6
meas dc i_1v8_ua find i_ua at=1.8
meas dc i_1v95_ua find i_ua at=1.95
meas dc i_2v0_ua find i_ua at=2.0

* rail at which the limiter takes 5% of a 100 kOhm load at 1.8 V
meas dc v_knee_v when i_ua=0.9 cross=1

* CPU TIME
* The kernel's count for this ngspice process, for the ledger. ngspice would expand a dollar
* sign and take a redirection itself, so the process is found through /proc without either.
shell grep PPid /proc/self/status | cut -f2 | xargs -I N grep PPid /proc/N/status | cut -f2 | xargs -I N dd if=/proc/N/stat of=ngspice_stat status=none
.endc
.end
