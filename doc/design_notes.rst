Design notes
============

Each entry is a failure met while building the front end, with its cause and the fix. Block
figures come from the block testbenches in ``bench/blocks`` (schematic, tt unless named).

Bias chain
----------

Reference current too high
   The first 26 kOhm resistor gave 9.4 uA a core branch, because the hv NMOS was weaker than
   estimated, and the cascode-bias diode sat at 0.12 V. The resistor became 57 kOhm and the
   diode 1 um by 10 um.

Start-up operating point at zero current
   A ramped supply takes its t = 0 value at the operating point. Sources that ramp are written
   as ``dc VALUE pwl(...)`` so the operating point sees the supply.

A6 could not sink 50 uA at ss_cold
   Its bias follows the reference, which gives 7.8 uA there. The output stage became class AB.

A6 offset of -17 mV
   A separate current source into the floating pair did not match the tail branch. The pair now
   sits in series with the input branch and carries exactly half the tail current, with a dummy
   pair in the diode branch. The offset is about 1 mV.

A6 wrong at ff_hot
   One input device sat 0.16 V above the tail and left saturation. The input pair went to
   W/L = 1 and the NMOS output to L = 2 um.

A6 sinking margin 54.6 degrees
   The unity-gain frequency was 2.1 MHz into 20 pF. Two 3 pF Miller capacitors and less input
   gm give 76 to 82 degrees.

A0 oscillated with the matrix open
   The 300 kOhm hold resistor and 2 pF on BHS made a pole at 270 kHz, and the margin fell to
   6 degrees. 1 pF across the resistor gives 71 to 75 degrees.

A0 DC error up to 3.6 mV
   The 1 um input pair was too short. L = 2 um for the pair and 4 um for the mirror give 0.5 to
   1.9 mV.

Supply ripple on REF at 1 MHz
   psrr_1mhz read 28.8 to 37.5 dB. A psrr run at ss_hot with 9.6 mV of 1 MHz ripple on VDD
   found 5.0 mV on REF, because A6's class-AB stage had 0.57 MHz of unity gain there and its
   output gates followed VDD through the translinear references. A6 is now a current-mirror
   OTA whose only high-impedance node is REF, with 50 pF of MIM decoupling (twenty 2.5 pF
   units) as its compensation, so every output gate hangs on a diode to its own rail and the
   decoupling shunts what the output stage still passes. The psrr bench prints the REF and
   plate parts. The schematic gave 45.1 to 51.4 dB at the four corners
   (``signoff sim signoff/hall.toml psrr``, build/runs/lead_pre).

Instrumentation amplifier
-------------------------

Low loop gain
   The first second stage (32/4 at 120 uA) gave 16 dB into the 13 kOhm load of R2 and R3, so
   code 16 read 100.1 at ss_hot and the step took 8.8 us. A 320/2 second stage, 12/4 mirror
   loads and Cc = 12 pF raise the loop gain to 55 to 59 dB and settle in 5.6 us at ss_hot.

Averager and switch driver
--------------------------

Driver nets collided with port names
   Internal nets ``trk``, ``rint`` and ``sh`` were the ports TRK, RINT and SH, because SPICE
   ignores case, and the level shifters drove their own inputs (860 uA static). The internal
   nets were renamed.

Level shifter outputs swapped
   True and complement outputs were the wrong way round, so every phase came out inverted.

Parameter named ``ln``
   ngspice reads it as the logarithm and stops with an undefined parameter. Renamed.

Enable glitches at phase edges
   TRK falls as the next phase rises, so gates of TRK and a phase opened a switch for about
   150 ns. TRK is now combined with the delayed phase, and each OR term is written as the NOR
   of the phases that do not change on that edge.

Averager phase margin
   Nulling resistors below 1/gm2 gave A5 40.6 degrees, and the 12 pF behind the reset switch
   gave A4 47.6 degrees. Longer nulling resistors and 4 pF of Cc for A4 fixed both.

A5 margin at ff_hot
   A5 had 59.8 degrees into its 5 pF load at ff_hot. Its Miller capacitor grew from 5.4 to
   7.4 pF with the 21 kOhm zero resistor kept, which gives 75.7 degrees at ff_hot and 84.1 to
   89.7 at the other corners (stability bench, build/runs/stab3 and stab_tt2, schematic).

