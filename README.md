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

RESULTS_TABLE

## Use

The main job runs the whole circuit from reset through two frames at 0 mT and two at +10 mT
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
| `cells/` | one SPICE subcircuit a block, and the top `hall_frontend` |
| `rtl/hall_seq.sv` | four-phase sequencer |
| `bench/` | ngspice testbenches of the configuration, the plate model and block testbenches |
| `trim/hall_trim.py` | gain-trim procedure |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review and design notes |

The sequencer runs in the transistor benches as its Yosys netlist of sg13g2 standard cells,
built by `make` (`scripts/seq_synth.ys` and `scripts/seq_netlist.py`), with a clock buffer
ahead of the flops.

## Averager

The averager differs from a sign-on-transfer scheme. Phases 0 and 1 are bottom-plate sampled
and transferred together into the integrator A4. Phases 2 and 3 are transferred live through
an inverting, stray-insensitive path, whose capacitor is tied to A4's summing node while A4 is
in reset. Plus and minus samples then see the same charge gain with the strays included. The
sequencer's enables are in `doc/design_review.rst` (finding R2) and the decoding is in
`cells/hall_drv.spice`.

## CPU time

CPU_TABLE
