# Design notes

Failures met while designing, each with its cause and fix.

## Rectifier and match

- **First rectifier gave 0.06 V at -10 dBm.** The first cut (8/0.15 NMOS, 16/0.35 PMOS, CM of 8 x 8 um) with a 350 nH coil resonated near 600 MHz. An AC run at the operating point showed only 0.2 pF across the RF nodes, of which the rectifier's own devices carry about 20 fF. Devices large enough to carry the plan's share would need widths near 100 um. We grew CM to 12 x 12 um (0.3 pF) and set the coil to 335 nH by sweeping it at -10 dBm, where VOUT peaks at 1.24 V.
- **CM carries most of the node capacitance.** With CM near three quarters of the 0.38 pF node, the 11.5% spread of cap_mim_m3_1 moves the node by about 8% between cap corners, which costs about 13 points of match efficiency. At -10 dBm into 50 kOhm the function bench of the CI run named in the README reads 1.002 V at ss_cold (match 33%) and 1.017 V at ff_hot (match 47%) against 1.219 V at tt (match 55%). The static CM trim of the plan's power chain section stays the next step for the corners.
- **PCE falls from 68% at -16 dBm to 22% at 0 dBm without the limiter holding VOUT** (pce bench at tt with `signoff sim`, before the limiter was added). The NMOS pair is still conventionally cross-coupled and conducts backwards once the swing exceeds VOUT, and RFB burns a²/(2 RFB) with a growing gate swing. The self-biased PMOS still leaves the rectifier 1.74 times the peer's PCE at 6 dB above the peer's peak at 50 kOhm (ratio bench, tt, same run).

## Limiter

- **The stack drew 1 to 2 uA at 1.2 V at tt** whenever it also clamped 300 uA at 1.95 V at ss_cold with a bottom resistor of 100 to 160 kOhm. The stack current at the knee is the clamp's gate voltage over R, about 5 uA, and between the two points VOUT must rise by the whole gate voltage. We raised the bottom resistor to 2.4 MOhm and put the diodes in weak inversion (20/8) for the sharpest turn-on. The loop stays above 90 deg of phase margin because a speed-up capacitor now carries the gate at high frequency.
- **A start from zero at 0 dBm overshot to 2.05 V on 100 pF and 2.16 V on 20 pF at ss_cold** in the limiter's first 2.4 MOhm version, because the gate behind 2.4 MOhm and the clamp's gate capacitance was slow. A 0.2 pF MIM from VOUT to the gate removed it. A reconstruction of the changed plan without the capacitor peaked at 1.93 V, so the margin it buys is smaller than this first run showed.
- **The limiter draws 12.7 uA at 1.4 V at ff_hot** (18 uA at ff, 70 C, high resistance) against a working target of 1.4 uA. Two diodes and the clamp each move 0.1 to 0.15 V from ss_cold to ff_hot, and 1.4 uA to 300 uA spans more again, so the knee spreads by 0.35 V. No sizing of this structure met both ends. The loss at the VOUT of peak PCE is small (0.16 uA at 1.0 V at ff_hot), but the top of the 1.0 to 1.8 V rail is not reached at ff_hot. This stays open (design review row F3).
- **The knee still spread by 0.35 V from ss_cold to ff_hot** (1.543 V and 1.195 V, limiter bench) because the two weak-inversion diodes drift by 2.2 mV/K together. A sizing sweep of about 500 stacks (one or two diodes, lvt or standard threshold, W from 0.42 to 20 um, L up to 160 um, 0.6 to 4.8 MOhm) showed the clamp gate at the knee moving 113 mV between those corners in every variant, and no pair below 0.30 V of spread. The stack is now one nfet_01v8 diode of 2/120 (six 2/20 segments in series, the longest L that the kit models) on the same 2.4 MOhm. It runs in strong inversion at the knee and drifts by 0.7 mV/K. The knee reads 1.370, 1.450 and 1.261 V at tt, ss_cold and ff_hot (spread 0.189 V), the current at 1.95 V is at least 556 uA (ss, 0 C, low resistance), the 0 dBm peak on 100 pF at most 1.808 V, the phase margin at least 89.5 deg, and the idle current 0.837 uA at tt (`signoff sim` runs of the limiter, clamp, loop and idle benches in a clean copy, 2026-12-24). A diode biased right at its zero-temperature-coefficient current would drop about 1.5 V, so this one sits above that point. The knee at ff_hot is still 1.26 V, so the top of the rail at ff_hot stays open (F3).
- **The old stack clamped only 236 uA at 1.95 V at fs, 0 C, low resistance**, where the nfet threshold sits 27 mV above tt. The single diode gives 470 uA there, and 1.775 V peak at 0 dBm into 100 kOhm. The corner is now a row of signoff/crossings.toml.
- **The loop bench could not find the limiter's two halves**, because signoff supplies only listed cells that a deck instantiates. The deck includes the limiter's file itself.

## Power-good monitor

- **A tail-pair comparator read 0.912 V rising and 0.787 V falling at 5 mV/us**, because its mirror pole lagged the TAP ramp. It became a pseudo-differential pair with sources on VSS.
- **A delay-only release after VREF let PG blip at ff_hot.** The mirror lags a VREF step for about 1 us while the timer ran out in 60 ns. PG is now armed only once the comparator has reported TAP below VREF with VREF present. At start-up this happens long before VOUT reaches 0.9 V, so start-up is not delayed.
- **PG latched high with a 2 us VREF rise at ff_hot**, because the slow arming leg (for a VREF that arrives while VOUT is already above 0.9 V) armed in 0.9 us. It is now 1/48 of the mirror into 0.4 pF, and VREF must rise from 0 to 0.45 V within 5 us.
- **PG rose at 0.83 to 0.85 V during a fast start at ss_cold**, because the mirror gate needed about 1.5 us to follow the rail. The loads went down to 4/4 with a 50 fF MIM on the mirror gate, so the error now makes PG late rather than early, and the input pair shrank to 2/3 so it loads TAP less.
- **Thresholds moved by 13 mV at ff_hot** because the reference watch PMOS leaked off TAP at L = 0.5 um. Its L is now 1 um and it is the smallest device, which also stopped a 14 mV kick into TAP from VREF ramps.
- **PG reached 0.55 V at ff_hot with VREF at 0 and VOUT at 0.4 to 0.55 V**, because the watch node swings only to VOUT/2. A full-swing inverter (REFLOST) now resets the arming node.
- **rise_v moved with the time step (0.897 to 0.900 V)** because PG's switching current dipped the bench's rail through its 1 kOhm. The bench rail carries 100 pF.

## Benches

- **wrdata refused to write ("Option 'singlescale' not possible").** The sweep loops reused the name `pav` for the loop's scalar and for the column vector. `let` then wrote into the vector of an older plot, so the columns had different lengths. The loop scalar is now called `level`.
- **The whole macro's RF transient cost 32 s per microsecond**, 20 s of it in the sixteen res_xhigh_po units of the divider, which ngspice evaluates as nonlinear elements. Each divider segment is now one resistor of the same total length (rise_v and hyst_v unchanged to 0.1 mV at tt), and the RF benches step at 40 ps instead of 20 ps (PCE unchanged to 0.01 points and VOUT to 2 mV at -10 dBm). A 1,000-cycle transient of the macro now costs about 18 s of one core.
- **Concurrent `signoff sim` runs of one bench collide** on their output folder. Runs at other corners go one after another, or with `--out`.