Output steps while A5 holds
   OUT - OUTREF jumped by +48 and -40 mV at ss_hot 0.3 us after falling clock edges, while A5
   held. Three paths added up. A4 and A5 shared one PMOS bias line, so A4's output swing
   reached A5's tail through the gate capacitance of A4's current sources. The sampling
   capacitors dumped up to 2 pC into REF at each track edge, and the hold capacitor returned
   to VSS, so OUT did not follow REF. A5 now has its own bias line held to VDD by 1 pF, the
   switch reference is REF through a 31 kOhm and 10 pF filter (0.74 us), and the hold
   capacitor returns to REF. spin prints the largest excursion of OUT from its held value
   over each hold window (out_glitch_mv), 1.83 mV at tt (build/runs/spin_tt_a, schematic).

Held output lost a quarter of every REF step
   While A5 held, OUT - OUTREF settled on a different level in each phase of the hold
   window: at tt and 0 mT the value tracked at the end of phase 0 was 0.212 mV, and the
   plateaus were -0.134, -0.100 and +0.167 mV in phases 1 to 3. REF itself settles about
   1 mV apart from phase to phase, as the in-amp's load on it moves with the matrix. A5's
   input pair sat in a well on VDD, so its 0.6 pF of gate-to-well capacitance held the
   2 pF hold node against VDD, and a quarter of every REF step was lost from the held
   value. The off hold switch was not the path: with REF ideal, A4's output swinging by
   200 mV moved the hold node by less than 0.1 uV. The pair's well is now tied to its
   tail, as in the in-amp's op-amps. In the block bench (bench/blocks/avg_hold_tt.sp,
   ``signoff sim bench/crossings.toml avg_hold``, build/runs/avg_hold, schematic) the
   plateaus now lie within -34 to -15 uV of the tracked value at tt, +26 to +45 uV at
   ss_cold, +70 to +119 uV at ss_hot and -69 to +17 uV at ff_hot, where the hot corners
   include the droop of the hold node's leakage over 30 us. In the whole circuit at tt the
   three plateaus lie within 20 uV of each other (build/runs/spin_hold, extracted in-amp).
   A5's margin at ff_hot is 76.1 degrees in the stability bench, against 75.7 before.

   OUT - OUTREF still steps by up to 0.4 mV at every clock edge and settles within 4 us,
   because REF steps there and OUT follows it through A5 while OUTREF is REF itself. The
   benches read it 4.8 us into phase 1 of the next frame, 0.2 us before the falling edge,
   where it has settled.

Held output read across two plateaus
   spin read frame 0 from 12 to 28 us into its hold window, across the plateaus of phases
   2 and 3 (-0.100 and +0.167 mV), and frame 1 in phase 1, so its offset of 0.29 uV was an
   average of two wrong levels, and its sensitivity mixed two plateaus. drift and trim read
   at yet other places. Every bench now reads each frame at one instant, 4.8 us into phase 1
   of the next frame (``bench/frontend_run.py``), and the runs end 95 us after the first
   running edge instead of 96 to 100 us.

   A first form averaged OUT from 4.0 to 4.9 us into that phase, and the cold crossing run
   at tt_hall_cold gave no value: ngspice's ``meas avg`` failed as out of interval, because
   the quiet hold had only one time point in the 0.9 us window, with the 500 ns largest
   step. A trial deck showed the same measure reading 0 with no error over a window with no
   time point in it. A single instant is interpolated between the points on either side,
   which is exact enough on a settled plateau.

Trim law bent by the bypass switches
   With equal 40 um switches every bit stepped by its units less one on-resistance of about
   55 Ohm, so bit 0 gave 0.46 % against 0.5 % and the law missed by 0.19 % at tt. The
   bypass switches now halve in width from bit 0 (160 um) to bit 4 (10 um), so every bit
   loses the same on-resistance a unit, and the 6.22 um unit is 0.5 % of R4 plus that
   resistance. trim_law is 0.02 to 0.11 % over the corners, extracted.

PMOS half of the trim switches carried no current
   At the 1.1 V of the R4 trim nodes the high-voltage PMOS is off, and a transmission gate
   measured the same as its NMOS alone at every corner. The PMOS was removed, which leaves
   less capacitance at A3's input.

MIM capacitor over the device area limit
   The 89 um Miller capacitors of A1 and A2 broke MIM.g (5625 um2 a device). Each is now two
   63 um halves in parallel.

Via pads under the minimum metal area
   Via-stack pads on Metal2 and Metal4 broke M2.d and M4.d in 448 places. Each via now gets a
   0.3 by 0.5 um patch on the intermediate metal.

Latch-up distance in wide PMOS fingers
   LU.a failed in the 20 um PMOS fingers, whose only tie was a 1 um tap at one corner. Every
   device now has taps of full finger height on both sides.

