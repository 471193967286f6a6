* shunt capacitance across the RF nodes

.subckt wendra_match RFP RFN
XCM RFP RFN sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; tops up the rectifier's own node capacitance
.ends wendra_match
