# Design notes

Failures met while designing, each with its cause and fix.

## Rectifier and match

- **First rectifier gave 0.06 V at -10 dBm.** The first cut (8/0.15 NMOS, 16/0.35 PMOS, CM of 8 x 8 um) with a 350 nH coil resonated near 600 MHz. An AC run at the operating point showed only 0.2 pF across the RF nodes, of which the rectifier's own devices carry about 20 fF. Devices large enough to carry the plan's share would need widths near 100 um. We grew CM to 12 x 12 um (0.3 pF) and set the coil to 335 nH by sweeping it at -10 dBm, where VOUT peaks at 1.24 V.
- **CM carries most of the node capacitance.** With CM near three quarters of the 0.38 pF node, the spread of cap_mim_m3_1 (+13% and -12% on a 12 um plate, area and edge terms together) moves the node by about 10% between cap corners. The match has a loaded Q near 20, so at -10 dBm into 50 kOhm the function bench of the CI run of adb2838 read 1.002 V at ss_cold (match 33%) and 1.017 V at ff_hot (match 47%) against 1.219 V at tt (match 55%).
- **The drawn core moved the tuning and widened the corner spread.** With the extracted rectifier in place of the schematic and its wire estimates, CM at 12 x 12 um gave 1.174 V at tt, 0.918 V at ss_cold and 1.076 V at ff_hot (function bench, `signoff sim`, 2026-12-24). A sweep of CM gave 11.0 um: 1.080, 1.267 and 0.727 V; 11.5 um: 1.228, 1.119 and 0.929 V; 11.75 um: 1.218, 1.019 and 1.020 V at tt, ss_cold and ff_hot. CM is now 11.75 x 11.75 um, which centres the node between the two locked extremes with about 2% of margin at each.
- **The cap-corner pairings miss at ff, 70 C, cap high** (`signoff run signoff/crossings.toml`, 2026-12-24, commit 255c81c with CM at 11.75 um). Function reads 1.034, 0.942, 1.025 and 1.063 V and sense -10.15, -9.16, -10.30 and -10.36 dBm at ss/0 C/cap low, ff/70 C/cap high, tt/cap high and tt/cap low. Start-up holds everywhere (0.64 to 0.91 us). Fast transistors with a high node capacitance put the match furthest off, and no CM value holds both that pairing and ss_cold. These rows stay in signoff/pending until the node is trimmed.
- **Three attempts at the static trim of the node capacitance failed** (scratch benches run with `signoff sim` at tt, ss_cold and ff_hot on 2026-12-24; the netlists are not committed). The trim needs a switch powered from VOUT alone that is firmly closed with little gate drive and firmly open under the RF swing, which no single device here gives.
  - Attempt 1: seven units of 2 x 32 fF MIM with a native nfet_03v3_nvt 16/0.5 switch, switch nodes at VOUT/2 through 2 MOhm of res_high_po, gate on the trim pin. An open unit's nodes swing about 0.3 V around VOUT/2, so the native conducts at each trough. At -10 dBm the match took 15% of the pin power at tt (codes 0 and 3), and at -16 dBm 86% at ss_cold with code 7, where closed switches had only VOUT/2 = 0.07 V of gate drive. The 2 mm bias resistors also added about 35 fF of substrate capacitance to each switch node, which broke the binary weighting.
  - Attempt 2: a MIM across each switch to cut an open unit's swing to about a third, enhancement nfet_01v8_lvt units (open at power-up) for the two low bits with nodes at 0.3 VOUT, and four native units (closed at power-up, so the bank starts at mid code) for the top bit with nodes at VOUT/2. Every unit then carries three times its step through its switch, and closed units took 9 to 10% of the pin power at -10 dBm at tt. Codes with the top bit open settled at 0.63 to 0.69 V at tt.
  - Attempt 3: the same with the native nodes at 0.65 VOUT and a bias string of res_xhigh_po. Eight res_xhigh_po made the macro's RF transient 70% slower, and every code with the top bit open settled low at every corner (0.48 V at tt, 0.67 V at ss_cold). A run with ideal switches in the same bank gave 0.19, 0.39, 0.57, 0.75, 1.02, 1.18, 1.18 and 1.10 V for codes 0 to 7 at tt, steps of 13.7 fF (3.5% of the node). The match is sharper than the plan assumed, so one step off the best code costs 10 to 15% of VOUT, and finer steps would need a fourth bit.
- **Four further trim banks, tried in a copy of the tree, also failed** (scratch runs with `signoff sim` at tt, ss_cold, ff_hot and the cap pairings, 2026-12-24, on the design before the core was drawn). Enhancement switches (nfet_01v8 with the gate at VOUT and the switch nodes tied to the trim pin) reached Q of 450 to 1,000 and 1 to 3% of loss at VOUT = 1 V but open below about 0.7 V, so at -16 dBm at tt VOUT collapsed to 0.14 V. Natives stay closed at VGS = 0 but cannot be opened below about 0.6 V of VOUT, and their closed Q at ss is only about 100. A native MSB with lvt LSBs gave 0.20 V at tt at -16 dBm. The best bank (three native units of 100, 200 and 400 um, nodes biased from the trim pins through 0.5 MOhm, no divider) held 1.05 V or more at -10 dBm at every locked corner and both pairings, but took 8 to 29% of the pin power at -16 dBm, left two stable states at -16 dBm at ss_cold and at ff, 70 C, cap high (0.03 V or 0.35 V from a low or a high preset), and cost 3 to 4 dB below -14 dBm against the untrimmed match. It was not taken. The range has to span about 26% of the MIM to cover its spread, so any state at power-up sits about 20% from the tuned node at one cap extreme.
- **Most of the node capacitance moved into a native MOS pair** (`signoff sim` of the function, sense and model benches in copies of the tree, 2026-12-24). The static trim needs switches powered from VOUT alone that stay closed with a high Q down to VOUT near 0.4 V and still open firmly under the RF swing, and seven banks showed that no device here does both. The plan's other way is low-spread capacitance. Gate oxide capacitance rises by about 4% at ff and falls by about 4% at ss, against the MIM's +11.5% with cap high and -11.5% with cap low, so at the locked corners the two run against each other. Three structures were tried with CM retuned at tt (VOUT at -10 dBm into 50 kOhm):
  - 0.15 pF of linear capacitance from each pin to VSS beside a 9.5 um CM gave 1.169 V but 47.0% PCE at tt against 53.2%, because the rectifier's switches recharge a single-ended capacitance every cycle.
  - An antiparallel nfet_01v8_lvt pair across the pins (80/0.25, gate on one pin, source and drain on the other) with CM at 6.5 um raised ss_cold to 1.241 V and ff, 70 C, cap high to 1.067 V at an unchanged PCE. Its threshold of about 0.4 V leaves the pair depleted at low drive, though, so the node shrinks at the bottom of the range. The model's dynamic range fell to 3.17 at tt (-15.51 to -10.50 dBm) and 2.52 at ff_hot, and sense at tt moved from -12.07 to -11.68 dBm.
  - The same pair in nfet_03v3_nvt (60/0.5), whose threshold sits near zero, keeps one device inverted over the whole cycle. With CM at 7.5 um the function bench reads 1.227, 1.246 and 1.094 V at tt, ss_cold and ff_hot, and 1.136, 1.037, 1.188 and 1.178 V at ss/0 C/cap low, ff/70 C/cap high, tt/cap high and tt/cap low, where the MIM-only match read 1.034, 0.942, 1.025 and 1.063 V. The model's dynamic range is 6.56 at tt (-18.52 to -10.35 dBm), 14.5 at ss_cold and 4.58 at ff_hot (-19.74 to -13.13 dBm). Sense reads -12.01 and -11.03 dBm at ss_cold and ff_hot, and -10.71 and -10.48 dBm at ss/0 C/cap low and ff/70 C/cap high. This pair is the design. Its 3.3 V oxide also takes the full differential swing, which reaches 2.18 V at the ss_cold clamp.