Port labels off the metal
   Ports on a single channel had a 0.2 um trunk with the label beside it, so LVS found INP,
   INN, REF and T0 to T4 without their devices. Trunks now run 1 um past the last track,
   with the label on them.

Extracted trim bench twenty times slower
   The 2795 coupling capacitors of the extracted in-amp fill the Sparse matrix even in DC,
   so a code took 25 s. The trim bench uses KLU, which gives the same figure to 1e-7 in a
   tenth of the time.

Whole circuit
-------------

Sequencer flops raced with a slow clock
   With the 5 ns clock edge fed straight to the flops, a value passed two flops in one edge
   (the reset synchroniser released in one cycle and the phase register ran from the first
   edge). The kit-cell netlist now has a clock buffer ahead of every flop.

Simulator stalls on the clock and reset pins
   The 1 kOhm source resistance into a few fF of gate made a picosecond node, and ngspice
   stopped with "timestep too small" at the clock edges. The top has an estimated 500 fF pin
   load on CLK and RST_N.

Transient operating point fell to the unpowered state
   ngspice's transient fallback for a hard operating point follows the waveforms from
   t = 0, so ramped supplies gave an all-zero operating point. Operating-point benches set
   ``supply_start=1`` and the supplies stand at their DC values there.

Operating point of the whole front end
   In the reset state ngspice's gmin and source stepping fail on the whole front end with its
   kit-cell sequencer, though each part converges alone. 178 nodesets copied from a transient
   at tt did not help, and the transient fallback left the matrix open. The noise bench now
   holds the 28 switch enables at the levels that hall_drv gives in reset as sources, with the
   analog blocks wired as in hall_frontend_core. With hall_drv itself in that deck Newton and
   both homotopies failed at tt and ss_hot, and at ss_cold the analysis converged to a state
   whose in-amp read 7e11 nV/rtHz. The bench prints BHS's error, VA - REF and the 100 kHz gain,
   and gives its total only when BHS is within 10 mV of VREF, VA - REF within 1 V and the gain
   between 80 and 125. Every corner then converges through dynamic gmin stepping, in 6 s for
   all four, with 12.0 (ss_cold), 13.4 (tt), 15.1 (ff_hot) and 17.2 nV/rtHz (ss_hot)
   (``signoff sim signoff/hall.toml noise``, build/runs/noise_src, schematic). The
   supply-rejection bench is a transient in the reset state, with the 1 MHz responses taken
   by correlation over ten periods, so it needs no operating point at all.

Averager noise estimate short of two terms
   The noise estimate counted the four sampling capacitors' kT/C but not the kT/C of A5's
   2 pF hold capacitor, nor the noise that C_F keeps when A4 leaves reset. In reset C_F sits
   between A4's summing node and the switch reference, so REF's noise above the corner of
   the reference filter, and A4's own, is sampled there once a frame. The noise bench now
   adds the hold capacitor's kT/C and integrates .noise between the summing node and the
   switch reference in the reset state from 1 kHz to 1 GHz. C_F and the precharged C_S2 and
   C_S3 all keep that noise, so it counts 1.5 times at A4's output. At tt the terms are
   12.9 nV/rtHz for the in-amp, 5.7 for kT/C and 14.1 for the reset, 20.0 in all, and the
   worst corner is ss_hot with 23.4 (build/runs/noise_kept, extracted in-amp). Ten points a
   decade give the reset term within 0.3 % of twenty. The resistor noise check moved from the
   in-amp's R1, whose extracted devices are renumbered, to a unit of REF's divider.

Stability bench without an operating point
   Once A0's loops drove hall_spin in phase 0 and the plate model, gmin and source stepping
   failed on the whole stability deck, though every include converged alone and in pairs. The
   fallback left every amplifier near zero, so no loop crossed unity gain and phase_margin
   gave no value in CI. ``.option rshunt=1e12`` gives the floating summing and hold nodes a
   DC path, and Newton then converges at once. The highest resistance on those nodes is
   1 GOhm, and the margins with 1e12 and 1e13 agree within 0.01 degrees at tt. The least
   margin is A3's, 71.8 degrees at tt (build/runs/stab_tt2) and 70.0 at ff_hot
   (build/runs/stab3), schematic.

Transient stall in frame 3
   The spin run stopped at 170 us ("timestep too small") in two runs, one of them with
   ``itl4=100``, on the falling edge where C_S2 starts its live transfer in the fourth frame.
   Frame 2 had passed the same edge. The spin bench now ends after the first whole frame at
   +10 mT (165 us), which the field step at the frame boundary allows. The cause is not found.

