Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding
below came with a failing case, and the plan was changed before the blocks were drawn up.
A second reading of the plan added findings R1 to R3. The last column names the bench, row
or run that shows the case is handled. "spin" and the other bench names are the
configuration's benches in ``signoff/hall.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 14

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The plate's mobility law left on in the spin bench moves the mid-code sensitivity to
       11.7 mV/mT at ss_cold and 5.1 mV/mT at 125 C, outside the function window, while
       turning it off everywhere would drop the 0.72 mA cold plate load.
     - misses a row
     - The plate model has two switches. ``tc_res`` scales the arms with the mobility and
       ``tc_hall`` scales the Hall term. spin, drift and trim run ``tc_res`` on and
       ``tc_hall`` off.
     - function_corners; plate tests in ``tests/test_plate.py``
   * - 2
     - A held phase with a stopped clock has no unique DC solution, and with the averager's
       summing node floating A4 rails, so supply rejection and noise would read a rail or
       divide by zero.
     - misses a row
     - The held state is reset. Reset gives phase 0, A4 in reset, A5 tracking and every
       sampling capacitor cleared on the switch reference with its VA and summing-node
       switches open. psrr and noise print the in-amp part and the averager part apart.
     - psrr_1mhz, noise_100khz
   * - 3
     - A4 and A5 offsets come after demodulation and give a worst of ten seeds near 50 uV.
     - misses a row
     - A4's reset leaves only half of its offset at OUT. A5's input pair is sized for about
       0.3 mV. A budget line of 15 uV covers both.
     - residual_offset_mismatch
   * - 4
     - Averager switches changing on one edge were not ordered, so a transfer switch
       closing 1 ns early puts 620 uV of error at the input.
     - misses a row
     - hall_drv delays every closing switch and opens every opening one fast, so pairs on one
       edge are ordered, and summing-side switches open before VA-side ones.
     - switch_gap, plate_order, matrix_delay (from spin)
   * - 5
     - With VDD up and VDDD absent the level shifters can turn on one contact's BH and BL
       switches together, and A0 drives 9 mA into VSS.
     - blocks function at power-up
     - hall_drv holds every enable low from a VDD-domain power-on pulse until VDDD is
       present, and interlocks BH and BL of each contact in the VDD domain.
     - powerup_current
   * - 6
     - Start-up time counted from 90 % of a 1 ms ramp is negative for a good reference and
       passes a reference that tracks VDD by coincidence.
     - misses a row
     - Time is counted from VDD at its final value, for 10 us and 1 ms ramps.
     - startup
   * - 7
     - About 42 whole-circuit transients at 4.8 CPU-minutes each nearly fill CI's budget.
     - breaks the CI budget
     - spin is reset plus four frames and drift one frame pair a temperature. Each bench's
       CPU time is recorded in the README.
     - README, CPU time table
   * - 8
     - The noise budget was set at 25 C. At ss_hot the input pairs, switches, R1 and kT/C add
       to about 27 nV/rtHz against 30.
     - weakens the margin
     - The budget is written at ss_hot, with input devices of about 800 um2, R1 below
       2 kOhm and sampling capacitors of 2 pF or more.
     - noise_100khz at every corner
   * - 9
     - Every absolute gain error is a loss, so a plate at 0.95 needs code 29.6 of 31.
     - weakens the margin
     - R4/R3 is built about 1.5 % high, so code 16 is near the target at tt.
     - sensitivity_trimmed at plate_gain 0.95, 1.0 and 1.05
   * - 10
     - The planned circuit fault described the plan's own wiring and could not fail.
     - the fault could not fail
     - The fault swaps phase 2's sense wiring (INP = C4, INN = C2), which halves the
       sensitivity.
     - the fault ``tests/faults/phase2_sense_swap.patch``
   * - R1
     - The reset text both held phase 0 on the matrix and kept every matrix switch open until
       reset was released. Followed literally, A0 has no feedback and rails, the sense
       inputs float, and the held-state benches measure a disconnected front end.
     - misses a row
     - The matrix is held open only from the VDD power-on pulse until VDDD is present.
       After that reset selects phase 0 with its BH, BL, Kelvin and sense switches closed.
       A0 also has a local 300 kOhm feedback path, so it stays near VREF while the matrix is
       open.
     - powerup (a0_reset_ma, bhs_reset); psrr and noise run in that state
   * - R2
     - Applying the sign on transfer gives the plus and minus samples the gains C_S and
       C_S + Cp, so 3 mV of amplifier offset leaves 30 uV against a 10 uV allocation.
     - misses a row
     - Phases 0 and 1 are bottom-plate sampled and transferred together. Phases 2 and 3
       are transferred live through an inverting, stray-insensitive path whose capacitor
       is connected to the summing node while A4 is in reset. Every stray is then driven
       or held at the summing node at both charge-defining instants. Strays are in the
       averager netlist.
     - residual_offset, residual_offset_mismatch (from spin)
   * - R3
     - A start-up bench that compares the current with its own final value passes a
       reference stuck at zero current.
     - misses a row
     - The band is 1 % of the live operating-point current of the same corner, which is
       first checked against 5 to 20 uA. Each ramp starts from 0 V with every node
       discharged, and a band never reached prints the whole window, so the row fails.
     - startup

