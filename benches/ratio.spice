WENDRA ratio: self-biased rectifier against its conventional peer, no limiter
.include benches/board.spice
.include spice/wendra_fx.spice

.param pav_dbm=-20 cstore=3p preset_sb=0.2 preset_fx=0.2
.csparam rload={rload}

* SELF-BIASED
XANTS CPS CNS 0 wendra_antenna pav_dbm={pav_dbm}
VIPS CPS RFPS 0
VINS CNS RFNS 0
XPADS RFPS RFNS 0 wendra_pads
XMATS RFPS RFNS 0 wendra_match
XSB RFPS RFNS VOUTS 0 wendra_rect
XLOADS VOUTS 0 wendra_load cstore={cstore} rload={rload}

* CONVENTIONAL PEER
XANTF CPF CNF 0 wendra_antenna pav_dbm={pav_dbm}
VIPF CPF RFPF 0
VINF CNF RFNF 0
XPADF RFPF RFNF 0 wendra_pads
XMATF RFPF RFNF 0 wendra_match
XFX RFPF RFNF VOUTF 0 wendra_fx
XLOADF VOUTF 0 wendra_load cstore={cstore} rload={rload}

.ic v(VOUTS)={preset_sb} v(VOUTF)={preset_fx}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(RFPS) v(RFNS) v(VOUTS) vips#branch vins#branch v(RFPF) v(RFNF) v(VOUTF) vipf#branch vinf#branch

* both rectifiers in one transient, -20 to 0 dBm a dB apart, each level settled for 1 us on
* 3 pF and then run for 1 us and 600 cycles on 100 pF, of which the last 200 are read. The
* self-biased rectifier relaxes from the 3 pF preset with a time constant of about 0.5 us at
* 0 dBm, which left 21 mV of creep across the window when the record began 0.92 us in.
* A run that stops short of its end is repeated once with a 10 ps step, and a level whose runs
* both stop short is not written, which fails the post.
let planned = 0
let written = 0
let retries = 0
let step = 0
while step < 21
  let level = -20 + step
  let planned = planned + 1
  alterparam pav_dbm = $&level
  alterparam cstore = 3p
  set tmax = 40p
  let attempt = 0
  while attempt < 2
    reset
    tran 40p 1u 0 $tmax
    if abs(time[length(time)-1] - 1e-6) < 1e-12
      break
    end
    let retries = retries + 1
    set tmax = 10p
    let attempt = attempt + 1
  end
  if attempt = 2
    let step = step + 1
    continue
  end
  meas tran settle_sb avg v(VOUTS) from=0.77u to=1u
  meas tran settle_fx avg v(VOUTF) from=0.77u to=1u
  alterparam preset_sb = $&settle_sb
  alterparam preset_fx = $&settle_fx
  alterparam cstore = 100p
  set tmax = 40p
  let attempt = 0
  while attempt < 2
    reset
    tran 40p 2.3857u 1.92u $tmax
    if abs(time[length(time)-1] - 2.3857e-6) < 1e-12
      break
    end
    let retries = retries + 1
    set tmax = 10p
    let attempt = attempt + 1
  end
  if attempt = 2
    let step = step + 1
    continue
  end
  let pav = 0*time + level
  let rl = 0*time + rload
  let cs = 0*time + 100e-12
  let vrfp = v(RFPS)
  let irfp = i(VIPS)
  let vrfn = v(RFNS)
  let irfn = i(VINS)
  let vout = v(VOUTS)
  wrdata sb_$&step vrfp irfp vrfn irfn vout pav rl cs
  let vrfp = v(RFPF)
  let irfp = i(VIPF)
  let vrfn = v(RFNF)
  let irfn = i(VINF)
  let vout = v(VOUTF)
  wrdata fx_$&step vrfp irfp vrfn irfn vout pav rl cs
  let written = written + 1
  let step = step + 1
end
echo "points_planned = $&planned" > ratio_plan
echo "points_written = $&written" >> ratio_plan
echo "retries = $&retries" >> ratio_plan
echo "record_stop = 2.3857e-6" >> ratio_plan
.endc
.end
