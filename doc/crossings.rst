Crossing runs
=============

The sign-off corners pair slow devices with cold or hot and weak passives, and fast devices
with hot, high supply and strong passives. The crossings are the other combinations that the
specification's ranges allow. Each block's shortest testbench, the start-up, stability and
power-up benches run at six device crossings, and the whole-circuit spin bench runs at both
temperature ends with the plate's Hall coefficient following the mobility law. They are run
once and are not part of CI.

The figures on this page come from one run of ``JOBS=4 make crossings``, which calls
``scripts/crossings.sh`` on the configuration ``bench/crossings.toml``. Its output is in
``build/crossings/``, with ``summary.log``, one log for each bench and each run's deck in
``build/crossings/BENCH/spec/BENCH/CORNER/``. The run took 11.0 minutes of wall time and
27.6 CPU-minutes, with at most four ngspice processes at once. Every figure is from the
schematic, because no layout takes part in these runs. The tree was commit 7670a2b with two
uncommitted changes, the VDDD values of the crossing corners in ``bench/crossings.toml`` and
``.option rshunt=1e12`` in ``bench/stability.sp``.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD (V)
     - VDDD (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
     - Plate
   * - ff_low_hot
     - ff
     - 3.0
     - 1.08
     - 125
     - bcs
     - tc_hall off
   * - ff_high_cold
     - ff
     - 3.6
     - 1.32
     - -40
     - bcs
     - tc_hall off
   * - ss_bcs_cold
     - ss
     - 3.0
     - 1.08
     - -40
     - bcs
     - tc_hall off
   * - ss_bcs_hot
     - ss
     - 3.0
     - 1.08
     - 125
     - bcs
     - tc_hall off
   * - ff_wcs_cold
     - ff
     - 3.6
     - 1.32
     - -40
     - wcs
     - tc_hall off
   * - ff_wcs_hot
     - ff
     - 3.6
     - 1.32
     - 125
     - wcs
     - tc_hall off
   * - tt_hall_cold
     - tt
     - 3.3
     - 1.2
     - -40
     - typical
     - tc_hall on
   * - tt_hall_hot
     - tt
     - 3.3
     - 1.2
     - 125
     - typical
     - tc_hall on

VDDD follows VDD as in the sign-off corners, so 3.0 V goes with 1.08 V and 3.6 V with 1.32 V.
The spin bench receives ``tc_hall`` as ``SIGNOFF_TC_HALL``, and both run decks carry
``tc_hall=1``. The block testbenches feed each amplifier an ideal 10 uA bias and a fixed 2.0 V
VREF (1.5 V REF), so their figures do not include the bias spread of hall_ibias, which is
given in its own table.

Results
-------

A limit is given where the specification or a configuration row sets one. The rows on
switch ordering are judged on the whole circuit, and the block's figure is compared with them
to show the margin that the block alone leaves. The specification requires every block to
settle within one phase (10 us).

startup
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference current (uA)
     - t_start_us
     - Limit
     - Result
   * - ff_low_hot
     - 15.01
     - 0
     - at most 20 us
     - met
   * - ff_high_cold
     - 10.26
     - 0
     - at most 20 us
     - met
   * - ss_bcs_cold
     - 10.71
     - 0
     - at most 20 us
     - met
   * - ss_bcs_hot
     - 15.96
     - 0
     - at most 20 us
     - met
   * - ff_wcs_cold
     - 7.47
     - 0.014
     - at most 20 us
     - met on the rerun
   * - ff_wcs_hot
     - 10.83
     - 0
     - at most 20 us
     - met

At ff_wcs_cold the current enters its 1 % band 14 ns after the 10 us ramp ends. In the
crossing run signoff took the 0.014 us as a figure printed without its unit prefix and marked
the row not measured. The startup bench now lists ``t_start_us`` in ``as_printed``, and a
rerun at ff_wcs_cold (``signoff sim bench/crossings.toml startup``, ``build/runs/startup_x``)
gives 0.014 us, met.

stability
~~~~~~~~~

This table and the hall_avg tables below are from a rerun after A5's input pair got its own
well (``signoff sim bench/crossings.toml stability``, then ``avg_block`` and ``avg_hold``, at
the six crossings, in ``build/runs/cross_stability``, ``cross_avg_block`` and
``cross_avg_hold``, schematic). A5's own margin is 74.8 to 90.5 degrees there.

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_min_deg
     - Lowest loop
     - Limit
     - Result
   * - ff_low_hot
     - 70.5
     - A3
     - at least 60 deg
     - met
   * - ff_high_cold
     - 68.6
     - A3
     - at least 60 deg
     - met
   * - ss_bcs_cold
     - 69.7
     - A3
     - at least 60 deg
     - met
   * - ss_bcs_hot
     - 71.0
     - A4 in reset
     - at least 60 deg
     - met
   * - ff_wcs_cold
     - 71.9
     - A3
     - at least 60 deg
     - met
   * - ff_wcs_hot
     - 73.5
     - A3
     - at least 60 deg
     - met

Every enable sat on a rail in the held state (``enables_off_rail`` is 0 at each corner).

The bench has since gained the current-mode loops of A0, A4's loops with two units of C_F
and the loop of hall_tcset's amplifier. A rerun on commit 668ffc4 (``signoff sim
bench/crossings.toml stability`` at the six crossings, schematic) gives the table below.
Every enable sat on a rail, and hall_tcset's amplifier held its output within 0.23 mV of VQ.

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_min_deg
     - Lowest loop
     - hall_tcset's amplifier
     - Limit
     - Result
   * - ff_low_hot
     - 65.0
     - A4 in reset, two units of C_F
     - 69.9
     - at least 60 deg
     - met
   * - ff_high_cold
     - 61.8
     - A0 in current mode
     - 66.6
     - at least 60 deg
     - met
   * - ss_bcs_cold
     - 62.7
     - A0 in current mode
     - 68.3
     - at least 60 deg
     - met
   * - ss_bcs_hot
     - 64.2
     - A4 in reset, two units of C_F
     - 71.4
     - at least 60 deg
     - met
   * - ff_wcs_cold
     - 61.8
     - A0 in current mode
     - 68.0
     - at least 60 deg
     - met
   * - ff_wcs_hot
     - 68.2
     - A4 in reset, two units of C_F
     - 71.4
     - at least 60 deg
     - met