Review of the first landing
---------------------------

The first whole front end was run as CI runs it and its netlists and waveforms were read.
Findings L1 to L8 each came with a failing case. Those still open stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 14

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Whole-circuit transients stopped with "timestep too small" on clock edges at
       ss_cold, ff_hot, five of ten seeds, every drift run, the trim run and the fault run.
       The node named and the time of the stop moved with every small change.
     - blocks 12 rows and the fault
     - The whole-circuit benches run the sequencer as its RTL through d_cosim, each output
       through a kit buffer at VDDD, and spin checks the phase sequence. drift runs one
       ngspice process a temperature. The kit-cell netlist, now with a wire load on every
       net, stays in the power-up bench.
     - every spin, drift, trim and fault run of ``signoff run`` gives a value;
       spin.phase_faults
   * - L2
     - CI took 46 minutes with most whole-circuit runs stopping early, and would need about
       400 CPU-minutes with all of them finishing on the kit-cell sequencer.
     - breaks the CI budget
     - The RTL sequencer halves a spin run, and spin reads its offset from the first frame.
       With the cuts of C1 to C3 below, CI on a clean clone of 3f4bd25 took 28.3 minutes on
       8 cores and 193 CPU-minutes with the extracted in-amp in every whole-circuit row. The
       trim search now runs on the model, and spin is still above 3 CPU-minutes.
     - CPU time table in the README; spin's time open in ``signoff/pending``
   * - L3
     - Supply rejection at 1 MHz is 28.8 dB at ss_hot. REF carries the ripple, since A6
       no longer regulates at 1 MHz, and A3 does not pass it to VA.
     - misses psrr_1mhz
     - A6 is a current-mirror OTA compensated by 50 pF of decoupling on REF, so its output
       gates hang on diodes to their own rails. The psrr bench prints the REF and plate
       parts.
     - psrr_1mhz at every corner
   * - L4
     - The noise bench's operating point comes from ngspice's transient fallback and leaves
       the matrix open, and the stability bench rests on the same fallback.
     - misses noise_100khz
     - The noise bench holds the reset phase's enables as sources and gives its total only
       when BHS, VA and the 100 kHz gain show the held state. The stability bench converges
       with 1 TOhm from every node to ground. Neither falls back to a transient.
     - noise_100khz and phase_margin at every corner
   * - L5
     - A5 has 59.8 degrees at ff_hot, and A0's loops close through resistor stand-ins for
       the matrix and plate.
     - misses phase_margin
     - A5's Miller capacitor grew to 7.4 pF. A0's loops are broken with hall_spin in phase 0,
       its enables from the driver's gates, and the plate model as the load, and a second
       pair covers the matrix open.
     - phase_margin (pm_a0, pm_a0open, pm_a5)
   * - L6
     - While A5 holds, OUT carries spikes of +48 and -40 mV at ss_hot 0.3 us after falling
       clock edges.
     - weakens the output
     - A5 has its own bias line, the switch reference is REF through a 0.74 us filter, and
       the hold capacitor returns to REF. The datasheet states the valid window.
     - output_glitch (spin.out_glitch_mv, at most 6 mV)
   * - L7
     - 780 Ohm trim segments give 0.48 % a step, and the bypass resistances add, so code 31
       is about +7.2 %.
     - misses trim_law
     - Segments of 6.22 um rppd units sized with the bypass resistance counted, and NMOS
       bypass switches halving from 160 um at bit 0 to 10 um at bit 4.
     - trim_law in signoff/hall_inamp.toml, extracted
   * - L8
     - A trim-segment fault can't fail sensitivity_trimmed, because the search picks another
       code.
     - the fault could not fail
     - The second circuit fault is a slip in the REF divider, which fails the model's
       nonlinearity. Tapped at half of VREF it would not fail, because A3 stays linear down
       to about 0.2 V (see the design notes), so the planted slip taps the divider one unit
       above VSS, which puts REF near a quarter of VREF.
     - the [[fault]] entry on nonlinearity_typical

