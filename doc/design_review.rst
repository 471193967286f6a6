Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, each working concrete cases at the worst corner.
A second set of cases came from reading the plan later, without simulation.
Each finding that held is kept below with its fix and the bench, figure or
test of this project that covers it. Rows marked "not built yet" stay in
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
     - PG is held low until the VREF-derived bias is valid.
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
     - The model adds the aux current versus VOUT.
     - Storage energy term in ``tests/test_measure.py`` (a known sink lowers
       PCE by exactly I V / P); the model is not built yet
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
     - See the power-good monitor section of the datasheet notes in
       ``doc/design_notes.md``.
     - ``pgood`` (late_vref_pg_low)
   * - S2
     - The locked corners pair ss_cold with high resistance and ff_hot with
       low resistance, which flatters the limiter at both ends.
     - moderate
     - The limiter is sized for ss with low resistance and ff with high
       resistance as well.
     - ``signoff/crossings.toml`` (limiter at the two crossings)
