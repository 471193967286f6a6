* power-good divider with switched bottom segment

.subckt wendra_pgdiv VOUT PGB TAP VSS

* Each segment is one resistor of 58 um units laid end to end. ngspice evaluates every
* res_xhigh_po as a nonlinear element, and sixteen separate units made the whole macro's
* RF transient three times slower. Ratios stay those of 7, 7 and 2 units.

* SEGMENTS
XRT VOUT TAP VSS sky130_fd_pr__res_xhigh_po_0p35 l=406 ; 7 units, 3.0 MOhm
XRM TAP BOT VSS sky130_fd_pr__res_xhigh_po_0p35 l=406 ; 7 units, TAP = VOUT/2 while shorted
XRB BOT VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=116 ; 2 units, TAP = 9/16 VOUT while open

* HYSTERESIS SWITCH
XMSW BOT PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; under 5% of 0.86 MOhm at ss_cold

.ends wendra_pgdiv