Review of the changed averager and reference
--------------------------------------------

The averager that was built differs from the plan's, A6 became a current-mirror OTA
compensated by the decoupling on REF, A5's hold capacitor returns to REF and the switch
reference is REF through a filter. The changed plan was reviewed against the specification
alone, by hand calculation and a charge model of the averager with ideal switches. Findings
AR1 to AR10 follow, with the design's answer to each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 14

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - AR1
     - RREF_0 = not (ph1 or ph2) goes high for the skew between ph1 falling and ph2 rising,
       while LREF_0 closes, so C_S0 is shorted on REFS. With 0.5 ns of skew and 2 kOhm
       switches 6 % of the sample is lost, 90 uV at the input.
     - could miss residual_offset
     - Every enable reaches its switch through hall_drv's delay cell, whose rise is slow and
       whose fall is fast, so a pulse shorter than the closing delay (tens of ns) never
       closes a switch. The decode is unchanged.
     - drv_skew block bench at the sign-off corners and the six crossings, outside CI
       (``doc/crossings.rst``), with 5 ns of skew either way
   * - AR2
     - C_S0 and C_S1 are sampled against REFS, so A4's offset is not cancelled by its
       auto-zero and Vos4/2 stays at A4, Vos4/200 at the input. With A5's offset and
       pedestal the line reads 26 uV against its 15 uV allocation for 1 mV sigma per
       amplifier.
     - weakens a figure
     - None. The ten mismatch seeds give 3.0 to 14.8 uV, schematic, against 60 uV (and the
       30 uV stretch).
     - residual_offset_mismatch
   * - AR3
     - The averager's noise estimate left out the kT/C of A5's hold capacitor and the noise
       that C_F keeps when A4 leaves reset, where REF noise above the switch-reference
       corner is sampled. About 10 nV/rtHz against the 5 allocated.
     - weakens a figure
     - The noise bench adds the hold capacitor's kT/C and integrates .noise between the
       summing node and the switch reference in the reset state (1 kHz to 1 GHz), counted
       1.5 times for C_F and the two precharged sampling capacitors. The total is 17.7 to
       23.4 nV/rtHz against 30.
     - noise_100khz (en_ktc_nv_rthz, en_reset_nv_rthz)
   * - AR4
     - A4's DC gain is not budgeted. Finite gain leaves 1.8/A0 of gain error, 0.42 % of
       drift if A0 falls from 60 to 50 dB over temperature.
     - weakens a figure
     - None. The measured drift of the whole chain is under 0.4 % at every corner.
     - gain_drift
   * - AR5
     - VALID could rise before OUT holds the first result, and a release of RST_N while
       CLK is low could start phase 0 without its track half.
     - weakens a figure
     - None needed. The first running edge starts a whole phase 0 at a rising CLK edge, and
       VALID rises at the start of the second frame's phase 1, when A5 starts holding the
       first frame's result. spin reads each frame while A5 holds it in the next frame.
     - spin (phase_sequence, valid_v); the seq bench checks VALID's edge; the datasheet
       states the valid window
   * - AR6
     - With A4 in transfer the stability deck has no DC point, so A4 sits at a rail.
     - weakens a figure
     - The transfer and hold replicas of A4's loop have 1 GOhm across its feedback, a pole
       near 20 Hz, and the deck has 1 TOhm from every node.
     - phase_margin (pm_a4xfer)
   * - AR7
     - A reset released near a clock edge can leave a one-hot ring with no phase or two,
       which shorts the plate bias through the sense switches.
     - weakens a figure
     - None needed. The release is synchronised by two flops and the phases are decoded
       from a two-bit counter, so every state is one-hot.
     - the sequencer bench, not built yet
   * - AR8
     - The REFS figures were low: a sampling capacitor moves up to 2 pC, and 31 kOhm with
       10 pF is 0.31 us. The 0.74 us holds only in phase 1.
     - cosmetic
     - Comments in hall_avg and the design notes corrected.
     - none
   * - AR9
     - The reset description said every sampling switch is open, while the enables hold
       every LREF and RREF switch closed in reset.
     - cosmetic
     - The description now says that reset clears every sampling capacitor on the switch
       reference with its VA and summing-node switches open.
     - none
   * - AR10
     - REF sits below 0.75 VREF under the in-amp's load, and the A6 and bias current lines
       of the plan are tight.
     - cosmetic
     - None. The benches carry REF as loaded, and the supply current is 0.87 mA at tt.
     - supply_current

