* self-biased cross-coupled rectifier

.subckt wendra_rect RFP RFN VOUT VSS

* NMOS PAIR
XMN1 RFP RFN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=0.87 as=1.16 pd=8.32 ps=11.16
XMN2 RFN RFP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=0.87 as=1.16 pd=8.32 ps=11.16

* PMOS PAIR
XMP1 RFP GP1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=1.74 as=2.32 pd=9.16 ps=12.74
XMP2 RFN GP2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=1.74 as=2.32 pd=9.16 ps=12.74

* GATE COUPLING
XCP3 RFN GP1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCP4 RFP GP2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* GATE BIAS
XRFB1 GP1 VOUT VSS sky130_fd_pr__res_high_po_0p35 l=110
XRFB2 GP2 VOUT VSS sky130_fd_pr__res_high_po_0p35 l=110

* WIRE ESTIMATES
CWP RFP VSS 10f
CWN RFN VSS 10f
CWG1 GP1 VSS 3f
CWG2 GP2 VSS 3f
.ends wendra_rect
