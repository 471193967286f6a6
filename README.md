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

The figures below come from the CI run of commit RUNCOMMIT on RUNDATE (`bash .ci/run` in a fresh clone, with an empty HOME), which took RUNTIME minutes of wall time on 8 cores (`make test`, both configurations). Every figure is from transistor-level schematics in ngspice, with junction areas and estimated wire loads; the rectifier core is not drawn yet, so the rows that the specification holds on the extracted core are met on the schematic only. Corners are tt (27 C), ss_cold (ss, 0 C, high resistance, high capacitance) and ff_hot (ff, 70 C, low resistance, low capacitance); mismatch runs use 8 fixed seeds at tt.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
TABLEROWS

Open rows and parts not built yet are listed, each with its reason, in `signoff/pending`, which `make test` prints. Among them are the model rows (dynamic range and model agreement), the drawn core, the planted faults, the datasheet, the oxide overstress of the rectifier devices, and three findings of the design review (cap-corner pairing, limiter knee spread, a VREF stuck part-way).

Further figures of the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
EXTRAROWS


## Use

Two commands, from the project's root:

| Command | What it does |
|---|---|
| `make bench` | runs the function bench (whole macro, -10 dBm into 50 kOhm on 100 pF) at typical and prints its figures |
| `make test` | runs the pytest cases, then `signoff run` whole on each configuration in signoff/ |

`bash .ci/run` installs what the project uses (make, ngspice if absent, and numpy, scipy, scikit-rf and pytest in build/venv) and runs `make test`.

The project needs `signoff`, the sign-off tool installed on this machine, and the SKY130 kit under `$PDK_ROOT`. `signoff run` prints its verdict on its last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row with its reason, and `make test` accepts it. SIGNOFF FAIL or ERROR fails `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and wendra.spice, the macro |
| benches/ | ngspice testbenches, one per figure, and board.spice (antenna, coil, pads, storage and load) |
| wendra/ | the measurements that turn simulator output into figures |
| tests/ | pytest cases; tests/cases holds the inputs that the project writes itself |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes |
