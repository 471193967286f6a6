* shunt limiter

.subckt wendra_limiter VOUT VSS
XSENSE VOUT GATE VSS wendra_limiter_sense
XCLAMP VOUT GATE VSS wendra_limiter_clamp
.ends wendra_limiter

* The loop bench opens the gate net between these two halves.

.subckt wendra_limiter_sense VOUT GATE VSS

* DIODE STACK
XD1 VOUT VOUT MID VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ wide: weak inversion at the knee, sharpest turn-on
XD2 MID MID GATE VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ long L keeps short-channel spread out

* BOTTOM RESISTOR
XRB1 GATE RB1 VSS sky130_fd_pr__res_high_po_0p35 l=610 $ 2.4 MOhm in all, stack under 0.2 uA at 1.2 V
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 l=610
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 l=610
XRB4 RB3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=610

* SPEED-UP
XCF VOUT GATE sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, lifts the gate on fast edges

* WIRE ESTIMATES
CWM MID VSS 1f
CWG GATE VSS 3f
.ends wendra_limiter_sense

.subckt wendra_limiter_clamp VOUT GATE VSS
XMC VOUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 300 uA at 1.95 V ss_cold, gate small for XCF
.ends wendra_limiter_clamp