Sequencer in Icarus
   A first trial of the sequencer as its RTL through ngspice's d_cosim took the same CPU
   time as the kit-cell netlist and left the flops unknown. RST_N is low from t = 0, so
   Icarus saw no falling edge on the asynchronous reset, and ngspice had cut trtol to 1 for
   the XSPICE devices. The wrapper ``bench/seq/hall_seq_cosim.sv`` now raises the reset for
   1 ns at start, the decks set ``xtrtol=7``, and both bridges switch at half of VDDD with
   no band between, because Icarus counts 0 to X and X to 1 as two edges.

Transient stalls at clock edges
   With the kit-cell sequencer the whole-circuit transient stopped with "timestep too small"
   on clock edges at ss_cold (85 us), ff_hot (35 us), five of ten mismatch seeds, every drift
   run, the trim run and the fault run. The node that ngspice named (CLK, RST_N, a sequencer
   output or pc1) and the time of the stop moved with every small change: wire loads on the
   sequencer nets, ``cshunt``, the clock's edge and drive, 2 pF more on the clock pins. None
   of those was a fix. The whole-circuit benches now run the sequencer as its RTL through
   d_cosim, with each output driven through an ``sg13g2_buf_1`` at VDDD, so the level
   shifters in hall_drv still see a kit cell's edge and load. The kit-cell netlist stays in
   the power-up, psrr and noise benches.

Transient stalls on analog edges
   With the RTL sequencer about one whole-circuit run in twenty still stopped, always a few
   tens of nanoseconds after a clock edge where hall_drv moves a matrix or averager switch
   (the C_S2 transfer switch 157 ns after the falling edge of phase 2, or the matrix 60 to
   72 ns after a rising edge), with pc1 named. Mismatch seed 9 stopped at 130.157 us and,
   once the enable nets had their wire loads, the typical run at 55.072 us. pc1 is the first
   node of the deck that is not held by a source, so its name says little. The stop is not
   tied to one block. 1 aF on every node of any one block (the averager, the in-amp, the
   driver, the matrix and bias blocks, the top level, or the bench) carried the typical case
   through, and so did ``cshunt=1e-18``, ``cshunt=1e-15`` and ``rshunt=1e12``. On the same
   case ``gmin=1e-15`` stopped at the same time and the trapezoidal method at 2.2 us. On
   seed 9, ``cshunt=1e-15`` ran through, while ``itl4=50`` and 1 fF or 0.3 pF on the plate
   contacts stopped at the same 130.157 us. Even a stop and resume of the typical transient
   at 55.04 us, with zero-valued capacitors added and nothing else changed, carried it
   through. The stop is thus a numerical trap of the Newton iteration
   at a switching edge, and no circuit cause was isolated. The whole-circuit benches
   (``bench/frontend_run.py``) repeat a run that stops on its time step with 1 aF on every
   node (``cshunt``), which is a thousandth of any drawn net, and print the number of
   repeats. On mismatch seed 1, which runs through without a repeat, 1 aF on every node
   moved the sensitivity by 0.00001 mV/mT and the offset by 0.0003 uV.

   Once A5's input pair had its own well, the cold drift run at tt stopped at 0.312 us of
   the supply ramp in CI, and so did its repeats with 1 aF and 10 aF, since a shunt that
   small leaves the steps of the ramp as they were. With the A5 pair's well on VDD the same
   deck ran through, and so did it with ``xtrtol`` at 7, 10 or 14, ``cshunt=1e-15`` or
   ``maxord=1``, while ``rshunt=1e12`` and ``gmin=1e-13`` stopped at the same instant
   (build/runs/drift_cold_trap, copies of the CI deck). The second repeat now runs with
   ``xtrtol=7``, the truncation factor that the decks had before, in place of 10 aF, which
   moves the whole step sequence. It replaces the deck's options line, because a second
   options line left ``xtrtol`` at 12. A run that stops three times fails.

Matrix opening delay at ff and -40 C
   At the crossing of ff devices, 3.6 V and -40 C the driver opened the matrix 49.9 ns after
   the phase edge (block bench), against the 50 ns row. The phase delay lines charge a
   300 fF MIM node through a starved PMOS, fastest with fast devices, cold and strong
   capacitors, which no sign-off corner pairs. The PMOS went from 6 to 7 um long, which gives
   57.3 ns there, 89.9 ns at tt and 134.8 ns at ss with bcs passives at 125 C
   (``signoff sim bench/crossings.toml drv_block``, build/runs/drv7b). With 8 um, or with the
   block bench's 1 kOhm inputs bare, that bench stopped on its time step at ph0 at two of the
   corners. Its inputs now carry the 20 fF that hall_frontend_core gives them and the bench
   runs at ``reltol=1e-4`` like the other block benches.

