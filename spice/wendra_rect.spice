* self-biased cross-coupled rectifier

.subckt wendra_rect RFP RFN VOUT VSS
* Each transistor is drawn as two halves of source, drain, source, with the junction areas below.

* NMOS PAIR
* 12/0.15 in four 3 um fingers: lowest on-resistance before its capacitance detunes the match
XMN1 RFP RFN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.98 as=3.72 pd=13.32 ps=26.48
XMN2 RFN RFP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.98 as=3.72 pd=13.32 ps=26.48

* PMOS PAIR
* 24/0.38 in four 6 um fingers: twice the NMOS width for the weaker pfet_01v8_lvt. L is 0.03 um over its shortest
* so the higher threshold holds off the reverse current at the crossover, where both gates sit below VOUT.
XMP1 RFP GP1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=24 l=0.38 nf=4 ad=3.48 as=6.96 pd=25.16 ps=50.32
XMP2 RFN GP2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=24 l=0.38 nf=4 ad=3.48 as=6.96 pd=25.16 ps=50.32

* GATE COUPLING
* 21 x 21 um, 0.9 pF: ten times the PMOS gate capacitance, so the gate sees nearly the whole swing
* top plate (first terminal) on the gate, so the bottom plate's substrate capacitance loads the RF node
XCP3 GP1 RFN sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCP4 GP2 RFP sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* GATE BIAS
* 128 kOhm: the gate swing burns a^2/(2 R) here, so R sits at the top of the range; R CP = 0.12 us
XRFB1 GP1 VOUT VSS sky130_fd_pr__res_high_po_0p35 l=128
XRFB2 GP2 VOUT VSS sky130_fd_pr__res_high_po_0p35 l=128
.ends wendra_rect