- **PCE falls from 68% at -16 dBm to 22% at 0 dBm without the limiter holding VOUT** (pce bench at tt with `signoff sim`, before the limiter was added). The NMOS pair is still conventionally cross-coupled and conducts backwards once the swing exceeds VOUT, and RFB burns a²/(2 RFB) with a growing gate swing. The self-biased PMOS still leaves the rectifier 1.74 times the peer's PCE at 6 dB above the peer's peak at 50 kOhm (ratio bench, tt, same run).

- **PCE at the 1 V point sits 13 points below the peak** (53.6% at -10 dBm against 66.9% at -16 dBm at tt). A scratch bench at tt that splits the pin power (2026-12-24) gave, at -13 and -10 dBm, RFB1 and RFB2 together 8.9% and 7.5% of the pin power (a gate swing of 0.53 and 0.72 V on 128 kOhm), the limiter and monitor about 2%, and the rest of the rectifier, conduction and reverse conduction of MN and MP, 26% and 37%. The fall above the peak is therefore the devices' reverse conduction, which grows with VOUT, and not RFB. One attempt with MN at 8/0.15 instead of 12/0.15 gave 67.1%, 63.1% and 53.3% at -16, -13 and -10 dBm against 66.9%, 62.1% and 53.6% (three-point pce bench, tt), which does not move the peak, so MN stays at 12/0.15. RFB cannot grow much further, since the rectifier's bias resistor is specified near 100 kOhm.
- **The drawn match detuned the node by about 11%, and CM is now 6 x 6 um** (function bench with `signoff sim` on the macro's flat extraction, 2026-12-25, commit 6fa84cb and three copies of it that differ only in CM). The match's own wiring and the junctions of its drawn units raise the differential node capacitance from 304 to 337 fF (a scratch small-signal deck of the match alone at 433 MHz, tt, not committed), and the function bench fell from 1.235 to 1.065 V at tt. VOUT at -10 dBm into 50 kOhm, at tt, ss_cold, ff_hot, ss/0 C/cap low, ff/70 C/cap high, tt/cap high and tt/cap low:

  | CM (um) | tt | ss_cold | ff_hot | ss, cap low | ff, cap high | tt, cap high | tt, cap low |
  |---|---|---|---|---|---|---|---|
  | 7.5 | 1.065 | 0.971 | 1.031 | 1.191 | 0.858 | 0.952 | 1.156 |
  | 6.7 | 1.198 | 1.167 | 1.105 | 1.239 | 1.009 | 1.132 | 1.220 |
  | 6.35 | 1.222 | 1.225 | 1.113 | 1.197 | 1.060 | 1.188 | 1.206 |
  | 6.0 | 1.218 | 1.252 | 1.105 | 1.108 | 1.096 | 1.221 | 1.164 |

  At 6.0 um the two pairings that pull the node apart (ss with cap low, ff with cap high) sit within 12 mV of each other, and every corner holds 1.096 V or more.

## Limiter

- **The stack drew 1 to 2 uA at 1.2 V at tt** whenever it also clamped 300 uA at 1.95 V at ss_cold with a bottom resistor of 100 to 160 kOhm. The stack current at the knee is the clamp's gate voltage over R, about 5 uA, and between the two points VOUT must rise by the whole gate voltage. We raised the bottom resistor to 2.4 MOhm and put the diodes in weak inversion (20/8) for the sharpest turn-on. The loop stays above 90 deg of phase margin because a speed-up capacitor now carries the gate at high frequency.
- **A start from zero at 0 dBm overshot to 2.05 V on 100 pF and 2.16 V on 20 pF at ss_cold** in the limiter's first 2.4 MOhm version, because the gate behind 2.4 MOhm and the clamp's gate capacitance was slow. A 0.2 pF MIM from VOUT to the gate removed it. A reconstruction of the changed plan without the capacitor peaked at 1.93 V, so the margin it buys is smaller than this first run showed.
- **The limiter draws 12.7 uA at 1.4 V at ff_hot** (18 uA at ff, 70 C, high resistance) against a working target of 1.4 uA. Two diodes and the clamp each move 0.1 to 0.15 V from ss_cold to ff_hot, and 1.4 uA to 300 uA spans more again, so the knee spreads by 0.35 V. No sizing of this structure met both ends. The loss at the VOUT of peak PCE is small (0.16 uA at 1.0 V at ff_hot), but the top of the 1.0 to 1.8 V rail is not reached at ff_hot. This stays open (design review row F3).
- **The knee still spread by 0.35 V from ss_cold to ff_hot** (1.543 V and 1.195 V, limiter bench) because the two weak-inversion diodes drift by 2.2 mV/K together. A sizing sweep of about 500 stacks (one or two diodes, lvt or standard threshold, W from 0.42 to 20 um, L up to 160 um, 0.6 to 4.8 MOhm) showed the clamp gate at the knee moving 113 mV between those corners in every variant, and no pair below 0.30 V of spread. The stack is now one nfet_01v8 diode of 2/120 (six 2/20 segments in series, the longest L that the kit models) on the same 2.4 MOhm. It runs in strong inversion at the knee and drifts by 0.7 mV/K. The knee reads 1.370, 1.450 and 1.261 V at tt, ss_cold and ff_hot (spread 0.189 V), the current at 1.95 V is at least 556 uA (ss, 0 C, low resistance), the 0 dBm peak on 100 pF at most 1.808 V, the phase margin at least 89.5 deg, and the idle current 0.837 uA at tt (`signoff sim` runs of the limiter, clamp, loop and idle benches in a clean copy, 2026-12-24). A diode biased right at its zero-temperature-coefficient current would drop about 1.5 V, so this one sits above that point. The knee at ff_hot is still 1.26 V, so the top of the rail at ff_hot stays open (F3).
- **The old stack clamped only 236 uA at 1.95 V at fs, 0 C, low resistance**, where the nfet threshold sits 27 mV above tt. The single diode gives 470 uA there, and 1.775 V peak at 0 dBm into 100 kOhm. The corner is now a row of signoff/crossings.toml.
- **With the long diode, VOUT creeps up by 10 to 40 mV for several microseconds after a start from zero at 0 dBm** (1.57 V at 1 us, 1.73 V at 4 us and 1.742 V from 6 us on at tt, 20 pF, scratch run of 12 us). The fast rise couples onto the diode's inner nodes through its gate capacitance, and they discharge through the stack's sub-microampere current. The clamp bench therefore ends with a run from the operating point at its end level (vout_settled_v), and vout_max_v is the larger of the peak and that level. The load-step bench starts from the operating point near the clamp level rather than from zero.
- **The loop bench could not find the limiter's two halves**, because signoff supplies only listed cells that a deck instantiates. The deck includes the limiter's file itself.
- **The drawn limiter keeps its loop margin.** The bottom resistor is one res_high_po snake of 20 segments (extracted l = 2,438 um against 2,440), whose model puts about 170 fF of substrate capacitance on GATE, and the halves' wiring adds about 28 fF more against the 3 fF estimate that the schematic carried. The loop bench on the extracted halves reads 89.5 to 94.6 deg on 20 and 100 pF over the locked corners, against 89.5 to 94.4 deg on the schematic, and the clamp bench from zero on 20 pF at 0 dBm peaks at 1.681 to 1.789 V, and at 1.843 V at ss, 0 C, low resistance (CI run of 8ae4605).

## Power-good monitor

- **A tail-pair comparator read 0.912 V rising and 0.787 V falling at 5 mV/us**, because its mirror pole lagged the TAP ramp. It became a pseudo-differential pair with sources on VSS.
- **A delay-only release after VREF let PG blip at ff_hot.** The mirror lags a VREF step for about 1 us while the timer ran out in 60 ns. PG is now armed only once the comparator has reported TAP below VREF with VREF present. At start-up this happens long before VOUT reaches 0.9 V, so start-up is not delayed.
- **PG latched high with a 2 us VREF rise at ff_hot**, because the slow arming leg (for a VREF that arrives while VOUT is already above 0.9 V) armed in 0.9 us. It is now 1/48 of the mirror into 0.4 pF, and VREF must rise from 0 to 0.45 V within 5 us.
- **PG rose at 0.83 to 0.85 V during a fast start at ss_cold**, because the mirror gate needed about 1.5 us to follow the rail. The loads went down to 4/4 with a 50 fF MIM on the mirror gate, so the error now makes PG late rather than early, and the input pair shrank to 2/3 so it loads TAP less.
- **Thresholds moved by 13 mV at ff_hot** because the reference watch PMOS leaked off TAP at L = 0.5 um. Its L is now 1 um and it is the smallest device, which also stopped a 14 mV kick into TAP from VREF ramps.
- **PG reached 0.55 V at ff_hot with VREF at 0 and VOUT at 0.4 to 0.55 V**, because the watch node swings only to VOUT/2. A full-swing inverter (REFLOST) now resets the arming node.
- **rise_v moved with the time step (0.897 to 0.900 V)** because PG's switching current dipped the bench's rail through its 1 kOhm. The bench rail carries 100 pF.
- **At fs, 0 C the reference watch fails three ways** (pgood bench at the range crossings, `signoff sim`, 2026-12-24): PG pulses high with VREF at 0 while VOUT climbs through 0.84 V (late copy, every res/cap pairing), and on a slow ramp to 1.95 V with VREF present PG drops at 1.76 to 1.86 V. At fs, 70 C a slow ramp with VREF at 0 gives a pulse at 0.61 to 0.64 V. The inverter behind the watch reads WATCH (about VOUT/2) as low against its fast pfet, and at the top of the rail XMW1 lifts WATCH with TAP near 1.1 V. The pgood bench now ramps a copy to 1.95 V and back (pg_top_held) and one with VREF at 0 (pg_noref_low), and the three fs cases are rows of signoff/crossings.toml. Not fixed yet.
- **A mended watch cleared the fs cases but lost start-up at ss.** REFOK pulled up through a half copy of the comparator's bias (2/4, with XMW3 at 4 um), and XMW8 in series below XMW1 with its body on VOUT, held every pgood row at every crossing and at the locked corners. At ss, 0 C with low resistance and cap low VOUT passed 0.9 V by 0.6 us, REFOK rose only after BELOW had fallen, the fast arming window was missed, and PG stayed low for 5 us (crossing configuration, startup bench). A full copy with XMW3 at 8 um lost start-up at ss_cold as well. The comparator is back to its earlier watch. A 0.42/4 copy and XMW3 at 12 um had also missed start-up at ss_cold.
- **The reference watch now holds WATCH at a full rail** (pgood, startup and idle benches with `signoff sim` on 2026-12-24). WATCH is pulled down by an nfet with its gate on VREF (XMW1) against ten times the off current of a like nfet with its gate on VSS (XMW2), mirrored onto WATCH by a 1:4 pfet pair, so the decision compares two nfets of one type and no level rests on an nfet-to-pfet ratio. WATCH sits at VOUT with VREF absent and at VSS with VREF present, and REFOK and REFLOST are plain inverters driven by full levels. A 3 x 3 um MIM carries WATCH up with VOUT while the rail ramps. Every pgood row now holds at the locked corners and at the four pgood crossings, including the three fs cases (rise_v 0.8971 to 0.9002 V, hyst_v 0.0998 to 0.1030 V), PG rises 0.51 to 0.67 us into start-up at the locked corners and the four cap pairings, and the idle current is 0.836 uA at tt.
- **Two mended watches failed before it** (scratch decks on the schematic run with ngspice, 2026-12-24). A pull-up copied from the comparator's mirror read VREF as present while VOUT ramped, because the mirror lags the rail, and missed start-up at ss, 0 C, cap low (REFOK still at 0.53 V at 0.7 us). A separate sense branch with positive feedback onto XMW1 locked into "present" at fs, 70 C, because the fast pfet's leakage lifted REFOK at low VOUT.
- **A VREF lost while PG is high is now seen slowly.** PG drops about 0.1 ms after VREF falls to 0 at tt and ss_cold and 3.5 us at ff_hot, against 0.1 us with the old watch (scratch deck, VREF stepped from 0.45 V to 0 at VOUT = 1.2 V). The watch's pull-up is ten off currents of an nfet, which is what keeps it free of the n/p skew. No row covers this case.
- **With the new watch the pgood bench met a false divider operating point at fs, 70 C** (VRAMP at -1.54 V, TAP near 7 kV), which the post refused. The bench now holds all four rails at zero for the operating point.
- **pg_top_held reads 0 in some mismatch samples** (sample 7 at tt, ss_cold and ff_hot, and sample 3 at ss_cold, `signoff sim` of the pgood bench with 8 samples). The check compares the slow copy with the ramp copy, whose devices draw their own mismatch, against a 20 mV tolerance, and in those samples the two copies' thresholds sit 22 to 40 mV apart while the slow copy's hysteresis is normal (0.102 to 0.115 V) and PG does not drop early. No row judges pg_top_held over samples.
- **With XMW1's body on VOUT the idle bench found TAP at -1.75e9 V at tt**, a false operating point of the res_xhigh_po divider, so XMW1 keeps its own well.
- **The slow copies of the pgood bench met a false divider operating point (-1.15 V)** in two mismatch samples at tt. Both rails are held at zero for the operating point with `.ic`.
- **Limiter plus monitor draws 1.50 uA at ff, 70 C, 1.0 V, low resistance and 1.57 to 1.61 uA at sf, 70 C, 1.0 V** (idle bench at the crossings), against 0.84 uA at tt. The comparator's pair XM2 and XM4 sits in weak inversion with 0.45 V on its gates, so its bias grows exponentially with temperature and threshold. Not fixed yet. The new reference watch (below) leaves the figure at 1.505 uA at ff, 70 C, low resistance, 1.0 V (idle bench with `signoff sim`, 2026-12-24), since it adds only the off currents of its nfets.
- **PG followed VOUT at about half of it for the first 0.2 us of a start-up** (0.27 V at a VOUT of 0.52 V at tt, startup bench on the flat extraction). Below about 0.45 V of VOUT every device of the comparator is in weak inversion and carries only nanoamperes. ARMED stays at 0, so the output stage's nfets are off and the small pull-up on PGB cannot carry PGB along, which leaves PGB near VOUT/2 and XIN with 1 to 2 nA of pull-down, while the rail's ramp of about 3 V/us couples some 10 nA into PG. A wider or shorter XIN did not help (0.20 V at VOUT = 0.5 V either way), and a native pull-down would draw about 46 nA whenever PG is high. A 4.5 x 4.5 um MIM from PGB to VOUT (XCP) now carries PGB up with the rail, so XIN has full gate drive from the start, and a 0.1 pF MIM from PG to VSS (XCG) swamps PG's coupling. PG over VOUT from 0.5 V of VOUT up to 0.85 V reads at most 0.044 at the locked corners and 0.054 at the cap pairings, PG stays under a tenth of VOUT once VOUT passes 0.19 V, and PG rises 9 to 17 ns later than before (`signoff sim` of the startup bench at seven corners, 2026-12-25). The 0.15 V that PG showed with VOUT still at 0 came from the bench: it starts with VREF already at 0.45 V, and that step couples into PG through about 3 fF of wiring between the VREF and PG risers.

## Layout

- **The first DRC run failed capm.2b_a and capm.11**, met3 of the resistor ties too close to the MIM plates. The resistors moved up by 0.3 um.
- **A first planted layout slip also broke DRC.** A gate via of an inner NMOS moved to the wrong RF track was caught by LVS but left a met3 notch, so it was not a clean slip. The planted fault now moves one gate stub of MP2 onto the GP1 track, which LVS alone catches. Joining RFB2 to GP1, the other obvious slip, would also short GP1 to GP2 through CP4's top plate in this floorplan.
- **Magic reports two problems when it writes the GDS**, a disagreement between parent and child cells on the resistors' RPM layer. The RPM written is the same as a lone resistor's, and both DRC decks pass, so the message is left as it is and noted in the script.
- **The drawn core adds about 18 fF to each RF node**, of which 10.5 fF is the bottom plate of its CP to substrate and about 7.5 fF wiring to VSS and VOUT. Magic also counts 39 fF of met4 over met3 in parallel with each CP, about 4% more coupling. The extracted RFP and RFN agree within 0.05 fF.
- **The match's RF straps could not run on m3.** At x = -5 and +5 um they passed within 1.34 um of CM's capm (capm.11, Magic) and 1.2 um of its plate (capm.2b_a), because the plate does not fit between them. Both straps run on m4 over the full height of the match, and the top cell drops them onto the core's m3 tracks with one via3 each.
- **The generator's tap ring around each native unit split the native implant** into pieces closer than 0.7 um (hvntm.2). The four units of the pair are generated without rings, and one drawn ring encloses the row, so the native implant and the thick oxide are one region each. Magic then reports nine disagreements between parent and child on the HVI layer while writing the match; the HVI written is one region and both DRC decks pass.
- **The match's m3 bridge left 0.1 um notches** against the 0.5 um via2 pads (m3.2). The bridge segments are 0.5 um wide.
- **The match is not balanced to the femtofarad.** In its own extraction, with CM at 6 um, RFP carries 5.48 fF to VSS and RFN 7.25 fF, 1.77 fF apart, because CM's bottom plate lies on RFN, and the two pins share 18.0 fF of wiring between them. On the macro's flat extraction the pins carry 20.36 and 22.14 fF to VSS, the same 1.78 fF apart, so the top cell's RF straps add about 1.05 fF to each pin alike (extractions of the CI run of 8ae4605). The imbalance is about 0.5% of the 340 fF that the model finds at the pins at tt.
- **The divider's first dummies extracted as two more res_xhigh_po elements**, generated two-finger snakes with both ends on VSS. The dummies are now strips of the resistor's poly with no contacts, which extract as nothing, so the divider extracts as its three resistors (LVS: 4 devices, 4 ports).
- **The divider's switch drain sat 0.045 um from the VSS rail** (met1.2) after the generator moved its source and drain metal down with no bottom contact. The switch moved up to y = 2.9 um, with its ring on the rail.
- **The comparator's guard rings overlapped in part** where devices of different heights abutted, which broke the contact spacing and Magic's rule against partly overlapping subcells. Rings abut only between equal devices, with 0.5 um gaps elsewhere. Two notches on one net (met2 at a jog of two drains, met1 at XMW3's gate tie) were closed by moving a via 0.2 um and running the tie to the middle of the drain contact.
- **The comparator's input pair is drawn as halves of w = 1 um**, ABBA with dummies, and netgen merges them to the schematic's 2/3. The kit models the narrower fingers with other parameters, and the idle bench fell from 0.836 to 0.797 uA at tt with the drawn comparator (`signoff sim`, 2026-12-25).
- **The top cell's VSS rails broke the wide-metal spacing** (m1.3ab and met1.3b) when the rails of the limiter row and the monitor row were bridged across their whole length, which made a 5 um piece of m1 whose 0.28 um spacing reached the divider's switch. The rows are bridged in 2 um pieces, and the VOUT riser beside the comparator is 2 um wide.
- **The match's height follows CM**, so the top cell reads the size of every leaf from its layout instead of holding numbers.
- **The loop bench needs a storage capacitance**, so the drawn limiter's row runs it at 20 and 100 pF like the locked row.

## Benches

- **wrdata refused to write ("Option 'singlescale' not possible").** The sweep loops reused the name `pav` for the loop's scalar and for the column vector. `let` then wrote into the vector of an older plot, so the columns had different lengths. The loop scalar is now called `level`.
- **The whole macro's RF transient cost 32 s per microsecond**, 20 s of it in the sixteen res_xhigh_po units of the divider, which ngspice evaluates as nonlinear elements. Each divider segment is now one resistor of the same total length (rise_v and hyst_v unchanged to 0.1 mV at tt), and the RF benches step at 40 ps instead of 20 ps (PCE unchanged to 0.01 points and VOUT to 2 mV at -10 dBm). A 1,000-cycle transient of the macro now costs about 18 s of one core.
- **The sense figure interpolated across 1 dB** while its margin at ss_cold was 0.03 dB. The bench now brackets the 1 V crossing a dB at a time and halves the bracket four times, and interpolates inside the last 1/16 dB (bracket_db). At tt this moved the figure from -12.11 to -12.07 dBm with eight points instead of ten.
- **VOUT still crept by up to 5 mV across the averaged window at ss_cold.** The reset between the 5 pF settle and the 100 pF run starts the gate bias nodes afresh, and VOUT then moves on the 100 pF time constant of about 2.5 us. The function bench prints the creep (vout_drift_mv), and pce and sense print the largest over their points (settle_drift_mv). A positive creep makes vout_v read low.
- **A 10 mV settling band read zero at every corner in the load-step bench**, because the clamp holds the 100 to 50 kOhm step to 8 to 11 mV while the RF ripple on VOUT is about 11 mV peak to peak. The step post averages VOUT over one RF period and settles to a 1 mV band. The step settles in 180 to 230 ns with 2 to 2.4 mV of overshoot and no ringing, in line with the loop bench's 91 to 99 deg of phase margin at the time (`signoff sim` at tt, ss_cold and ff_hot, 2026-12-24, with the limiter's earlier two-diode stack).
- **A mismatch sample of the pce bench stopped with "Timestep too small" at the coil node** (sample 5 at tt, 0 dBm, `signoff run` on 2026-12-24). Damping the trapezoidal rule with xmu = 0.4 cleared it but lowered VOUT at -10 dBm at tt from 1.218 to 1.081 V, because numerical damping acts as loss in the high-Q match, and Gear integration is damped the same way. A gmin of 1e-11 S cleared the failing run and left the function figures unchanged to the last digit, so every configuration sets it.
- **The pce bench's 19 points per run set the CI time**, eleven runs of it with the mismatch samples. It now runs every other dB from -18 to 0 dBm and then the two levels beside the best of them, 12 points, and the peak at tt is unchanged (66.91% at -16 dBm).
- **A failed transient inside a sweep passed silently.** At ff, 70 C, resistors and caps high a 1 dB upward sweep stopped with "Timestep too small" at -19 dBm, the failed `meas` left the preset at 0 V, and the next point started from 0 V and read 0.139 V against 0.472 V from above. ngspice goes on with the loop after such a stop, and the posts took whatever records existed. Every RF deck now compares the last time point of each run with its stop time, repeats a run that stops short once with a 10 ps maximum step, writes no record for a point whose runs both stop short, and ends by writing a plan (points meant, points written, runs repeated, the records' stop time). The posts fail when the plan is missing or short of points, when a record does not reach its stop time, and when VOUT creeps by more than 10 mV across the averaged window. The creep bound sits well above what settled points show (at most 2.6 mV over the pce points at tt, `signoff sim` of the pce bench on 2026-12-24) and far below the 0.33 V of a point started from 0 V. The retried runs are printed as `retries`.
- **A mismatch sample of the pce bench ran all twelve points** although its row reads only the peak. A sample now runs -18 to -12 dBm and the two levels beside the best (six points), which leaves the peak of sample 2 at tt at 66.44%, as in the CI run of 296ad14 (`signoff sim` of the pce bench with two samples, 2026-12-24). The post fails if the best point lies at either end of what was swept.
- **With the creep bound the ratio bench failed, and the gate-coupling fault went uncaught** (`signoff run signoff/wendra.toml --release` at commit 59c6c3d, 2026-12-24). The self-biased rectifier of the ratio bench, without its limiter, relaxed from its 3 pF preset with a time constant of about 0.5 us, so VOUT crept by 11.1 mV across the averaged window at -4 dBm and 21 mV at 0 dBm. With the planted fault on the gate coupling, the function run inside the model bench crept by 10.0 mV at tt and 11.5 mV at ss_cold (time constants 0.63 and 0.87 us), so the model bench gave no figure and model_agreement could not go from pass to fail. Both decks now run 1 us on 100 pF before their record begins: the ratio bench's worst creep falls to 2.75 mV at 50 kOhm and 3.06 mV at 100 kOhm (computed from its records) and its row reads 1.763, the function bench reads 1.236 V at ss_cold with 1.4 mV of creep, and the fault's model bench misses model_agreement by 16 points at tt and 62 at ss_cold (`signoff sim` of each, 2026-12-24).
- **`make curves` failed at 100 kOhm at tt and ff_hot** (2026-12-24, commit b49032c), because the pce post refuses a best point at the end of the sweep and the peak into 100 kOhm lies at or below -18 dBm, the bottom of the sweep. The bottom is now a deck parameter (pbottom, -18 dBm by default), and `make curves` sets it to -24 dBm at 100 kOhm, where the peaks fall at -19 to -17 dBm.
- **Concurrent `signoff sim` runs of one bench collide** on their output folder. Runs at other corners go one after another, or with `--out`.
- **The flat extraction made every RF transient of the whole macro about 40% slower** (the function bench at tt took 42 s against 30 s on the schematic leaves and the drawn core, ngspice alone on one core, 2026-12-25). Magic extracts a device per finger, so the native pair runs as 24 instances instead of 2 and the clamp as 10 instead of 1, and the extraction adds 134 capacitors. Merging the native fingers in a copy of the netlist gave 37 s, and dropping the capacitors as well 32.6 s. The configuration wendra took 1,717 s alone (`signoff run` at 3b8c792), 1,110 s of it rows and 606 s the planted faults, of which about 600 s was the gate-coupling fault rerunning the model bench at three corners. That fault is now caught by the function row (0.23 to 0.50 V against the 1 V limit), and the four configurations run side by side in `make signoff`, so CI took 1,735 s (CI run of 8ae4605) and 1,569 s at 188dd51.
- **CI had no room for the modes.** The CI run of 4e6477d took 29.6 minutes with about 11,400 CPU-s of simulation, and the ratio and model runs were its longest. The pce bench now climbs in 1 dB steps from -16 dBm, running the missing neighbour of the best level so far, and stops once the best has a written point 1 dB below and above it (3 to 4 points instead of 12). The ratio bench climbs the same way to the peer's peak, runs the whole-dBm levels around 6 dB above the peer's vertex, and climbs to the own rectifier's peak (6 levels instead of 21). The sense bench brackets from -11 dBm up or down instead of from -15 dBm, and halves the same whole-dBm bracket four times. On the design before the modulator every figure came out as the sweep's: peak PCE 64.6041, 59.8676 and 64.6134% at tt, ss_cold and ff_hot (0.0000 points apart), the 8 mismatch samples 64.31 to 64.94%, pce_ratio 1.831742 against 1.831751 at 50 kOhm and 2.063835 against 2.064499 at 100 kOhm (the largest PCE difference 0.012 points), and sense within 0.05 mdB at the locked corners and ss, 0 C, cap low (`signoff sim` of each deck before and after, 2026-12-25). The CPU per run fell by 63 to 75% for pce and ratio and by 35% for sense. The device stress and the highest power with every device within 1.95 V need the whole sweep, which `make curves` runs (`--at sweep=1`).
- **Seven model runs started together ran out of signoff's 30 minutes** (`bash .ci/run` in a fresh clone of 4505c4d, 2026-12-25). With the crossings' two cap-pairing model rows moved to the top of their file, all seven model runs of make test started in the first seconds beside the pce, ratio and sense runs of four configurations side by side, each got about half a core, and every one of them was stopped at 30 minutes. In the run before, at f791cdb, the pairings' model runs started ten minutes in and every model run took 19 to 24 minutes. The rows are back in their earlier order, and the model bench has a 60 minute limit.

## Backscatter modulator

The modulator (wendra_mod) hangs CMOD1 and CMOD2 (9 x 9 um) from the RF pins onto an nfet_g5v0d10v5 switch of 40/0.5, whose channel is biased from MODB through RMB1 and RMB2 (240 kOhm each). Closing the switch can only add capacitance, so the reflect state sits on the high side of the tuning. The figures below are from `signoff sim` of the modulator bench on the leaf extractions, 2026-12-25, unless another run is named.

- **CMOD at 7.6 um gave abs(dGamma) of only 0.437 at ff_hot.** The off switch's junction and overlap capacitance (about 17 fF) and RMB's end capacitance both come off the reflect state's CMOD/2. 8.5 um gave 0.522 and 9.5 um 0.599 at ff_hot, and 9 um is kept.
- **A wider switch lowered the depth.** XMS at 80 um gave 0.371 against 0.437 at 40 um (ff_hot, CMOD 7.6 um), because its off capacitance grew faster than its on-resistance fell.
- **With CM at 6 um both states moved the same way at ss_cold.** The harvest state sat on the high-capacitance side of resonance, and abs(dGamma) was 0.508. Retuning CM puts the harvest state a little below resonance at most corners (a negative phase of Gamma), so the reflect state crosses to the other side, and ss_cold reads 0.626.
- **The off modulator pulled the node up and cost 87 mV at ff, 70 C, cap high** (function bench on the macro's flat extraction with CM at 6 um: 1.009 V against 1.096 V without the modulator). CM was retuned on that extraction. VOUT at -10 dBm into 50 kOhm at tt, ss_cold, ff_hot, ss/0 C/cap low, ff/70 C/cap high, tt/cap high and tt/cap low:

  | CM (um) | tt | ss_cold | ff_hot | ss, cap low | ff, cap high | tt, cap high | tt, cap low |
  |---|---|---|---|---|---|---|---|
  | 6.0 | 1.177 | 1.158 | 1.086 | 1.209 | 1.009 | 1.126 | 1.194 |
  | 5.4 | 1.199 | 1.219 | 1.095 | 1.136 | 1.074 | 1.192 | 1.169 |
  | 5.2 | 1.192 | 1.222 | 1.090 | 1.090 | 1.088 | 1.201 | 1.146 |
  | 5.0 | 1.178 | 1.213 | 1.081 | 1.034 | 1.097 | 1.203 | 1.117 |

  At 5.2 um the sense bench read -10.45 dBm at ss, 0 C, cap low, over the -10.5 dBm aim, and at 5.4 um it reads -10.72 dBm there and -11.01 dBm or lower at every other corner and pairing, so CM is 5.4 x 5.4 um.
- **The model missed its agreement row at tt by 0.3 points while the modulator was only in the macro** (4.298 points with CM at 5.4 um). Its block runs held the node without the off modulator. The core deck of the model now runs wendra_mod beside the core in its harvest state.
- **The reflect state keeps little power where the node is already high.** At -10 dBm it keeps 26% of the harvest state's pin power at tt, 41% at ff_hot and 10% at ff, 70 C, cap high, and VOUT falls from 1.095 to 0.93 V within the 0.5 us reflect half of the bench there. The planned 51 to 83% assumed a depth of exactly 0.5, and the cap spread forces a larger capacitance step to hold 0.5 at its worst pairing (0.548 at ff, 70 C, cap high). The lowest VOUT over a whole FM0 frame is judged by the uplink row, which comes with the encoder.
- **The switch starts to conduct at the bottom of the range.** At -20 dBm the rail is only 0.13 to 0.31 V and the channel's trough falls below VSS, so XMS's gate sits 0.15 V (tt), 0.30 V (ss_cold) and 0.006 V (ff_hot) above it, and the off modulator takes 8.1, 10.8 and 5.8% of the pin power (`make harvest`, doc/harvest). From -18 dBm up the trough holds VGS at -0.08 V or lower, and at -10 dBm the share is 3.0 to 3.5%.
- **The switch nodes are not balanced in the drawn leaf.** SWP carries 5.08 fF to VSS and SWN 7.61 fF in the leaf's extraction. The difference is under 1% of the node and is in every figure above. Its cause was not traced, and it was not mended.

## Model

The model describes the core at each corner by tables on a grid of VOUT (5 mV to 2.1 V, 19 rails) and drive excess (pin amplitude less VOUT, 0 to 2.6 V, 16 levels), taken from one block run of the extracted core per rail (`benches/model_core.spice`). The run holds the match's CM and native pair as well, because the pair's capacitance follows the drive. Each rail is one transient in which the drive steps through its 16 levels, which costs about 18 s of one core against 35 s for a fresh run per level. The staircase leaves the figures within 0.4% of fresh 0.6 us runs (output current and pin power at 1.2 V, tt).

- **Interpolating the output current directly was steep near the 1 V point**, where 0.05 V of excess moves the current by 15 to 25 uA at tt. The model carries the current as forward charge through a resistance and reverse charge through a conductance, each times a closed-form cycle mean of the drive's excess or deficit, so the tables it interpolates are smooth. Dropping one rail or one level of the grid and interpolating across the gap moved the current and pin power by under 1% above 0.75 V and by up to 10% at 0.45 V, so the low rails are set 0.05 V apart.
- **The first cut started its power sweep at -30 dBm and failed there**, because VOUT stays under the lowest rail below about -23 dBm. The grid now starts at 5 mV, the dynamic-range sweep at -25 dBm, and a point under the grid is a failure of its own kind that the sweep records and that the range search steps over until the first point solves.
- **Extraction failed on a grid with 0.8 V twice**, because ngspice interpolated the staircase's level to 0.7999999999 V at one rail. The records round VOUT and excess to the microvolt, well below the deck's millivolt levels.
- **The simple ripple formula, load current over twice the RF frequency and the storage, read 0.29 mV against 0.49 mV on the transistors at tt.** The model now adds the reverse leak's charge, which flows while the pins are below VOUT, and lets the load discharge only outside the conduction windows (0.45 mV).
- **The split of the pin power into forward, reverse and the rest is a model estimate.** At ff_hot above -12 dBm the rest turns negative, because the two paths' simple shape overstates the reverse loss. Only the sum enters PCE, and it equals the block run's pin power at every grid point.
- **At ff, 70 C, resistors and caps high the model took a low branch of 0.359 V (PCE 9.1%) at -10 dBm into 50 kOhm, where the transistors settle at 1.038 V.** The cause was not the rectifier tables: the monitor's DC sweep in `benches/model_aux.spice` met a false operating point of the res_xhigh_po divider, with TAP far outside the rail, and the aux table then drew 4.83 mA at 0.37 V. The false point appeared only with the sign-off's own ngspice start-up options. The aux current is now read from a 1 mV/us ramp of VOUT, which carries the divider from zero, and the extraction fails if TAP or the limiter's gate leaves the range 0 to VOUT by more than 10 mV. The core's rails are checked for their stop time and retried once like the RF sweeps, with a plan of what was meant and written. A staircase of 0.2 us steps for the aux sweep was tried first and rejected, because the comparator had not settled at the low rails. With the mend the model agrees within 1.12 points at ff_hot_chigh (dynamic range 4.04) and 1.17 points at ss_cold_clow (8.18) (`signoff sim` of the model bench at both pairings, 2026-12-24).
- **The rule "take the solution reached from zero" is compared with the transistors.** The model bench also starts the whole macro from zero on 20 pF for 5 us at -10 dBm into 50 kOhm (`benches/model_start.spice`) and prints the settled VOUT (vout_start_transistor_v) beside the model's, with their difference (start_error_mv). tests/test_model.py gives the solver a curve with three crossings and checks that it takes the lowest one from zero.

### Dynamic range at ff_hot

The model reads the dynamic range at 50 kOhm with the limiter disconnected at 6.2 at tt and 22.8 at ss_cold, and at 3.15 at ff_hot (-16.48 to -11.50 dBm, `signoff sim` of the model bench at commit 4ff9d39 with the model in the work tree, 2026-12-24). PCE falls from its peak of 64.9% at -14.6 dBm to 43.8% at -10 dBm there. The model's loss split puts most of the fall in the reverse path: the PMOS gates sit a coupled fraction of A/pi below VOUT at the crossover of the drive, where both RF nodes are low, so both PMOS conduct from VOUT into the nodes. The effective reverse conductance at ff_hot rises from 8 uS at 0.44 V to 63 uS at 0.82 V. Three attempts were made on the schematic core, each compared with the same CM retuned on the model for the best of VOUT at ss_cold and ff_hot at -10 dBm (model bench with `--schematic`, 2026-12-24):

| Attempt | Dynamic range at ff_hot | Peak PCE ss_cold / ff_hot | VOUT at -10 dBm, ss_cold / ff_hot (model) |
|---|---|---|---|
| schematic core as drawn, CM x 1.08 | 3.22 | 63.0 / 64.9% | 0.997 / 0.986 V |
| 1. MP1/MP2 39/0.5 (longer, and wider by the on-current lost) | 3.57 | 58.3 / 64.5% | 1.002 / 1.046 V |
| 2. CP3/CP4 15 x 15 um (a smaller coupled gate swing) | 3.23 | 63.1 / 65.1% | 0.996 / 0.984 V |
| 3. MP1/MP2 24/0.5 (longer at the same width) | 4.65 | 60.2 / 61.8% | 0.989 / 1.019 V |

Attempt 3 reaches the row at ff_hot but loses the function row's margin. On the transistors with CM at 12 x 12 um the function bench read 0.951 V at ss_cold and 1.055 V at ff_hot, and the sense bench -9.48 dBm at ss_cold and -10.35 dBm at ff_hot (`signoff sim --schematic`), and no single CM lifts both corners above about 1.0 V, where the drawn core now holds 1.020 V at both. Retuning CM alone does not serve either: the model needs 15% more CM for a range of 4.1 at ff_hot, which leaves 0.70 V at ss_cold. A larger CM at ff_hot alone is what the static trim would give. The native MOS pair of wendra_match (Rectifier and match) does this without a trim, because its oxide is thinner at ff while the MIM is low, and the range at ff_hot is now 4.58 (-19.74 to -13.13 dBm) with MP1/MP2 unchanged at 24/0.35.

### More range where the PMOS is fast

With the native pair in the match the function row at ss_cold no longer binds the PMOS length, so MP1/MP2 were lengthened again, on the drawn core with the layout redrawn for each attempt. Each attempt was judged by the model's dynamic range at ff_hot (aim 5, row 4), by the peak PCE of the pce bench at the three locked corners (at most 2 points below 66.81, 62.15 and 64.61% of 24/0.35), and by the sensitivity at the locked corners and the cap pairings (at most -10.5 dBm). Every figure is from `signoff sim` with `--samples 0` on 2026-12-24, one run folder an attempt, the baseline run again on the same day; the helper that drew attempts 1 to 4 committed each on its branch, and the figures were measured afterwards.

| Attempt | MP1/MP2 W/L (um) | Dynamic range at ff_hot (model) | Peak PCE tt / ss_cold / ff_hot (%) | Largest loss (points) |
|---|---|---|---|---|
| baseline | 24/0.35 | 4.586 | 66.81 / 62.15 / 64.61 | - |
| 1 | 24/0.45 | 6.014 | 61.55 / 59.17 / 63.06 | 5.26 at tt |
| 2 | 24/0.4 | 5.284 | 63.93 / 60.15 / 64.28 | 2.88 at tt |
| 3 | 18/0.4 (4.5 um fingers) | 5.729 | 62.15 / 59.74 / 62.74 | 4.66 at tt |
| 4 | 24/0.38 | 4.985 | 65.02 / 60.66 / 64.60 | 1.79 at tt |

CP3/CP4 and RFB1/RFB2 were left at 21 x 21 um and 128 kOhm: the smaller coupling capacitor of M1's second attempt moved the range by 0.01 on the MIM-only match (Dynamic range at ff_hot, above), and RFB sets only the gate's DC level, which already sits at VOUT. Attempt 4 is kept. It holds every constraint and lifts the range at every corner the model runs: 8.17 at tt (6.56 before), 18.31 at ss_cold, 4.985 at ff_hot, 4.49 at ff_hot_chigh (4.04) and 9.67 at ss_cold_clow (8.18). The weaker reverse path also helps the thin ff corners: sense reads -11.23 dBm at ff_hot (-11.02), -10.59 dBm at ff_hot_chigh (-10.49) and -10.73 dBm at ss_cold_clow, and the function bench 1.048 V at ff_hot_chigh (1.038 V); sense at ss_cold reads -11.88 dBm. The aim of 5 at ff_hot is missed by 0.015. Between attempts 4 and 2 the range grows by about 0.15 and the peak PCE at tt falls by about 0.55 points for each 0.01 um of L, so the range reaches 5 near L = 0.381 um and the PCE budget at tt ends near 0.384 um; the layout grid of 0.005 um leaves 0.385 um, which by the same slopes loses about 2.06 points at tt. The row dynamic_range (at least 4) is met.

### Dynamic range at the fs corners

The model reads dr_50k of 3.433 at fs, 70 C, resistors and caps low and 3.419 at fs, 0 C, resistors and caps high on the design before the modulator (`signoff sim` of the model bench in signoff/crossings.toml, 2026-12-25), against 4.6 or more at the locked corners. With the off modulator in the node and CM at 5.4 um the two read 3.480 and 3.392 (same bench, merged tree of 2026-12-25). The band's two edges have different causes, from the model's split of the pin power:

| Corner | Edge | VOUT (V) | Match | Forward loss | Reverse loss | Reverse conductance (uS) |
|---|---|---|---|---|---|---|
| fs, 70 C, low | low | 0.436 | 36.3% | 28% | 7% | 18.8 |
| fs, 70 C, low | high | 0.898 | 44.8% | 16% | 31% | 62.8 |
| fs, 0 C, high | low | 0.475 | 39.6% | 25% | 1% | 2.3 |
| fs, 0 C, high | high | 1.021 | 53.5% | 14% | 27% | 49.6 |

The high edge is M1's crossover conduction, with the reverse conductance rising from 4 to 18 uS at the peak to 50 to 63 uS. The low edge is the slow NMOS's forward drop at low drive. In pin power the band spans 4.24 and 4.62, but the match's efficiency rises by 9 to 14 points across it as the node's resistance falls from about 31 to 20 kOhm toward the coil's matched value, which takes the range in available power under 4. Three attempts were made on copies of the leaves' extracted netlists in which the finger widths were changed (no layout was redrawn, MP's length was left at 0.38 um, since its cost at tt is recorded above):

| Attempt | dr_50k fs, 70 C / fs, 0 C | Function tt / ss_cold / ff_hot (V) | Function ss/cap low, ff/cap high (V) | Sense ff/cap high, ss/cap low (dBm) |
|---|---|---|---|---|
| baseline | 3.433 / 3.419 | 1.218 / 1.252 / 1.105 | 1.108 / 1.096 | -11.18 / -10.53 |
| 1. MN1/MN2 16/0.15 | 3.425 / 3.649 | 1.223 / 1.235 / 1.110 | not run | not run |
| 2. MP1/MP2 20/0.38 | 3.477 / 3.500 | 1.208 / 1.247 / 1.102 | not run | not run |
| 3. both | 3.483 / 3.762 | 1.224 / 1.241 / 1.116 | 1.177 / 1.080 | -10.98 / -10.89 |

A wider NMOS adds capacitance that retunes the node, so both edges move down together. A narrower PMOS cuts the high edge's reverse share from 31 to 27%. Attempt 3 is the best and stays under 4, and its pce run at tt wrote only 5 of 12 points (a 100 pF run failed at its first time point from a 0.98 V preset), whose peak read about 61.8% against 64.6%. None was taken. The row stays open in signoff/pending with the figures of the design as built. The levers left are the PMOS threshold at the crossover, which is MP's length and is bounded by peak PCE at tt, and a match that stays flat across the band, which the fixed Q 30 coil does not allow without losing sensitivity.

## Where the design leaves the plan

- **Match trim.** The node capacitance is not trimmed. It sits mostly in the native pair of wendra_match (design notes, Rectifier and match), which the plan allows where it meets the same rows at the same pairings. wendra_match and the macro have no TRIM0 to TRIM2 ports, and no bench searches a code.
- **Limiter bottom resistor.** The plan keeps it near 100 kOhm for loop margin. At 100 to 160 kOhm the stack drew 1 to 2 uA at 1.2 V at tt, so it is 2.4 MOhm, and a 0.2 pF MIM from VOUT to the clamp gate restores the loop (at least 89.5 deg of phase margin on 20 and 100 pF).
- **Limiter diode bias.** The plan asks for diodes near their zero-temperature-coefficient current at the knee. The single 2/120 diode drifts by 0.7 mV/K, because a diode at that current would drop about 1.5 V and put the knee near 1.9 V at tt.
- **Start-up time.** The plan expects VOUT to cross 0.9 V 1.2 to 2 us after RF is applied. The start-up bench crossed it at 0.35 to 0.48 us, and PG rose at 0.51 to 0.66 us (CI run of adb2838), because the rectifier's input resistance stays low while the 20 pF charges.
- **Clamp current.** The plan budgets 300 to 500 uA from the rectifier at 0 dBm into 100 kOhm. At ss_cold the macro settled at 1.84 V with about 125 uA from the rectifier (CI run of adb2838), so the clamp current row holds a larger figure than the rectifier can deliver there.
- **CM size.** The plan's Match section gives CM as 7.5 x 7.5 um. The drawn match raised the node capacitance by about 11%, and CM was 6 x 6 um after the retune on the macro's flat extraction that the plan's Layout section asks for. With the off modulator in the node it is 5.4 x 5.4 um.
- **Two analog configurations.** The drawn leaves share signoff/wendra_leaves.toml and the top cell has signoff/wendra_macro.toml. A listed parent takes every bench that instantiates it, so with the top cell in the leaves' configuration the match's row would read the whole macro's extraction instead of the match's.
- **Modulator coupling.** The plan starts CMOD near 125 fF each. CMOD is 9 x 9 um (about 0.18 pF), because the off switch and RMB's ends take more of the reflect state's capacitance than the start assumed, and abs(dGamma) at ff_hot needs it (Backscatter modulator, above). The reflect state therefore keeps 10 to 76% of the pin power over the corners and pairings, where the plan expected 51 to 83%.
- **Power-good output.** The plan's comparator holds PG low below 0.75 V of VOUT through its output stage alone. That stage has no drive below about 0.45 V, so two MIMs (PGB to VOUT, PG to VSS) now hold PG low there.