powerup
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - a0_ma
     - a0_reset_ma
     - Limit
     - Result
   * - ff_low_hot
     - 0.512
     - 0.304
     - at most 1 mA
     - met
   * - ff_high_cold
     - 0.717
     - 0.717
     - at most 1 mA
     - met
   * - ss_bcs_cold
     - 0.717
     - 0.717
     - at most 1 mA
     - met
   * - ss_bcs_hot
     - 0.434
     - 0.304
     - at most 1 mA
     - met
   * - ff_wcs_cold
     - 0.717
     - 0.717
     - at most 1 mA
     - met
   * - ff_wcs_hot
     - 0.471
     - 0.304
     - at most 1 mA
     - met

hall_ibias
~~~~~~~~~~

``bench/blocks/bias_ibias_tt.sp`` has no limit. The branch current ranges from 7.5 to 16 uA
against its 10 uA design value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current (uA)
     - Branch current (uA)
     - Line regulation (%/V)
   * - ff_low_hot
     - 71.2
     - 15.01
     - 1.46
   * - ff_high_cold
     - 48.8
     - 10.26
     - 2.10
   * - ss_bcs_cold
     - 50.9
     - 10.71
     - 2.02
   * - ss_bcs_hot
     - 75.6
     - 15.96
     - 1.50
   * - ff_wcs_cold
     - 35.5
     - 7.47
     - 2.31
   * - ff_wcs_hot
     - 51.5
     - 10.83
     - 1.53

hall_biasbuf (A0)
~~~~~~~~~~~~~~~~~

