* power-good divider with switched bottom segment

.subckt wendra_pgdiv VOUT PGB TAP VSS

* TOP, 7 UNITS
XRT1 VOUT T1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=58 ; unit, 0.43 MOhm
XRT2 T1 T2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=58
XRT3 T2 T3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=58
XRT4 T3 T4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=58
XRT5 T4 T5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=58
XRT6 T5 T6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=58
XRT7 T6 TAP VSS sky130_fd_pr__res_xhigh_po_0p35 l=58

* MIDDLE, 7 UNITS
XRM1 TAP M1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=58
XRM2 M1 M2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=58
XRM3 M2 M3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=58
XRM4 M3 M4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=58
XRM5 M4 M5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=58
XRM6 M5 M6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=58
XRM7 M6 BOT VSS sky130_fd_pr__res_xhigh_po_0p35 l=58

* SWITCHED BOTTOM, 2 UNITS
XRB1 BOT B1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=58
XRB2 B1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=58
XMSW BOT PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends wendra_pgdiv
