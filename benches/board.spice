* balanced antenna, coil, pads, storage and load

* ANTENNA AND COIL
* The antenna floats: a balanced port has no DC path to the chip's ground, so its
* midpoint sees VSS only through 1 GOhm for the operating point.
.subckt wendra_antenna CP CN VSS pav_dbm=-10 lcoil=335n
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

* PADS AND ROUTE
.subckt wendra_pads RFP RFN VSS
CPADP RFP VSS 100f
CPADN RFN VSS 100f
.ends wendra_pads

* STORAGE AND LOAD
.subckt wendra_load VOUT VSS cstore=100p rload=50k
CSTORE VOUT VSS {cstore}
RLOAD VOUT VSS {rload}
.ends wendra_load
