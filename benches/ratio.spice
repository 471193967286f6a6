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

* LEVELS
* Both rectifiers run in one transient at each level, which is settled for 1 us on 3 pF and
* then run for 1 us and 600 cycles on 100 pF, of which the last 200 are read. The self-biased
* rectifier relaxes from the 3 pF preset with a time constant of about 0.5 us at 0 dBm, which
* left 21 mV of creep across the window when the record began 0.92 us in.
* The levels are whole dBm, in three steps. The first climbs to the peer's peak from -16 dBm,
* running the missing 1 dB neighbour of the best level, the upper one first, until the best
* has both. The second runs the levels either side of 6 dB above the vertex through the peer's
* best level and its neighbours. The third climbs to the own rectifier's peak as the first
* did. The PCE estimates count the storage capacitor's energy as the post does, so the deck
* and the post pick the same best levels. Each level is preset from the level run before it,
* scaled as the square root of the power, since the second search jumps about 6 dB. Every
* vector that lives across levels is made before the first transient, because a vector made
* later belongs to that transient's plot and is gone after the next.
let lowest = -25
let done = vector(27)*0
let peerpce = vector(27)*0
let best = -99
let bestpce = 0
let ownbest = -99
let ownbestpce = 0
let search = 1
let level = -16
let previous = -16
let first = 0
let last = 0
let target = 0
let bend = 0
let y0 = 0
let y1 = 0
let y2 = 0
let scale = 1
let keepsb = 0.2
let keepfx = 0.2
let presetsb = 0.2
let presetfx = 0.2
let planned = 0
let written = 0
let retries = 0
let step = 0
while step < 25
  if step > 0
    if search = 1
      let level = best + 1
      if done[level - lowest] > 0
        let level = best - 1
      end
      if done[level - lowest] > 0
        let y0 = peerpce[best - 1 - lowest]
        let y1 = peerpce[best - lowest]
        let y2 = peerpce[best + 1 - lowest]
        let bend = y0 - 2*y1 + y2
        let target = best + 6
        if bend < 0
          let target = best + 6 + 0.5*(y0 - y2)/bend
        end
* Either side of the target by a tenth of a dB, so that the post's own vertex is bracketed too.
        let first = floor(target - 0.1)
        let last = ceil(target + 0.1)
        if last gt 1
          let last = 1
        end
        let search = 2
      end
    end
    if search = 2
      let level = first
      while level <= last
        if done[level - lowest] = 0
          break
        end
        let level = level + 1
      end
      if level > last
        let search = 3
      end
    end
    if search = 3
      let level = ownbest + 1
      if done[level - lowest] > 0
        let level = ownbest - 1
      end
      if done[level - lowest] > 0
        break
      end
    end
* A search that leaves its range stops there, and the post fails on the missing level.
    if level < -24
      break
    end
    if level gt 0
      break
    end
    let scale = exp((level - previous)*ln(10)/20)
    let presetsb = keepsb*scale
    let presetfx = keepfx*scale
    alterparam preset_sb = $&presetsb
    alterparam preset_fx = $&presetfx
  end
  let planned = planned + 1
  alterparam pav_dbm = $&level

* A run that stops short of its end is repeated once with a 10 ps step, and a level whose runs
* both stop short is not written, which fails the post. The search cannot go on from it.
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
    break
  end
  meas tran settle_sb avg v(VOUTS) from=0.77u to=1u
  meas tran settle_fx avg v(VOUTF) from=0.77u to=1u
  alterparam preset_sb = $&settle_sb
  alterparam preset_fx = $&settle_fx
  let keepsb = settle_sb
  let keepfx = settle_fx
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
    break
  end

  let pinst = v(RFPS)*i(VIPS) + v(RFNS)*i(VINS)
  let vsquare = v(VOUTS)*v(VOUTS)
  meas tran pin_sb avg pinst from=1.923806u to=2.3857u
  meas tran msquare_sb avg vsquare from=1.923806u to=2.3857u
  meas tran vfirst_sb find v(VOUTS) at=1.923806u
  meas tran vlast_sb find v(VOUTS) at=2.3857u
  let estimate_sb = (msquare_sb/rload + 50e-12*(vlast_sb*vlast_sb - vfirst_sb*vfirst_sb)/461.894e-9)/pin_sb
  let pinst = v(RFPF)*i(VIPF) + v(RFNF)*i(VINF)
  let vsquare = v(VOUTF)*v(VOUTF)
  meas tran pin_fx avg pinst from=1.923806u to=2.3857u
  meas tran msquare_fx avg vsquare from=1.923806u to=2.3857u
  meas tran vfirst_fx find v(VOUTF) at=1.923806u
  meas tran vlast_fx find v(VOUTF) at=2.3857u
  let estimate_fx = (msquare_fx/rload + 50e-12*(vlast_fx*vlast_fx - vfirst_fx*vfirst_fx)/461.894e-9)/pin_fx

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

  let done[level - lowest] = 1
  let peerpce[level - lowest] = estimate_fx
  if estimate_fx gt bestpce
    let bestpce = estimate_fx
    let best = level
  end
  if estimate_sb gt ownbestpce
    let ownbestpce = estimate_sb
    let ownbest = level
  end
  let previous = level
  let step = step + 1
end
echo "points_planned = $&planned" > ratio_plan
echo "points_written = $&written" >> ratio_plan
echo "retries = $&retries" >> ratio_plan
echo "record_stop = 2.3857e-6" >> ratio_plan

* CPU TIME
* The kernel's count for this ngspice process, for the ledger. ngspice would expand a dollar
* sign and take a redirection itself, so the process is found through /proc without either.
shell grep PPid /proc/self/status | cut -f2 | xargs -I N grep PPid /proc/N/status | cut -f2 | xargs -I N dd if=/proc/N/stat of=ngspice_stat status=none
.endc
.end
