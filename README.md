# quadspin-hall-frontend

Transistor-level front end for a spinning-current Hall sensor on IHP SG13G2 (sg13g2, high-voltage
MOS, rppd and rsil resistors, MIM capacitors). It biases a four-contact Hall plate at 2.0 V,
spins the plate current through four phases at 100 kHz, amplifies the sense voltage by 100 in
a three-op-amp instrumentation amplifier with a 5-bit gain trim, and demodulates and averages
the four phases in a switched-capacitor averager, so that the plate offset and the amplifier
offset cancel. The output is OUT - OUTREF = 100 VH, which is 8.16 mV/mT once trimmed.

```
VREF --> biasbuf A0 --BH--> +----------+ --INP--> inamp A1 A2 A3 --VA--> avg A4 A5 --> OUT
            ^ BHS (Kelvin)  |   spin   | --INN-->   ^ TRIM[4:0]  ^ REF      ^ REF      OUTREF
            +---------------|  16 sw   | <--> plate contacts C1..C4
                            +----^-----+
CLK, RST_N --> seq (VDDD) --> drv (level shift, ordering, power-on) --> switch enables
VREF --> refbuf A6 (REF = 0.75 VREF) --> REF = OUTREF     ibias (constant gm) --> every block
```

## Results

The datasheet, `doc/datasheet.rst`, gives the figures with the pins, the timing of the held
output, the trim procedure and the main curves.

The front end's rows come from CI on a clean clone of commit 9fa823b (`.ci/run`, with an
empty HOME), whose `signoff run signoff/hall.toml` ended SIGNOFF PASS, every row met and the
three planted faults caught. Every whole-circuit row and the model's block runs simulate
hall_inamp extracted from its layout and every other block from its schematic, the
transistor-level netlists of `cells/` with estimated wire loads. The whole-circuit benches
run the sequencer as its RTL (see below). The phase-margin row is the exception. It comes
from `signoff sim signoff/hall.toml stability` at each corner on commit 668ffc4 (schematic),
whose deck holds every feedback amplifier of the front end, hall_tcset's among them. The
least loop is A0 in current mode at tt and ss_cold and A4 in reset with two units of C_F at
ss_hot and ff_hot. CI on a clean clone of 6bd5a67 gave the same figures.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| sensitivity at code 16 (spin), mV/mT | 7.5 to 8.8 | 8.335 | 8.330 | 8.335 | 8.309 |
| residual offset (spin), uV | at most 60 | 0.90 | 1.70 | 1.09 | 1.77 |
| residual offset, seeds 1 to 10 at tt (spin), uV | at most 60 | 1.53, 7.08, 14.22, 9.01, 9.47, 0.75, 3.38, 5.86, 1.68, 6.44 | | | |
| supply current without the plate (spin), mA | at most 1.2 (tt) | 0.872 | 0.661 | 0.958 | 1.296 |
| supply rejection at 1 MHz (psrr), dB | at least 40 | 50.8 | 48.4 | 46.1 | 52.9 |
| gain drift -40 to 125 C (drift), % | within 3 | 0.133 | 0.058 (-40 C) | 0.006 (125 C) | 0.344 |
| noise at 100 kHz (noise), nV/rtHz | at most 30 | 20.2 | 17.8 | 23.5 | 23.5 |
| trimmed sensitivity at plate_gain 0.95, 1.0, 1.05 (trim), mV/mT | 8.0784 to 8.2416 | 8.197, 8.167, 8.178 (codes 23, 12, 3) | | | |
| nonlinearity over +-15 mT, worst code (model), % FS | at most 0.2 | 0.00002 | 0.00002 | 0.00011 | 0.00005 |
| model against transistors (model), % | within 2 | 0.15 | 0.09 | 0.23 | 0.20 |
| least phase margin (stability), deg | at least 60 | 65.6 | 62.7 | 66.4 | 65.8 |
| start-up of the reference (startup), us | at most 20 | 0 | 0 | 0 | 0 |
| sequencer bench failures, unknown outputs after reset (seq) | 0, 0 | 0, 0 | | | |
| sequencer slack at the slow and the fast corner (flow), ns | at least 0 | 0.381, 0.130 | | | |
| sequencer routing violations (flow) | 0 | 0 | | | |
| least break-before-make gap (spin), ns | at least 20 | 70.2 | 74.0 | 135.3 | 74.5 |
| matrix delay after the hold edge (spin), ns | at least 50 | 92.6 | 100.0 | 160.8 | 95.5 |
| bottom plate before top plate (spin), ns | at least 5 | 24.2 | 26.3 | 42.8 | 25.1 |
| phases out of order over two frames (spin) | 0 | 0 | 0 | 0 | 0 |
| OUT's excursion while A5 holds (spin), mV | at most 6 | 1.78 | 1.65 | 1.85 | 1.94 |
| hall signal of the weakest phase against the plate's (polarity) | at least 0.95 | 1.0025 | 1.0025 | 1.0025 | 1.0025 |
| A0 current at power-up (powerup), mA | at most 1 | 0.56 | 0.72 | 0.42 | 0.49 |

