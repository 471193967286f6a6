* backscatter modulator across the RF nodes

.subckt wendra_mod RFP RFN MOD VOUT VSS
* The reflect state (MOD high) can only add capacitance, so it falls on the high side of the
* tuning. A switch closed in the harvest state would be open at a low rail and start the macro detuned.

* COUPLING
* 9 x 9 um, about 0.18 pF: 7.6 um gave abs(dGamma) of 0.44 at ff_hot, because the off state's
* 17 fF and RMB's end capacitance come off the reflect state's CMOD/2
* top plate (first terminal) on the pin, so the bottom plate's substrate capacitance sits on the switch node
XCMOD1 RFP SWP sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCMOD2 RFN SWN sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* SWITCH
* 40/0.5 in four 10 um fingers: about 1.4 kOhm at ss_cold with VOUT = 1.0 V on the gate, against
* 2 kOhm of each CMOD. Wider adds junction and overlap capacitance to the off state (80 um gave
* 0.37 against 0.44 at ff_hot). The 5 V oxide takes the off channel's peak near 2.7 V at 0 dBm.
XMS SWP GATE SWN VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* CHANNEL BIAS
* 215 um, 240 kOhm: 16 fF of end capacitance on each switch node, RMB (CMOD + Cx) near 50 ns
* against a 0.78 us half-symbol, and each takes about 0.8 uW of the RF swing at -10 dBm
XRMB1 SWP MODB VSS sky130_fd_pr__res_high_po_0p35 l=215
XRMB2 SWN MODB VSS sky130_fd_pr__res_high_po_0p35 l=215

* DRIVER
* standard-threshold 1.8 V devices for low leakage from VOUT; the load is XMS's gate and RMB's ends
XMN1 MODB MOD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 MODB MOD VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 GATE MODB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 GATE MODB VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KEEPER
* A floating MOD is held low by this weak pull-down, which MODB turns on. The driver pulls MOD
* past the first inverter's threshold against it, and it then turns off, so it draws nothing
* in either state.
XMK MOD MODB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends wendra_mod
