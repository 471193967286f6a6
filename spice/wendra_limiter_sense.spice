* limiter stack and bottom resistor

.subckt wendra_limiter_sense VOUT GATE VSS

* DIODE
* One nfet_01v8 diode, 2/120 in all, made of six 2/20 segments in series because the
* kit models no longer L. It runs in strong inversion at the knee, where its drop moves
* about 0.7 mV/K, a third of the drift of two weak-inversion diodes.
XD1 VOUT VOUT S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow: high current density at 0.2 uA
XD2 S1 VOUT S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 S2 VOUT S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 S3 VOUT S4 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5 S4 VOUT S5 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD6 S5 VOUT GATE VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 120 um sets the knee near 1.37 V at tt

* BOTTOM RESISTOR
XRB1 GATE RB1 VSS sky130_fd_pr__res_high_po_0p35 l=610 $ 2.4 MOhm in all, stack under 0.2 uA at 1.2 V
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 l=610
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 l=610
XRB4 RB3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=610

* SPEED-UP
XCF VOUT GATE sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, lifts the gate on fast edges
.ends wendra_limiter_sense