Enable nets without wire load
   The 28 switch enables between hall_drv and the matrix and averager had no estimated wire
   load. Each now carries 30 fF, for about 150 um of wiring.

   BH, BHS, INP, INN and the four bias lines between blocks had none either. They now carry
   40 to 60 fF and 50 fF. The analog blocks and their wiring moved into their own subcircuit,
   hall_frontend_analog, which hall_frontend_core and the noise bench both use, so the noise
   bench no longer repeats the core's instance lines.

Drift in one deck
   d_cosim's Icarus runs once a deck, so the second and third transients of a deck that
   steps the temperature left the sequencer stopped. drift became a command bench,
   ``bench/drift.py``, that runs one ngspice process a temperature.
   The three processes then ran side by side, because one after another they made each
   drift job 14.6 minutes long, and the last of them ran on alone with four cores idle
   before the planted fault's run. Once the fault no longer reran spin, CI on a clean clone
   of 1d33167 took 31.5 minutes: the four drift jobs put ten ngspice processes beside the
   three trim searches on 8 cores, and the last trim search (three runs one after another
   at plate_gain 1.05) ran alone for the last 8 minutes. drift now runs its temperatures
   one after another again, so that no job starts more processes than the one core it
   holds.

   With the trim search on the model, a trim job is one whole-circuit run, and the serial
   drift became the tail again. In CI on a clean clone of 9fa823b drift at tt ran from 11 to
   29 minutes into the spec group, the last six of them with six cores idle, and CI took 35.5
   minutes. drift now runs its temperatures side by side once more, and CI on a clean clone
   of 40cf34e took 24.3 minutes, with drift at tt ending 3 minutes before the spec group.

Spin run time
   The typical spin run takes 314 CPU-seconds with 1 aF on every node: 20428 time points,
   29 % of them rejected, and 3.6 Newton iterations a point, with 80 % of the time spent
   loading the device models. Changing the integration settings on that run gave little
   (same deck, cshunt on, one ngspice thread). ``reltol=3e-4`` stopped on its time step at
   35 us. ``trtol=12`` cut the iterations by 13 % and moved the held output by 1 uV.
   ``abstol=1e-10 vntol=1e-5`` cut them by 5 %. The trapezoidal method cut them by 21 % but
   moved the held output at 0 mT from 132.9 to 149.2 uV. ``itl4=30`` changed nothing. The
   settings stay as they are, and spin stays above 3 CPU-minutes.

   The second frame at 0 mT was then dropped. The first whole frame after reset held
   0.08 uV at the input against 0.38 uV for the second at tt (build/runs/spin_tt_a), so the
   offset is read from frame 0 and the field steps at the start of frame 1. The run ends at
   125 us instead of 165 us and takes 234 CPU-seconds at tt, with the same 8.3095 mV/mT and
   0.37 uV (build/runs/spin_short, schematic).

CI time with the extracted in-amp
   With the drawn in-amp in every whole-circuit row, one whole run in the work tree took 39.3
   minutes on 8 cores and 235 CPU-minutes, against 28.5 minutes and 173 CPU-minutes with the
   schematic in-amp. Three changes went in first. drift runs its three temperatures side by
   side, which removed a 14.6-minute job from the end of the schedule. The whole-circuit
   decks take ``xtrtol=12`` in place of 7, which saved a tenth of a typical spin run (327
   against 364 CPU-seconds) and moved its held output by 0.015 mV at +10 mT and 0.008 mV at
   0 mT. The noise bench's reset integral takes ten points a decade. The run is still bound
   by CPU time: 33 whole-circuit runs of 340 to 420 CPU-seconds each, and the planted
   fault's spin run of 6 minutes alone at the end. CI stays over its 30 minutes, and the
   trim search on the model, which leaves one transistor run a plate gain, is the next cut.

   The next cuts went in together. drift at ss_cold and ss_hot ran the same three runs,
   since the two corners differ only in the temperature that the bench steps itself, so
   ss_cold now runs -40 and 25 C and ss_hot 25 and 125 C (ten drift runs instead of twelve).
   The planted phase-2 fault no longer reruns spin. It fails an own row, sense_polarity,
   from a bench of the matrix, A0 and plate alone (``bench/polarity.sp``, about 2 CPU-seconds a
   corner), which prints the hall signal of each phase signed as the averager demodulates
   it. Every whole-circuit run now ends 95 us after the first running edge.

   Where a run spends its time was counted from the accepted time points of the typical
   spin run (9375 in all). Each rising clock edge takes about 650 points within 0.3 us
   (the sequencer's outputs, the level shifters and gates of hall_drv, then the matrix
   opening and closing with A0 and the in-amp following), each falling edge about 200,
   and the power-up in the first 3 us about 700. The reset wait from 5 to 25 us takes
   about 150, so a shorter lead-in before the first frame would save under 2 %, and it
   was left. Half of the 924 MOS devices of the run are hall_drv's, and every device is
   evaluated at every point.

   ``xtrtol=30`` in place of 12 cut the typical spin run by 22 % and the ff_hot run by 18 %
   (side by side) and moved the held output by -19 uV in both frames, but of four corner
   runs with it, ss_cold stopped on its time step at 2.5 us and ss_hot at 105.4 us, where
   none stopped with 12. ``xtrtol=20`` cut 12 % at tt and 3 % at ss_cold. A setting that
   trades run time for stops is no saving once the stopped runs are repeated, so the decks
   keep ``xtrtol=12``. ``abstol=1e-10 vntol=1e-5`` and ``chgtol=1e-13`` each stopped the
   typical run in its first microsecond. These were copies of the spin deck, with the
   extracted in-amp, run by hand with ngspice at each corner.

   CI on a clean clone of 3f4bd25, with drift's runs one after another, took 28.3 minutes
   and 193 CPU-minutes, of which the 31 whole-circuit runs took 169.

