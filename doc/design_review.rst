Design review of the plan
=========================

The plan was reviewed before any circuit work by readers who had only the
specification and the plan. Each finding below came with a failing case worked
through by hand on the kit's numbers. The table keeps what was found, how the
plan changed and which test or run in this project covers it now. "Open" means
that the run is not built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loop sign reversed. At tt with EN rising and VCTRL at 0 V the ring runs
       fast, V_C (0.9 to 1.0 V) sits above V_R (0.6 V), and with V_C on the
       inverting input the OTA pulls VCTRL further down. FOUT stays at 25 to
       37 MHz.
     - serious
     - V_C (during INT) or V_R goes to the OTA's INP, INN stays on V_R, and
       K_VCO's sign is part of the loop equation.
     - Lock bench at tt from VCTRL at ground (function_tt), and the planted
       fault tests/faults/swapped_ota_inputs.patch, which must fail
       function_tt. The integrator_park bench prints sign_ok.
   * - R2
     - VCO gain 3 to 5 times too high. A plain PMOS source at slow_cold has
       K_VCO of 190 to 350 MHz/V, so g reaches 0.7 to 1.5, the loop overshoots
       by about 5% and above g = 2 it limit-cycles.
     - serious
     - Degenerated VCO current source with abs(K_VCO) of 120 MHz/V or less,
       Gm held to +-30%, C_INT sized from the measured K_VCO, g between 0.1
       and 0.6 at every corner.
     - vco_tune bench (f and K_VCO against VCTRL) at every corner, and
       lock.overshoot_pct (loop_stability) at every corner.
   * - R3
     - A discharge switch sized for 0.1% of R0 carries 19 to 31 fC of channel
       charge, 2 to 3% of V_C, with a part that scales as Vth/VDD (1 to 2 %/V),
       and its leakage at fast_hot droops V_C by about 6 mV over INT.
     - serious
     - Small minimum-L switch at about 1% of R0, cancelled by a matched
       always-on NMOS in R2. Held-V_C ratio budgets of 0.1% over supply and
       0.15% over temperature, 20 nA on C0 and 0.5 nA on VCTRL at fast_hot.
     - rc_frame bench at 1.08, 1.2 and 1.32 V and -40, 27 and 105 C, then
       supply.sens_pct_per_v and trim.temp_err_pct at every corner.
   * - R4
     - A coarse search with fine at 16 leaves up to one coarse step, which
       fine can't remove. About a quarter of parts end outside +-0.1%.
     - serious
     - Coarse search with fine at zero, then fine. The model's code is the
       exhaustive nearest code.
     - The trim bench searches in that order. The pytest cases of the trim
       script (residuals of 0.05, 0.5 and 0.95 coarse step, a fine section 20%
       short) are open with the script.
   * - R5
     - The lock and powerup benches pass a stuck loop, because t_lock is
       taken against the run's own final frequency.
     - serious
     - The post scripts print no figure unless the run lasted 30 us or more,
       FOUT ends within 30% of 10 MHz, VCTRL ends 0.1 V or more from both
       rails and the 0.5% band held over the last 5 us.
     - tests/test_measure.py: FOUT stuck at 25 MHz, FOUT still ramping, a
       short run, VCTRL at either rail and garbled input files must all fail.
   * - R6
     - The first-cut DAC reached only 8.7 to 9.0 MHz at the nominal code,
       -21 to -23% at the top of its range, and a first fine step of 0.17 to
       0.25%.
     - serious
     - C_fixed of about C_nom/1.3, nominal coarse code near 22, span to
       C_nom/0.7, and a shunt cap at the fine coupling node.
     - dac_codes bench over every code.
   * - R7
     - An OTA output parked 50 mV away from VCTRL on 10 fF dumps 0.5 fC into
       C_INT each update, 0.24 to 0.48% of f, drifting with temperature.
     - serious
     - Outside INT the OTA's inputs are equal and the charge put into C_INT
       is 0.05 fC a frame or less.
     - integrator_park bench at -40, 27 and 105 C.
   * - R8
     - The jitter budget left out the VCO current source (about 30 ps) and
       the OTA noise on C_INT (about 35 ps), so the sum is about 62 ps
       against 60 ps.
     - minor
     - Budget rewritten. Jitter is the row with no margin.
     - Open: the jitter bench comes with the model.
   * - R9
     - Lock and powerup need about 1340 VCO periods each and a full trim
       search about 1900, about 3 CPU-hours in all.
     - minor
     - All benches in parallel, the trim bench at 6 loop runs of 12 us or
       less starting near lock, planted faults aimed at rows judged at tt
       alone.
     - CI wall time recorded in the README.
   * - R10
     - Curvature from the resistors' second-order TCs and ln(1 + x) is 0.23
       to 0.25% over -40 to 105 C against 0.2% budgeted.
     - minor
     - Budget raised to 0.25%, total 0.69% of 0.8%.
     - trim.temp_err_pct at -40, -10, 60 and 105 C.
   * - R11
     - A count read after osc_en = 0 returns the old count, because the
       handshake needs FOUT edges.
     - minor
     - count_valid and busy status bits.
     - Open: the test controller's bench case that stops FOUT during a gate.