| planted fault | row that must fail | figure in CI |
|---|---|---|
| phase 2 sense wiring swapped (`tests/faults/phase2_sense_swap.patch`) | sense_polarity | -1.0025 at every corner |
| REF divider tapped one unit above VSS (`tests/faults/ref_divider_quarter.patch`) | nonlinearity_typical | 3.17 % FS at tt (code 31) |
| sequencer skips phase 3 (`tests/faults/seq_skip_phase3.patch`) | sequencer_bench | 504 failures |
| bit 4's trim segment drawn with half its units (`tests/faults/inamp_bit4_half.patch`) | lvs of hall_inamp | LVS mismatch |

The supply current is held to its limit at tt alone, as the specification sets it. ss_cold
and ss_hot share the process, supply and passives, so the drift bench runs -40 and 25 C at
ss_cold and 25 and 125 C at ss_hot, and each prints its own end. At tt the held output is
0.092 mV at 0 mT and 83.44 mV at +10 mT, a chain gain of 102.1 with the plate current of
0.49 mA. The trim search on the model chose code 23 at plate_gain 0.95, one above the code
that a search on transistors had found (22, 8.158 mV/mT), because the model reads 0.24 %
below the transistors at tt. Two whole-circuit runs were repeated after a stop on their time step
(see the design notes). The cold drift run at tt stopped at 0.31 us of the supply ramp, again
with 1 aF on every node, and ran through with the truncation factor of 7. The trim run at
plate_gain 0.95 stopped at 2.26 us and ran through with 1 aF on every node. The noise figures are estimates from
.noise in the held reset phase, with the in-amp's noise, the kT/C of the sampling and hold
capacitors and the noise that A4's feedback capacitor and two sampling capacitors keep at the
end of its reset (12.9, 5.7 and 14.4 nV/rtHz at tt), as ngspice has no periodic noise
analysis.

The instrumentation amplifier is drawn (`layout/hall_inamp.py`, plot in
`doc/hall_inamp_layout.png`) and signed off in `signoff/hall_inamp.toml`. In the same CI
run `signoff run signoff/hall_inamp.toml` ended SIGNOFF PASS: DRC clean, LVS
matched, 125000 um2 with 5.65 pF of extracted wiring, and the layout fault (bit 4 drawn with
half its units) caught by LVS. Its trim rows are from the extracted netlist.

| row (inamp bench, extracted) | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| worst code off the 0.5 % law, % | at most 0.25 | 0.064 | 0.059 | 0.110 | 0.024 |
| gain at code 16 | | 101.99 | 102.07 | 101.85 | 101.53 |
| code 0 and code 31 against code 16, % | | -8.06, +7.56 | -8.06, +7.55 | -7.89, +7.40 | -8.02, +7.52 |

The crossing runs outside CI are recorded in `doc/crossings.rst`.

Reading the waveforms of the four corner spin runs of that CI run (`spin_waves.txt`): VA -
REF steps between -506.6 and +506.4 mV at 0 mT at tt, the 5 mV plate offset times 100 with
the sign pattern (-, +, +, -) of phases 0 to 3, and by 83 mV more each way in the +10 mT
frame (-423, +590, +423, -590 mV), within 1.5 mV of that at every corner. BH sits 45
(ff_hot) to 82 mV (ss_cold) above VREF, the drop across the top-plate switch, and BHS within
0.2 to 2.4 mV of VREF once settled. While the matrix switches BHS swings by up to -763 and
+480 mV (ss_cold) and is back within 5 mV 0.33 to 0.58 us after the phase edge. The held
output of the 0 mT frame settles on levels within 20 uV of each other in phases 1 to 3 at tt
and ss_cold, and drifts by 55 uV (ss_hot) and 92 uV (ff_hot) over those 20 us at 125 C, the
droop of the hold node's leakage, which is 0.9 uV at the input.

## Use