Extracted in-amp in the whole circuit
   With hall_inamp's extracted netlist (5.4 pF of wiring capacitance in 117000 um2) the
   typical spin run took 789 CPU-seconds against 419 for the schematic, both measured on a
   loaded machine, with 8.309 mV/mT and 0.38 uV. At that cost the whole-circuit rows would
   take about twice the CI budget, so they still simulate the schematic in-amp, and the
   drawn block is signed off in its own configuration.

   A second attempt ran the same deck, shortened to 125 us, with KLU, which had cut the
   extracted trim bench tenfold. It took 514 CPU-seconds against 234 for the schematic with
   Sparse, with 8.3098 mV/mT and 0.69 uV (build/runs/spin_klu_ext). KLU on the schematic took
   276 CPU-seconds. The transient is bound by the device loads and the time step at the
   switch edges, not by the matrix, so KLU gives no cure here (both runs beside two others on
   the machine).

   The third attempt found the cost in the device count. Magic extracts every gate finger as
   a device of its own, so the op-amps' 20 um fingers gave 392 MOS devices against 27
   subcircuit lines, beside 3080 capacitors. With the parallel fingers of that netlist merged
   into one device each the spin run took 1.13 times the schematic's CPU time, and without
   the coupling capacitors as well 1.03 times (five runs side by side, so the times compare). The op-amps now have 80 to
   100 um fingers and the trim switches one or two, with the same widths and lengths, and the
   layout is four rows instead of seven: 106 MOS devices, 2609 capacitors, 125000 um2 and
   5.65 pF of wiring. The phase margins, noise and supply rejection moved by at most 0.3
   units. The typical spin run then took 364 CPU-seconds against 290 for the schematic, side
   by side, with 8.3101 against 8.3102 mV/mT and 0.375 against 0.370 uV
   (build/runs/spin_ab_ext and spin_ab_sch). Every whole-circuit row now simulates the
   extracted in-amp.

Model and trim
--------------

Integrator transfer before the last sample
   The first model gave 79.1 mV at +10 mT and -2.05 mV at 0 mT where 81.2 and 0 were
   expected. The sequencer raises XFER on the same clock edge that ends phase 1's track
   window, and the model's transfer ran before its phase-1 sample was stored, so it added
   the sample of the frame before. The transfer now waits 20 ns after XFER rises, as the
   switch driver orders it in the circuit. The closed-form test of the model
   (``tests/test_model.py``) gives 8.16 mV/mT at code 16 within 0.01 %.

A gain line split in the block run's log
   The in-amp block run of the model bench at ff_hot printed ``ga`` and, after three notes
   from ngspice on stderr, ``in27 = 107.262``, so gain27 was missing and the bench stopped.
   stdout is buffered and stderr is not, and both go to one log. The run now prints every
   figure after its last analysis. Printing from another plot gave empty values, because
   ngspice finds a vector only in the current plot, so each figure is first copied into
   the const plot.

