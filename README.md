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

Every figure below is from the schematic (transistor-level netlists of `cells/`, with
estimated wire loads between blocks; nothing is drawn or extracted yet) in one run of
`signoff run signoff/hall.toml` on this source tree. The whole-circuit benches run the
sequencer as its RTL (see below).

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| sensitivity at code 16 (spin), mV/mT | 7.5 to 8.8 | 8.307 | 8.297 | 8.289 | 8.273 |
| residual offset (spin), uV | at most 60 | 1.31 | 0.67 | 0.76 | 0.54 |
| residual offset, seeds 1 to 10 at tt (spin), uV | at most 60 | 5.47, 1.16, 0.72, 11.27, 1.97, 13.73, 0.002, 5.91, 3.39, 8.77 | | | |
| supply current without the plate (spin), mA | at most 1.2 (tt) | 0.858 | 0.656 | 0.936 | 1.269 |
| supply rejection at 1 MHz (psrr), dB | at least 40 | 34.1 | 31.9 | 28.8 | 37.5 |
| gain drift -40 to 125 C (drift), % | within 3 | 0.196 | 0.090 | 0.090 | 0.397 |
| noise at 100 kHz (noise), nV/rtHz | at most 30 | not valid | not valid | not valid | not valid |
| trimmed sensitivity at plate_gain 0.95, 1.0, 1.05 (trim), mV/mT | 8.0784 to 8.2416 | 8.161, 8.142, 8.159 (codes 23, 12, 3) | | | |
| least phase margin (stability), deg | at least 60 | 63.4 | 64.1 | 63.1 | 59.8 |
| start-up of the reference (startup), us | at most 20 | 0 | 0 | 0 | 0 |
| least break-before-make gap (spin), ns | at least 20 | 83.0 | 87.8 | 157.9 | 87.7 |
| matrix delay after the hold edge (spin), ns | at least 50 | 79.3 | 85.3 | 136.7 | 81.3 |
| bottom plate before top plate (spin), ns | at least 5 | 23.8 | 25.8 | 42.1 | 24.8 |
| phases out of order over three frames (spin) | 0 | 0 | 0 | 0 | 0 |
| A0 current at power-up (powerup), mA | at most 1 | 0.56 | 0.72 | 0.42 | 0.49 |
| nonlinearity, model agreement, sequencer bench and flow | | not built | | | |
| planted fault, phase 2 sense wiring swapped | function_tt fails | caught: 4.155 mV/mT, and 252.8 mV at 0 mT | | | |

The supply current is held to its limit at tt alone, as the specification sets it. ss_cold
and ss_hot share the process, supply and passives, so their drift runs, which step the
temperature themselves, are the same three runs. At tt the held output is 0.133 mV at 0 mT
and 83.20 mV at +10 mT, a chain gain of 101.8 with the plate current of 0.49 mA. The typical
spin run stopped once on its time step and was repeated with 1 aF on every node (see the
design notes), and no other whole-circuit run of the set needed a repeat.

The noise run's operating point, reached through ngspice's transient operating point, leaves
the matrix open, so its in-amp figure (10^5 to 10^11 nV/rtHz) does not describe the circuit.
The block testbenches give the in-amp alone 13.2 nV/rtHz at tt and 17.5 at ss_hot
(`bench/blocks/inamp_tt.sp`, schematic).

Reading the waveforms of the ss_hot spin run: VA - REF steps between about -509 and +507 mV
at 0 mT, the 5 mV plate offset times 100 with the sign pattern (+, -, -, +) of the four phases,
and by about +-83 mV more in the +10 mT frame. BH sits 48 mV above VREF and BHS within
2.3 mV of it once settled. BHS swings by -580 and +326 mV while the matrix switches and is
back within 2 us. The held output sits at 82.9 mV in the +10 mT frame, with spikes of up to
+49 and -46 mV after clock edges, which `signoff/pending` lists.

## Use

The main job runs the whole circuit from reset through a frame at 0 mT and one at +10 mT
at the typical corner and prints the averaged output and the rows it judges:

    make spin

The tests (the command that CI runs, after which CI runs `signoff run` on every configuration
in `signoff/`):

    make test

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice,
OpenVAF, Yosys with read_slang, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`.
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

## Layout of the sources

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the top `hall_frontend` and `hall_frontend_core`, which is the top less its sequencer |
| `rtl/hall_seq.sv` | four-phase sequencer |
| `bench/` | ngspice testbenches of the configuration, the drift command, the plate model and block testbenches |
| `bench/seq/` | the sequencer's d_cosim wrapper for the whole-circuit transients |
| `trim/hall_trim.py` | gain-trim procedure |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review and design notes |

## Sequencer in the benches

The whole-circuit transients (spin, drift, trim and the planted fault) run the sequencer as
its RTL in Icarus Verilog through ngspice's d_cosim (`bench/frontend_rtl.inc` and
`bench/seq/`). Each output reaches hall_drv through an sg13g2_buf_1 at VDDD, so the level
shifters see a kit cell's edge. The plan's rule allows this for a spin above 3 CPU-minutes at
tt, and with the kit-cell netlist the transient also stopped on clock edges at several corners
and seeds (see the design notes). spin checks the phase sequence over its first three frames
(the row phase_sequence).

The Yosys netlist of sg13g2 standard cells, built by `make` (`scripts/seq_synth.ys` and
`scripts/seq_netlist.py`) with a clock buffer ahead of the flops and an estimated 2 fF on each
inner net, is simulated where the supply sequence or the held state matters: the power-up
bench, where VDDD is absent for the first 40 us, and the psrr and noise benches in reset.

## Averager

The averager differs from a sign-on-transfer scheme. Phases 0 and 1 are bottom-plate sampled
and transferred together into the integrator A4. Phases 2 and 3 are transferred live through
an inverting, stray-insensitive path, whose capacitor is tied to A4's summing node while A4 is
in reset. Plus and minus samples then see the same charge gain with the strays included. The
sequencer gives one-hot phases with TRK in the second half of each phase, SH in phase 0, RINT
in phase 1 and XFER in phase 2, and `cells/hall_drv.spice` decodes the switch enables from
them.

## CPU time

CPU time of one run at tt, measured on this machine with one ngspice thread, schematic.

| bench | CPU time |
|---|---|
| spin | about 6 minutes (165 us of the whole circuit), 8.4 with one repeat |
| drift | about 15 minutes (three runs of 121 us) |
| trim | about 5 minutes a code, two codes a plate gain |
| psrr | about 5 minutes |
| noise | about 2 minutes |
| stability | under 1 minute |
| startup | a few seconds |
| powerup | about 1 minute |

spin is over the plan's 3 CPU-minutes, and the whole `signoff run signoff/hall.toml` took
36 minutes on 8 cores (214 CPU-minutes) against the 30 minutes that CI aims at. Both are
listed in `signoff/pending`.
