# WENDRA

WENDRA is a 433 MHz RF-to-DC converter hard macro on SKY130 for batteryless wearable and implant sensors. A balanced 50 Ohm antenna feeds an L-C match (an outside coil of Q 30 in series, a MIM shunt on chip), a one-stage self-biased cross-coupled rectifier charges the storage capacitor, a shunt limiter keeps the rail below 1.95 V, and a power-good monitor tells the load when the rail is usable. The rectifier's PMOS gates are AC-coupled from the opposite RF node and DC-biased from VOUT through 128 kOhm, so their reverse gate drive is half the swing rather than half the swing plus half the output.

```
 antenna, 50 Ohm balanced                  WENDRA macro
      +---[ coil, Q 30 ]---o RFP ---+--------------+---------------+
      |     (outside)               |              |  wendra_rect  |
    ( ~ )                      wendra_match        |  MN1 MN2      +--+------------------o VOUT
      |                          CM (MIM)          |  MP1 MP2      |  |
      +--------------------o RFN ---+--------------+  CP3 CP4      |  +-- wendra_limiter
                                                   |  RFB1 RFB2    |  |
                                                   +---------------+  +-- wendra_pgdiv --TAP--+
                                                                              ^ PGB           |
                                                             VREF o---- wendra_pgcomp --------+--o PG
```

## Results

The figures below come from the CI run of commit adb2838 on 2026-12-23 (`bash .ci/run` in a fresh clone, with an empty HOME), which took 809 s of wall time (13.5 minutes) on 8 cores (`make test`, both configurations). Every figure is from transistor-level schematics in ngspice, with junction areas and estimated wire loads. The rectifier core is not drawn yet, so the rows that the specification holds on the extracted core are met on the schematic only. Corners are tt (27 C), ss_cold (ss, 0 C, high resistance, high capacitance) and ff_hot (ff, 70 C, low resistance, low capacitance). Mismatch runs use 8 fixed seeds at tt.

The rows are copied from the run's build/signoff/wendra/spec/table.md and build/signoff/crossings/spec/table.md. The last three come from signoff/crossings.toml.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| Output at -10 dBm into 50 kOhm on 100 pF, whole macro, transistors, typical | at least 1 V | 1.219 V | tt | 1.219 V | met on the schematic |
| Output at -10 dBm into 50 kOhm on 100 pF, whole macro, transistors, every corner | at least 1 V | 1.002 V | ss_cold | 1.002 to 1.219 V | met on the schematic |
| Available power for 1 V across 50 kOhm, whole macro, extracted core | at most -10 dBm | -10.03 dBm | ss_cold | -12.11 to -10.03 dBm | met on the schematic |
| Peak PCE at 50 kOhm on 100 pF, whole macro, extracted core | at least 40 % | 63.39 % | ss_cold | 63.39 to 66.94 % | met on the schematic |
| Peak PCE at 50 kOhm, whole macro, fixed-seed mismatch at typical | at least 40 % | 66.77 % | tt sample 1 | 66.77 to 67.29 % | met on the schematic |
| PCE over the peer's at 6 dB above the peer's peak-PCE power, rectifiers without limiter, schematic, typical | at least 1.3 | 1.737 | tt rload=50k | 1.737 to 1.972 | met on the schematic |
| Pmax/Pmin with PCE at least 0.8 of peak, 50 kOhm, limiter disconnected, model | at least 4 |  |  |  | not measured |
| Highest output at 0 dBm into 100 kOhm on 100 pF, from zero, transistors | at most 1.95 V | 1.838 V | ss_cold | 1.607 to 1.838 V | met on the schematic |
| Power-good high from zero at -10 dBm into 50 kOhm on 20 pF, transistors | at most 3 us | 0.6603 us | ss_cold | 0.5072 to 0.6603 us | met on the schematic |
| Limiter plus monitor current at 1.2 V with no RF, transistors, typical | at most 1.5 uA | 0.81159 uA | tt | 0.81159 uA | met on the schematic |
| Power-good rising threshold on VOUT, untrimmed, transistors | at least 0.85, at most 0.95 V | 0.8992 V | tt | 0.8992 to 0.9004 V | met on the schematic |
| Power-good rising threshold, fixed-seed mismatch at typical | at least 0.85, at most 0.95 V | 0.8872 V | tt sample 1 | 0.8872 to 0.9113 V | met on the schematic |
| Power-good hysteresis on VOUT, transistors | at least 0.07, at most 0.13 V | 0.1032 V | ss_cold | 0.1 to 0.1032 V | met on the schematic |
| Phase margin of the limiter's shunt loop while clamping, transistors | at least 45 deg | 90.8 deg | ff_hot cstore=100p | 90.8 to 99.12 deg | met |
| Model PCE against transistors at -10 dBm into 50 kOhm, in PCE points | at most 4 pts |  |  |  | not measured |
| Available power for 1 V across 50 kOhm at typical | at most -13 dBm | -12.11 dBm | tt | -12.11 dBm | missed on the schematic (stretch) |
| Dynamic range at 50 kOhm on the model at typical | at least 6 |  |  |  | not measured (stretch) |
| PG stays low while VOUT sits at 0.85 V and VREF rises after it within 5 us (1 = held low) | at least 1 | 1 | tt | 1 | met on the schematic |
| Limiter current at 1.0 V, above the VOUT of peak PCE, at most 5% of the 50 kOhm load current | at most 1 uA | 0.16105 uA | ff_hot | 0.16105 uA | met on the schematic |
| Limiter current at 1.95 V, enough for the rectifier at 0 dBm into 100 kOhm | at least 300 uA | 434.31 uA | ss_cold | 434.31 to 2099 uA | met on the schematic |
| Clamp current at 1.95 V, ss, 0 C, low resistance | at least 300 uA | 337.11 uA | ss_cold_rlow | 337.11 uA | met on the schematic |
| Highest output at 0 dBm into 100 kOhm from zero, ss, 0 C, low resistance | at most 1.95 V | 1.858 V | ss_cold_rlow | 1.858 V | met on the schematic |
| Limiter current at 1.0 V, above the VOUT of peak PCE, within 5% of the 50 kOhm load current; ff, 70 C, high resistance | at most 1 uA | 0.15869 uA | ff_hot_rhigh | 0.15869 uA | met on the schematic |