REF divider tapped at half of VREF
   The planned circuit fault, the REF divider tapped at half of VREF, does not fail the
   nonlinearity. A3's output stays on its line down to about 0.2 V (0.5 mV off at 0.18 V,
   ss_cold, code 31, schematic, a DC sweep of the in-amp with REF from its buffer), while
   VA reaches only 0.32 V at -15 mT with REF at 1.0 V. The planted fault is the divider
   tapped one unit above VSS instead of one unit below VREF, which puts REF near a quarter
   of VREF.

REF-divider fault rerunning a whole-circuit frame
   In CI on a clean clone of 9fa823b the planted REF-divider fault reran the model bench at tt,
   whose block runs and model gave 3.17 % FS within 75 s. Its whole-circuit frame then stopped
   twice on its time step at 0.23 us with REF at 0.54 V, and ran through with the truncation
   factor of 7, so the fault took 345 s at the end of CI, and CI 200.7 CPU-minutes. The
   fault's row, nonlinearity_typical, now takes its figure from the bench linearity, which is
   the model bench without its whole-circuit frame (46 CPU-seconds at tt).


The model's slope 0.24 % low
   The model's slope at +-10 mT sat 0.24 % below the transistors' at every trim code (8.1476
   against 8.1671 mV/mT at code 12, trim at tt, plate_gain 1.0). The model took the hall
   voltage as 40.8 uV/mT per volt of the bias across the driven contacts, but the plate
   with its 1 % arm and the matrix on its sense pair gives 1.0025 times that, the figure
   that the polarity bench prints. The model's bias run now steps the field from -10 to
   +10 mT and measures that factor in each phase (``hall_factor0`` to ``hall_factor3``),
   and the model multiplies by it. With the same transistor runs the trim bench then gave
   0.0006, 0.0099 and 0.0198 % between the model and the transistors at plate_gain 0.95,
   1.0 and 1.05 (``signoff sim signoff/hall.toml trim --corner tt``, extracted in-amp), and
   the search on the model chose code 22 at plate_gain 0.95 (8.1576 mV/mT), where it had
   chosen 23.

Stop on the time step at 2.27 us
   A whole-circuit deck of the trim run at plate_gain 0.95 and code 23, cut to 5 us, stopped
   at 2.2705 us with "timestep too small" and trouble at the plate contact pc1 when run
   without the sequencer's Icarus image beside it, so its outputs stayed at their reset
   levels. The same deck with the sequencer ran through. Its waveforms name the event.
   hall_drv's power-on signal falls from 3.3 V to 0 within 1 ns at 2.274 us and the ready
   signal rises at 2.279 us, while every matrix switch is still open and the four plate
   contacts float together at 0.540 V on their wiring and junction capacitance, with no DC
   path. The matrix then closes from 2.35 us. The stop is Newton's on a floating node
   through a fast edge. The circuit works through it (the plate is driven once the matrix
   closes), so no circuit change was made and the retry with 1 aF on every node stays, as
   ``transient_retries`` in the pending list says.

Current-bias mode on transistors at every corner
   ``make tccorners`` ran tcspin with ``--cold`` at the four sign-off corners, each at the
   codes that the trim on the model chose at that corner (whole circuit, in-amp extracted,
   every other block schematic, mobility law on). ss_cold and ss_hot share process, supply
   and passives, so their runs are the same.

   ======== ======= ====== ====== ======= ======= ======= ====== ========= ==========
   corner   rs, tc  gain   S 25 C S -40 C S 125 C spread  VA     model hot transistor
            code    code   mV/mT  mV/mT   mV/mT   %       span V ratio     hot ratio
   ======== ======= ====== ====== ======= ======= ======= ====== ========= ==========
   tt       2, 10   21     8.1537 8.1325  8.1183  0.435   0.465  0.99795   0.99565
   ss       0, 11   12     8.1587 8.1192  8.1520  0.484   0.460  0.99742   0.99917
   ff_hot   3, 10   14     8.1974 8.1740  8.1511  0.565   0.470  0.99798   0.99435
   ======== ======= ====== ====== ======= ======= ======= ====== ========= ==========

   Every corner holds the sensitivity within 0.57 % from -40 to 125 C and 8.16 mV/mT within
   0.46 % at 25 C. The model's hot ratio is 0.18 to 0.37 % from the transistors', against the
   0.1 % that model_tc_error allows, so that row is listed as missed.

