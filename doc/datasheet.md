# WENDRA datasheet

WENDRA is a 433 MHz RF-to-DC converter hard macro on SKY130 for batteryless wearable and implant sensors. A balanced 50 Ohm antenna drives the macro's two RF pins through an outside series coil. On chip, a MIM shunt (CM) and an antiparallel pair of native NMOS capacitors across the pins complete the L-C match, a one-stage self-biased cross-coupled rectifier charges the storage capacitor on VOUT, a shunt limiter keeps VOUT under 1.95 V, and a power-good monitor asserts PG once VOUT passes 0.9 V. The PMOS gates of the rectifier are AC-coupled from the opposite RF pin through 0.9 pF and DC-biased from VOUT through 128 kOhm, which keeps the reverse gate drive to half the RF swing. The macro is drawn in full (159.5 x 152.24 um, 24,282 um2) and delivered as a GDS and a LEF abstract, both built by `make layout`. Every figure of the whole macro below simulates the macro's flat capacitance extraction, and the block figures simulate the extraction of their leaves.

## Block diagram

```
 antenna, 50 Ohm balanced                  WENDRA macro
      +---[ coil, Q 30 ]---o RFP ---+--------------+---------------+
      |     (outside)               |              |  wendra_rect  |
    ( ~ )                      wendra_match        |  MN1 MN2      +--+------------------o VOUT
      |                    CM (MIM), XNA XNB (nvt) |  MP1 MP2      |  |
      +--------------------o RFN ---+--------------+  CP3 CP4      |  +-- wendra_limiter
                                                   |  RFB1 RFB2    |  |
                                                   +---------------+  +-- wendra_pgdiv --TAP--+
                                                                              ^ PGB           |
                                                             VREF o---- wendra_pgcomp --------+--o PG
  RFP, RFN --- wendra_mod: CMOD1/CMOD2 to XMS, channel from MODB via RMB1/RMB2 --- MOD (driver from VOUT)
```

## Ports

| Port | Direction | Function | Edge | Layer |
|---|---|---|---|---|
| RFP, RFN | analog in | balanced RF input, each pin through half of the outside coil to the antenna | south, at x = 74.75 and 84.75 um | met4, 0.4 um |
| VOUT | supply out | rectified rail, 1.0 to 1.8 V in use; takes the storage capacitor and the load | east, y = 23.02 to 131.54 um | met1, 2.5 um |
| VREF | analog in | 0.45 V reference of the power-good monitor, from the chip | north, at x = 116.15 um | met2, 0.3 um |
| PG | digital out | power good, asserted at VOUT above 0.9 V and released below 0.8 V on a slow fall of VOUT (Known limitations), swings to VOUT, valid (under a tenth of VOUT while low) once VOUT passes 0.19 V in a start-up with the RF switched on at once, and only from a higher VOUT on a slow rise | north, at x = 117.15 um | met2, 0.3 um |
| MOD | digital in | backscatter: high reflects, low (or open) harvests; logic levels of VOUT | north, at x = 115.15 um | met2, 0.3 um |
| VSS | ground | ground of every block | west, y = 20.0 to 114.54 um | met1, 2.5 um |

Positions are from the macro's lower-left corner, as in the LEF. The RF pins are the ends of two m4 straps on one axis through the match into the core. Route RFP and RFN to them as a short symmetric pair, because the match is a resonance with a loaded Q near 20, and any capacitance added at the pins detunes it.

The match is not trimmed, so the macro has no trim ports and no code is found at test. The node capacitance is a fixed MIM of 5.4 x 5.4 um, the off modulator and a pair of nfet_03v3_nvt of 60/0.5, whose oxide spread runs against the MIM's at the locked corners.

## Operating conditions

| Condition | Value |
|---|---|
| Frequency | 433 MHz |
| Source | 50 Ohm balanced, floating |
| Outside coil | 335 nH in series, split between the pins, Q 30 at 433 MHz |
| Pads and route | 100 fF from each RF pin to VSS |
| Load | 30 to 300 kOhm (specified at 50 and 100 kOhm) |
| Storage | 100 pF (20 pF for the start-up figure) |
| Output rail | 1.0 to 1.8 V |
| Temperature | 0 to 70 C |
| VREF | 0.45 V, present before VOUT starts to rise, or rising within 5 us while VOUT stays below the rising threshold |

Available power is the source's available power. PCE is the load's power over the power into the two RF pins, so it leaves out the match loss, which the match efficiency (pin power over available power) gives apart.