Open rows and parts not built yet are listed, each with its reason, in `signoff/pending`, which `make test` prints. Among them are the model rows (dynamic range and model agreement), the drawn core, the planted faults, the datasheet, the oxide overstress of the rectifier devices, and three findings of the design review (cap-corner pairing, limiter knee spread, a VREF stuck part-way).

Further figures of the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Match efficiency at -10 dBm (%) | 55.04 | 33.39 | 47.26 |
| PCE at -10 dBm into 50 kOhm (%) | 53.6 | 63.37 | 43.28 |
| Available power of peak PCE (dBm) | -16 | -9 | -15 |
| VOUT at peak PCE (V) | 0.612 | 1.099 | 0.4966 |
| Clamp peak on 20 pF, 0 dBm from zero (V) | 1.751 | 1.841 | 1.611 |
| MP1/MP2 largest gate-drain voltage, clamp bench (V) | 3.083 | 3.201 | 2.863 |
| MN1/MN2 largest gate-drain voltage, clamp bench (V) | 2.179 | 2.22 | 2.06 |
| Clamp largest drain-source voltage (V) | 1.751 | 1.841 | 1.611 |
| Limiter current at 1.2 V (uA) | 0.1509 | 0.0961 | 0.9571 |
| Limiter current at 1.95 V (uA) | 1078 | 434.3 | 2099 |
| Rail where the limiter takes 0.9 uA (V) | 1.396 | 1.543 | 1.195 |
| Power-good falling threshold (V) | 0.7979 | 0.7972 | 0.7998 |
| Hysteresis switch resistance over its segment (%) | 0.6707 | 0.631 | 0.767 |
| VOUT when PG rises at start-up (V) | 1.047 | 0.9964 | 0.9494 |


## Use

Two commands, from the project's root:

| Command | What it does |
|---|---|
| `make bench` | runs the function bench (whole macro, -10 dBm into 50 kOhm on 100 pF) at typical and prints its figures |
| `make test` | runs the pytest cases, then `signoff run` whole on each configuration in signoff/ |

Both make their own Python venv in build/venv (numpy, scipy, scikit-rf and pytest) on first use, and `make test` builds the drawn core first (`make layout`, batch Magic with the kit's device generators). `bash .ci/run` installs the system tools that are missing (make, ngspice, python3-venv, magic, netgen, klayout) and runs `make test`.

The project needs `signoff`, the sign-off tool installed on this machine, and the SKY130 kit under `$PDK_ROOT`. `signoff run` prints its verdict on its last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row with its reason, and `make test` accepts it. SIGNOFF FAIL or ERROR fails `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and wendra.spice, the macro |
| layout/ | the Magic Tcl script that draws wendra_rect, and the generator of doc/wendra_rect_layout.png |
| benches/ | ngspice testbenches, one per figure, and board.spice (antenna, coil, pads, storage and load) |
| wendra/ | the measurements that turn simulator output into figures |
| tests/ | pytest cases; tests/cases holds the inputs that the project writes itself, tests/faults the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes, the layout plot |
