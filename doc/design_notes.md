# Design notes

Failures met while designing, each with its cause and fix.

## Rectifier and match

- **First rectifier gave 0.06 V at -10 dBm.** The first cut (8/0.15 NMOS, 16/0.35 PMOS, CM of 8 x 8 um) with a 350 nH coil resonated near 600 MHz. An AC run at the operating point showed only 0.2 pF across the RF nodes, of which the rectifier's own devices carry about 20 fF. Devices large enough to carry the plan's share would need widths near 100 um. We grew CM to 12 x 12 um (0.3 pF) and set the coil to 335 nH by sweeping it at -10 dBm, where VOUT peaks at 1.24 V.
- **CM carries most of the node capacitance.** With CM near three quarters of the 0.38 pF node, the 11.5% spread of cap_mim_m3_1 moves the node by about 8% between cap corners, which costs about 13 points of match efficiency. At -10 dBm into 50 kOhm the function bench reads 1.01 V at ss_cold and 1.03 V at ff_hot against 1.23 V at tt (runs of `signoff sim signoff/wendra.toml function` at each corner). The static CM trim of the plan's power chain section stays the next step for the corners.
- **PCE falls from 68% at -16 dBm to 22% at 0 dBm without the limiter holding VOUT.** The NMOS pair is still conventionally cross-coupled and conducts backwards once the swing exceeds VOUT, and RFB burns a²/(2 RFB) with a growing gate swing. The self-biased PMOS still leaves the rectifier 1.74 times the peer's PCE at 6 dB above the peer's peak at 50 kOhm (ratio bench, tt).

## Benches

- **wrdata refused to write ("Option 'singlescale' not possible").** The sweep loops reused the name `pav` for the loop's scalar and for the column vector. `let` then wrote into the vector of an older plot, so the columns had different lengths. The loop scalar is now called `level`.
- **Concurrent `signoff sim` runs of one bench collide** on their output folder. Runs at other corners go one after another, or with `--out`.