## Electrical characteristics

The corners are tt (27 C), ss_cold (ss, 0 C, resistors and capacitors high) and ff_hot (ff, 70 C, resistors and capacitors low). Min and max are over the three corners. The source column says whether a figure comes from the model, from transistors on the macro's flat extraction ("macro"), or from transistors on the extraction of the leaves that the bench instantiates ("leaves"). Every figure is with MOD low, but those of the modulator. Figures of the whole macro, the blocks and the model are from the CI run that the README's results table names (commit 53e053b). The 100 kOhm figures and the curves are from `make curves` (datasheet/runs.md).

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Sensitivity | available power for VOUT = 1 V, 50 kOhm | | -11.65 | -11.01 | dBm | macro |
| Output voltage | -10 dBm, 50 kOhm, 100 pF | 1.095 | 1.199 | | V | macro |
| PCE | -10 dBm, 50 kOhm | 39.8 | 49.9 | 54.0 | % | macro |
| Match efficiency | -10 dBm, 50 kOhm | 55.8 | 57.5 | 60.0 | % | macro |
| Peak PCE | 50 kOhm | 57.3 | 61.8 | 61.9 | % | macro |
| Peak PCE, mismatch | 50 kOhm, tt, 8 seeds | 61.5 | | 62.0 | % | macro |
| Available power of peak PCE | 50 kOhm | -17 | -16 | -15 | dBm | macro |
| Dynamic range | PCE at least 0.8 of peak, 50 kOhm, limiter disconnected | 4.65 | 6.21 | 13.1 | | model |
| Model against transistors | PCE at -10 dBm, 50 kOhm | 0.49 | 0.93 | 1.67 | points | model and macro |
| Ripple on VOUT | -10 dBm, 50 kOhm, 100 pF, peak to peak | 0.30 | 0.39 | 0.54 | mV | model |
| Ripple on VOUT | as above | 0.40 | 0.43 | 0.56 | mV | macro |
| Highest VOUT | 0 dBm, 100 kOhm, 100 pF, from zero | 1.676 | 1.737 | 1.786 | V | macro |
| Highest VOUT | 0 dBm, 100 kOhm, 20 pF, from zero | 1.676 | 1.737 | 1.786 | V | macro |
| Start-up | PG high from zero, -10 dBm, 50 kOhm, 20 pF | 0.571 | 0.595 | 0.595 | us | macro |
| PG while low at start-up | PG over VOUT, VOUT from 0.5 to 0.85 V | | 0.044 | 0.044 | | macro |
| PG valid from | VOUT above which PG stays under a tenth of VOUT at start-up | | 0.154 | 0.189 | V | macro |
| Idle current | limiter and monitor at 1.2 V, no RF | | 0.797 | | uA | leaves |
| Limiter knee | VOUT where the limiter takes 0.9 uA | 1.260 | 1.370 | 1.451 | V | leaves |
| Limiter current | VOUT = 1.95 V | 908 | 1133 | 1288 | uA | leaves |
| PG rising threshold | | 0.8984 | 0.9001 | 0.9025 | V | leaves |
| PG rising threshold, mismatch | tt, 8 seeds | 0.8913 | | 0.9118 | V | leaves |
| PG hysteresis | | 0.1018 | 0.1037 | 0.1077 | V | leaves |
| Limiter loop phase margin | clamping, 20 and 100 pF | 89.5 | | 94.6 | deg | leaves |
| Load step settling | 100 to 50 kOhm and back while clamping at 0 dBm, 20 pF, to 1 mV | 14.1 | | 25.5 | ns | macro |

The sensitivity row of the specification is met at every corner with 1.01 dB to spare at ff_hot, and at the cap-corner pairings with 0.72 dB at ss, 0 C, cap low, where the output at -10 dBm reads 1.136 V (1.074 V at ff, 70 C, cap high). The dynamic range meets its limit of 4 at ff_hot with 0.65 to spare. At fs, 70 C, resistors and caps low and at fs, 0 C, resistors and caps high it reads 3.48 and 3.39, under the limit (Known limitations).

At the cap pairings of the same run the model agrees with the transistors at -10 dBm into 50 kOhm within 1.32 points at ss, 0 C, low resistance, cap low and 1.27 points at ff, 70 C, resistors and caps high, and its dynamic range there is 8.93 and 4.45.

