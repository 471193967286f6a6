* self-biased cross-coupled rectifier

.subckt wendra_rect RFP RFN VOUT VSS

* NMOS PAIR
* 12/0.15 in four 3 um fingers: lowest on-resistance before its capacitance detunes the match
XMN1 RFP RFN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMN2 RFN RFP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* PMOS PAIR
* 24/0.35 in four 6 um fingers: twice the NMOS width for the weaker pfet_01v8_lvt at its shortest modelled L
XMP1 RFP GP1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMP2 RFN GP2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* GATE COUPLING
* 21 x 21 um, 0.9 pF: ten times the PMOS gate capacitance, so the gate sees nearly the whole swing
XCP3 RFN GP1 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCP4 RFP GP2 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* GATE BIAS
* 128 kOhm: the gate swing burns a^2/(2 R) here, so R sits at the top of the range; R CP = 0.12 us
XRFB1 GP1 VOUT VSS sky130_fd_pr__res_high_po_0p35 l=128
XRFB2 GP2 VOUT VSS sky130_fd_pr__res_high_po_0p35 l=128

* WIRE ESTIMATES
CWP RFP VSS 10f
CWN RFN VSS 10f
CWG1 GP1 VSS 4f
CWG2 GP2 VSS 4f
CWO VOUT VSS 5f
.ends wendra_rect
