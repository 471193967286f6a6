* shunt capacitance across the RF nodes

.subckt wendra_match RFP RFN VSS
* Over half of the node sits in gate oxide, whose spread runs against the MIM's at the locked corners
* (thinner oxide at ff with cap low, thicker at ss with cap high) and is about a third of it at the pairings.

* FIXED MIM
* 5.4 x 5.4 um, about 65 fF: tops the pair, the drawn macro, the off modulator and the pads up to the
* node that the coil resonates
XCM RFP RFN sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4

* DIFFERENTIAL MOS CAPACITANCE
* Gate on one RF node, source and drain on the other. The native threshold sits near zero, so at least one
* of the pair is inverted over the whole cycle and the capacitance barely moves with the drive, where an lvt
* pair was depleted at low drive and cut the dynamic range at tt from 6.2 to 3.2.
* A capacitance from each pin to VSS instead cost 6 points of PCE, because the rectifier's switches recharge it every cycle.
* 60/0.5 in twelve 5 um fingers: the shortest native L, and a 3.3 V oxide for the full differential swing
XNA RFN RFP RFN VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=12 ad=9.9 as=11.35 pd=3.96 ps=14.5
XNB RFP RFN RFP VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=12 ad=9.9 as=11.35 pd=3.96 ps=14.5
.ends wendra_match