Swept upwards from 0 V and downwards from the clamp level (`make directions` at commit 7bdebe9, doc/directions, on the macro before the modulator), VOUT of the two directions agrees within 4.13 mV from -18 to 0 dBm at the three locked corners and the four cap pairings, so no second state of the match showed at these points. At -20 dBm the directions differ by 3.83 to 12.52 mV, because 600 cycles on 100 pF are short of the 5 us time constant of the load and both are still moving towards each other. The 12.52 mV at ff, 70 C, cap high is over the 10 mV that the match is held to, and it stands in signoff/pending. `make directions` was not run again with the modulator.

## Backscatter modulator

MOD high closes the switch XMS, which puts CMOD1 and CMOD2 (9 x 9 um each) in series across the RF pins, and the match detunes so that the wave reflected into the antenna changes. MOD low holds XMS off with its channel biased at VOUT, and a weak keeper holds an open MOD low. The driver works from VOUT, so MOD takes logic levels of VOUT. The chip is expected to drive MOD low while PG is low. Figures at -10 dBm into 50 kOhm on 100 pF, 0.5 us in each state from the settled level (modulator bench, leaves):

| Corner | abs(dGamma) | abs(Gamma) harvesting | abs(Gamma) reflecting | Capacitance step (fF) | Pin power harvesting (uW) | Pin power reflecting (uW) | Off modulator's share (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.667 | 0.223 | 0.744 | 72.0 | 57.12 | 14.92 | 3.42 |
| ss_cold | 0.626 | 0.174 | 0.767 | 82.3 | 55.33 | 16.59 | 3.53 |
| ff_hot | 0.580 | 0.278 | 0.674 | 62.0 | 59.56 | 24.66 | 3.03 |
| ss, 0 C, cap low | 0.687 | 0.439 | 0.531 | 61.6 | 48.39 | 36.77 | 4.23 |
| ff, 70 C, cap high | 0.548 | 0.312 | 0.860 | 82.1 | 55.56 | 5.54 | 2.62 |
| tt, cap high | 0.608 | 0.215 | 0.812 | 82.6 | 55.91 | 11.16 | 3.19 |
| tt, cap low | 0.668 | 0.346 | 0.606 | 62.0 | 53.97 | 29.09 | 3.79 |

The off modulator's share of the pin power rises towards the bottom of the range, to 8.1% at tt, 10.8% at ss_cold and 5.8% at ff_hot at -20 dBm, where the rail is 0.13 to 0.31 V and the switch's channel dips below its gate (`make harvest`, doc/harvest). It is included in every figure above, the dynamic range among them. XMS (nfet_g5v0d10v5, rated 5.5 V gate to source) sees at most 2.94 V at 0 dBm into 100 kOhm (clamp bench, ss_cold).

## Curves

The curves name their runs in datasheet/runs.md: `make curves` at commit f7fa83d on the drawn macro with the modulator, whose tree held uncommitted edits of this datasheet and the pending list (hence `-dirty` there), and the model from `make sweep`'s block runs of the same commit. PCE and VOUT against available power at 50 and 100 kOhm, transistors as points and the model as lines over the span of each load's points (the 100 kOhm sweeps start at -24 dBm, where their peak lies below the -18 dBm of the 50 kOhm sweeps):

![PCE and VOUT](datasheet/pce.png)

Start-up of VOUT and PG from zero at -10 dBm into 50 kOhm on 20 pF:

![start-up](datasheet/startup.png)

The limiter's current against VOUT, from the model's block runs:

![limiter](datasheet/limiter.png)

The model over the whole sweep (-25 to +5 dBm, 30 to 300 kOhm, limiter connected) is in sweep/, with its PCE and VOUT plots and the power at which the limiter starts to clamp.

The match efficiency against trim code is not given, because the match is not trimmed.

## Layout

The macro is 159.5 x 152.24 um. The RF pins enter on the south edge into the backscatter modulator, whose coupling MIMs and bias resistors are mirrored about the RF axis with the switch on it, then into the match and, on the same axis above it, the rectifier core, so that RFP and RFN see mirrored wiring. The limiter's halves run in a row above the core, with the VOUT rail that carries the clamp current to the east strap, and the divider and the comparator sit on top, with MOD, VREF and PG on the north edge. The macro's GDS and LEF come from `make layout` (build/layout/wendra.gds and wendra.lef). Every leaf and the top cell pass DRC in the kit's KLayout deck and in Magic, and LVS in netgen.

![macro layout](wendra_layout.png)

The rectifier core, drawn with both halves interdigitated about the RF axis:

