WENDRA model: whole macro from zero at -10 dBm into 50 kOhm on 20 pF
.include benches/board.spice
.include spice/wendra.spice

.param pav_dbm=-10 rload=50k cstore=20p
.csparam pav_dbm={pav_dbm}
.csparam rload={rload}

XANT CP CN 0 wendra_antenna pav_dbm={pav_dbm}
XPAD CP CN 0 wendra_pads
XDUT CP CN VOUT VREF PG MOD 0 wendra
VMOD MOD 0 0
VREF VREF 0 {vref}
XLOAD VOUT 0 wendra_load cstore={cstore} rload={rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT)

* every node from zero but the bench reference, RF on at once; written only if the run reached its end
tran 40p 5u 0 40p uic
let reached = time[length(time)-1]
if abs(reached - 5e-6) < 1e-12
  let vout = v(VOUT)
  let pav = 0*time + pav_dbm
  let rl = 0*time + rload
  wrdata model_start.dat vout pav rl
else
  echo "start from zero stopped at $&reached s"
end
.endc
.end
