Design review of the plan
=========================

The plan was reviewed before any circuit work by readers who had only the
specification and the plan, and again after the first loop ran at every
corner (R12 onwards). Each finding below came with a failing case worked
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
     - Lock bench from VCTRL at ground (function_tt), the own rows
       loop_sign_vctrl and loop_sign_fout (a 4.5 us run at every corner), and
       the planted fault tests/faults/swapped_ota_inputs.patch, which must
       fail loop_sign_vctrl. The integrator_park bench prints sign_ok. The
       input order itself was reversed by R13.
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
     - The post scripts print no figure unless the run lasted long enough (30 us
       in the first loop, 15 us after EN since R19),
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

Second round
------------

The second round came from reading the first loop's results at every
corner (R12 to R18 and R24) and from a review of the revised plan (R19 to
R23). R13 is also a case filed against the plan's FOUT interface. Note that
R13 reverses R1's input order: f now rises with VCTRL, so V_C goes to the
OTA's inverting input during INT.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The VCO needed VCTRL = 0.263 V for 40 MHz at slow_cold and 0.932 V at
       fast_hot, while the OTA kept every device saturated with 50 mV to
       spare only from 0.47 to 0.77 V at slow_cold and nowhere at fast_hot.
       supply_sensitivity read 2.02 %/V at slow_cold.
     - serious
     - VCO referenced to VSS (NMOS transconductor mirrored into the ring's
       PMOS source), 40 MHz point between 0.35 V and VDD - 0.35 V. OTA
       cascodes biased for 0.25 V to VDD - 0.25 V.
     - ota_dc (out_low_v, out_high_v) and vco_tune at every corner and
       crossing; supply bench at every corner.
   * - R13
     - With VCTRL at ground the old VCO ran at its fastest, so FOUT started
       at 20 to 25 MHz and stayed above 10 MHz for about 1 us. Logic timed
       for 10 MHz got 40 to 50 ns cycles.
     - serious
     - f rises with VCTRL and the ring has a floor of 15 to 25 MHz, so FOUT
       rises to lock from below. Logic on FOUT is timed for 20 MHz.
     - Own row fout_peak (lock.fout_peak_pct, 0.5% at every corner). The
       test controller's 20 MHz constraint comes with the controller.
   * - R14
     - Supply sensitivity of 1.34 %/V at tt against 0.9 %/V budgeted, while
       the rc_frame bench explained 0.12 %/V. The supply plateaus were not
       settled (the 1.08 V plateau still moved 0.05% per us).
     - serious
     - Loop gain of 0.25 to 0.7 per frame, each plateau's own drift printed,
       and a table of each block's share measured in the loop's conditions.
     - supply bench (sens_pct_per_v, and each supply's frequency and drift
       over its last 2 us, from three 4 us runs that each start near lock)
       at every corner; doc/supply_shares.rst. The stepped plateaus could
       not settle: a 0.24 V step pushed the VCO by about 6%.
   * - R15
     - The capacitance-ratio prediction left f0 at -0.68% at fast_hot, so
       temp_error read -0.87% with a temperature span of only 0.19%.
     - serious
     - The search corrects its prediction once from a second locked run.
     - trim bench, search_f0_err_pct within 0.1% at every corner.
   * - R16
     - Off bottom plates of the DAC settled through leakage, and FOUT still
       drifted by 0.003 to 0.008% per us after lock.
     - serious
     - Every DAC node has a DC path in both states.
     - Own row lock_drift (lock.drift_pct_per_us, 0.001%/us at every
       corner); dac_settle bench.
   * - R17
     - CI took 95 minutes and about 8 CPU-hours on 8 cores, which a 2-core
       machine can't land in 120 minutes.
     - serious
     - About 200 us of loop in all, faster settings checked against
       reltol = 1e-4, planted faults on short rows.
     - .ci/run prints its wall and CPU time, recorded in the README;
       doc/simulator_settings.rst.
   * - R18
     - The trim bench used TC code 8 at every corner, while the specification
       fixes the TC code per process lot.
     - serious
     - A table of TC codes per process corner in design/nominal_codes.spice,
       chosen from block characterization.
     - The trim bench reads the table.
   * - R19
     - Lock, power-up, supply and trim runs came to about 270 us of loop,
       3.0 to 3.75 CPU-hours before block benches.
     - serious
     - One 20 us lock run from power-up per corner for lock_time and startup,
       supply in three 4 us runs side by side, trim runs of 3 us, current
       4 us, VCO sweeps for the starts of five 300 ns points.
     - .ci/run's CPU time.
   * - R20
     - At slow_cold with g = 0.7 and a 5 MHz floor, one frame of slewing
       moved the ring 32 MHz while lock was 28 MHz away, so it landed 8%
       past lock.
     - serious
     - Floor of 15 to 25 MHz, and I_slew x T_floor / C_INT below
       (f_lock - f_floor) / K_VCO at every corner.
     - fout_peak and loop_stability at every corner; the slew check in
       doc/blocks/integrator.rst. At slow_cold the loop still overshot by
       25% until the input switches went from 0.15 to 1 um
       (doc/failures/slow_cold_overshoot.rst).
   * - R21
     - The 40 MHz point may move only 0.33 V inside the OTA's range, while the
       first VCO's gate drive spread 0.43 V over the corners.
     - serious
     - Floor from a copy of IBIAS, the transconductor's V_GS cancelled by a
       matched diode-connected device, and the top of the range tied to the
       code-0 lock frequency of each corner.
     - vco_tune prints the 40 MHz point at every corner and crossing.
   * - R22
     - At fast_hot 0.05 fC of parking charge a frame is 0.08% of f, and the
       measured 0.361 nA of leakage onto VCTRL another 0.058%. Neither is
       there at the 27 C trim.
     - serious
     - 0.015 fC a frame and 0.15 nA at fast_hot. The EN clamp is one
       thick-oxide NMOS (15 pA off at fast_hot), which needs no inner node
       held near VCTRL; the buffer that held one swung across VCTRL in the
       loop (doc/failures/park_buffer_swing.rst).
     - integrator_park at -40, 27 and 105 C at every corner and crossing;
       the lock bench's lock_drift row for what an operating point can't
       show. The charge and current budgets are still missed, both nearly
       all the OTA's (signoff/pending, integrator-park).
   * - R23
     - A 16 us run with a 5 us band test can only show lock within 11 us of
       EN.
     - minor
     - The 20 us run reaches 12 us after EN, written down as the bench's
       reach. A slower design must lengthen the run.
     - lock bench; the README states its reach.
   * - R24
     - The OTA's output stayed on C_INT for the whole frame, so its offset
       counted four times (5.3 times with C0's charge sharing). A 1 mV source
       at INP moved FOUT by 1.27%, and the offset's drift over temperature
       survives the 27 C trim.
     - serious
     - The OTA's output was connected to C_INT in INT only, and two parking
       schemes failed (doc/failures/integrator_offset_weight.rst and
       park_buffer_swing.rst), so the output stays on C_INT all frame and the
       offset counts 4.1 to 4.8 times. Its drift is held by the tighter
       ota_offset_drift row (R28), and the weight is printed per temperature
       (R31).
     - Own rows ota_offset and ota_offset_drift (30 samples at tt);
       integrator_park's offset_weight at every corner; population bench
       with the model.

Third round
-----------

The third round came from reading the lock waveforms, netlists and loop code
of the corners as closed on the schematic (commit 42dc927), from a review of
the revised plan by a reader who had no part in it, and from a trial of its
first fix on that circuit (R34), whose causes were then read out of the
circuit (R35 to R39). Its theme is the loop's dynamics: the OTA's memory
across frames, the VCO's servo and ring feed, and the slow loop they forced,
which left the near-lock figures unsettled and CI near its CPU budget.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - Folding sources of 0.5 uA under a 0.8 uA tail. In the slew one folding
       branch turns off, the mirror's gates fall to about 0.26 V and the OTA
       keeps sourcing for four to five frames after its input reverses
       (14 fC at slow_cold). C_INT had to stay at 1.1 pF, so g was 0.07 to
       0.14, lock took 7 to 9 us and the tail still moved 0.0015 to
       0.009 %/us 15 us after EN.
     - serious
     - Tail servoed from the INP side with the folds above it, so no branch
       turns off in the slew and there is no output mirror (R30, R39); a
       66 fF capacitor from INN to the tail's gate brings the late charge
       under 10%; the sink bias settles within 5 us of power-up. C_INT then
       sized for g of 0.2 to 0.35 (R38).
     - ota_slew at every corner (follow time, memory charge, late charge);
       lock_drift, loop_stability and fout_peak at every corner.
   * - R26
     - Near-lock figures were read before the run settled. locked_run
       computed the window's drift and ignored it, and temp_err_pct moved by
       up to 0.18% at slow_cold when the trim runs went from 4 to 3 us.
     - serious
     - No figure unless FOUT's drift over the window is 0.002 %/us or less.
       The near-lock runs take trapezoidal integration with trtol = 1,
       because ngspice's default left a numerical wander of about 0.002% per
       cycle whose slope over a short window reached the gate
       (doc/failures/near_lock_refusals.rst), and read 1.2 us windows. One run twice as long at each corner shows the
       figure moving by less than 0.01%.
     - pytest cases with a settled and an unsettled tail; the trim bench's
       27 C and -40 C runs at twice their length moved every figure by
       0.0015% or less at every corner (doc/omega_timebase.rst, Near-lock
       runs).
   * - R27
     - The VCO's servo is a two-pole feedback amplifier whose 13 to 14% step
       overshoot was on record only from scratch decks, so a change to CC1
       or to the pair's current would pass CI.
     - serious
     - A step bench of the servo and an own row of 20% overshoot at every
       corner, with its 90% time printed.
     - Own row vco_servo_overshoot on vco_step at every corner.
   * - R28
     - ota_offset_drift allowed 0.3 mV as if the offset counted once, but
       1 mV at INP moves FOUT by 1.27%, so 0.3 mV per sigma is 0.38% of f
       per sigma.
     - serious
     - Limit 0.08 mV, 0.1% of f per sigma at the measured weight.
     - Own row ota_offset_drift (30 fixed-seed samples).
   * - R29
     - CI took 2.5 to 3.15 CPU-hours before the extracted core, the
       population and the flow; on a 2-core machine 3.15 CPU-hours is about
       95 of CI's 120 minutes.
     - serious
     - Faster loop, each run started from the best VCTRL at hand, run lengths
       from g and the start error. 2.5 CPU-hours before the core is drawn,
       2 as the aim.
     - .ci/run's CPU time, recorded in the README. Not met: 2.9 and
       3.2 CPU-hours in two .ci/runs of the same tree (commits 1ed13ef and
       91747ff), as a microsecond of loop costs about 60 s of one core here,
       not 40 (signoff/pending, ci-budget).
   * - R30
     - Folding current well above the tail fattens the output branches: at
       1.2 uA folds each branch carries eight times today's current, the
       mirror's V_GS rises about 0.17 V and the output range's bottom moves
       above every 40 MHz point, or the offset grows to about 1.6 mV if the
       mirror is widened instead, and the gain falls below 66 dB.
     - serious
     - No fixed ratio. The branches stay as lean as the slew allows.
     - ota_dc range, gain and offset at every corner; ota_offset.
   * - R31
     - The offset's weight moves with temperature (5.33 at tt, 4.11 at
       slow_cold), so the 27 C trim removes the offset at one weight only.
     - serious
     - The weight is printed at -40, 27 and 105 C at every corner, and the
       population bench takes each sample's offset times its weight at each
       temperature.
     - integrator_park (offset_weight_m40, _27, _105) at every corner; the
       population bench, which comes with the model (signoff/pending).
   * - R32
     - A near-lock run started 0.85% off (a five-point VCO curve) still
       drifts 0.041 %/us after 2 us at g = 0.25.
     - serious
     - g bounded at the nominal code (R38), runs started from an earlier
       run's VCTRL, each run's length from its g and start error. The run
       lengths take 0.85 of the decay per frame measured in near-lock runs,
       which falls by about 0.3% per degree, and a run at a new supply or
       temperature allows for EN's kick there, read from a 35 ns run.
     - R26's settled gate.
   * - R33
     - The OTA's noise on VCTRL grows about 1.8 times from 1.14 to 0.40 pF of
       C_INT. A 12 us lock run can show lock only within 4 us of EN, and the
       current bench needs 25 locked periods.
     - minor
     - Jitter rebudgeted at the chosen C_INT with the jitter bench. Lock run
       at least 10 us after EN, current run long enough for 25 settled
       periods.
     - lock and current benches; the jitter bench comes with the model
       (signoff/pending).
   * - R34
     - A trial on the landed circuit (folds at 0.9 uA, C_INT 0.4 pF) locked
       in 1.4 to 2.6 us but FOUT overshot by 7.2% at tt and 33% at
       slow_cold, and the OTA lost its gain (49 to 63 dB) and output range.
     - serious
     - The causes were read out of the circuit (R35 to R39), and their rules
       replace a first reading of the trial.
     - Lock runs at every corner and at the two lock crossings (fout_peak,
       loop_stability).
   * - R35
     - At a fixed g one slew step in frequency does not depend on K_VCO, and
       at slow_cold (I_tail/Gm = 104 mV) a step at g = 0.2 is 5.3 MHz, so a
       rule of three slew steps below lock cannot hold against a 12.2 MHz
       floor-to-lock gap.
     - serious
     - One slew step plus FOUT's overshoot after it stays within 0.7 of the
       floor-to-lock gap, and the tail comes down against Gm (I_tail/Gm
       about 80 mV at slow_cold).
     - ota_dc prints i_tail_over_gm_mv; lock runs at every corner.
   * - R36
     - Below its knee the VCO's servo cuts off, x rises to VDD, and coming
       back takes 0.2 to 0.4 us. On a 0.4 V/us ramp the ring stayed at its
       floor up to 0.50 V at slow_cold against a static curve that leaves the
       floor near 0.36 V, then jumped past it.
     - serious
     - The servo stays in regulation at every VCTRL from 0 V up.
     - vco_ramp at every corner and at ff_wcs_cold_low (make crossings).
   * - R37
     - The ring copied the current that charges the servo's node b (R1 x C_b
       about 125 ns), so after a 56 mV step the first frame ran 30% (tt) and
       42% (slow_cold) of the step beyond its final frequency.
     - serious
     - The ring is fed from R1's own current, or MPC's gate is low-passed to
       match R1 x C_b.
     - vco_step's ring_overshoot_pct at every corner.
   * - R38
     - g scales as T_VCO squared, so at slow_cold's nominal code it is 1.46
       times its 40 MHz value, and the OTA delivers only 42 to 70% of its
       charge before the next DCHG. g = 0.5 at 40 MHz would make FOUT run
       1.3 to 4.6% fast on entering the linear range.
     - serious
     - 0.2 <= g <= 0.35 at every corner's nominal-code lock point; the OTA's
       deadline is the next DCHG window.
     - The g table in doc/blocks/integrator.rst; ota_slew's late charge;
       lock runs.
   * - R39
     - Raising the folding current lifts the OTA's range above slow_cold's
       lock point (about 0.51 V); the trial's 0.9 uA folds left no saturated
       output at all.
     - serious
     - Halve the tail first, then folds of about 0.45 uA with lean branches.
     - ota_dc range at every corner.
   * - R40
     - With EN tied to VDD the ring runs while pbias, x and h settle, so
       FOUT's first cycles exceed 20 MHz.
     - moderate
     - EN rises 1 us after the supply settles, or FOUT's logic stays in
       reset until then.
     - README start-up section only, no bench.
