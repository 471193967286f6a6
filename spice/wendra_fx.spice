* conventional fully cross-coupled rectifier, the peer of wendra_rect

.subckt wendra_fx RFP RFN VOUT VSS

* NMOS PAIR
XMN1 RFP RFN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMN2 RFN RFP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* PMOS PAIR
* gates straight on the opposite node, sizes as in wendra_rect
XMP1 RFP RFN VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=24 l=0.38 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMP2 RFN RFP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=24 l=0.38 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* WIRE ESTIMATES
CWP RFP VSS 10f
CWN RFN VSS 10f
CWO VOUT VSS 5f
.ends wendra_fx
