Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, each working concrete cases at the worst corner.
A second set of cases came from reading the plan later, without simulation.
The changes made while sizing the rectifier and the limiter (CM carrying
most of the node capacitance, a 2.4 MOhm bottom resistor with a speed-up
capacitor in the limiter) were reviewed in the same way, with simulations of
a reconstruction of the changed plan (rows F1 to F4). The first landing
was then read as a review (rows W1 to W6), and the plan's static trim of the
match was reviewed by hand before design work (rows T1 to T5). The model's
first runs at the locked corners were read the same way (row M1). The move of
the node capacitance into an antiparallel MOS pair, in place of the trim, was
reviewed by a reviewer with the specification and the changed plan, who
simulated a copy with the lvt pair (rows N1 to N4). The native pair that was
built came out of N4 and of the model's first run with the lvt pair (N5). The landing of the native pair, the model and the drawn core was read as a review with runs of the benches and the model at corners outside the project's configurations (rows X1 to X8). The plan for drawing the whole macro was reviewed by a reviewer with the specification, the plan's Layout section and the design as it stood, without simulation, and the plan was changed for each finding (rows L1 to L5). The landing of the drawn macro was read as a review with runs outside the configurations (rows D1 to D3), and a reviewer with the specification and the plan's new Modes, Backscatter modulator and Two-stage macro sections worked cases by hand for the lossy match, the switch, the logic and the CI time (rows B1 to B5, of which B3 and B4 belong to the encoder and WENDRA-2 and are kept with them). The datasheet's claims for the monitor and the limiter were then read against runs outside the configurations (row S1). Each finding
that held is kept below with its fix and the bench, figure or test of this
project that covers it. Rows marked "not built yet" stay in
``signoff/pending`` until the part that covers them lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A shunt coil with series MIM keeps only 44 to 54% of the available
       power at 16 to 20 kOhm, and RFB1/RFB2 burn about 2 uW each. At the
       floors VOUT at -10 dBm reaches only 0.87 to 0.93 V at ss_cold.
     - serious
     - Coil in series outside, shunt capacitance at the node (56 to 59%).
       PCE is counted with the RFB loss and the aux current in it.
     - ``function`` (vout_v, match_eff_pct) and ``sense`` (pav_dbm) at every
       corner; extracted core not built yet
   * - R2
     - A series MIM arm moves by 11.5% between cap corners and detunes the
       match by 1.6 to 2.4 dB.
     - serious
     - No MIM in series. CM is a shunt that makes up the node capacitance
       beside the rectifier's own. A static CM trim stays the next step if
       the corners miss.
     - ``function``, ``sense`` and ``startup`` at ss_cold and ff_hot with the
       coil tuned at tt
   * - R3
     - Four plain diode drops spread the limiter knee by 0.4 to 0.5 V from
       ss_cold to ff_hot, so the ff_hot rail stops near 1.5 V.
     - serious
     - Fewer long-L NMOS diodes near their zero-temperature-coefficient
       current, no pfet_01v8_lvt in the stack.
     - ``limiter`` (current from 1.0 to 2.0 V) and ``clamp`` (vout_max_v) at
       every corner
   * - R4
     - A hysteresis switch above TAP has 0.35 V of gate drive and body bias,
       so at ss_cold the hysteresis depends on Vth (6 to 56 mV).
     - serious
     - The switch shorts a bottom segment to VSS with PGB on its gate.
     - ``pgood`` (hyst_v) at every corner
   * - R5
     - VREF rising after VOUT has settled at 0.85 V asserts PG.
     - serious
     - PG is held low until the VREF-derived bias is valid, and armed as in
       S1.
     - ``pgood`` (late_vref_pg_low); see S1
   * - R6
     - Breaking the limiter loop with an ideal source drops the gate pole.
       With a 1 MOhm bottom resistor the margin on 20 pF is near 23 deg.
     - serious
     - Double injection at the clamp gate, bottom resistor near 100 kOhm,
       clamp bench also on 20 pF.
     - ``loop`` (pm_deg on 20 and 100 pF) and ``clamp`` (vout_max_20p_v)
   * - R7
     - The self-biased PMOS gate peaks near 1.5 VOUT while its drain is near
       VSS, about 2.7 V at VOUT = 1.8 V against a 1.95 V rating.
     - serious
     - None possible within the specified technique and devices. CP is kept
       no larger than the PCE rows need, the stress is printed and the
       overstress stays open.
     - ``pce`` and ``clamp`` (mp_vgd_max_v and the other stress figures);
       listed in ``signoff/pending``
   * - R8
     - With series capacitors the rectifier's input net is shared, so PCE
       cannot be measured at its pins without an ideal element inside.
     - serious
     - Coil outside in series, only lossless capacitance inside, pin power
       taken through zero-volt sources in the bench.
     - ``tests/test_pins.py`` (a resistor behind the match reads 100% PCE)
   * - R9
     - The model would leave out the limiter and monitor current and read
       1.5 to 4 points high.
     - moderate
     - The model adds the limiter's and monitor's current versus VOUT from
       a DC sweep of the two blocks at its corner (``benches/model_aux.spice``).
     - ``model`` bench (pce_error_pts, row model_agreement, at every locked
       corner); ``tests/test_model.py`` (an ideal rectifier whose PCE is set
       by the aux current alone, with and without its limiter); storage
       energy term in ``tests/test_measure.py``
   * - R10
     - The CPU budget left out the second load of the ratio row and the
       planted faults.
     - minor
     - Both counted; faults aim at short benches.
     - CI wall time in the README
   * - S1
     - VREF ramps slowly while VOUT sits at 0.85 V. The VREF-derived bias
       works near 0.40 V, TAP (0.425 V) is above VREF, PG rises, the segment
       opens and TAP (0.478 V) stays above the final 0.45 V.
     - serious
     - PG is armed only after the comparator has reported TAP below VREF
       with VREF present, and a reference watch resets the arming while VREF
       is absent. VREF must rise from 0 to 0.45 V within 5 us. A delay alone
       failed at ff_hot, because the mirror lags a VREF step by about 1 us.
       Start-up is not delayed, since VREF is present while VOUT climbs.
     - ``pgood`` (late_vref_pg_low, own row late_vref, every corner); a VREF
       stuck part-way stays open in ``signoff/pending``
   * - S2
     - The locked corners pair ss_cold with high resistance and ff_hot with
       low resistance, which flatters the limiter at both ends.
     - moderate
     - The limiter is sized for ss with low resistance and ff with high
       resistance as well: 337 uA at 1.95 V and 1.86 V at 0 dBm into
       100 kOhm at ss, 0 C, low resistance; 0.16 uA at 1.0 V at ff, 70 C,
       high resistance.
     - ``signoff/crossings.toml`` (rows clamp_current_rlow, vout_clamp_rlow,
       limiter_loss_rhigh)
   * - F1
     - cap_mim_m3_1 moves by +13% and -12% about nominal for a 12 x 12 um
       CM, area and edge terms together. With CM at about 79% of the node
       capacitance the node moves by about 10% either way. At -10 dBm into
       50 kOhm, ff, 70 C, low resistance, cap high (a pairing the locked
       corners do not run) VOUT settles at 0.935 V with the coil at 330 nH,
       and no coil value from 315 to 340 nH holds 1 V at every pairing.
     - serious
     - Not fixed yet. The node capacitance must move to a low-spread source
       (larger rectifier devices or MOS capacitance) so that CM carries 30
       to 40%, or CM gets the plan's static trim.
     - Own rows function_cap_pairings and sensitivity_cap_pairings in
       ``signoff/crossings.toml`` (0.942 V and -9.16 dBm at ff, 70 C, cap
       high); listed in ``signoff/pending``
   * - F2
     - At the same pairing on 20 pF, VOUT settles at 0.936 V and never
       reaches 0.95 V, so a rising threshold at the top of its 50 mV budget
       never asserts PG. The start-up row runs untrimmed.
     - serious
     - Not fixed. PG rises at every pairing with the drawn core and CM
       retuned (at 0.92 V of VOUT at ff, 70 C, cap high), but VOUT settles
       near 0.94 V there, so a threshold at the top of its budget would
       still not assert. It waits on the fix of F1.
     - Own row startup_cap_pairings in ``signoff/crossings.toml`` (0.64 to
       0.91 us at the four pairings, with the drawn core and CM retuned)
   * - F3
     - The weak-inversion stack spreads the limiter knee by about 0.35 V.
       At ff_hot it draws 12.7 uA at 1.4 V and 927 uA at 1.8 V, so at -4 dBm
       into 100 kOhm VOUT stops at 1.51 V instead of 1.78 V and the load
       loses 28% of its power. The top of the 1.0 to 1.8 V rail is not
       reached at ff_hot, and no locked row measures it.
     - moderate
     - Eased, not closed. One nfet_01v8 diode of 2/120 in strong inversion
       replaces the pair (see W5), and the knee spread falls from 0.35 to
       0.19 V. The knee at ff_hot is 1.26 V, so the top of the rail there
       is still not reached.
     - ``limiter`` (v_knee_v); listed in ``signoff/pending``
   * - F4
     - The loop bench's stand-in rectifier (4.2 V behind 5 kOhm) settles at
       1.97 V at ss, 0 C, low resistance, where the macro settles at 1.90 V.
     - minor
     - None: the margin moves by under 15 deg between 5 and 20 kOhm of
       source resistance and stays above 80 deg.
     - ``loop`` (pm_deg)
   * - W1
     - No margin at either locked extreme: sense read -10.03 dBm at ss_cold
       and -10.14 dBm at ff_hot, and function 1.002 V at ss_cold, because CM
       carries about 79% of the node. The drawn core adds to the same node.
     - serious
     - Not fixed. CM was retuned on the extracted core (11.75 um), which
       keeps the locked corners about 2% above 1 V but misses ff, 70 C, cap
       high (0.942 V). Seven attempts at the static trim failed on switch
       loss, on open switches conducting under the RF swing, or on a
       self-holding low state (design notes, Rectifier and match).
     - ``function`` and ``sense`` at every locked corner; own rows
       function_cap_pairings, sensitivity_cap_pairings and
       startup_cap_pairings in ``signoff/crossings.toml``; listed in
       ``signoff/pending``
   * - W2
     - The sense figure interpolated VOUT across 1 dB steps against a
       margin of 0.03 dB.
     - moderate
     - The bench brackets the crossing a dB at a time, halves the bracket
       four times and interpolates inside the last 1/16 dB.
     - ``sense`` (pav_dbm, bracket_db)
   * - W3
     - PCE at the 1 V point (53.6% at tt) is far below the peak (67% at
       -16 dBm, VOUT 0.61 V).
     - moderate
     - Measured: from -13 to -10 dBm RFB takes 8.9 to 7.5% of the pin power,
       the limiter and monitor about 2%, and MN and MP 26 to 37%, so reverse
       conduction sets the fall. One attempt with MN at 8/0.15 left PCE
       within a point, and the sizes stay.
     - ``pce`` (the curve) and ``sense``
   * - W4
     - The settle run left VOUT rising by about 5 mV across the averaged
       window at ss_cold.
     - minor
     - The creep comes from the reset between settle and measurement. The
       benches print it (vout_drift_mv, settle_drift_mv), and a rising creep
       only lowers the figure.
     - ``function``, ``pce`` and ``sense``
   * - W5
     - The limiter knee spread (F3) rested on one structure tried.
     - moderate
     - One recorded attempt: a single nfet_01v8 diode of 2/120 in strong
       inversion against the weak-inversion pair. Spread 0.19 V against
       0.35 V, with every limiter row still met, so it was kept.
     - ``limiter`` (v_knee_v) and ``clamp`` at every corner and at the
       crossings of ``signoff/crossings.toml``
   * - W6
     - The loop bench's rectifier is a voltage source behind 5 kOhm, and
       nothing checked the real macro's loop.
     - moderate
     - A load step on the whole macro while it clamps at 0 dBm on 20 pF,
       100 to 50 to 100 kOhm, prints overshoot and settling time at every
       corner.
     - ``step`` (down_under_mv, down_settle_ns, up_over_mv,
       up_settle_ns)
   * - T1
     - Switches driven from VOUT fall open at low input, so the node sits
       far under its tuned value and a low state holds itself from -18 to
       -16 dBm at ff_hot.
     - serious
     - Banks with native units power up near mid code or at one end, but
       the best of them still held two states at -16 dBm at ss_cold and at
       ff, 70 C, cap high. The trim is not built (W1).
     - Not covered; the trim is listed in ``signoff/pending``
   * - T2
     - A search at -14 dBm lies in a bistable band at ss with cap low and
       cannot rank the codes.
     - serious
     - The trim is not built (W1). A search near -12 dBm from a 1 V preset
       with a floor on the spread of VOUT stays the plan.
     - Not covered; listed in ``signoff/pending``
   * - T3
     - The model had no trim bank and would miss by about 13 points at
       ff_hot.
     - serious
     - The match is not trimmed. The model takes the coil with its loss and
       the pads from an AC run at the corner (``benches/model_match.spice``),
       and runs CM and the native pair with the core
       (``benches/model_core.spice``), because the pair follows the drive.
     - ``model`` bench (pce_error_pts, row model_agreement, at every locked
       corner); ``tests/test_model.py`` (match efficiency of a resistive
       input from the coil's Q)
   * - T4
     - PCE would carry the bank's loss, 9 to 11% at the tt peak.
     - serious
     - The trim is not built. Attempt 1 to 3 measured the bank's share of
       the pin power through zero-volt sources in a scratch bench (7 to 15%
       at -10 dBm), the figure that a bench must subtract.
     - Not covered; listed in ``signoff/pending``
   * - T5
     - An open switch biased at VOUT with its gate at VSS sees 2.70 V gate to
       drain at the ss_cold clamp.
     - serious
     - The attempts used thick-oxide native switches or biased open nodes
       near VOUT/2. The trim is not built.
     - Not covered; listed in ``signoff/pending``
   * - M1
     - The model reads a dynamic range of 3.15 at ff_hot (50 kOhm, limiter
       disconnected), against at least 4. At the crossover of the drive both
       RF nodes are low while both PMOS gates sit below VOUT, so both PMOS
       conduct from VOUT into the nodes, most at ff, 70 C.
     - serious
     - None that holds the other rows. Three attempts on the schematic core
       (MP 39/0.5, CP 15 x 15 um, MP 24/0.5) are recorded in the design
       notes; the last reaches 4.65 but lowers the output at ss_cold to
       0.951 V. The native MOS pair of wendra_match (row N5) moves the
       node against the MIM's spread and brings the range to 4.58.
     - ``model`` bench (dr_50k, row dynamic_range)
   * - N1
     - The model bench stops on the new match's ports, and once they are
       mended it reads the pair from a 0 V AC point, where it is depleted:
       12.1 points of PCE error at tt and 15.0 at ff_hot.
     - serious
     - The match's shunt runs with the core in ``benches/model_core.spice``,
       so the core's admittance holds the pair at every drive and VOUT, and
       the match record keeps the coil and the pads.
     - ``model`` bench (rows model_agreement and dynamic_range at every
       locked corner); ``tests/test_model.py``
   * - N2
     - The pair's junction areas were 12.8 um2 a device against about 28 um2
       for sixteen drawn 5 um fingers. With the larger areas ff, 70 C, cap
       high falls from 1.067 V to 1.044 V at -10 dBm.
     - moderate
     - Source and drain areas and perimeters from 0.33 um stripes, and CM
       retuned with them.
     - ``function`` and ``sense`` at the cap pairings (rows
       function_cap_pairings, sensitivity_cap_pairings)
   * - N3
     - The pair's oxide sees the whole differential swing, the VGD of MN1/MN2,
       2.18 V at the ss_cold clamp, with eleven times the thin-oxide area of
       MN1/MN2.
     - serious
     - The pair is the native nfet_03v3_nvt with its 3.3 V oxide. MN1/MN2 at
       2.18 V join the overstress row.
     - ``clamp`` stress figures (mn_vgd_max); listed in ``signoff/pending``
   * - N4
     - With the lvt pair, sense at ss, 0 C, cap low reads -10.42 dBm on a
       slope of 0.9 V/dB, where the pair starts to invert. Mismatch was not
       run.
     - moderate
     - The native pair is inverted at small swing, so its capacitance is
       present at the bottom of the range.
     - ``sense`` at ss_cold_clow (row sensitivity_cap_pairings)
   * - N5
     - With the lvt pair the model's dynamic range falls to 3.17 at tt and
       2.52 at ff_hot, because the node is small at low drive.
     - serious
     - The native pair (design notes, Rectifier and match): 6.56 at tt and
       4.58 at ff_hot.
     - ``model`` bench (dr_50k, rows dynamic_range and
       dynamic_range_stretch)
   * - X1
     - In a 1 dB upward sweep at ff, 70 C, resistors and caps high the
       100 pF run at -19 dBm stopped 1.4 ns in ("Timestep too small"), the
       failed measurement left the preset at 0 V, and the -18 dBm point read
       0.139 V against 0.472 V from above. The posts took whatever records
       existed.
     - serious
     - Every RF deck checks each run's last time point against its stop
       time, repeats a short run once with a 10 ps maximum step, and writes a
       plan of its points. The posts fail on a missing plan or point, a short
       record, or a creep of more than 10 mV across the averaged window.
     - ``tests/test_rf.py`` on the sweep folders in ``tests/cases/pce_sweep``
       (missing, truncated, creeping, each must fail; complete passes);
       ``retries`` printed by every RF bench
   * - X2
     - The model bench at ff, 70 C, resistors and caps high took a low branch
       of 0.359 V (PCE 9.1%) at -10 dBm into 50 kOhm where the transistors
       settle at 1.038 V; pce_error_pts 32.96 and dr_50k 1.58.
     - serious
     - The cause was a false DC operating point of the res_xhigh_po divider
       in the aux sweep, which put 4.83 mA into the aux table at 0.37 V. The
       aux current is read from a 1 mV/us ramp of VOUT, the extraction fails
       if TAP or the limiter's gate leave the rail, the core's rails are
       checked and retried, and the model bench starts the transistors from
       zero and prints both settled figures.
     - ``model`` bench at ss_cold_clow and ff_hot_chigh in
       ``signoff/crossings.toml`` (rows model_agreement_cap_pairings and
       dynamic_range_cap_pairings); ``tests/test_model.py`` (three
       crossings, the core plan, the divider check)
   * - X3
     - dr_50k read 4.59 at ff_hot against 4, with both PMOS conducting from
       VOUT into the low RF nodes at the crossover.
     - moderate
     - MP1/MP2 lengthened from 24/0.35 to 24/0.38 after four recorded
       attempts (design notes, Model): 4.985 at ff_hot, 8.17 at tt, 4.49 at
       ff_hot_chigh, with at most 1.79 points of peak PCE lost. The aim of 5
       at ff_hot is missed by 0.015; the longer attempts that reach it lose
       2.9 to 5.3 points of peak PCE at tt.
     - ``model`` bench (rows dynamic_range and dynamic_range_stretch); the
       attempts are in the design notes, Model
   * - X4
     - The pce bench swept one way only, so a bistable match would go unseen.
     - moderate
     - ``make directions`` sweeps the pce points up from 0 V and down from
       the clamp level at the three locked corners and the four cap
       pairings, and writes both directions and their largest difference to
       doc/directions with its generator, commit, date and wall time.
     - ``make directions`` and its record in doc/directions (outside CI)
   * - X5
     - At fs, 0 C and fs, 70 C with low resistance PG pulsed high with VREF
       at 0 while VOUT climbed, and dropped near 1.76 V with VREF present,
       because the watch's inverter threshold is an nfet-to-pfet ratio.
     - serious
     - WATCH is pulled down by an nfet on VREF against ten off currents of a
       like nfet on VSS, mirrored 1:4 by a pfet pair, so WATCH sits at a
       full rail in both states and no level rests on an nfet-to-pfet
       ratio. Two mended watches that failed first are in the design notes.
       A VREF lost while PG is high is now seen after about 0.1 ms at tt and
       ss_cold; no row covers that case.
     - ``pgood`` rows late_vref_fs, pg_top_held_fs and pg_noref_low_fs in
       ``signoff/crossings.toml``; start-up at every pairing; idle row
   * - X6
     - The datasheet's curves, 100 kOhm figures and ratings came from commit
       ae09cc9, with the MIM-only match.
     - moderate
     - ``make curves`` redrawn on the current design, with the model from
       ``make sweep`` at the same corners, each figure naming its run.
     - ``make curves`` and the datasheet (outside CI)
   * - X7
     - The last ``--release`` run was on b2ae7cd.
     - minor
     - ``signoff run --release`` run on each configuration at the end, outside
       CI, with each verdict and what held it in the README.
     - README, release verdicts
   * - X8
     - CI took 28.0 of its 30 minutes before the model ran at two pairings.
     - moderate
     - A mismatch sample of the pce bench sweeps only -18 to -12 dBm and the
       two levels beside its best, where its row reads (six points of twelve).
       The CI run of b474f6c, with the model at both pairings and the
       longer function and ratio runs, took 21.3 minutes.
     - The CI time in the README
   * - L1
     - A divider drawn from sixteen res_xhigh_po units and two dummies
       extracts as eighteen nonlinear devices where the schematic has three.
       At about 0.6 s per simulated microsecond for each unit, every
       transient of the whole macro would take about 2.2 times as long and CI
       would pass 45 minutes.
     - serious
     - Each segment is one res_xhigh_po snake, the three side by side between
       dummies, so the extraction holds three resistors like the schematic.
       The dummies are contactless strips of the resistor's poly, which
       extract as nothing. Estimate for separate units: fifteen more
       nonlinear elements at about 0.6 s per simulated microsecond each
       (design notes, Benches: 20 s per microsecond for sixteen units at a
       20 ps step, about half that at today's 40 ps) add about 30 s to each
       3.4 us function run,
       which takes 47 s on the flat extraction today, so the whole-macro
       transients (about 7,000 of the 11,400 CPU seconds of CI) would take
       about 1.65 times as long, and CI would grow by about 9 minutes to
       near 38.
     - The CI time in the README; ``pgdiv_hysteresis`` in
       ``signoff/wendra_leaves.toml`` and the pgood rows on the extraction
   * - L2
     - With the leaves listed alone, every bench of the whole macro would
       join the leaf extractions through ideal nets, so the top cell's RF
       wiring would never be simulated. At ff, 70 C, cap high the function
       margin was 38 mV and 0.49 dB.
     - serious
     - wendra has its layout key in ``signoff/wendra.toml`` and
       ``signoff/crossings.toml``, so every bench that instantiates the macro
       simulates its flat extraction, and the model bench's comparison runs
       read it too. The drawn match raised the differential node capacitance
       by about 11%, and CM was retuned on the flat extraction from 7.5 to
       6 um (design notes, Rectifier and match): the function bench reads
       1.096 V or more at every locked corner and pairing, and sense -10.53
       dBm or lower.
     - function and sense at the locked corners and the pairings, on the flat
       extraction
   * - L3
     - Five more configurations, each running its DRC, LVS, extraction and
       three corners in series, would not fit the 30 minutes of CI.
     - moderate
     - The six drawn leaves share ``signoff/wendra_leaves.toml``, each row
       naming its cell, and the top cell has ``signoff/wendra_macro.toml``.
       The top cannot join the leaves' configuration, because a listed
       parent takes every bench that instantiates it, and the match's row
       then no longer reads the match alone. The four configurations run
       side by side in ``make signoff``. Estimate for a configuration per
       drawn cell: in the runs of 3b8c792 the two analog configurations took
       53 and 54 s one after another, each spending about 10 s on DRC, LVS
       and extraction and the rest on its rows, so seven configurations in
       series would add about 3 to 5 minutes, and side by side well under a
       minute; the long pole of CI is the whole macro's rows in
       ``signoff/wendra.toml``, not the drawn cells' checks.
     - The CI time in the README
   * - L4
     - ``pgdiv_long_segment`` patched only the schematic, so once the divider
       was drawn its copy would simulate the unchanged layout and the faults
       check would fail.
     - serious
     - The patch lengthens the segment in the layout script as well, and its
       entry rebuilds the layout with ``make layout``.
     - The faults check of ``signoff/wendra.toml``
   * - L5
     - ``spice/wendra.spice`` held only ``.subckt wendra``, so a configuration
       that lists the macro could not read its schematic.
     - serious
     - ``spice/wendra.spice`` includes the five leaf files. The model bench
       puts the extracted cells ahead of a deck's includes, because ngspice
       keeps the first definition of a subcircuit.
     - LVS of the whole macro in ``signoff/wendra_macro.toml``
   * - D1
     - From zero at -10 dBm on 20 pF, PG sits at 0.15 V with VOUT still 0
       and follows VOUT at about half of it for the first 0.2 us (0.27 V at
       a VOUT of 0.52 V at tt, 0.27 to 0.29 V at 0.60 to 0.65 V at ss_cold
       and ss, 0 C, cap low), where a load powered from VOUT sees PG at its
       own threshold.
     - serious
     - Below about 0.45 V of VOUT the comparator's output stage has no
       drive. A MIM from PGB to VOUT carries PGB up with the rail so that
       the output pull-down is driven from the start, and 0.1 pF from PG to
       VSS swamps PG's coupling. The 0.15 V at zero came from the bench's
       VREF step through the wiring. The datasheet states PG valid from
       0.19 V of VOUT.
     - ``startup`` (pg_share_max, at most 0.1) at the locked corners in
       ``signoff/wendra.toml`` and at the four cap pairings in
       ``signoff/crossings.toml``
   * - D2
     - The datasheet's 100 kOhm model lines and axis labels start at
       -18 dBm while its transistor points start at -24 dBm.
     - minor
     - The model lines span each load's points and the axis is labelled
       from the lowest point.
     - ``make curves`` (doc/curves.py)
   * - D3
     - The model's dr_50k is 3.43 at fs, 70 C, resistors and caps low and
       3.40 at fs, 0 C, resistors and caps high, against 4.6 or more at the
       locked corners.
     - serious
     - None found. The high edge is M1's crossover conduction and the low
       edge the slow NMOS's forward drop, and the match's efficiency rises
       across the band. Three attempts on the rectifier's widths reached at
       most 3.48 and 3.76 (design notes, Dynamic range at the fs corners).
       The row stays open with its figures.
     - ``model`` (dynamic_range_fs) at fs_hot_rlow and fs_cold_high in
       ``signoff/crossings.toml``; open in ``signoff/pending``
   * - B1
     - The modulation depth was sized on a lossless match. On the Q 30
       coil 27 fF gives abs(dGamma) of 0.32 to 0.37, and RMB's end
       capacitance takes another 12 fF off, so the planned modulator gives
       about 0.2.
     - serious
     - Sized on the extracted match, core and modulator with RMB's ends
       counted: CMOD 9 x 9 um, RMB 240 kOhm, a 40/0.5 switch. abs(dGamma)
       reads 0.548 or more at every locked corner and pairing. CM was
       retuned to 5.4 um with the off modulator in the node.
     - ``modulator`` (delta_gamma, at least 0.5) at the locked corners, at
       the four cap pairings and on the drawn leaf in
       ``signoff/wendra_leaves.toml``; the lowest VOUT over a frame comes
       with the uplink bench (not built yet)
   * - B2
     - A native switch conducts below a VOUT of about 0.8 V, so the macro
       would power up in the reflect state whatever MOD is, and a model
       holding the modulator from one run per state would not see its
       loss at the low end.
     - serious
     - XMS is an nfet_g5v0d10v5, off at VGS = 0, with its channel biased
       at VOUT through RMB in the harvest state. The model's core runs hold
       the off modulator beside the core. At -20 dBm, where the rail is
       0.13 to 0.31 V, the channel's trough still falls 0.01 to 0.30 V below
       the gate and the off modulator takes 5.8 to 10.8% of the pin power.
     - ``make harvest`` (doc/harvest); ``model`` (dr_50k with the modulator
       in place); ``clamp`` (XMS stress, at most 5.5 V)
   * - B5
     - CI would take 40 to 57 minutes with the modes and WENDRA-2.
     - serious
     - Peak searches of 3 to 6 points for the pce and ratio rows, the sense
       bracket from -11 dBm, the rows with the longest runs first in every
       configuration, and a ledger of CPU seconds for each bench from the
       run folders of a whole run.
     - The CI time and the ledger in the README
   * - S1
     - PG claimed valid from 0.19 V, released at 0.8 V on a fast fall, and
       timely with VREF rising during start-up. The knee and hot-current
       limitations named one corner or voltage.
     - moderate
     - Claims narrowed. Circuit unchanged.
     - No bench. Known limitations, ``monitor-vref-partial`` in
       ``signoff/pending``