One further case could not be shown from the plan: A0's stability with the matrix open at
power-up, through its 300 kOhm hold path. The stability bench covers that state (pm_a0open).

Review of the corners landing
-----------------------------

The front end was run as CI runs it on a clean clone, with every transistor row met at every
corner and seed and the in-amp extracted, and the waveforms of the spin runs were read.
Findings C1 to C5 concern CI's cost and the reading of the held output.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 14

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - CI cost 250 CPU-minutes and 40 minutes on 8 cores, so it would not end within 2 hours
       on two cores. The model and two more faults are still to come.
     - breaks the CI budget
     - C2 and C3 below, every whole-circuit run ends 95 us after the first running edge,
       and drift runs its temperatures one after another so that no job holds more than
       its core. CI on a clean clone of 3f4bd25 took 28.3 minutes and 193 CPU-minutes. The
       trim search now runs on the model, with one whole-circuit run a plate gain (three in
       place of seven). A shorter lead-in was measured at under 2 % of a run and left. With
       the model, the sequencer bench and the flow in, CI on a clean clone of 9fa823b took
       35.5 minutes and 200.7 CPU-minutes. drift then ran its temperatures side by side
       again, and the REF-divider fault moved to the model alone (C5). CI on a clean clone
       of 40cf34e took 24.3 minutes and 178.5 CPU-minutes.
     - CPU-minutes of ``.ci/run`` in the README
   * - C2
     - drift at ss_cold and at ss_hot ran the same three runs, since the corners differ
       only in temperature, which the bench steps itself.
     - breaks the CI budget
     - ss_cold runs -40 and 25 C and ss_hot 25 and 125 C, so the ss process and supply get
       -40 to 125 C once.
     - gain_drift at every corner; ``tests/test_drift.py``
   * - C3
     - The planted phase-2 fault reran the whole-circuit spin run at tt, about 6 minutes
       alone at the end of CI.
     - breaks the CI budget
     - An own row, sense_polarity, takes the hall signal of each phase from hall_spin, A0
       and the plate alone, signed as the averager demodulates it. The fault fails it in
       about 2 CPU-seconds a corner. function_tt is unchanged.
     - the [[fault]] entry on sense_polarity
   * - C4
     - While A5 held, OUT - OUTREF settled on a different level in each phase, and spin
       read its two frames at different places, so the sensitivity mixed two plateaus.
     - skews a figure
     - The cause was A5's input pair in a well on VDD, which lost a quarter of every REF
       step from the hold node. Its well is now tied to its tail, and the plateaus agree
       within 20 uV at tt. Every bench reads each frame 4.8 us into phase 1 of the next
       frame. The datasheet states the valid window and the steps, with a plot of the held
       output over a frame.
     - spin, drift and trim; ``bench/blocks/avg_hold_tt.sp`` outside CI
   * - C5
     - A model bench with a whole-circuit transistor run costs about 25 CPU-minutes at the
       four corners when the REF-divider fault reruns it.
     - breaks the CI budget
     - Both. The model bench's transistor part is one frame at +10 mT, 80 us in all and
       186 to 208 CPU-seconds against about 320 for a frame pair, beside 37 to 43 s of block
       runs. The fault fails an own row, nonlinearity_typical, the nonlinearity at tt alone
       from the bench linearity, which is the model bench without its whole-circuit frame,
       so it reruns block runs and the model at one corner (46 CPU-seconds).
     - the [[fault]] entry on nonlinearity_typical and CI's CPU-minutes