The magnet's bow
   A magnet of -1200 ppm/K multiplies the sensitivity by 1 - 0.0012 (T - 25 C), and a plate
   current with a linear coefficient a multiplies it by 1 + a (T - 25 C). The product carries
   -0.0012 a (T - 25 C)^2, about -1.44 % at 125 C with a near 1200 ppm/K, which no linear code
   removes. Aiming the hot ratio at 0.9974 (attempt 1) needed tc code 64.4, outside the
   range. The trim now aims at 1 + 6500 k, where k is the bow's coefficient (R_S's tc2 and the
   magnet's square), which sets equal errors at -40 and 125 C: 0.988 for this magnet (attempt
   2). The model at tt then gives -1.49 % at -40 C and -1.21 % at 125 C (tcmodel, block runs
   at the corner), so sens_tc_magnet stays listed.

A0's second input
   The first current-mode loops shared the stability bench's bias line with the voltage-mode
   loop, so all three ran on about 3.4 uA and the hot loop gain read 59 dB. Each loop now has
   its own 10 uA source, and cascodes on the folded mirror outputs took the hot DC loop gain
   to 70 dB at tt. A 1.1 pF current-mode Miller capacitor settled in 3.0 us at ss_hot, so it
   is 0.6 pF with its own 6 kOhm zero resistor.

hall_tcset
   The first PTAT core at L = 2 um read 10 % above VT ln 8 with 0.65 % of curvature from
   moderate inversion and drain-induced barrier lowering, so the pair is now L = 4 um at
   W/L = 40 and 0.25 uA. The code's switches first added up to 1.4 codes of step error, so
   they are 80 um wide and each segment is longer by their 35 Ohm. The core started and then
   stalled with the time-based kick ending too early, so the kick now compares the two
   branches and ends within a factor of 1.5 of balance.

hall_tcset's amplifier margin
   The amplifier that holds xrb at VQ had no loop in the stability bench until the bench
   broke it between F and FB. It then kept 36.0 degrees at tt, 41.2 at ss_hot and 35.4 at
   ff_hot (signoff sim stability, schematic), and a 5 mV step on VQ through 75 kOhm
   overshot by 34.5 % at tt. Its second pole lay at the diode node c. xmd carried 0.6 uA
   at W/L = 0.5 into its own, xmo's and xmq's 8 um gates, so the pole sat at 0.67 to
   0.94 MHz beside a crossover of 0.53 to 0.75 MHz. The loop sets xmo's current
   to VQ over xrb, so xmd's size sets only its own gm. A diode of W/L = 2 gave 62.0 to 66.5
   degrees. xmd is now W/L = 4 at L = 2 um with 5.3 uA, and xmx is 20 load units. The pole
   lies at 6.0 to 8.6 MHz, and the loop keeps 69.2 to 72.8 degrees with 16.0 to 17.7 dB of
   gain margin. The step overshoots by 0.17 % at tt. The block draws 14.6 uA at tt instead of
   9.9 uA. V_set at 25 C moved by 12 uV and the law by under 0.1 ppm/K a code (tcset at
   every corner), and vset_error_pct went from 0.227 to 0.224 % at ss_cold.

Stability bench without an operating point at ss_cold
   With the first amplifier in the deck, dynamic and true gmin stepping and source stepping
   all failed at ss_cold, so the run gave no value. The tcset loop converged alone and beside
   any other group of loops except the averager's, whose summing and hold nodes hang on the
   1 TOhm shunt. Node sets, more iterations and other stepping counts did not help. With the
   shunt at 100 GOhm the deck converged and gave 38.1 degrees. With the wider diode it
   converges at 1 TOhm at every corner, so the shunt is unchanged.

Power-up stop at the VDDD latch
   After the diode change the powerup run at tt stopped at 30.42 us in voltage mode, with
   trouble reported at rst_n. At that instant VDDD is at 0.65 V and the driver's latch that
   detects it (xvp1, xvp2) flips. With 10 aF on every node instead of 1 aF the voltage-mode
   run went through and the current-mode run stopped at the same instant. With 0.1 aF both
   modes go through at every corner, and A0's peak is 0.5619 and 0.2730 mA at tt against
   0.5623 and 0.2730 mA before. A 5 ns step limit also went through but took 7.5 minutes a
   run. The deck now carries 0.1 aF.

Bias deck of the current mode
   The model's current-mode bias run first stepped the 64 tc codes with an operating point
   each, from scratch, and took 139 CPU-seconds. It now drives the code pins from one swept
   level through decoders, so one DC sweep steps through the codes from the solution before,
   with the same values in 8.6 s.

The averager's mode switches
   VALID shifted to VDD was first on a net named valid, which ngspice took as the VALID port,
   so the shifter's pull-up drew 15.5 uA while VALID was high. The wire load on C_F's bottom
   plate bus moved OUT by 6 uV in voltage mode until it was split between the two halves.