![core layout](wendra_rect_layout.png)

| Cell | Size (um) | Area (um2) |
|---|---|---|
| wendra | 159.5 x 152.24 | 24,282 |
| wendra_mod | 33.0 x 39.5 | 1,304 |
| wendra_match | 24.0 x 15.04 | 361 |
| wendra_rect | 57.33 x 28.13 | 1,612 |
| wendra_limiter_sense | 142.5 x 24.0 | 3,420 |
| wendra_limiter_clamp | 11.0 x 24.0 | 264 |
| wendra_pgdiv | 34.4 x 38.2 | 1,314 |
| wendra_pgcomp | 109.2 x 19.0 | 2,075 |

## Absolute maximum ratings

The PMOS of the rectifier see the largest gate-to-drain voltage. The native pair of the match sees the differential swing, the gate-to-drain voltage of the NMOS, on its 3.3 V oxide. The table gives the highest available power at which every device of the rectifier and the limiter stays within 1.95 V (from the pce sweeps of `make curves` at commit f7fa83d, interpolated between their 1 dB steps, datasheet/runs.md).

| Load | tt | ss_cold | ff_hot |
|---|---|---|---|
| 50 kOhm | -10.36 dBm | -10.49 dBm | -9.52 dBm |
| 100 kOhm | -11.38 dBm | -11.61 dBm | -10.41 dBm |

Into 50 kOhm these ratings lie only 1.3 to 1.5 dB above the sensitivity of each corner, and at tt and ss_cold below -10 dBm, so the rectifier's PMOS pass 1.95 V gate to drain in normal use (up to 3.13 V at 0 dBm into 100 kOhm at ss_cold, clamp bench). The NMOS (and with them the pair's oxide, rated for 3.3 V) reach 2.12 to 2.23 V gate to drain at 0 dBm into 100 kOhm (clamp bench), and the limiter's clamp stays within 1.95 V. The modulator's switch XMS has a 5 V oxide and sees at most 2.94 V.

## Known limitations

- The PMOS gate-to-drain voltage exceeds the 1.8 V oxide's 1.95 V rating above the powers in the table above. It follows from coupling the full swing of the opposite pin onto each gate, which is what the self-biased rectifier does.
- The limiter's knee moves from 1.45 V at ss_cold to 1.26 V at ff_hot. The limiter takes 0.9 uA at 1.26 to 1.45 V over the corners, so at every corner the top of the 1.0 to 1.8 V rail is not reached with a 100 kOhm load without more than a few percent of its current going to the limiter.
- With VREF stuck part-way (0.3 V) PG asserts at 0.61 to 0.69 V of VOUT. On a slow rise of VOUT PG can stand above a tenth of VOUT below 0.6 V of VOUT, and with VREF at 0 it can follow VOUT there at fs, 70 C. Above 0.6 V of VOUT PG is held low only with VREF at 0, at 0.45 V, or rising within 5 us.
- A VREF that reaches 0.45 V only while VOUT rises through a start-up leaves PG low at ss_cold until the slow arm sets it, a fraction of a millisecond, so the start-up figure fails there.
- PG's release lags a fast fall of VOUT. When the RF is lost with 100 pF on 50 kOhm, PG is released well below 0.8 V at ss_cold, and with 20 pF of storage it can stay high until the RF returns.
- A VREF lost while PG is high is seen slowly: PG drops about 0.1 ms after VREF falls to 0 at tt and ss_cold, and 3.5 us at ff_hot (a scratch deck with VREF stepped from 0.45 V to 0 at VOUT = 1.2 V). No row covers this case.
- The limiter and the monitor take 1.535 uA at 1.0 V at sf, 70 C, low resistance, and 1.458 uA at ff, 70 C (idle bench on the drawn leaves), against the 1.5 uA that the specification allows at 1.2 V at tt. At 1.2 V both are higher.
- The model's dynamic range at 50 kOhm is 3.48 at fs, 70 C, resistors and caps low and 3.39 at fs, 0 C, resistors and caps high, under the specification's 4. A fast PMOS behind a slow NMOS conducts backwards at the top of the band, and the match gains efficiency across it.
- The reflect state keeps only 10 to 41% of the harvest state's pin power at ff_hot and at the cap-high pairings, because the capacitance step that holds abs(dGamma) at 0.5 at ff, 70 C, cap high detunes the match far at the corners where the node is already high. A long frame there can pull VOUT towards PG's falling threshold. The frame figure comes with the uplink encoder.