Review of the model landing
---------------------------

The front end was run as CI runs it on a clean clone of b838b49, with every row met and the
four planted faults caught. The model was read against its equations and the trim and model
benches' logs were compared.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 14

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The model's slope at +-10 mT sat 0.24 % below the transistors' at every trim code, so
       the trim on the model chose code 23 at plate_gain 0.95 where 22 is nearest.
     - weakens the trim's margin
     - The plate with its 1 % arm and the matrix on its sense pair gives 1.0025 times the
       nominal hall voltage for its bias. The model's bias run now measures that factor in
       each phase and the model applies it (design notes). The trim bench gave 0.0006,
       0.0099 and 0.0198 % at plate_gain 0.95, 1.0 and 1.05, and chose code 22 at 0.95.
     - trim_model_error at tt, plate_gain 0.95, 1.0 and 1.05
   * - M2
     - REF moves by 0.4 to 2.8 mV at every clock edge, and OUT - OUTREF leaves its held
       value by up to 2.3 mV for 0.2 to 2.1 us after an edge.
     - weakens the output
     - Planned with the drawing of the averager: separate followers of the one divider
       for the in-amp's REF and for the averager and OUTREF, or A6's output impedance cut
       at the edge rate.
     - planned, listed in ``signoff/pending`` (ref_edge_bounce)
   * - M3
     - Every whole-circuit run carries a locked row, so the current-bias mode has about
       20 CPU-minutes.
     - breaks the CI budget
     - Two whole-circuit runs at tt (tcspin), the corners on the model (tcmodel), and the
       transistors at every corner and temperature in ``make tccorners``, recorded.
     - CPU-minutes of ``.ci/run`` in the README
   * - M4
     - Whole-circuit runs stop on their time step at 2.26 us, right after the supply ramp,
       with trouble at the plate.
     - a listed workaround
     - One attempt on a 5 us deck of the trim run at plate_gain 0.95 and code 23. It stopped
       at 2.27 us at pc1 without the sequencer's image, and ran through with it. The event
       is hall_drv's power-on release (1 ns edge at 2.274 us) while all four plate contacts
       float at 0.54 V. The stop is Newton's on a floating node and the circuit is sound,
       so the retry with 1 aF stays (design notes).
     - transient_retries in ``signoff/pending``

Review of the current-bias mode
-------------------------------