The main job runs the whole circuit from reset through a frame at 0 mT and one at +10 mT
at the typical corner and prints the averaged output and the rows it judges:

    make spin

The sequencer through the stock OpenROAD flow, into `build/flow/` (see Flow below):

    make flow

The crossing runs outside CI (`doc/crossings.rst`):

    make crossings

The tests (the command that CI runs, after which CI runs `signoff run` on every configuration
in `signoff/`):

    make test

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice,
OpenVAF, Yosys with read_slang, Icarus Verilog, OpenROAD, KLayout, the OpenROAD flow scripts
under `$FLOW_HOME` (default `/opt/orfs/flow`) and the IHP SG13G2 kit under `$PDK_ROOT`.
signoff's last line is its verdict, and only SIGNOFF PASS is signed off. Rows not met yet
stand in `signoff/pending`, which CI prints, and a run with all its failures listed there ends
SIGNOFF OPEN.

## Ports

| port | level | function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V, 0 V | analog supply, shared with digital logic |
| VDDD | 1.08 to 1.32 V | core supply of the sequencer |
| VREF | 2.0 V | reference, loaded by gates and a 400 kOhm divider |
| CLK, RST_N | VDDD CMOS | 100 kHz phase clock and active-low reset |
| TRIM0 to TRIM4 | VDD CMOS, static | gain code, 16 nominal, 0.5 % a step |
| C1 to C4 | analog | plate contacts in clockwise order |
| OUT, OUTREF | analog | OUT - OUTREF = 100 VH |
| VALID | VDDD CMOS | asserted after the first whole frame following reset |
| IMODE | VDD CMOS, static | 0 for the voltage bias of the specification, 1 for the current bias; taken while RST_N is low |
| TC0 to TC5 | VDD CMOS, static | temperature coefficient of the plate current in current mode, -250 + 25 x code ppm/K |
| RS0, RS1 | VDD CMOS, static | sense resistor in current mode, -10, -3.3, +3.3 and +10 % |

## Current-bias mode

With IMODE high the plate is driven at constant current, so its arms' 1/mu and its hall
term's mu cancel. A0 regulates the tap of the sense resistor R_S (rppd, 733 to 896 Ohm in
four Kelvin taps below the ground switches' common node) to V_set, about 200 mV, from
`cells/hall_tcset.spice`. hall_tcset adds to or takes from a current set by the divider tap
of hall_refbuf a PTAT current from a weak-inversion pair, so that the code changes only the
slope and not V_set at 25 C, and filters V_set below 1 kHz once VALID has risen. The
averager switches two of C_F's four units out, for a charge gain of 2. In voltage mode a wide
NMOS shorts R_S and the averager and A0 work as before. Every locked row is judged in
voltage mode.

The trim order in current mode (`trim/hall_tctrim.py`) picks the RS code from the
sensitivity at gain code 16, then the gain code, then runs two TC codes at 25 and 125 C and
interpolates their ratios S(125 C)/S(25 C) to the aim, then picks the gain code again. The
bench tcmodel runs it on the model at every corner from block runs at -40, 25 and 125 C, and
tcspin checks the codes of the model on the whole circuit at 25 and 125 C at tt.
`make tccorners` runs tcspin at every corner and at all three temperatures.

| figure (run) | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| V_set from its final value at the first sampled phase (tcset, schematic), % | at most 0.1 | 0.014 | 0.224 | 0.159 | 0.009 |
| ground node in voltage mode (tcset, schematic), mV | at most 10 | 2.47 | 2.72 | 2.72 | 1.92 |
| VDD less BH at 125 C, top code, lowest R_S (tcset, schematic), V | at least 0.4 | 0.96 | 0.84 | 0.84 | 1.03 |
| phase margin of hall_tcset's amplifier (stability, schematic), deg | at least 60 | 69.2 | 69.6 | 72.8 | 69.9 |
| sensitivity spread -40 to 125 C after the trim, bench plate (tcmodel, model), % | at most 1 | 0.274 | | | |
| the same with a magnet of -1200 ppm/K (tcmodel, model), % | at most 1 | 1.494 | | | |
| sensitivity at 25 C (make tccorners), mV/mT | 8.0784 to 8.2416 | 8.154 | 8.159 | 8.159 | 8.197 |
| spread -40 to 125 C on transistors (make tccorners), % | | 0.435 | 0.484 | 0.484 | 0.565 |
| VA's widest step (make tccorners), V | at most 1.0 | 0.465 | 0.460 | 0.460 | 0.470 |
| model's hot ratio against the transistors' (make tccorners), % | at most 0.1 | 0.231 | 0.176 | 0.176 | 0.365 |