``bench/blocks/bias_biasbuf_tt.sp``. Settling is to 0.1 % after the phase change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Plate current (mA)
     - Quiescent (uA)
     - DC error (mV)
     - Settling (us)
     - BH range (V)
     - Limit
     - Result
   * - ff_low_hot
     - 0.309
     - 61.0
     - 1.82
     - 0.19
     - 1.79 to 2.36
     - settled in 10 us
     - met
   * - ff_high_cold
     - 0.714
     - 61.3
     - 0.38
     - 0.21
     - 1.70 to 2.47
     - settled in 10 us
     - met
   * - ss_bcs_cold
     - 0.714
     - 60.9
     - 0.50
     - 0.21
     - 1.70 to 2.49
     - settled in 10 us
     - met
   * - ss_bcs_hot
     - 0.309
     - 60.7
     - 1.90
     - 0.20
     - 1.78 to 2.38
     - settled in 10 us
     - met
   * - ff_wcs_cold
     - 0.714
     - 61.3
     - 0.40
     - 0.24
     - 1.72 to 2.47
     - settled in 10 us
     - met
   * - ff_wcs_hot
     - 0.309
     - 61.0
     - 1.48
     - 0.23
     - 1.81 to 2.35
     - settled in 10 us
     - met

hall_refbuf (A6)
~~~~~~~~~~~~~~~~

``bench/blocks/bias_refbuf_tt.sp``. The load shift is the largest change of REF over a DC
load sweep from -10 to +10 uA, and the step figures are for the same load steps in a
transient.

.. list-table::
   :header-rows: 1

   * - Corner
     - Quiescent (uA)
     - REF error (mV)
     - Load shift (mV)
     - Step peak (mV)
     - Step settling (us)
     - Limit
     - Result
   * - ff_low_hot
     - 69.7
     - -1.44
     - 22.4
     - 44.7
     - 0.29
     - settled in 10 us
     - met
   * - ff_high_cold
     - 69.4
     - -1.17
     - 15.9
     - 31.7
     - 0.18
     - settled in 10 us
     - met
   * - ss_bcs_cold
     - 68.6
     - -0.97
     - 16.9
     - 33.7
     - 0.20
     - settled in 10 us
     - met
   * - ss_bcs_hot
     - 69.1
     - -1.18
     - 23.4
     - 46.8
     - 0.32
     - settled in 10 us
     - met
   * - ff_wcs_cold
     - 69.4
     - -1.17
     - 15.9
     - 31.7
     - 0.22
     - settled in 10 us
     - met
   * - ff_wcs_hot
     - 69.8
     - -1.40
     - 22.2
     - 44.3
     - 0.36
     - settled in 10 us
     - met

hall_inamp (A1 to A3)
~~~~~~~~~~~~~~~~~~~~~

``bench/blocks/inamp_tt.sp``. The gain is at code 16 and the trim span is that of codes 0 and
31 against it. Settling is the slower of the two 1 V steps, to 1 mV. The supply rejection is
that of the in-amp alone against a fixed REF, and the noise is at 100 kHz with 300 Ohm
sense-switch resistors. The whole-circuit rows for supply rejection (at least 40 dB) and
noise (at most 30 nV/rtHz) are judged on other benches and are given here for comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (uA)
     - Gain
     - Trim span (%)
     - Nonlinearity (%)
     - Settling (us)
     - PSRR 1 MHz (dB)
     - Noise (nV/rtHz)
     - Result
   * - ff_low_hot
     - 493
     - 101.57
     - -7.95, +7.45
     - 0.032
     - 4.49
     - 54.1
     - 16.8
     - met
   * - ff_high_cold
     - 507
     - 102.04
     - -8.17, +7.66
     - 0.007
     - 2.74
     - 63.8
     - 10.4
     - met
   * - ss_bcs_cold
     - 491
     - 102.12
     - -8.09, +7.59
     - 0.016
     - 2.90
     - 62.9
     - 10.8
     - met
   * - ss_bcs_hot
     - 490
     - 101.84
     - -7.88, +7.40
     - 0.032
     - 4.64
     - 53.6
     - 17.3
     - met
   * - ff_wcs_cold
     - 507
     - 102.00
     - -8.13, +7.62
     - 0.006
     - 3.35
     - 60.6
     - 10.6
     - met
   * - ff_wcs_hot
     - 503
     - 101.56
     - -8.01, +7.51
     - 0.019
     - 5.37
     - 51.1
     - 17.0
     - met

