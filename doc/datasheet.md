# WENDRA datasheet

WENDRA is a 433 MHz RF-to-DC converter hard macro on SKY130 for batteryless wearable and implant sensors. A balanced 50 Ohm antenna drives the macro's two RF pins through an outside series coil. On chip, a MIM shunt (CM) and an antiparallel pair of native NMOS capacitors across the pins complete the L-C match, a one-stage self-biased cross-coupled rectifier charges the storage capacitor on VOUT, a shunt limiter keeps VOUT under 1.95 V, and a power-good monitor asserts PG once VOUT passes 0.9 V. The PMOS gates of the rectifier are AC-coupled from the opposite RF pin through 0.9 pF and DC-biased from VOUT through 128 kOhm, which keeps the reverse gate drive to half the RF swing. The rectifier core is drawn (57.3 x 28.1 um), and every figure of the whole macro below simulates its capacitance extraction with the other blocks as schematics.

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
```

## Ports

| Port | Direction | Function |
|---|---|---|
| RFP, RFN | analog in | balanced RF input, each pin through half of the outside coil to the antenna |
| VOUT | supply out | rectified rail, 1.0 to 1.8 V in use; takes the storage capacitor and the load |
| VREF | analog in | 0.45 V reference of the power-good monitor, from the chip |
| PG | digital out | power good, asserted at VOUT above 0.9 V and released below 0.8 V, swings to VOUT |
| VSS | ground | ground of every block |

The match is not trimmed, so the macro has no trim ports and no code is found at test. The node capacitance is a fixed MIM of 7.5 x 7.5 um and a pair of nfet_03v3_nvt of 60/0.5, whose oxide spread runs against the MIM's at the locked corners.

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
| VREF | 0.45 V, present before VOUT passes 0.85 V or rising within 5 us of it |

Available power is the source's available power. PCE is the load's power over the power into the two RF pins, so it leaves out the match loss, which the match efficiency (pin power over available power) gives apart.

## Electrical characteristics

The corners are tt (27 C), ss_cold (ss, 0 C, resistors and capacitors high) and ff_hot (ff, 70 C, resistors and capacitors low). Min and max are over the three corners. The source column says whether a figure comes from the model, from transistors with the drawn core extracted ("extracted core"), or from block schematics. Figures of the whole macro and of the model are from the CI run of commit 72fe8a1, the first with the native pair in the match. The 100 kOhm figures and the curves are from `make curves` at commit ae09cc9, with the MIM-only match, and have not been rerun with the native pair (doc/datasheet/runs.md).

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Sensitivity | available power for VOUT = 1 V, 50 kOhm | | -12.01 | -11.02 | dBm | extracted core |
| Output voltage | -10 dBm, 50 kOhm, 100 pF | 1.094 | 1.227 | | V | extracted core |
| PCE | -10 dBm, 50 kOhm | 39.6 | 52.4 | 60.6 | % | extracted core |
| Match efficiency | -10 dBm, 50 kOhm | 52.6 | 56.9 | 59.7 | % | extracted core |
| Peak PCE | 50 kOhm | 62.2 | 66.8 | 66.8 | % | extracted core |
| Peak PCE, mismatch | 50 kOhm, tt, 8 seeds | 66.4 | | 67.0 | % | extracted core |
| Peak PCE | 100 kOhm, before the native pair (commit ae09cc9) | 56.6 | 61.5 | 61.5 | % | extracted core |
| Available power of peak PCE | 50 kOhm | -17 | -16 | -15 | dBm | extracted core |
| Dynamic range | PCE at least 0.8 of peak, 50 kOhm, limiter disconnected | 4.59 | 6.56 | 14.4 | | model |
| Model against transistors | PCE at -10 dBm, 50 kOhm | 0.07 | 0.46 | 1.45 | points | model and extracted core |
| Ripple on VOUT | -10 dBm, 50 kOhm, 100 pF, peak to peak | 0.31 | 0.45 | 0.61 | mV | model |
| Ripple on VOUT | as above | 0.43 | 0.49 | 0.65 | mV | extracted core |
| Highest VOUT | 0 dBm, 100 kOhm, 100 pF, from zero | 1.674 | 1.737 | 1.785 | V | extracted core |
| Start-up | PG high from zero, -10 dBm, 50 kOhm, 20 pF | 0.514 | 0.514 | 0.541 | us | extracted core |
| Idle current | limiter and monitor at 1.2 V, no RF | | 0.837 | | uA | schematic |
| Limiter knee | VOUT where the limiter takes 0.9 uA | 1.261 | 1.370 | 1.450 | V | schematic |
| Limiter current | VOUT = 1.95 V | 916 | 1136 | 1285 | uA | schematic |
| PG rising threshold | | 0.8993 | 0.8993 | 0.9004 | V | schematic |
| PG rising threshold, mismatch | tt, 8 seeds | 0.8911 | | 0.9080 | V | schematic |
| PG hysteresis | | 0.1000 | 0.1014 | 0.1031 | V | schematic |
| Limiter loop phase margin | clamping, 20 and 100 pF | 89.5 | | 94.4 | deg | schematic |
| Load step settling | 100 to 50 kOhm and back while clamping at 0 dBm, 20 pF, to 1 mV | 14.3 | | 27.3 | ns | extracted core |

The sensitivity row of the specification is met at every corner with 1.0 dB to spare at ff_hot, and at the cap-corner pairings with 0.49 dB at ff, 70 C, cap high. The dynamic range meets its limit of 4 at ff_hot with 0.59 to spare.

## Curves

The curves name their runs in datasheet/runs.md. They were drawn at commit ae09cc9, with the MIM-only match, and have not been redrawn with the native pair. PCE and VOUT against available power at 50 and 100 kOhm, transistors as points and the model as lines:

![PCE and VOUT](datasheet/pce.png)

Start-up of VOUT and PG from zero at -10 dBm into 50 kOhm on 20 pF:

![start-up](datasheet/startup.png)

The limiter's current against VOUT, from the model's block runs:

![limiter](datasheet/limiter.png)

The model over the whole sweep (-25 to +5 dBm, 30 to 300 kOhm, limiter connected) is in sweep/, with its PCE and VOUT plots and the power at which the limiter starts to clamp. The drawn core:

![core layout](wendra_rect_layout.png)

The match efficiency against trim code is not given, because the match is not trimmed.

## Absolute maximum ratings

The PMOS of the rectifier see the largest gate-to-drain voltage. The native pair of the match sees the differential swing, the gate-to-drain voltage of the NMOS, on its 3.3 V oxide. The table gives the highest available power at which every device of the rectifier and the limiter stays within 1.95 V (rated_pav_dbm of the pce bench, interpolated between its 2 dB steps). The 50 kOhm row is from the CI run of 72fe8a1, and the 100 kOhm row from `make curves` at commit ae09cc9, before the native pair.

| Load | tt | ss_cold | ff_hot |
|---|---|---|---|
| 50 kOhm | -10.66 dBm | -10.80 dBm | -9.51 dBm |
| 100 kOhm | -11.71 dBm | -9.59 dBm | -9.69 dBm |

Into 50 kOhm these ratings lie only 1.2 to 1.5 dB above the sensitivity of each corner, and at tt below -10 dBm, so the rectifier's PMOS pass 1.95 V gate to drain in normal use (up to 3.13 V at 0 dBm into 100 kOhm at ss_cold). The NMOS (and with them the pair's oxide, rated for 3.3 V) cross 1.95 V gate to drain between -4.4 and -3.1 dBm, and the limiter's clamp stays within it up to 0 dBm, the top of the pce bench.

## Known limitations

- The PMOS gate-to-drain voltage exceeds the 1.8 V oxide's 1.95 V rating above the powers in the table above. It follows from coupling the full swing of the opposite pin onto each gate, which is what the self-biased rectifier does.
- The limiter's knee moves from 1.45 V at ss_cold to 1.26 V at ff_hot. At ff_hot the limiter takes 0.9 uA at 1.26 V, so the top of the 1.0 to 1.8 V rail is not reached with a 100 kOhm load there without a few percent of its current going to the limiter.
- With VREF stuck part-way (0.3 V) PG asserts at 0.61 to 0.69 V of VOUT, and below 0.3 V of VOUT PG can float up to 0.16 V at ff_hot. PG is held low only with VREF at 0, at 0.45 V, or rising within 5 us.
- At fs, 0 C with low resistance PG pulses high with VREF at 0 while VOUT climbs, and drops near 1.76 V on a slow ramp to 1.95 V; at fs, 70 C it pulses high at 0.61 to 0.64 V with VREF at 0.
- The limiter and the monitor take up to 1.61 uA at 1.0 V at 70 C (sf and ff with low resistance), over the 1.5 uA that the specification allows at 1.2 V at tt.
