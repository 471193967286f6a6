WENDRA model: rectifier core and on-chip shunt on a stiff balanced sine with VOUT held, a row of drive levels a run
.include benches/board.spice

.param vo=0.1

* DRIVE
* The drive amplitude is VOUT plus a staircase of excess levels: 0.6 us for the first,
* 0.3 us for each later one, which leaves the gate bias within 0.5% of a fresh 0.6 us run.
VEXCESS EXCESS 0 pwl(0u 0 0.6u 0 0.601u 0.05 0.9u 0.05 0.901u 0.1 1.2u 0.1 1.201u 0.15 1.5u 0.15
+ 1.501u 0.2 1.8u 0.2 1.801u 0.25 2.1u 0.25 2.101u 0.3 2.4u 0.3 2.401u 0.35 2.7u 0.35 2.701u 0.4
+ 3u 0.4 3.001u 0.5 3.3u 0.5 3.301u 0.6 3.6u 0.6 3.601u 0.8 3.9u 0.8 3.901u 1.1 4.2u 1.1 4.201u 1.5
+ 4.5u 1.5 4.501u 2 4.8u 2 4.801u 2.6 5.1u 2.6)
BSP SP MID v=0.5*(v(VOUT) + v(EXCESS))*sin(2*3.14159265358979*433e6*time)
BSN MID SN v=0.5*(v(VOUT) + v(EXCESS))*sin(2*3.14159265358979*433e6*time)
RMID MID 0 1g

* PINS
XPAD SP SN 0 wendra_pads
VIP SP RFP 0
VIN SN RFN 0
XDUT RFP RFN VOUT 0 wendra_rect
* The match's shunt is mostly MOS capacitance that follows the drive, so it runs with the core.
XMATCH RFP RFN 0 wendra_match
* The off modulator's switch junctions and bias resistors load the node with the drive, so it runs
* with the core in its harvest state, supplied from the held rail.
XMOD RFP RFN 0 VOUT 0 wendra_mod
VOUT VOUT 0 {vo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(RFP) v(RFN) v(EXCESS) vip#branch vin#branch vout#branch

* Each level is written as its last 1200 samples of 40 ps, a little over 20 cycles.
* A rail whose run stops short (a failed operating point leaves the previous plot current,
* "Timestep too small" a plot that ends early) is run once more with a 10 ps maximum step.
* reached is cleared before each run, so a run that leaves no time vector reads as one
* that reached zero, and the two-point time in const covers a run that leaves no plot.
compose rails values 0.005 0.01 0.02 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.75 0.9 1.2 1.5 1.8 2.1
let levels = 16
let stop = 5.1e-6
let time = vector(2)*0
let written = 0
let retries = 0
let reached = 0
let row = 0
while row < length(rails)
  let rail = rails[row]
  set railvalue = $&rail
  alterparam vo = $railvalue
  reset
  let reached = 0
  tran 40p 5.1u 0 40p
  let reached = time[length(time)-1]
  if abs(reached - stop) > 1e-12
    echo "rail $railvalue V stopped at $&reached s, run again at 10 ps"
    let retries = retries + 1
    reset
    let reached = 0
    tran 40p 5.1u 0 10p
    let reached = time[length(time)-1]
  end

  if abs(reached - stop) < 1e-12
    linearize v(RFP) v(RFN) v(EXCESS) i(VIP) i(VIN) i(VOUT)
    set source = $curplot
    let level = 0
    while level < levels
      let last = floor((0.6e-6 + 0.3e-6*level)/40e-12 + 0.5) - 1
      let first = last - 1199
      let index = row*levels + level
      set first = $&first
      set last = $&last
      set file = core_$&index
      setplot new
      let tw = {$source}.time[$first,$last]
      let vrfp = {$source}.v(RFP)[$first,$last]
      let vrfn = {$source}.v(RFN)[$first,$last]
      let irfp = {$source}.i(VIP)[$first,$last]
      let irfn = {$source}.i(VIN)[$first,$last]
      let iout = {$source}.i(VOUT)[$first,$last]
      let excess = {$source}.v(EXCESS)[$first,$last]
      let vout = 0*tw + $railvalue
      setscale tw
      wrdata $file vrfp vrfn irfp irfn iout excess vout
      setplot $source
      let level = level + 1
    end
    destroy all
    let written = written + 1
  else
    echo "rail $railvalue V stopped at $&reached s again"
    destroy all
  end
  let row = row + 1
end

* PLAN
let planned = length(rails)
echo "rails_planned = $&planned" > core_plan
echo "rails_written = $&written" >> core_plan
echo "retries = $&retries" >> core_plan
.endc
.end
