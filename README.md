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

The figures below come from the CI run of commit 50391e0 (`bash .ci/run` in a fresh clone, with an empty HOME, on 8 cores, 2026-12-25), which took 26.4 minutes of wall time (1,582 s, all of it `make test`: 128 pytest cases passed and one listed miss failed as expected, then the four configurations side by side). All four gave SIGNOFF PASS: wendra (every locked row met, both planted faults caught), crossings (every row at the pairings met), wendra_leaves (DRC in the KLayout deck and Magic, LVS and extraction of the six drawn leaves, a row on each, and the planted core slip caught by LVS) and wendra_macro (DRC, LVS, extraction and LEF of the top cell, the whole macro's row, and the planted pin-label slip caught by LVS). The open items of signoff/pending below are the project's own rows, which signoff does not judge. Two earlier CI runs of the same design gave the same tables: 8ae4605 (1,735 s), before the layout scripts shared their drawing procedures, and 188dd51 (1,569 s), before the top cell read its leaves' sizes from their layouts and the configurations took their layouts from [library] defaults. Both later changes draw every cell exactly as before (KLayout XOR of every layer and label), and the benches read the same netlists. A `signoff run` of each configuration in the work tree at commit 3b8c792, one after another, gave the same values.csv line for line (wendra 1,717 s, crossings 713 s, wendra_leaves 53 s, wendra_macro 54 s). `signoff run --release` of the four configurations side by side in the work tree at 188dd51, outside CI, gave SIGNOFF PASS for each, with the lock compared (wendra 1,505 s, crossings 1,155 s, wendra_leaves 163 s, wendra_macro 162 s, all four done in 1,505 s), and the same tables. No release bar held any of them.

Transistor figures are from ngspice with junction areas, on capacitance-only extractions. The Netlist column says what each row simulates. Benches of the whole macro (function, sense, pce, clamp, startup, step, and the model's comparison runs) instantiate wendra and simulate its flat extraction, which holds the top cell's wiring. The block benches (idle, pgood, loop, limiter, the model's block runs and the ratio bench) instantiate leaves and simulate the leaves' own extractions. The rows of wendra_leaves that run the function bench join the leaf extractions through the schematic of the top cell, since that configuration lists the leaves only. Corners are tt (27 C), ss_cold (ss, 0 C, high resistance, high capacitance) and ff_hot (ff, 70 C, low resistance, low capacitance), and mismatch runs use 8 fixed seeds at tt. The rows after the last locked one come from signoff/crossings.toml (corners named after their pairing), signoff/wendra_leaves.toml and signoff/wendra_macro.toml. The datasheet is [doc/datasheet.md](doc/datasheet.md).

The rows are copied from the run's build/signoff/NAME/spec/table.md for the four configurations. All four planted faults were caught: the long divider segment (in the schematic and the layout) by pg_hysteresis, the gate coupling capacitors on the same-side RF node by the function row (0.23 to 0.50 V), the MP2 gate stub on the GP1 track by LVS of wendra_rect, and the VREF pin label on the PG strap by LVS of the macro.

| Row | Limit | Worst | Where | Range | Status | Netlist |
|---|---|---|---|---|---|---|
| Output at -10 dBm into 50 kOhm on 100 pF, whole macro, transistors, typical | at least 1 V | 1.218 V | tt | 1.218 V | met | macro, flat extraction |
| Output at -10 dBm into 50 kOhm on 100 pF, whole macro, transistors, every corner | at least 1 V | 1.105 V | ff_hot | 1.105 to 1.252 V | met | macro, flat extraction |
| Available power for 1 V across 50 kOhm, whole macro, extracted core | at most -10 dBm | -11.06 dBm | ff_hot | -11.75 to -11.06 dBm | met | macro, flat extraction |
| Peak PCE at 50 kOhm on 100 pF, whole macro, extracted core | at least 40 % | 59.87 % | ss_cold | 59.87 to 64.61 % | met | macro, flat extraction |
| Peak PCE at 50 kOhm, whole macro, fixed-seed mismatch at typical | at least 40 % | 64.31 % | tt sample 6 | 64.31 to 64.94 % | met | macro, flat extraction |
| PCE over the peer's at 6 dB above the peer's peak-PCE power, rectifiers without limiter, schematic, typical | at least 1.3 | 1.832 | tt rload=50k | 1.832 to 2.064 | met | match and core extractions, schematic peer |
| Pmax/Pmin with PCE at least 0.8 of peak, 50 kOhm, limiter disconnected, model | at least 4 | 4.705 | ff_hot | 4.705 to 13.03 | met | model, from the leaves' extractions |
| Highest output at 0 dBm into 100 kOhm on 100 pF, from zero, transistors | at most 1.95 V | 1.789 V | ss_cold | 1.681 to 1.789 V | met | macro, flat extraction |
| Power-good high from zero at -10 dBm into 50 kOhm on 20 pF, transistors | at most 3 us | 0.5778 us | tt | 0.555 to 0.5778 us | met | macro, flat extraction |
| Limiter plus monitor current at 1.2 V with no RF, transistors, typical | at most 1.5 uA | 0.7967 uA | tt | 0.7967 uA | met | leaves' extractions |
| Power-good rising threshold on VOUT, untrimmed, transistors | at least 0.85, at most 0.95 V | 0.903 V | ss_cold | 0.8989 to 0.903 V | met | divider and comparator extractions |
| Power-good rising threshold, fixed-seed mismatch at typical | at least 0.85, at most 0.95 V | 0.9128 V | tt sample 3 | 0.8923 to 0.9128 V | met | divider and comparator extractions |
| Power-good hysteresis on VOUT, transistors | at least 0.07, at most 0.13 V | 0.108 V | ss_cold | 0.1022 to 0.108 V | met | divider and comparator extractions |
| Phase margin of the limiter's shunt loop while clamping, transistors | at least 45 deg | 89.5 deg | tt cstore=100p | 89.5 to 94.57 deg | met | limiter halves' extractions |
| Model PCE against transistors at -10 dBm into 50 kOhm, in PCE points | at most 4 pts | 1.454 pts | ss_cold | 0.1385 to 1.454 pts | met | model from the leaves' extractions, against the macro's flat extraction |
| Available power for 1 V across 50 kOhm at typical | at most -13 dBm | -11.7 dBm | tt | -11.7 dBm | missed (stretch) | macro, flat extraction |
| Dynamic range at 50 kOhm on the model at typical | at least 6 | 6.537 | tt | 6.537 | met (stretch) | model, from the leaves' extractions |
| PG stays low while VOUT sits at 0.85 V and VREF rises after it within 5 us (1 = held low) | at least 1 | 1 | tt | 1 | met | divider and comparator extractions |
| PG stays high from its rise up to 1.95 V and back down to the falling threshold, slow ramp with VREF present (1 = held) | at least 1 | 1 | tt | 1 | met | divider and comparator extractions |
| PG never rises over a slow ramp of VOUT to 1.95 V and back with VREF at 0 (1 = held low) | at least 1 | 1 | tt | 1 | met | divider and comparator extractions |
| Settling of VOUT to 1 mV after a 100 to 50 kOhm load step while clamping at 0 dBm on 20 pF | at most 1000 ns | 23.63 ns | ff_hot | 13.68 to 23.63 ns | met | macro, flat extraction |
| Settling of VOUT to 1 mV after the load steps back from 50 to 100 kOhm while clamping | at most 1000 ns | 21.56 ns | ff_hot | 13.34 to 21.56 ns | met | macro, flat extraction |
| Limiter current at 1.0 V, above the VOUT of peak PCE, at most 5% of the 50 kOhm load current | at most 1 uA | 0.11887 uA | ff_hot | 0.11887 uA | met | limiter halves' extractions |
| Limiter current at 1.95 V, enough for the rectifier at 0 dBm into 100 kOhm | at least 300 uA | 908.27 uA | ss_cold | 908.27 to 1287.7 uA | met | limiter halves' extractions |
| Clamp current at 1.95 V, ss, 0 C, low resistance | at least 300 uA | 550 uA | ss_cold_rlow | 550 uA | met | limiter halves' extractions |
| Highest output at 0 dBm into 100 kOhm from zero, ss, 0 C, low resistance | at most 1.95 V | 1.842 V | ss_cold_rlow | 1.842 V | met | macro, flat extraction |
| Limiter current at 1.0 V, above the VOUT of peak PCE, within 5% of the 50 kOhm load current; ff, 70 C, high resistance | at most 1 uA | 0.11585 uA | ff_hot_rhigh | 0.11585 uA | met | limiter halves' extractions |
| Clamp current at 1.95 V, fs, 0 C, low resistance | at least 300 uA | 461.34 uA | fs_cold_rlow | 461.34 uA | met | limiter halves' extractions |
| Output at -10 dBm into 50 kOhm on 100 pF, cap corner against process | at least 1 V | 1.096 V | ff_hot_chigh | 1.096 to 1.221 V | met | macro, flat extraction |
| Available power for 1 V across 50 kOhm, cap corner against process | at most -10 dBm | -10.53 dBm | ss_cold_clow | -11.99 to -10.53 dBm | met | macro, flat extraction |
| Power-good high from zero at -10 dBm into 50 kOhm on 20 pF, cap corner against process | at most 3 us | 0.645 us | ff_hot_chigh | 0.5897 to 0.645 us | met | macro, flat extraction |
| PG stays low while VREF rises late, fs, 0 C, low resistance | at least 1 | 1 | fs_cold_rlow | 1 | met | divider and comparator extractions |
| PG held from its rise to 1.95 V and back, fs, 0 C, low resistance | at least 1 | 1 | fs_cold_rlow | 1 | met | divider and comparator extractions |
| PG never rises with VREF at 0 over a slow ramp, fs, 70 C, low resistance | at least 1 | 1 | fs_hot_rlow | 1 | met | divider and comparator extractions |
| Model PCE against transistors at -10 dBm into 50 kOhm, in PCE points, cap corner with process | at most 4 pts | 1.355 pts | ss_cold_clow | 1.211 to 1.355 pts | met | model from the leaves' extractions, against the macro's flat extraction |
| Pmax/Pmin with PCE at least 0.8 of peak, 50 kOhm, limiter disconnected, model, cap corner with process | at least 4 | 4.613 | ff_hot_chigh | 4.613 to 8.505 | met | model, from the leaves' extractions |
| Peak PCE at 50 kOhm of the drawn rectifier core alone, behind the board and a bench-side shunt capacitance | at least 40 % | 62.81 % | ss_cold | 62.81 to 69.04 % | met | wendra_rect extraction |
| Output at -10 dBm into 50 kOhm on 100 pF with the match and the core drawn and extracted | at least 1 V | 1.103 V | ff_hot | 1.103 to 1.253 V | met | leaves' extractions joined by the schematic top |
| Power into RFP and RFN over the available power at -10 dBm into 50 kOhm, the floor of the architecture's power budget, with the match and the core drawn and extracted | at least 45 % | 54.94 % | ss_cold | 54.94 to 58.23 % | met | leaves' extractions joined by the schematic top |
| Phase margin of the limiter loop at its highest clamp current on 20 and 100 pF, both halves drawn and extracted | at least 45 deg | 89.5 deg | tt cstore=100p | 89.5 to 94.57 deg | met | limiter halves' extractions |
| Clamp current at 1.95 V with the clamp half drawn and extracted | at least 300 uA | 908.27 uA | ss_cold | 908.27 to 1287.7 uA | met | limiter halves' extractions |
| Hysteresis of PG with the divider drawn and extracted | at least 0.07, at most 0.13 V | 0.108 V | ss_cold | 0.1022 to 0.108 V | met | divider and comparator extractions |
| Rising threshold of PG with the comparator drawn and extracted | at least 0.85, at most 0.95 V | 0.903 V | ss_cold | 0.8989 to 0.903 V | met | divider and comparator extractions |
| Output at -10 dBm into 50 kOhm on 100 pF, the whole macro drawn and extracted | at least 1 V | 1.105 V | ff_hot | 1.105 to 1.252 V | met | macro, flat extraction |

Open rows and parts not built yet are listed, each with its reason, in `signoff/pending`, which `make test` prints: the oxide overstress of the rectifier's PMOS and NMOS, the limiter's knee at ff_hot, the monitor's current at sf, 70 C, the monitor with VREF stuck part-way, the dynamic range at ff_hot, which meets its row of 4 but misses the project's aim of 5 (4.705), and the pins test case, which the native pair's loss now misses by 0.02% of PCE, and the two sweep directions at -20 dBm, which have not settled within the bench's 600 cycles. The match is not trimmed. Its node capacitance sits mostly in a native MOS pair instead (doc/design_notes.md). The project's aims for the drawn macro hold: sensitivity at -10.5 dBm or lower at every locked corner and pairing (worst -10.53 dBm at ss, 0 C, cap low) and function at 1.05 V or more at every pairing (worst 1.096 V at ff, 70 C, cap high).

Further figures of the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Match efficiency at -10 dBm (%) | 56.02 | 54.94 | 58.49 |
| PCE at -10 dBm into 50 kOhm (%) | 52.83 | 57.72 | 41.55 |
| Available power of peak PCE (dBm) | -15 | -15 | -17 |
| VOUT at peak PCE (V) | 0.640 | 0.612 | 0.524 |
| VOUT creep across the averaged window at -10 dBm (mV) | -0.22 | 1.17 | -0.40 |
| Clamp bench, settled rail at 0 dBm into 100 kOhm (V) | 1.741 | 1.789 | 1.681 |
| Clamp bench from zero on 20 pF, highest rail (V) | 1.741 | 1.789 | 1.681 |
| MP1/MP2 largest gate-drain voltage, clamp bench (V) | 3.061 | 3.140 | 2.967 |
| MN1/MN2 and the match's native pair, largest gate-drain voltage, clamp bench (V) | 2.186 | 2.236 | 2.133 |
| Clamp largest drain-source voltage (V) | 1.737 | 1.785 | 1.676 |
| Limiter current at 1.2 V (uA) | 0.176 | 0.125 | 0.474 |
| Limiter current at 1.95 V (uA) | 1133 | 908 | 1288 |
| Rail where the limiter takes 0.9 uA (V) | 1.370 | 1.451 | 1.260 |
| Power-good falling threshold (V) | 0.7964 | 0.7950 | 0.7966 |
| Hysteresis switch resistance over its segment (%) | 0.666 | 0.627 | 0.764 |
| VOUT when PG rises at start-up (V) | 1.061 | 1.068 | 0.990 |
| Load step 100 to 50 kOhm while clamping: VOUT before and after (V) | 1.7414, 1.7333 | 1.7897, 1.7821 | 1.6812, 1.6717 |
| Load step: undershoot, and overshoot on the way back (mV) | 0.56, 0.62 | 0.87, 0.89 | 0.02, 0.21 |
| Model: PCE at -10 dBm into 50 kOhm, against the transistors' (%) | 52.11, 52.83 | 56.27, 57.72 | 41.41, 41.55 |
| Model: VOUT at -10 dBm into 50 kOhm, against the transistors' (V) | 1.204, 1.218 | 1.255, 1.252 | 1.079, 1.105 |
| Model: settled VOUT of a transistor start from zero on 20 pF, and its distance from the model's (V, mV) | 1.217, 12.8 | 1.256, 0.4 | 1.104, 25.1 |
| Model: match efficiency at -10 dBm (%) | 55.67 | 56.01 | 56.21 |
| Model: ripple on 100 pF at -10 dBm, against the transistors' (mV peak to peak) | 0.393, 0.437 | 0.306, 0.412 | 0.541, 0.576 |
| Model: band of 0.8 of peak PCE, 50 kOhm, limiter disconnected (dBm) | -17.96 to -9.80 | -17.31 to -6.16 | -19.43 to -12.71 |
| Model: forward resistance and reverse conductance at -10 dBm (Ohm, uS) | 1222, 51.6 | 1629, 28.4 | 1019, 106.5 |
| Model: input resistance and capacitance at -10 dBm (kOhm, fF) | 18.24, 339.9 | 19.97, 348.7 | 15.13, 334.5 |
| Highest available power with every device within 1.95 V, pce bench, 50 kOhm (dBm) | -10.5 | -10.7 | -9.65 |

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