hall_avg (A4, A5)
~~~~~~~~~~~~~~~~~

``bench/blocks/avg_tt.sp`` averages a known four-phase pattern whose exact result is 100 mV.
It has no limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - OUT - REF (mV)
     - Error, second frame (mV)
     - Error, first frame (mV)
     - Supply (uA)
   * - ff_low_hot
     - 99.92
     - -0.077
     - -0.077
     - 183
   * - ff_high_cold
     - 100.30
     - 0.295
     - 0.297
     - 188
   * - ss_bcs_cold
     - 100.13
     - 0.126
     - 0.167
     - 182
   * - ss_bcs_hot
     - 99.95
     - -0.053
     - -0.053
     - 181
   * - ff_wcs_cold
     - 100.24
     - 0.239
     - 0.239
     - 188
   * - ff_wcs_hot
     - 99.97
     - -0.027
     - -0.027
     - 186

``bench/blocks/avg_hold_tt.sp`` runs the same pattern with REF stepping by +1.1, +1.0 and
-0.1 mV in phases 1 to 3, as it does in the whole circuit at tt, and prints the held output
at the end of each phase of the hold window against the value tracked at the end of phase 0.
The common part of the three is the hold switch's charge and, at 125 C, the droop of the hold
node's leakage over 30 us. It has no limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase 1 (uV)
     - Phase 2 (uV)
     - Phase 3 (uV)
   * - ff_low_hot
     - 152
     - 175
     - 216
   * - ff_high_cold
     - -147
     - -145
     - -126
   * - ss_bcs_cold
     - 34
     - 36
     - 55
   * - ss_bcs_hot
     - 88
     - 108
     - 146
   * - ff_wcs_cold
     - -120
     - -118
     - -101
   * - ff_wcs_hot
     - -59
     - -30
     - 14

hall_drv
~~~~~~~~

``bench/blocks/drv_tt.sp`` drives hall_drv with sequencer outputs through 1 kOhm and the
20 fF input wiring of hall_frontend_core, and measures at 20 % of VDD. Its edges are taken
from the phase inputs, so the sequencer's own delay, about 4 ns at tt, is not in them.

