# WENDRA

WENDRA is a 433 MHz RF-to-DC converter hard macro on SKY130 for batteryless wearable and implant sensors. A balanced 50 Ohm antenna feeds an L-C match (an outside coil of Q 30 in series, and on chip a MIM shunt beside an antiparallel pair of native NMOS capacitors whose spread runs against the MIM's), a one-stage self-biased cross-coupled rectifier charges the storage capacitor, a shunt limiter keeps the rail below 1.95 V, and a power-good monitor tells the load when the rail is usable. The rectifier's PMOS gates are AC-coupled from the opposite RF node and DC-biased from VOUT through 128 kOhm, so their reverse gate drive is half the swing rather than half the swing plus half the output. Every block is drawn by a short Magic script in layout/, and the top cell (layout/wendra.tcl) places the six leaves into a hard macro of 159.5 x 110.84 um with its pins on the edges, from which `make layout` also writes a LEF abstract. Benches of the whole macro simulate the macro's flat capacitance extraction, with the top cell's wiring, and the block benches simulate the leaves' own extractions. A Python model gives PCE, VOUT and ripple over power and load from block runs of the core, the limiter and the monitor at each corner, and its full sweep is in doc/sweep. The engineering datasheet is [doc/datasheet.md](doc/datasheet.md).

![WENDRA layout](doc/wendra_layout.png)

The RF pins enter on the south edge into the match and, above it on the same axis, the rectifier core. The limiter's two halves run in a row above the core, and the divider and the comparator sit on top. Coordinates are from the macro's lower-left corner, as in the LEF.

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| RFP | south | met4 | x = 74.75, 0.4 wide |
| RFN | south | met4 | x = 84.75, 0.4 wide |
| VSS | west | met1 | y = 16.64 to 74.64, 2.5 wide |
| VOUT | east | met1 | y = 47.64 to 91.64, 2.5 wide |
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
```

## Results

The figures below come from `signoff run --release` on each configuration at commit 2c47467 on 2026-12-24, run one after another in the work tree, outside CI: wendra SIGNOFF PASS (every row met, both planted faults caught; 875 s), wendra_rect SIGNOFF PASS (DRC in the KLayout deck and Magic, LVS, extraction, its row, its planted fault and the lock; 33 s) and crossings SIGNOFF PASS (every row met, the three power-good cases at the fs corners and the model at two cap pairings among them; 361 s). None of the three was held by a release bar; the open items of signoff/pending below are the project's own rows, which signoff does not judge. The CI run of commit c3be9f7 (`bash .ci/run` in a fresh clone, with an empty HOME, on 8 cores, 2026-12-24) took 21.2 minutes of wall time (1,271 s, all of it `make test`: 129 pytest cases passed, then the three configurations in turn), gave SIGNOFF PASS for crossings, wendra and wendra_rect, and wrote values.csv files equal line for line to those of the release runs, so the tables below are also those of the CI run. Between 2c47467 and c3be9f7 only documents and the posts' reading of the decks' plans changed; the posts print the same figures on the release runs' folders. The commit after c3be9f7 changes only this README. Transistor figures are from ngspice with junction areas. Benches of the whole macro simulate the capacitance extraction of the drawn rectifier core and the schematics of the other blocks, which carry estimated wire loads; signoff prints those rows as met "on the schematic", because not every block of the bench is drawn. The model's rows come from the model bench, which simulates the extracted core, the match, the limiter and the monitor as blocks at its corner, and compares the model with one run of the whole macro. The ratio row, which the specification holds on the schematic, compares the extracted core with the schematic peer. Corners are tt (27 C), ss_cold (ss, 0 C, high resistance, high capacitance) and ff_hot (ff, 70 C, low resistance, low capacitance), and mismatch runs use 8 fixed seeds at tt. The rows after the last locked one come from signoff/crossings.toml (corners named after their pairing) and signoff/wendra_rect.toml. The datasheet is [doc/datasheet.md](doc/datasheet.md).

The rows are copied from the runs' build/signoff/wendra/spec/table.md, build/signoff/crossings/spec/table.md and build/signoff/wendra_rect/spec/table.md. All three planted faults were caught: the long divider segment by pg_hysteresis, the gate coupling capacitors on the same-side RF node by model_agreement, and the MP2 gate stub on the GP1 track by LVS.

| Row | Limit | Worst | Where | Range | Status | Netlist |
|---|---|---|---|---|---|---|
| Output at -10 dBm into 50 kOhm on 100 pF, whole macro, transistors, typical | at least 1 V | 1.235 V | tt | 1.235 V | met | extracted core, other blocks schematic |
| Output at -10 dBm into 50 kOhm on 100 pF, whole macro, transistors, every corner | at least 1 V | 1.117 V | ff_hot | 1.117 to 1.236 V | met | extracted core, other blocks schematic |
| Available power for 1 V across 50 kOhm, whole macro, extracted core | at most -10 dBm | -11.23 dBm | ff_hot | -12.01 to -11.23 dBm | met | extracted core, other blocks schematic |
| Peak PCE at 50 kOhm on 100 pF, whole macro, extracted core | at least 40 % | 60.66 % | ss_cold | 60.66 to 65.02 % | met | extracted core, other blocks schematic |
| Peak PCE at 50 kOhm, whole macro, fixed-seed mismatch at typical | at least 40 % | 64.53 % | tt sample 2 | 64.53 to 65.14 % | met | extracted core, other blocks schematic |
| PCE over the peer's at 6 dB above the peer's peak-PCE power, rectifiers without limiter, schematic, typical | at least 1.3 | 1.763 | tt rload=50k | 1.763 to 2.02 | met | extracted core against the schematic peer |
| Pmax/Pmin with PCE at least 0.8 of peak, 50 kOhm, limiter disconnected, model | at least 4 | 4.985 | ff_hot | 4.985 to 18.31 | met | model |
| Highest output at 0 dBm into 100 kOhm on 100 pF, from zero, transistors | at most 1.95 V | 1.785 V | ss_cold | 1.681 to 1.785 V | met | extracted core, other blocks schematic |
| Power-good high from zero at -10 dBm into 50 kOhm on 20 pF, transistors | at most 3 us | 0.5427 us | ss_cold | 0.5029 to 0.5427 us | met | extracted core, other blocks schematic |
| Limiter plus monitor current at 1.2 V with no RF, transistors, typical | at most 1.5 uA | 0.83638 uA | tt | 0.83638 uA | met | schematic |
| Power-good rising threshold on VOUT, untrimmed, transistors | at least 0.85, at most 0.95 V | 0.8978 V | ff_hot | 0.8978 to 0.9002 V | met | schematic |
| Power-good rising threshold, fixed-seed mismatch at typical | at least 0.85, at most 0.95 V | 0.8871 V | tt sample 1 | 0.8871 to 0.9094 V | met | schematic |
| Power-good hysteresis on VOUT, transistors | at least 0.07, at most 0.13 V | 0.103 V | ss_cold | 0.09975 to 0.103 V | met | schematic |
| Phase margin of the limiter's shunt loop while clamping, transistors | at least 45 deg | 89.52 deg | ff_hot cstore=100p | 89.52 to 94.37 deg | met | schematic |
| Model PCE against transistors at -10 dBm into 50 kOhm, in PCE points | at most 4 pts | 1.392 pts | ss_cold | 0.3907 to 1.392 pts | met | model against extracted core, other blocks schematic |
| Available power for 1 V across 50 kOhm at typical | at most -13 dBm | -12.01 dBm | tt | -12.01 dBm | missed (stretch) | extracted core, other blocks schematic |
| Dynamic range at 50 kOhm on the model at typical | at least 6 | 8.174 | tt | 8.174 | met (stretch) | model |
| PG stays low while VOUT sits at 0.85 V and VREF rises after it within 5 us (1 = held low) | at least 1 | 1 | tt | 1 | met | schematic |
| PG stays high from its rise up to 1.95 V and back down to the falling threshold, slow ramp with VREF present (1 = held) | at least 1 | 1 | tt | 1 | met | schematic |
| PG never rises over a slow ramp of VOUT to 1.95 V and back with VREF at 0 (1 = held low) | at least 1 | 1 | tt | 1 | met | schematic |
| Settling of VOUT to 1 mV after a 100 to 50 kOhm load step while clamping at 0 dBm on 20 pF | at most 1000 ns | 24.44 ns | ff_hot | 14.48 to 24.44 ns | met | extracted core, other blocks schematic |
| Settling of VOUT to 1 mV after the load steps back from 50 to 100 kOhm while clamping | at most 1000 ns | 21.98 ns | ff_hot | 14.11 to 21.98 ns | met | extracted core, other blocks schematic |
| Limiter current at 1.0 V, above the VOUT of peak PCE, at most 5% of the 50 kOhm load current | at most 1 uA | 0.11845 uA | ff_hot | 0.11845 uA | met | schematic |
| Limiter current at 1.95 V, enough for the rectifier at 0 dBm into 100 kOhm | at least 300 uA | 916.08 uA | ss_cold | 916.08 to 1285.5 uA | met | schematic |
| Clamp current at 1.95 V, ss, 0 C, low resistance | at least 300 uA | 556.03 uA | ss_cold_rlow | 556.03 uA | met | schematic |
| Highest output at 0 dBm into 100 kOhm from zero, ss, 0 C, low resistance | at most 1.95 V | 1.837 V | ss_cold_rlow | 1.837 V | met | extracted core, other blocks schematic |
| Limiter current at 1.0 V, above the VOUT of peak PCE, within 5% of the 50 kOhm load current; ff, 70 C, high resistance | at most 1 uA | 0.1153 uA | ff_hot_rhigh | 0.1153 uA | met | schematic |
| Clamp current at 1.95 V, fs, 0 C, low resistance | at least 300 uA | 469.54 uA | fs_cold_rlow | 469.54 uA | met | schematic |
| Output at -10 dBm into 50 kOhm on 100 pF, cap corner against process | at least 1 V | 1.046 V | ff_hot_chigh | 1.046 to 1.192 V | met | extracted core, other blocks schematic |
| Available power for 1 V across 50 kOhm, cap corner against process | at most -10 dBm | -10.59 dBm | ff_hot_chigh | -11.85 to -10.59 dBm | met | extracted core, other blocks schematic |
| Power-good high from zero at -10 dBm into 50 kOhm on 20 pF, cap corner against process | at most 3 us | 0.6521 us | ff_hot_chigh | 0.5256 to 0.6521 us | met | extracted core, other blocks schematic |
| PG stays low while VREF rises late, fs, 0 C, low resistance | at least 1 | 1 | fs_cold_rlow | 1 | met | schematic |
| PG held from its rise to 1.95 V and back, fs, 0 C, low resistance | at least 1 | 1 | fs_cold_rlow | 1 | met | schematic |
| PG never rises with VREF at 0 over a slow ramp, fs, 70 C, low resistance | at least 1 | 1 | fs_hot_rlow | 1 | met | schematic |
| Model PCE against transistors at -10 dBm into 50 kOhm, in PCE points, cap corner with process | at most 4 pts | 1.433 pts | ff_hot_chigh | 1.249 to 1.433 pts | met | model against extracted core, other blocks schematic |
| Pmax/Pmin with PCE at least 0.8 of peak, 50 kOhm, limiter disconnected, model, cap corner with process | at least 4 | 4.494 | ff_hot_chigh | 4.494 to 9.67 | met | model |
| Peak PCE at 50 kOhm of the drawn rectifier core alone, behind the board and a bench-side shunt capacitance | at least 40 % | 62.81 % | ss_cold | 62.81 to 69.04 % | met | extracted core |

Open rows and parts not built yet are listed, each with its reason, in `signoff/pending`, which `make test` prints: the oxide overstress of the rectifier's PMOS and NMOS, the limiter's knee at ff_hot, the monitor's current at hot corners, the monitor with VREF stuck part-way, and the dynamic range at ff_hot, which meets its row of 4 but misses the project's aim of 5 by 0.015 after four recorded attempts. The match is not trimmed. Its node capacitance sits mostly in a native MOS pair instead (doc/design_notes.md).

Further figures of the wendra release run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Match efficiency at -10 dBm (%) | 56.37 | 51.48 | 59.35 |
| PCE at -10 dBm into 50 kOhm (%) | 54.02 | 60.16 | 41.85 |
| Available power of peak PCE (dBm) | -16 | -11 | -17 |
| VOUT at peak PCE (V) | 0.605 | 1.106 | 0.546 |
| VOUT creep across the averaged window at -10 dBm (mV) | -0.19 | 1.44 | -0.42 |
| Clamp bench, settled rail at 0 dBm into 100 kOhm (V) | 1.739 | 1.785 | 1.681 |
| MP1/MP2 largest gate-drain voltage, clamp bench (V) | 3.063 | 3.135 | 2.970 |
| MN1/MN2 and the match's native pair, largest gate-drain voltage, clamp bench (V) | 2.184 | 2.229 | 2.134 |
| Clamp largest drain-source voltage (V) | 1.736 | 1.781 | 1.677 |
| Limiter current at 1.2 V (uA) | 0.176 | 0.125 | 0.472 |
| Limiter current at 1.95 V (uA) | 1136 | 916 | 1285 |
| Rail where the limiter takes 0.9 uA (V) | 1.370 | 1.450 | 1.261 |
| Power-good falling threshold (V) | 0.7979 | 0.7972 | 0.7981 |
| Hysteresis switch resistance over its segment (%) | 0.671 | 0.631 | 0.769 |
| VOUT when PG rises at start-up (V) | 1.043 | 1.073 | 0.979 |
| Load step 100 to 50 kOhm while clamping: VOUT before and after (V) | 1.7398, 1.7318 | 1.7857, 1.7780 | 1.6812, 1.6716 |
| Load step: undershoot, and overshoot on the way back (mV) | 0.42, 0.48 | 0.70, 0.72 | 0.03, 0.11 |
| Model: PCE at -10 dBm into 50 kOhm, against the transistors' (%) | 53.27, 54.02 | 58.77, 60.16 | 41.46, 41.85 |
| Model: VOUT at -10 dBm into 50 kOhm, against the transistors' (V) | 1.235, 1.235 | 1.249, 1.236 | 1.100, 1.117 |
| Model: settled VOUT of a transistor start from zero on 20 pF, and its distance from the model's (V, mV) | 1.234, 0.2 | 1.240, 8.8 | 1.116, 15.8 |
| Model: match efficiency at -10 dBm (%) | 57.23 | 53.05 | 58.39 |
| Model: ripple on 100 pF at -10 dBm, against the transistors' (mV peak to peak) | 0.412, 0.455 | 0.296, 0.413 | 0.569, 0.594 |
| Model: band of 0.8 of peak PCE, 50 kOhm, limiter disconnected (dBm) | -18.58 to -9.46 | -18.02 to -5.39 | -19.81 to -12.84 |
| Model: forward resistance and reverse conductance at -10 dBm (Ohm, uS) | 1189, 53.7 | 1680, 26.4 | 995, 111.3 |
| Highest available power with every device within 1.95 V, pce bench, 50 kOhm (dBm) | -10.71 | -10.68 | -9.78 |

## Use

Two commands, from the project's root:

| Command | What it does |
|---|---|
| `make bench` | runs the function bench (whole macro, -10 dBm into 50 kOhm on 100 pF) at typical and prints its figures |
| `make test` | runs the pytest cases, then `signoff run` whole on each configuration in signoff/ |

Both make their own Python venv in build/venv (numpy, scipy, scikit-rf, pytest, and matplotlib for the plots) on first use, and both build the drawn core first (`make layout`, batch Magic with the kit's device generators). `bash .ci/run` installs the system tools that are missing (make, ngspice, python3-venv, magic, netgen, klayout) and runs `make test`.

Three longer targets are not part of CI, and their results are committed:

| Command | What it does |
|---|---|
| `make sweep` | runs the model's block simulations at tt, ss_cold and ff_hot, then the model from -25 to +5 dBm into 30 to 300 kOhm, and writes doc/sweep (about 5 minutes on three cores) |
| `make directions` | (about 10 minutes on seven cores) sweeps the pce points up from 0 V and down from the clamp level at 0 dBm into 50 kOhm, at the three locked corners and the four cap pairings side by side, and writes both directions, their largest difference, the commit, the date and the wall time to doc/directions |
| `make curves` | runs the pce bench at 50 and 100 kOhm and the start-up bench at the three corners, and draws the datasheet's curves into doc/datasheet from them and from `make sweep`'s block runs (about 13 minutes on nine cores, with nine runs side by side) |

The project needs `signoff`, the sign-off tool installed on this machine, and the SKY130 kit under `$PDK_ROOT`. `signoff run` prints its verdict on its last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row with its reason, and `make test` accepts it. SIGNOFF FAIL or ERROR fails `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and wendra.spice, the macro |
| layout/ | the Magic Tcl script that draws wendra_rect, and the generator of doc/wendra_rect_layout.png |
| benches/ | ngspice testbenches, one per figure, the model's block decks (model_*.spice), and board.spice (antenna, coil, pads, storage and load) |
| wendra/ | the measurements that turn simulator output into figures, the model (model.py), its block runs (extract.py), its bench (model_bench.py) and its sweep (sweep.py) |
| tests/ | pytest cases; tests/cases holds the inputs that the project writes itself, tests/faults the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the layout plot, the model's sweep (doc/sweep) and the datasheet's curves (doc/datasheet, from doc/curves.py) |