The current-bias mode went through five rounds of review of its plan against the
specification and the architecture as built, each reviewer reporting only faults shown with
a failing case. T1 to T20 are the findings, and T21 was found later on the built circuit.
Each has the fix that the built design carries.
Every locked row stays judged in voltage mode.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 14

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - A voltage bias with a first-order TC leaves about -6 % at both ends, since 1/mu is
       not linear in T, and needs 3.27 V across the plate at 125 C.
     - misses the mode's row
     - Current bias: the arms' 1/mu and the hall term's mu cancel. The TC trim spans -250 to
       +1325 ppm/K of plate current in 25 ppm/K steps.
     - tcspin sens_hot_pct, tcmodel sens_tc_model_pct
   * - T2
     - A second-order code needs a trim at -40 C, and rested on a model allowed 2 % of error.
     - cannot be verified
     - No second-order code. The model's TC is held to the transistors'.
     - tcspin model_tc_error_pct
   * - T3
     - Gain TC in the in-amp with a hotter bias put 0.94 V on VA at 125 C.
     - misses VA's span
     - The in-amp stays at 100, and the mode's extra gain is the averager's charge gain of 2.
     - tcspin va_span_v
   * - T4
     - A 2.6 V bias with rsil in R2 had 0.9 % of reach at the hot end.
     - misses the mode's row
     - No reach limit: the plate voltage follows its own resistance.
     - tcset bh_headroom_v
   * - T5
     - The PTAT and ZTC parts' 25 C null moved with the rppd corners by 6 % of V_set at
       the top code.
     - misses sens_25c
     - The code adds or takes away PTAT about V_set's 25 C value, and the gain code is
       picked again after the TC code.
     - tcset plate_spread_25c_pct and tc_ppm per code; trim order in ``trim/hall_tctrim.py``
   * - T6
     - A 100 Ohm R_S at 0.4 mA put BH at 2.95 V at 3.0 V and 125 C.
     - blocks the mode hot
     - About 0.245 mA through about 815 Ohm, with the RS selection.
     - tcset bh_headroom_v at every corner
   * - T7
     - 40 mV across 100 Ohm gave a loop gain of 50 to 100 and 14 us of settling.
     - misses the mode's row
     - 200 mV across R_S, a second input with its own gain stage (DC loop gain 65 to 74 dB
       at the hot feedback factor) and a Miller capacitor chosen by the mode.
     - stability a0cm and a0cmhot, tcset
   * - T8
     - Codes picked on a model allowed 2 % of error are eight TC codes off at 125 C.
     - cannot be verified
     - The model's hot ratio against the transistors' within 0.1 % at tt, the other corners
       recorded.
     - tcspin model_tc_error_pct; ``make tccorners``
   * - T9
     - A V_set filter below 1 kHz was at 47 % when VALID rose.
     - misses sens_25c
     - The filter resistor is bypassed until VALID rises.
     - tcset vset_error_pct
   * - T10
     - C_F = 3.2 C_S is no whole number of units, and R_S's +-10 % left the mode untrimmable.
     - misses sens_25c
     - A charge gain of 2 from two of C_F's four units, and the RS selection.
     - tcspin sens_25c_mv_per_mt; ``bench/blocks/avg_current_tt.sp``
   * - T11
     - The TC code set against S(25 C) taken at another code left up to 1.2 % at the top
       code.
     - misses the mode's row
     - Two candidate codes are run at 25 and 125 C and their ratios interpolated.
     - tcmodel; ``tests/test_tctrim.py``
   * - T12
     - +1000 ppm/K at 0.3125 mA put BH at 2.58 to 2.62 V against 2.60 V.
     - blocks the mode hot
     - 0.245 mA, so the top code leaves BH near 2.2 V at the trimmed RS code.
     - tcset bh_headroom_v
   * - T13
     - The feedback factor is 1/4.6 cold, so a loop set for 60 degrees hot keeps 41 to 52
       degrees at -40 C.
     - misses phase_margin
     - The current-mode Miller capacitor is sized at the cold factor.
     - stability a0cm, part of phase_margin
   * - T14
     - A strong-inversion constant-gm current goes as T^1.5 and leaves 0.69 % at -40 C.
     - misses the mode's row
     - A true PTAT current from a weak-inversion pair across rppd.
     - tcset tc_ppm per code and tc_cold_code10_ppm
   * - T15
     - TC was defined both by the plate current and by V_set, 170 ppm/K apart.
     - misleads the trim
     - Defined once, by the plate current.
     - tcset tc_ppm per code (plate current)
   * - T16
     - Cutting the mismatch seeds' runs removes the chain gain that the offset is referred to.
     - breaks the CI budget
     - No locked run is cut. The mode gets two whole-circuit runs at tt and block runs.
     - CPU-minutes of ``.ci/run`` in the README
   * - T17
     - R_S's tc2 left by a linear V_set gives -0.43 % at -40 C after a trim to S(125 C) =
       S(25 C).
     - misses the mode's row
     - The trim aims S(125 C)/S(25 C) at 0.9974, which splits it between the two ends.
     - tcmodel; ``make tccorners`` at -40 C
   * - T18
     - A 0.3 % model check lets the model's code lie 1.1 codes from the transistors' best.
     - misses the mode's row
     - model_tc_error_pct at most 0.1 % at tt.
     - tcspin model_tc_error_pct
   * - T19
     - An RS code chosen from the plate current leaves up to 3.6 %, and the gain code then
       needs -9.9 %.
     - misses sens_25c
     - RS is chosen from the sensitivity at gain code 16.
     - ``tests/test_tctrim.py`` (plates and R_S at both ends); tcspin sens_25c_mv_per_mt
   * - T20
     - The fixture releases reset 1 us after its 2 us ramp, and a filtered V_set was 18 %
       short at frame 0's read.
     - misses sens_25c
     - Filter bypassed until VALID, V_set from VREF's one divider.
     - tcset vset_error_pct
   * - T21
     - hall_tcset's amplifier kept 35 to 41 degrees, its diode node's pole at 0.87 MHz beside
       a 0.72 MHz crossover, and was in no stability loop.
     - misses phase_margin
     - A shorter diode at 5.3 uA moves it near 8 MHz.
     - stability pm_tcset
