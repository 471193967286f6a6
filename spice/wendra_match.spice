* shunt capacitance across the RF nodes

.subckt wendra_match RFP RFN
* 12 x 12 um, 0.3 pF: tops the rectifier and pads up to the node capacitance that the coil resonates
XCM RFP RFN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends wendra_match
