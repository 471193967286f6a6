* balanced antenna, coil, pads, storage and load

.subckt wendra_antenna CP CN VSS pav_dbm=-10 lcoil=350n
.param omega={2*3.14159265358979*433e6}
.param vpeak={sqrt(8*50*1e-3*pow(10, pav_dbm/10))}
VSP SP MID sin(0 {vpeak/2} 433meg)
VSN MID SN sin(0 {vpeak/2} 433meg)
RMID MID VSS 1g
RSP SP AP 25
RSN SN AN 25
LCP AP BP {lcoil/2}
RCP BP CP {omega*lcoil/60}
LCN AN BN {lcoil/2}
RCN BN CN {omega*lcoil/60}
.ends wendra_antenna

.subckt wendra_pads RFP RFN VSS
CPADP RFP VSS 100f
CPADN RFN VSS 100f
.ends wendra_pads
