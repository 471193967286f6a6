# WENDRA

WENDRA is a 433 MHz RF-to-DC converter hard macro on SKY130 for batteryless wearable and implant sensors. A balanced 50 Ohm antenna feeds an L-C match (an outside coil of Q 30 in series, and on chip a MIM shunt beside an antiparallel pair of native NMOS capacitors whose spread runs against the MIM's), a one-stage self-biased cross-coupled rectifier charges the storage capacitor, a shunt limiter keeps the rail below 1.95 V, a power-good monitor tells the load when the rail is usable, and a backscatter modulator, switched by the pin MOD, detunes the match so that the wave reflected into the antenna carries an uplink while the macro keeps harvesting. The rectifier's PMOS gates are AC-coupled from the opposite RF node and DC-biased from VOUT through 128 kOhm, so their reverse gate drive is half the swing rather than half the swing plus half the output. Every block is drawn by a short Magic script in layout/, and the top cell (layout/wendra.tcl) places the seven leaves into a hard macro of 159.5 x 152.24 um with its pins on the edges, from which `make layout` also writes a LEF abstract. Benches of the whole macro simulate the macro's flat capacitance extraction, with the top cell's wiring, and the block benches simulate the leaves' own extractions. A Python model gives PCE, VOUT and ripple over power and load from block runs of the core, the limiter and the monitor at each corner, and its full sweep is in doc/sweep. The engineering datasheet is [doc/datasheet.md](doc/datasheet.md).

![WENDRA layout](doc/wendra_layout.png)

The RF pins enter on the south edge into the backscatter modulator, then the match and, above it on the same axis, the rectifier core. The limiter's two halves run in a row above the core, and the divider and the comparator sit on top. Coordinates are from the macro's lower-left corner, as in the LEF.

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| RFP | south | met4 | x = 74.75, 0.4 wide |
| RFN | south | met4 | x = 84.75, 0.4 wide |
| VSS | west | met1 | y = 20.0 to 114.54, 2.5 wide |
| VOUT | east | met1 | y = 23.02 to 131.54, 2.5 wide |
| MOD | north | met2 | x = 115.15, 0.3 wide |
| VREF | north | met2 | x = 116.15, 0.3 wide |
| PG | north | met2 | x = 117.15, 0.3 wide |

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

## Results

The figures below come from the CI run of commit 53e053b (`bash .ci/run` in a fresh clone, with an empty HOME, on 8 cores, 2026-12-25), which took 65.0 minutes of wall time (3,902 s, all of it `make test`: 189 pytest cases passed and one listed miss failed as expected (xfail), then the four configurations side by side). wendra_leaves (DRC in the KLayout deck and Magic, LVS and extraction of the seven drawn leaves, a row on each, and the planted core slip caught by LVS) and wendra_macro (DRC, LVS, extraction and LEF of the top cell, the whole macro's row, and the planted pin-label slip caught by LVS) gave SIGNOFF PASS. wendra and crossings gave SIGNOFF OPEN. In wendra every row that has a bench is met, all three planted faults are caught, and the seven rows of the uplink encoder are open because their benches come with the encoder. In crossings every row is met but the model's dynamic range at the two fs corners (3.48 and 3.39 against 4), which stays open after three recorded attempts (doc/design_notes.md, Model). The open items are listed in signoff/pending below.

CI aims at 30 minutes. This run missed the aim by 35 minutes. Every row, verdict and further figure below equals that of the CI run of commit 6993725, the same design, which took 38.0 minutes (2,277 s) with 15,644 CPU-s. This run's ledger counts 26,970 CPU-s for the same 114 runs, 72% more, and the cores were busy for 86% of the wall time in both runs. The cause of the higher CPU cost was not traced. The longest model run took 1,718 CPU-s against 1,069, and the seven model runs took 34 to 53 minutes of wall time, close to the 60 minutes that the model bench allows (doc/design_notes.md, Benches). Against the run of 4e6477d (29.6 minutes, about 11,400 CPU-s), the pce, ratio and sense searches saved about 4,100 CPU-s, which the modulator's rows and fault and above all the two fs model runs took back in part. The ledger of this run (`make ledger`):

| Configuration | Runs | CPU-s | Longest run (CPU-s) |
|---|---|---|---|
| crossings | 26 | 11,247 | 1,708 |
| wendra | 64 | 14,327 | 1,718 |
| wendra_leaves | 21 | 886 | 173 |
| wendra_macro | 3 | 510 | 171 |
| all | 114 | 26,970 | 1,718 |

The benches that cost most, from the same ledger (`make ledger`, ngspice's own CPU time of each run, and for the model bench the CPU time of its ngspice children):

| Configuration | Bench | Runs | CPU-s | Longest run (CPU-s) |
|---|---|---|---|---|
| crossings | model | 4 | 6,526 | 1,708 |
| wendra | model | 3 | 5,092 | 1,718 |
| wendra | pce | 11 | 3,419 | 435 |
| crossings | sense | 4 | 2,506 | 664 |
| wendra | sense | 3 | 1,619 | 578 |
| wendra | clamp | 3 | 1,225 | 428 |
| crossings | startup | 4 | 887 | 245 |
| wendra | ratio | 2 | 793 | 436 |

Transistor figures are from ngspice with junction areas, on capacitance-only extractions. The Netlist column says what each row simulates. Benches of the whole macro (function, sense, pce, clamp, startup, step, and the model's comparison runs) instantiate wendra, with MOD held low, and simulate its flat extraction, which holds the top cell's wiring. The block benches (idle, pgood, loop, limiter, modulator, the model's block runs and the ratio bench) instantiate leaves and simulate the leaves' own extractions. The modulator bench runs the board, the match, the core and the modulator. The rows of wendra_leaves that run the function bench join the leaf extractions through the schematic of the top cell, since that configuration lists the leaves only. Corners are tt (27 C), ss_cold (ss, 0 C, high resistance, high capacitance) and ff_hot (ff, 70 C, low resistance, low capacitance), and mismatch runs use 8 fixed seeds at tt. The rows after the last locked one come from signoff/crossings.toml (corners named after their pairing, fs_cold_high being fs, 0 C, resistors and caps high), signoff/wendra_leaves.toml and signoff/wendra_macro.toml. The datasheet is [doc/datasheet.md](doc/datasheet.md).

The rows are copied from the run's build/signoff/NAME/spec/table.md for the four configurations, with the Netlist column added. All five planted faults were caught: the long divider segment (in the schematic and the layout) by pg_hysteresis, the gate coupling capacitors on the same-side RF node by the function row, the modulator's bias resistors returned to MOD instead of MODB by the modulator row, the MP2 gate stub on the GP1 track by LVS of wendra_rect, and the VREF pin label on the PG strap by LVS of the macro.

| Row | Limit | Worst | Where | Range | Status | Netlist |
|---|---|---|---|---|---|---|
| Model PCE against transistors at -10 dBm into 50 kOhm, in PCE points | at most 4 pts | 1.666 pts | ss_cold | 0.4898 to 1.666 pts | met | model from the leaves' extractions, against the macro's flat extraction |
| PCE over the peer's at 6 dB above the peer's peak-PCE power, rectifiers without limiter, schematic, typical | at least 1.3 | 2.002 | tt rload=50k | 2.002 to 2.307 | met | match and core extractions, schematic peer |
| Peak PCE at 50 kOhm on 100 pF, whole macro, extracted core | at least 40 % | 57.25 % | ss_cold | 57.25 to 61.88 % | met | macro, flat extraction |
| Peak PCE at 50 kOhm, whole macro, fixed-seed mismatch at typical | at least 40 % | 61.51 % | tt sample 6 | 61.51 to 62.01 % | met | macro, flat extraction |
| Available power for 1 V across 50 kOhm, whole macro, extracted core | at most -10 dBm | -11.01 dBm | ff_hot | -11.65 to -11.01 dBm | met | macro, flat extraction |
| Pmax/Pmin with PCE at least 0.8 of peak, 50 kOhm, limiter disconnected, model | at least 4 | 4.65 | ff_hot | 4.65 to 13.07 | met | model, from the leaves' extractions |
| Highest output at 0 dBm into 100 kOhm on 100 pF, from zero, transistors | at most 1.95 V | 1.786 V | ss_cold | 1.676 to 1.786 V | met | macro, flat extraction |
| Power-good high from zero at -10 dBm into 50 kOhm on 20 pF, transistors | at most 3 us | 0.5954 us | tt | 0.5705 to 0.5954 us | met | macro, flat extraction |
| Limiter plus monitor current at 1.2 V with no RF, transistors, typical | at most 1.5 uA | 0.7967 uA | tt | 0.7967 uA | met | leaves' extractions |
| Output at -10 dBm into 50 kOhm on 100 pF, whole macro, transistors, typical | at least 1 V | 1.199 V | tt | 1.199 V | met | macro, flat extraction |
| Output at -10 dBm into 50 kOhm on 100 pF, whole macro, transistors, every corner | at least 1 V | 1.095 V | ff_hot | 1.095 to 1.219 V | met | macro, flat extraction |
| Symbols decoded wrong from the reflected wave over one FM0 frame at -10 dBm into 50 kOhm on 100 pF, whole macro and encoder, typical | at most 0 |  |  |  | not measured | not built yet |
| Symbols decoded wrong from the reflected wave over one FM0 frame at -10 dBm into 50 kOhm on 100 pF, whole macro and encoder, every corner | at most 0 |  |  |  | not measured | not built yet |
| Power-good rising threshold on VOUT, untrimmed, transistors | at least 0.85, at most 0.95 V | 0.9025 V | ss_cold | 0.8984 to 0.9025 V | met | divider and comparator extractions |
| Power-good rising threshold, fixed-seed mismatch at typical | at least 0.85, at most 0.95 V | 0.9118 V | tt sample 8 | 0.8913 to 0.9118 V | met | divider and comparator extractions |
| Power-good hysteresis on VOUT, transistors | at least 0.07, at most 0.13 V | 0.1077 V | ss_cold | 0.1018 to 0.1077 V | met | divider and comparator extractions |
| Phase margin of the limiter's shunt loop while clamping, transistors | at least 45 deg | 89.5 deg | tt cstore=100p | 89.5 to 94.57 deg | met | limiter halves' extractions |
| Frames of the self-checking encoder bench that differ from its reference model | at most 0 |  |  |  | not measured | not built yet |
| Unknown output values of the encoder after reset, reset asserted at random points of a frame | at most 0 |  |  |  | not measured | not built yet |
| Worst setup slack of the routed encoder at the slow corner with a 5% derate | at least 0 ns |  |  |  | not measured | not built yet |
| Worst hold slack of the routed encoder at the fast corner with a 5% derate | at least 0 ns |  |  |  | not measured | not built yet |
| Routing, DRC and antenna violations of the routed encoder | at most 0 |  |  |  | not measured | not built yet |
| Available power for 1 V across 50 kOhm at typical | at most -13 dBm | -11.65 dBm | tt | -11.65 dBm | missed (stretch) | macro, flat extraction |
| Dynamic range at 50 kOhm on the model at typical | at least 6 | 6.212 | tt | 6.212 | met (stretch) | model, from the leaves' extractions |
| Change of the reflection coefficient at the antenna port between the two MOD states, -10 dBm into 50 kOhm, match, core and modulator extracted | at least 0.5 | 0.5799 | ff_hot | 0.5799 to 0.667 | met | leaves' extractions |
| Largest of \|VGS\|, \|VGD\| and \|VDS\| of the modulator's switch XMS at 0 dBm into 100 kOhm, within the rating of nfet_g5v0d10v5 (SkyWater PDK documentation, Device Details, 5.0V/10.5V NMOS FET: VGS 0 to 5.5 V, VDS 0 to 11.0 V) | at most 5.5 V | 2.937 V | ss_cold | 2.734 to 2.937 V | met | macro, flat extraction |
| PG over VOUT from zero at -10 dBm into 50 kOhm on 20 pF, largest while VOUT rises from 0.5 to 0.85 V | at most 0.1 | 0.04417 | ss_cold | 0.01111 to 0.04417 | met | macro, flat extraction |
| PG stays low while VOUT sits at 0.85 V and VREF rises after it within 5 us (1 = held low) | at least 1 | 1 | tt | 1 | met | divider and comparator extractions |
| PG stays high from its rise up to 1.95 V and back down to the falling threshold, slow ramp with VREF present (1 = held) | at least 1 | 1 | tt | 1 | met | divider and comparator extractions |
| PG never rises over a slow ramp of VOUT to 1.95 V and back with VREF at 0 (1 = held low), judged from 0.6 V of VOUT | at least 1 | 1 | tt | 1 | met | divider and comparator extractions |
| Settling of VOUT to 1 mV after a 100 to 50 kOhm load step while clamping at 0 dBm on 20 pF | at most 1000 ns | 25.51 ns | ff_hot | 14.52 to 25.51 ns | met | macro, flat extraction |
| Settling of VOUT to 1 mV after the load steps back from 50 to 100 kOhm while clamping | at most 1000 ns | 23.07 ns | ff_hot | 14.11 to 23.07 ns | met | macro, flat extraction |
| Limiter current at 1.0 V, above the VOUT of peak PCE, at most 5% of the 50 kOhm load current | at most 1 uA | 0.11887 uA | ff_hot | 0.11887 uA | met | limiter halves' extractions |
| Limiter current at 1.95 V, enough for the rectifier at 0 dBm into 100 kOhm | at least 300 uA | 908.27 uA | ss_cold | 908.27 to 1287.7 uA | met | limiter halves' extractions |
| Pmax/Pmin with PCE at least 0.8 of peak, 50 kOhm, limiter disconnected, model, fs | at least 4 | 3.392 | fs_cold_high | 3.392 to 3.48 | missed | model, from the leaves' extractions |
| Change of the reflection coefficient at the antenna port between the two MOD states, -10 dBm into 50 kOhm, cap corner against process | at least 0.5 | 0.548 | ff_hot_chigh | 0.548 to 0.6865 | met | leaves' extractions |
| Clamp current at 1.95 V, ss, 0 C, low resistance | at least 300 uA | 550 uA | ss_cold_rlow | 550 uA | met | limiter halves' extractions |
| Highest output at 0 dBm into 100 kOhm from zero, ss, 0 C, low resistance | at most 1.95 V | 1.837 V | ss_cold_rlow | 1.837 V | met | macro, flat extraction |
| Limiter current at 1.0 V, above the VOUT of peak PCE, within 5% of the 50 kOhm load current; ff, 70 C, high resistance | at most 1 uA | 0.11585 uA | ff_hot_rhigh | 0.11585 uA | met | limiter halves' extractions |
| Clamp current at 1.95 V, fs, 0 C, low resistance | at least 300 uA | 461.34 uA | fs_cold_rlow | 461.34 uA | met | limiter halves' extractions |
| Output at -10 dBm into 50 kOhm on 100 pF, cap corner against process | at least 1 V | 1.074 V | ff_hot_chigh | 1.074 to 1.192 V | met | macro, flat extraction |
| Available power for 1 V across 50 kOhm, cap corner against process | at most -10 dBm | -10.72 dBm | ss_cold_clow | -11.82 to -10.72 dBm | met | macro, flat extraction |
| Power-good high from zero at -10 dBm into 50 kOhm on 20 pF, cap corner against process | at most 3 us | 0.6751 us | ff_hot_chigh | 0.606 to 0.6751 us | met | macro, flat extraction |
| PG over VOUT from zero at -10 dBm into 50 kOhm on 20 pF, largest while VOUT rises from 0.5 to 0.85 V, cap corner against process | at most 0.1 | 0.05461 | ss_cold_clow | 0.01183 to 0.05461 | met | macro, flat extraction |
| PG stays low while VREF rises late, fs, 0 C, low resistance | at least 1 | 1 | fs_cold_rlow | 1 | met | divider and comparator extractions |
| PG held from its rise to 1.95 V and back, fs, 0 C, low resistance | at least 1 | 1 | fs_cold_rlow | 1 | met | divider and comparator extractions |
| PG never rises with VREF at 0 over a slow ramp, fs, 70 C, low resistance, judged from 0.6 V of VOUT | at least 1 | 1 | fs_hot_rlow | 1 | met | divider and comparator extractions |
| Model PCE against transistors at -10 dBm into 50 kOhm, in PCE points, cap corner with process | at most 4 pts | 1.323 pts | ss_cold_clow | 1.274 to 1.323 pts | met | model from the leaves' extractions, against the macro's flat extraction |
| Pmax/Pmin with PCE at least 0.8 of peak, 50 kOhm, limiter disconnected, model, cap corner with process | at least 4 | 4.452 | ff_hot_chigh | 4.452 to 8.932 | met | model, from the leaves' extractions |
| Peak PCE at 50 kOhm of the drawn rectifier core alone, behind the board and a bench-side shunt capacitance | at least 40 % | 62.81 % | ss_cold | 62.81 to 69.04 % | met | wendra_rect extraction |
| Output at -10 dBm into 50 kOhm on 100 pF with the match and the core drawn and extracted | at least 1 V | 1.095 V | ff_hot | 1.095 to 1.221 V | met | leaves' extractions joined by the schematic top |
| Power into RFP and RFN over the available power at -10 dBm into 50 kOhm, the floor of the architecture's power budget, with the match and the core drawn and extracted | at least 45 % | 55.86 % | ss_cold | 55.86 to 59.89 % | met | leaves' extractions joined by the schematic top |
| Phase margin of the limiter loop at its highest clamp current on 20 and 100 pF, both halves drawn and extracted | at least 45 deg | 89.5 deg | tt cstore=100p | 89.5 to 94.57 deg | met | limiter halves' extractions |
| Clamp current at 1.95 V with the clamp half drawn and extracted | at least 300 uA | 908.27 uA | ss_cold | 908.27 to 1287.7 uA | met | limiter halves' extractions |
| Hysteresis of PG with the divider drawn and extracted | at least 0.07, at most 0.13 V | 0.1077 V | ss_cold | 0.1018 to 0.1077 V | met | divider and comparator extractions |
| Rising threshold of PG with the comparator drawn and extracted | at least 0.85, at most 0.95 V | 0.9025 V | ss_cold | 0.8984 to 0.9025 V | met | divider and comparator extractions |
| Change of the reflection coefficient at the antenna port between the two MOD states, -10 dBm into 50 kOhm, with the match, the core and the modulator drawn and extracted | at least 0.5 | 0.5799 | ff_hot | 0.5799 to 0.667 | met | leaves' extractions |
| Output at -10 dBm into 50 kOhm on 100 pF, the whole macro drawn and extracted | at least 1 V | 1.095 V | ff_hot | 1.095 to 1.219 V | met | macro, flat extraction |

Open rows and parts not built yet are listed, each with its reason, in `signoff/pending`, which `make test` prints: the seven rows of the uplink encoder and the encoder itself, WENDRA-2, the model's dynamic range at the fs corners, the oxide overstress of the rectifier's PMOS and NMOS, the limiter's knee, which lies below 1.8 V at every corner, the monitor's current at sf, 70 C, the monitor with VREF stuck part-way, the dynamic range at ff_hot, which meets its row of 4 but misses the project's aim of 5 (4.65), the pins test case, which the native pair's loss misses by 0.02% of PCE, and the two sweep directions at -20 dBm, which have not settled within the bench's 600 cycles. The match is not trimmed. Its node capacitance sits mostly in a native MOS pair instead (doc/design_notes.md). The project's aims hold with MOD low: sensitivity at -10.5 dBm or lower at every locked corner and pairing (worst -10.72 dBm at ss, 0 C, cap low) and function at 1.05 V or more at every pairing (worst 1.074 V at ff, 70 C, cap high).

The off modulator costs about 3 points of peak PCE (61.80, 57.25 and 61.88% against 64.60, 59.87 and 64.61% before it, at tt, ss_cold and ff_hot), since it takes 3.0 to 3.5% of the pin power at -10 dBm and more at the low end. The ratio row moved to 2.002 and 2.307 because CM was retuned for the node with the modulator, which the ratio bench does not hold.

Further figures of the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Match efficiency at -10 dBm (%) | 57.51 | 55.79 | 60.00 |
| PCE at -10 dBm into 50 kOhm (%) | 49.93 | 53.95 | 39.83 |
| Available power of peak PCE (dBm) | -16 | -15 | -17 |
| VOUT at peak PCE (V) | 0.569 | 0.615 | 0.534 |
| VOUT creep across the averaged window at -10 dBm (mV) | -0.14 | 1.22 | -0.35 |
| Modulator: abs(dGamma) between the MOD states at -10 dBm into 50 kOhm | 0.667 | 0.626 | 0.580 |
| Modulator: abs(Gamma) harvesting and reflecting | 0.223, 0.744 | 0.174, 0.767 | 0.278, 0.674 |
| Modulator: capacitance step, and the off modulator's capacitance (fF) | 72.0, 17.4 | 82.3, 18.2 | 62.0, 16.7 |
| Modulator: pin power harvesting and reflecting (uW) | 57.12, 14.92 | 55.33, 16.59 | 59.56, 24.66 |
| Modulator: off modulator's share of the pin power at -10 dBm (%) | 3.42 | 3.53 | 3.03 |
| Clamp bench, settled rail at 0 dBm into 100 kOhm (V) | 1.737 | 1.786 | 1.676 |
| Clamp bench from zero on 20 pF, highest rail (V) | 1.737 | 1.786 | 1.676 |
| MP1/MP2 largest gate-drain voltage, clamp bench (V) | 3.049 | 3.126 | 2.954 |
| MN1/MN2 and the match's native pair, largest gate-drain voltage, clamp bench (V) | 2.176 | 2.225 | 2.122 |
| Clamp largest drain-source voltage (V) | 1.733 | 1.781 | 1.671 |
| XMS largest gate-drain, gate-source and drain-source voltage, clamp bench (V) | 2.845, 2.809, 1.803 | 2.937, 2.900, 1.872 | 2.734, 2.700, 1.728 |
| Limiter current at 1.2 V (uA) | 0.176 | 0.125 | 0.474 |
| Limiter current at 1.95 V (uA) | 1133 | 908 | 1288 |
| Rail where the limiter takes 0.9 uA (V) | 1.370 | 1.451 | 1.260 |
| Power-good falling threshold (V) | 0.7964 | 0.7947 | 0.7966 |
| Hysteresis switch resistance over its segment (%) | 0.666 | 0.627 | 0.764 |
| VOUT when PG rises at start-up (V) | 1.055 | 1.064 | 0.988 |
| PG over VOUT at start-up, largest from 0.5 V of VOUT to 0.85 V | 0.044 | 0.044 | 0.011 |
| VOUT above which PG stays under a tenth of VOUT at start-up (V) | 0.154 | 0.138 | 0.189 |
| Load step 100 to 50 kOhm while clamping: VOUT before and after (V) | 1.7376, 1.7293 | 1.7859, 1.7781 | 1.6767, 1.6669 |
| Load step: undershoot, and overshoot on the way back (mV) | 0.53, 0.59 | 0.86, 0.89 | 0.03, 0.15 |
| Model: PCE at -10 dBm into 50 kOhm, against the transistors' (%) | 49.01, 49.93 | 52.29, 53.95 | 39.34, 39.83 |
| Model: VOUT at -10 dBm into 50 kOhm, against the transistors' (V) | 1.189, 1.199 | 1.223, 1.219 | 1.075, 1.095 |
| Model: settled VOUT of a transistor start from zero on 20 pF, and its distance from the model's (V, mV) | 1.199, 9.4 | 1.223, 0.6 | 1.094, 19.0 |
| Model: match efficiency at -10 dBm (%) | 57.72 | 57.17 | 58.79 |
| Model: ripple on 100 pF at -10 dBm, against the transistors' (mV peak to peak) | 0.387, 0.427 | 0.300, 0.398 | 0.537, 0.564 |
| Model: band of 0.8 of peak PCE, 50 kOhm, limiter disconnected (dBm) | -18.04 to -10.11 | -17.31 to -6.15 | -19.52 to -12.85 |
| Model: forward resistance and reverse conductance at -10 dBm (Ohm, uS) | 1229, 51.5 | 1666, 29.4 | 1020, 105.7 |
| Model: input resistance and capacitance at -10 dBm (kOhm, fF) | 17.17, 343.7 | 18.70, 350.6 | 14.36, 339.4 |

At the cap pairings of the same run (signoff/crossings.toml) the modulator reads abs(dGamma) of 0.687, 0.548, 0.608 and 0.668 at ss/0 C/cap low, ff/70 C/cap high, tt/cap high and tt/cap low, and the reflect state keeps 76, 10, 20 and 54% of the harvest state's pin power there. The highest available power with every device within 1.95 V is no longer a CI figure, because the pce row now searches for its peak instead of sweeping. `make curves` gives it (doc/datasheet/runs.md).

## Use

Two commands, from the project's root:

| Command | What it does |
|---|---|
| `make bench` | runs the function bench (whole macro, -10 dBm into 50 kOhm on 100 pF) at typical and prints its figures |
| `make test` | runs the pytest cases, then `signoff run` whole on each configuration in signoff/, the four side by side |

Both make their own Python venv in build/venv (numpy, scipy, scikit-rf, pytest, and matplotlib for the plots) on first use, and both build the layout first (`make layout`, batch Magic with the kit's device generators: the seven leaves, then the macro's top cell and its LEF, all in build/layout). `bash .ci/run` installs the system tools that are missing (make, ngspice, python3-venv, magic, netgen, klayout) and runs `make test`.

Four longer targets are not part of CI, and their results are committed:

| Command | What it does |
|---|---|
| `make sweep` | runs the model's block simulations at tt, ss_cold and ff_hot, then the model from -25 to +5 dBm into 30 to 300 kOhm, and writes doc/sweep (about 7 minutes on three cores) |
| `make directions` | (about 12 minutes on seven cores) sweeps the pce points up from 0 V and down from the clamp level at 0 dBm into 50 kOhm, at the three locked corners and the four cap pairings side by side, and writes both directions, their largest difference, the commit, the date and the wall time to doc/directions |
| `make curves` | runs the pce bench as a 1 dB sweep at 50 and 100 kOhm and the start-up bench at the three corners, and draws the datasheet's curves into doc/datasheet from them and from `make sweep`'s block runs, with the highest power at which every device stays within 1.95 V (about 13 minutes on nine cores, with nine runs side by side) |
| `make harvest` | runs the match, the core and the off modulator every 2 dB from -20 to -10 dBm at the three locked corners and writes the off modulator's share of the pin power and its switch's VGS at the trough to doc/harvest (about 2 minutes on three cores) |

`make ledger` prints the CPU seconds of each bench and configuration from the run folders that `make test` leaves in build/signoff.

The project needs `signoff`, the sign-off tool installed on this machine, and the SKY130 kit under `$PDK_ROOT`. `signoff run` prints its verdict on its last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row with its reason, and `make test` accepts it. SIGNOFF FAIL or ERROR fails `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and wendra.spice, the macro |
| layout/ | one Magic Tcl script per drawn leaf (wendra_match, wendra_rect, wendra_limiter_sense, wendra_limiter_clamp, wendra_pgdiv, wendra_pgcomp, wendra_mod), the top cell wendra.tcl, which also writes the LEF, devices.tcl with the drawing procedures that they share, and plot.py, the generator of doc/wendra_layout.png and doc/wendra_rect_layout.png |
| benches/ | ngspice testbenches, one per figure, the model's block decks (model_*.spice), and board.spice (antenna, coil, pads, storage and load) |
| wendra/ | the measurements that turn simulator output into figures, the model (model.py), its block runs (extract.py), its bench (model_bench.py), its sweep (sweep.py) and the CPU ledger (ledger.py) |
| tests/ | pytest cases; tests/cases holds the inputs that the project writes itself, tests/faults the planted faults |
| signoff/ | the sign-off configurations (wendra with the locked rows, crossings with the pairings, wendra_leaves with the drawn leaves and wendra_macro with the top cell), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the layout plot, the model's sweep (doc/sweep), the harvest state of the modulator (doc/harvest) and the datasheet's curves (doc/datasheet, from doc/curves.py) |
