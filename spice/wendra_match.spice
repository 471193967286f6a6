* shunt capacitance across the RF nodes

.subckt wendra_match RFP RFN
* 11.75 x 11.75 um, 0.28 pF: tops the extracted rectifier and pads up to the node that the coil resonates,
* centred between ss_cold and ff_hot at -10 dBm
XCM RFP RFN sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
.ends wendra_match