In the first crossing run the matrix moved 49.9 ns after the phase edge at ff_high_cold,
short of the 50 ns of the matrix_delay row. The first matrix edge was SB opening after PH3
falls at 40 us. Of the 49.9 ns the level shifter ``xls3`` took 4 ns and the phase delay
``xmd3`` 44 ns, a 300 fF MIM node charged through a PMOS of 0.5 um by 6 um, which is fastest
with ff devices, 3.6 V, -40 C and bcs capacitors. The sign-off corners never combine fast
devices with cold. That PMOS is now 7 um long. The table is the rerun after that change,
``signoff sim bench/crossings.toml drv_block`` at the six crossings and tt, in
``build/runs/drv7b`` (tt gives 64.4, 22.8 and 89.9 ns). BH and BL of one contact never
conducted together (``bh_bl_overlap`` is 0 at each corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Least gap (ns)
     - Bottom plate lead (ns)
     - Matrix delay (ns)
     - Static VDD current (nA)
     - Limits
     - Result
   * - ff_low_hot
     - 78.72
     - 29.57
     - 114.37
     - 40.1
     - 20, 5 and 50 ns
     - met
   * - ff_high_cold
     - 30.08
     - 14.33
     - 57.34
     - 0.55
     - 20, 5 and 50 ns
     - met
   * - ss_bcs_cold
     - 56.54
     - 20.53
     - 83.29
     - 0.19
     - 20, 5 and 50 ns
     - met
   * - ss_bcs_hot
     - 101.76
     - 34.62
     - 134.79
     - 4.88
     - 20, 5 and 50 ns
     - met
   * - ff_wcs_cold
     - 37.15
     - 16.72
     - 66.82
     - 0.56
     - 20, 5 and 50 ns
     - met
   * - ff_wcs_hot
     - 80.34
     - 28.34
     - 108.5
     - 48.1
     - 20, 5 and 50 ns
     - met

With the PMOS at 8 um, and with 7 um before the bench had its input wiring and
``reltol=1e-4``, the bench stopped with "timestep too small" at ph0 at one or two of the
corners (``build/runs/drv8``, ``drv8b`` and ``drv7``). These stops are the numerical trap
described in the design notes, and not a circuit fault.

Enables through skewed phase edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Some enables decode two sequencer outputs that change on one edge (RREF_0 and RREF_2 are
not (ph1 or ph2)), so skew between those outputs could close a switch for a moment.
``bench/blocks/drv_skew_tt.sp`` drives hall_drv through one frame twice, first with every
falling sequencer output 5 ns ahead of every rising one and then 5 ns behind, and counts the
enables that are off before and after an edge but rise above 20 % of VDD in between.
``signoff sim bench/crossings.toml drv_skew`` at the four sign-off corners and the six
crossings (``build/runs/drv_skew_all``, schematic) found no such pulse. The highest level of
an enable that stayed off was 10.8 to 15.7 mV. A copy of an earlier form of the
deck, whose two passes both let the falling outputs lead, by 300 ns, at tt
(``build/runs/drv_skew``), found four pulses to full VDD in each pass (RREF_0 and RREF_2 at
the phase 1 to 2 edge, RSN_2 at the phase 3 to 0 edge and LREF_0 at the phase 0 to 1 edge),
so the count does see a pulse longer than the driver's closing delay.

spin
~~~~

The whole circuit from reset, with the plate's Hall term scaled by the mobility ratio
(1.441 at -40 C and 0.611 at 125 C). This is a rerun with the spin bench as it stands now
(frame 0 at 0 mT, frame 1 at +10 mT, each read 4.8 us into phase 1 of the next frame, 120 us
in all), A5's input pair in its own well and the extracted in-amp: ``signoff sim
bench/crossings.toml spin --corner tt_hall_cold,tt_hall_hot`` in ``build/runs/spin_tc_hall3``.
The cold run stopped once on its time step at 0.31 us and passed when repeated with 1 aF on
every node. The runs took 304 and 268 CPU-seconds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_hall_cold
     - tt_hall_hot
     - Limit
     - Result
   * - sens_mv_per_mt (mV/mT)
     - 12.010
     - 5.084
     - 7.5 to 8.8
     - failed at both
   * - offset_uv (uV)
     - 0.659
     - 1.502
     - at most 60
     - met
   * - idd_ma (mA)
     - 0.763
     - 1.106
     - at most 1.2 (held at tt alone)
     - met
   * - min_gap_ns (ns)
     - 51.5
     - 102.9
     - at least 20
     - met
   * - matrix_delay_ns (ns)
     - 75.6
     - 121.9
     - at least 50
     - met
   * - plate_order_ns (ns)
     - 19.5
     - 32.2
     - at least 5
     - met
   * - phase_faults
     - 0
     - 0
     - 0
     - met
   * - out_glitch_mv (mV)
     - 2.15
     - 1.76
     - at most 6
     - met
   * - plate_ma (mA)
     - 0.708
     - 0.298
     - none
     - -
   * - chain_gain
     - 147.2
     - 62.3
     - none
     - -

The sensitivity rows (function_tt and function_corners) fail as printed, because the plate's
Hall voltage follows the mobility law with tc_hall on. The specification judges the chain
with tc_hall off, and its gain-drift row excludes the plate's mobility drift, so nothing in
the front end compensates it. The bench refers its gain to a fixed 81.6 uV/mT, so its chain
gain carries the mobility ratio. Divided by that ratio, the electronic gain is 102.1 at
-40 C and 102.0 at 125 C (102.1 at tt), and the sensitivity is 8.33 and 8.32 mV/mT, inside
the window. VA - REF stays within -0.64 to +0.64 V in the +10 mT frame of the cold run, well
inside its +-1.0 V range, so no stage clips. The offset divided by the electronic gain instead
of the chain gain is 0.95 uV cold and 0.92 uV hot.

Not run
-------

psrr, noise, drift, trim and the model are not part of the crossings, and spin was not run at
the six device crossings. The mismatch rows were left out (``--samples 0``).