The tcset and stability figures come from `signoff sim signoff/hall.toml` on commit 668ffc4,
the tcmodel figures from `signoff sim` at tt on commit 2a23ded, and the transistor figures
from the first `make tccorners` run (in-amp extracted, every other block schematic). V_set's
settling at the ss corners, the magnet's spread and the model's hot ratio miss their limits
and stand in `signoff/pending` with their reasons. The magnet's spread is out of reach for a
linear coefficient (see the design notes).

## Layout of the sources

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the top `hall_frontend`, `hall_frontend_core`, which is the top less its sequencer, and `hall_frontend_analog`, the core less its driver |
| `rtl/hall_seq.sv` | four-phase sequencer |
| `flow/` | the sequencer's stock OpenROAD flow: script, ORFS configuration, SDC and the post-route timing session |
| `bench/` | ngspice testbenches of the configuration, the drift and model commands (`model.py`, with its block runs in `model_blocks.py`; `model.py --model-only` is the bench linearity), the plate model and block testbenches |
| `bench/seq/` | the sequencer's d_cosim wrapper for the whole-circuit transients, its testbench with the real-number model (`hall_seq_tb.sv`), its reset test (`hall_seq_reset_tb.sv`) and the command of the bench seq (`seq_bench.py`) |
| `model/` | real-number model of the front end (`hall_model.sv`) and its sweep testbench with the sequencer (`hall_model_tb.sv`) |
| `trim/hall_trim.py` | gain-trim procedure |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/` (among them `seq_model.params`, the model parameters of the sequencer bench) and the planted faults in `tests/faults/` |
| `layout/hall_inamp.py` | layout script of the instrumentation amplifier, built by `make` into `build/layout/` |
| `doc/` | datasheet, design review, design notes, crossing runs, and the plots with `plots.py`, which makes every plot but the layout's from signoff's run folders |

## Sequencer in the benches

The whole-circuit transients (spin, drift, trim and model) run the sequencer as
its RTL in Icarus Verilog through ngspice's d_cosim (`bench/frontend_rtl.inc` and
`bench/seq/`). Each output reaches hall_drv through an sg13g2_buf_1 at VDDD, so the level
shifters see a kit cell's edge. The plan's rule allows this for a spin above 3 CPU-minutes at
tt, and with the kit-cell netlist the transient also stopped on clock edges at several corners
and seeds (see the design notes). spin checks the phase sequence over its first two frames
(the row phase_sequence).

The Yosys netlist of sg13g2 standard cells, built by `make` (`scripts/seq_synth.ys` and
`scripts/seq_netlist.py`) with a clock buffer ahead of the flops and an estimated 2 fF on each
inner net, is simulated where the supply sequence or the held state matters: the power-up
bench, where VDDD is absent for the first 40 us, and the psrr bench in reset. The noise bench
holds the switch enables of the reset phase as levels instead, because the operating point of
the whole front end with its sequencer does not converge (see the design notes).

The sequencer has a bench of its own, seq, whose command (`bench/seq/seq_bench.py`) compiles
and runs two Icarus testbenches in the run folder. The first, `bench/seq/hall_seq_tb.sv`,
drives the RTL and the real-number model with the round parameters of
`tests/cases/seq_model.params` (2.0 V of bias in every phase, REF at 1.5 V and a straight
in-amp curve of gain 100 at code 16). It runs eight frames after reset and eight more after a
second reset in phase 2. Every output is compared with its expected level in the middle of
every half clock period, and the times each output moved in between are counted, so a skipped,
repeated or extra step fails, as does a move away from a clock or reset edge. The first running
phase 0 must last a whole period, and VALID must rise at the start of the second frame's
phase 1. Each frame's held output, read 4.8 us into phase 1 of the next frame, must lie within
0.5 % plus 10 uV of 8.16 mV/mT times the field, scaled by 0.5 % a code from code 16, at -15, -7,
0 and +10 mT and codes 16 and 31. A failed check prints one line.

The reset test, `bench/seq/hall_seq_reset_tb.sv`, holds RST_N low from time zero through three
clock periods, releases it while CLK is low, and asserts it again for two periods while CLK is
high. It counts the output bits that are X or Z after every clock edge, after every reset edge
and at every output move, for 20 clock periods after the first release and 12 after the second. In Icarus the flops clear only on a falling
edge of their reset, which a reset low from time zero never gives, so the test runs the
sequencer in its d_cosim wrapper, whose 1 ns high at the start gives that edge as in the
whole-circuit benches. Outputs must be known from 2 ns on. Note that with the wrapper's 1 ns
pulse removed the test still found no unknown output, because Icarus gives the wrapper's OR
gate a change at time zero, so the test does not guard that pulse.

The bench prints `failures` (row sequencer_bench) and `reset_unknowns` (row sequencer_reset).
It exits with an error and prints neither when a testbench does not compile or run, or prints
no count. It also checks that hall_seq in signoff's netlist has the ports of the RTL. The
planted fault `tests/faults/seq_skip_phase3.patch` takes the sequencer from phase 2 straight
back to phase 0, and sequencer_bench must fail on it.

## Flow

`flow/flow.py` takes `rtl/hall_seq.sv` through the stock OpenROAD flow (`$FLOW_HOME`, platform
ihp-sg13g2, Yosys's slang frontend) to a routed block, then times it with OpenSTA, one
session for the slow Liberty (1.08 V, 125 C) and one for the fast (1.32 V, -40 C), with the
5 % derate of `flow/hall_seq.sdc`. It prints the worse of the setup and hold slack at each
corner and the detailed router's violations of the final route, and fails on a failed step or
a missing or unread report. It is the bench flow, and `make flow` runs it into `build/flow/`.

The flow repairs both corners (CORNERS slow and fast, a hold margin of 0.1 ns). The core is
100 um square, 20 um inside the die, to leave room for the power ring. Clock-tree clusters
hold at most 8 sinks, the Liberty's fanout limit, and the tracks are set on the cells' grid
(`flow/make_tracks.tcl`, `flow/fastroute.tcl`). The fillers contain no decap cells.

The SDC gives the 100 kHz clock 0.2 ns of setup and 0.05 ns of hold uncertainty. Outputs must
settle within 3 us of either clock edge, with 5 fF loads, and inputs are driven by
sg13g2_buf_4. RST_N is asynchronous and two registers synchronise its release, so it is only
bound to reach every reset pin within 1 us. The flow extracts the route with the platform's
nominal rules, and each corner scales that by the spread of the kit's rule sets (capacitance
1.12 and resistance 1.17 at slow, 0.88 and 0.83 at fast).

The block has 47 cells, 14 of them flip-flops, and takes 1121 um2, 12 % of the core. Both
corners' worst slack is the hold check of the register `wrapped` onto itself. The flow's
`make lvs` is not used.

## Averager

The averager differs from a sign-on-transfer scheme. Phases 0 and 1 are bottom-plate sampled
and transferred together into the integrator A4. Phases 2 and 3 are transferred live through
an inverting, stray-insensitive path, whose capacitor is tied to A4's summing node while A4 is
in reset. Plus and minus samples then see the same charge gain with the strays included. The
sequencer gives one-hot phases with TRK in the second half of each phase, SH in phase 0, RINT
in phase 1 and XFER in phase 2, and `cells/hall_drv.spice` decodes the switch enables from
them.

## Held output

A5 tracks A4 in phase 0 and holds from the start of phase 1 to the end of the frame, so
OUT - OUTREF carries the result of frame k through phases 1 to 3 of frame k + 1. REF steps by
about 1 mV at every clock edge as the in-amp's load on it moves with the matrix, and OUT,
which follows REF through A5, settles within 4 us of each edge after excursions of up to
0.4 mV. The settled levels of the three held phases agree within 20 uV at tt
(`build/runs/spin_hold`, extracted in-amp). The held output should be sampled in the last
microsecond before a clock edge while A5 holds. Every whole-circuit bench reads each frame
4.8 us into phase 1 of the next frame.

## Real-number model

`model/hall_model.sv` follows the signal from the plate to OUT with real numbers, driven by the
sequencer's outputs. The plate gives 40.8 uV/mT per volt of bias in each phase, times the
plate's gain and, where the plate's Hall coefficient follows temperature, the Arora mobility
ratio, with the offset of its 1 % arm in the pattern (-, +, +, -) of phases 0 to 3. The bias of
each phase, the in-amp's gain at every code, its transfer curve at code 16 with REF from its
buffer, its settling time constant and the averager's charge gain and offset are read from a
parameter file. Another code scales the input of the curve, so the output limits stay in
place. VA moves to its new value at every phase edge with the settling time constant, the
averager samples it at the end of each track window, and A5 follows the integrator in
phase 0.

The model bench (`bench/model.py`) writes the parameter file at its corner from three block
runs of the transistor netlists (`bench/model_blocks.py`): A0 with the matrix and plate in each
phase, the extracted in-amp with A6 as REF (gain at the 32 codes, DC curve over +-9 mV at the
input, a 1 V step), and the averager with A6 over two frames of a known pattern. It runs the
model with the RTL sequencer in Icarus over -15 to +15 mT at every code, one frame a field, and
prints the nonlinearity, the largest distance from the least-squares line in percent of that
line's output at 15 mT, worst over the codes. One whole-circuit frame at +10 mT at code 16
then gives the transistors' sensitivity, and the bench prints the model's difference from it.

`trim/hall_trim.py` runs the same block runs with the plate's gain, takes the model's
sensitivity at every code from its outputs at -10 and +10 mT, chooses the code nearest
8.16 mV/mT and checks that code with one whole-circuit run at -10 and +10 mT. The row judges
that transistor figure.

## CPU time

CPU time of one run, one ngspice thread, from CI on a clean clone of 40cf34e, with eight
jobs at a time on 8 cores (drift's runs side by side beside them). Every whole-circuit run
simulates the extracted in-amp. The block benches were timed alone with `signoff sim
signoff/hall.toml BENCH --corner tt`.

| bench | CPU time |
|---|---|
| spin | 343 s at tt (120 us of the whole circuit), 265 to 358 s over the corners and seeds |
| drift | 270 to 307 s a run, three runs at tt and ff_hot and two at ss_cold and ss_hot; 360 s for the cold run at tt with its two stopped attempts |
| trim | 34 to 37 s of block runs and 288 to 307 s for the whole-circuit run a plate gain |
| model | 35 to 46 s of block runs and 154 to 189 s for the whole-circuit frame a corner |
| linearity | 43 s at tt, the model bench's block runs and model alone |
| seq | under 2 s |
| psrr | 85 s a corner |
| noise | 56 s a corner |
| powerup | 71 s a corner |
| stability | 25 s a corner |
| startup, polarity | about 2 s a corner |
| flow | 65 s for the whole flow and both timing sessions, 56 s elapsed with NUM_CORES=2 (`signoff sim`, timed alone) |

CI on a clean clone of 40cf34e took 24.3 minutes and 178.5 CPU-minutes, and gave the same
figures as the run of 9fa823b above. `signoff run` on both configurations ended SIGNOFF PASS.
The spec group took 23 minutes and the planted faults 70 s. The last whole-circuit jobs were
drift at tt and the model bench, which ended 3 to 5 minutes before the spec group.

The earlier run on 9fa823b took 35.5 minutes and 200.7 CPU-minutes, over both the 30
minutes and the 200 CPU-minutes that CI is held to. Drift then ran its temperatures one after
another, so its run at tt was the last job of the spec group, with six cores idle for its
last 6 minutes, and the planted REF-divider fault reran the model bench at tt with its
whole-circuit frame, which stopped twice on its time step with REF at 0.54 V (345 s). drift
now runs its temperatures side by side, and the fault fails a row of its own bench,
linearity, the model bench without its whole-circuit frame. The CPU time of the same run
moves by about 10 % with the machine's load (spin at tt took 347 s on 9fa823b and 343 s on
40cf34e, seed 5 took 320 and 292 s).
Spin is over the plan's 3 CPU-minutes, and `signoff/pending` lists it.

With the current-bias mode, CI on a clean clone of 90ebfaf took 43.2 minutes and 297.5
CPU-minutes, over both the 30 minutes and the 200 CPU-minutes that CI is held to. The
whole-circuit runs took 1.5 to 1.8 times their CPU time of 40cf34e (drift 500 to 586 s a
run) beside the new benches' side-by-side threads, and the mode added tcspin (764 s),
tcmodel (120 to 125 s a corner), tcset and powerup in both modes. `signoff/pending` lists it
as ci_cost.

CI on a clean clone of 6bd5a67, with hall_tcset's loop in the stability bench, took 79.6
minutes and 498.9 CPU-minutes. On the same machine spin at tt, run beside one other spin,
took 685 CPU-seconds with the earlier hall_tcset and 712 with the wider diode, twice the 333
to 343 above. Four whole-circuit runs were repeated after a stop on their time step,
spin at seed 6 and trim at plate_gain 1.0 (twice) at 2.26 us and tcspin at 125 C at 75.3 us.
