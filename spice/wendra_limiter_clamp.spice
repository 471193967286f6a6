* limiter clamp

.subckt wendra_limiter_clamp VOUT GATE VSS
XMC VOUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 300 uA at 1.95 V ss_cold, gate small for XCF
.ends wendra_limiter_clamp
